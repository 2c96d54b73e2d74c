"""The template check (rovecrl.template): the built cells pass, and each gate
bites on a damaged copy just past its limit, on each side, while a copy just
inside the limit passes. Damaged copies go to build/damage/template/ (GDS
edits) and build/cases/template_*/ (cells rebuilt from edited sticks).

The only kit DRC runs here are the two M1.b edge cases (about 15 s each)."""
import re
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from rovecrl import damage, describe, drc, kit, template

T = kit.library().template
GRID = kit.drc_rule("grid")
DAMAGE = kit.BUILD / "damage" / "template"
PRBOUNDARY, METAL1, M1_PIN, M1_TEXT = (189, 4), (8, 0), (8, 2), (8, 25)
METAL2, M2_PIN, ACTIV, PSD, NWELL = (10, 0), (10, 2), (1, 0), (14, 0), (31, 0)


def gds(cell):
    p = kit.BUILD / cell / f"{cell}.gds"
    assert p.is_file(), f"{p} missing: run `make` first"
    return p


def rules(miss):
    return {r for r, _ in miss}


def load(cell):
    ly = db.Layout()
    ly.read(str(gds(cell)))
    return ly, ly.top_cell()


def write(ly, name):
    DAMAGE.mkdir(parents=True, exist_ok=True)
    out = DAMAGE / f"{name}.gds"
    ly.write(str(out))
    return out


def um(ly, v):
    return int(round(v / ly.dbu))


def frame(ly, top):
    return db.Region(top.begin_shapes_rec(ly.layer(*PRBOUNDARY))).bbox()


def replace_box(ly, top, layer, old, new):
    """Swap the box shape `old` (dbu) on `layer` for `new` (None: delete)."""
    shapes = top.shapes(ly.layer(*layer))
    hit = [s for s in shapes.each() if s.is_box() and s.box == old]
    assert len(hit) == 1, f"no single {layer} box {old}"
    if new is None:
        shapes.erase(hit[0])
    else:
        hit[0].box = new


def rail_band(ly, top, y_um):
    f = frame(ly, top)
    h = um(ly, T.rail_width_um) // 2
    return db.Box(f.left, um(ly, y_um) - h, f.right, um(ly, y_um) + h)


# --- the cells as built --------------------------------------------------------
@pytest.mark.parametrize("cell", ["ecrl_buf", "fill_1", "tap_1"])
def test_built_cell_passes(cell):
    assert template.check(gds(cell), cell) == []


def test_cli_exit_codes(tmp_path):
    ok = subprocess.run([sys.executable, "-m", "rovecrl.template", "fill_1"], cwd=kit.ROOT,
                        capture_output=True, text=True)
    assert ok.returncode == 0, ok.stdout + ok.stderr
    # fill_1's description against ecrl_buf's layout: a power-clock strip where
    # fill_1 must keep that track free.
    bad = subprocess.run([sys.executable, "-m", "rovecrl.template", "fill_1", str(gds("ecrl_buf"))],
                         cwd=kit.ROOT, capture_output=True, text=True)
    assert bad.returncode == 1
    assert "template.power_clock_track:" in bad.stdout and "y 2.52..2.82 um" in bad.stdout, bad.stdout


def test_rovecrl_template_names_no_cell_or_pin():
    text = (kit.ROOT / "rovecrl" / "template.py").read_text()
    names = ["ecrl_buf", "fill_1", "IN", "INB", "OUT", "OUTB", "PCLK", "VSS"]
    assert [n for n in names if re.search(rf"\b{n}\b", text)] == []


