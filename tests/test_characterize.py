"""Characterization, Liberty and Verilog model from a description alone: the
throwaway AND2 of tests/cases/ecrl_and2 (two input pairs, one output pair),
characterized at tt from its schematic netlist, through OpenSTA and iverilog.
Also: no cell or pin name of the library in rovecrl/."""
import re
import subprocess
from pathlib import Path

import pytest

from rovecrl import characterize, describe, kit, liberty, verilog_model
from sta_run import run_sta

CASE = kit.ROOT / "tests" / "cases" / "ecrl_and2"
HPY = kit.ROOT / "build" / "venv-hdl21" / "bin" / "python"
CORNER = "tt"


@pytest.fixture(scope="module")
def and2():
    """(Cell, char dict, Liberty text, work folder); about a minute of ngspice
    unless the cache holds this netlist's characterization."""
    cell = describe.find(CASE)
    r = subprocess.run([str(HPY), "-m", "rovecrl.netlist_export", str(CASE)], cwd=kit.ROOT,
                       capture_output=True, text=True, timeout=120)
    assert r.returncode == 0, r.stdout + r.stderr
    netlist = cell.build / f"{cell.name}.spice"
    assert netlist.is_file(), r.stdout
    # cached by netlist, method and description (test_foundation shares it)
    ch = characterize.characterize(cell, CORNER, netlist)
    area = 10 * kit.SITE_WIDTH * kit.CELL_HEIGHT   # no layout: a nominal area
    lib = liberty.lib_text(CORNER, {cell.name: dict(cell=cell, char=ch, area=area)})
    work = cell.build / "test_characterize"
    work.mkdir(parents=True, exist_ok=True)
    (work / f"{liberty.lib_name(CORNER)}.lib").write_text(lib)
    return cell, ch, lib, work


def test_char_layout_follows_description(and2):
    cell, ch, _, _ = and2
    assert set(ch["arcs"]) == set(ch["energy_pj"]) == set(ch["health"]) == {"Y", "YB"}
    assert set(ch["cap_pf"]) == {"A", "AB", "B", "BB", "PCLK"}
    assert set(ch["setup"]) == set(ch["hold"]) == {"A", "AB", "B", "BB"}
    assert ch["bench"]["vectors"]["Y"] == {"a": {"A": 1, "B": 1}, "b": {"A": 0, "B": 0}}
    assert ch["bench"]["sensitising"] == {"A": {"B": 1}, "B": {"A": 1}}
    assert all(0 < c < 0.01 for p, c in ch["cap_pf"].items() if p != "PCLK"), ch["cap_pf"]
    # the power clock's charge includes the largest load on the rail that rises
    assert ch["index"]["load"][-1] < ch["cap_pf"]["PCLK"] < 2 * ch["index"]["load"][-1], ch["cap_pf"]
    P, L = len(ch["index"]["pclk_trans"]), len(ch["index"]["load"])
    for rail in ("Y", "YB"):
        assert set(ch["by_history"][rail]) == {"rest", "repeated", "alternating"}
        v = ch["valid"][rail]
        assert len(v) == P and all(len(r) == L for r in v)
        # slow ramps drive every load of the index; at 1 GHz not all
        assert all(v[-1]) and not all(v[0]), v
        h = ch["health"][rail]
        for i in range(P):
            for j in range(L):
                assert (h["high"][i][j] >= 0.97 and h["low"][i][j] <= 0.05) == v[i][j], (rail, i, j)
        assert all(e > 0 for row in ch["energy_pj"][rail] for e in row)
    whens = [x["when"] for x in ch["leakage_nw"]]
    assert len(whens) == 2 * (2 ** 2 + 1), whens
    for w in ("PCLK&A&!AB&B&!BB", "PCLK&!A&!AB&!B&!BB", "!PCLK&A&!AB&!B&BB", "!PCLK&!A&!AB&!B&!BB"):
        assert w in whens, (w, whens)
    high = [x["value"] for x in ch["leakage_nw"] if not x["when"].startswith("!")]
    low = [x["value"] for x in ch["leakage_nw"] if x["when"].startswith("!")]
    assert ch["cell_leakage_nw"] == pytest.approx(0.5 * sum(high) / len(high) + 0.5 * sum(low) / len(low),
                                                  abs=2e-6)
    assert ch["cell_leakage_nw"] > 0


