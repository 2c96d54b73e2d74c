"""Each cell from sticks to sign-off: what `make` found (build/<cell>/signoff.json:
kit DRC, template, kit LVS and netgen), stick errors, abutment, and each
sign-off step caught on a damaged copy. Pins come from the descriptions."""
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

from rovecrl import abut, damage, describe, drc, kit, lvs, sticks

CASES = Path(__file__).parent / "cases" / "sticks"
CELLS = describe.library_cells()
NAMES = [c.name for c in CELLS]
WITH_DEVICES = [c.name for c in CELLS if not c.physical]
DAMAGE = kit.BUILD / "damage"


def gds(cell):
    c = describe.find(cell)
    p = c.build / f"{c.name}.gds"
    assert p.is_file(), f"{p} missing: run `make` first"
    return p


@pytest.mark.parametrize("case, reason", [
    ("bad_mark", "unknown mark '?' at column 3"),
    ("off_grid", "column 6 (x=1.98) is off the grid"),
    ("lone_contact", "contact 'x' at column 2 has no strip"),
    ("row_off_grid", "row y 1.253 is off the grid"),
    ("gate_edge", "gate at column 0 has no contact on each side"),
])
def test_bad_sticks_name_file_and_line(case, reason):
    path = CASES / f"{case}.stk"
    with pytest.raises(sticks.StickError) as e:
        sticks.parse(path)
    line = next(n for n, l in enumerate(path.read_text().splitlines(), 1) if l.startswith("row"))
    if case == "lone_contact":
        line += 1
    assert str(e.value).startswith(f"{path}:{line}: ")
    assert reason in str(e.value)


# Each case marks its bad line with "# expect: reason". Two are caught only by
# the layout step: it measures the PCell (a long gate's l) and draws the wells.
MARKED = sorted(p.stem for p in CASES.glob("*.stk") if "# expect:" in p.read_text())
LAYOUT_CAUGHT = {"long_gate_l", "wells_close"}


@pytest.mark.parametrize("case", MARKED)
def test_stick_case_stops_on_its_line(case):
    path = CASES / f"{case}.stk"
    line, reason = next((n, l.split("# expect:", 1)[1].strip())
                        for n, l in enumerate(path.read_text().splitlines(), 1) if "# expect:" in l)
    if case in LAYOUT_CAUGHT:
        sticks.parse(path)
        run = kit.BUILD / "cases" / "sticks" / case
        shutil.rmtree(run, ignore_errors=True)
        p = subprocess.run([sys.executable, "-c", "import sys; from rovecrl import layout; "
                            "layout.build(sys.argv[1], sys.argv[2])", str(path), str(run / f"{case}.gds")],
                           cwd=kit.ROOT, env=kit.run_env(run), capture_output=True, text=True)
        assert p.returncode != 0 and not (run / f"{case}.gds").exists(), p.stdout + p.stderr
        said = p.stderr.strip().splitlines()[-1].removeprefix(f"{sticks.StickError.__module__}.StickError: ")
    else:
        with pytest.raises(sticks.StickError) as e:
            sticks.parse(path)
        said = str(e.value)
    assert said.startswith(f"{path}:{line}: "), said
    assert reason in said, said


TWO_WELLS = Path(__file__).parent / "cases" / "two_wells"


def test_sticks_well_nets_must_be_the_description_wells():
    folder = kit.BUILD / "damage" / "one_well" / "two_wells"
    shutil.rmtree(folder.parent, ignore_errors=True)
    shutil.copytree(TWO_WELLS, folder)       # the .stk link is copied as a file
    toml = folder / "cell.toml"
    toml.write_text(re.sub(r'^well = .*$', 'well = "VDD"', toml.read_text(), flags=re.M))
    p = subprocess.run([sys.executable, "-m", "rovecrl.layout", str(folder)], cwd=kit.ROOT,
                       capture_output=True, text=True)
    line = next(n for n, l in enumerate(toml.read_text().splitlines(), 1) if l.startswith("well"))
    assert p.returncode != 0
    assert p.stderr.strip().startswith(f"{toml}:{line}: well net(s) VDD but "), p.stderr
    assert "says well(s) PCLK, VDD" in p.stderr, p.stderr


