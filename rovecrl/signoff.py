"""A cell's sign-off, run by `make` right after its layout and before
anything is built on it: kit DRC, the template check (NWell inset included),
kit LVS and Magic+netgen for cells with devices.

    python -m rovecrl.signoff CELL|FOLDER

Prints every miss with its rule and place (or the mismatching property) and
exits 1 on any; writes <build>/signoff.json either way, so the tests read
what the build found.
"""
import json
import sys
import time

from . import describe, drc, kit, lvs, template
from .files import write_atomic


def signoff(cell) -> dict:
    cell = describe.find(cell)
    b = cell.build
    gds = b / f"{cell.name}.gds"
    if not gds.is_file():
        raise FileNotFoundError(f"{gds}: build the layout first")
    R = dict(cell=cell.name, gds=str(gds))
    t0 = time.monotonic()
    R["drc"] = [f"{rule} at {where}" for rule, where in drc.kit_drc(gds, b / "drc", cell.name)]
    R["template"] = [f"{rule} at {where}" for rule, where in template.check(gds, cell)]
    # A cell without devices has nothing for LVS to compare (its rails and
    # taps are held by the template check and the block's LVS).
    has_devices = any(line.split()[:1] and line[0] in "Mm"
                      for line in (b / f"{cell.name}.cdl").read_text().splitlines())
    R["lvs"] = lvs.check_cell(cell, gds, b / "lvs") if has_devices else []
    R["lvs_run"] = has_devices
    R["passed"] = not (R["drc"] or R["template"] or R["lvs"])
    write_atomic(b / "signoff.json", json.dumps(R, indent=1) + "\n")
    print(f"signoff: {cell.name}: {'clean' if R['passed'] else 'NOT clean'} "
          f"({time.monotonic() - t0:.0f} s)", flush=True)
    return R


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        sys.exit("usage: python -m rovecrl.signoff CELL|FOLDER")
    try:
        R = signoff(argv[0])
    except (describe.DescriptionError, kit.NoKit, FileNotFoundError) as e:
        sys.exit(str(e))
    for kind in ("drc", "template", "lvs"):
        for m in R[kind]:
            print(f"{R['cell']}: {kind}: {m}", file=sys.stderr)
    return 0 if R["passed"] else 1


if __name__ == "__main__":
    sys.exit(main())
