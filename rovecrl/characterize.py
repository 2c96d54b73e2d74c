"""Characterize a combinational ECRL cell with ngspice (through rovecrl.spice).

    python -m rovecrl.characterize CELL|FOLDER [--netlist N] [--corner tt ss]

Everything about the cell (its pins, rails, power clock, ground, function)
comes from its description (rovecrl.describe): the benches below work for any
number of dual-rail input pairs and output pairs. Results are cached in
<cell build>/char/<corner>.json, keyed by a hash of the netlist text, the
method parameters below, the description's pins and functions, and the model
lines. Liberty units: ns, pF, pJ.

Method (what each figure means):
- The power clock is an ideal trapezoid: ramp r (0..100 %) = transition / 0.6,
  since the Liberty's slew thresholds are 20/80 %. The delay bench uses the
  real four-phase shape (ramp, hold, ramp, wait all equal to r, T = 4 r). Data
  come from ideal sources shaped like the previous phase: high from a quarter
  before the power clock rises to a quarter after, with its transition.
- Input vectors of the delay bench, per output pair: a (function 1) and b
  (function 0). Vectors are taken in binary order (the first input pair of the
  description is the most significant bit); a is the first vector with
  function 1 whose complement has function 0, b that complement (every input
  rail then switches between a and b). If no such pair exists, (a, b) is the
  first pair in binary order with the largest Hamming distance.
  Cycles: a, b, a, b, every input 0, every input 1.
- cell_rise(true rail): power clock rise 50 % -> rail rise 50 % in cycle 3
  (vector a); rise_transition: the rail's 20-80 %. The false rail: cycle 4
  (vector b). Measured from the steady residue of earlier cycles.
- cell_fall / fall_transition of a rail: a dual-rail output says 0 when its
  complement rises; the real fall of a rail is the return to zero on the
  falling ramp, which stops near |Vtp| and never crosses 20 %. So
  cell_fall(rail) = cell_rise(complement), likewise for the transitions.
- Every output rail carries the table's load; one instance per load, one
  unloaded instance per output pair, each with its own sources.
- Energy per cycle: net energy (delivered minus returned) of the instance's own
  power-clock source over one whole period, stored as rise_power of the rail
  that evaluates high in that cycle, divided by the number of output pairs
  (one rail of every pair rises each cycle: a tool that sums the events of
  one cycle gets the cell's energy once). Input-source energy is the driving
  stage's and is not counted.
- Input capacitance of a rail: charge its source delivers over its own rising
  ramp (power clock low) / VDD, on the unloaded instance of the first output
  pair. A rail is measured on its first rising ramp of the six cycles: from a
  cold cell for the rails of a, after vector a for the rails only b raises,
  in cycle 5 or 6 for a rail neither raises (the first rise keeps the
  conditions these figures always had; the last two cycles make sure every
  rail rises once). Power-clock capacitance: charge over its rising ramp of
  cycle 3 / VDD, with no external load (includes the internal node it lifts).
- Constraint bench, per input pair: the other input pairs are held at a
  sensitising assignment, the first in binary order for which the tested pair
  decides at least one output pair; their rails are ordinary data pulses in
  both cycles. Cycle 1 evaluates the tested pair's opposite value (so the
  output rail that must stay low starts with the residue of a high: the worst
  case; with the same value before, the residue alone re-evaluates it and data
  could come arbitrarily late). The pass rule holds on every output pair the
  tested pair decides: its low rail never exceeds 20 % VDD during
  evaluate+hold and its high rail is >= 90 % VDD when the clock starts to fall.
- setup_rising (rail P, related: the power clock): latest arrival of a rising
  rail (50 %, relative to the clock's rise 50 %; positive = before) that
  passes. rise_constraint: P itself arrives; fall_constraint: P's complement
  arrives (P's logical fall).
- hold_rising: earliest return to zero (50 %, after the clock's rise 50 %) of
  the high rail that passes; in a four-phase pipeline that return is the only
  change of a rail during evaluation. fall_constraint: P returns to zero;
  rise_constraint: the complement returns to zero.
  Constraint benches: 2 cycles; 16 offsets in [-1.2 R, 1.2 R] (R the longer
  ramp), then 16 between the last fail and first pass: resolution 2.4 R / 225.
  Constraints use the smallest load.
"""
import argparse
import hashlib
import itertools
import json
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import describe, kit, spice
from .files import subckt_ports, write_atomic

