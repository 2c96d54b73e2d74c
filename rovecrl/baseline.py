"""CMOS baseline: the kit's sg13g2_dfrbp_1 at the ECRL bench's data rate
(rovecrl.reports sets the two side by side).

  python -m rovecrl.baseline --corner tt --freq 10e6 --cycles 20 [--activity 0.5]   one baseline run

CLK comes through sg13g2_buf_1 on its own supply VCLK, so the clock energy
(buffer plus the flop's clock pins) is counted; D is the ECRL bench's
fixed-seed random data at the same activity (rovecrl.bench.bits: the same
bits as the first input pair of an ECRL chain), one bit per clock period; Q
carries 2 fF. RESET_B is tied to the supply.
"""
import argparse
import json
import shutil
import time

import numpy as np

from . import bench, kit, spice
from .files import write_atomic

CELL = "sg13g2_dfrbp_1"
CLK_BUF = "sg13g2_buf_1"
LOAD_F = 2e-15
EDGE = 100e-12       # ideal input edges (clock into the buffer, D); fixed, not a fraction of T
WARMUP = bench.WARMUP
SEED = bench.SEED
DEFAULT_CYCLES = 40
RUNS = kit.BUILD / "baseline" / CELL


def bench_deck(corner, freq, cycles, data):
    """Clock input rises at n*T + T/2; D for bit n changes at n*T (mid low phase)."""
    vdd = spice.CORNERS[corner]["vdd"]
    T = 1.0 / freq
    clk = [(0.0, 0.0)]
    for n in range(cycles):
        r = n * T + T / 2
        clk += [(r, 0.0), (r + EDGE, vdd), (r + T / 2, vdd), (r + T / 2 + EDGE, 0.0)]
    dp = [(0.0, data[0] * vdd)]
    for n in range(1, cycles):
        if data[n] != data[n - 1]:
            dp += [(n * T, data[n - 1] * vdd), (n * T + EDGE, data[n] * vdd)]
    return "".join([
        spice.model_lines(corner), spice.stdcell_include(),
        f"VSUP vdd 0 {vdd}\nVCLK vclk 0 {vdd}\n",
        f"VCI clkin 0 {spice.pwl(clk)}\nVD d 0 {spice.pwl(dp)}\n",
        f"XB clk clkin vclk 0 {CLK_BUF}\n",                     # the kit's pin order: X A, supply, ground
        f"XF q qn clk d vdd vdd 0 {CELL}\n",                     # Q Q_N CLK D RESET_B, supply, ground
        f"CQ q 0 {LOAD_F:g}\n",
        spice.tran_line(freq, cycles * T + T / 2),
    ])


def run_baseline(corner="tt", freq=10e6, cycles=DEFAULT_CYCLES, write_json=True, activity=0.5):
    tag = f"{corner}_{freq / 1e6:g}MHz" + (f"_a{activity:g}" if activity != 0.5 else "")
    run_dir = RUNS / f"run_{tag}_{cycles}c"
    if run_dir.exists():
        shutil.rmtree(run_dir)
    data = bench.bits(cycles, activity=activity)
    vdd = spice.CORNERS[corner]["vdd"]
    T = 1.0 / freq
    t_start = time.monotonic()
    r = spice.run(bench_deck(corner, freq, cycles, data), run_dir, "dfrbp",
                  ["v(vdd)", "i(vsup)", "v(vclk)", "i(vclk)", "v(clkin)", "i(vci)",
                   "v(d)", "i(vd)", "v(q)", "v(clk)"])
    t_sim = time.monotonic() - t_start
    t = r["time"]
    # Q after the edge at n*T + T/2 must show bit n; sample just before the next edge
    fails = []
    for n in range(cycles):
        q = float(np.interp(n * T + T / 2 + 0.45 * T, t, r["v(q)"]))
        ok = q >= 0.9 * vdd if data[n] else q <= 0.1 * vdd
        if not ok:
            fails.append(dict(cycle=n, bit=data[n], q=q))
    # whole clock periods after warm-up, aligned to the rising edge
    t0, t1 = WARMUP * T + T / 2 - T / 4, cycles * T + T / 2 - T / 4
    ncyc = cycles - WARMUP
    e_vdd = spice.energy(t, r["v(vdd)"], r["i(vsup)"], t0, t1) / ncyc
    e_clk = spice.energy(t, r["v(vclk)"], r["i(vclk)"], t0, t1) / ncyc
    e_in = (spice.energy(t, r["v(clkin)"], r["i(vci)"], t0, t1)
            + spice.energy(t, r["v(d)"], r["i(vd)"], t0, t1)) / ncyc
    res = dict(cell=CELL, clk_buf=CLK_BUF, corner=corner, freq=freq, vdd=vdd,
               temp=spice.CORNERS[corner]["temp"], cycles=cycles, warmup=WARMUP, seed=SEED,
               activity=activity, data_changes=bench.changes(data, WARMUP),
               load_f=LOAD_F, passed=not fails, n_fail=len(fails), fails=fails[:8],
               e_vdd_cycle_J=e_vdd, e_clkbuf_cycle_J=e_clk, e_total_cycle_J=e_vdd + e_clk,
               e_ideal_inputs_cycle_J=e_in, sim_seconds=round(t_sim, 2), run_dir=str(run_dir))
    if write_json:
        write_atomic(RUNS / f"{tag}.json", json.dumps(res, indent=1))
    return res


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    ap.add_argument("--freq", type=float, default=10e6)
    ap.add_argument("--cycles", type=int, default=DEFAULT_CYCLES)
    ap.add_argument("--activity", type=float, default=0.5)
    a = ap.parse_args(argv)
    res = run_baseline(a.corner, a.freq, a.cycles, activity=a.activity)
    print(json.dumps({k: v for k, v in res.items() if k != "fails"}, indent=1))
    return 0 if res["passed"] else 1


if __name__ == "__main__":
    raise SystemExit(main())
