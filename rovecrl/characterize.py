"""Characterize a combinational ECRL cell with ngspice (through rovecrl.spice).

    python -m rovecrl.characterize CELL|FOLDER [--netlist N] [--corner tt ss] [--force]

What every figure means is docs/liberty.md (the contract the independent
re-simulation, rovecrl.resim, holds the Liberty to); this docstring says how
the benches get there. Everything about the cell (pins, rails, power clock,
ground, function) comes from its description (rovecrl.describe), so the
benches work for any number of input and output pairs. Table indices and the
pass rule's fractions: library.toml [liberty]; the swing gate: [gates].
Results are cached per corner in <cell build>/char/<corner>.json, keyed by
a hash of the netlist text, the method, the description and the model lines.
Liberty units: ns, pF, pJ, nW.

Delay bench (one deck per clock transition p, ramp r = p / 0.6): per output
pair, per load of the index and per schedule (a a b a, b b a b) one instance
with its own power-clock and data sources. The clock is the four-phase
trapezoid (ramp, hold, ramp, wait = r); a data rail carrying 1 is the clock
shifted a quarter earlier. An output rail X is measured in cycles 1 (from
rest), 2 (repeated) and 4 (alternating) of the schedule that starts with its
own value: delay (clock 50 % -> X 50 %), 20-80 % transition (none for a
rise that starts on a residue, docs/liberty.md) and the swing gate at
mid-hold. The Liberty entry is the maximum over the three histories; where
any history misses the swing gate, the contract's bound for a point where
the cell does not work (delay to the clock's fall start). Each input's
capacitance: the largest charge over any of its rising ramps in any
instance, / peak.

Energy bench (after the delay bench; one deck per clock transition): the
delay bench again, but the measured output pair drives, wherever the load
exceeds the cell's input capacitance, a receiving stage of the cell on the
next phase plus the rest of the load as a capacitor: an ECRL output always
feeds ECRL inputs, and a real input costs its driver more than a capacitor
of its capacitance (at 10 MHz tt the buffer with 2 fF and a receiver: 2.60
fJ a cycle, with 3.28 fF of capacitor: 2.18). The Liberty's energy: the
net energy of the driver's power-clock source over a period, activity
weighted over the histories, less the leakage energy of the period.

Constraint bench (one search per constraint clock transition x data
transition, both corners and all searches sharing the workers): two cycles,
clock ramp r with a hold phase of r and a wait of r (3 d - 2 r where the
data ramps need more), data ramp d = q / 0.6. Variants: each
tested rail R (four kinds per input pair: R = P or P', setup or hold, see
docs/liberty.md), each cycle-1 history (rest, repeated, alternating) and two
loads (the index's smallest, and the largest that passes the swing gate at
that clock transition in the delay bench). The pass rule on every output pair
the tested pair decides, in cycle 2:

    the low rail <= hold_low_max_fraction x peak through the whole hold phase,
    the high rail >= hold_high_min_fraction x peak from mid-hold to its end;

the margin is the smaller of the two slacks (V), continuous in the offset.
Per kind, the offset (setup: rise 50 % before clock 50 %; hold: fall 50 %
after clock 50 %) is searched on the worst margin over the kind's variants:
the bracket starts where data surely fail (setup: the rail starts rising at
mid-hold; hold: it is gone just after the clock starts) and surely pass (setup:
fully up a clock ramp before the clock starts; hold: it stays until the
clock falls). Each round one deck holds every open kind's variants at the
kind's next point: the middle of the bracket until it is 1/16 of the start
(the margin saturates away from the boundary), then the Illinois (regula
falsi) point, the middle again after a step that did not halve it. A
variant that passes where the worst margin fails can never be the bound and
leaves the search. The search stops when the bracket is within
CONS_TOL_ABS_NS or CONS_TOL_REL of the passing end (at most CONS_MAX_ROUNDS
rounds); the entry is the passing end plus a guard (CONS_GUARD_*): data
that arrive at the setup time or leave at the hold time pass the rule, in
this bench and in a finer one.

Leakage: one deck, a flat DC run per state (leakage_states); power = sum
over the pins' sources of the power they deliver.
"""
import argparse
import ast
import hashlib
import itertools
import json
import re
import shutil
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import config, describe, kit, spice
from .files import subckt_ports, write_atomic

SLEW_LO, SLEW_HI = 0.2, 0.8          # the Liberty's slew thresholds (rise and fall)
HISTORIES = ("rest", "repeated", "alternating")
SCHEDULES = ("aaba", "bbab")         # per output pair; X is measured in cycles 1, 2, 4
HISTORY_CYCLE = {"rest": 0, "repeated": 1, "alternating": 3}
RESIDUE_FRACTION = 0.5               # of the 20 % level: a rise from above it has no transition
STEPS_PER_RAMP = 100                 # delay bench: max time step = ramp / 100
CONS_STEPS_PER_RAMP = 25             # pass/fail benches: the slower ramp / 25 (PWL corners
                                     # keep points through the tested ramp and hold)
CONS_TOL_ABS_NS = 0.0005             # search stops within 0.5 ps ...
CONS_TOL_REL = 0.005                 # ... or 0.5 % of the entry
# The pass/fail decks' time-step control: the low rail snaps to its final
# level at the end of the clock's ramp; ngspice's default trtol = 7 misplaces
# that by up to 2 % of a setup time (ss, 15 ns ramps: -5.756 against -5.716 ns
# with 400 steps a ramp); trtol = 1 and reltol = 1e-4 bring it to 0.3 %.
CONS_OPTIONS = ".options trtol=1 reltol=1e-4\n"
# The entry is the search's passing end plus a guard toward passing: a bench
# with finer steps (rovecrl.resim, 100 a ramp) finds the boundary up to
# 0.3 % or 0.2 ps later, and data at the entry must still pass there.
CONS_GUARD_ABS_NS = 0.001
CONS_GUARD_REL = 0.01
CONS_MAX_ROUNDS = 30                 # a limit by count: the searches take 8 to 15
WORKERS = spice.cores()              # ngspice runs at a time: one a core


