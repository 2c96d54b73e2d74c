"""Characterize a trigger generator (kind "trigger") with ngspice.

    python -m rovecrl.chartrig CELL|FOLDER [--netlist N] [--corner tt ss] [--force] [--bench]

What every figure means is docs/trigger.md (the contract with the Liberty
writer, the Verilog model and the independent re-simulation); this
docstring says how the benches get there. Everything about the cell comes
from its description: the enable, the clocks and their phases, the trigger
outputs with their function, and [trigger] (which clock raises the pulse,
which one ends it, which one the enable is held against). Cached per corner
in <cell build>/char/<corner>.json as rovecrl.characterize does, keyed by
the netlist text, the method (this module's and rovecrl.characterize's code
included), the description and the model lines.

Every deck runs with OPTIONS, the delay and energy decks with DELAY_OPTIONS and
a step of at most DELAY_MAX_STEP_NS (docs/trigger.md "Accuracy").

Clocks: a clock pin k quarters after the power clock gives, for cycle n,
the pulse of its own that lies nearest the rise clock's (ramp r, hold r,
ramp r, wait r; r = p / 0.6, T = 4 r); the enable-window clock must be fully
up through the rise clock's ramp (the quarter before it).

Delay and energy bench (one deck per clock transition p, every load of the
index an instance with its own sources, supply included): cycles
`b e e b b b e`, the enable changing in the middle of the window clock's low
time with the smallest data transition of the index. Per cycle and rail:
the 50 % crossings up (after the rise clock's ramp start, before its fall)
and down, the 20 % crossings around them (none for a rise that starts above
20 %; a fall's taken at S + 3 r at the latest), the peak, the largest level
through the rise clock's ramp and hold, and per source (supply and clocks
alike) the net energy over [S - r, S + 3 r). Each input's capacitance: the
largest charge over any of its rising ramps in any instance, / peak.

Setup and hold (one search per data transition q x clock transition p, all
of them sharing the workers): two cycles, cycle 1 settled with the enable at
the old value, the window clock's low time between them stretched to the
enable ramp d = q / 0.6 where d > r. A setup and a hold test of one
direction of the enable are the same bench (setup judges the new value,
hold the old), so a round runs one small deck per direction (an
instance's enable edge sets time points for the whole deck: small decks
cost least; the loads share theirs) with every open kind's points and the reference of the
direction's enabling kind (its passing end, the same time points). The
bracket: the enable's ramp ends when the window clock starts to rise
(setup) or starts when it is down (hold): passes; the ramp starts when the
rise clock's hold ends (setup) or ends when the window clock starts to rise
(hold): fails. Each kind (class Search) scans SCAN_POINTS offsets from the
passing end to the first that fails and shrinks the bracket there to
rovecrl.characterize's tolerance on the worst margin over the two loads;
the entry lies its guard past the passing end.

Leakage: one deck, an instance per state (the clocks parked at the peak or
at 0, the enable at 0 or the supply), the outputs set (.nodeset) to the
value the state holds; a short flat transient read at its end.
"""
import argparse
import ast
import json
import math
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import characterize as ch
from . import config, describe, kit, spice
from .files import write_atomic

SCHEDULE = "beebbbe"       # b: the enable high (blocked), e: low (enabled); cycle 4 is
                            # followed by a blocked one, so no enable edge falls in its window
MEASURED = {1: (1, 2), 0: (3, 4)}   # the cycles an output is measured in, by whether it pulses
                                    # on an enabled cycle (1) or a blocked one (0)
CLOCK_IN_CYCLE = 4          # the blocked cycle from blocked: the clock_in pin's energy
SLEW_LO, MID = 0.2, 0.5     # the transition: twice the 20-50 % time (docs/trigger.md)
STEPS_PER_RAMP = ch.STEPS_PER_RAMP
CONS_STEPS_PER_RAMP = ch.CONS_STEPS_PER_RAMP
WORKERS = ch.WORKERS
# every deck (docs/trigger.md "Accuracy"): with ngspice's defaults a clamped
# fall at 200 ns ramps came out 2.0 ns for a converged 0.09 ns
OPTIONS = ".options reltol=1e-5 trtol=1\n"
# the delay and energy decks (docs/trigger.md "Accuracy"): an energy entry is
# a difference of whole cycles; at 200 ns ramps a step of r / 100 (3.3 ns)
# put the enable edge's transient 2x off on a 0.02 fJ entry, 4 % on a 1.4 fJ one
DELAY_OPTIONS = ".options reltol=1e-6 trtol=1\n"
DELAY_MAX_STEP_NS = 0.3
SCAN_POINTS = 8             # constraint search: offsets scanned from the passing end before bisecting
SCAN_STEP = 2              # ... this many a round (fewer rounds: fewer references run)
STRADDLE_ROUNDS = 2         # ... and rounds of two points around the secant's root before bisecting


def _cfg():
    return config.raw()["liberty"]


def ramp(transition):
    """A linear ramp's length (ns) from its 20-80 % transition (the Liberty's slew thresholds)."""
    return transition / (ch.SLEW_HI - ch.SLEW_LO)


def phases():
    return config.library().power_clock.phases


def log(msg):
    print(f"chartrig: {msg}", flush=True)


def _ast_sha(path):
    """Hash of a module's code without its docstrings (comments never reach the AST)."""
    tree = ast.parse(Path(path).read_text())
    for node in ast.walk(tree):
        body = getattr(node, "body", None)
        if isinstance(body, list) and body and isinstance(body[0], ast.Expr) \
                and isinstance(body[0].value, ast.Constant) and isinstance(body[0].value.value, str):
            node.body = body[1:] or [ast.Pass()]
    return ch._sha(ast.dump(tree))


