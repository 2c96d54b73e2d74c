"""The energy figures: the benches' data sources shaped as a real previous
stage drives them, the data activity, and reports/energy.md (the headline an
inner stage's energy at every activity of library.toml [energy], against
dfrbp_1 at the same activity)."""
import re

import numpy as np
import pytest

from rovecrl import bench, describe, kit, netlist, reports, spice
from rovecrl.config import library

ECRL = [c.name for c in describe.library_cells() if c.kind == "ecrl" and not c.sequential]
ACTS = list(library().energy.activities)


def _pwl(text):
    nums = [float(x) for x in text[4:-1].split()]
    return np.array(nums[0::2]), np.array(nums[1::2])


def _shifted_clock(phase, freq, vp, cycles):
    """Phase `phase`'s power clock shifted a quarter period earlier: the
    previous phase's trapezoid, as a function of time."""
    T = 1 / freq
    t, v = _pwl(spice.four_phase_pwl(phase - 1, freq, vp, cycles + 1))
    return lambda x: np.interp(np.asarray(x) + T / 4, t, v)


def _expected(bitv, phase, freq, vp, times):
    """A rail carrying `bitv`: the shifted clock in the cycles of a 1, else 0 V."""
    T = 1 / freq
    clk = _shifted_clock(phase, freq, vp, len(bitv))
    n = np.floor((times + T / 4 - (phase - 1) * T / 4) / T).astype(int)
    carried = np.array([bitv[k] if 0 <= k < len(bitv) else 0 for k in n])
    return carried * clk(times)


@pytest.mark.parametrize("phase", [1, 2, 3, 4])
def test_data_rail_is_the_previous_phase_trapezoid(phase):
    freq, vp = 10e6, 1.2
    T = 1 / freq
    b = [1, 0, 1, 1, 0, 0, 1, 0]
    ts = np.linspace(0, len(b) * T, 4001)
    for invert in (False, True):
        t, v = _pwl(bench.data_pwl(b, freq, vp, phase, invert))
        want = _expected([1 - x if invert else x for x in b], phase, freq, vp, ts)
        assert np.max(np.abs(np.interp(ts, t, v) - want)) < 1e-6
    # the rail rises in the quarter before the fed phase's clock rises and
    # falls while that clock holds
    clk_t, clk_v = _pwl(spice.four_phase_pwl(phase - 1, freq, vp, len(b)))
    t, v = _pwl(bench.data_pwl(b, freq, vp, phase))
    rise = (phase - 1) * T / 4 + 2 * T          # cycle 2 carries a 1
    assert np.interp(rise - T / 8, t, v) == pytest.approx(vp / 2)
    assert np.interp(rise - T / 8, clk_t, clk_v) == 0
    assert np.interp(rise + T / 2 - T / 8, t, v) == pytest.approx(vp / 2)
    assert np.interp(rise + T / 2 - T / 8, clk_t, clk_v) == pytest.approx(vp)


@pytest.mark.parametrize("cell", ECRL)
def test_chain_stage1_rails_follow_the_shifted_clock(cell):
    """In the simulated chain, stage 1's input rails are the stage's own
    power clock shifted T/4 earlier, gated by the bits."""
    freq, cycles = 10e6, 12
    T = 1 / freq
    r = bench.chain(cell, "tt", freq, cycles, run_root=kit.BUILD / "tests" / "energy", activity=0.5)
    assert r["passed"], r["fails"]
    dat = f"{r['run_dir']}/bench.dat"
    names = open(dat).readline().split()
    data = np.loadtxt(dat, skiprows=1, ndmin=2)
    col = {n.lower(): data[:, k] for k, n in enumerate(names)}
    t = data[:, 0]
    nl = netlist.chain(describe.find(cell), r["stages"])
    pclk = {ph: p for p, ph in nl.power_clocks().items()}
    ts = np.linspace(0, (cycles - 1) * T, 3001)
    for k, (pt, pf, phase) in enumerate(nl.input_pairs()):
        clk = np.interp(ts + T / 4, t, col[f"v({pclk[phase].lower()})"])
        b = bench.bits(cycles, bench.SEED, k, 0.5)
        n = np.floor((ts + T / 4 - (phase - 1) * T / 4) / T).astype(int)
        bt = np.array([b[m] for m in n])
        for node, carried in ((pt, bt), (pf, 1 - bt)):
            got = np.interp(ts, t, col[f"v({node.lower()})"])
            assert np.max(np.abs(got - carried * clk)) < 1e-3 * r["vpeak"], node


def test_activity_0_1_changes_about_a_tenth_of_the_bits():
    n = 40
    for a in (0.1, 0.5, 0.0, 1.0):
        b = bench.bits(n, activity=a)
        assert b == bench.bits(n, activity=a)          # fixed seed
        assert bench.changes(b, bench.WARMUP) == pytest.approx(round(a * (n - bench.WARMUP)) / (n - bench.WARMUP))
    b = bench.bits(400, activity=0.1)
    assert 0.09 <= bench.changes(b) <= 0.11
    assert 0.45 <= bench.changes(bench.bits(400, activity=0.5)) <= 0.55
    assert bench.bits(n, index=1, activity=0.1) != bench.bits(n, index=0, activity=0.1)
    with pytest.raises(ValueError):
        bench.bits(n, activity=1.5)


