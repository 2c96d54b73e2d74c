"""The fresh views (build/views, what `make` wrote): LEF, Liberty and Verilog
against the GDS, the descriptions, the extraction, OpenSTA, iverilog and the
kit's own cells. The committed views are held against these in
test_committed.py. Damaged copies live under build/damage/views."""
import re
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from rovecrl import characterize, config, describe, kit, kitxor, lef, liberty, spice, verilog_model, views
from sta_run import run_sta, two_stage_top

CELLS = describe.library_cells()
TIMED = [c for c in CELLS if not c.physical]
GATES = [c for c in TIMED if c.kind == "ecrl"]   # the generators' own: test_trigger_views.py
FRESH = kit.FRESH_VIEWS
LIBS = {c: FRESH / spice.CORNERS[c]["liberty"] for c in spice.CORNERS}
DAMAGE = kit.BUILD / "damage" / "views"


def _damage_dir(name):
    d = DAMAGE / name
    shutil.rmtree(d, ignore_errors=True)
    d.mkdir(parents=True)
    return d


def _gds(c):
    return c.build / f"{c.name}.gds"


def _blocks(text):
    return dict(re.findall(r"PIN (\w+)\n(.*?)END \1", text, re.S))


# ---------------------------------------------------------------- LEF
def test_site_lef():
    text = (FRESH / f"{kit.SITE_NAME}.lef").read_text()
    assert text == lef.site_lef()
    assert f"SITE {kit.SITE_NAME}" in text and "CLASS CORE ;" in text
    assert f"SIZE {kit.SITE_WIDTH:.3f} BY {kit.CELL_HEIGHT:.3f} ;" in text


@pytest.mark.parametrize("cell", CELLS, ids=lambda c: c.name)
def test_lef_pins_follow_the_description(cell):
    text = (FRESH / f"{cell.name}.lef").read_text()
    blocks = _blocks(text)
    assert set(blocks) == set(cell.pins)
    for pin in cell.pins:
        assert f"DIRECTION {cell.direction(pin)} ;" in blocks[pin], pin
        assert f"USE {cell.lef_use(pin)} ;" in blocks[pin], pin
    if cell.power_clock:   # never POWER: a POWER pin drops out of timing
        assert "USE CLOCK ;" in blocks[cell.power_clock]
    assert f"SITE {kit.SITE_NAME} ;" in text
    assert ("CLASS CORE SPACER ;" in text) == (cell.use == "fill")


@pytest.mark.parametrize("cell", CELLS, ids=lambda c: c.name)
def test_lef_pins_match_gds(cell):
    assert lef.check_pins(FRESH / f"{cell.name}.lef", _gds(cell), cell.name) == []


def test_lef_damage_pin_moved_is_caught():
    c = TIMED[0]
    pin = c.inputs[0][0]
    text = (FRESH / f"{c.name}.lef").read_text()
    m = re.search(rf"(PIN {pin}\n.*?RECT )([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+)", text, re.S)
    x1, y1, x2, y2 = (float(v) for v in m.groups()[1:])
    moved = f"{m.group(1)}{x1 + 1.0:.3f} {y1:.3f} {x2 + 1.0:.3f} {y2:.3f}"
    bad = _damage_dir("lef") / f"{c.name}.lef"
    bad.write_text(text[:m.start()] + moved + text[m.end():])
    errs = lef.check_pins(bad, _gds(c), c.name)
    assert any(e.startswith(f"pin {pin} Metal1: LEF RECT off") for e in errs), errs
    assert any(e.startswith(f"pin {pin} Metal1: GDS pin shape not in LEF") for e in errs), errs


def test_lef_merges_overlapping_pin_shapes():
    # synthetic GDS with the buffer's pins: OUT drawn as two overlapping rectangles
    sys.path.insert(0, str(kit.ROOT / "tests" / "cases"))
    import synth_ecrl_buf
    g = synth_ecrl_buf.write(DAMAGE / "synth" / "ecrl_buf.gds")
    text = lef.lef_text(g, "ecrl_buf")
    out = re.search(r"PIN OUT\n(.*?)END OUT", text, re.S).group(1)
    assert out.count(" RECT ") == 2
    assert "LAYER Via1" in text  # a via under no pin shape is an obstruction
    lefp = DAMAGE / "synth" / "ecrl_buf.lef"
    lefp.write_text(text)
    assert lef.check_pins(lefp, g, "ecrl_buf") == []


def test_lef_refuses_pins_the_description_does_not_name():
    c = TIMED[0]
    bad = _damage_dir("lef_label") / f"{c.name}.gds"
    ly = db.Layout()
    ly.read(str(_gds(c)))
    for s in ly.top_cell().shapes(ly.layer(8, 25)).each():
        if s.is_text() and s.text_string == c.inputs[0][0]:
            t = s.text
            t.string = "STRAY"
            s.text = t
    ly.write(str(bad))
    with pytest.raises(ValueError, match="STRAY"):
        lef.lef_text(bad, c)