def method():
    """Everything of the method that changes a figure (part of the cache key)."""
    return dict(index=ch.indices(), low=_cfg()["hold_low_max_fraction"],
                swing_lo=config.gate("swing_low_max_fraction"), schedule=SCHEDULE,
                steps=STEPS_PER_RAMP, cons_steps=CONS_STEPS_PER_RAMP, scan=[SCAN_POINTS, SCAN_STEP], straddle=STRADDLE_ROUNDS,
                tol=[ch.CONS_TOL_ABS_NS, ch.CONS_TOL_REL], opts=[OPTIONS, DELAY_OPTIONS, DELAY_MAX_STEP_NS],
                guard=[ch.CONS_GUARD_ABS_NS, ch.CONS_GUARD_REL],
                code=[_ast_sha(__file__), _ast_sha(ch.__file__)])


# ------------------------------------------------------- the description
class Roles:
    """What the benches need of a generator's description."""

    def __init__(self, cell):
        if cell.kind != "trigger":
            raise ValueError(f"{cell.path}: not a trigger generator (kind = \"trigger\")")
        self.cell = cell
        (self.en,) = [p.name for p in cell.with_role("enable")]
        self.rise, self.fall, self.win = (cell.trigger[k] for k in ("rise", "fall", "enable_window"))
        self.clocks = cell.clocks
        # a clock k quarters after the power clock: its pulse nearest the rise
        # clock's starts at this many ramps from the rise clock's pulse start
        self.shift = {}
        for c in self.clocks:
            p = cell.pins[c]
            k = p.phase if p.role == "clock_in" else 0
            self.shift[c] = (k + 1) % phases() - 1
        self.shift = {c: s - self.shift[self.rise] for c, s in self.shift.items()}
        if self.shift[self.win] != -1:
            raise ValueError(f"{cell.path}: the enable window {self.win} must be the clock a quarter "
                             f"before {self.rise} (fully up through its ramp; docs/trigger.md)")
        # each output: does it pulse in an enabled cycle (1) or a blocked one (0)?
        self.outs = {}
        for p in cell.with_role("trigger_out"):
            fn = p.name if p.rail != "false" else p.pair
            v = cell.evaluate(fn, {self.en: 0})
            self.outs[p.name] = v if p.rail != "false" else 1 - v
        # the rail the constraint rule watches: the one with the function
        (self.fn_rail,) = [p.name for p in cell.with_role("trigger_out") if p.rail != "false"]
        # the enable value that blocks it
        self.en_blocks = 1 - cell.evaluate(self.fn_rail, {self.en: 1})

    def pulses(self, rail, en):
        """Does `rail` pulse in a cycle whose enable is `en`?"""
        return (en == 0) == bool(self.outs[rail])


def _signature(cell) -> str:
    pins = [(p.name, p.role, p.pair, p.rail, p.phase) for p in cell.pins.values()]
    funcs = {o: e.text for o, e in cell.function.items()}
    return json.dumps([pins, funcs, cell.trigger], sort_keys=True)


def _key(cell, subckt, corner):
    return ch._sha(subckt + json.dumps(method(), sort_keys=True) + _signature(cell) + spice.model_lines(corner))


def default_netlist(cell) -> Path:
    """The Magic extraction where it exists, else the schematic netlist."""
    cell = describe.find(cell)
    ext = cell.build / f"{cell.name}.ext.spice"
    if ext.is_file():
        return ext
    sch = cell.build / f"{cell.name}.spice"
    if not sch.is_file():
        raise FileNotFoundError(f"{ext} and {sch} missing: export or extract the cell first")
    return sch


_r6 = ch._r6


# ---------------------------------------------------------------- timing
def clock_pulse(ro, clk, s, r):
    """(rise start, rise end, fall start, fall end) of `clk` for the cycle whose
    rise clock starts to rise at s."""
    a = s + ro.shift[clk] * r
    return (a, a + r, a + 2 * r, a + 3 * r)


def bench_data_transition(p):
    """The delay bench's enable transition at any clock transition p: the
    smallest of the index (a static gate's edge: a slower one draws a
    crowbar through the input stage that no table holds)."""
    return min(ch.indices()["data_trans"])


def delay_timing(ro, p):
    r = ramp(p)
    T = phases() * r
    q = bench_data_transition(p)
    d = ramp(q)
    S0 = 2 * r + d
    S = [S0 + n * T for n in range(len(SCHEDULE))]
    # the enable's change for cycle n: centred in the window clock's low time
    en_mid = [clock_pulse(ro, ro.win, s, r)[0] - r / 2 for s in S]
    return dict(r=r, T=T, q=q, d=d, S=S, en_mid=en_mid, tstop=S[-1] + 3 * r + r / 10)


def _en_points(values, mids, d, vdd):
    """PWL points (ns, V) of the enable: 0 at rest, value n centred at mids[n]."""
    pts, cur = [(0.0, 0.0)], 0
    for v, m in zip(values, mids):
        if v != cur:
            pts += [(m - d / 2, cur * vdd), (m + d / 2, v * vdd)]
            cur = v
    return pts


def _clock_points(ro, clk, starts, r, vdd):
    return ch.ramps([clock_pulse(ro, clk, s, r) for s in starts], vdd)


