"""Magic extraction of a cell's GDS into SPICE (X devices, as netgen and ngspice want).

`ext` = with coupling caps (cthresh 0) for simulation; `lvs` = devices only
(cthresh infinite) for netgen. Writes build/CELL/CELL.ext.spice / CELL.lvs.spice.
"""
import os
import re
import sys
from pathlib import Path

from . import kit
from .runner import run

SCRIPT = """\
gds read {gds}
load {cell}
select top cell
extract path .
extract all
ext2spice lvs
ext2spice cthresh {cthresh}
ext2spice extresist off
ext2spice -p . -o {out}
quit -noprompt
"""


_CAP = re.compile(r"^C\d+ (\S+) (\S+) (\S+)$")


def canonical_caps(text: str) -> str:
    """The capacitors of each subckt in one order, renumbered: Magic lists
    them in the order of its hash tables, which changes from run to run;
    ngspice's result moves with the order of its matrix (by 2 % on a
    figure that is a difference of whole cycles), and a netlist that
    changes every build keeps no characterization cached."""
    out, caps = [], []
    for line in text.splitlines():
        m = _CAP.match(line)
        if m:
            caps.append((*sorted(m.group(1, 2)), m.group(3)))
            continue
        if caps:
            out += [f"C{k} {a} {b} {v}" for k, (a, b, v) in enumerate(sorted(caps))]
            caps = []
        out.append(line)
    out += [f"C{k} {a} {b} {v}" for k, (a, b, v) in enumerate(sorted(caps))]
    return "\n".join(out) + "\n"


def magic_extract(gds, cell, out, caps=True, run_dir=None):
    gds, out = Path(gds).resolve(), Path(out).resolve()
    run_dir = Path(run_dir or out.parent / f"magic_{out.stem.replace('.', '_')}")
    run_dir.mkdir(parents=True, exist_ok=True)
    tmp = run_dir / out.name
    (run_dir / "extract.tcl").write_text(SCRIPT.format(
        gds=gds, cell=cell, cthresh="0" if caps else "infinite", out=tmp))
    rc = kit.tech("magic/ihp-sg13g2.magicrc")
    run(["magic", "-dnull", "-noconsole", "-rcfile", rc, "extract.tcl"], run_dir, "magic.out")
    if not tmp.is_file() or ".subckt" not in tmp.read_text():
        raise RuntimeError(f"magic wrote no netlist for {cell}; see {run_dir}/magic.out")
    tmp.write_text(canonical_caps(tmp.read_text()))
    os.replace(tmp, out)
    return out


def main(argv=None):
    from .describe import find
    argv = sys.argv[1:] if argv is None else argv
    cell = find(argv[0])
    b = cell.build
    print(magic_extract(b / f"{cell.name}.gds", cell.name, b / f"{cell.name}.ext.spice", caps=True))
    print(magic_extract(b / f"{cell.name}.gds", cell.name, b / f"{cell.name}.lvs.spice", caps=False))


if __name__ == "__main__":
    main()
