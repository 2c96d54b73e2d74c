"""The trigger generators' cell bench (rovecrl.trigbench) and reports/triggers.md.

Every generator of the library passes the bench at tt 10 MHz and its
energies land in the report. Damaged copies must fail, each found from the
netlist's text and the description (no instance name here):
- the enable cut from the cell: every gate on the enable pin tied to the
  ground, so the cell pulses whatever the enable says: its pulsing rail is
  high in blocked cycles;
- where an NMOS with the enable on its gate is in a trigger_out rail's
  pull-down path (ecrl_trig_a), that NMOS removed: the rail is high in
  blocked cycles. (ecrl_trig's enable NMOS pulls the NOR's output down, but
  whenever the enable is high the NOR's other input is high too and its own
  NMOS holds the node low: removed, no bench of this timing sees it at any
  corner or frequency; the cut above is its damage);
- the pass device's gates tied off: the transistors whose channel touches
  the power clock (ecrl_trig's NMOS and the PMOS beside it: with the NMOS's
  alone cut the PMOS still passes the pulse, and only LVS sees it,
  tests/test_cells.py), else the clock_in NMOS in the pulsing rail's
  pull-down path, in series with the enable's (ecrl_trig_a);
- the clock_in driven on another phase: with the model driven the same way
  the model gives X; with the model on the description's phases the analog
  rails disagree with it.
The rules just past and just inside their limits: the level of a rail, the
flip-flop checks, the enable pattern, the targets.
"""
import re
import shutil
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from rovecrl import describe, gates, kit, reports, spice, trigbench
from rovecrl.config import library

GENERATORS = [c.name for c in describe.library_cells() if c.kind == "trigger"]
CORNER = next(iter(spice.CORNERS))
FREQ = 10e6
WORK = kit.BUILD / "tests" / "trigger_bench"


# ------------------------------------------------------------ damaged netlists
def _mos(text):
    """[(line index, words)] of the MOS calls (X name d g s b model ...)."""
    out = []
    for i, line in enumerate(text.splitlines()):
        w = line.split()
        if len(w) > 5 and w[0][0] in "xX" and re.search(r"[np]mos", w[5], re.I):
            out.append((i, w))
    return out


def _is(w, kind):
    return kind in w[5].lower()


def _same(a, b):
    return a.lower() == b.lower()


def _channel(w):
    return {w[1].lower(), w[3].lower()}


def _edit(text, i, words=None):
    lines = text.splitlines()
    if words is None:
        del lines[i]
    else:
        lines[i] = " ".join(words)
    return "\n".join(lines) + "\n"


def cut_enable(text, cell):
    """Every gate on the enable pin tied to the ground."""
    en = cell.with_role("enable")[0].name
    hits = [(i, w) for i, w in _mos(text) if _same(w[2], en)]
    assert hits, "no device has the enable on its gate"
    for i, w in hits:
        text = _edit(text, i, w[:2] + [cell.ground] + w[3:])
    return text


def _path_nmos(text, cell, rail):
    """[(line, words)] of the NMOS channel-connected to `rail`: through NMOS
    channels, never through the ground or another pin (the pull-down path
    of the rail)."""
    stop = {p.lower() for p in cell.pins} - {rail.lower()}
    nmos = [(i, w) for i, w in _mos(text) if _is(w, "nmos")]
    seen, nets, found = set(), [rail.lower()], []
    while nets:
        net = nets.pop()
        for i, w in nmos:
            if i not in seen and net in _channel(w):
                seen.add(i)
                found.append((i, w))
                nets += [n for n in _channel(w) - {net} if n not in stop]
    return found


def enable_pulldown(text, cell):
    """(line, words) of the NMOS with the enable on its gate in the pull-down
    path of a trigger_out rail, or None."""
    en = cell.with_role("enable")[0].name
    hits = {i: (i, w) for o in cell.with_role("trigger_out") for i, w in _path_nmos(text, cell, o.name)
            if _same(w[2], en)}
    assert len(hits) <= 1, hits
    return next(iter(hits.values()), None)