def _cfg():
    return config.raw()["liberty"]


def indices():
    """The table indices (Liberty units) from library.toml [liberty]."""
    c = _cfg()
    return dict(pclk_trans=[float(x) for x in c["pclk_transition_ns"]],
                load=[x / 1000.0 for x in c["load_ff"]],
                data_trans=[float(x) for x in c["data_transition_ns"]],
                cons_pclk_trans=[float(x) for x in c["constraint_pclk_transition_ns"]])


def method():
    """Everything of the method that changes a figure (part of the cache key)."""
    return dict(index=indices(), low=_cfg()["hold_low_max_fraction"], high=_cfg()["hold_high_min_fraction"],
                activity=_cfg()["energy_activity"], swing_hi=config.gate("swing_high_min_fraction"),
                swing_lo=config.gate("swing_low_max_fraction"), steps=STEPS_PER_RAMP,
                cons_steps=CONS_STEPS_PER_RAMP, tol=[CONS_TOL_ABS_NS, CONS_TOL_REL], opts=CONS_OPTIONS,
                guard=[CONS_GUARD_ABS_NS, CONS_GUARD_REL],
                # any change of the benches' code is a new method
                code=_code_sha())


def _code_sha():
    """Hash of this module's code without its comments and docstrings."""
    tree = ast.parse(Path(__file__).read_text())
    for node in ast.walk(tree):
        body = getattr(node, "body", None)
        if isinstance(body, list) and body and isinstance(body[0], ast.Expr) \
                and isinstance(body[0].value, ast.Constant) and isinstance(body[0].value.value, str):
            node.body = body[1:] or [ast.Pass()]
    return _sha(ast.dump(tree))


def log(msg):
    print(f"characterize: {msg}", flush=True)


def _t(x_ns: float) -> str:
    return f"{x_ns * 1e-9:.9e}"


def pwl(points) -> str:
    """PWL from (t ns, v) points."""
    return spice.pwl([(t * 1e-9, v) for t, v in points])


def ramps(pulses, vdd):
    """Pulses [(rise start, rise end, fall start, fall end)] ns -> PWL points
    from t = 0 (a pulse may rise where the previous one ended)."""
    pts = [(0.0, 0.0)]
    for a, b, c, d in pulses:
        if a < pts[-1][0] - 1e-9:
            raise ValueError(f"pulse at {a} ns starts before the previous one ends")
        if a > pts[-1][0] + 1e-9:
            pts.append((a, 0.0))          # else it rises where the last one ended
        pts += [(b, vdd), (c, vdd), (d, 0.0)]
    return pts


def _source(name, net, pulses, vdd):
    """A rail's ideal source; a rail without pulses sits at 0 V."""
    if not pulses:
        return f"{name} {net} 0 0\n"
    return f"{name} {net} 0 {pwl(ramps(pulses, vdd))}\n"


# ------------------------------------------------------- the description
def netlist_subckt(netlist: Path, cell):
    """(netlist text without control lines and .end, port names in order) of
    the cell's subckt; every pin of the description must be a port."""
    cell = describe.find(cell)
    ports = subckt_ports(netlist, cell.name)
    lines = []
    for line in re.sub(r"\n\+", " ", Path(netlist).read_text()).splitlines():
        tok = line.split()
        if tok and tok[0].lower() == ".end":
            break
        if not (tok and tok[0].lower() in (".include", ".lib", ".option", ".options")):
            lines.append(line)
    have = {q.lower() for q in ports}
    missing = [p for p in cell.pins if p.lower() not in have]
    if missing:
        raise ValueError(f"{netlist}: .subckt {cell.name} lacks ports {missing} of {cell.path}")
    return "\n".join(lines) + "\n", ports


def _assignments(names):
    """Every {name: 0/1} in binary order (the first name most significant)."""
    return [dict(zip(names, bits)) for bits in itertools.product((0, 1), repeat=len(names))]


def delay_vectors(cell, out_true):
    """(a, b) input vectors {input true rail: 0/1}: f(a) = 1, f(b) = 0, as far
    apart as the function allows (the first such pair in binary order)."""
    names = [t for t, _ in cell.inputs]
    vecs = _assignments(names)
    ones = [v for v in vecs if cell.evaluate(out_true, v) == 1]
    zeros = [v for v in vecs if cell.evaluate(out_true, v) == 0]
    if not ones or not zeros:
        raise ValueError(f"{cell.path}: the function of {out_true} is constant: nothing to time")
    best = None
    for a in ones:
        for b in zeros:
            dist = sum(a[n] != b[n] for n in names)
            if best is None or dist > best[0]:
                best = (dist, a, b)
    return best[1], best[2]


def sensitising(cell, in_true):
    """(assignment of the other inputs, [decided output true rails]): the first
    assignment in binary order under which `in_true` decides an output."""
    others = [t for t, _ in cell.inputs if t != in_true]
    for s in _assignments(others):
        decided = [o for o, _ in cell.outputs
                   if cell.evaluate(o, {**s, in_true: 1}) != cell.evaluate(o, {**s, in_true: 0})]
        if decided:
            return s, decided
    raise ValueError(f"{cell.path}: no output depends on input {in_true}: no setup/hold to measure")


def cross(t, y, level, rising=True, after=0.0):
    """First time (ns) after `after` where y crosses level; None if never."""
    s = (y - level) if rising else (level - y)
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0) & (t[1:] > after))[0]
    if len(idx) == 0:
        return None
    i = idx[0]
    return float(t[i] + (t[i + 1] - t[i]) * (0 - s[i]) / (s[i + 1] - s[i]))


def last_cross(t, y, level, t0, t1):
    """Last upward crossing (ns) of level in [t0, t1]; None if none."""
    s = y - level
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0) & (t[1:] > t0) & (t[:-1] < t1))[0]
    if len(idx) == 0:
        return None
    i = idx[-1]
    return float(t[i] + (t[i + 1] - t[i]) * (0 - s[i]) / (s[i + 1] - s[i]))