# --- damaged cells rebuilt from edited sticks ------------------------------------
def rebuilt(cell, tag, edits):
    """Copy the cell's folder to build/damage/template/<tag>/<cell>, apply the
    (regex, replacement) edits to its .stk (each must hit once) and run the
    layout step on it; returns (Cell, GDS)."""
    src = describe.find(cell).folder
    folder = DAMAGE / tag / cell
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    for f in ("cell.toml", "schematic.py", f"{cell}.stk"):
        shutil.copy(src / f, folder / f)
    stk = folder / f"{cell}.stk"
    text = stk.read_text()
    for pattern, repl in edits:
        text, n = re.subn(pattern, repl, text, flags=re.M)
        assert n == 1, f"{pattern} hit {n} lines of {stk}"
    stk.write_text(text)
    p = subprocess.run([sys.executable, "-m", "rovecrl.layout", str(folder)], cwd=kit.ROOT,
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    c = describe.find(folder)
    return c, c.build / f"{cell}.gds"


def test_fill_without_top_ptap_fails_on_top_rail():
    c, bad = rebuilt("fill_1", "template_no_top_ptap", [(r"^(row\s+4\.50\s+)t", r"\1.")])
    miss = template.check(bad, c)
    assert rules(miss) == {"template.ground_tap"}, miss
    assert len(miss) == 1 and "top rail" in miss[0][1], miss


def test_power_clock_strip_moved_fails_on_its_track():
    c, bad = rebuilt("ecrl_buf", "template_pclk_moved",
                     [(r"^(metal2\s+PCLK\s+)2\.67\b", r"\g<1>2.52"), (r"^(row\s+)2\.67\b", r"\g<1>2.52")])
    miss = template.check(bad, c)
    assert rules(miss) == {"template.power_clock_track"}, miss
    assert all("power_clock_track_y_um = 2.67" in w for _, w in miss), miss


# --- boundary ----------------------------------------------------------------------
@pytest.mark.parametrize("steps", [-1, 0, 1])
def test_height_one_grid_step_off_fails(steps):
    ly, top = load("ecrl_buf")
    f = frame(ly, top)
    replace_box(ly, top, PRBOUNDARY, f, db.Box(f.left, f.bottom, f.right, f.top + steps * um(ly, GRID)))
    miss = template.check(write(ly, f"height_{steps:+d}"), "ecrl_buf")
    assert rules(miss) == (set() if steps == 0 else {"template.height"}), miss


def stretched(cell, width_um, name):
    """The cell with its prBoundary, rails, strips and their pin shapes made
    `width_um` wide: only the width gate can tell it from the original."""
    ly, top = load(cell)
    f = frame(ly, top)
    for layer in (PRBOUNDARY, METAL1, M1_PIN, METAL2, M2_PIN):
        for s in top.shapes(ly.layer(*layer)).each():
            if s.is_box() and s.box.left == f.left and s.box.right == f.right:
                s.box = db.Box(f.left, s.box.bottom, um(ly, width_um), s.box.top)
    return write(ly, name)


def gds_width(cell):
    ly, top = load(cell)
    return frame(ly, top).width() * ly.dbu


# ecrl_buf is 10 sites wide; one site more passes. Its NWell sits on the inset
# line at the right: one step narrower also brings the boundary too near it.
@pytest.mark.parametrize("steps, expect", [
    (-1, {"template.width", "template.nwell_inset"}),
    (0, set()),
    (1, {"template.width"}),
    (round(T.site_width_um / GRID), set())])
def test_width_off_a_site_multiple_fails(steps, expect):
    assert round(gds_width("ecrl_buf"), 4) == round(10 * T.site_width_um, 4)
    w = round(10 * T.site_width_um + steps * GRID, 4)
    miss = template.check(stretched("ecrl_buf", w, f"width_{w}"), "ecrl_buf")
    assert rules(miss) == expect, miss


def test_boundary_off_origin_fails():
    ly, top = load("ecrl_buf")
    f = frame(ly, top)
    replace_box(ly, top, PRBOUNDARY, f, f.moved(um(ly, GRID), 0))
    miss = template.check(write(ly, "origin_x"), "ecrl_buf")
    assert "template.boundary" in rules(miss), miss
    assert any("not at the origin" in w and "(0.005, 0)" in w for _, w in miss), miss


def test_missing_prboundary_fails():
    ly, top = load("ecrl_buf")
    top.shapes(ly.layer(*PRBOUNDARY)).clear()
    miss = template.check(write(ly, "no_boundary"), "ecrl_buf")
    assert rules(miss) == {"template.boundary"} and "no prBoundary" in miss[0][1], miss


# --- ground rails ------------------------------------------------------------------
@pytest.mark.parametrize("cell", ["ecrl_buf", "fill_1"])
@pytest.mark.parametrize("edge", ["bottom", "top"])
@pytest.mark.parametrize("change", ["taller", "shorter", "off_centre"])
def test_rail_one_grid_step_off_fails(cell, edge, change):
    ly, top = load(cell)
    s = um(ly, GRID)
    band = rail_band(ly, top, 0 if edge == "bottom" else T.cell_height_um)
    new = {"taller": db.Box(band.left, band.bottom, band.right, band.top + s),
           "shorter": db.Box(band.left, band.bottom, band.right, band.top - s),
           "off_centre": band.moved(0, s)}[change]
    replace_box(ly, top, METAL1, band, new)
    miss = template.check(write(ly, f"rail_{cell}_{edge}_{change}"), cell)
    assert "template.ground_rail" in rules(miss), miss
    assert all(f"{edge} rail" in w for r, w in miss if r == "template.ground_rail"), miss


@pytest.mark.parametrize("edge", ["bottom", "top"])
@pytest.mark.parametrize("what", ["pin", "label"])
def test_rail_without_pin_or_label_fails(edge, what):
    ly, top = load("fill_1")
    y = 0 if edge == "bottom" else um(ly, T.cell_height_um)
    if what == "pin":
        replace_box(ly, top, M1_PIN, rail_band(ly, top, y * ly.dbu), None)
    else:
        texts = top.shapes(ly.layer(*M1_TEXT))
        texts.erase(next(x for x in texts.each() if x.is_text() and x.text.y == y))
    miss = template.check(write(ly, f"rail_{edge}_no_{what}"), "fill_1")
    assert rules(miss) == {"template.ground_pin"} and f"{edge} rail" in miss[0][1], miss


# A ptap is Activ inside pSD and clear of NWell: pSD edge on the Activ edge is
# still inside; one grid step short of it is not.
@pytest.mark.parametrize("steps, fails", [(0, False), (1, True)])
def test_ptap_psd_edge_on_activ(steps, fails):
    ly, top = load("fill_1")
    activ = next(s.box for s in top.shapes(ly.layer(*ACTIV)).each() if s.box.bottom > 0 and
                 s.box.top > um(ly, T.cell_height_um / 2))
    psd = next(s.box for s in top.shapes(ly.layer(*PSD)).each() if s.box.contains(activ.center()))
    replace_box(ly, top, PSD, psd, db.Box(psd.left, activ.bottom + steps * um(ly, GRID), psd.right, psd.top))
    miss = template.check(write(ly, f"ptap_psd_{steps}"), "fill_1")
    assert rules(miss) == ({"template.ground_tap"} if fails else set()), miss
    assert all("top rail" in w for _, w in miss), miss


@pytest.mark.parametrize("steps, fails", [(0, False), (1, True)])
def test_ptap_nwell_touching_vs_overlapping(steps, fails):
    ly, top = load("fill_1")
    activ = next(s.box for s in top.shapes(ly.layer(*ACTIV)).each()
                 if s.box.top < um(ly, T.cell_height_um / 2))     # the bottom tap
    well = db.Box(activ.left, activ.top - steps * um(ly, GRID), activ.right, activ.top + um(ly, 1.0))
    top.shapes(ly.layer(*NWELL)).insert(well)
    miss = template.check(write(ly, f"ptap_nwell_{steps}"), "fill_1")
    # the well itself breaks the inset in a one-site cell: only the tap gate matters here
    tap = [w for r, w in miss if r == "template.ground_tap"]
    assert bool(tap) == fails and all("bottom rail" in w for w in tap), miss


# --- Metal2 tracks ------------------------------------------------------------------
@pytest.mark.parametrize("cell, key", [("ecrl_buf", "dc_supply_track_y_um"),
                                       ("fill_1", "dc_supply_track_y_um"),
                                       ("fill_1", "power_clock_track_y_um")])
@pytest.mark.parametrize("side", ["below", "above"])
@pytest.mark.parametrize("steps, fails", [(0, False), (1, True)])
def test_metal2_in_a_free_track_fails(cell, key, side, steps, fails):
    ly, top = load(cell)
    y, h, s = um(ly, getattr(T, key)), um(ly, T.metal2_track_width_um) // 2, um(ly, GRID)
    x1, x2 = um(ly, 0.1), um(ly, 0.4)
    if side == "below":      # a wire ending on the band's lower edge, or one step in
        box = db.Box(x1, y - h - um(ly, 0.5), x2, y - h + steps * s)
    else:
        box = db.Box(x1, y + h - steps * s, x2, y + h + um(ly, 0.5))
    top.shapes(ly.layer(*METAL2)).insert(box)
    miss = template.check(write(ly, f"m2_{cell}_{key}_{side}_{steps}"), cell)
    rule = "template." + key.removesuffix("_y_um")
    assert rules(miss) == ({rule} if fails else set()), miss


@pytest.mark.parametrize("change", ["taller", "off_centre", "label"])
def test_power_clock_strip_one_step_off_or_unlabelled_fails(change):
    ly, top = load("ecrl_buf")
    f, s = frame(ly, top), um(ly, GRID)
    y, h = um(ly, T.power_clock_track_y_um), um(ly, T.metal2_track_width_um) // 2
    band = db.Box(f.left, y - h, f.right, y + h)
    if change == "label":
        top.shapes(ly.layer(10, 25)).clear()
    else:
        replace_box(ly, top, METAL2, band, db.Box(band.left, band.bottom, band.right, band.top + s)
                    if change == "taller" else band.moved(0, s))
    miss = template.check(write(ly, f"pclk_strip_{change}"), "ecrl_buf")
    assert rules(miss) == {"template.power_clock_track"}, miss


# --- NWell inset ------------------------------------------------------------------
@pytest.mark.parametrize("edge", ["left", "right", "bottom", "top"])
@pytest.mark.parametrize("steps, fails", [(0, False), (1, True)])
def test_nwell_grown_to_the_inset_line(edge, steps, fails):
    ly, top = load("ecrl_buf")
    f = frame(ly, top)
    well = db.Region(top.begin_shapes_rec(ly.layer(*NWELL))).merged().bbox()
    inset = um(ly, kit.drc_rule("NW_b1") * kit.library().gates.nwell_inset_fraction_of_NW_b1)
    d = inset - steps * um(ly, GRID)      # distance from the edge
    grown = {"left": db.Box(f.left + d, well.bottom, well.right, well.top),
             "right": db.Box(well.left, well.bottom, f.right - d, well.top),
             "bottom": db.Box(well.left, f.bottom + d, well.right, well.top),
             "top": db.Box(well.left, well.bottom, well.right, f.top - d)}[edge]
    top.shapes(ly.layer(*NWELL)).insert(grown)
    miss = template.check(write(ly, f"nwell_{edge}_{steps}"), "ecrl_buf")
    assert rules(miss) == ({"template.nwell_inset"} if fails else set()), miss


# --- NWell spacing between nets inside a cell ---------------------------------------
@pytest.fixture(scope="module")
def two_wells():
    """tests/cases/two_wells (a VDD well beside a PCLK well), built from its sticks."""
    folder = kit.ROOT / "tests" / "cases" / "two_wells"
    p = subprocess.run([sys.executable, "-m", "rovecrl.layout", str(folder)], cwd=kit.ROOT,
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    c = describe.find(folder)
    return c, c.build / f"{c.name}.gds"


def test_two_wells_case_passes_and_names_its_wells(two_wells):
    c, path = two_wells
    assert template.check(path, c) == []
    ly = db.Layout()
    ly.read(str(path))
    assert sorted(sorted(n) for _, n in drc.nwell_nets(ly, ly.top_cell())) == [["PCLK"], ["VDD"]]


# The PCLK well grown towards the VDD well: exactly NW.b1 apart passes, one
# grid step closer fails (the kit's deck cannot see it: KIT-NOTES).
@pytest.mark.parametrize("steps, fails", [(0, False), (1, True)])
def test_nwell_spacing_between_nets(two_wells, steps, fails):
    c, path = two_wells
    ly = db.Layout()
    ly.read(str(path))
    top = ly.top_cell()
    wells = {next(iter(n)): r.bbox() for r, n in drc.nwell_nets(ly, top)}
    vdd, pclk = wells["VDD"], wells["PCLK"]
    assert vdd.right < pclk.left and vdd.top > pclk.bottom and pclk.top > vdd.bottom  # side by side
    gap = um(ly, kit.drc_rule("NW_b1")) - steps * um(ly, GRID)
    top.shapes(ly.layer(*NWELL)).insert(db.Box(vdd.right + gap, pclk.bottom, pclk.left, pclk.top))
    miss = template.check(write(ly, f"nwell_spacing_{steps}"), c)
    assert rules(miss) == ({"template.nwell_spacing"} if fails else set()), miss
    assert all(f"{gap * ly.dbu:g} um apart" in w and "VDD" in w and "PCLK" in w for _, w in miss), miss


# --- kit DRC zero, each side of M1.b -----------------------------------------------
def _layers(path):
    ly = db.Layout()
    ly.read(str(path))
    top = ly.top_cell()
    return ly, {tuple((ly.get_info(i).layer, ly.get_info(i).datatype)): db.Region(top.begin_shapes_rec(i))
                for i in ly.layer_indexes()}


@pytest.mark.parametrize("below", [1, 0])
def test_kit_drc_m1b_edge(below):
    rule = kit.drc_rule("M1_b")
    gap = round(rule - below * GRID, 4)
    bad, patch = damage.spacing_to(gds("ecrl_buf"), DAMAGE / f"m1b_gap_{gap}.gds", gap)
    # The only change is one Metal1 edge moved, on the 5 nm grid.
    ly0, old = _layers(gds("ecrl_buf"))
    ly1, new = _layers(bad)
    step = um(ly1, GRID)
    assert set(old) == set(new)
    for lay in old:
        diff = old[lay] ^ new[lay]
        if lay == METAL1:
            assert (diff ^ db.Region(patch.to_itype(ly1.dbu))).is_empty(), diff
        else:
            assert diff.is_empty(), lay
        assert new[lay].grid_check(step, step).is_empty(), lay
    m1 = new[METAL1].merged()
    closest = min(p.distance() for p in m1.isolated_check(um(ly1, 1.0)).each())
    assert closest == um(ly1, gap)
    found = drc.kit_drc(bad, DAMAGE / f"drc_m1b_{gap}")
    if below:
        assert rules(found) == {"M1.b"}, found
    else:
        assert found == [], found
