"""Independent re-simulation of a trigger generator's Liberty entries (docs/trigger.md).

rovecrl.resim.check hands every cell of kind "trigger" to check() here and
merges its rows and misses (same format). This module shares nothing with
the characterizer but the netlist, the kit's models, the runner
(rovecrl.spice), the description and the contract: its decks, sources and
measurements are its own, so a mistake on either side shows as a
difference. The Liberty reader (units, thresholds, templates) is
rovecrl.resim's.

Roles, never names: the rise clock, fall clock and enable window are the
description's [trigger] rise / fall / enable_window; the enable is the pin
with role enable; each trigger_out rail pulses in the cycles where its
function (or, for the false rail, its pair's) is 1.

What it reads of the Liberty, and what the benches do with it (a damaged
word fails in a bench, not in a text compare):
- each trigger_out pin's timing groups: related_pin (any clock of the cell:
  the bench has every clock's edges) and timing_type (rising_edge /
  falling_edge: which edge of that clock a delay is measured from); the
  tables say what is measured: cell_rise / rise_transition the rail's rising
  50 % crossing and its 20-50 % time x 2, cell_fall / fall_transition its
  falling 50 % crossing and its 50-20 % time x 2 (the library's thresholds),
  each the maximum over the cycles in which the rail pulses;
- internal_power: each rail's rise_power over (clock transition, load)
  related to the rise clock, fall_power 0, the clock_in pin's
  one-dimensional rise_power over its transition;
- capacitance of the enable and each clock;
- the enable's setup / hold groups: the kind (setup_ / hold_) and the
  clock edge the offset is counted from (related_pin, _rising / _falling);
  rise_constraint is the enable rising, fall_constraint falling;
- leakage_power with its `when` (one DC state of the clocks and the enable)
  and cell_leakage_power (the mean over the contract's eight states).
A contract entry the Liberty lacks is a miss too.

Benches (one instance per load, its own sources; docs/trigger.md "The bench"):
- Delay, energy, capacitance: one deck per clock transition p of the
  Liberty's delay and power indices (every p: the capacitance is the
  maximum over every deck), every load of the index on every trigger_out
  rail. Cycles 0..6 with the enable schedule b e e b b b e (b blocks); the
  enable rests at 0 V, takes each cycle's value in the middle of the window
  clock's low time before it, its ramp the smallest data transition. A
  cycle's rail events lie in [S, next S) (S its power clock's ramp start);
  the falling 20 % crossing is taken no later than S + 3 r; a point's level
  is judged in every cycle 0..6; a cycle's energy is the net energy of the
  DC supply and every clock over [S - r, S + 3 r) (energy_quarters).
- Leakage: a DC operating point per state, the outputs steered by .nodeset
  to the level the state holds (the ECRL latch is bistable with its
  pull-downs off); the power every source of the cell's pins delivers.
- Setup and hold: per (data, clock transition) point two cycles; the
  enable's 50 % time is searched in absolute time (so that an entry named
  against another edge re-uses the search), per (kind, enable direction)
  over the index's smallest and largest load together: the window's ends
  (a load failing at the passing end or passing at the failing end leaves
  the search; with none left the point has no valid level and its entry is
  the passing end plus the guard), then SCAN_POINTS equally spaced offsets
  between the ends from the passing end on, then a bisection on the
  worst over the loads between the first failing one and the passing one
  before it (the outer boundary: the rule is not monotonic everywhere).
  The enabling rule's reference is the same bench with the change at the
  passing end, in the same deck. An entry is the boundary plus the
  contract's guard. Then, each entry in a deck of its own: at the
  Liberty's offset every load passes, and 2 x the resim tolerance past it
  toward failure a load fails.
- Every transient deck runs with SOLVER_OPTIONS (see there: with ngspice's
  defaults the slow clocks' figures are off by more than the tolerance).

Deck measurements are cached by deck text and the source of the code that
measures them (build/<cell>/resim/runs/trig_*), the comparison by Liberty
text, netlist, models, method and source
(build/<cell>/resim/trig-<corner>-<hash>.json).
At most WORKERS ngspice runs at a time, one thread each; every limit is a
count.
"""
import hashlib
import inspect
import itertools
import json
import re
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import config, describe, gates, liberty, spice
from .files import write_atomic

STEPS_PER_RAMP = 200          # delay/energy decks: max time step = ramp / 200
CONS_STEPS_PER_RAMP = 100     # constraint decks: the shorter ramp / 100
# Every transient deck: ngspice's reltol a hundredth and its truncation-error
# factor 1 (defaults 1e-3 and 7). With the defaults the slow clocks' runs are
# off where a fast edge or a race decides: the clamped fall of a generator
# 12x too slow at 200 ns ramps (1.0 for 0.08 ns), its energy 5-9 % off, a
# setup/hold boundary 52 ns for 175 ns, and each deck's other instances move a
# race's boundary by 10 % (15 ns ramps). With these every figure is that of a
# 10x finer step within 1 %, at 1.2-2.5x the time.
SOLVER_OPTIONS = ".options reltol=1e-5 trtol=1"
# The delay/energy decks: reltol 1e-6 and a step of at most MAX_STEP_NS
# besides ramp / 200. An energy entry is a difference of whole
# cycles; at 200 ns ramps ramp / 200 left 0.002-0.016 fJ of error on entries
# of 0.02-0.6 fJ (a 0.25 ns enable edge inside a 1.3 us period).
DELAY_SOLVER_OPTIONS = ".options reltol=1e-6 trtol=1"
MAX_STEP_NS = 0.2
BISECT_ROUNDS = 40            # at most this many rounds per search
SCAN_POINTS = 8               # ... after one round of this many offsets across the window
RES_ABS_PS = 0.5              # a search stops at max(0.5 ps, 0.5 % of its offset)
RES_REL = 0.005
GUARD_ABS_PS = 1.0            # docs/trigger.md: an entry lies 1 ps or 1 % past the passing end
GUARD_REL = 0.01
WORKERS = spice.cores()       # ngspice runs at a time: one a core
CYCLES = 7                    # the delay bench: cycles 0..6
MEASURED = (1, 2, 3, 4)       # ... of which these are measured
BLOCKED_FROM_BLOCKED = 4      # the clock_in pin's energy cycle
# An energy entry is a difference of whole cycles (a pulse less a blocked
# cycle): where it is near 0 the relative gate is held on a tenth of the
# gate times the cycle energy it comes from (a factor 2 on a real entry, or
# on a cycle, stays far past it).
ENERGY_FLOOR_REL = 0.1
METHOD = dict(steps=STEPS_PER_RAMP, cons_steps=CONS_STEPS_PER_RAMP, solver=SOLVER_OPTIONS,
              delay_solver=DELAY_SOLVER_OPTIONS, max_step_ns=MAX_STEP_NS,
              rounds=BISECT_ROUNDS, scan=SCAN_POINTS, res_abs=RES_ABS_PS, res_rel=RES_REL,
              guard_abs=GUARD_ABS_PS, guard_rel=GUARD_REL, v=2)
NEVER_NOTE = ("a load at which the rule fails at the window's passing end or passes at its failing end (the "
              "cell does not work there) leaves the search; with no load left the entry is the passing end "
              "plus the guard")
_SOURCE = Path(__file__).read_text()
_BENCH_SOURCE = {}


def _sha(text):
    return hashlib.sha256(text.encode()).hexdigest()[:16]


def _bench_source(bench):
    """The code that writes a deck and turns its waveforms into measurements
    (with the deck's text, the key of a cached deck): an edit elsewhere in
    this module leaves the decks cached. Read once, at import: the code that
    runs, even if the file changes meanwhile."""
    if bench.__name__ not in _BENCH_SOURCE:
        fns = (Roles, bench, _clip, _cross, _area, _peak, _complete)
        limits = (config.raw()["liberty"]["hold_low_max_fraction"], config.gate("swing_low_max_fraction"))
        _BENCH_SOURCE[bench.__name__] = "\n".join(inspect.getsource(f) for f in fns) + json.dumps(limits)
    return _BENCH_SOURCE[bench.__name__]


def _resim():
    from . import resim         # imported here: rovecrl.resim imports this module inside check()
    return resim