# Table indices (Liberty units: ns, pF).
PCLK_TRANS = [0.3, 1.5]      # power-clock 20-80 %: ramps 0.5 and 2.5 ns (500 / 100 MHz)
LOADS = [0.002, 0.008]       # output load, pF
DATA_TRANS = [0.3, 1.5]      # constrained-pin 20-80 %
SLEW_LO, SLEW_HI = 0.2, 0.8
LOW_MAX, HIGH_MIN = 0.2, 0.9  # pass rule of setup/hold, fraction of VDD
N_OFFSETS, ROUNDS = 16, 2
STEPS_PER_RAMP = 200          # max time step = ramp / 200 (delays of a few ps)
CONS_STEPS_PER_RAMP = 50      # pass/fail benches: the slower ramp / 50 is enough
WORKERS = 2                   # at most two ngspice runs at a time
METHOD = dict(pclk=PCLK_TRANS, loads=LOADS, data=DATA_TRANS, low=LOW_MAX,
              high=HIGH_MIN, n=N_OFFSETS, rounds=ROUNDS, steps=STEPS_PER_RAMP,
              cons_steps=CONS_STEPS_PER_RAMP, v=5)
DELAY_CYCLES = 6              # a, b, a, b, every input 0, every input 1


def log(msg):
    print(f"characterize: {msg}", flush=True)


def _t(x_ns: float) -> str:
    return f"{x_ns * 1e-9:.9e}"


def pwl(points) -> str:
    """PWL from (t ns, v) points."""
    return spice.pwl([(t * 1e-9, v) for t, v in points])


def trapezoids(pulses, ramp, vdd):
    """Pulses (t50_up, t50_down) ns with full ramp `ramp` -> PWL points from 0."""
    pts = [(0.0, 0.0)]
    for up, dn in pulses:
        pts += [(up - ramp / 2, 0.0), (up + ramp / 2, vdd), (dn - ramp / 2, vdd), (dn + ramp / 2, 0.0)]
    if len(pts) > 1 and pts[1][0] <= 0:
        raise ValueError("pulse starts before t=0")
    return pts


def _source(name, net, pulses, ramp, vdd):
    """A rail's ideal source; a rail without pulses sits at 0 V."""
    if not pulses:
        return f"{name} {net} 0 0\n"
    return f"{name} {net} 0 {pwl(trapezoids(pulses, ramp, vdd))}\n"


# ------------------------------------------------------- the description
def bench_pins(cell):
    """Every pin a bench drives or reads (all pins of the description)."""
    return list(cell.pins)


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
    missing = [p for p in bench_pins(cell) if p.lower() not in have]
    if missing:
        raise ValueError(f"{netlist}: .subckt {cell.name} lacks ports {missing} of {cell.path}")
    return "\n".join(lines) + "\n", ports


def _assignments(names):
    """Every {name: 0/1} in binary order (the first name most significant)."""
    return [dict(zip(names, bits)) for bits in itertools.product((0, 1), repeat=len(names))]


def delay_vectors(cell, out_true):
    """(a, b) input vectors {input true rail: 0/1}: f(a) = 1, f(b) = 0; a and
    b differ in every input if the function allows it (module docstring)."""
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


def charge(t, i, t0, t1):
    """Charge (C) a source delivers over [t0, t1] ns (ngspice i(V) sign)."""
    m = (t >= t0) & (t <= t1)
    tt, ii = t[m] * 1e-9, i[m]
    return -float(np.sum((ii[1:] + ii[:-1]) / 2 * np.diff(tt)))


def _tran(ramp, tstop, steps=None):
    steps = steps or STEPS_PER_RAMP
    return f".tran {_t(ramp / 1000)} {_t(tstop)} 0 {_t(ramp / steps)}\n"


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