def _instance(ro, subckt_ports, k, tag, load, vdd, clk_pts, en_pts):
    """One instance with its own sources (each clock, the enable, the supply)
    and `load` on every output rail; returns (deck text, {pin: source},
    {rail: net})."""
    cell = ro.cell
    nets, src, text = {cell.ground: "0"}, {}, ""
    for j, c in enumerate(ro.clocks):
        nets[c], src[c] = f"{tag}c{j}_{k}", f"v{tag}c{j}_{k}"
        text += f"V{tag}C{j}_{k} {nets[c]} 0 {ch.pwl(clk_pts[c])}\n"
    nets[ro.en], src[ro.en] = f"{tag}en{k}", f"v{tag}e{k}"
    text += f"V{tag}E{k} {nets[ro.en]} 0 {ch.pwl(en_pts)}\n" if len(en_pts) > 1 \
        else f"V{tag}E{k} {nets[ro.en]} 0 {en_pts[0][1]}\n"
    if cell.supply:
        nets[cell.supply], src[cell.supply] = f"{tag}s{k}", f"v{tag}s{k}"
        text += f"V{tag}S{k} {nets[cell.supply]} 0 {vdd}\n"
    outs = {}
    for j, o in enumerate(ro.outs):
        nets[o] = outs[o] = f"{tag}q{k}_{j}"
        text += f"C{tag}L{k}_{j} {nets[o]} 0 {load * 1e-12:.6e}\n"
    text += spice.x_line(f"{tag}{k}", cell.name, subckt_ports, nets)
    return text, src, outs


# ---------------------------------------------------------------- delay bench
def delay_deck(ro, subckt, ports, corner, p, loads):
    vdd = spice.CORNERS[corner]["vdd"]
    tm = delay_timing(ro, p)
    r = tm["r"]
    clk_pts = {c: _clock_points(ro, c, tm["S"], r, vdd) for c in ro.clocks}
    en_vals = [1 if x == "b" else 0 for x in SCHEDULE]
    en_pts = _en_points(en_vals, tm["en_mid"], tm["d"], vdd)
    deck = spice.model_lines(corner) + subckt
    vecs, insts = [], []
    for k, c in enumerate(loads):
        text, src, outs = _instance(ro, ports, k, "d", c, vdd, clk_pts, en_pts)
        deck += text
        vecs += [f"i({s})" for s in src.values()]
        vecs += [f"v({n})" for n in outs.values()]
        insts.append(dict(load=c, src=src, outs=outs))
    deck += DELAY_OPTIONS + ch._tran(r, tm["tstop"], max(STEPS_PER_RAMP, math.ceil(r / DELAY_MAX_STEP_NS)))
    return deck, vecs, dict(tm=tm, vdd=vdd, insts=insts, en=en_vals, clk_pts=clk_pts, en_pts=en_pts)


def _down(t, y, level, after, before):
    """First downward crossing of level in (after, before); None if none."""
    x = ch.cross(t, y, level, False, after)
    return x if x is not None and x < before else None


def delay_measure(ro, res, m):
    """{'cycles': {rail: [per load [per cycle {...}]]}, 'energy': [per load
    [per cycle {source pin: pJ}]], 'cap': {pin: [pF]}}."""
    tm, vdd = m["tm"], m["vdd"]
    r, T, S = tm["r"], tm["T"], tm["S"]
    lo_max = config.gate("swing_low_max_fraction")
    t = res["time"] * 1e9
    cyc, energy, cap = {o: [] for o in ro.outs}, [], {p: [] for p in [ro.en] + ro.clocks}
    for inst in m["insts"]:
        for o, net in inst["outs"].items():
            y = res[f"v({net})"]
            rows = []
            for n, s in enumerate(S):
                en = m["en"][n]
                c50 = s + r / 2                          # the rise clock's 50 %
                fall = clock_pulse(ro, ro.fall, s, r)
                f50 = fall[2] + r / 2                    # the fall clock's falling 50 %
                fall_start = s + 2 * r                   # the rise clock starts to fall
                # a rise after the rise clock starts to fall gives no valid
                # level, but its fall is measured all the same (an invalid
                # point's fall entries: docs/trigger.md)
                up_any = ch.cross(t, y, MID * vdd, True, s)
                up = up_any if up_any is not None and up_any <= fall_start else None
                # a rise that starts above 20 % (on the residue of the last
                # pulse) gives no transition
                above = float(np.interp(s, t, y)) >= SLEW_LO * vdd
                t20 = None if above else ch.last_cross(t, y, SLEW_LO * vdd, s, up if up is not None else fall_start)
                dn = _down(t, y, MID * vdd, up_any, s + T) if up_any is not None else None
                d20 = None
                if dn is not None:
                    # an ECRL rail stalls on its residue, which may sit above
                    # 20 %: the fall ends, at the latest, when the cycle's
                    # last clock ramp does (S + 3 r, docs/trigger.md)
                    ramps_end = s + 3 * r
                    if dn < ramps_end:
                        d20 = _down(t, y, SLEW_LO * vdd, dn, ramps_end) or ramps_end
                    else:
                        d20 = _down(t, y, SLEW_LO * vdd, dn, s + T) or s + T
                win = (t >= s) & (t <= fall_start)
                top = float(np.max(y[win])) if win.any() else float(np.interp(s, t, y))
                peak = float(np.max(y[(t >= s) & (t <= s + T)]))
                should = ro.pulses(o, en)
                # a pulse rises through 50 % before the rise clock falls and
                # is back below it before the next cycle starts
                ok = (up is not None and dn is not None) if should else top <= lo_max * vdd
                rows.append(dict(
                    pulse=should, ok=bool(ok), peak=peak / vdd, top=top / vdd,
                    rise=None if up is None else up - c50,
                    rise_trans=None if None in (up, t20) else 2 * (up - t20),
                    fall=None if dn is None else dn - f50,
                    fall_trans=None if None in (dn, d20) else 2 * (d20 - dn),
                    t20=None if t20 is None else t20 - c50, edge=fall_start - c50, fall_ramp=r / 2))
            cyc[o].append(rows)
        # energy per cycle per source, and the inputs' rising ramps
        rows = []
        for n, s in enumerate(S):
            # every source over [S - r, S + 3 r): from the window clock's ramp
            # start, so no clock pulse of the cycle is cut and the enable's
            # change to the next cycle counts in the cycle it leaves
            e = {}
            w0 = clock_pulse(ro, ro.win, s, r)[0]
            for c in ro.clocks:
                v = np.interp(t, [x for x, _ in m["clk_pts"][c]], [y for _, y in m["clk_pts"][c]])
                e[c] = spice.energy(res["time"], v, res[f"i({inst['src'][c]})"], w0 * 1e-9, (w0 + T) * 1e-9) * 1e12
            sup = ro.cell.supply
            if sup:
                e[sup] = spice.energy(res["time"], np.full_like(t, vdd), res[f"i({inst['src'][sup]})"],
                                      w0 * 1e-9, (w0 + T) * 1e-9) * 1e12
            rows.append(e)
            for c in ro.clocks:
                a = clock_pulse(ro, c, s, r)[0]
                cap[c].append(ch.charge(t, res[f"i({inst['src'][c]})"], a, a + r) / vdd * 1e12)
            if m["en"][n] == 1 and (n == 0 or m["en"][n - 1] == 0):
                a = tm["en_mid"][n] - tm["d"] / 2
                cap[ro.en].append(ch.charge(t, res[f"i({inst['src'][ro.en]})"], a, a + tm["d"]) / vdd * 1e12)
        energy.append(rows)
    return dict(cycles=cyc, energy=energy, cap=cap)