# ---------------------------------------------------------------- Liberty
def test_liberty_pins_follow_the_description():
    for corner, path in LIBS.items():
        text = path.read_text()
        f = liberty.figures(text)
        name = liberty.lib_name(corner)
        for c in GATES:
            base = f"library({name})/cell({c.name})"
            assert f[f"{base}/area"] == pytest.approx(views.area(_gds(c), c.name))
            assert re.search(rf"pg_pin \({c.ground}\)", text)
            assert f"pg_pin ({c.power_clock})" not in text
            assert re.search(rf"pin \({c.power_clock}\) \{{\s*direction : input;\s*clock : true;", text)
            for t, fr in c.outputs:
                for out in (t, fr):
                    for tab in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                        assert any(k.startswith(f"{base}/pin({out})/timing({c.power_clock},rising_edge)/{tab}(")
                                   for k in f), (out, tab)
            for t, fr in c.inputs:
                for pin in (t, fr):
                    for k in ("setup", "hold"):
                        assert any(x.startswith(f"{base}/pin({pin})/timing({c.power_clock},{k}_rising)/rise_constraint(")
                                   for x in f), (pin, k)


@pytest.mark.parametrize("cell", [c for c in GATES if len(c.inputs) == 1], ids=lambda c: c.name)
def test_opensta_reads_liberty_clean(cell):
    d = _damage_dir(f"sta_{cell.name}")
    (d / "top.v").write_text(two_stage_top(cell))
    it = cell.inputs[0][0]
    tcl = "".join(f"read_liberty {p}\n" for p in LIBS.values()) + f"""read_verilog top.v
link_design top
create_clock -name p1 -period 2.0 -waveform {{0 1.0}} [get_ports p1]
create_clock -name p2 -period 2.0 -waveform {{0.5 1.5}} [get_ports p2]
set_input_transition 0.3 [all_inputs]
set_load 0.002 [all_outputs]
set_input_delay 0.2 -clock p1 [get_ports {{a ab}}]
set_output_delay 0 -clock p2 [get_ports {{y yb}}]
report_checks -from [get_pins u1/{cell.power_clock}] -to [get_pins u2/{it}*] -digits 4
exit
"""
    out = run_sta(d, tcl)
    assert not re.search(r"warning|error", out, re.I), out
    assert re.search(rf"u1/\w+ \({cell.name}\)", out) and "library setup time" in out, out


# ---------------------------------------------------------------- Verilog
def _tb(c, wrong_phase=False):
    """Two stages; the second on the first's phase (wrong) or the next (right)."""
    (it, ib), (ot, ob) = c.inputs[0], c.outputs[0]
    others = "".join(f", .{t}(1'b1), .{f}(1'b0)" for t, f in c.inputs[1:])
    pc = c.power_clock
    fn = c.function[ot]
    # a value of the first input that sets the output to 1 with the others at 1
    one = {t: 1 for t, _ in c.inputs}
    hi = 1 if fn.eval(one) else 0
    return f"""`timescale 1ns/1ps
module tb;
  reg a, ab, p1, p2; wire m, mb, y, yb; integer bad = 0;
  {c.name} u1 (.{it}(a), .{ib}(ab), .{ot}(m), .{ob}(mb), .{pc}(p1){others});
  {c.name} u2 (.{it}(m), .{ib}(mb), .{ot}(y), .{ob}(yb), .{pc}({"p1" if wrong_phase else "p2"}){others});
  initial begin
    p1 = 0; p2 = 0; a = 1; ab = 0;
    #5 p1 = 1; #2 if (m !== {hi} || mb !== {1 - hi}) bad = bad + 1;
    #3 p2 = 1; #2 $display("Y %b %b", y, yb);
    #3 p1 = 0; #2 if (m !== 0 || mb !== 0) bad = bad + 1;
    #3 p2 = 0;
    a = 1; ab = 1;   // both rails high: no valid value
    #3 p1 = 1; #2 $display("X %b %b", m, mb);
    if (bad == 0) $display("PASS"); else $display("FAIL %0d", bad);
    $finish;
  end
endmodule
"""


def _sim(c, tb, flags=()):
    d = _damage_dir(f"iverilog_{c.name}")
    (d / "tb.v").write_text(tb)
    r = subprocess.run(["iverilog", *flags, "-o", "sim", str(FRESH / f"{c.name}.v"), "tb.v"],
                       cwd=d, capture_output=True, text=True, timeout=60)
    assert r.returncode == 0, r.stderr
    r = subprocess.run(["vvp", "-n", "sim"], cwd=d, capture_output=True, text=True, timeout=60)
    return r.stdout


@pytest.mark.parametrize("cell", GATES, ids=lambda c: c.name)
def test_verilog_behaves_with_and_without_specify(cell):
    for flags in ([], ["-gspecify"]):
        out = _sim(cell, _tb(cell), flags)
        assert "PASS" in out, out
        assert "X x x" in out, out            # invalid input pair -> X on both rails