# ---------------------------------------------------------------- delay bench
def delay_deck(cell, subckt, ports, corner, ptrans):
    """Six four-phase cycles (a, b, a, b, all 0, all 1) per output pair; one
    instance per load plus one unloaded. Each instance has its own sources."""
    vdd = spice.CORNERS[corner]["vdd"]
    r = ptrans / (SLEW_HI - SLEW_LO)
    T = 4 * r
    t0 = 2 * r  # lead-in so data can ramp before the first clock ramp
    clk = [(t0 + n * T + r / 2, t0 + n * T + 2.5 * r) for n in range(DELAY_CYCLES)]
    din = [(c[0] - r, c[0] + r) for c in clk]
    names = [t for t, _ in cell.inputs]
    deck = _header(corner, subckt, cell)
    vecs, insts = [], []
    loads = LOADS + [0.0]
    k = 0
    for o, (ot, of) in enumerate(cell.outputs):
        a, b = delay_vectors(cell, ot)
        sched = [a, b, a, b, {n: 0 for n in names}, {n: 1 for n in names}]
        for c in loads:
            nets = _fixed_nets(cell)
            nets[cell.power_clock] = f"pc{k}"
            deck += f"VP{k} pc{k} 0 {pwl(trapezoids(clk, r, vdd))}\n"
            vecs += [f"v(pc{k})", f"i(vp{k})"]
            src = {}
            for j, (t, f) in enumerate(cell.inputs):
                for rail, val in ((t, 1), (f, 0)):
                    net = f"d{k}_{j}{'t' if val else 'f'}"
                    nets[rail] = net
                    src[rail] = f"vd{k}_{j}{'t' if val else 'f'}"
                    pulses = [din[n] for n in range(DELAY_CYCLES) if sched[n][t] == val]
                    deck += _source(src[rail], net, pulses, r, vdd)
                    vecs.append(f"i({src[rail]})")
            for j, (pt, pf) in enumerate(cell.outputs):
                for rail, tag in ((pt, "t"), (pf, "f")):
                    nets[rail] = f"q{k}_{j}{tag}"
                    vecs.append(f"v({nets[rail]})")
                    if c > 0:
                        deck += f"CL{k}_{j}{tag} {nets[rail]} 0 {c * 1e-12:.6e}\n"
            deck += spice.x_line(k, cell.name, ports, nets)
            insts.append(dict(k=k, out=(ot, of), load=c, nets=nets, src=src, sched=sched))
            k += 1
    deck += _tran(r, t0 + DELAY_CYCLES * T + r)
    return deck, vecs, dict(r=r, T=T, t0=t0, clk=clk, din=din, vdd=vdd, insts=insts,
                            nloads=len(loads), nout=len(cell.outputs), pc=cell.power_clock,
                            inputs=cell.inputs)


def delay_measure(res, m):
    """{'per_load': [{output rail: {delay, trans, energy_pj, low_max, high}}]
    (the table loads, then the unloaded instance), 'cap': {pin: pF}}."""
    vdd, r, T, clk = m["vdd"], m["r"], m["T"], m["clk"]
    t = res["time"] * 1e9
    out = {"per_load": [{} for _ in range(m["nloads"])], "cap": {}}
    for n, inst in enumerate(m["insts"]):
        k, nets = inst["k"], inst["nets"]
        pc = res[f"v(pc{k})"]
        ot, of = inst["out"]
        vt, vf = res[f"v({nets[ot]})"], res[f"v({nets[of]})"]
        row = out["per_load"][n % m["nloads"]]
        for pin, v, other, cyc in ((ot, vt, vf, 2), (of, vf, vt, 3)):
            tp = cross(t, pc, vdd / 2, True, clk[cyc][0] - r)
            to = cross(t, v, vdd / 2, True, clk[cyc][0] - r)
            lo = cross(t, v, SLEW_LO * vdd, True, clk[cyc][0] - r)
            hi = cross(t, v, SLEW_HI * vdd, True, clk[cyc][0] - r)
            if None in (tp, to, lo, hi) or to > clk[cyc][1]:
                raise RuntimeError(f"{pin} did not evaluate high in cycle {cyc + 1}")
            w0 = clk[cyc][0] - r / 2  # period starts at the clock ramp start
            e = spice.energy(res["time"], pc, res[f"i(vp{k})"], w0 * 1e-9, (w0 + T) * 1e-9)
            # the low rail's worst level during evaluate+hold (a health figure)
            mwin = (t >= clk[cyc][0]) & (t <= clk[cyc][1] - r / 2)
            low = float(np.max(other[mwin]))
            high = float(np.interp(clk[cyc][1] - r / 2, t, v))
            row[pin] = dict(delay=to - tp, trans=hi - lo, energy_pj=e * 1e12 / m["nout"],
                            low_max=low, high=high)
        if n == m["nloads"] - 1:
            # caps from the first unloaded instance: each input rail's first rising
            # ramp (power clock low), the clock's rising ramp of cycle 3
            cap = {}
            for pt, pf in m["inputs"]:
                for rail, val in ((pt, 1), (pf, 0)):
                    cyc = next(c for c, s in enumerate(inst["sched"]) if s[pt] == val)
                    d0 = m["din"][cyc][0]
                    q = charge(t, res[f"i({inst['src'][rail]})"], d0 - r / 2, d0 + r / 2)
                    cap[rail] = q / vdd * 1e12
            c2 = clk[2][0]
            q_clk = charge(t, res[f"i(vp{k})"], c2 - r / 2, c2 + r / 2)
            cap[m["pc"]] = q_clk / vdd * 1e12
            out["cap"] = cap
    return out


