"""What OpenSTA makes of the Liberty at the edges of its reach: the tables
cover the power-clock ramps from 1 GHz to 1 MHz (no silent extrapolation),
a load past max_capacitance is a violation, and a 1 GHz clock where the
cell gives no valid level (docs/liberty.md) fails setup instead of
"meeting" timing. Two stages of the first one-input cell in a row, fed from
ports, on the fresh build's Liberty."""
import re
import subprocess

import pytest

from rovecrl import block, characterize, config, describe, kit, liberty, spice
from sta_run import run_sta, two_stage_top

CELL = next(c for c in describe.library_cells() if not c.physical and len(c.inputs) == 1)
LIBS = {c: kit.FRESH_VIEWS / spice.CORNERS[c]["liberty"] for c in spice.CORNERS}
WORK = kit.BUILD / "tests" / "liberty_reach"
PC = config.library().power_clock


def sta(corner, mhz, load_pf, name):
    """(worst setup slack ns, limit violators text) of u1 -> u2 at `mhz`,
    the clocks' 20-80 % = 0.6 x T/4 as the SDC has it, `load_pf` on m/mb."""
    d = WORK / name
    d.mkdir(parents=True, exist_ok=True)
    (d / "top.v").write_text(two_stage_top(CELL))
    T = 1e3 / mhz
    tr = PC.slew_20_80_fraction_of_ramp * T / 4
    r50, f50 = PC.rise_50_fraction * T, PC.fall_50_fraction * T
    out = run_sta(d, f"""read_liberty {LIBS[corner]}
read_verilog top.v
link_design top
create_clock -name p1 -period {T} -waveform {{{r50} {f50}}} [get_ports p1]
create_clock -name p2 -period {T} -waveform {{{r50 + T / 4} {f50 + T / 4}}} [get_ports p2]
set_clock_transition {tr} [all_clocks]
set_input_transition {tr} [get_ports {{a ab}}]
set_load {load_pf} [get_nets {{m mb}}]
set_input_delay 0 -clock p1 [get_ports {{a ab}}]
set_output_delay 0 -clock p2 [get_ports {{y yb}}]
report_worst_slack -max -digits 4
puts "LIMITS"
report_check_types -max_slew -max_capacitance -verbose
exit
""")
    m = re.search(r"worst slack (?:max )?(-?[\d.]+)", out)
    assert m, out
    return float(m.group(1)), out.split("LIMITS", 1)[1]


def test_tables_reach_both_ends_of_the_frequency_range():
    spec = config.read_toml(config.SPEC_TOML)["liberty"]
    idx = characterize.indices()
    lo, hi = min(idx["pclk_trans"]), max(idx["pclk_trans"])
    for corner, lib in LIBS.items():
        f = liberty.figures(lib.read_text())
        for k, v in f.items():
            if "/lu_table_template(delay" in k and "/index_1[0][" in k:
                assert v == idx["pclk_trans"][int(k.rsplit("[", 1)[1][:-1])], k
        assert lo <= spec["pclk_transition_min_ns"] and hi >= spec["pclk_transition_max_ns"]
        # the 1 GHz and 1 MHz ramps: no warning; just past either end: one
        assert block.table_range_warnings(lib, dict(clock_transition_ns={"p": spec["pclk_transition_min_ns"]},
                                                    input_transition_ns={"a": spec["pclk_transition_max_ns"]})) == []
        low = block.table_range_warnings(lib, dict(clock_transition_ns={"p": lo * 0.999},
                                                   input_transition_ns={}))
        high = block.table_range_warnings(lib, dict(clock_transition_ns={},
                                                    input_transition_ns={"a": hi * 1.001}))
        assert len(low) == 1 and "below the first" in low[0], low
        assert len(high) == 1 and "beyond the last" in high[0], high


@pytest.mark.parametrize("corner", list(LIBS))
def test_load_past_max_capacitance_is_a_violation(corner):
    f = liberty.figures(LIBS[corner].read_text())
    base = f"library({liberty.lib_name(corner)})/cell({CELL.name})"
    cmax = f[f"{base}/pin({CELL.outputs[0][0]})/max_capacitance"]
    pin = max(f[f"{base}/pin({r})/capacitance"] for r in CELL.inputs[0])   # u2's input on the net
    _, limits = sta(corner, 10, cmax * 1.05 - pin, f"cap_over_{corner}")
    assert "VIOLATED" in limits and f"u1/{CELL.outputs[0][0]}" in limits, limits
    _, limits = sta(corner, 10, cmax * 0.95 - pin, f"cap_under_{corner}")
    assert "VIOLATED" not in limits, limits


def test_1ghz_where_the_cell_does_not_work_fails_setup():
    """At 1 GHz the buffer drives the next stage's input alone at tt; at ss
    it gives no valid level at 2 fF (docs/liberty.md), so 1 fF of wire more
    fails setup in OpenSTA. At 10 MHz, 8 fF more meet timing at ss."""
    tt, ss = list(LIBS)
    slack, _ = sta(ss, 1000, 0.001, "ghz_ss")
    assert slack < 0, slack
    slack, _ = sta(tt, 1000, 0.0, "ghz_tt")
    assert slack > 0, slack
    slack, _ = sta(ss, 10, 0.008, "mhz10_ss_8ff")
    assert slack > 0, slack


def test_yosys_maps_no_flip_flop_onto_an_ecrl_stage():
    """The ff groups (docs/liberty.md) must not let a synthesis tool take an
    ECRL stage for a D flip-flop: dfflibmap finds none in our library."""
    d = WORK / "yosys"
    d.mkdir(parents=True, exist_ok=True)
    (d / "d.v").write_text("module d(input clk, input din, output reg q); always @(posedge clk) q <= din; endmodule\n")
    for lib in LIBS.values():
        r = subprocess.run(["yosys", "-q", "-p", f"read_verilog d.v; synth -top d; dfflibmap -liberty {lib}; stat"],
                           cwd=d, capture_output=True, text=True, timeout=120)
        out = r.stdout + r.stderr
        assert r.returncode != 0 and "cannot be legalized" in out, out
        assert CELL.name not in out, out