def charge(t, i, t0, t1):
    """Charge (C) a source delivers over [t0, t1] ns (ngspice i(V) sign)."""
    m = (t >= t0) & (t <= t1)
    tt, ii = t[m] * 1e-9, i[m]
    return -float(np.sum((ii[1:] + ii[:-1]) / 2 * np.diff(tt)))


def _tran(step_base, tstop, steps):
    return f".tran {_t(step_base / 1000)} {_t(tstop)} 0 {_t(step_base / steps)}\n"


def _header(corner, subckt, cell):
    """Models, the cell, and the DC supply if the cell has a supply pin."""
    text = spice.model_lines(corner) + subckt
    if cell.supply:
        text += f"VSUPPLY vsupply 0 {spice.CORNERS[corner]['vdd']}\n"
    return text


def _fixed_nets(cell):
    """Nets every instance shares: the ground on 0, the supply on its source."""
    nets = {cell.ground: "0"}
    if cell.supply:
        nets[cell.supply] = "vsupply"
    return nets


class Counter:
    """ngspice runs per corner (make bench-char prints them)."""

    def __init__(self):
        self.n, self.lock = {}, threading.Lock()

    def run(self, corner, deck, run_dir, name, vecs):
        with self.lock:
            self.n[corner] = self.n.get(corner, 0) + 1
        return spice.run(deck, run_dir, name, vecs)


# ---------------------------------------------------------------- delay bench
def delay_deck(cell, subckt, ports, corner, ptrans, loads, receiver_pf=None):
    """Four four-phase cycles per schedule, output pair and load; every
    instance with its own sources (module docstring). With receiver_pf (the
    energy bench): the measured output pair drives, where the load exceeds
    receiver_pf, a receiving stage of the cell on the next phase (its first
    input pair; its other pairs at a sensitising assignment; the smallest
    load on its outputs) plus the rest of the load as a capacitor."""
    vdd = spice.CORNERS[corner]["vdd"]
    r = ptrans / (SLEW_HI - SLEW_LO)
    T = 4 * r
    t0 = 2 * r                           # the first data ramp starts at r
    S = [t0 + n * T for n in range(4)]   # clock ramp starts
    clk = [(s, s + r, s + 2 * r, s + 3 * r) for s in S]
    din = [(s - r, s, s + r, s + 2 * r) for s in S]   # the previous phase
    names = [t for t, _ in cell.inputs]
    deck = _header(corner, subckt, cell)
    vecs, insts = [], []
    k = 0
    for o, (ot, of) in enumerate(cell.outputs):
        a, b = delay_vectors(cell, ot)
        for sname in SCHEDULES:
            sched = [a if ch == "a" else b for ch in sname]
            for c in loads:
                nets = _fixed_nets(cell)
                nets[cell.power_clock] = f"pc{k}"
                deck += f"VP{k} pc{k} 0 {pwl(ramps(clk, vdd))}\n"
                vecs += [f"v(pc{k})", f"i(vp{k})"]
                src = {}
                for j, (t, f) in enumerate(cell.inputs):
                    for rail, val in ((t, 1), (f, 0)):
                        tag = f"{k}_{j}{'t' if val else 'f'}"
                        nets[rail], src[rail] = f"d{tag}", f"vd{tag}"
                        pulses = [din[n] for n in range(4) if sched[n][t] == val]
                        deck += _source(src[rail], f"d{tag}", pulses, vdd)
                        vecs.append(f"i({src[rail]})")
                recv = receiver_pf is not None and c > receiver_pf
                for j, (pt, pf) in enumerate(cell.outputs):
                    cj = c - receiver_pf if recv and j == o else c
                    for rail, tag in ((pt, "t"), (pf, "f")):
                        nets[rail] = f"q{k}_{j}{tag}"
                        vecs.append(f"v({nets[rail]})")
                        deck += f"CL{k}_{j}{tag} {nets[rail]} 0 {cj * 1e-12:.6e}\n"
                deck += spice.x_line(k, cell.name, ports, nets)
                if recv:
                    deck += _receiver(cell, ports, k, nets[ot], nets[of], clk, r, loads[0], vdd)
                insts.append(dict(k=k, out=(ot, of), first=sname[0], load=c, nets=nets, src=src,
                                  sched=sched))
                k += 1
    deck += _tran(r, S[-1] + T + r / 10, STEPS_PER_RAMP)
    return deck, vecs, dict(r=r, T=T, S=S, din=din, vdd=vdd, insts=insts, nout=len(cell.outputs),
                            loads=loads)


def _receiver(cell, ports, k, true_net, false_net, clk, r, load, vdd):
    """A stage of the cell on the phase after `clk`, its first input pair on
    (true_net, false_net), its other pairs held sensitising by pulses of
    `clk` (its previous phase), `load` on its outputs."""
    s, _ = sensitising(cell, cell.inputs[0][0])
    nets = _fixed_nets(cell)
    nets[cell.power_clock] = f"pr{k}"
    text = f"VR{k} pr{k} 0 {pwl(ramps([(a + r, b + r, c + r, d + r) for a, b, c, d in clk], vdd))}\n"
    nets[cell.inputs[0][0]], nets[cell.inputs[0][1]] = true_net, false_net
    for j, (pt, pf) in enumerate(cell.inputs[1:], 1):
        hi, lo = (pt, pf) if s[pt] else (pf, pt)
        nets[hi], nets[lo] = f"rs{k}_{j}", "0"
        text += _source(f"VRS{k}_{j}", f"rs{k}_{j}", clk, vdd)
    for j, (pt, pf) in enumerate(cell.outputs):
        for rail, tag in ((pt, "t"), (pf, "f")):
            nets[rail] = f"rq{k}_{j}{tag}"
            text += f"CR{k}_{j}{tag} rq{k}_{j}{tag} 0 {load * 1e-12:.6e}\n"
    return text + spice.x_line(f"R{k}", cell.name, ports, nets)