# ---------------------------------------------------------- setup/hold bench
def constraint_kinds(cell):
    """[(input true rail, 'setup'|'hold', value)]: the tested pair carries
    `value` in cycle 2 (its opposite in cycle 1)."""
    return [(t, kind, v) for t, _ in cell.inputs for kind in ("setup", "hold") for v in (1, 0)]


def constraint_deck(cell, subckt, ports, corner, ptrans, dtrans, offsets):
    """2 cycles; per kind of `offsets` and offset one instance. offsets[kind]
    = list (ns); kinds from constraint_kinds (one input pair's per deck)."""
    vdd = spice.CORNERS[corner]["vdd"]
    r = ptrans / (SLEW_HI - SLEW_LO)
    d = dtrans / (SLEW_HI - SLEW_LO)
    R = max(r, d)
    H = 2 * R              # hold and wait: room for any offset and data ramp
    T = 2 * r + 2 * H
    t0 = 2 * R + d
    # (t50 up, t50 down) of the clock per cycle
    clk = [(t0 + n * T + r / 2, t0 + n * T + 1.5 * r + H) for n in range(2)]
    # an ordinary data pulse: fully up before the clock rises, back to zero
    # once the clock is at the top (the same shape as the cycle-1 pulse)
    plain = [(c[0] - r / 2 - d / 2, c[0] + r / 2 + d / 2) for c in clk]
    pair = dict(cell.inputs)
    deck = _header(corner, subckt, cell)
    vecs, meta = [], []
    load = LOADS[0]
    k = 0
    for kind in [k for k in constraint_kinds(cell) if k in offsets]:
        tested, what, val = kind
        s, decided = sensitising(cell, tested)
        for off in offsets[kind]:
            fall_start = clk[1][1] - r / 2
            if what == "setup":
                p2 = (clk[1][0] - off, fall_start + d / 2)
            else:
                p2 = (clk[1][0] - 1.2 * R - 1.05 * d, clk[1][0] + off)
            nets = _fixed_nets(cell)
            nets[cell.power_clock] = "pc"
            on, opp = (tested, pair[tested]) if val else (pair[tested], tested)
            nets[on], nets[opp] = f"d{k}_on", f"d{k}_opp"
            deck += f"VD{k} d{k}_on 0 {pwl(trapezoids([p2], d, vdd))}\n"
            deck += f"VZ{k} d{k}_opp 0 {pwl(trapezoids([plain[0]], d, vdd))}\n"
            for j, (pt, pf) in enumerate(cell.inputs):
                if pt == tested:
                    continue
                hi_rail, lo_rail = (pt, pf) if s[pt] else (pf, pt)
                nets[hi_rail], nets[lo_rail] = f"s{k}_{j}", "0"
                deck += f"VS{k}_{j} s{k}_{j} 0 {pwl(trapezoids(plain, d, vdd))}\n"
            for j, (pt, pf) in enumerate(cell.outputs):
                for rail, tag in ((pt, "t"), (pf, "f")):
                    nets[rail] = f"q{k}_{j}{tag}"
                    deck += f"CL{k}_{j}{tag} {nets[rail]} 0 {load * 1e-12:.6e}\n"
            deck += spice.x_line(k, cell.name, ports, nets)
            # the rails that must end high / stay low, on every decided output
            checks = []
            for j, (pt, pf) in enumerate(cell.outputs):
                if pt in decided:
                    e = cell.evaluate(pt, {**s, tested: val})
                    hi, lo = (nets[pt], nets[pf]) if e else (nets[pf], nets[pt])
                    checks.append((f"v({hi})", f"v({lo})"))
                    vecs += [f"v({hi})", f"v({lo})"]
            meta.append((kind, off, checks))
            k += 1
    deck += f"VP pc 0 {pwl(trapezoids(clk, r, vdd))}\n"
    deck += _tran(max(r, d), clk[1][1] + r, CONS_STEPS_PER_RAMP)
    vecs.append("v(pc)")
    return deck, vecs, dict(meta=meta, vdd=vdd, win=(clk[1][0] - r / 2, clk[1][1] - r / 2))


