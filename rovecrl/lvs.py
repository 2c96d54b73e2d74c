"""LVS: the kit's run_lvs.py against the M-form reference, and netgen on Magic's
extraction against the X-form reference. Both read the verdict from the tools'
words, never from their exit codes (run_lvs.py exits 0 on a mismatch).

`python -m rovecrl.lvs CELL [GDS]` exits 1 on any miss.
"""
import re
import sys
from pathlib import Path

from . import kit
from .extract import magic_extract
from .files import subckt_ports
from .runner import run


def kit_lvs(gds, cdl, cell, run_dir, run_mode=None):
    """Returns a list of misses (empty = clean). run_mode 'deep' keeps the
    layout hierarchy (a placed block: flat mode names nets after the cells'
    pin labels, a|b, and makes them ports)."""
    run_dir = Path(run_dir)
    cmd = [kit.python_exe(), kit.tech("klayout/tech/lvs/run_lvs.py"),
           f"--layout={Path(gds).resolve()}", f"--netlist={Path(cdl).resolve()}",
           f"--topcell={cell}", f"--run_dir={run_dir.resolve()}"]
    if run_mode:
        cmd.append(f"--run_mode={run_mode}")
    _, text = run(cmd, run_dir, "lvs.out", check=False)
    misses = []
    outcome = re.search(r"Outcome\s*\|\s*(.*?)\s*\|", text)
    if not outcome or "PASS" not in outcome.group(1):
        misses.append(f"kit LVS outcome: {outcome.group(1) if outcome else 'none printed'}")
    # The deck compares devices and nets; the ports we check ourselves.
    found = sorted(run_dir.glob("*_extracted.cir"))  # named after the GDS file
    extracted = found[0] if found else None
    if extracted:
        got, want = sorted(subckt_ports(extracted, cell)), sorted(subckt_ports(cdl, cell))
        if got != want:
            misses.append(f"kit LVS ports: layout {got} != reference {want}")
    else:
        misses.append("kit LVS wrote no extracted netlist")
    return misses


def netgen_lvs(layout_spice, ref_spice, cell, run_dir):
    run_dir = Path(run_dir)
    out = run_dir / "netgen.out"
    setup = kit.tech("netgen/ihp-sg13g2_setup.tcl")
    run(["netgen", "-batch", "lvs", f"{Path(layout_spice).resolve()} {cell}",
         f"{Path(ref_spice).resolve()} {cell}", setup, out.name],
        run_dir, "netgen.log", check=False)
    text = out.read_text() if out.is_file() else ""
    misses = []
    if "Circuits match uniquely" not in text:
        misses.append("netgen: circuits do not match uniquely")
    if re.search(r"Property errors were found|property error", text, re.I):
        # name each device and property: "sg13_lv_pmos:0 vs. ...:P1: w circuit1: 3e-07 ..."
        props = re.findall(r"^(\S+ vs\. \S+):\s*\n((?:\s+\w+ circuit1:.*\n)+)", text, re.M)
        detail = "; ".join(f"{dev} {' / '.join(l.strip() for l in body.strip().splitlines())}"
                           for dev, body in props)
        misses.append(f"netgen: property errors: {detail or 'see ' + str(out)}")
    # netgen matches ports loosely: compare the pin sets ourselves.
    got, want = sorted(subckt_ports(layout_spice, cell)), sorted(subckt_ports(ref_spice, cell))
    if got != want:
        misses.append(f"netgen ports: layout {got} != reference {want}")
    return misses


def check_cell(cell, gds=None, work=None):
    """Kit LVS (M-form reference) and Magic+netgen (X-form) of a cell: misses."""
    from .describe import find
    cell = find(cell)
    b = cell.build
    gds = Path(gds or b / f"{cell.name}.gds")
    work = Path(work or b / f"lvs_{gds.stem}")
    misses = kit_lvs(gds, b / f"{cell.name}.cdl", cell.name, work / "kit")
    lay = magic_extract(gds, cell.name, work / f"{cell.name}.lvs.spice", caps=False,
                        run_dir=work / "magic")
    misses += netgen_lvs(lay, b / f"{cell.name}.spice", cell.name, work / "netgen")
    return misses


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    misses = check_cell(argv[0], argv[1] if len(argv) > 1 else None)
    for m in misses:
        print("LVS miss:", m)
    print(f"lvs: {argv[0]}: {'clean' if not misses else f'{len(misses)} misses'}")
    sys.exit(1 if misses else 0)


if __name__ == "__main__":
    main()