def arc_entry(ro, rows, rail):
    """(cell_rise, rise_transition, cell_fall, fall_transition, valid) of one
    rail at one point from its per-cycle rows (docs/trigger.md)."""
    valid = all(x["ok"] for x in rows)
    meas = [rows[n] for n in MEASURED[ro.outs[rail]]]
    if valid:
        vals = []
        for f in ("rise", "rise_trans", "fall", "fall_trans"):
            got = [x[f] for x in meas if x[f] is not None]
            if not got:
                raise RuntimeError(f"{rail}: no {f} in its measured cycles")
            vals.append(max(got))
        return (*vals, True)
    # no valid level: the delay to the rise clock's fall start; the transition
    # of a ramp from the 20 % crossing (the clock's 50 % if none) that would
    # reach 50 % there; the fall where it is measured, else the fall clock's
    # ramp end (by then the rail is down)
    edge = meas[0]["edge"]
    rt = max(2 * (edge - (x["t20"] if x["t20"] is not None and x["t20"] < edge else 0.0)) for x in meas)
    falls = [x["fall"] for x in meas if x["fall"] is not None]
    fts = [x["fall_trans"] for x in meas if x["fall_trans"] is not None]
    return (edge, rt, max(falls) if falls else meas[0]["fall_ramp"],
            max(fts) if fts else 2 * meas[0]["fall_ramp"], False)


# ---------------------------------------------------------- setup/hold bench
KINDS = (("setup", 1), ("setup", 0), ("hold", 1), ("hold", 0))
# (kind, the enable after the change): setup rise_constraint: it rises
# (blocks); setup fall: it falls; hold rise: it rises after a cycle it
# enabled (the cycle's own value 0); hold fall: it falls after a blocked one.


def cons_timing(ro, p, q):
    """Cycle times of the constraint bench (ns): the window clock's low time
    between the cycles is the larger of r and the enable's ramp d."""
    r, d = ramp(p), ramp(q)
    L = max(r, d)
    S0 = 2 * r
    S1 = S0 + 3 * r + L
    w = clock_pulse(ro, ro.win, S1, r)
    return dict(r=r, d=d, S=(S0, S1), win_rise50=w[0] + r / 2, win_fall50=w[2] + r / 2,
                rule=(S1, S1 + 2 * r), tstop=S1 + 2 * r + r / 4)


def bracket(tm):
    """(surely failing, surely passing) offset, the same for setup and hold
    (module docstring)."""
    r, d = tm["r"], tm["d"]
    return -(2.5 * r + d / 2), r / 2 + d / 2


def _cons_clock(ro, clk, tm, vdd):
    """Both cycles' pulses of `clk`."""
    return ch.ramps([clock_pulse(ro, clk, s, tm["r"]) for s in tm["S"]], vdd)


def enable_time(tm, kind, off):
    """The enable's 50 % time (ns) for an offset: setup `off` before the
    window clock's rise 50 %, hold `off` after its fall 50 %."""
    return tm["win_rise50"] - off if kind == "setup" else tm["win_fall50"] + off


def _cons_en(after, t_e, tm, vdd):
    """The enable's PWL points: the old value from the start (cycle 1
    settled on it), the change to `after` centred at t_e. A setup and a
    hold test of one direction are this same bench: setup judges the new
    value, hold the old one (the cycle's own)."""
    d, before = tm["d"], 1 - after
    return [(0.0, before * vdd), (t_e - d / 2, before * vdd), (t_e + d / 2, after * vdd)]