def test_delays_positive_and_grow_with_load(and2):
    _, ch, _, _ = and2
    comp = {"Y": "YB", "YB": "Y"}
    for rail in ("Y", "YB"):
        for table, own in (("cell_rise", rail), ("cell_fall", comp[rail])):
            t, v = ch["arcs"][rail][table], ch["valid"][own]
            for i, row in enumerate(t):
                ok = [x for x, good in zip(row, v[i]) if good]
                assert all(b > a > 0 for a, b in zip(ok, ok[1:])), (rail, table, i, row)
                # where the cell gives no valid level: the bound 1.5 r
                r = ch["index"]["pclk_trans"][i] / 0.6
                assert all(x == pytest.approx(1.5 * r, abs=1e-6) for x, good in zip(row, v[i]) if not good)
        for table in ("rise_transition", "fall_transition"):
            assert all(x > 0 for row in ch["arcs"][rail][table] for x in row), (rail, table)
        # the Liberty's entry is the maximum over the histories
        for i, row in enumerate(ch["arcs"][rail]["cell_rise"]):
            for j, x in enumerate(row):
                if ch["valid"][rail][i][j]:
                    assert x == max(ch["by_history"][rail][h]["delay"][i][j] for h in ch["by_history"][rail])


def test_liberty_pins_arcs_constraints(and2):
    cell, _, lib, _ = and2
    f = liberty.figures(lib)
    base = f"library({liberty.lib_name(CORNER)})/cell({cell.name})"
    pins = {k.split("/pin(")[1].split(")")[0] for k in f if "/pin(" in k}
    assert pins == {"A", "AB", "B", "BB", "Y", "YB", "PCLK"}
    assert "pg_pin (VSS)" in lib and "pg_pin (PCLK)" not in lib
    assert re.search(r"pin \(PCLK\) \{\s*direction : input;\s*clock : true;", lib)
    # each output pair is the state of an ff on the power clock (docs/liberty.md)
    assert re.search(r'ff \(IQ, IQN\) \{\s*clocked_on : "PCLK";\s*next_state : "A & B";', lib), lib[:3000]
    assert re.search(r'pin \(Y\) \{\s*direction : output;\s*function : "IQ";', lib)
    assert re.search(r'pin \(YB\) \{\s*direction : output;\s*function : "IQN";', lib)
    assert lib.count("related_power_pin : VSS;") == 2      # the output rails only
    tp = liberty.templates(characterize.indices())
    assert tp == dict(delay="delay_7x5", energy="energy_7x5", constraint="constraint_4x4", clock_energy="energy_7")
    for out in ("Y", "YB"):
        for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            assert f"{base}/pin({out})/timing(PCLK,rising_edge)/{t}({tp['delay']})/values[6][4]" in f
        assert f"{base}/pin({out})/internal_power(PCLK,)/rise_power({tp['energy']})/values[6][4]" in f
        assert f[f"{base}/pin({out})/max_capacitance"] == 0.016
    for pin in ("A", "AB", "B", "BB"):
        assert f[f"{base}/pin({pin})/capacitance"] > 0
        assert f[f"{base}/pin({pin})/max_transition"] == max(characterize.indices()["data_trans"])
        for k in ("setup", "hold"):
            for c in ("rise_constraint", "fall_constraint"):
                assert f"{base}/pin({pin})/timing(PCLK,{k}_rising)/{c}({tp['constraint']})/values[3][3]" in f
    assert f[f"{base}/pin(PCLK)/max_transition"] == max(characterize.indices()["pclk_trans"])
    assert f[f"{base}/leakage_power(,,!PCLK&!A&!AB&!B&!BB)/value"] >= 0
    leak = [v for k, v in f.items() if "/leakage_power(" in k]
    assert 0 < f[f"{base}/cell_leakage_power"] < max(leak)
    for pin in ("A", "B"):
        # at the 1 GHz ramp and fast data, setup is within a ramp of the clock
        setup = f[f"{base}/pin({pin})/timing(PCLK,setup_rising)/rise_constraint({tp['constraint']})/values[0][0]"]
        assert abs(setup) < 0.25, (pin, setup)


TOP_V = """module top (a, ab, b, bb, c, cb, y, yb, p1, p2);
  input a, ab, b, bb, c, cb, p1, p2; output y, yb;
  wire m, mb;
  ecrl_and2 u1 (.A(a), .AB(ab), .B(b), .BB(bb), .Y(m), .YB(mb), .PCLK(p1));
  ecrl_and2 u2 (.A(m), .AB(mb), .B(c), .BB(cb), .Y(y), .YB(yb), .PCLK(p2));
endmodule
"""


