"""DRC: the kit's run_drc.py (--no_density) and our own well-inset check.

`python -m rovecrl.drc GDS [TOPCELL]` prints the violations and exits 1 on any.
"""
import shutil
import sys
from pathlib import Path

from . import kit
from .runner import run

PRBOUNDARY, NWELL = (189, 4), (31, 0)


ATTEMPTS = 3


def kit_drc(gds, run_dir, topcell=None):
    """Run the kit's deck; return a list of (rule, where) violations.

    The deck's klayout sometimes dies (exit 11) after printing its result and
    before writing the report (KIT-NOTES): a run with no report is run again,
    up to ATTEMPTS times. A report is the only verdict; no report is never a pass.
    """
    import klayout.rdb as rdb
    run_dir = Path(run_dir)
    cmd = [kit.python_exe(), kit.tech("klayout/tech/drc/run_drc.py"),
           f"--path={Path(gds).resolve()}", "--no_density", f"--run_dir={run_dir.resolve()}"]
    if topcell:
        cmd.append(f"--topcell={topcell}")
    for attempt in range(1, ATTEMPTS + 1):
        shutil.rmtree(run_dir, ignore_errors=True)
        code, text = run(cmd, run_dir, "drc.out", check=False)
        dbs = sorted(run_dir.glob("*_full.lyrdb"))
        if dbs:
            break
        print(f"  kit DRC wrote no report (exit {code}), attempt {attempt} of {ATTEMPTS}", flush=True)
    else:
        raise RuntimeError(f"kit DRC wrote no report in {ATTEMPTS} runs; see {run_dir}/drc.out")
    db = rdb.ReportDatabase()
    db.load(str(dbs[0]))
    return [(db.category_by_id(i.category_id()).name(), str(next(i.each_value(), "")))
            for i in db.each_item()]


def well_inset_um():
    """The NWell inset from every cell edge: NW.b1 times the template's
    nwell_inset_fraction_of_NW_b1 (library.toml), so that two cells on
    different wells, side by side, keep the whole of NW.b1 between them."""
    return kit.drc_rule("NW_b1") * kit.library().gates.nwell_inset_fraction_of_NW_b1


def _inset_rule_name():
    # "NW.b1/2 inset" for the template's half (the name reports have always had).
    f = kit.library().gates.nwell_inset_fraction_of_NW_b1
    return "NW.b1/2 inset" if f == 0.5 else f"NW.b1*{f:g} inset"


def well_inset(gds, topcell=None):
    """NWell may come no closer to any prBoundary edge than well_inset_um()
    (NW.b1 times library.toml's [gates] nwell_inset_fraction_of_NW_b1: a half).

    The kit's deck cannot see NW.b1 between cells on different wells (KIT-NOTES),
    so every cell keeps its share of it on its own side. Returns violations.
    """
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(topcell) if topcell else ly.top_cell()
    inset = well_inset_um()
    bad = []
    boundary = db.Region(top.begin_shapes_rec(ly.layer(*PRBOUNDARY)))
    if boundary.is_empty():
        return [("inset", "no prBoundary")]
    inner = boundary.sized(-int(round(inset / ly.dbu)))
    well = db.Region(top.begin_shapes_rec(ly.layer(*NWELL))).merged()
    outside = well - inner
    for poly in outside.each():
        bad.append((_inset_rule_name(), str(poly.to_dtype(ly.dbu))))
    return bad


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    gds = Path(argv[0])
    top = argv[1] if len(argv) > 1 else None
    bad = kit_drc(gds, gds.parent / f"drc_{gds.stem}", top) + well_inset(gds, top)
    for rule, where in bad:
        print(f"DRC {rule}: {where}")
    print(f"drc: {gds}: {len(bad)} violations")
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()