def constraint_deck(ro, subckt, ports, corner, p, q, items):
    """Two cycles; one instance per item (the enable after the change, load, its 50 % time)."""
    vdd = spice.CORNERS[corner]["vdd"]
    tm = cons_timing(ro, p, q)
    clk_pts = {c: _cons_clock(ro, c, tm, vdd) for c in ro.clocks}
    deck = spice.model_lines(corner) + subckt
    vecs, nets = [], []
    for k, (after, load, t_e) in enumerate(items):
        text, _src, outs = _instance(ro, ports, k, "k", load, vdd, clk_pts, _cons_en(after, t_e, tm, vdd))
        deck += text
        vecs.append(f"v({outs[ro.fn_rail]})")
        nets.append(outs[ro.fn_rail])
    deck += OPTIONS + ch._tran(max(tm["r"], tm["d"]), tm["tstop"], CONS_STEPS_PER_RAMP)
    return deck, list(dict.fromkeys(vecs)), dict(tm=tm, vdd=vdd, nets=nets)


def _rule_wave(res, m, k):
    """(times, volts) of item k's watched rail through the rule's window."""
    t = res["time"] * 1e9
    a, b = m["tm"]["rule"]
    win = np.concatenate(([a], t[(t > a) & (t < b)], [b]))
    return win, np.interp(win, t, res[f"v({m['nets'][k]})"])


def margin(ro, cycle_value, wave, ref, vdd):
    """>= 0 passes: an enabling value within hold_low_max_fraction of the
    reference, a blocking one at most swing_low_max_fraction (V)."""
    tw, y = wave
    if cycle_value == ro.en_blocks:
        return config.gate("swing_low_max_fraction") * vdd - float(np.max(y))
    tr, yr = ref
    grid = np.union1d(tw, tr)
    dev = np.abs(np.interp(grid, tw, y) - np.interp(grid, tr, yr))
    return _cfg()["hold_low_max_fraction"] * vdd - float(np.max(dev))


def _tol(x):
    return max(ch.CONS_TOL_ABS_NS, ch.CONS_TOL_REL * abs(x))


class Search:
    """One kind's search for the outer boundary (docs/trigger.md), in
    offsets (larger passes), each point decided by the worst margin over
    the active loads. First both ends (a load failing at the passing end,
    or every load passing at the failing end, leaves the search as broken)
    and the first of SCAN_POINTS equally spaced offsets from the passing
    end toward the failing end; the scan goes on, one offset a round, up to
    the first that fails, which with the passing offset before it brackets
    the boundary (all SCAN_POINTS passing: the failing end does). A load
    that passes at the bracket's failing end passes through it (as the
    bisection assumes) and no longer decides. The bracket then shrinks to
    rovecrl.characterize's tolerance: by bisection, or, where the margins at
    its ends put the secant's root well inside it (a margin that grows with
    the offset, as the setup tests' do), by two points a tolerance apart
    around that root (STRADDLE_ROUNDS at most; a step-like margin, as the
    hold tests' is, never gets there)."""

    def __init__(self, kind, loads, fail_end, pass_end):
        self.kind, self.active, self.broken = kind, list(loads), []
        self.fail_end, self.pass_end = fail_end, pass_end
        self.lo, self.hi = fail_end, pass_end     # failing, passing
        self.g_lo = self.g_hi = None              # their worst margins
        self.stage, self.rounds, self.scanned, self.straddles = "scan", 0, 0, 0

    def done(self):
        return self.stage == "done"

    def scan_point(self, k):
        return self.pass_end - (self.pass_end - self.fail_end) * k / (SCAN_POINTS + 1)

    def points(self):
        if self.stage == "scan":
            nxt = [self.scan_point(k) for k in range(self.scanned + 1, min(self.scanned + SCAN_STEP, SCAN_POINTS) + 1)]
            return [self.pass_end, self.fail_end] + nxt if self.rounds == 0 else nxt
        w = self.hi - self.lo
        root = self.lo - w * self.g_lo / (self.g_hi - self.g_lo)
        trusted = self.straddles > 0 or self.lo + w / 10 <= root <= self.hi - w / 10
        if self.straddles < STRADDLE_ROUNDS and trusted:
            self.straddles += 1
            half = 0.45 * _tol(self.hi)
            pts = [x for x in (root - half, root + half) if self.lo < x < self.hi]
            if pts:
                return pts
        self.straddles = STRADDLE_ROUNDS
        return [(self.lo + self.hi) / 2]

    def _bracketed(self, margins):
        """Only the loads that fail at the bracket's failing end decide."""
        self.active = [c for c in self.active if margins[c] < 0]
        self.stage = "shrink"

    def update(self, margins):
        """margins: {offset: {load: margin}} at this round's points."""
        self.rounds += 1
        if self.rounds > ch.CONS_MAX_ROUNDS:
            raise RuntimeError(f"{self.kind}: no convergence in {ch.CONS_MAX_ROUNDS} rounds "
                               f"([{self.lo:.6g}, {self.hi:.6g}] ns)")
        if self.stage == "scan":
            if self.rounds == 1:
                self.broken = [c for c in self.active if margins[self.pass_end][c] < 0]
                self.active = [c for c in self.active if c not in self.broken]
                if self.active and min(margins[self.fail_end][c] for c in self.active) >= 0:
                    self.broken, self.active = self.broken + self.active, []
                if not self.active:
                    self.stage = "done"
                    return
                self.g_hi = min(margins[self.pass_end][c] for c in self.active)
                self.at_fail = margins[self.fail_end]
            for k in range(self.scanned + 1, min(self.scanned + SCAN_STEP, SCAN_POINTS) + 1):
                self.scanned = k
                x = self.scan_point(k)
                g = min(margins[x][c] for c in self.active)
                if g < 0:            # the first that fails: a later one of the round is not looked at
                    self.lo, self.g_lo = x, g
                    self._bracketed(margins[x])
                    break
                self.hi, self.g_hi = x, g
                if k == SCAN_POINTS:
                    self.g_lo = min(self.at_fail[c] for c in self.active)
                    self._bracketed(self.at_fail)
        else:
            worst = {x: min(g[c] for c in self.active) for x, g in margins.items()}
            fails = [x for x, g in worst.items() if g < 0]
            if fails:
                self.lo = max(fails)
                self.g_lo = worst[self.lo]
                self.active = [c for c in self.active if margins[self.lo][c] < 0]
            above = [x for x, g in worst.items() if g >= 0 and x > self.lo]
            if above and min(above) < self.hi:
                self.hi = min(above)
                self.g_hi = worst[self.hi]
        if self.stage == "shrink" and self.hi - self.lo <= _tol(self.hi):
            self.stage = "done"