# =================================================================== the cell
class Roles:
    """What the benches need of a trigger generator's description."""

    def __init__(self, cell):
        self.cell = cell
        self.pc = cell.power_clock
        self.clocks = cell.clocks
        self.offset = {c: (0 if c == self.pc else cell.pins[c].phase) for c in self.clocks}
        self.rise, self.fall = cell.trigger["rise"], cell.trigger["fall"]
        self.window = cell.trigger["enable_window"]
        self.clock_in = [p.name for p in cell.with_role("clock_in")]
        self.enable = cell.with_role("enable")[0].name
        self.outs = [p.name for p in cell.with_role("trigger_out")]
        self.true = next(x for x in self.outs if x in cell.function)
        self.supply = cell.supply
        self.blocked = next(v for v in (1, 0) if not cell.evaluate(self.true, {self.enable: v}))

    def pulses(self, rail, en):
        """1 if the rail pulses in a cycle whose enable is en."""
        f = self.cell.evaluate(self.true, {self.enable: en})
        return f if rail == self.true or rail in self.cell.function else 1 - f

    def shift(self, clock, r):
        """The start of a clock's pulse of a cycle, after the power clock's
        ramp start: the pulse whose high part spans the power clock's rise
        (the window clock's one starts a ramp before it)."""
        T = 4 * r
        return (self.offset[clock] * r + 2 * r) % T - 2 * r

    def schedule(self):
        """The contract's enable schedule b e e b b b e: cycle -> enable value
        (cycle 4, the clock_in entry, followed by a blocked cycle: no enable
        edge in its period)."""
        b, e = self.blocked, 1 - self.blocked
        return [b, e, e, b, b, b, e]


def _net(n, pin):
    return f"n{n}_{pin}".lower()


def _t(x):
    return f"{x:.9e}"


def _pwl(points):
    """PWL text from (t, v), dropping a point at a time already written."""
    pts = []
    for t, v in points:
        if pts and t <= pts[-1][0]:
            if t < pts[-1][0] - 1e-18:
                raise ValueError(f"resimtrig: PWL time {t} before {pts[-1][0]}")
            pts[-1] = (pts[-1][0], v)
            continue
        pts.append((t, v))
    return spice.pwl(pts)


def _clock_points(starts, r, vdd):
    pts = [(0.0, 0.0)]
    for a in starts:
        pts += [(a, 0.0), (a + r, vdd), (a + 2 * r, vdd), (a + 3 * r, 0.0)]
    return pts


def _enable_points(first, changes, d, vdd):
    """The enable: `first` from 0, then each (50 % time, new value) a linear ramp d."""
    pts = [(0.0, first * vdd)]
    now = first
    for tc, v in sorted(changes):
        if v == now:
            continue
        pts += [(tc - d / 2, now * vdd), (tc + d / 2, v * vdd)]
        now = v
    return pts


def _ramp(transition_ns, lv):
    """A linear 0-100 % ramp (s) whose lower-upper slew time is the transition."""
    return transition_ns * lv.time_ns * 1e-9 * lv.slew_derate / (lv.th["slew_hi_rise"] - lv.th["slew_lo_rise"])


def _header(corner, text, what):
    return [f"* rovecrl.resimtrig {what}", spice.model_lines(corner).rstrip(), text.rstrip()]


# ------------------------------------------------------------- waveform maths
def _clip(t, y, t0, t1):
    m = (t > t0) & (t < t1)
    return (np.concatenate(([t0], t[m], [t1])),
            np.concatenate(([np.interp(t0, t, y)], y[m], [np.interp(t1, t, y)])))


def _cross(t, y, level, t0, t1, rising):
    """Interpolated times in [t0, t1] where y crosses level upwards (downwards)."""
    if t1 <= t0:
        return []
    tt, yy = _clip(t, y, t0, t1)
    a, b = yy[:-1], yy[1:]
    k = np.nonzero((a < level) & (b >= level))[0] if rising else np.nonzero((a > level) & (b <= level))[0]
    return [float(tt[i] + (level - a[i]) * (tt[i + 1] - tt[i]) / (b[i] - a[i])) for i in k]


def _area(t, y, t0, t1):
    tt, yy = _clip(t, y, t0, t1)
    return float(np.sum((yy[1:] + yy[:-1]) * np.diff(tt)) / 2)


def _peak(t, y, t0, t1, fn=np.max):
    return float(fn(_clip(t, y, t0, t1)[1]))


def _complete(t, tstop):
    """ngspice can abort a run (timestep too small) and still write the
    waveforms so far: a measurement of a cut run is no measurement."""
    if not len(t) or t[-1] < tstop * (1 - 1e-6):
        raise spice.SpiceError(f"resimtrig: the run stopped at {t[-1] if len(t) else 0:.6g} s of {tstop:.6g} s")


# =================================================================== runs
class Runner:
    """ngspice runs, their measurements cached by the deck's text and this
    module's source; counts and ngspice time per corner."""

    def __init__(self, root):
        self.root = Path(root)
        self.count, self.cached, self.seconds = {}, {}, {}

    def run(self, deck, vectors, measure, tag, corner, bench):
        key = _sha(deck + json.dumps(vectors) + json.dumps(METHOD, sort_keys=True) + _bench_source(bench))
        d = self.root / f"trig_{tag}-{key}"
        res = d / "measured.json"
        if res.is_file():
            self.cached[corner] = self.cached.get(corner, 0) + 1
            return json.loads(res.read_text())
        t0 = time.time()
        w = spice.run(deck, d, "bench", vectors)
        out = measure(w)
        write_atomic(res, json.dumps(out, indent=0, sort_keys=True) + "\n")
        dat = d / "bench.dat"
        if dat.exists():
            dat.unlink()       # the measurements stay; the waveforms are large
        self.count[corner] = self.count.get(corner, 0) + 1
        self.seconds[corner] = self.seconds.get(corner, 0.0) + time.time() - t0
        return out


def _ports(cell, netlist):
    return _resim()._netlist_text(netlist, cell)


def _instance(cell, ro, n, netlist, ports, vdd, deck, vectors, clock_pts, en_pts, load_pf):
    """One instance of the cell with sources of its own: every clock, the
    enable, the DC supply; load_pf on every trigger_out rail."""
    conn = {}
    for c in ro.clocks:
        conn[c] = _net(n, c)
        deck.append(f"V{n}_{c} {conn[c]} 0 {_pwl(clock_pts[c])}")
        vectors += [f"v({conn[c]})", f"i(V{n}_{c})"]
    conn[ro.enable] = _net(n, ro.enable)
    deck.append(f"V{n}_{ro.enable} {conn[ro.enable]} 0 {_pwl(en_pts)}")
    vectors.append(f"i(V{n}_{ro.enable})")
    if ro.supply:
        conn[ro.supply] = _net(n, ro.supply)
        deck.append(f"V{n}_{ro.supply} {conn[ro.supply]} 0 DC {vdd:g}")
        vectors.append(f"i(V{n}_{ro.supply})")
    for y in ro.outs:
        conn[y] = _net(n, y)
        deck.append(f"C{n}_{y} {conn[y]} 0 {load_pf * 1e-12:.9e}")
        vectors.append(f"v({conn[y]})")
    deck.append(spice.x_line(n, cell.name, ports, conn, str(netlist)).rstrip())


# =================================================================== delay bench
def enable_transition(lv, r):
    """The enable's data transition in the delay and energy bench: the
    smallest of library.toml's data index (docs/trigger.md: the edge of a
    static gate; a slower one draws a crowbar no table holds)."""
    return min(config.raw()["liberty"]["data_transition_ns"])