def constraint_pass(res, m):
    """{(kind, offset): passed}."""
    t = res["time"] * 1e9
    vdd = m["vdd"]
    w0, w1 = m["win"]
    win = (t >= w0) & (t <= w1)
    out = {}
    for kind, off, checks in m["meta"]:
        ok = all(np.max(res[lo][win]) <= LOW_MAX * vdd and np.interp(w1, t, res[hi]) >= HIGH_MIN * vdd
                 for hi, lo in checks)
        out[(kind, off)] = bool(ok)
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


def characterize(cell, corner, netlist=None, force=False, run_root=None):
    """The cell's characterization dict at `corner` (cached; module docstring)."""
    cell = describe.find(cell)
    if cell.kind != "ecrl" or cell.sequential:
        raise ValueError(f"{cell.path}: only combinational ECRL cells are characterized here")
    netlist = Path(netlist or default_netlist(cell))
    subckt, ports = netlist_subckt(netlist, cell)
    key = _sha(subckt + json.dumps(METHOD, sort_keys=True) + _signature(cell) + spice.model_lines(corner))
    cache = cache_path(cell, corner)
    if not force and cache.is_file():
        data = json.loads(cache.read_text())
        if data.get("key") == key:
            log(f"{cell.name} {corner}: cached ({cache})")
            return data
    run_root = Path(run_root or cell.build / "char" / "runs" / corner)
    c = spice.CORNERS[corner]
    if run_root.exists():
        shutil.rmtree(run_root)  # one run folder per run: no stale results
    log(f"{cell.name} {corner}: netlist {netlist}, vdd {c['vdd']} V, {c['temp']} C")
    start = time.time()
    kinds = constraint_kinds(cell)

    def delay_job(i):
        deck, vecs, m = delay_deck(cell, subckt, ports, corner, PCLK_TRANS[i])
        res = spice.run(deck, run_root / f"delay_p{i}", "delay", vecs)
        log(f"{cell.name} {corner}: delay bench ramp {PCLK_TRANS[i]} ns done")
        return delay_measure(res, m)

    def constraint_job(ijp):
        # i: data transition, j: clock transition, p: input pair (one deck per
        # pair: a deck's run time grows faster than its instance count)
        i, j, p = ijp
        mine = [k for k in kinds if k[0] == cell.inputs[p][0]]
        r = PCLK_TRANS[j] / (SLEW_HI - SLEW_LO)
        d = DATA_TRANS[i] / (SLEW_HI - SLEW_LO)
        R = max(r, d)
        lo = {k: -1.2 * R for k in mine}
        hi = {k: 1.2 * R for k in mine}
        result = {}
        for rnd in range(ROUNDS):
            offs = {k: list(np.linspace(lo[k], hi[k], N_OFFSETS)) for k in mine}
            deck, vecs, m = constraint_deck(cell, subckt, ports, corner, PCLK_TRANS[j], DATA_TRANS[i], offs)
            res = spice.run(deck, run_root / f"cons_in{p}_d{i}_p{j}_r{rnd}", "cons", vecs)
            ok = constraint_pass(res, m)
            for k in mine:
                # setup passes for large offsets (early data), hold for large ones (late removal)
                flags = [ok[(k, o)] for o in offs[k]]
                if not any(flags):
                    raise RuntimeError(f"{k}: no offset in [{lo[k]:.3f}, {hi[k]:.3f}] ns passes "
                                       f"(data {DATA_TRANS[i]}, clock {PCLK_TRANS[j]})")
                first = flags.index(True)
                if not all(flags[first:]):
                    raise RuntimeError(f"{k}: pass/fail not monotonic in offset: {flags}")
                if first == 0:
                    lo[k] = hi[k] = offs[k][0]  # passes over the whole range: bound
                else:
                    lo[k], hi[k] = offs[k][first - 1], offs[k][first]
                result[k] = hi[k]
        log(f"{cell.name} {corner}: constraints of {cell.inputs[p][0]}, data {DATA_TRANS[i]} / "
            f"clock {PCLK_TRANS[j]} ns done")
        return result

    jobs_c = [(i, j, p) for i in range(len(DATA_TRANS)) for j in range(len(PCLK_TRANS))
              for p in range(len(cell.inputs))]
    with ThreadPoolExecutor(WORKERS) as ex:
        fd = [ex.submit(delay_job, i) for i in range(len(PCLK_TRANS))]
        fc = {ijp: ex.submit(constraint_job, ijp) for ijp in jobs_c}
        dres = [f.result() for f in fd]
        cres = {}
        for (i, j, p), f in fc.items():
            cres.setdefault((i, j), {}).update(f.result())

    def table(pin, field):
        return [[round(dres[i]["per_load"][j][pin][field], 6) for j in range(len(LOADS))]
                for i in range(len(PCLK_TRANS))]

    arcs, energy, health = {}, {}, {}
    for ot, of in cell.outputs:
        for pin, comp in ((ot, of), (of, ot)):
            arcs[pin] = dict(cell_rise=table(pin, "delay"), rise_transition=table(pin, "trans"),
                             cell_fall=table(comp, "delay"), fall_transition=table(comp, "trans"))
            energy[pin] = table(pin, "energy_pj")
            health[pin] = dict(low_max=table(pin, "low_max"), high=table(pin, "high"))
    caps = {p: round(float(np.mean([d["cap"][p] for d in dres])), 6)
            for p in [r for pr in cell.inputs for r in pr] + [cell.power_clock]}

    def ctable(kind):
        return [[round(float(cres[(i, j)][kind]), 6) for j in range(len(PCLK_TRANS))]
                for i in range(len(DATA_TRANS))]
    # rise_constraint of a rail: that rail rising (setup: arriving; hold: its
    # complement returning, i.e. the rail's logical rise ends); see docstring.
    setup, hold = {}, {}
    for t, f in cell.inputs:
        setup[t] = dict(rise=ctable((t, "setup", 1)), fall=ctable((t, "setup", 0)))
        setup[f] = dict(rise=ctable((t, "setup", 0)), fall=ctable((t, "setup", 1)))
        hold[t] = dict(fall=ctable((t, "hold", 1)), rise=ctable((t, "hold", 0)))
        hold[f] = dict(fall=ctable((t, "hold", 0)), rise=ctable((t, "hold", 1)))
    bench = dict(vectors={o: dict(zip("ab", delay_vectors(cell, o))) for o, _ in cell.outputs},
                 sensitising={t: sensitising(cell, t)[0] for t, _ in cell.inputs})
    data = dict(cell=cell.name, corner=corner, key=key, vdd=c["vdd"], temp=c["temp"],
                netlist=str(netlist.relative_to(kit.ROOT) if netlist.is_relative_to(kit.ROOT) else netlist),
                index=dict(pclk_trans=PCLK_TRANS, load=LOADS, data_trans=DATA_TRANS),
                bench=bench, arcs=arcs, energy_pj=energy, health=health, cap_pf=caps,
                setup=setup, hold=hold, runtime_s=round(time.time() - start, 1))
    write_atomic(cache, json.dumps(data, indent=1, sort_keys=True) + "\n")
    log(f"{cell.name} {corner}: done in {data['runtime_s']} s -> {cache}")
    return data


def resimulate_arc(cell, corner, netlist, i=0, run_dir=None):
    """One delay bench (clock transition index i) on `netlist`, outside the
    cache: {'per_load': [{output rail: {delay, trans, energy_pj, ...}}], 'cap'}
    to hold against the Liberty."""
    cell = describe.find(cell)
    subckt, ports = netlist_subckt(Path(netlist), cell)
    run_dir = Path(run_dir or cell.build / "char" / "resim" / f"{corner}_p{i}")
    if run_dir.exists():
        shutil.rmtree(run_dir)
    deck, vecs, m = delay_deck(cell, subckt, ports, corner, PCLK_TRANS[i])
    return delay_measure(spice.run(deck, run_dir, "delay", vecs), m)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m rovecrl.characterize")
    ap.add_argument("cell", help="a library cell name or a cell folder")
    ap.add_argument("--netlist")
    ap.add_argument("--corner", nargs="+", default=list(spice.CORNERS))
    ap.add_argument("--force", action="store_true")
    a = ap.parse_args(argv)
    for corner in a.corner:
        characterize(a.cell, corner, a.netlist, a.force)


if __name__ == "__main__":
    sys.exit(main())