def _judged(kind):
    """The enable value the pass rule judges: the new value for setup, the
    cycle's own (the old) for hold."""
    what, after = kind
    return after if what == "setup" else 1 - after


def constraint_search(ro, subckt, ports, corner, p, q, loads, run_dir, counter):
    """({(kind, after): entry ns}, {kind: [(offset, load, margin)]}, {kind:
    [loads at which the cell does not work]}) at one (clock, data)
    transition pair. A setup and a hold test of one direction of the
    enable are the same bench (the enable's 50 % time tells them apart):
    a round runs one small deck per direction with every open kind's
    points of that direction at each load, and the reference of the
    direction's enabling kind (its passing end) where that kind is open.
    Small decks: every instance's enable edge sets time points for the
    whole deck (a deck of 40 instances costs 2.5 x 40 of one); the loads
    share their edges."""
    tm = cons_timing(ro, p, q)
    lo, hi = bracket(tm)
    searches = [Search(kd, loads, lo, hi) for kd in KINDS]
    history = {kd: [] for kd in KINDS}
    rnd = 0
    while True:
        open_ = [s for s in searches if not s.done()]
        if not open_:
            break
        decks = {}          # direction -> {(load, 50 % time): item}
        where = []          # (search, offset, load, deck key, item)

        def item(after, c, t_e):
            its = decks.setdefault(after, {})
            return after, its.setdefault((c, round(t_e, 9)), len(its))
        for s in open_:
            for x in s.points():
                for c in s.active:
                    where.append((s, x, c, *item(s.kind[1], c, enable_time(tm, s.kind[0], x))))
        refs = {(s.kind, c): item(s.kind[1], c, enable_time(tm, s.kind[0], hi))
                for s in open_ for c in s.active if _judged(s.kind) != ro.en_blocks}
        waves, vdd = {}, None
        for after, its in decks.items():
            deck, vecs, m = constraint_deck(ro, subckt, ports, corner, p, q,
                                            [(after, c, t_e) for c, t_e in its])
            res = counter.run(corner, deck, run_dir / f"r{rnd}_{'rise' if after else 'fall'}", "cons", vecs)
            waves[after] = [_rule_wave(res, m, k) for k in range(len(its))]
            vdd = m["vdd"]
        got = {id(s): {} for s in open_}
        for s, x, c, key, k in where:
            ref = refs.get((s.kind, c))
            g = margin(ro, _judged(s.kind), waves[key][k], None if ref is None else waves[ref[0]][ref[1]], vdd)
            got[id(s)].setdefault(x, {})[c] = g
            history[s.kind].append((_r6(x), c, _r6(g)))
        for s in open_:
            s.update(got[id(s)])
        rnd += 1
    out = {s.kind: s.hi + max(ch.CONS_GUARD_ABS_NS, ch.CONS_GUARD_REL * abs(s.hi)) for s in searches}
    broken = {s.kind: s.broken for s in searches}
    return out, history, broken


# ---------------------------------------------------------------- leakage
def leakage_states(ro):
    """[(when, {clock: 0/1}, enable 0/1, {rail: 0/1 held})]: the four quarters
    of a cycle (both clocks up; the rise clock up and the other down; both
    down; the reverse), each with the enable at 0 and at the supply. An
    output holds its pulse where the rise and fall clocks are both up."""
    rise, other = ro.rise, [c for c in ro.clocks if c != ro.rise]
    out = []
    for a, b in ((1, 1), (1, 0), (0, 0), (0, 1)):
        park = {rise: a, **{c: b for c in other}}
        for en in (0, 1):
            lits = [c if park[c] else f"!{c}" for c in ro.clocks] + [ro.en if en else f"!{ro.en}"]
            live = park[ro.rise] and park[ro.fall]
            held = {o: int(live and ro.pulses(o, en)) for o in ro.outs}
            out.append(("&".join(lits), park, en, held))
    return out