def delay_bench(cell, corner, netlist, p, loads, runner, lv):
    """The delay, energy and capacitance deck at clock transition p with
    every load (Liberty units) -> its measurements."""
    ro = Roles(cell)
    text, ports = _ports(cell, netlist)
    vdd = spice.CORNERS[corner]["vdd"]
    r = _ramp(p, lv)
    T = 4 * r
    starts = [2 * r + k * T for k in range(CYCLES)]
    q = enable_transition(lv, r)
    d = _ramp(q, lv)
    sched = ro.schedule()
    clock_pts = {c: _clock_points([s + ro.shift(c, r) for s in starts if s + ro.shift(c, r) >= 0], r, vdd)
                 for c in ro.clocks}
    # the enable changes in the middle of the window clock's low time before
    # each cycle; it rests at 0 V with the clocks and takes cycle 0's value
    # before cycle 0's window pulse
    changes = [(s + ro.shift(ro.window, r) - r / 2, v) for s, v in zip(starts, sched)]
    en_pts = _enable_points(0, changes, d, vdd)
    en_rises = [tc for (tc, v), prev in zip(changes, [0] + sched) if v > prev]
    deck = _header(corner, text, f"delay bench, clock transition {p:g}, enable transition {q:g}")
    vectors = []
    for j, c in enumerate(loads):
        _instance(cell, ro, f"l{j}", netlist, ports, vdd, deck, vectors, clock_pts, en_pts, c * lv.cap_pf)
    tstop = starts[-1] + T
    step = min(r / STEPS_PER_RAMP, MAX_STEP_NS * 1e-9)
    deck.append(DELAY_SOLVER_OPTIONS)
    deck.append(f".tran {_t(step)} {_t(tstop)} 0 {_t(step)}")
    th = lv.th

    def measure(w):
        t = w["time"]
        _complete(t, tstop)
        out = {}
        for j in range(len(loads)):
            n = f"l{j}"
            cycles = []
            for k, s in enumerate(starts):
                # energy per source and quarter of the cycle (from the power
                # clock's ramp start): the period a cycle's energy is taken
                # over is chosen when it is compared (energy_quarters)
                cyc = dict(start=s, edges={}, energy_pj=[{} for _ in range(4)], charge_pf={}, rails={})
                for c in ro.clocks:
                    a = s + ro.shift(c, r)
                    v, i = w[f"v({_net(n, c)})"], w[f"i(V{n}_{c})"]
                    if a < 0:
                        continue
                    up = _cross(t, v, th["in_rise"] * vdd, a, a + r, True)
                    dn = _cross(t, v, th["in_fall"] * vdd, a + 2 * r, a + 3 * r, False)
                    cyc["edges"][c] = dict(start=a, rising=up[0] if up else None, falling=dn[0] if dn else None,
                                           fall_start=a + 2 * r)
                    cyc["charge_pf"][c] = -_area(t, i, a, a + r) / vdd * 1e12
                    for jq in range(4):
                        cyc["energy_pj"][jq][c] = -_area(t, v * i, s + jq * r, s + (jq + 1) * r) * 1e12
                if ro.supply:
                    for jq in range(4):
                        cyc["energy_pj"][jq][ro.supply] = -vdd * _area(t, w[f"i(V{n}_{ro.supply})"], s + jq * r,
                                                                       s + (jq + 1) * r) * 1e12
                # a rail's events of cycle k lie in [S_k, S_k+1): its rise
                # from the power clock's ramp start, its fall back before the
                # next cycle's; the falling 20 % crossing is looked for up to
                # the end of the cycle's last clock ramp (S + 3 r; a rail
                # still above it there counts as reaching it there), or to
                # the next S for a fall whose 50 % crossing is later
                a0, a1, last = s, s + T, s + 3 * r
                for y in ro.outs:
                    v = w[f"v({_net(n, y)})"]
                    ups = _cross(t, v, th["out_rise"] * vdd, a0, a1, True)
                    up = ups[0] if ups else None
                    lo_up = _cross(t, v, th["slew_lo_rise"] * vdd, a0, up, True) if up else []
                    dns = _cross(t, v, th["out_fall"] * vdd, up, a1, False) if up else []
                    dn = dns[0] if dns else None
                    dn_lo = None
                    if dn is not None:
                        cap = last if dn <= last else a1
                        lo_dn = _cross(t, v, th["slew_lo_fall"] * vdd, dn, cap, False)
                        dn_lo = lo_dn[0] if lo_dn else cap
                    # the invalid point's rise: X's 20 % crossing before the rise clock falls
                    lo_any = _cross(t, v, th["slew_lo_rise"] * vdd, a0, s + ro.shift(ro.rise, r) + 2 * r, True)
                    cyc["rails"][y] = dict(peak=_peak(t, v, a0, a0 + 2 * r) / vdd, up=up,
                                           up_lo=lo_up[-1] if lo_up else None, dn=dn, dn_lo=dn_lo,
                                           lo_any=lo_any[0] if lo_any else None,
                                           at_start=float(np.interp(a0, t, v)) / vdd)
                cycles.append(cyc)
            en_i = w[f"i(V{n}_{ro.enable})"]
            en_q = [-_area(t, en_i, tc - d / 2, tc + d / 2) / vdd * 1e12 for tc in en_rises]
            out[str(j)] = dict(load=loads[j], cycles=cycles, enable_charge_pf=en_q)
        return out

    res = runner.run("\n".join(deck) + "\n", vectors, measure, f"delay_{corner}_p{p:g}", corner, delay_bench)
    return dict(p=p, r=r, T=T, vdd=vdd, q=q, loads=list(loads), sched=sched, inst=res)


# ------------------------------------------------------------- its figures
def _inst(bench, load):
    return bench["inst"][str(bench["loads"].index(load))]


def valid_level(ro, bench, load, rail):
    """(valid, why): in every cycle of the schedule (0 to 6) where the rail
    pulses it crosses 50 % upward before the rise clock starts to fall and
    back down before the next cycle's S, and where it does not it stays at
    most swing_low_max_fraction of the supply through the power clock's
    ramp up and hold."""
    lo = config.gate("swing_low_max_fraction")
    m = _inst(bench, load)
    for k, cyc_all in enumerate(m["cycles"]):
        cyc = cyc_all["rails"][rail]
        fall_start = cyc_all["edges"][ro.rise]["fall_start"]
        if ro.pulses(rail, bench["sched"][k]):
            if cyc["up"] is None or cyc["up"] > fall_start:
                return False, (f"cycle {k}: {rail} does not cross 50 % before {ro.rise} starts to fall "
                               f"(peak {cyc['peak']:.3f} of the supply)")
            if cyc["dn"] is None:
                return False, f"cycle {k}: {rail} does not fall back through 50 % before the next cycle"
        elif cyc["peak"] > lo:
            return False, f"cycle {k}: {rail} reaches {cyc['peak']:.3f} of the supply where it should not pulse"
    return True, ""


def _slew_factor(lv, rising):
    """A 20-50 % (50-20 %) time -> the library's lower-upper slew of a linear
    ramp of the same slope (docs/trigger.md: twice it)."""
    th = lv.th
    if rising:
        return (th["slew_hi_rise"] - th["slew_lo_rise"]) / (th["out_rise"] - th["slew_lo_rise"]) / lv.slew_derate
    return (th["slew_hi_fall"] - th["slew_lo_fall"]) / (th["out_fall"] - th["slew_lo_fall"]) / lv.slew_derate


def arc_figure(ro, bench, load, rail, table, clock, edge, lv):
    """(ns or None, why, valid, cycles): a delay table's figure at one point:
    the maximum over the rail's pulse cycles of the rail's crossing (rise
    for cell_rise / rise_transition, fall for the others) after the clock's
    `edge` 50 %, or its slew time. A point without a valid level
    (docs/trigger.md "Arcs"): cell_rise the time from the clock's 50 % to
    the start of its fall (1.5 r), rise_transition twice the time from the
    rail's 20 % crossing (the clock's 50 % if it never reaches 20 %) to that
    instant, cell_fall and fall_transition the largest measured in the
    pulse cycles (r / 2 and r where neither falls through 50 %)."""
    m = _inst(bench, load)
    valid, why = valid_level(ro, bench, load, rail)
    cyc_k = [k for k in MEASURED if ro.pulses(rail, bench["sched"][k])]
    slo = lv.th["slew_lo_rise"]
    vals = []
    for k in cyc_k:
        cyc = m["cycles"][k]
        e = cyc["edges"].get(clock)
        t_edge = e and e[edge]
        if t_edge is None:
            return None, f"cycle {k}: no {edge} 50 % crossing of {clock}", valid, cyc_k
        y = cyc["rails"][rail]
        if table == "cell_rise":
            vals.append(y["up"] - t_edge if valid else e["fall_start"] - t_edge)
        elif table == "rise_transition":
            if not valid:
                t20 = y["lo_any"] if y["lo_any"] is not None else e["rising"]
                vals.append((e["fall_start"] - t20) * _slew_factor(lv, True))
            elif y["at_start"] <= slo and y["up_lo"] is not None:
                # a rise from above 20 % (on a residue) gives no transition
                vals.append((y["up"] - y["up_lo"]) * _slew_factor(lv, True))
        elif y["dn"] is not None:
            if table == "cell_fall":
                vals.append(y["dn"] - t_edge)
            elif table == "fall_transition":
                vals.append((y["dn_lo"] - y["dn"]) * _slew_factor(lv, False))
        elif valid:
            return None, f"cycle {k}: {rail} does not fall through 50 % in its cycle", valid, cyc_k
    if not vals and not valid and table in ("cell_fall", "fall_transition"):
        # neither pulse cycle falls through 50 %
        vals.append(bench["r"] / 2 if table == "cell_fall" else bench["r"])
    if not vals:
        return None, (f"{rail} rises from above the lower slew threshold in each of its pulse cycles {cyc_k}"), \
            valid, cyc_k
    return max(vals) * 1e9, None, valid, cyc_k


def energy_quarters(ro):
    """A cycle's period for its energy, in quarters from its power clock's
    ramp start S: [S - r, S + 3 r), from the window clock's ramp start, so
    that no clock pulse of the cycle is cut; the enable's change to the next
    cycle's value (at S + 2.5 r) counts in the cycle it leaves
    (docs/trigger.md "The bench")."""
    first = int(round(ro.shift(ro.window, 1.0)))
    return range(first, first + 4)


