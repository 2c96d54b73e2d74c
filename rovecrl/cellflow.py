"""One cell from its folder to sign-off, in the order `make` runs it:

    python -m rovecrl.cellflow CELL|FOLDER

schematic export (in the Hdl21 venv), layout, sign-off (kit DRC, template,
kit LVS, netgen), Magic extraction. Each step a process of its own; the first
that fails ends the flow with its own words (the rule and place, the
mismatching property), so nothing is built on a cell that is not clean.
"""
import subprocess
import sys
import time

from . import describe, kit

HDL21_PYTHON = kit.BUILD / "venv-hdl21" / "bin" / "python"


def steps(folder):
    return [("schematic", [str(HDL21_PYTHON), "-m", "rovecrl.netlist_export", folder]),
            ("layout", [sys.executable, "-m", "rovecrl.layout", folder]),
            ("sign-off", [sys.executable, "-m", "rovecrl.signoff", folder]),
            ("extraction", [sys.executable, "-m", "rovecrl.extract", folder])]


def run(cell) -> int:
    cell = describe.find(cell)
    folder = str(cell.folder)
    for name, cmd in steps(folder):
        t0 = time.monotonic()
        p = subprocess.run(cmd, cwd=kit.ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                           text=True)
        out = p.stdout.strip()
        if p.returncode:
            print(out, file=sys.stderr)
            print(f"cellflow: {cell.name}: {name} failed (exit {p.returncode})", file=sys.stderr)
            return 1
        print(f"  {cell.name}: {name} {time.monotonic() - t0:.1f} s", flush=True)
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        sys.exit("usage: python -m rovecrl.cellflow CELL|FOLDER")
    try:
        return run(argv[0])
    except describe.DescriptionError as e:
        print(e, file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