def test_two_wells_case_signs_off():
    """The stick format's long gate and two wells (VDD for a static PMOS, PCLK
    for an ECRL pair) through the whole cell flow: kit DRC, template, kit LVS,
    netgen (about 30 s)."""
    p = subprocess.run([sys.executable, "-m", "rovecrl.cellflow", str(TWO_WELLS)], cwd=kit.ROOT,
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    R = json.loads((describe.find(TWO_WELLS).build / "signoff.json").read_text())
    assert R["passed"] and R["lvs_run"] and R["drc"] == R["template"] == R["lvs"] == [], R
    ext = (describe.find(TWO_WELLS).build / "two_wells.ext.spice").read_text()
    assert re.search(r"^X\S* \S+ \S+ \S+ VSS sg13_lv_nmos .*w=0\.5u l=0\.64u", ext, re.M), ext
    assert re.search(r"^X\S* \S+ \S+ VDD VDD sg13_lv_pmos", ext, re.M), ext


@pytest.mark.parametrize("cell", NAMES)
def test_signoff_clean(cell):
    """make ran the sign-off before anything was built on the cell."""
    R = json.loads((describe.find(cell).build / "signoff.json").read_text())
    assert R["drc"] == [] and R["template"] == [] and R["lvs"] == [], R
    assert R["lvs_run"] == (cell in WITH_DEVICES)
    assert R["passed"]


@pytest.fixture(scope="module")
def array():
    return abut.build(NAMES, kit.BUILD / "abut" / "abut.gds")


def test_abutment_array_drc_clean(array):
    """Kit DRC on every cell beside and across the rail from every cell; and
    NW.b1 between wells of different nets, which the deck cannot see."""
    w, h, n = abut.size(array)
    t0 = time.monotonic()
    found = drc.kit_drc(array, kit.BUILD / "abut" / "drc", "abut")
    print(f"\nabutment array: {len(NAMES)} cells, {n} instances, {w} x {h} um; "
          f"kit DRC {time.monotonic() - t0:.1f} s")
    assert found == []
    assert abut.well_spacing(array) == []


def test_abutment_array_holds_every_pair(array):
    """Read back: each row holds every ordered pair side by side in each of the
    four left/right orientations; across the shared rail every cell sits
    below and above every cell, in each orientation."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(array))
    H = round(kit.CELL_HEIGHT / ly.dbu)
    rows = {False: [], True: []}
    for inst in ly.cell("abut").each_inst():
        b = inst.bbox_per_layer(ly.layer(189, 4))
        t = inst.cplx_trans
        flip_x, flip_y = (t * db.Vector(1000, 0)).x < 0, (t * db.Vector(0, 1000)).y < 0
        upper = b.bottom >= H
        assert (b.bottom, b.top) == ((H, 2 * H) if upper else (0, H)), inst
        assert flip_y == upper, f"{inst}: the upper row is mirrored about the shared rail, the lower not"
        rows[upper].append((b.left, b.right, inst.cell.name, flip_x))
    every = {(a, fa, b, fb) for a in NAMES for b in NAMES for fa in (False, True) for fb in (False, True)}
    for upper, row in rows.items():
        row.sort()
        beside = {(p[2], p[3], q[2], q[3]) for p, q in zip(row, row[1:])}
        assert all(p[1] == q[0] for p, q in zip(row, row[1:])), "the row has a gap or an overlap"
        assert every <= beside, sorted(every - beside)
    across = {(p[2], p[3], q[2], q[3]) for p in rows[False] for q in rows[True]
              if min(p[1], q[1]) > max(p[0], q[0])}
    assert every <= across, sorted(every - across)


# Two copies side by side: a cell's well on its inset line on both sides
# meets the next copy's exactly NW.b1 away; one grid step closer is a miss,
# unless both wells are one DC supply net (the kit's deck checks NW.b there).
@pytest.mark.parametrize("cell, steps, fails", [("ecrl_buf", 0, False), ("ecrl_buf", 1, True),
                                                ("tap_1", 1, False)])
def test_array_well_check_edge(cell, steps, fails):
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds(cell)))
    c = ly.cell(cell)
    top = ly.create_cell("abut")
    w = c.bbox_per_layer(ly.layer(189, 4)).width()
    for x in (0, w - steps * round(kit.drc_rule("grid") / ly.dbu)):
        top.insert(db.CellInstArray(c.cell_index(), db.Trans(x, 0)))
    out = kit.BUILD / "damage" / "abut" / f"{cell}_{steps}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    miss = abut.well_spacing(out)
    assert bool(miss) == fails, miss
    assert all("1.795 um apart" in m for m in miss), miss


# --- damage: each must be caught by the step that owns it -------------------
def _dual(cell):
    """(cell, two input pins whose swap LVS must see, an output pin): an ECRL
    gate's first input pair and first output pair; a generator's enable and
    clock_in, and its first trigger output (twice: it has no pair)."""
    c = describe.find(cell)
    if c.kind == "trigger":
        out = c.with_role("trigger_out")[0].name
        return c, (c.with_role("enable")[0].name, c.with_role("clock_in")[0].name), (out, out)
    return c, c.inputs[0], c.outputs[0]


@pytest.mark.parametrize("cell", WITH_DEVICES)
def test_damage_ntap_contact_removed_caught_by_lvs(cell):
    bad, n = damage.remove_ntap_contact(gds(cell), DAMAGE / cell / "ntap.gds")
    assert n >= 1
    misses = lvs.check_cell(cell, bad, DAMAGE / cell / "lvs_ntap")
    assert any("kit LVS outcome" in m for m in misses), misses


@pytest.mark.parametrize("cell", WITH_DEVICES)
def test_damage_inputs_swapped_caught_by_lvs(cell):
    c, (t, f), _ = _dual(cell)
    bad = damage.swap_labels(gds(cell), DAMAGE / cell / "swap.gds", t, f)
    misses = lvs.check_cell(cell, bad, DAMAGE / cell / "lvs_swap")
    assert any("kit LVS outcome" in m for m in misses), misses


@pytest.mark.parametrize("cell", WITH_DEVICES)
def test_damage_inner_node_cut_caught_by_lvs(cell):
    c, _, (t, f) = _dual(cell)
    bad = damage.cut_node(gds(cell), DAMAGE / cell / "cut.gds", t)
    misses = lvs.check_cell(cell, bad, DAMAGE / cell / "lvs_cut")
    assert any("kit LVS outcome" in m for m in misses), misses


@pytest.mark.parametrize("cell", WITH_DEVICES)
def test_damage_wrong_width_caught_by_netgen_as_property_error(cell):
    # A reference whose PMOS are 0.1 um wider: the topology still matches, so
    # only the property check can catch it (KIT-NOTES: read both lines).
    import re
    b = describe.find(cell).build
    ref = DAMAGE / cell / f"{cell}_wide.spice"
    ref.parent.mkdir(parents=True, exist_ok=True)
    text = (b / f"{cell}.spice").read_text()
    wide = re.sub(r"(sg13_lv_pmos w=)([0-9.]+)u", lambda m: f"{m.group(1)}{float(m.group(2)) + 0.1:.2f}u", text)
    assert wide != text
    ref.write_text(wide)
    misses = lvs.netgen_lvs(b / f"{cell}.lvs.spice", ref, cell, DAMAGE / cell / "netgen_wide")
    assert any("property errors" in m and "w circuit1" in m for m in misses), misses


def test_unknown_kit_fails_nokit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(kit.NoKit) as e:
        drc.kit_drc(gds(NAMES[0]), tmp_path / "drc")
    assert str(e.value).startswith("nokit:")


def test_unknown_kit_build_step_says_nokit(tmp_path):
    import os
    import subprocess
    import sys
    (tmp_path / "nokit").mkdir()
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    p = subprocess.run([sys.executable, "-m", "rovecrl.layout", WITH_DEVICES[0]], cwd=kit.ROOT,
                       env=env, capture_output=True, text=True)
    assert p.returncode != 0
    assert p.stderr.strip().startswith("nokit:"), p.stderr


# --- a generator's reference without the transistor EN gates, or with the
# pass device's gate cut: the layout (which has them) no longer matches.
GENERATORS = [c.name for c in CELLS if c.kind == "trigger"]


def _mos(line):
    """(name, d, g, s, b, model) of an M line of a CDL, else None."""
    w = line.split()
    return tuple(w[:6]) if w and w[0][0] in "Mm" and len(w) >= 6 else None


def _damaged_reference(cell, edit, tag):
    """A copy of the cell's M-form reference with `edit(lines) -> lines`."""
    c = describe.find(cell)
    lines = (c.build / f"{c.name}.cdl").read_text().splitlines()
    new = edit(lines)
    assert new != lines, f"{tag}: the edit changed nothing"
    out = DAMAGE / cell / f"{tag}.cdl"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(new) + "\n")
    return out