def test_opensta_reads_and_times_it(and2):
    _, _, _, work = and2
    (work / "top.v").write_text(TOP_V)
    tcl = f"""read_liberty {liberty.lib_name(CORNER)}.lib
read_verilog top.v
link_design top
create_clock -name p1 -period 2.0 -waveform {{0 1.0}} [get_ports p1]
create_clock -name p2 -period 2.0 -waveform {{0.5 1.5}} [get_ports p2]
set_input_transition 0.3 [all_inputs]
set_load 0.002 [all_outputs]
set_input_delay 0.2 -clock p1 [get_ports {{a ab b bb}}]
set_input_delay 0.2 -clock p2 [get_ports {{c cb}}]
set_output_delay 0 -clock p2 [get_ports {{y yb}}]
report_checks -from [get_pins u1/PCLK] -to [get_pins u2/A*] -digits 4
exit
"""
    out = run_sta(work, tcl)
    assert not re.search(r"warning|error", out, re.I), out
    assert re.search(r"u1/YB? \(ecrl_and2\)", out) and "library setup time" in out, out


TB_V = """`timescale 1ns/1ps
module tb;
  reg a, ab, b, bb, pclk; wire y, yb; integer bad = 0;
  ecrl_and2 dut (.A(a), .AB(ab), .B(b), .BB(bb), .Y(y), .YB(yb), .PCLK(pclk));
  task cycle(input [3:0] rails, input ey, input eyb);
    begin
      {a, ab, b, bb} = rails;
      #3 pclk = 1;
      #2 if (y !== ey || yb !== eyb) begin bad = bad + 1; $display("rails %b: Y=%b YB=%b", rails, y, yb); end
      #3 pclk = 0;
      #2 if (y !== 1'b0 || yb !== 1'b0) begin bad = bad + 1; $display("no return to 0 after %b", rails); end
    end
  endtask
  initial begin
    pclk = 0;
    cycle(4'b1010, 1'b1, 1'b0);   // A=1, B=1
    cycle(4'b0110, 1'b0, 1'b1);   // A=0, B=1
    cycle(4'b1001, 1'b0, 1'b1);   // A=1, B=0
    cycle(4'b0101, 1'b0, 1'b1);   // A=0, B=0
    cycle(4'b1110, 1'bx, 1'bx);   // A with both rails high
    cycle(4'b0000, 1'bx, 1'bx);   // every rail low at the edge (a stage on the wrong phase)
    cycle(4'b1010, 1'b1, 1'b0);   // and back
    if (bad == 0) $display("PASS"); else $display("FAIL %0d", bad);
    $finish;
  end
endmodule
"""


@pytest.mark.parametrize("timed", [False, True])
def test_verilog_model_in_iverilog(and2, timed):
    cell, _, lib, work = and2
    v = verilog_model.verilog_text(cell, lib if timed else None)
    assert ("specify" in v) == timed
    if timed:
        assert verilog_model.check(v, lib, cell) == []
        d = verilog_model.delays_from_lib(lib, cell)
        assert set(d) == {f"t_{p}_{k}" for p in ("Y", "YB") for k in ("rise", "fall")} | \
                         {f"t_{p}_{k}" for p in ("A", "AB", "B", "BB") for k in ("setup", "hold")}
        assert re.search(r"specparam t_Y_rise = \d+\.\d{6};", v)
    d = work / ("iverilog_timed" if timed else "iverilog")
    d.mkdir(exist_ok=True)
    (d / f"{cell.name}.v").write_text(v)
    (d / "tb.v").write_text(TB_V)
    for flags in ([], ["-gspecify"], ["-DUSE_POWER_PINS"]):
        tb = "tb.v"
        if "-DUSE_POWER_PINS" in flags:
            (d / "tb_pp.v").write_text(TB_V.replace(".PCLK(pclk))", ".PCLK(pclk), .VSS())"))
            tb = "tb_pp.v"
        r = subprocess.run(["iverilog", *flags, "-o", "sim", f"{cell.name}.v", tb],
                           cwd=d, capture_output=True, text=True, timeout=60)
        assert r.returncode == 0, r.stderr
        r = subprocess.run(["vvp", "-n", "sim"], cwd=d, capture_output=True, text=True, timeout=60)
        assert "PASS" in r.stdout, (flags, r.stdout + r.stderr)


def test_flow_holds_no_library_names():
    names = [c.name for c in describe.library_cells()]
    names += sorted({p for c in describe.library_cells() for p in c.pins})
    mine = [kit.ROOT / "rovecrl" / f for f in ("characterize.py", "liberty.py", "verilog_model.py")]
    bad = []
    for path in mine:
        for n, line in enumerate(path.read_text().splitlines(), 1):
            for name in names:
                if re.search(rf"\b{re.escape(name)}\b", line):
                    bad.append(f"{path.name}:{n}: {name}")
    assert bad == [], bad