def pass_devices(text, cell):
    """[(line, words)]: the pass device, every transistor whose channel
    touches the power clock when an NMOS does (ecrl_trig's NMOS and the PMOS
    beside it); else the NMOS with a clock_in pin on its gate in the
    pull-down path of the pulsing rail (in series with the enable's)."""
    pc = cell.power_clock.lower()
    if any(_is(w, "nmos") and pc in _channel(w) for _i, w in _mos(text)):
        hits = [(i, w) for i, w in _mos(text) if pc in _channel(w)]
    else:
        clk = {p.name.lower() for p in cell.with_role("clock_in")}
        hits = [(i, w) for i, w in _path_nmos(text, cell, trigbench.roles(cell)["pulsing"])
                if w[2].lower() in clk]
        assert len(hits) == 1, hits
    return hits


def damaged(cell, kind):
    """A damaged copy of the cell's bench netlist in WORK, or None when the
    cell has no such device."""
    src = trigbench.default_netlist(cell)
    text = src.read_text()
    if kind == "enable_cut":
        text = cut_enable(text, cell)
    elif kind == "enable_pulldown_removed":
        hit = enable_pulldown(text, cell)
        if hit is None:
            return None
        text = _edit(text, hit[0])
    elif kind == "pass_gate_cut":
        # each gate tied to the rail that turns it off
        for i, w in pass_devices(text, cell):
            text = _edit(text, i, w[:2] + [cell.ground if _is(w, "nmos") else cell.supply] + w[3:])
    out = WORK / "netlists" / f"{cell.name}_{kind}.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def _wrong_phase(cell):
    """{clock_in pin: a phase it is not on}: one quarter after the power clock
    (the window would open after the pulse should have risen)."""
    pin = cell.with_role("clock_in")[0]
    return {pin.name: next(q for q in range(1, library().power_clock.phases) if q != pin.phase)}


def _jobs():
    jobs = {}
    for name in GENERATORS:
        cell = describe.find(name)
        jobs[(name, "clean")] = dict()
        for kind in ("enable_cut", "enable_pulldown_removed", "pass_gate_cut"):
            net = damaged(cell, kind)
            if net is not None:
                jobs[(name, kind)] = dict(netlist=net)
        jobs[(name, "wrong_phase")] = dict(clock_in_phase=_wrong_phase(cell))
        jobs[(name, "wrong_phase_deck")] = dict(clock_in_phase=_wrong_phase(cell), model_clock_in_phase=None)
    return jobs


@pytest.fixture(scope="module")
def runs():
    """Every bench run of this file at tt 10 MHz, two at a time."""
    shutil.rmtree(WORK, ignore_errors=True)
    jobs = _jobs()
    with ThreadPoolExecutor(trigbench.WORKERS) as ex:
        fut = {k: ex.submit(trigbench.run, k[0], CORNER, FREQ, run_dir=WORK / f"{k[0]}_{k[1]}", **kw)
               for k, kw in jobs.items()}
        return {k: f.result() for k, f in fut.items()}


# ------------------------------------------------------------ the clean cells
def test_library_has_generators():
    assert GENERATORS


@pytest.mark.parametrize("cell", GENERATORS)
def test_generator_passes_at_tt_10mhz(runs, cell):
    x = runs[(cell, "clean")]
    assert x["passed"], x["fails"] + x["ff_fails"]
    assert x["ff_written"] > 0 and x["ff_held"] > 0
    r = trigbench.roles(cell)
    # the model and the analog rails agree on every cycle after the first
    for rail, got in x["rails"].items():
        assert got[1:] == x["model"][rail][1:]
    # the pulsing rail pulses exactly in the pulsing cycles
    assert x["rails"][r["pulsing"]][1:] == "".join(map(str, x["pulse"][1:]))
    assert x["blocked_max_frac"] <= gates.gate("swing_low_max_fraction")
    e = x["energy_J"]["total"]
    assert e["mean"] == pytest.approx((e["pulsing"] + e["blocked"]) / 2)
    sources = ([r["supply"]] if r["supply"] else []) + describe.find(cell).clocks
    assert e["mean"] == pytest.approx(sum(x["energy_J"][s]["mean"] for s in sources))


@pytest.mark.parametrize("cell", GENERATORS)
def test_energies_land_in_the_report(runs, cell):
    x = runs[(cell, "clean")]
    cells = [describe.find(c) for c in GENERATORS]
    res = {c: {"points": {trigbench.point_key(CORNER, FREQ): runs[(c, "clean")]}} for c in GENERATORS}
    text = reports.triggers_md(cells, res)
    section = text.split(f"## {cell}\n", 1)[1].split("\n## ", 1)[0]
    r = trigbench.roles(cell)
    sources = ([r["supply"]] if r["supply"] else []) + describe.find(cell).clocks + ["total"]
    rows = [line for line in section.splitlines() if line.startswith(f"| {CORNER} | {FREQ / 1e6:g} MHz |")]
    for kind in ("steady_pulsing", "steady_blocked", "per_change", "mean"):
        want = " | ".join(reports.fj(x["energy_J"][s][kind]) for s in sources) + " |"
        assert any(line.endswith(want) for line in rows), (kind, want, rows)
    assert any(f"| {reports.g4(x['peak_v'])} | {reports.g4(x['peak_frac'] * 100)} |" in line
               for line in rows)