def test_library_activities_are_the_reports():
    assert reports.activities() == ACTS and len(ACTS) >= 2


# ------------------------------------------------------------- energy.md
def _fake_runs(cells):
    """Results of distinguishable figures: stage k of a run costs k^2 x base."""
    ec, bl = {}, {}
    for ci, c in enumerate(cells):
        for corner in spice.CORNERS:
            for fi, f in enumerate(reports.FREQS):
                for ai, a in enumerate(ACTS):
                    base = (1 + ci + 2 * fi + 4 * ai) * 1e-16
                    stages = [base * k * k for k in (1, 2, 3, 4)]
                    ec[(c.name, corner, f, a)] = dict(
                        stages=4, e_per_stage_J=stages, e_per_inst_cycle_J=sum(stages) / 4,
                        e_data_cycle_J=1e-17, passed=True, data_changes=[a])
    for corner in spice.CORNERS:
        for fi, f in enumerate(reports.FREQS):
            for ai, a in enumerate(ACTS):
                tot = (50 - 10 * ai + fi) * 1e-15
                bl[(corner, f, a)] = dict(e_vdd_cycle_J=tot - 16e-15, e_clkbuf_cycle_J=16e-15,
                                          e_total_cycle_J=tot, passed=True)
    return ec, bl


def _head(text):
    """{(cell, corner, rate, activity): (ECRL, dfrbp, ratio)} of the first table."""
    lines = text.splitlines()
    h = next(i for i, l in enumerate(lines) if l.startswith("| cell | corner | rate | a "))
    cols = [c.strip() for c in lines[h].strip("|").split("|")]
    out = {}
    for line in lines[h + 2:]:
        if not line.startswith("|"):
            break
        cells = [c.strip() for c in line.strip("|").split("|")]
        for a in ACTS:
            k = [cols.index(f"a {a:g}: {w}") for w in
                 ("ECRL fJ/stage/cycle", "dfrbp fJ/cycle", "dfrbp / ECRL")]
            out[(cells[0], cells[1], cells[2], a)] = tuple(float(cells[i]) for i in k)
    return out


def _stages(text):
    """{(cell, corner, rate, activity): [stage fJ]} of the per-stage lines."""
    out = {}
    for m in re.finditer(r"^- (\S+) (\S+) (\S+ MHz) a (\S+): (.*)$", text, re.M):
        out[(m[1], m[2], m[3], float(m[4]))] = [float(x) for x in m[5].split(",")]
    return out


def _check_report(text):
    assert "inner stage" in text and "the mean of stages 2 and 3" in text
    for a in ACTS:
        assert f"a = {a:g}" in text                       # the activities stated
    head, stages = _head(text), _stages(text)
    assert head and set(head) == set(stages)
    assert {k[3] for k in head} == set(ACTS)
    for k, (e, b, ratio) in head.items():
        s = stages[k]
        assert len(s) == 4
        assert e == pytest.approx((s[1] + s[2]) / 2, rel=2e-3), k
        assert ratio == pytest.approx(b / e, rel=2e-3), k
    return head, stages


def test_energy_md_headline_is_the_inner_stage():
    cells = reports.ecrl_cells()
    ec, bl = _fake_runs(cells)
    text = reports.energy_md(cells, ec, bl)
    head, _ = _check_report(text)
    for (cell, corner, rate, a), (e, b, _r) in head.items():
        f = next(f for f in reports.FREQS if f"{f / 1e6:g} MHz" == rate)
        run = ec[(cell, corner, f, a)]
        assert e == pytest.approx((4 + 9) / 2 * run["e_per_stage_J"][0] * 1e15, rel=1e-3)
        assert b == pytest.approx(bl[(corner, f, a)]["e_total_cycle_J"] * 1e15, rel=1e-3)
    # UNMET.md's energy row quotes the headline too
    tt = next(iter(spice.CORNERS))
    rows = [r for r in reports.unmet_rows(cells, ec, bl) if "energy against sg13g2_dfrbp_1" in r[0]]
    assert len(rows) == 1, reports.unmet_rows(cells, ec, bl)
    for _fig, measured, _why in rows:
        for c in cells:
            e = reports.inner_energy(ec[(c.name, tt, 10e6, ACTS[0])])
            assert f"{c.name} inner stage only: {reports.fj(e)} " in measured


def test_fresh_energy_md_states_activities_and_inner_headline():
    path = kit.FRESH_REPORTS / "energy.md"
    assert path.is_file(), "no build/reports/energy.md: run `make`"
    text = path.read_text()
    head, _ = _check_report(text)
    assert {k[0] for k in head} == set(ECRL)
    counted = reports.CYCLES - bench.WARMUP
    for a in ACTS:    # the realised activity of every run is stated
        realised = reports.g4(round(a * counted) / counted)
        assert re.search(rf"\| {re.escape(f'{a:g}')} \| {re.escape(realised)} \|", text), a