def delay_measure(res, m, cell):
    """{'rails': {rail: {history: [per load {delay, trans, valid, high, low,
    energy_pj}]}}, 'cap': {pin: [charges / peak, pF]}}."""
    vdd, r, T, S = m["vdd"], m["r"], m["T"], m["S"]
    hi_min, lo_max = config.gate("swing_high_min_fraction"), config.gate("swing_low_max_fraction")
    t = res["time"] * 1e9
    rails, cap = {}, {}
    for inst in m["insts"]:
        k, nets = inst["k"], inst["nets"]
        pc, ipc = res[f"v(pc{k})"], res[f"i(vp{k})"]
        ot, of = inst["out"]
        X, Xc = (ot, of) if inst["first"] == "a" else (of, ot)
        vx, vc = res[f"v({nets[X]})"], res[f"v({nets[Xc]})"]
        li = m["loads"].index(inst["load"])
        for h, n in HISTORY_CYCLE.items():
            s = S[n]
            tp = s + r / 2                       # the clock's 50 % (ideal ramp)
            fall_start = s + 2 * r
            mid = s + 1.5 * r
            t50 = cross(t, vx, 0.5 * vdd, True, s - r / 2)
            t80 = cross(t, vx, SLEW_HI * vdd, True, s - r / 2)
            # the last rise through 20 % before 80 %
            t20 = last_cross(t, vx, SLEW_LO * vdd, s - r, t80 if t80 is not None else fall_start)
            # a rise that starts on the residue of the previous high (above
            # RESIDUE_FRACTION x 20 % when the clock starts) is no 20-80 % edge
            from_low = float(np.interp(s, t, vx)) <= RESIDUE_FRACTION * SLEW_LO * vdd
            high, low = float(np.interp(mid, t, vx)), float(np.interp(mid, t, vc))
            valid = high >= hi_min * vdd and low <= lo_max * vdd and None not in (t50, t80) \
                and t80 <= fall_start
            e = spice.energy(res["time"], pc, ipc, s * 1e-9, (s + T) * 1e-9)
            rails.setdefault(X, {}).setdefault(h, [None] * len(m["loads"]))[li] = dict(
                delay=None if t50 is None else t50 - tp,
                trans=None if None in (t20, t80) or not from_low else t80 - t20,
                valid=bool(valid), high=high / vdd, low=low / vdd,
                t20=t20, tp=tp, fall_start=fall_start, energy_pj=e * 1e12 / m["nout"])
        # every rising ramp of every input rail and of the clock
        for n, s in enumerate(S):
            for pt, pf in cell.inputs:
                for rail, val in ((pt, 1), (pf, 0)):
                    if inst["sched"][n][pt] == val:
                        q = charge(t, res[f"i({inst['src'][rail]})"], s - r, s)
                        cap.setdefault(rail, []).append(q / vdd * 1e12)
            q = charge(t, ipc, s, s + r)
            cap.setdefault(cell.power_clock, []).append(q / vdd * 1e12)
    return dict(rails=rails, cap=cap)


def arc_entries(per_h):
    """The Liberty's (delay, transition, valid) at one point from the
    histories' measurements (docs/liberty.md: the maximum; the bound where
    the cell gives no valid level)."""
    if all(x["valid"] for x in per_h.values()):
        trans = [x["trans"] for x in per_h.values() if x["trans"] is not None]
        if not trans:
            raise RuntimeError("no history gives a 20-80 % rise")
        return max(x["delay"] for x in per_h.values()), max(trans), True
    x = next(iter(per_h.values()))
    edge = x["fall_start"] - x["tp"]
    trans = max((x["fall_start"] - (x["t20"] if x["t20"] is not None and x["t20"] < x["fall_start"]
                                    else x["tp"])) for x in per_h.values())
    return edge, trans, False


# ---------------------------------------------------------- setup/hold bench
def constraint_kinds(cell):
    """[(input true rail, 'setup'|'hold', value)]: the tested pair carries
    `value` in cycle 2; the moving rail R is the true rail for 1, else the
    false one."""
    return [(t, kind, v) for t, _ in cell.inputs for kind in ("setup", "hold") for v in (1, 0)]


def cons_timing(ptrans, dtrans):
    """Cycle times of the constraint bench (ns)."""
    r = ptrans / (SLEW_HI - SLEW_LO)
    d = dtrans / (SLEW_HI - SLEW_LO)
    # wait: the four-phase r, longer only where the data ramps of both
    # cycles need it (every offset of cycle 2 after cycle 1's pulse)
    W = max(r, 3 * d - 2 * r)
    S0 = d + r
    S1 = S0 + 3 * r + W
    return dict(r=r, d=d, S=(S0, S1), c50=S1 + r / 2, hold=(S1 + r, S1 + 2 * r), mid=S1 + 1.5 * r)


def cons_clock(tm, vdd):
    """The two clock cycles, with a PWL corner every r / 20 through the
    tested cycle's ramp and hold: the simulator then keeps a time point
    there even when the data ramp sets a long time step."""
    r = tm["r"]
    S0, S1 = tm["S"]
    pts = ramps([(S0, S0 + r, S0 + 2 * r, S0 + 3 * r)], vdd)
    pts += [(S1 + r * k / 20, vdd * min(k, 20) / 20) for k in range(41)]
    pts += [(S1 + 3 * r, 0.0)]
    return pts


def bracket(what, tm):
    """(surely failing, surely passing) offset of a kind (module docstring)."""
    r, d = tm["r"], tm["d"]
    if what == "setup":
        return -(r + d / 2), 1.5 * r + d / 2
    return -(r + d) / 2 + r / 100, 1.5 * r + d / 2


