"""DRC: the kit's run_drc.py (--no_density) and our own well-inset check.

`python -m rovecrl.drc GDS [TOPCELL]` prints the violations and exits 1 on any.
"""
import shutil
import sys
from pathlib import Path

from . import kit
from .runner import run

PRBOUNDARY, NWELL = (189, 4), (31, 0)
ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2, PSD = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (14, 0)
LABELS = ((8, 25), (10, 25))   # the only text the kit's LVS deck reads (KIT-NOTES)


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


def nwell_nets(ly, top):
    """Each NWell of `top` (merged) with the names of the nets that tie it:
    ntap (Activ in the well, no pSD, no gate) -> Cont -> Metal1 <-> Via1 <->
    Metal2, named by the labels on that metal. [(Region, frozenset)]; a well
    tied to no label has an empty set."""
    import klayout.db as db

    def region(layer):
        return db.Region(top.begin_shapes_rec(ly.layer(*layer)))

    activ, psd, poly, cont, via1 = (region(x) for x in (ACTIV, PSD, GATPOLY, CONT, VIA1))
    activ = activ.merged()
    m1, m2 = region(METAL1).merged(), region(METAL2).merged()
    texts = [db.Texts(top.begin_shapes_rec(ly.layer(*x))) for x in LABELS]
    out = []
    for w in region(NWELL).merged().each():
        well = db.Region(w)
        taps = activ.inside(well).not_interacting(psd).not_interacting(poly)
        n1, n2 = m1.interacting(cont.interacting(taps)), db.Region()
        while True:   # follow Via1 both ways until no new metal joins
            n2b = m2.interacting(via1.interacting(n1))
            n1b = m1.interacting(cont.interacting(taps) + via1.interacting(n2b))
            if n1b.count() == n1.count() and n2b.count() == n2.count():
                break
            n1, n2 = n1b, n2b
        names = {x.string for x in texts[0].interacting(n1).each()}
        names |= {x.string for x in texts[1].interacting(n2).each()}
        out.append((well, frozenset(names)))
    return out


def nwell_spacing(wells, dbu):
    """NW.b1 between wells of different nets: `wells` is [(Region, nets)],
    two wells being one net when their net sets share a name (an unnamed
    well is a net of its own). Returns [where] in um, empty when clean."""
    import klayout.db as db
    d = int(round(kit.drc_rule("NW_b1") / dbu))
    bad = []

    def place(b):
        return f"x {b.left * dbu:g}..{b.right * dbu:g}, y {b.bottom * dbu:g}..{b.top * dbu:g} um"

    def say(nets):
        return "/".join(sorted(nets)) or "an unnamed net"

    for region, nets in wells:
        if len(nets) > 1:
            bad.append(f"one NWell at {place(region.bbox())} ties nets {say(nets)}")
    for i, (ra, na) in enumerate(wells):
        for rb, nb in wells[i + 1:]:
            if na & nb or not ra.bbox().enlarged(d, d).overlaps(rb.bbox()):
                continue
            if not ra.interacting(rb).is_empty():
                bad.append(f"NWell of {say(na)} at {place(ra.bbox())} touches NWell of {say(nb)} "
                           f"at {place(rb.bbox())}")
                continue
            for ep in ra.separation_check(rb, d).each():
                bad.append(f"NWell of {say(na)} and NWell of {say(nb)} {ep.distance() * dbu:g} um apart "
                           f"(NW.b1 = {d * dbu:g} um) at {place(ep.bbox())}")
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