# ------------------------------------------------------------ damaged copies
@pytest.mark.parametrize("cell", GENERATORS)
def test_enable_cut_pulses_in_blocked_cycles(runs, cell):
    x = runs[(cell, "enable_cut")]
    assert not x["passed"]
    p = trigbench.roles(cell)["pulsing"]
    assert x["blocked_max_frac"] > gates.gate("swing_low_max_fraction")
    assert any(f["rail"] == p and f["model"] == "0" and f["got"] != "0" for f in x["fails"])


def test_enable_pulldown_removed_is_caught(runs):
    found = [c for c in GENERATORS if (c, "enable_pulldown_removed") in runs]
    assert found, "no generator has an enable NMOS on a trigger_out rail"
    for c in found:
        x = runs[(c, "enable_pulldown_removed")]
        assert not x["passed"]
        assert x["blocked_max_frac"] > gates.gate("swing_low_max_fraction")


@pytest.mark.parametrize("cell", GENERATORS)
def test_pass_gate_cut_fails(runs, cell):
    x = runs[(cell, "pass_gate_cut")]
    assert not x["passed"] and x["n_fail"] > 0


@pytest.mark.parametrize("cell", GENERATORS)
def test_wrong_clock_in_phase_fails_the_model(runs, cell):
    both, deck = runs[(cell, "wrong_phase")], runs[(cell, "wrong_phase_deck")]
    assert not both["passed"] and any(f["model"] not in ("0", "1") for f in both["fails"])
    assert not deck["passed"] and any(f["model"] in ("0", "1") for f in deck["fails"])


def test_damage_finders_name_no_instance():
    # each damage finds its device from the description's pins alone
    for name in GENERATORS:
        cell = describe.find(name)
        text = trigbench.default_netlist(cell).read_text()
        assert cut_enable(text, cell) != text
        hits = pass_devices(text, cell)
        assert any(_is(w, "nmos") for _i, w in hits)


# ------------------------------------------------------------ rules at their limits
def _ramp_wave(peak, q=1.0, vp=1.0):
    """A rail that follows a linear ramp up to `peak` over a quarter q and
    holds it: (t, y) from 0 to 4 q."""
    t = np.linspace(0, 4 * q, 4001)
    return t, np.minimum(t / q, 1.0) * peak * vp


def test_rail_level_at_its_limits():
    vp, q = 1.2, 1.0
    th, lo = gates.gate("trigger_high_min_fraction"), gates.gate("swing_low_max_fraction")
    t, y = _ramp_wave(th * 1.001, q, vp)
    assert trigbench.rail_level(t, y, 0.0, q, vp) == "1"
    t, y = _ramp_wave(th * 0.999, q, vp)
    assert trigbench.rail_level(t, y, 0.0, q, vp) == "?"
    # high but falling back below the threshold before the ramp's end: not held
    t = np.linspace(0, 4 * q, 4001)
    y = np.where(t < 0.9 * q, vp, 0.0)
    assert trigbench.rail_level(t, y, 0.0, q, vp) == "?"
    t, y = _ramp_wave(lo * 0.999, q, vp)
    assert trigbench.rail_level(t, y, 0.0, q, vp) == "0"
    t, y = _ramp_wave(lo * 1.001, q, vp)
    assert trigbench.rail_level(t, y, 0.0, q, vp) == "?"