def _rail_pulses(what, off, tm, in_cycle1):
    """Pulses of the moving rail R: its cycle-1 pulse (repeated history) and
    its cycle-2 pulse at the offset."""
    r, d = tm["r"], tm["d"]
    S0, S1 = tm["S"]
    c50 = tm["c50"]
    p = [(S0 - d, S0, S0 + r, S0 + r + d)] if in_cycle1 else []
    if what == "setup":
        up = c50 - off                   # rise 50 %; falls with the clock, never before it is up
        fall = max(S1 + 2 * r, up + d / 2 + r / 100)
        p.append((up - d / 2, up + d / 2, fall, fall + d))
    else:
        dn = c50 + off                   # fall 50 %
        p.append((S1 - 2 * d, S1 - d, dn - d / 2, dn + d / 2))
    return p


def constraint_deck(cell, subckt, ports, corner, ptrans, dtrans, items):
    """2 cycles; one instance per item (kind, history, load, offset)."""
    vdd = spice.CORNERS[corner]["vdd"]
    tm = cons_timing(ptrans, dtrans)
    r, d = tm["r"], tm["d"]
    S0, S1 = tm["S"]
    plain = [(S - d, S, S + r, S + r + d) for S in (S0, S1)]
    pair = dict(cell.inputs)
    deck = _header(corner, subckt, cell)
    deck += f"VP pc 0 {pwl(cons_clock(tm, vdd))}\n"
    vecs, meta = [], []
    for k, (kind, hist, load, off) in enumerate(items):
        tested, what, val = kind
        s, decided = sensitising(cell, tested)
        nets = _fixed_nets(cell)
        nets[cell.power_clock] = "pc"
        R, Rc = (tested, pair[tested]) if val else (pair[tested], tested)
        nets[R], nets[Rc] = f"d{k}_r", f"d{k}_c"
        deck += _source(f"VD{k}", f"d{k}_r", _rail_pulses(what, off, tm, hist == "repeated"), vdd)
        deck += _source(f"VC{k}", f"d{k}_c", plain[:1] if hist == "alternating" else [], vdd)
        for j, (pt, pf) in enumerate(cell.inputs):
            if pt == tested:
                continue
            hi_rail, lo_rail = (pt, pf) if s[pt] else (pf, pt)
            nets[hi_rail], nets[lo_rail] = f"s{k}_{j}", "0"
            deck += _source(f"VS{k}_{j}", f"s{k}_{j}", plain, vdd)
        checks = []
        for j, (pt, pf) in enumerate(cell.outputs):
            for rail, tag in ((pt, "t"), (pf, "f")):
                nets[rail] = f"q{k}_{j}{tag}"
                deck += f"CL{k}_{j}{tag} {nets[rail]} 0 {load * 1e-12:.6e}\n"
            if pt in decided:
                e = cell.evaluate(pt, {**s, tested: val})
                hi, lo = (nets[pt], nets[pf]) if e else (nets[pf], nets[pt])
                checks.append((f"v({hi})", f"v({lo})"))
                vecs += [f"v({hi})", f"v({lo})"]
        deck += spice.x_line(k, cell.name, ports, nets)
        meta.append(checks)
    deck += CONS_OPTIONS + _tran(max(r, d), tm["hold"][1] + r / 4, CONS_STEPS_PER_RAMP)
    return deck, vecs, dict(meta=meta, vdd=vdd, tm=tm)


def constraint_margins(res, m):
    """[margin (V) per item]: >= 0 passes the rule (module docstring)."""
    t = res["time"] * 1e9
    vdd, tm = m["vdd"], m["tm"]
    low_f, high_f = _cfg()["hold_low_max_fraction"], _cfg()["hold_high_min_fraction"]
    h0, h1 = tm["hold"]
    # the hold phase sampled on the simulator's points plus its two ends
    win = np.concatenate(([h0], t[(t > h0) & (t < h1)], [h1]))
    late = win[win >= tm["mid"]]
    out = []
    for checks in m["meta"]:
        mg = []
        for hi, lo in checks:
            low = float(np.max(np.interp(win, t, res[lo])))
            high = float(np.min(np.interp(late, t, res[hi])))
            mg.append(min(low_f * vdd - low, high - high_f * vdd))
        out.append(min(mg))
    return out


class Search:
    """One kind's search on the worst margin over its variants (Illinois,
    bisecting after a step that did not halve the bracket)."""

    def __init__(self, kind, variants, lo, hi):
        self.kind, self.active = kind, list(variants)
        self.lo, self.hi = lo, hi
        self.w_start = hi - lo
        self.mv_lo = self.mv_hi = None      # {variant: margin} at lo and hi
        self.w_lo = self.w_hi = 1.0         # Illinois weights
        self.side = None
        self.rounds = 0
        self.bisect = False                 # next point: the middle

    def _m(self, mv, w):
        return w * min(mv[v] for v in self.active)

    def done(self):
        if self.mv_lo is None:
            return False
        return self.hi - self.lo <= max(CONS_TOL_ABS_NS, CONS_TOL_REL * abs(self.hi))

    def points(self):
        if self.mv_lo is None:
            return [self.lo, self.hi]
        w = self.hi - self.lo
        if self.bisect or w > self.w_start / 16:
            return [self.lo + w / 2]
        m_lo, m_hi = self._m(self.mv_lo, self.w_lo), self._m(self.mv_hi, self.w_hi)
        x = self.lo + w * (-m_lo) / (m_hi - m_lo)
        return [min(max(x, self.lo + 0.02 * w), self.hi - 0.02 * w)]

    def update(self, margins):
        """margins: {x: {variant: margin}} at the points() of this round."""
        self.rounds += 1
        if self.mv_lo is None:
            mlo, mhi = margins[self.lo], margins[self.hi]
            bad = [v for v, x in mhi.items() if x < 0]
            if bad:
                raise RuntimeError(f"{self.kind}: fails at {self.hi:.4g} ns, where data surely pass "
                                   f"({bad[0]}: margin {mhi[bad[0]]:.3g} V)")
            if min(mlo.values()) >= 0:
                raise RuntimeError(f"{self.kind}: passes at {self.lo:.4g} ns, where data surely fail")
            self.active = [v for v in self.active if mlo[v] < 0]
            self.mv_lo, self.mv_hi = mlo, mhi
            return
        ((x, mx),) = margins.items()
        w0 = self.hi - self.lo
        if min(mx[v] for v in self.active) >= 0:
            self.hi, self.mv_hi, self.w_hi = x, mx, 1.0
            if self.side == "hi":
                self.w_lo /= 2
            self.side = "hi"
        else:
            # a variant that passes here is no bound: the answer lies above x
            self.active = [v for v in self.active if mx[v] < 0]
            self.lo, self.mv_lo, self.w_lo = x, mx, 1.0
            if self.side == "lo":
                self.w_hi /= 2
            self.side = "lo"
        # the margin saturates away from the boundary: bisect down to 1/16 of
        # the start; then, where a secant step did not halve the bracket,
        # the next step bisects
        self.bisect = not self.bisect and (self.hi - self.lo) > w0 / 2
        if self.rounds > CONS_MAX_ROUNDS:
            raise RuntimeError(f"{self.kind}: no convergence in {CONS_MAX_ROUNDS} rounds "
                               f"([{self.lo:.6g}, {self.hi:.6g}] ns)")