@pytest.mark.parametrize("cell", GENERATORS)
def test_damage_enable_gating_transistor_removed_caught_by_lvs(cell):
    """Every transistor whose gate is the enable, one at a time."""
    c = describe.find(cell)
    en = c.with_role("enable")[0].name
    gated = [m for m in map(_mos, (c.build / f"{c.name}.cdl").read_text().splitlines()) if m and m[2] == en]
    assert gated, f"{cell}: no transistor gated by {en}"
    for m in gated:
        ref = _damaged_reference(cell, lambda ls: [l for l in ls if _mos(l) != m], f"no_{m[0]}")
        misses = lvs.kit_lvs(gds(cell), ref, cell, DAMAGE / cell / f"lvs_no_{m[0]}")
        assert any("kit LVS outcome" in x for x in misses), (m, misses)


def _pass_devices(c, lines):
    """The NMOS whose channel carries the power clock (a pass device), else
    the NMOS the clock_in gates (an ECRL generator's window)."""
    ms = [m for m in map(_mos, lines) if m and "nmos" in m[5]]
    carry = [m for m in ms if c.power_clock in (m[1], m[3])]
    return carry or [m for m in ms if m[2] in [p.name for p in c.with_role("clock_in")]]


@pytest.mark.parametrize("cell", GENERATORS)
def test_damage_pass_gate_cut_caught_by_lvs(cell):
    c = describe.find(cell)

    def cut(lines):
        targets = _pass_devices(c, lines)
        assert targets, f"{cell}: no pass device"
        out = []
        for l in lines:
            m = _mos(l)
            if m in targets:
                w = l.split()
                w[2] = f"{w[0]}_cut_gate"
                l = " ".join(w)
            out.append(l)
        return out
    ref = _damaged_reference(cell, cut, "pass_gate_cut")
    misses = lvs.kit_lvs(gds(cell), ref, cell, DAMAGE / cell / "lvs_pass_gate_cut")
    assert any("kit LVS outcome" in x for x in misses), misses