def cycle_energy(ro, bench, load, k):
    """Net energy (pJ) of the DC supply and every clock over cycle k's period."""
    cycles = _inst(bench, load)["cycles"]
    return sum(sum(cycles[k + j // 4]["energy_pj"][j % 4].values()) for j in energy_quarters(ro))


def clock_in_energy(ro, bench, leak_nw):
    """The clock_in pin's rise_power (pJ): a blocked cycle from blocked at the
    smallest load less the leakage energy of the period."""
    e = cycle_energy(ro, bench, min(bench["loads"]), BLOCKED_FROM_BLOCKED)
    return e - leak_nw * 1e-9 * bench["T"] * 1e12


def rail_energy(ro, bench, load, rail, leak_nw):
    """A trigger_out rail's rise_power (pJ): the mean of its two pulse cycles
    less the clock_in entry at that transition and the leakage energy of
    the period."""
    ks = [k for k in MEASURED if ro.pulses(rail, bench["sched"][k])]
    e = sum(cycle_energy(ro, bench, load, k) for k in ks) / len(ks)
    return e - clock_in_energy(ro, bench, leak_nw) - leak_nw * 1e-9 * bench["T"] * 1e12


def cap_figures(ro, benches):
    """{pin: pF}: the largest charge / peak over every rising ramp of the
    enable and each clock in every given delay deck, every load."""
    out = {}
    for b in benches:
        for m in b["inst"].values():
            for cyc in m["cycles"]:
                for c, qc in cyc["charge_pf"].items():
                    out[c] = max(out.get(c, -1e9), qc)
            for qe in m["enable_charge_pf"]:
                out[ro.enable] = max(out.get(ro.enable, -1e9), qe)
    return out


# =================================================================== leakage
def leakage_states(ro):
    """The contract's eight states: each clock parked high or low, the enable
    either way (clocks in description order, then the enable)."""
    pins = ro.clocks + [ro.enable]
    return [dict(zip(pins, bits)) for bits in itertools.product((1, 0), repeat=len(pins))]


def held_level(ro, st, rail):
    """The level a state holds on a rail (the .nodeset): high where the rise
    and fall clocks are up and the enable lets the rail pulse."""
    return int(st[ro.rise] and st[ro.fall] and ro.pulses(rail, st[ro.enable]))


def leakage_bench(cell, corner, netlist, states, runner, lv):
    """[dict(nw, outputs)] per state: the DC power every source of the
    cell's pins delivers, summed, and the outputs' levels (of the supply)."""
    ro = Roles(cell)
    text, ports = _ports(cell, netlist)
    vdd = spice.CORNERS[corner]["vdd"]
    deck = _header(corner, text, "leakage bench")
    vectors, srcs = [], []
    for i, st in enumerate(states):
        n = f"k{i}"
        conn, mine = {}, []
        for pin in ro.clocks + [ro.enable] + ([ro.supply] if ro.supply else []):
            conn[pin] = _net(n, pin)
            on = 1 if pin == ro.supply else st[pin]
            deck.append(f"V{n}_{pin} {conn[pin]} 0 DC {vdd * on:g}")
            vectors += [f"v({conn[pin]})", f"i(V{n}_{pin})"]
            mine.append(pin)
        for y in ro.outs:
            conn[y] = _net(n, y)
            vectors.append(f"v({conn[y]})")
        deck.append(spice.x_line(n, cell.name, ports, conn, str(netlist)).rstrip())
        deck.append(".nodeset " + " ".join(f"v({conn[y]})={vdd * held_level(ro, st, y):g}" for y in ro.outs))
        srcs.append((n, mine))
    deck.append(".tran 1e-12 1e-11")

    def measure(w):
        out = []
        for n, mine in srcs:
            nw = sum(-float(w[f"v({_net(n, pin)})"][0]) * float(w[f"i(V{n}_{pin})"][0]) for pin in mine) * 1e9
            out.append(dict(nw=nw, outputs={y: float(w[f"v({_net(n, y)})"][0]) / vdd for y in ro.outs}))
        return out

    return runner.run("\n".join(deck) + "\n", vectors, measure, f"leak_{corner}", corner, leakage_bench)


# =================================================================== setup and hold
def cons_timing(ro, r, d):
    """(t1, t2, tstop): the power clock's ramp starts of cycles 1 and 2 and
    the end of the bench. t2 - t1 is the period 4 r, or longer where the
    enable's ramp would not fit the window clock's low time between them."""
    t1 = 2 * r
    low = 4 * r - 3 * r                      # the window clock's low time in a period
    t2 = t1 + 4 * r + max(0.0, d - low)
    return t1, t2, t2 + 2.5 * r


def edge_time(ro, clock, edge, t2, r, lv):
    """A clock's 50 % crossing of cycle 2 on its rising or falling edge."""
    a = t2 + ro.shift(clock, r)
    return a + lv.th["in_rise"] * r if edge == "rising" else a + 2 * r + (1 - lv.th["in_fall"]) * r


def search_window(ro, r, d):
    """(early, late) enable 50 % times: its ramp done when the window clock
    starts to rise before cycle 2 / starting at the end of the power
    clock's hold in cycle 2."""
    _, t2, _ = cons_timing(ro, r, d)
    return t2 + ro.shift(ro.window, r) - d / 2, t2 + 2 * r + d / 2


def cycle_values(ro, kind, direction):
    """(enable in cycle 1, enable in cycle 2, the value the enable goes to)."""
    new = 1 if direction == "rise" else 0
    if kind == "setup":
        return 1 - new, new, new
    return 1 - new, 1 - new, new


def offset_of(ro, kind, t_e, t_ref):
    """The constraint offset of an enable 50 % time against an edge: setup
    counts before the edge, hold after it."""
    return t_ref - t_e if kind == "setup" else t_e - t_ref


def time_of(ro, kind, x, t_ref):
    return t_ref - x if kind == "setup" else t_ref + x


def cons_deck(cell, corner, netlist, q, p, cands, runner, lv, tag):
    """One deck: each candidate (kind, direction, load, enable 50 % time)
    an instance, with the references its rule needs -> [(pass, margin)]:
    margin the largest |deviation| from the reference (enabling) or the
    largest level (blocking) of the true rail over the power clock's ramp
    up and hold in cycle 2, as a fraction of the supply."""
    ro = Roles(cell)
    text, ports = _ports(cell, netlist)
    vdd = spice.CORNERS[corner]["vdd"]
    limits = config.raw()["liberty"]
    enable_max, block_max = limits["hold_low_max_fraction"], config.gate("swing_low_max_fraction")
    r, d = _ramp(p, lv), _ramp(q, lv)
    t1, t2, tstop = cons_timing(ro, r, d)
    clock_pts = {c: _clock_points([t + ro.shift(c, r) for t in (t1, t2)], r, vdd) for c in ro.clocks}
    early, late = search_window(ro, r, d)
    deck = _header(corner, text, f"constraint bench, enable transition {q:g}, clock transition {p:g}")
    vectors, plan, refs = [], [], {}
    for i, (kind, direction, load, t_e) in enumerate(cands):
        c1, c2, to = cycle_values(ro, kind, direction)
        en_pts = _enable_points(c1, [(t_e, to)], d, vdd)
        _instance(cell, ro, f"c{i}", netlist, ports, vdd, deck, [], clock_pts, en_pts, load * lv.cap_pf)
        vectors.append(f"v({_net(f'c{i}', ro.true)})")
        enabling = ro.pulses(ro.true, c2) == 1
        # the reference: the same bench (same load, same cycle-1 history)
        # with the change at the search's passing end, in this deck (two
        # runs on different time points differ at a sharp edge)
        key = (kind, direction, load)
        if enabling and key not in refs:
            m = f"r{len(refs)}"
            refs[key] = m
            ref_pts = _enable_points(c1, [(early if kind == "setup" else late, to)], d, vdd)
            _instance(cell, ro, m, netlist, ports, vdd, deck, [], clock_pts, ref_pts, load * lv.cap_pf)
            vectors.append(f"v({_net(m, ro.true)})")
        plan.append((f"c{i}", refs.get(key) if enabling else None))
    step = min(r, d) / CONS_STEPS_PER_RAMP
    deck.append(SOLVER_OPTIONS)
    deck.append(f".tran {_t(step)} {_t(tstop)} 0 {_t(step)}")
    w0, w1 = t2, t2 + 2 * r

    def measure(w):
        t = w["time"]
        _complete(t, tstop)
        out = []
        for n, ref in plan:
            v = w[f"v({_net(n, ro.true)})"]
            if ref is None:
                mg = _peak(t, v, w0, w1) / vdd
                out.append((bool(mg <= block_max), mg, "block"))
            else:
                dv = np.abs(v - w[f"v({_net(ref, ro.true)})"])
                mg = _peak(t, dv, w0, w1) / vdd
                out.append((bool(mg <= enable_max), mg, "enable"))
        return out

    return runner.run("\n".join(deck) + "\n", vectors, measure, f"cons_{corner}_q{q:g}_p{p:g}_{tag}", corner,
                      cons_deck)


def _contract_edge(ro, kind):
    """The edge the contract counts each kind against: setup to the window
    clock's rise, hold after its fall."""
    return ro.window, ("rising" if kind == "setup" else "falling")


def constraint_search(cell, corner, netlist, q, p, kind, directions, loads, runner, lv):
    """{direction: dict(t_e, worst, rounds, never, never_loads, passing_loads)}
    for one kind at one point (docs/trigger.md "Setup and hold"): the
    window's ends first; a load failing at the passing end or passing at
    the failing end leaves the search (the cell does not work there; with
    no load left: never, the entry the passing end plus the guard); then
    SCAN_POINTS equally spaced offsets between the ends from the passing
    end on, the first failing one (worst over
    the loads left) and the passing one before it bracketing the outer
    boundary, bisected on the worst margin over those loads."""
    ro = Roles(cell)
    r, d = _ramp(p, lv), _ramp(q, lv)
    _, t2, _ = cons_timing(ro, r, d)
    early, late = search_window(ro, r, d)
    clk, edge = _contract_edge(ro, kind)
    t_ref = edge_time(ro, clk, edge, t2, r, lv)
    # in offsets against the contract's edge, the pass side is the larger
    x_pass = offset_of(ro, kind, early if kind == "setup" else late, t_ref)
    x_fail = offset_of(ro, kind, late if kind == "setup" else early, t_ref)

    def res(x):
        return max(RES_ABS_PS * 1e-12, RES_REL * abs(x))

    def judge(tag, offsets):
        """{direction: [[(pass, margin) per load] per offset]} in one deck."""
        cands = [(kind, dr, ld, time_of(ro, kind, offsets[dr][i], t_ref))
                 for dr in offsets for i in range(len(offsets[dr])) for ld in use[dr]]
        out = iter(cons_deck(cell, corner, netlist, q, p, cands, runner, lv, tag))
        return {dr: [[next(out)[:2] for _ in use[dr]] for _ in offsets[dr]] for dr in offsets}

    use = {dr: list(loads) for dr in directions}
    ends = judge(f"{kind}_ends", {dr: [x_pass, x_fail] for dr in directions})
    result, state = {}, {}
    for dr in directions:
        at_pass, at_fail = ends[dr]
        # a load failing at the passing end, or passing at the failing end
        # (the enable's value makes no difference there: the cell does not
        # work at that load), leaves the search
        never, whys = {}, set()
        for ld, (ok_p, mg_p), (ok_f, mg_f) in zip(loads, at_pass, at_fail):
            if not ok_p:
                never[f"{ld:g}"] = mg_p
                whys.add("fails at the window's passing end")
            elif ok_f:
                never[f"{ld:g}"] = mg_f
                whys.add("passes at the window's failing end")
        left = [ld for ld in loads if f"{ld:g}" not in never]
        why = "the rule " + " or ".join(sorted(whys)) + " in every load"
        if not left:
            result[dr] = dict(never=True, never_loads=never, never_why=why, rounds=1, passing_loads=[],
                              t_e=time_of(ro, kind, x_pass, t_ref), worst=None)
            continue
        use[dr] = left
        state[dr] = dict(never=never)
    rounds = 1
    if state:
        # SCAN_POINTS equally spaced offsets between the ends
        step = (x_pass - x_fail) / (SCAN_POINTS + 1)
        xs = [x_pass - step * (m + 1) for m in range(SCAN_POINTS)]
        scan = judge(f"{kind}_scan", {dr: xs for dr in state})
        rounds += 1
        for dr, st in state.items():
            oks = [all(ok for ok, _ in pt) for pt in scan[dr]]
            # no scan point fails: the boundary lies before the failing end
            first = next((m for m, ok in enumerate(oks) if not ok), None)
            st["lo"] = x_fail if first is None else xs[first]
            st["hi"] = xs[-1] if first is None else (xs[first - 1] if first else x_pass)
    for rnd in range(BISECT_ROUNDS):
        todo = {dr: st for dr, st in state.items() if st["hi"] - st["lo"] > res(st["hi"])}
        if not todo:
            break
        mids = {dr: [(st["lo"] + st["hi"]) / 2] for dr, st in todo.items()}
        out = judge(f"{kind}_r{rnd}", mids)
        rounds += 1
        for dr, st in todo.items():
            if all(ok for ok, _ in out[dr][0]):
                st["hi"] = mids[dr][0]
            else:
                st["lo"] = mids[dr][0]
    for dr, st in state.items():
        result[dr] = dict(t_e=time_of(ro, kind, st["hi"], t_ref), worst=max(use[dr]), rounds=rounds,
                          never=False, never_loads=st["never"], passing_loads=sorted(use[dr]))
    return result


def guard(x):
    """docs/trigger.md: an entry lies 1 ps or 1 % (the larger) past the passing end."""
    return max(GUARD_ABS_PS * 1e-12, GUARD_REL * abs(x))


def resim_tolerance(x):
    return max(config.gate("arc_resim_abs_ps") * 1e-12, config.gate("arc_resim_rel") * abs(x))


def constraint_verify(cell, corner, netlist, q, p, kind, direction, clock, edge, x_lib, loads, runner, lv):
    """One entry's deck: every load at the Liberty's offset x_lib (s)
    against (clock, edge), and 2 x the resim tolerance past it toward
    failure; an offset outside the search window is drawn at its end.
    -> dict(at_lib=[(load, pass, margin)], past=[...], notes)."""
    ro = Roles(cell)
    r, d = _ramp(p, lv), _ramp(q, lv)
    _, t2, _ = cons_timing(ro, r, d)
    early, late = search_window(ro, r, d)
    t_ref = edge_time(ro, clock, edge, t2, r, lv)
    x_past = x_lib - 2 * resim_tolerance(x_lib)
    pass_end = early if kind == "setup" else late
    cands, notes = [], {}
    for what, x in (("at_lib", x_lib), ("past", x_past)):
        t_e = time_of(ro, kind, x, t_ref)
        if t_e < early or t_e > late:
            end = early if t_e < early else late
            notes[what] = f"drawn at the search window's {'passing' if end == pass_end else 'failing'} end"
            t_e = end
        cands += [(kind, direction, ld, t_e) for ld in loads]
    out = cons_deck(cell, corner, netlist, q, p, cands, runner, lv,
                    f"verify_{kind}_{direction}_{clock}_{edge}_{x_lib * 1e12:.3f}ps")
    n = len(loads)
    return dict(at_lib=[(ld, ok, mg) for ld, (ok, mg, _) in zip(loads, out[:n])],
                past=[(ld, ok, mg) for ld, (ok, mg, _) in zip(loads, out[n:])],
                x_past=x_past, notes=notes)


# =================================================================== the plan
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
P_VARS = ("input_net_transition", "input_transition_time", "related_pin_transition")
LOAD_VARS = ("total_output_net_capacitance",)
Q_VARS = ("constrained_pin_transition",)
EDGE_TYPES = {"rising_edge": "rising", "falling_edge": "falling"}
CONS_TYPES = {f"{k}_{e}": (k, e) for k in ("setup", "hold") for e in ("rising", "falling")}


class _Miss(Exception):
    pass


def read_table(lv, name, args, body, path):
    """A table group -> dict(kind, path, var, index, values) (values a list
    of rows; a one-variable table is one row)."""
    at = {n: a for n, a, b in body if b is None}
    tpl = lv.templates.get(args[0]) if args else None
    if args and tpl is None and args[0] != "scalar":
        raise _Miss(f"{path}: template {args[0]} is not defined in the library")
    var = list(tpl["var"]) if tpl else [None, None]
    index = list(tpl["index"]) if tpl else [None, None]
    nums = _resim()._numbers
    for k in (0, 1):
        if f"index_{k + 1}" in at:
            index[k] = nums(at[f"index_{k + 1}"])
    values = [nums([row]) for row in at.get("values", [])]
    dims = [k for k in (0, 1) if var[k] is not None or index[k] is not None]
    if dims == [0]:
        flat = [v for row in values for v in row]
        if len(flat) != len(index[0] or []):
            raise _Miss(f"{path}: {len(flat)} values, the index {len(index[0] or [])}")
        return dict(kind=name, path=path, var=[var[0]], index=[index[0]], values=[flat],
                    res=printed_resolution(at.get("values", [])))
    n1, n2 = len(index[0] or []), len(index[1] or [])
    if len(values) != n1 or any(len(row) != n2 for row in values):
        raise _Miss(f"{path}: values are {len(values)} x {len(values[0]) if values else 0}, the index {n1} x {n2}")
    return dict(kind=name, path=path, var=var, index=index, values=values,
                res=printed_resolution(at.get("values", [])))


def printed_resolution(texts):
    """Half the last printed digit of the numbers in texts (a Liberty value
    printed with n decimals is no closer than that to what it stands for)."""
    decimals = [len(m.group(1)) for x in texts for m in re.finditer(r"\d\.(\d+)", x)]
    return 0.5 * 10 ** -max(decimals) if decimals else 0.0


def _var_index(table, names):
    return next((k for k, v in enumerate(table["var"]) if v in names), None)


def parse_when(ro, text):
    """A leakage `when` -> {clock and enable pins: 0/1}, or raise: a
    conjunction of literals (& * or space, ! or a trailing ')."""
    s = text.strip()
    if re.search(r"[|^+()]", s):
        raise _Miss(f"when \"{text}\" is not one state (only a conjunction of literals sets one)")
    pins = ro.clocks + [ro.enable]
    st = {}
    for lit in [w for w in re.split(r"[&*\s]+", s) if w]:
        neg = lit.startswith("!") or lit.endswith("'")
        name = lit.strip("!'")
        if name not in pins:
            raise _Miss(f"when \"{text}\": '{name}' is neither a clock nor the enable")
        if name in st and st[name] != (0 if neg else 1):
            raise _Miss(f"when \"{text}\" sets {name} both ways")
        st[name] = 0 if neg else 1
    if set(st) != set(pins):
        raise _Miss(f"when \"{text}\" leaves {', '.join(p for p in pins if p not in st)} open: no DC state")
    return {p: st[p] for p in pins}


def state_text(st):
    return "&".join(k if v else f"!{k}" for k, v in st.items())


class Plan:
    """What one trigger cell of one Liberty asks the benches for."""

    def __init__(self, lv, corner, cell, netlist, kinds):
        self.lv, self.corner, self.cell, self.netlist = lv, corner, cell, Path(netlist)
        self.ro = Roles(cell)
        self.kinds = set(kinds) if kinds else None
        self.entries, self.misses, self.notes = [], [], []
        self.delay_p, self.loads = set(), set()
        self.cons = {}          # (q, p) -> {kind: set of directions}
        self.results = {}

    def wants(self, kind):
        return kind is None or self.kinds is None or kind in self.kinds

    def miss(self, text, kind=None):
        if self.wants(kind):
            self.misses.append(f"{self.corner} {self.cell.name}: {text}")

    def add(self, entry):
        if self.wants("leak" if entry["kind"] == "cell_leak" else entry["kind"]):
            self.entries.append(entry)
            return True
        return False


def plan_cell(lv, corner, cell, netlist, kinds=None):
    pl = Plan(lv, corner, cell, netlist, kinds)
    ro = pl.ro
    body = lv.cells.get(cell.name)
    if body is None:
        pl.miss("no cell group in the Liberty")
        return pl
    seen = set()
    attrs = lambda b: {n: a for n, a, bb in b if bb is None}
    for n, a, b in body:
        if n == "pin" and b is not None:
            pin = a[0] if a else ""
            if pin not in cell.pins:
                pl.miss(f"pin({pin}): no such pin in {cell.path}")
                continue
            _plan_pin(pl, pin, b, seen)
        elif n == "leakage_power" and b is not None:
            at = attrs(b)
            when = at.get("when", [""])[0]
            where = f"leakage_power(when {when or '-'})"
            try:
                if "value" not in at:
                    raise _Miss(f"{where}: no value")
                if not when:
                    raise _Miss(f"{where}: no when: the bench cannot tell which state it is")
                st = parse_when(ro, when)
            except _Miss as e:
                pl.miss(str(e), "leak")
                continue
            seen.add(("leak", tuple(st.items())))
            pl.add(dict(kind="leak", path=where, state=tuple(st.items()),
                        lib=float(at["value"][0]) * lv.leak_nw, time=False, unit="nW",
                        res=printed_resolution(at["value"]) * lv.leak_nw))
        elif n == "cell_leakage_power" and b is None:
            seen.add(("cell_leak",))
            pl.add(dict(kind="cell_leak", path="cell_leakage_power", lib=float(a[0]) * lv.leak_nw,
                        time=False, unit="nW", res=printed_resolution(a) * lv.leak_nw))
    # the contract's entries the Liberty must give
    for st in leakage_states(ro):
        if ("leak", tuple(st.items())) not in seen:
            pl.miss(f"no leakage_power group with when \"{state_text(st)}\"", "leak")
    if ("cell_leak",) not in seen:
        pl.miss("no cell_leakage_power", "leak")
    for pin in [ro.enable] + ro.clocks:
        if (pin, "cap") not in seen:
            pl.miss(f"pin({pin}): no capacitance", "cap")
    for y in ro.outs:
        for table, clock, edge in (("cell_rise", ro.rise, "rising"), ("rise_transition", ro.rise, "rising"),
                                   ("cell_fall", ro.fall, "falling"), ("fall_transition", ro.fall, "falling")):
            if (y, table, clock, edge) not in seen:
                pl.miss(f"pin({y}): no {table} in a timing group related to {clock}, {edge}_edge", "arc")
        if (y, "rise_power", ro.rise) not in seen:
            pl.miss(f"pin({y}): no rise_power related to {ro.rise}", "power")
    for c in ro.clock_in:
        if (c, "clock_in_power") not in seen:
            pl.miss(f"pin({c}): no internal_power rise_power over its transition", "power")
    for kind, edge in (("setup", "rising"), ("hold", "falling")):
        for t in ("rise_constraint", "fall_constraint"):
            if (ro.enable, kind, edge, ro.window, t) not in seen:
                pl.miss(f"pin({ro.enable}): no {kind}_{edge} {t} related to {ro.window}", "cons")
    return pl


def _plan_pin(pl, pin, body, seen):
    lv, ro = pl.lv, pl.ro
    role = pl.cell.pins[pin].role
    at = {n: a for n, a, b in body if b is None}
    base = f"pin({pin})"
    if "capacitance" in at:
        if pin in [ro.enable] + ro.clocks:
            seen.add((pin, "cap"))
            pl.add(dict(kind="cap", path=f"{base}/capacitance", pin=pin,
                        lib=float(at["capacitance"][0]) * lv.cap_pf, time=False, unit="pF",
                        res=printed_resolution(at["capacitance"]) * lv.cap_pf))
        else:
            pl.notes.append(f"{base}/capacitance: no definition for a {role} pin; not re-simulated")
    for n, a, b in body:
        if b is None or n not in ("timing", "internal_power"):
            continue
        g = {nn: aa for nn, aa, bb in b if bb is None}
        rel = g.get("related_pin", [None])[0]
        ttype = g.get("timing_type", [None])[0]
        sense = g.get("timing_sense", [None])[0]
        gpath = f"{base}/{liberty.group_key(n, a, b)}"
        tables = []
        for tn, ta, tb in b:
            if tb is not None:
                try:
                    tables.append(read_table(lv, tn, ta, tb, f"{gpath}/{tn}"))
                except _Miss as e:
                    pl.miss(str(e), "power" if n == "internal_power" else ("arc" if role == "trigger_out" else "cons"))
        if n == "internal_power":
            _plan_power(pl, pin, role, rel, tables, gpath, seen)
            continue
        if role == "trigger_out":
            if rel not in ro.clocks:
                pl.miss(f"{gpath}: related_pin {rel!r} is no clock of the cell: the bench times the "
                        f"outputs from the edges of {', '.join(ro.clocks)} only", "arc")
                continue
            if ttype not in EDGE_TYPES:
                pl.miss(f"{gpath}: timing_type {ttype}: the bench knows rising_edge and falling_edge only", "arc")
                continue
            edge = EDGE_TYPES[ttype]
            if sense not in (None, "non_unate", "positive_unate"):
                pl.miss(f"{gpath}: timing_sense {sense}: the bench sees {pin} move the way its clock "
                        "edge moves (its rise after a rise, its fall after a fall)", "arc")
            for t in tables:
                if t["kind"] not in DELAY_TABLES:
                    pl.miss(f"{t['path']}: {t['kind']} has no bench", "arc")
                    continue
                seen.add((pin, t["kind"], rel, edge))
                _plan_grid(pl, t, dict(kind="arc", rail=pin, table=t["kind"], clock=rel, edge=edge,
                                       time=True, unit="ns"), lv.time_ns)
        elif pin == ro.enable:
            if rel not in ro.clocks:
                pl.miss(f"{gpath}: related_pin {rel!r} is no clock of the cell: the bench counts the "
                        "enable's offsets from clock edges only", "cons")
                continue
            if ttype not in CONS_TYPES:
                pl.miss(f"{gpath}: timing_type {ttype}: the bench knows setup_/hold_ rising/falling only", "cons")
                continue
            kind, edge = CONS_TYPES[ttype]
            for t in tables:
                if t["kind"] not in ("rise_constraint", "fall_constraint"):
                    pl.miss(f"{t['path']}: {t['kind']} has no bench", "cons")
                    continue
                seen.add((pin, kind, edge, rel, t["kind"]))
                _plan_cons(pl, t, dict(kind="cons", pin=pin, cons=kind, edge=edge, clock=rel,
                                       direction="rise" if t["kind"] == "rise_constraint" else "fall",
                                       time=True, unit="ns"))
        else:
            pl.miss(f"{gpath}: a timing group on a {role} pin has no bench")


def _plan_power(pl, pin, role, rel, tables, gpath, seen):
    lv, ro = pl.lv, pl.ro
    if role == "trigger_out":
        if rel != ro.rise:
            pl.miss(f"{gpath}: related_pin {rel!r}: docs/trigger.md relates a trigger rail's energy to "
                    f"the rise clock {ro.rise}", "power")
            return
        for t in tables:
            if t["kind"] not in ("rise_power", "fall_power"):
                pl.miss(f"{t['path']}: {t['kind']} has no bench", "power")
                continue
            if t["kind"] == "rise_power":
                seen.add((pin, "rise_power", rel))
            _plan_grid(pl, t, dict(kind="power", rail=pin, which=t["kind"], time=False, unit="pJ"),
                       lv.energy_pj)
    elif pin in ro.clock_in:
        for t in tables:
            if t["kind"] != "rise_power" or len(t["var"]) != 1 or t["var"][0] not in P_VARS:
                pl.miss(f"{t['path']}: docs/trigger.md gives the clock_in pin a rise_power over its "
                        f"transition only, not {t['kind']} over {t['var']}", "power")
                continue
            seen.add((pin, "clock_in_power"))
            n = len(t["values"][0])
            for j in sorted({0, n // 2, n - 1}):
                p = t["index"][0][j]
                pl.delay_p.add(p)
                pl.add(dict(kind="power", rail=pin, which="clock_in", path=f"{t['path']}/values[0][{j}]",
                            p=p, load=None, lib=t["values"][0][j] * lv.energy_pj, time=False, unit="pJ",
                            res=t["res"] * lv.energy_pj,
                            at=f"clock {p:g}, blocked from blocked, smallest load"))
    else:
        pl.notes.append(f"{gpath}: internal power of a {role} pin has no definition; not re-simulated")


def _plan_grid(pl, t, what, scale):
    kp, kl = _var_index(t, P_VARS), _var_index(t, LOAD_VARS)
    if kp is None or kl is None or len(t["var"]) != 2:
        pl.miss(f"{t['path']}: variables {t['var']}: the bench sets a clock transition and a load", what["kind"])
        return
    n1, n2 = len(t["values"]), len(t["values"][0]) if t["values"] else 0
    for i in range(n1):
        for j in range(n2):
            p = t["index"][kp][i if kp == 0 else j]
            c = t["index"][kl][i if kl == 0 else j]
            pl.delay_p.add(p)      # every transition: the capacitance is the maximum over every deck
            pl.loads.add(c)
    for i, j in _resim()._points(n1, n2):
        p = t["index"][kp][i if kp == 0 else j]
        c = t["index"][kl][i if kl == 0 else j]
        pl.add(dict(what, path=f"{t['path']}/values[{i}][{j}]", p=p, load=c,
                    lib=t["values"][i][j] * scale, res=t["res"] * scale, at=f"clock {p:g}, load {c:g}"))


def _plan_cons(pl, t, what):
    kq, kp = _var_index(t, Q_VARS), _var_index(t, P_VARS)
    if kq is None or kp is None or len(t["var"]) != 2:
        pl.miss(f"{t['path']}: variables {t['var']}: the bench sets an enable and a clock transition", "cons")
        return
    n1, n2 = len(t["values"]), len(t["values"][0]) if t["values"] else 0
    for i, j in _resim()._points(n1, n2, diagonal=True):
        q = t["index"][kq][i if kq == 0 else j]
        p = t["index"][kp][i if kp == 0 else j]
        if pl.add(dict(what, path=f"{t['path']}/values[{i}][{j}]", q=q, p=p,
                       lib=t["values"][i][j] * pl.lv.time_ns, at=f"enable {q:g}, clock {p:g}")):
            pl.cons.setdefault((q, p), {}).setdefault(what["cons"], set()).add(what["direction"])


# =================================================================== running
def _pool_map(jobs):
    with ThreadPoolExecutor(WORKERS) as ex:
        futs = {k: ex.submit(fn, *args) for k, fn, args in jobs}
        return {k: f.result() for k, f in futs.items()}


def execute(plans, runner_for):
    """Every deck the plans ask for: delay, leakage and the searches first,
    then one verification deck per constraint entry."""
    jobs = []
    for n, pl in enumerate(plans):
        run = runner_for(pl)
        loads = sorted(pl.loads)
        if not loads and (pl.delay_p or pl.cons):
            # a plan without a 2-D table: the contract's loads from library.toml
            loads = sorted(config.raw()["liberty"]["load_ff"])
            pl.loads = set(loads)
            pl.notes.append("no load index in the Liberty: the loads of library.toml [liberty]")
        need = {e["kind"] for e in pl.entries} & {"arc", "power", "cap"}
        ps = pl.delay_p or set(config.raw()["liberty"]["pclk_transition_ns"])
        for p in sorted(ps if need else ()):
            jobs.append(((n, "delay", p), delay_bench, (pl.cell, pl.corner, pl.netlist, p, loads, run, pl.lv)))
        if any(e["kind"] in ("leak", "cell_leak", "power") for e in pl.entries):
            jobs.append(((n, "leak"), leakage_bench,
                         (pl.cell, pl.corner, pl.netlist, leakage_states(pl.ro), run, pl.lv)))
        use = [min(loads), max(loads)] if loads else []
        pl.results["cons_loads"] = use
        for (q, p), kinds in sorted(pl.cons.items()):
            for kind, dirs in sorted(kinds.items()):
                jobs.append(((n, "cons", q, p, kind), constraint_search,
                             (pl.cell, pl.corner, pl.netlist, q, p, kind, sorted(dirs), use, run, pl.lv)))
    done = _pool_map(jobs)
    jobs = []
    for n, pl in enumerate(plans):
        pl.results["delay"] = {k[2]: v for k, v in done.items() if k[0] == n and k[1] == "delay"}
        pl.results["leak"] = done.get((n, "leak"))
        pl.results["cons"] = {(k[2], k[3], k[4]): v for k, v in done.items() if k[0] == n and k[1] == "cons"}
        for e in pl.entries:
            if e["kind"] != "cons":
                continue
            found = pl.results["cons"][(e["q"], e["p"], e["cons"])][e["direction"]]
            if found["never"]:
                continue
            jobs.append(((n, "verify", e["path"]), constraint_verify,
                         (pl.cell, pl.corner, pl.netlist, e["q"], e["p"], e["cons"], e["direction"],
                          e["clock"], e["edge"], e["lib"] * 1e-9, found["passing_loads"], runner_for(pl), pl.lv)))
    done = _pool_map(jobs)
    for n, pl in enumerate(plans):
        pl.results["verify"] = {k[2]: v for k, v in done.items() if k[0] == n and k[1] == "verify"}


# =================================================================== comparison
def period_leakage(ro, leak):
    """cell_leakage_power by the contract: the mean over the eight states."""
    return sum(x["nw"] for x in leak) / len(leak) if leak else None


def _fmt(v, unit):
    return "-" if v is None else f"{v:.6g} {unit}"


def constraint_figure(pl, e):
    """(the re-simulated entry (ns), why, where): the search's outer boundary
    counted against the entry's own clock edge, plus the guard; at a point
    where the cell does not work (no load left in the search) the passing
    end plus the guard."""
    ro, lv = pl.ro, pl.lv
    found = pl.results["cons"][(e["q"], e["p"], e["cons"])][e["direction"]]
    r, d = _ramp(e["p"], lv), _ramp(e["q"], lv)
    _, t2, _ = cons_timing(ro, r, d)
    t_ref = edge_time(ro, e["clock"], e["edge"], t2, r, lv)
    x = offset_of(ro, e["cons"], found["t_e"], t_ref)
    what = f"{e['cons']} of the enable {'rising' if e['direction'] == 'rise' else 'falling'} against " \
           f"{e['clock']}'s {e['edge']} edge"
    if found["never"]:
        return (x + guard(x)) * 1e9, None, (
            f"{what}, no valid level: {found['never_why']} (" + ", ".join(
                f"load {ld}: {mg:.3f} of the supply" for ld, mg in found["never_loads"].items())
            + "): the window's passing end plus the guard")
    where = (f"{what}, bound over loads {', '.join(f'{ld:g}' for ld in found['passing_loads'])}, "
             f"{found['rounds']} rounds" + "".join(
                 f", load {ld} leaves the search (margin {mg:.3f} of the supply at a window's end)"
                 for ld, mg in found["never_loads"].items()))
    return (x + guard(x)) * 1e9, None, where


def _verify_rows(pl, e, name):
    """The entry at the Liberty's value must pass every load left in the
    search; 2 x the resim tolerance past it toward failure the worst load
    must fail. A point with no valid level has no boundary to hold: its
    entry is checked against the passing end plus the guard alone."""
    v = pl.results["verify"].get(e["path"])
    found = pl.results["cons"][(e["q"], e["p"], e["cons"])][e["direction"]]
    if found["never"]:
        return [(f"{name} at the Liberty's value: no valid level in the re-simulation either "
                 f"({found['never_why']}); the entry is the passing end plus the guard ok", []),
                (f"{name} past the Liberty's value: no boundary at a point with no valid level ok", [])]
    if v is None:
        return [(f"{name} at the Liberty's value: not simulated MISS",
                 [f"{name} at the Liberty's value: not simulated"])]
    rows = []
    rule = "enable: within {:g} of the reference".format(config.raw()["liberty"]["hold_low_max_fraction"]) \
        if pl.ro.pulses(pl.ro.true, cycle_values(pl.ro, e["cons"], e["direction"])[1]) else \
        "block: at most {:g} of the supply".format(config.gate("swing_low_max_fraction"))
    note = v["notes"].get("at_lib", "")
    bad = [(ld, mg) for ld, ok, mg in v["at_lib"] if not ok]
    worst = max(mg for _, _, mg in v["at_lib"])
    m = [f"{name} at the Liberty's value {e['lib']:.6g} ns: the pass rule ({rule}) fails in load {ld:g} "
         f"(margin {mg:.4f} of the supply)" for ld, mg in bad]
    rows.append((f"{name} at the Liberty's value ({e['at']}, {e['lib']:.6g} ns{', ' + note if note else ''}): "
                 f"{len(v['at_lib']) - len(bad)} of {len(v['at_lib'])} loads pass ({rule}; worst {worst:.4f}) "
                 f"{'ok' if not bad else 'MISS'}", m))
    xp = v["x_past"] * 1e9
    note = v["notes"].get("past", "")
    fails = [ld for ld, ok, _ in v["past"] if not ok]
    worst = max(mg for _, _, mg in v["past"])
    if fails:
        rows.append((f"{name} past the Liberty's value ({xp:.6g} ns{', ' + note if note else ''}): fails in load "
                     f"{', '.join(f'{x:g}' for x in fails)} (worst {worst:.4f}) ok", []))
    elif "failing end" in note:
        rows.append((f"{name} past the Liberty's value ({xp:.6g} ns, {note}): passes (worst {worst:.4f}); "
                     "the boundary lies within 2 x the tolerance of the window's failing end ok", []))
    else:
        rows.append((f"{name} past the Liberty's value ({xp:.6g} ns): passes in every load (worst {worst:.4f}) "
                     "MISS", [f"{name} past the Liberty's value: the rule passes at {xp:.6g} ns, 2 x the "
                              f"tolerance past {e['lib']:.6g} ns toward failure: no boundary there"]))
    return rows


def compare(pl):
    """-> [(row, misses)] for every entry of the plan."""
    ro, lv = pl.ro, pl.lv
    rows = []
    delay = pl.results.get("delay", {})
    caps = cap_figures(ro, list(delay.values())) if delay else {}
    leak = pl.results.get("leak") or []
    states = leakage_states(ro)
    leak_by = {tuple(st.items()): x for st, x in zip(states, leak)}
    p_leak = period_leakage(ro, leak)
    for e in pl.entries:
        sim, why, at = None, None, e.get("at", "")
        kind = e["kind"]
        if kind == "arc":
            b = delay[e["p"]]
            sim, why, valid, cyc = arc_figure(ro, b, e["load"], e["rail"], e["table"], e["clock"], e["edge"], lv)
            at += f", max over cycles {cyc}" + ("" if valid else ", no valid level")
            if sim is None and not valid:
                pl.notes.append(f"{e['path']} ({at}): {why}; not compared")
                continue
        elif kind == "power":
            b = delay[e["p"]]
            if e["which"] == "fall_power":
                sim = 0.0
            elif p_leak is None:
                why = "no leakage of the period"
            elif e["which"] == "clock_in":
                sim = clock_in_energy(ro, b, p_leak)
                scale = abs(cycle_energy(ro, b, min(b["loads"]), BLOCKED_FROM_BLOCKED))
            else:
                sim = rail_energy(ro, b, e["load"], e["rail"], p_leak)
                scale = max(abs(cycle_energy(ro, b, e["load"], k)) for k in MEASURED
                            if ro.pulses(e["rail"], b["sched"][k]))
        elif kind == "cap":
            sim = caps.get(e["pin"])
            at = f"max over every rising ramp of every delay deck ({len(delay)} clock transitions)"
        elif kind == "cons":
            sim, why, at2 = constraint_figure(pl, e)
            at += ", " + at2
        elif kind == "leak":
            got = leak_by.get(e["state"])
            sim = got and got["nw"]
            at = state_text(dict(e["state"])) + ("" if got is None else ", DC outputs " + ", ".join(
                f"{y} {v:.3f}" for y, v in got["outputs"].items()) + " of the supply")
        elif kind == "cell_leak":
            sim = p_leak
            at = "mean over the eight states"
        lib = e["lib"]
        name = f"{pl.corner} {pl.cell.name} {e['path']}"
        if sim is None:
            m = [f"{name}: {why or 'no simulated value'}; Liberty {lib:.6g}"]
        elif not e["time"] and abs(sim - lib) <= e.get("res", 0.0) * (1 + 1e-9):
            m = []
            at += f", within the Liberty's printed resolution {e['res']:.3g}"
        elif kind == "power" and e["which"] != "fall_power" and \
                abs(sim - lib) <= ENERGY_FLOOR_REL * config.gate("arc_resim_rel") * scale:
            # an entry is a difference of whole cycles' energies (docs/trigger.md):
            # where it is small against them, the gate holds the cycles, not the difference
            m = []
            at += (f", within {ENERGY_FLOOR_REL:g} x arc_resim_rel of the cycle energy "
                   f"{scale:.6g} pJ it is taken from")
        else:
            m = gates.resim(sim, lib, time=e["time"], name=name)
        rows.append((f"{name} ({at}): resim {_fmt(sim, e['unit'])}, Liberty {_fmt(lib, e['unit'])} "
                     f"{'ok' if not m else 'MISS'}", m))
        if kind == "cons" and sim is not None:
            rows += _verify_rows(pl, e, name)
    cons = [v for found in pl.results.get("cons", {}).values() for v in found.values()]
    if any(v["never_loads"] for v in cons):
        pl.notes.append(NEVER_NOTE)
    return rows


# =================================================================== the check
def _signature(cell):
    pins = [(p.name, p.role, p.pair, p.rail, p.phase) for p in cell.pins.values()]
    return json.dumps([cell.name, pins, {o: x.text for o, x in cell.function.items()}, cell.trigger],
                      sort_keys=True)


def default_netlist(cell):
    """What was drawn: the Magic extraction; the schematic netlist until it exists."""
    ext = cell.build / f"{cell.name}.ext.spice"
    return ext if ext.is_file() else cell.build / f"{cell.name}.spice"


def check(libs, cells, netlist=None, use_cache=True, kinds=None):
    """Re-simulate every entry of the trigger cells `cells` in each Liberty of
    libs [(text, corner or None)] -> dict(rows, misses, seconds, runs,
    cached_runs, stats={(cell, corner): dict(runs, cached, seconds)})."""
    resim = _resim()
    start = time.time()
    cells = [describe.find(c) for c in cells]
    rows, misses, plans, keys = [], [], [], []
    runners = {}

    def runner_for(pl):
        root = pl.cell.build / "resim" / "runs"
        return runners.setdefault(root, Runner(root))

    method = json.dumps(dict(METHOD, swing_low=config.gate("swing_low_max_fraction"),
                             liberty=config.raw()["liberty"]), sort_keys=True)
    for text, corner in libs:
        lv = resim.LibertyView(text)
        corner = corner or resim.corner_of(lv)
        if corner is None:
            continue            # rovecrl.resim says so for the whole library
        for cell in cells:
            net = Path(netlist) if netlist else default_netlist(cell)
            key = _sha("\n".join([text, corner, net.read_text(), _signature(cell), spice.model_lines(corner),
                                  method, _SOURCE, resim._SOURCE, json.dumps(sorted(kinds or []))]))
            cache = cell.build / "resim" / f"trig-{corner}-{key}.json"
            if use_cache and cache.is_file():
                data = json.loads(cache.read_text())
                rows += data["rows"]
                misses += data["misses"]
                continue
            plans.append(plan_cell(lv, corner, cell, net, kinds))
            keys.append(cache)
    if plans:
        execute(plans, runner_for)
    for pl, cache in zip(plans, keys):
        r = compare(pl)
        run = runner_for(pl)
        stats = (f"{run.count.get(pl.corner, 0)} ngspice runs ({run.cached.get(pl.corner, 0)} decks cached), "
                 f"{run.seconds.get(pl.corner, 0.0):.1f} s of ngspice, netlist {pl.netlist}")
        data = dict(rows=[x for x, _ in r] + [f"{pl.corner} {pl.cell.name} note: {x}" for x in pl.notes + [stats]],
                    misses=pl.misses + [m for _, ms in r for m in ms])
        write_atomic(cache, json.dumps(data, indent=1) + "\n")
        rows += data["rows"]
        misses += data["misses"]
    return dict(rows=rows, misses=misses, seconds=round(time.time() - start, 1),
                runs=sum(sum(r.count.values()) for r in runners.values()),
                cached_runs=sum(sum(r.cached.values()) for r in runners.values()))


for _bench in (delay_bench, leakage_bench, cons_deck):
    _bench_source(_bench)