def constraint_search(cell, subckt, ports, corner, ptrans, dtrans, loads, run_dir, counter):
    """{kind: entry (ns)} at one (clock, data) transition pair."""
    tm = cons_timing(ptrans, dtrans)
    searches = []
    for kind in constraint_kinds(cell):
        lo, hi = bracket(kind[1], tm)
        searches.append(Search(kind, [(h, c) for h in HISTORIES for c in loads], lo, hi))
    rnd = 0
    while True:
        open_ = [s for s in searches if not s.done()]
        if not open_:
            break
        items, where = [], []
        for s in open_:
            for x in s.points():
                for h, c in s.active:
                    where.append((s, x, (h, c)))
                    items.append((s.kind, h, c, x))
        deck, vecs, m = constraint_deck(cell, subckt, ports, corner, ptrans, dtrans, items)
        res = counter.run(corner, deck, run_dir / f"r{rnd}", "cons", vecs)
        got = {id(s): {} for s in open_}
        for (s, x, v), g in zip(where, constraint_margins(res, m)):
            got[id(s)].setdefault(x, {})[v] = g
        for s in open_:
            s.update(got[id(s)])
        rnd += 1
    return {s.kind: s.hi + max(CONS_GUARD_ABS_NS, CONS_GUARD_REL * abs(s.hi)) for s in searches}


# ---------------------------------------------------------------- leakage
def leakage_states(cell):
    """[(when expression, power clock at peak?, {input rail: 0/1}, {output
    rail: 0/1 the state holds})]: the clock at its peak, then at 0, each
    with every valid input assignment and with every input rail at 0 (at
    the peak: the hold phase after the inputs returned, the stage keeping
    the value of the all-0 vector; at 0 the outputs are 0)."""
    out = []
    names = [t for t, _ in cell.inputs]
    for high in (True, False):
        for a in _assignments(names) + [None]:
            rails, lits = {}, [cell.power_clock if high else f"!{cell.power_clock}"]
            for t, f in cell.inputs:
                rails[t], rails[f] = (a[t], 1 - a[t]) if a else (0, 0)
                lits += [t if rails[t] else f"!{t}", f if rails[f] else f"!{f}"]
            held = a or {n: 0 for n in names}
            outs = {}
            for ot, of in cell.outputs:
                outs[ot] = cell.evaluate(ot, held) if high else 0
                outs[of] = 1 - outs[ot] if high else 0
            out.append(("&".join(lits), high, rails, outs))
    return out


def leakage_run(cell, subckt, ports, corner, run_dir, counter):
    """[(when, nW)] from one deck: every state an instance with DC sources,
    its outputs set to the state's value (.nodeset: with the inputs at 0 the
    cross-coupled pair would have three solutions); a short flat transient,
    read at its end."""
    vdd = spice.CORNERS[corner]["vdd"]
    deck = _header(corner, subckt, cell)
    vecs, runs, nodeset = [], [], []
    for k, (when, pc_high, rails, outs) in enumerate(leakage_states(cell)):
        nets = _fixed_nets(cell)
        srcs = []
        nets[cell.power_clock] = f"pc{k}"
        deck += f"VP{k} pc{k} 0 {vdd if pc_high else 0}\n"
        srcs.append((f"vp{k}", vdd if pc_high else 0.0))
        for j, (rail, v) in enumerate(rails.items()):
            nets[rail] = f"l{k}_{j}"
            deck += f"VL{k}_{j} l{k}_{j} 0 {vdd * v}\n"
            srcs.append((f"vl{k}_{j}", vdd * v))
        for j, (pt, pf) in enumerate(cell.outputs):
            nets[pt], nets[pf] = f"q{k}_{j}t", f"q{k}_{j}f"
            if pc_high:
                nodeset += [f"v(q{k}_{j}t)={vdd * outs[pt]}", f"v(q{k}_{j}f)={vdd * outs[pf]}"]
        deck += spice.x_line(k, cell.name, ports, nets)
        vecs += [f"i({s})" for s, _ in srcs]
        runs.append((when, srcs))
    if nodeset:
        deck += ".nodeset " + " ".join(nodeset) + "\n"
    deck += ".tran 1e-10 1e-9\n"
    res = counter.run(corner, deck, run_dir, "leak", vecs)
    out = []
    for when, srcs in runs:
        p = sum(-v * float(res[f"i({s})"][-1]) for s, v in srcs)
        out.append((when, p * 1e9))
    return out


# ---------------------------------------------------------------- the driver
def _sha(text):
    return hashlib.sha256(text.encode()).hexdigest()[:16]


def default_netlist(cell) -> Path:
    """Characterize what was drawn: the Magic extraction of the cell."""
    cell = describe.find(cell)
    p = cell.build / f"{cell.name}.ext.spice"
    if not p.is_file():
        raise FileNotFoundError(f"{p} missing: extract the cell first (python -m rovecrl.extract)")
    return p


def cache_path(cell, corner) -> Path:
    return describe.find(cell).build / "char" / f"{corner}.json"