def test_flip_flop_checks_at_their_limits():
    vp, T = 1.0, 1.0
    hi_min, lo_max = gates.gate("swing_high_min_fraction"), gates.gate("swing_low_max_fraction")
    t = np.array([0.0, 10.0])
    bits, pulse = [1, 1, 0], [1, 1, 0]     # written in cycle 1, held in cycle 2

    def check(v_true, v_false):
        return trigbench.flip_flop_checks(t, np.full(2, v_true), np.full(2, v_false), bits, pulse,
                                          lambda b: b, 0.5, T, vp)

    ok = check(hi_min * 1.001, lo_max * 0.999)
    assert not ok["write_fails"] and not ok["hold_fails"] and ok["written"] == 1 and ok["held"] == 1
    weak = check(hi_min * 0.999, lo_max * 0.999)
    assert len(weak["write_fails"]) == 1 and not weak["hold_fails"] and weak["hold_swing_misses"] == 1
    high_low = check(hi_min * 1.001, lo_max * 1.001)
    assert len(high_low["write_fails"]) == 1
    wrong = check(0.0, 1.0)
    assert len(wrong["write_fails"]) == 1 and len(wrong["hold_fails"]) == 1


def _pattern(run):
    """Pulse flags: cycle 0, then a run of `run` pulsing and `run` blocked
    cycles, a single cycle of each, alternating to the end; half of the
    counted cycles pulse."""
    half = trigbench.COUNTED // 2
    return [0] + [1] * run + [0] * run + [1, 0] + [1, 0] * (half - run - 1) + [1]


def test_enable_pattern_holds_runs_and_single_cycles():
    for name in GENERATORS:
        en, pulse, seed = trigbench.enable_pattern(name)
        assert trigbench.pattern_ok(pulse)
        assert len(en) == trigbench.WARMUP + trigbench.COUNTED
    good, short = _pattern(trigbench.LONG_RUN), _pattern(trigbench.LONG_RUN - 1)
    assert len(good) == len(short) == trigbench.WARMUP + trigbench.COUNTED
    assert trigbench.pattern_ok(good)
    assert not trigbench.pattern_ok(short)
    # cycle 1 blocked (the loads would wait for a value): fails
    assert not trigbench.pattern_ok([good[0], 0] + good[2:])


def test_targets_just_past_and_just_inside(runs):
    """An energy target 1 % above the steady cycles' figure is met, 1 % below
    it is not; the bench's verdict is met only where every sign-off point
    and every correct_at point passed (a point not run is not met)."""
    name = GENERATORS[0]
    x = runs[(name, "clean")]
    tot = x["energy_J"]["total"]
    e = max(tot["steady_pulsing"], tot["steady_blocked"]) * 1e15
    mhz = f"{FREQ / 1e6:g}"
    c = describe.find(name)

    def met(limit, pts):
        c.targets = {"fj_per_cycle_max": {mhz: limit}}
        return [ok for _t, _m, ok in trigbench.targets_met(c, {"points": pts})]

    one = {trigbench.point_key(CORNER, FREQ): x}
    every = {trigbench.point_key(k, f): x for k, f in trigbench.points()}
    assert met(e * 1.01, every) == [True, True]
    assert met(e * 0.99, every) == [False, True]
    assert met(e * 1.01, one)[-1] is False
    c.targets = {"correct_at": [[CORNER, 12345.0]]}
    assert [ok for _t, _m, ok in trigbench.targets_met(c, {"points": every})] == [False]


def test_missing_load_netlist_is_exported(monkeypatch):
    """The bench writes the load flip-flop's SPICE itself when it is missing."""
    src = trigbench.load_cell().folder
    copy = WORK / "loads_copy" / src.name
    shutil.rmtree(copy.parent, ignore_errors=True)
    shutil.copytree(src, copy)
    ld = describe.find(copy)
    shutil.rmtree(ld.build, ignore_errors=True)
    monkeypatch.setattr(trigbench, "load_cell", lambda: ld)
    path = trigbench.load_netlist()
    assert path == ld.build / f"{ld.name}.spice" and path.is_file()
    assert ld.name in path.read_text()


@pytest.mark.parametrize("cell", GENERATORS)
def test_signoff_passes_at_every_point(cell):
    """make ran the sign-off (`make triggers`): the extraction at every corner
    and sign-off frequency against the model, the loads written; each
    energy target met or a row of UNMET.md (reports.unmet_rows)."""
    res = trigbench.results(cell)
    assert res["signature"]["netlist"].endswith(".ext.spice")
    bad = {k: x["fails"] + x["ff_fails"] for k, x in res["points"].items() if not x["passed"]}
    assert not bad, bad
    assert sorted(res["points"]) == sorted(trigbench.point_key(c, f) for c, f in trigbench.points())
    missed = {f"{cell}: {t}" for t, _m, ok in trigbench.targets_met(cell, res) if not ok}
    rows = {r[0] for r in reports.unmet_rows([], {}, {}, {cell: res})}
    assert missed <= rows