def leakage_run(ro, subckt, ports, corner, run_dir, counter):
    """[(when, nW)] from one deck (module docstring)."""
    vdd = spice.CORNERS[corner]["vdd"]
    cell = ro.cell
    deck = spice.model_lines(corner) + subckt
    vecs, runs, nodeset = [], [], []
    for k, (when, park, en, held) in enumerate(leakage_states(ro)):
        nets, srcs = {cell.ground: "0"}, []
        for j, c in enumerate(ro.clocks):
            nets[c] = f"l{k}c{j}"
            deck += f"VL{k}C{j} l{k}c{j} 0 {vdd * park[c]}\n"
            srcs.append((f"vl{k}c{j}", vdd * park[c]))
        nets[ro.en] = f"l{k}en"
        deck += f"VL{k}E l{k}en 0 {vdd * en}\n"
        srcs.append((f"vl{k}e", vdd * en))
        if cell.supply:
            nets[cell.supply] = f"l{k}s"
            deck += f"VL{k}S l{k}s 0 {vdd}\n"
            srcs.append((f"vl{k}s", vdd))
        for j, o in enumerate(ro.outs):
            nets[o] = f"l{k}q{j}"
            nodeset.append(f"v(l{k}q{j})={vdd * held[o] * (1 if park[ro.rise] else 0)}")
        deck += spice.x_line(f"L{k}", cell.name, ports, nets)
        vecs += [f"i({s})" for s, _ in srcs]
        runs.append((when, srcs))
    deck += ".nodeset " + " ".join(nodeset) + "\n"
    deck += OPTIONS + ".tran 1e-10 1e-9\n"
    res = counter.run(corner, deck, run_dir, "leak", vecs)
    return [(when, sum(-v * float(res[f"i({s})"][-1]) for s, v in srcs) * 1e9) for when, srcs in runs]


# ---------------------------------------------------------------- the driver
def cache_path(cell, corner) -> Path:
    return ch.cache_path(cell, corner)


def characterize_all(cell, corners=None, netlist=None, force=False, run_root=None, workers=WORKERS):
    """{corner: characterization dict} of a trigger generator, the corners'
    benches sharing `workers` ngspice runs; cached per corner."""
    cell = describe.find(cell)
    ro = Roles(cell)
    corners = list(corners or spice.CORNERS)
    netlist = Path(netlist or default_netlist(cell))
    subckt, ports = ch.netlist_subckt(netlist, cell)
    out, todo = {}, []
    # the keys of the code that runs (read before the benches: an edit
    # meanwhile must not label these results)
    keys = {corner: _key(cell, subckt, corner) for corner in corners}
    for corner in corners:
        cache = cache_path(cell, corner)
        if not force and cache.is_file():
            data = json.loads(cache.read_text())
            if data.get("key") == keys[corner]:
                log(f"{cell.name} {corner}: cached ({cache})")
                out[corner] = data
                continue
        todo.append(corner)
    if not todo:
        return out
    idx = ch.indices()
    root = Path(run_root or cell.build / "char" / "runs")
    counter = ch.Counter()
    start = time.time()
    for corner in todo:
        if (root / corner).exists():
            shutil.rmtree(root / corner)   # one run folder per run: no stale results
        c = spice.CORNERS[corner]
        log(f"{cell.name} {corner}: netlist {netlist}, vdd {c['vdd']} V, {c['temp']} C")
    cons_loads = sorted({idx["load"][0], idx["load"][-1]})

    def delay_job(corner, i):
        deck, vecs, m = delay_deck(ro, subckt, ports, corner, idx["pclk_trans"][i], idx["load"])
        res = counter.run(corner, deck, root / corner / f"delay_p{i}", "delay", vecs)
        return delay_measure(ro, res, m)

    def cons_job(corner, i, j):
        p, q = idx["cons_pclk_trans"][j], idx["data_trans"][i]
        return constraint_search(ro, subckt, ports, corner, p, q, cons_loads,
                                 root / corner / f"cons_d{i}_p{j}", counter)

    with ThreadPoolExecutor(workers) as ex:
        fl = {corner: ex.submit(leakage_run, ro, subckt, ports, corner, root / corner / "leak", counter)
              for corner in todo}
        fd = {(corner, i): ex.submit(delay_job, corner, i) for corner in todo
              for i in range(len(idx["pclk_trans"]))}
        fc = {(corner, i, j): ex.submit(cons_job, corner, i, j) for corner in todo
              for j in range(len(idx["cons_pclk_trans"])) for i in range(len(idx["data_trans"]))}
        leak = {corner: f.result() for corner, f in fl.items()}
        dres = {k: f.result() for k, f in fd.items()}
        cres = {k: f.result() for k, f in fc.items()}
    runtime = round(time.time() - start, 1)

    for corner in todo:
        data = _assemble(ro, corner, idx, leak[corner], [dres[(corner, i)] for i in range(len(idx["pclk_trans"]))],
                         {(i, j): cres[(corner, i, j)] for i in range(len(idx["data_trans"]))
                          for j in range(len(idx["cons_pclk_trans"]))}, cons_loads)
        data.update(key=keys[corner], simulations=counter.n.get(corner, 0), runtime_s=runtime,
                    netlist=str(netlist.relative_to(kit.ROOT) if netlist.is_relative_to(kit.ROOT) else netlist))
        text = json.dumps(data, indent=1, sort_keys=True) + "\n"
        write_atomic(cache_path(cell, corner), text)
        out[corner] = json.loads(text)     # what a cached call returns, to the type
        log(f"{cell.name} {corner}: {data['simulations']} simulations -> {cache_path(cell, corner)}")
    log(f"{cell.name} {', '.join(todo)}: done in {runtime} s")
    return out