def _signature(cell) -> str:
    """What the benches read of the description: pins and functions."""
    pins = [(p.name, p.role, p.pair, p.rail) for p in cell.pins.values()]
    funcs = {o: e.text for o, e in cell.function.items()}
    return json.dumps([pins, funcs], sort_keys=True)


def _key(cell, subckt, corner):
    return _sha(subckt + json.dumps(method(), sort_keys=True) + _signature(cell) + spice.model_lines(corner))


def _r6(x):
    """x to 6 significant digits: a figure near 0 (an energy that is the
    difference of whole cycles, a leakage) keeps as many as a large one."""
    return None if x is None else float(f"{float(x):.6g}")


def characterize_all(cell, corners=None, netlist=None, force=False, run_root=None, workers=WORKERS):
    """{corner: characterization dict} of the cell, the corners' benches
    sharing `workers` ngspice runs; cached per corner (module docstring)."""
    cell = describe.find(cell)
    if cell.kind != "ecrl" or cell.sequential:
        raise ValueError(f"{cell.path}: only combinational ECRL cells are characterized here")
    corners = list(corners or spice.CORNERS)
    netlist = Path(netlist or default_netlist(cell))
    subckt, ports = netlist_subckt(netlist, cell)
    out, todo = {}, []
    for corner in corners:
        cache = cache_path(cell, corner)
        if not force and cache.is_file():
            data = json.loads(cache.read_text())
            if data.get("key") == _key(cell, subckt, corner):
                log(f"{cell.name} {corner}: cached ({cache})")
                out[corner] = data
                continue
        todo.append(corner)
    if not todo:
        return out
    idx = indices()
    missing = [p for p in idx["cons_pclk_trans"] if p not in idx["pclk_trans"]]
    if missing:
        raise ValueError(f"library.toml [liberty]: constraint clock transitions {missing} are not "
                         "delay-table points (their valid loads come from the delay bench)")
    root = Path(run_root or cell.build / "char" / "runs")
    counter = Counter()
    start = time.time()
    for corner in todo:
        if (root / corner).exists():
            shutil.rmtree(root / corner)   # one run folder per run: no stale results
        c = spice.CORNERS[corner]
        log(f"{cell.name} {corner}: netlist {netlist}, vdd {c['vdd']} V, {c['temp']} C")

    def delay_job(corner, i):
        p = idx["pclk_trans"][i]
        deck, vecs, m = delay_deck(cell, subckt, ports, corner, p, idx["load"])
        res = counter.run(corner, deck, root / corner / f"delay_p{i}", "delay", vecs)
        return delay_measure(res, m, cell)

    def energy_job(corner, i, receiver_pf):
        p = idx["pclk_trans"][i]
        deck, vecs, m = delay_deck(cell, subckt, ports, corner, p, idx["load"], receiver_pf)
        res = counter.run(corner, deck, root / corner / f"energy_p{i}", "energy", vecs)
        return delay_measure(res, m, cell)

    def cons_job(corner, i, j, loads):
        p, q = idx["cons_pclk_trans"][j], idx["data_trans"][i]
        return constraint_search(cell, subckt, ports, corner, p, q, loads,
                                 root / corner / f"cons_d{i}_p{j}", counter)

    with ThreadPoolExecutor(workers) as ex:
        fd = {(corner, i): ex.submit(delay_job, corner, i) for corner in todo
              for i in range(len(idx["pclk_trans"]))}
        fl = {corner: ex.submit(leakage_run, cell, subckt, ports, corner, root / corner / "leak", counter)
              for corner in todo}
        dres = {k: f.result() for k, f in fd.items()}
        log(f"{cell.name} {', '.join(todo)}: delay benches done ({time.time() - start:.0f} s)")
        # the loads of the constraint bench: the smallest, and the largest
        # that passes the swing gate in every history at that clock transition
        cons_loads = {}
        for corner in todo:
            for j, p in enumerate(idx["cons_pclk_trans"]):
                d = dres[(corner, idx["pclk_trans"].index(p))]["rails"]
                ok = [li for li in range(len(idx["load"]))
                      if all(h[li]["valid"] for x in d.values() for h in x.values())]
                if not ok:
                    raise RuntimeError(f"{cell.name} {corner}: no load of the index passes the swing "
                                       f"gate at clock transition {p} ns: the cell does not work there")
                cons_loads[(corner, j)] = sorted({idx["load"][0], idx["load"][max(ok)]})
        # the energy bench's receiver: the first input pair's capacitance
        recv_pf = {corner: max(q for i in range(len(idx["pclk_trans"])) for rail in cell.inputs[0]
                               for q in dres[(corner, i)]["cap"][rail]) for corner in todo}
        fe = {(corner, i): ex.submit(energy_job, corner, i, recv_pf[corner]) for corner in todo
              for i in range(len(idx["pclk_trans"]))}
        fc = {(corner, i, j): ex.submit(cons_job, corner, i, j, cons_loads[(corner, j)])
              for corner in todo for j in range(len(idx["cons_pclk_trans"]))
              for i in range(len(idx["data_trans"]))}
        eres = {k: f.result() for k, f in fe.items()}
        cres = {k: f.result() for k, f in fc.items()}
        leak = {corner: f.result() for corner, f in fl.items()}
    runtime = round(time.time() - start, 1)

    for corner in todo:
        c = spice.CORNERS[corner]
        P, L = len(idx["pclk_trans"]), len(idx["load"])
        D = [dres[(corner, i)] for i in range(P)]
        E = [eres[(corner, i)] for i in range(P)]
        rails = [r for pr in cell.outputs for r in pr]
        comp = {a: b for pr in cell.outputs for a, b in (pr, pr[::-1])}
        arcs, by_h, valid, energy, e_by_h, health = {}, {}, {}, {}, {}, {}
        ent = {x: [[arc_entries({h: D[i]["rails"][x][h][li] for h in HISTORIES}) for li in range(L)]
                   for i in range(P)] for x in rails}
        act = _cfg()["energy_activity"]
        # leakage over a period: the clock is up half of it (docs/liberty.md)
        hi = [p for (w, p), st in zip(leak[corner], leakage_states(cell)) if st[1]]
        lo = [p for (w, p), st in zip(leak[corner], leakage_states(cell)) if not st[1]]
        p_avg_nw = 0.5 * sum(hi) / len(hi) + 0.5 * sum(lo) / len(lo)
        e_leak = [p_avg_nw * 4 * p / (SLEW_HI - SLEW_LO) * 1e-6 for p in idx["pclk_trans"]]  # nW ns -> pJ
        for x in rails:
            by_h[x] = {h: {f: [[_r6(D[i]["rails"][x][h][li][f]) for li in range(L)] for i in range(P)]
                           for f in ("delay", "trans")} for h in HISTORIES}
            valid[x] = [[ent[x][i][li][2] for li in range(L)] for i in range(P)]
            e_by_h[x] = {h: [[_r6(E[i]["rails"][x][h][li]["energy_pj"]) for li in range(L)]
                             for i in range(P)] for h in HISTORIES}
            # activity a: a cycle repeats its value with 1 - a, alternates
            # with a; less the leakage of the period, which the leakage
            # groups carry (a tool adds both)
            energy[x] = [[_r6((1 - act) * E[i]["rails"][x]["repeated"][li]["energy_pj"]
                              + act * E[i]["rails"][x]["alternating"][li]["energy_pj"]
                              - e_leak[i] / len(cell.outputs))
                          for li in range(L)] for i in range(P)]
            health[x] = dict(high=[[_r6(min(D[i]["rails"][x][h][li]["high"] for h in HISTORIES))
                                    for li in range(L)] for i in range(P)],
                             low=[[_r6(max(D[i]["rails"][x][h][li]["low"] for h in HISTORIES))
                                   for li in range(L)] for i in range(P)])
        for x in rails:
            arcs[x] = dict(cell_rise=[[_r6(ent[x][i][li][0]) for li in range(L)] for i in range(P)],
                           rise_transition=[[_r6(ent[x][i][li][1]) for li in range(L)] for i in range(P)],
                           cell_fall=[[_r6(ent[comp[x]][i][li][0]) for li in range(L)] for i in range(P)],
                           fall_transition=[[_r6(ent[comp[x]][i][li][1]) for li in range(L)] for i in range(P)])
        pins = [r for pr in cell.inputs for r in pr] + [cell.power_clock]
        caps = {p: _r6(max(q for d in D for q in d["cap"][p])) for p in pins}

        def ctable(kind):
            return [[_r6(cres[(corner, i, j)][kind]) for j in range(len(idx["cons_pclk_trans"]))]
                    for i in range(len(idx["data_trans"]))]
        # rail semantics of the kinds: docs/liberty.md
        setup, hold = {}, {}
        for t, f in cell.inputs:
            setup[t] = dict(rise=ctable((t, "setup", 1)), fall=ctable((t, "setup", 0)))
            setup[f] = dict(rise=ctable((t, "setup", 0)), fall=ctable((t, "setup", 1)))
            hold[t] = dict(fall=ctable((t, "hold", 1)), rise=ctable((t, "hold", 0)))
            hold[f] = dict(fall=ctable((t, "hold", 0)), rise=ctable((t, "hold", 1)))
        bench = dict(vectors={o: dict(zip("ab", delay_vectors(cell, o))) for o, _ in cell.outputs},
                     sensitising={t: sensitising(cell, t)[0] for t, _ in cell.inputs},
                     constraint_loads={str(p): cons_loads[(corner, j)]
                                       for j, p in enumerate(idx["cons_pclk_trans"])},
                     energy_receiver_pf=_r6(recv_pf[corner]))
        data = dict(cell=cell.name, corner=corner, key=_key(cell, subckt, corner), vdd=c["vdd"],
                    temp=c["temp"], activity=act,
                    netlist=str(netlist.relative_to(kit.ROOT) if netlist.is_relative_to(kit.ROOT) else netlist),
                    index=idx, bench=bench, arcs=arcs, by_history=by_h, valid=valid, energy_pj=energy,
                    energy_by_history=e_by_h, health=health, cap_pf=caps, setup=setup, hold=hold,
                    leakage_nw=[dict(when=w, value=_r6(p)) for w, p in leak[corner]],
                    leakage_energy_pj=[_r6(e) for e in e_leak],
                    cell_leakage_nw=_r6(p_avg_nw),
                    simulations=counter.n.get(corner, 0), runtime_s=runtime)
        write_atomic(cache_path(cell, corner), json.dumps(data, indent=1, sort_keys=True) + "\n")
        out[corner] = data
        log(f"{cell.name} {corner}: {data['simulations']} simulations -> {cache_path(cell, corner)}")
    log(f"{cell.name} {', '.join(todo)}: done in {runtime} s")
    return out


def characterize(cell, corner, netlist=None, force=False):
    """The cell's characterization dict at one corner (cached)."""
    return characterize_all(cell, [corner], netlist, force)[corner]


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m rovecrl.characterize")
    ap.add_argument("cell", help="a library cell name or a cell folder")
    ap.add_argument("--netlist")
    ap.add_argument("--corner", nargs="+", default=list(spice.CORNERS))
    ap.add_argument("--force", action="store_true")
    ap.add_argument("--bench", action="store_true",
                    help="print the number of simulations and the time (make bench-char)")
    a = ap.parse_args(argv)
    start = time.time()
    res = characterize_all(a.cell, a.corner, a.netlist, a.force)
    if a.bench:
        n = sum(d["simulations"] for d in res.values())
        idx = indices()
        print(f"bench-char: {describe.find(a.cell).name}, corners {' '.join(a.corner)}: {n} simulations "
              f"in {time.time() - start:.1f} s on {WORKERS} workers (tables {len(idx['pclk_trans'])}x"
              f"{len(idx['load'])}, constraints {len(idx['data_trans'])}x{len(idx['cons_pclk_trans'])})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
