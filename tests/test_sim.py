"""Simulation: every ECRL cell of the library in its four-stage chain on its
Magic extraction against its Verilog model (tt and ss, two rates), a damaged
bench caught, and the dfrbp_1 baseline."""
import numpy as np
import pytest

from rovecrl import baseline, bench, describe, spice

ECRL = [c.name for c in describe.library_cells() if c.kind == "ecrl"]
CYCLES = 20


def test_four_phase_pwl_shape():
    T = 1e-7
    text = spice.four_phase_pwl(2, 1 / T, 1.2, 2)
    nums = [float(x) for x in text[4:-1].split()]
    t, v = np.array(nums[0::2]), np.array(nums[1::2])
    assert np.all(np.diff(t) > 0)
    # phase index 2 is delayed by half a period: ramp up T/2..3T/4, hold to T, down to 5T/4
    assert np.interp(0.49 * T, t, v) == 0
    assert np.isclose(np.interp(0.625 * T, t, v), 0.6)
    assert np.isclose(np.interp(0.9 * T, t, v), 1.2)
    assert np.interp(1.3 * T, t, v) == 0


def test_energy_sign_and_value():
    # a source delivering 1 V at 1 mA for 1 us: ngspice reports i = -1 mA
    t = np.linspace(0, 2e-6, 201)
    e = spice.energy(t, np.ones_like(t), -1e-3 * np.ones_like(t), 0.5e-6, 1.5e-6)
    assert np.isclose(e, 1e-9)


@pytest.mark.parametrize("cell", ECRL)
@pytest.mark.parametrize("corner,freq", [("tt", 10e6), ("tt", 100e6), ("ss", 10e6), ("ss", 100e6)])
def test_chain_matches_model(cell, corner, freq):
    r = bench.chain(cell, corner, freq, CYCLES)
    assert r["passed"], r["fails"]
    assert r["compared"] == 4 * CYCLES
    assert 0 < r["e_per_inst_cycle_J"] < 20e-15


@pytest.mark.parametrize("cell", ECRL)
def test_chain_catches_crossed_rails_at_stage2(cell):
    r = bench.chain(cell, "tt", 10e6, CYCLES, cross="s2")
    assert not r["passed"]
    assert {f["inst"] for f in r["fails"]} >= {"s2"}


@pytest.mark.parametrize("corner,freq", [("tt", 100e6), ("ss", 10e6)])
def test_dfrbp_baseline_functional(corner, freq):
    r = baseline.run_baseline(corner, freq, CYCLES, write_json=False)
    assert r["passed"], r["fails"]
    # clock energy must be counted: a buffer on its own supply draws several fJ
    assert r["e_clkbuf_cycle_J"] > 1e-15
    assert r["e_vdd_cycle_J"] > 1e-15