def _assemble(ro, corner, idx, leak, D, C, cons_loads):
    """The characterization dict of one corner from the benches' results."""
    cell = ro.cell
    c = spice.CORNERS[corner]
    P, L = len(idx["pclk_trans"]), len(idx["load"])
    rails = list(ro.outs)
    # leakage: each quarter of a cycle alike, the enable either way
    p_avg_nw = sum(p for _, p in leak) / len(leak)
    periods = [phases() * ramp(p) for p in idx["pclk_trans"]]
    e_leak = [p_avg_nw * T * 1e-6 for T in periods]           # nW ns -> pJ
    ent = {x: [[arc_entry(ro, D[i]["cycles"][x][li], x) for li in range(L)] for i in range(P)] for x in rails}
    arcs = {x: {f: [[_r6(ent[x][i][li][k]) for li in range(L)] for i in range(P)]
                for k, f in enumerate(("cell_rise", "rise_transition", "cell_fall", "fall_transition"))}
            for x in rails}
    valid = {x: [[ent[x][i][li][4] for li in range(L)] for i in range(P)] for x in rails}
    # per cycle: the net energy of every source of the cell (the enable's is its driver's)
    e_cycle = [[[sum(e.values()) for e in D[i]["energy"][li]] for li in range(L)] for i in range(P)]
    clock_in = [_r6(e_cycle[i][0][CLOCK_IN_CYCLE] - e_leak[i]) for i in range(P)]
    energy = {x: [[_r6(sum(e_cycle[i][li][n] for n in MEASURED[ro.outs[x]]) / 2 - clock_in[i] - e_leak[i])
                   for li in range(L)] for i in range(P)] for x in rails}
    peak = {x: [[_r6(min(D[i]["cycles"][x][li][n]["peak"] for n in MEASURED[ro.outs[x]]))
                 for li in range(L)] for i in range(P)] for x in rails}
    caps = {pin: _r6(max(q for d in D for q in d["cap"][pin])) for pin in [ro.en] + ro.clocks}

    def ctable(kd):
        return [[_r6(C[(i, j)][0][kd]) for j in range(len(idx["cons_pclk_trans"]))]
                for i in range(len(idx["data_trans"]))]
    setup = {ro.en: dict(rise=ctable(("setup", 1)), fall=ctable(("setup", 0)))}
    hold = {ro.en: dict(rise=ctable(("hold", 1)), fall=ctable(("hold", 0)))}

    def vtable(kd):   # a point where a load of the bench does not work: its entry is the passing end
        return [[not C[(i, j)][2][kd] for j in range(len(idx["cons_pclk_trans"]))]
                for i in range(len(idx["data_trans"]))]
    constraint_valid = {ro.en: {k: dict(rise=vtable((k, 1)), fall=vtable((k, 0))) for k in ("setup", "hold")}}
    by_cycle = {x: [[[{k: (_r6(v) if isinstance(v, float) else v) for k, v in row.items()}
                      for row in D[i]["cycles"][x][li]] for li in range(L)] for i in range(P)] for x in rails}
    e_by_cycle = [[[{k: _r6(v) for k, v in e.items()} for e in D[i]["energy"][li]] for li in range(L)]
                  for i in range(P)]
    searches = {f"{i},{j}": {f"{k}_{'rise' if a else 'fall'}": dict(points=h, broken=C[(i, j)][2][(k, a)])
                             for (k, a), h in C[(i, j)][1].items()} for (i, j) in C}
    bench = dict(schedule=SCHEDULE, measured_cycles={x: list(MEASURED[ro.outs[x]]) for x in rails},
                 clock_in_cycle=CLOCK_IN_CYCLE, data_transition={str(p): bench_data_transition(p)
                                                                  for p in idx["pclk_trans"]},
                 constraint_loads=cons_loads, rise=ro.rise, fall=ro.fall, enable_window=ro.win)
    return dict(cell=cell.name, kind=cell.kind, corner=corner, vdd=c["vdd"], temp=c["temp"], index=idx,
                bench=bench, arcs=arcs, valid=valid, peak=peak, energy_pj=energy, clock_in_energy_pj=clock_in,
                cap_pf=caps, setup=setup, hold=hold, constraint_valid=constraint_valid,
                leakage_nw=[dict(when=w, value=_r6(p)) for w, p in leak], cell_leakage_nw=_r6(p_avg_nw),
                leakage_energy_pj=[_r6(e) for e in e_leak], by_cycle=by_cycle, energy_by_cycle=e_by_cycle,
                searches=searches)


def characterize(cell, corner, netlist=None, force=False):
    return characterize_all(cell, [corner], netlist, force)[corner]


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m rovecrl.chartrig")
    ap.add_argument("cell", help="a library cell name or a cell folder")
    ap.add_argument("--netlist")
    ap.add_argument("--corner", nargs="+", default=list(spice.CORNERS))
    ap.add_argument("--force", action="store_true")
    ap.add_argument("--bench", action="store_true", help="print the number of simulations and the time")
    a = ap.parse_args(argv)
    start = time.time()
    res = characterize_all(a.cell, a.corner, a.netlist, a.force)
    if a.bench:
        n = sum(d["simulations"] for d in res.values())
        print(f"bench-char: {describe.find(a.cell).name}, corners {' '.join(a.corner)}: {n} simulations "
              f"in {time.time() - start:.1f} s on {WORKERS} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