@pytest.mark.parametrize("cell", GATES, ids=lambda c: c.name)
def test_verilog_stage_on_wrong_phase_gives_x(cell):
    """A stage hooked to its driver's phase sees both rails at 0 when it
    evaluates: X, never a silent 0."""
    out = _sim(cell, _tb(cell, wrong_phase=True))
    assert "Y x x" in out, out
    out = _sim(cell, _tb(cell))
    assert re.search(r"Y [01] [01]", out), out


@pytest.mark.parametrize("cell", TIMED, ids=lambda c: c.name)
def test_verilog_specify_equals_liberty(cell):
    v = (FRESH / f"{cell.name}.v").read_text()
    lib = LIBS[views.timing_corner()].read_text()
    assert v == verilog_model.verilog_text(cell, lib)
    assert verilog_model.check(v, lib, cell) == []
    assert "`timescale 1ns/1ps" in v and f"(posedge {cell.power_clock} =>" in v


# ---------------------------------------------------------------- simulation
# Every Liberty entry type against benches of its own: tests/test_resim.py.


@pytest.mark.parametrize("cell", GATES, ids=lambda c: c.name)
def test_characterization_health(cell):
    """Every cell works over the slow half of the PCLK index at every load
    (the 100 MHz ramp and slower: the sign-off frequencies), and where a
    point is marked as not working its swing says so."""
    for corner in spice.CORNERS:
        ch = characterize.characterize(cell, corner)
        idx = ch["index"]
        slow = [i for i, p in enumerate(idx["pclk_trans"]) if p >= 1.5]
        for t, f in cell.outputs:
            for pin in (t, f):
                v, h = ch["valid"][pin], ch["health"][pin]
                assert all(all(v[i]) for i in slow), (corner, pin, v)
                for i, row in enumerate(v):
                    for j, good in enumerate(row):
                        assert good == (h["high"][i][j] >= 0.97 and h["low"][i][j] <= 0.05), (corner, pin, i, j)
                d = ch["arcs"][pin]["cell_rise"]
                for i in slow:   # more load, more delay
                    assert all(b > a > 0 for a, b in zip(d[i], d[i][1:])), (corner, pin, d[i])
        assert all(0 < c < 0.01 for p, c in ch["cap_pf"].items() if p != cell.power_clock), ch["cap_pf"]
        assert 0 < ch["cap_pf"][cell.power_clock] < 0.05
        # the characterizer's cost, by its count of ngspice runs
        assert ch["simulations"] <= config.gate("char_runs_per_input_pair_max") * len(cell.inputs), ch["simulations"]


# ---------------------------------------------------------------- kit XOR
@pytest.mark.parametrize("cell", CELLS, ids=lambda c: c.name)
def test_no_kit_cell_equals_ours(cell):
    res = kitxor.xor_against_kit(_gds(cell), cell.name)
    assert len(res) > 50
    assert [n for n, a in res.items() if a == 0] == []


def test_kitxor_finds_a_copied_kit_cell():
    # positive control: a kit cell renamed to one of ours must be found equal
    ly = db.Layout()
    ly.read(str(kit.stdcell("gds", "sg13g2_stdcell.gds")))
    src = ly.cell("sg13g2_inv_1")
    out = db.Layout()
    out.dbu = ly.dbu
    dst = out.create_cell(TIMED[0].name)
    dst.copy_tree(src)
    p = _damage_dir("kitxor") / "copy.gds"
    out.write(str(p))
    assert "sg13g2_inv_1" in kitxor.equal_cells(p, TIMED[0].name)


# ---------------------------------------------------------------- entry point
def test_views_check_cli_catches_a_damaged_copy():
    py = sys.executable
    d = _damage_dir("views")
    for p in FRESH.iterdir():
        shutil.copy(p, d / p.name)
    r = subprocess.run([py, "-m", "rovecrl.views", "--check", "--committed", str(d)], cwd=kit.ROOT,
                       capture_output=True, text=True, timeout=600)
    assert r.returncode == 0, r.stdout + r.stderr
    lib = d / LIBS["ss"].name
    text = lib.read_text()
    m = re.search(r"cell_fall \(\w+\) \{\s*values \( \\\s*\"([0-9.]+)", text)
    lib.write_text(text[:m.start(1)] + f"{float(m.group(1)) / 2:.6f}" + text[m.end(1):])
    r = subprocess.run([py, "-m", "rovecrl.views", "--check", "--committed", str(d)], cwd=kit.ROOT,
                       capture_output=True, text=True, timeout=600)
    assert r.returncode == 1, r.stdout
    assert re.search(rf"DIFFERS {LIBS['ss'].name}: .*cell_fall.*values\[0\]\[0\]", r.stdout), r.stdout
