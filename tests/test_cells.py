"""Each cell from sticks to sign-off: what `make` found (build/<cell>/signoff.json:
kit DRC, template, kit LVS and netgen), stick errors, abutment, and each
sign-off step caught on a damaged copy. Pins come from the descriptions."""
import json
import shutil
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


@pytest.mark.parametrize("cell", NAMES)
def test_signoff_clean(cell):
    """make ran the sign-off before anything was built on the cell."""
    R = json.loads((describe.find(cell).build / "signoff.json").read_text())
    assert R["drc"] == [] and R["template"] == [] and R["lvs"] == [], R
    assert R["lvs_run"] == (cell in WITH_DEVICES)
    assert R["passed"]


def test_abutment_array_drc_clean():
    array = abut.build(NAMES, kit.BUILD / "abut" / "abut.gds")
    assert drc.kit_drc(array, kit.BUILD / "abut" / "drc", "abut") == []


# --- damage: each must be caught by the step that owns it -------------------
def _dual(cell):
    c = describe.find(cell)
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
