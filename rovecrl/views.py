"""Every view of the library's cells, written fresh into build/views/ (never
over the committed views/): site LEF, LEF per cell, Liberty per corner,
Verilog per timed cell. And the check of the committed views against them.

    python -m rovecrl.views            build/views/ from every cells/*/cell.toml
    python -m rovecrl.views --check    views/ against build/views/ (exit 1 on a miss)

Inputs per cell: <build>/<cell>.gds and its Magic extraction; the
characterisation (rovecrl.characterize for the ECRL gates, rovecrl.chartrig
for the trigger generators) is cached in <build>/char/<corner>.json.

The check (rovecrl.gates holds every rule and its limit): the same files on
both sides; LEF text equal and its pins on the GDS pin shapes; every Liberty
figure within the Liberty rule and every other word of it equal; the
committed Verilog's specify delays equal to the committed Liberty's, and the
rest of its text equal to the fresh one; no kit cell equal to ours.
"""
import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import characterize, chartrig, describe, gates, kit, kitxor, lef, liberty, spice, verilog_model
from .files import write_atomic


def log(msg):
    print(f"views: {msg}", flush=True)


def gds_of(cell):
    return cell.build / f"{cell.name}.gds"


def area(gds, cell_name):
    g = lef.read_gds(gds, cell_name)
    return round(g["bbox"].width() * g["dbu"] * g["bbox"].height() * g["dbu"], 6)


def timing_corner():
    """The corner whose Liberty the Verilog models take their delays from."""
    return next(iter(spice.CORNERS))


def characterizer(cell):
    """The module that characterizes a cell of this kind: the trigger
    generators' (docs/trigger.md) or the ECRL gates' (docs/liberty.md)."""
    return chartrig if cell.kind == "trigger" else characterize


def lib_file(corner):
    return spice.CORNERS[corner]["liberty"]


def generate(cells=None, out: Path = None) -> dict:
    """Write every view of `cells` (default: the library) into out
    (default build/views); return {file name: text}."""
    cells = [describe.find(c) for c in (cells or describe.library_cells())]
    out = Path(out or kit.FRESH_VIEWS)
    texts = {f"{kit.SITE_NAME}.lef": lef.site_lef()}
    for c in cells:
        texts[f"{c.name}.lef"] = lef.lef_text(gds_of(c), c)
    timed = [c for c in cells if not c.physical]
    # every cell at once: the slots of rovecrl.spice keep one ngspice run a
    # core, and one cell's last searches do not leave the other cores idle
    with ThreadPoolExecutor(max(1, len(timed))) as ex:
        futs = {c.name: ex.submit(characterizer(c).characterize_all, c) for c in timed}
        chars = {name: f.result() for name, f in futs.items()}
    for corner in spice.CORNERS:
        entries = {c.name: dict(cell=c, char=chars[c.name][corner],
                                area=area(gds_of(c), c.name)) for c in timed}
        texts[lib_file(corner)] = liberty.lib_text(corner, entries)
        log(f"Liberty {lib_file(corner)}")
    lib = texts[lib_file(timing_corner())]
    for c in timed:
        texts[f"{c.name}.v"] = verilog_model.verilog_text(c, lib)
    for c in cells:
        if c.physical:   # a netlist that places a tap needs its module too
            texts[f"{c.name}.v"] = verilog_model.physical_text(c)
    for name, text in sorted(texts.items()):
        write_atomic(out / name, text)
    log(f"wrote {len(texts)} files to {out}")
    return texts


def _masked(text):
    return re.sub(r"[-+]?\d+\.?\d*(?:[eE][-+]?\d+)?", "#", text)


def check(committed: Path = None, fresh: Path = None, cells=None) -> list:
    """Misses of the committed views against the fresh build's."""
    committed, fresh = Path(committed or kit.VIEWS), Path(fresh or kit.FRESH_VIEWS)
    cells = [describe.find(c) for c in (cells or describe.library_cells())]
    errs = []
    names_c = {p.name for p in committed.iterdir() if p.is_file()}
    names_f = {p.name for p in fresh.iterdir() if p.is_file()} if fresh.is_dir() else set()
    if not names_f:
        return [f"{fresh}: no fresh views (run `make views`)"]
    errs += [f"{committed / n}: committed but the build makes no such view" for n in sorted(names_c - names_f)]
    errs += [f"{committed / n}: missing (the build makes it; `make update`)" for n in sorted(names_f - names_c)]
    for name in sorted(names_c & names_f):
        old, new = (committed / name).read_text(), (fresh / name).read_text()
        if name.endswith(".lef"):
            errs += [f"{name}: {e}" for e in gates.lef(old, new)]
        elif name.endswith(".lib"):
            errs += [f"{name}: {e}" for e in gates.liberty(old, new)]
        elif name.endswith(".v"):
            if _masked(old) != _masked(new):
                a, b = _masked(old).splitlines(), _masked(new).splitlines()
                i = next((k for k in range(min(len(a), len(b))) if a[k] != b[k]), min(len(a), len(b)))
                errs.append(f"{name} line {i + 1}: differs from the fresh model beyond its numbers")
    lib = committed / lib_file(timing_corner())
    for c in cells:
        g = gds_of(c)
        if (committed / f"{c.name}.lef").is_file():
            errs += [f"{c.name}.lef: {e}" for e in lef.check_pins(committed / f"{c.name}.lef", g, c.name)]
        v = committed / f"{c.name}.v"
        if v.is_file() and lib.is_file() and not c.physical:   # a fill or tap has no timing
            errs += [f"{c.name}.v: {e}" for e in verilog_model.check(v.read_text(), lib.read_text(), c)]
        errs += [f"{c.name}: equal to kit cell {k}" for k in kitxor.equal_cells(g, c.name)]
    return errs


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m rovecrl.views")
    ap.add_argument("--check", action="store_true", help="committed views against build/views")
    ap.add_argument("--committed", default=str(kit.VIEWS))
    ap.add_argument("--fresh", default=str(kit.FRESH_VIEWS))
    a = ap.parse_args(argv)
    start = time.time()
    if a.check:
        errs = check(Path(a.committed), Path(a.fresh))
        for e in errs:
            print(f"views: DIFFERS {e}")
        log(f"check {'FAILED' if errs else 'ok'} in {time.time() - start:.1f} s")
        return 1 if errs else 0
    generate(out=Path(a.fresh))
    log(f"done in {time.time() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
