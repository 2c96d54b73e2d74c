"""Independent re-simulation of every Liberty entry type (docs/liberty.md).

    python -m rovecrl.resim [--lib FILE ...] [--corner tt ss] [--cell CELL|FOLDER] [--netlist N]

Reads a Liberty file and holds its numbers against ngspice benches of this
module's own, run on the cell's netlist (default: its Magic extraction) with
the kit's models: within arc_resim_rel or arc_resim_abs_ps (rovecrl.gates.
resim). It shares nothing with rovecrl.characterize but the netlist, the
models and runner (rovecrl.spice), the description (rovecrl.describe) and
the contract; it prints every compared point and exits 1 on a miss.

What it reads from the Liberty, and what it does with it (the bench
simulates what the Liberty says, so a damaged word fails in a bench, not in
a text compare):
- units, thresholds (input/output, slew lower/upper, slew derate) and the
  operating conditions (the corner is the one whose library name it carries;
  its voltage and temperature must be the corner's);
- every table's own index (template or inline) and variables. Delay,
  transition and power tables: every point of the first, middle and last
  row (all loads; the decks run them anyway). Constraint tables: [0][0],
  [mid][mid] and [last][last], each a search of its own;
- timing groups: related_pin (the bench drives the power clock only; any
  other pin gives no arc), timing_type (rising_edge / falling_edge: the
  clock edge the delay is measured from, so a falling_edge arc finds no
  output rise after it; setup_ / hold_ rising / falling: the edge a
  constraint is searched against), timing_sense (the bench sees a rail rise
  and its complement rise after the same rising edge: non_unate, or none);
- pin capacitance, internal_power rise_power / fall_power (0), leakage_power
  groups with their `when` (parsed into the DC state the bench sets), and
  cell_leakage_power (the cycle mean of the contract's states); a contract
  entry the Liberty lacks is a miss too.

Benches (their layout, source shapes and measurements are this module's):
- Delay, transition, energy, capacitance: one deck per power-clock
  transition of the delay index, one instance per (output pair, schedule,
  load) with its own sources. a is the first input vector in binary order
  (first pair most significant) with f = 1 whose complement has f = 0, b its
  complement. A rail's cycle runs from mid-wait to mid-wait; in it: the
  clock's threshold crossings, the rail's crossings after them, its last rise
  through the lower slew threshold before the upper one (none if the rail
  starts the cycle above RESIDUE_FRACTION of the peak), the swing gate at
  mid-hold (per rail, all three histories), the clock source's net energy
  over the period, each source's charge over its rising ramps (capacitance:
  the largest over every deck, cycle and load). Max step: ramp / STEPS_PER_RAMP.
- Setup and hold: per (data, clock transition) point and clock edge, one
  deck a round with one instance per (moving rail, kind, history, load), the
  loads those of the contract (the smallest, and the largest that passes
  the swing gate at that clock transition). The clock is the contract's
  four-phase trapezoid: the cycle before the tested one starts T = 4 r
  earlier whenever the data ramps fit (d <= r); slower data get only the
  wait they need (max(r, 3 d - 2 r)). Each instance bisects on the pass
  rule from a window that surely fails (setup: the rail starts to rise at
  the end of the hold phase; hold: it is gone when the clock starts) to one
  that surely passes (setup: fully up a data ramp before the clock starts;
  hold: it falls at the end of the hold phase; simulated if no candidate
  passed). An instance whose bracket lies at or below another's failing
  offset cannot set the bound and leaves the deck. A search stops at
  max(RES_ABS_PS, RES_REL x value) on the pass side, after at most
  BISECT_ROUNDS rounds. Max step: the shorter ramp / CONS_STEPS_PER_RAMP.
  Then the contract's promise that data arriving at the setup time
  (leaving at the hold time) give the right value with the rule's margin:
  every entry at the Liberty's own offset, in every history and both
  loads, must pass (a deck per entry: at the boundary an instance's verdict
  depends on the time steps its deck shares, so a damaged entry moves only
  its own); and, one deck per point and edge, the instance that set a
  bound must fail twice the resim tolerance (max(arc_resim_abs_ps,
  arc_resim_rel x value)) past the bisected boundary, so the boundary the
  Liberty is held to is one.
- Leakage: one DC operating point per state (an instance each; every
  input rail named by the `when`; the states of the contract only: the
  clock at the peak or at 0, with every valid input assignment and with
  every input rail at 0), its outputs steered by .nodeset to the value the
  state holds (the all-0 vector's with the clock up and the inputs at 0; 0
  with the clock at 0) and checked to keep it; the power every source of
  the cell's pins delivers, summed. cell_leakage_power and the leakage
  energy rise_power leaves out: 0.5 x the mean of the clock-high states +
  0.5 x the mean of the clock-low states (the energy over T = 4 r).

Each deck's measurements are cached by its text and this module's source
(build/<cell>/resim/runs/), the comparison by netlist, Liberty text, models
and method (build/<cell>/resim/<corner>-<hash>.json), so a damaged copy of a
Liberty re-simulates only the decks its damage changes. At most WORKERS
ngspice runs at a time, one thread each; every limit is a count of steps or
rounds.
"""
import argparse
import hashlib
import itertools
import json
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import config, describe, gates, kit, liberty, spice
from .files import subckt_ports, write_atomic

STEPS_PER_RAMP = 200          # delay/energy decks: max time step = ramp / 200
CONS_STEPS_PER_RAMP = 100     # constraint decks: the shorter ramp / 100
BISECT_ROUNDS = 40            # at most this many bisection rounds per search
RES_ABS_PS = 0.2              # a search stops at max(0.2 ps, 0.5 % of its value)
RES_REL = 0.005
WORKERS = spice.cores()       # ngspice runs at a time: one a core
RESIDUE_FRACTION = 0.10       # docs/liberty.md: a rail above this at the clock's ramp start
                              # rises from a residue and gives no transition
METHOD = dict(steps=STEPS_PER_RAMP, cons_steps=CONS_STEPS_PER_RAMP, rounds=BISECT_ROUNDS,
              res_abs=RES_ABS_PS, res_rel=RES_REL, residue=RESIDUE_FRACTION, v=3)

HISTORIES = {1: "rest", 2: "repeated", 4: "alternating"}   # delay bench: cycle -> history
_SOURCE = Path(__file__).read_text()                         # the measurements' code, in every cache key


def _sha(text):
    return hashlib.sha256(text.encode()).hexdigest()[:16]


def _liberty_limits():
    lib = config.raw()["liberty"]
    return dict(low=lib["hold_low_max_fraction"], high=lib["hold_high_min_fraction"],
                activity=lib["energy_activity"])


# =================================================================== Liberty
class LibertyView:
    """What the check reads of one Liberty library (units converted to ns,
    pF, pJ, nW, V)."""

    def __init__(self, text):
        tree = liberty.parse(text)
        libs = [(a, b) for n, a, b in tree if n == "library" and b is not None]
        if len(libs) != 1:
            raise ValueError(f"liberty: {len(libs)} library groups, expected 1")
        (args, body) = libs[0]
        self.name = args[0] if args else ""
        attrs = _attrs(body)
        self.time_ns = _unit(attrs.get("time_unit", ["1ns"])[0], {"ps": 1e-3, "ns": 1.0, "us": 1e3})
        cap = [a for n, a, b in body if n == "capacitive_load_unit" and b is None]
        self.cap_pf = (float(cap[0][0]) * {"ff": 1e-3, "pf": 1.0}[cap[0][1].lower()]) if cap else 1.0
        self.volt = _unit(attrs.get("voltage_unit", ["1V"])[0], {"mv": 1e-3, "v": 1.0})
        self.leak_nw = _unit(attrs.get("leakage_power_unit", ["1nW"])[0],
                             {"pw": 1e-3, "nw": 1.0, "uw": 1e3, "mw": 1e6})
        self.energy_pj = self.volt ** 2 * self.cap_pf

        def pct(name, default):
            return float(attrs.get(name, [default])[0]) / 100.0
        self.th = dict(in_rise=pct("input_threshold_pct_rise", 50), in_fall=pct("input_threshold_pct_fall", 50),
                       out_rise=pct("output_threshold_pct_rise", 50), out_fall=pct("output_threshold_pct_fall", 50),
                       slew_lo_rise=pct("slew_lower_threshold_pct_rise", 20),
                       slew_hi_rise=pct("slew_upper_threshold_pct_rise", 80),
                       slew_lo_fall=pct("slew_lower_threshold_pct_fall", 20),
                       slew_hi_fall=pct("slew_upper_threshold_pct_fall", 80))
        self.slew_derate = float(attrs.get("slew_derate_from_library", ["1"])[0])
        self.voltage = float(attrs["nom_voltage"][0]) * self.volt if "nom_voltage" in attrs else None
        self.temperature = float(attrs["nom_temperature"][0]) if "nom_temperature" in attrs else None
        for n, a, b in body:
            if n == "operating_conditions" and b is not None:
                oc = _attrs(b)
                if "voltage" in oc:
                    self.voltage = float(oc["voltage"][0]) * self.volt
                if "temperature" in oc:
                    self.temperature = float(oc["temperature"][0])
        self.templates = {}
        for n, a, b in body:
            if b is not None and n.endswith("_template") and a:
                t = _attrs(b)
                self.templates[a[0]] = dict(
                    var=[t.get("variable_1", [None])[0], t.get("variable_2", [None])[0]],
                    index=[_numbers(t["index_1"]) if "index_1" in t else None,
                           _numbers(t["index_2"]) if "index_2" in t else None])
        self.cells = {a[0]: b for n, a, b in body if n == "cell" and b is not None and a}

    def table(self, name, args, body, path):
        """{kind, path, var: [v1, v2], index: [i1, i2], values: rows} of a table group."""
        t = _attrs(body)
        tpl = self.templates.get(args[0]) if args else None
        if args and tpl is None and args[0] != "scalar":
            raise _Miss(f"{path}: template {args[0]} is not defined in the library")
        var = list(tpl["var"]) if tpl else [None, None]
        index = list(tpl["index"]) if tpl else [None, None]
        for k in (0, 1):
            if f"index_{k + 1}" in t:
                index[k] = _numbers(t[f"index_{k + 1}"])
        values = [_numbers([row]) for row in t.get("values", [])]
        if args and args[0] == "scalar" or (values and index == [None, None] and len(values) == 1
                                              and len(values[0]) == 1):
            return dict(kind=name, path=path, var=[], index=[], values=values)
        n1, n2 = len(index[0] or []), len(index[1] or [])
        if len(values) != n1 or any(len(r) != n2 for r in values):
            raise _Miss(f"{path}: values are {len(values)} x {len(values[0]) if values else 0}, "
                        f"the index {n1} x {n2}")
        return dict(kind=name, path=path, var=var, index=index, values=values)


class _Miss(Exception):
    pass


def _attrs(body):
    return {n: a for n, a, b in body if b is None}


def _numbers(args):
    out = []
    for a in args:
        out += [float(x) for x in a.split(",") if x.strip()]
    return out


def _unit(text, scale):
    m = re.fullmatch(r"\s*([0-9.]+)\s*([A-Za-z]+)\s*", text)
    if not m or m.group(2).lower() not in scale:
        raise ValueError(f"liberty: unit {text!r} not understood")
    return float(m.group(1)) * scale[m.group(2).lower()]


def _points(n1, n2, diagonal=False):
    """Table points to re-simulate: every column of the first, middle and last
    row; diagonal: [0][0], [mid][mid], [last][last] only."""
    rows = sorted({0, n1 // 2, n1 - 1})
    if diagonal:
        cols = sorted({0, n2 // 2, n2 - 1})
        return [(i, j) for i, j in zip(rows, cols)] if len(rows) == len(cols) else \
            [(0, 0), (n1 // 2, n2 // 2), (n1 - 1, n2 - 1)]
    return [(i, j) for i in rows for j in range(n2)]


# =================================================================== the cell
def _assignments(names):
    """Every 0/1 assignment of names in binary order (the first name the most
    significant bit)."""
    return [dict(zip(names, bits)) for bits in itertools.product((0, 1), repeat=len(names))]


def schedule_vectors(cell, out_true):
    """(a, b) for an output pair: a the first vector with f = 1 whose
    complement has f = 0, b that complement; if none, the first (f=1, f=0)
    pair in binary order with the most inputs switching."""
    names = [t for t, _ in cell.inputs]
    vs = _assignments(names)
    f = lambda v: cell.evaluate(out_true, v)
    for a in vs:
        b = {k: 1 - x for k, x in a.items()}
        if f(a) == 1 and f(b) == 0:
            return a, b
    best = None
    for a in vs:
        for b in vs:
            if f(a) == 1 and f(b) == 0:
                d = sum(a[k] != b[k] for k in names)
                if best is None or d > best[0]:
                    best = (d, a, b)
    if best is None:
        raise ValueError(f"{cell.path}: output {out_true} is constant; no arc to time")
    return best[1], best[2]


def sensitising(cell, in_true):
    """(assignment of the other input pairs, [decided output true rails]):
    the first assignment in binary order under which the pair decides an
    output."""
    others = [t for t, _ in cell.inputs if t != in_true]
    for v in _assignments(others):
        decided = [o for o, _ in cell.outputs
                   if cell.evaluate(o, dict(v, **{in_true: 0})) != cell.evaluate(o, dict(v, **{in_true: 1}))]
        if decided:
            return v, decided
    return None, []


def _rail_values(cell, vector):
    """{input rail: 0/1} of an input vector {true rail: value}."""
    out = {}
    for t, f in cell.inputs:
        out[t], out[f] = vector[t], 1 - vector[t]
    return out


def _partial_rails(cell, vector):
    """{input rail: 0/1} of the pairs a partial vector names."""
    return {k: v for k, v in _rail_values(cell, dict({t: 0 for t, _ in cell.inputs}, **vector)).items()
            if any(k in pr and pr[0] in vector for pr in cell.inputs)}


def _complement(cell, rail):
    return cell.pins[rail].pair


def _is_true(cell, rail):
    return cell.pins[rail].rail == "true"


def _netlist_text(netlist, cell):
    """The netlist's text for the deck (a .end line would end the deck)."""
    text = Path(netlist).read_text()
    ports = subckt_ports(netlist, cell.name)
    missing = [p for p in cell.pins if p.upper() not in {x.upper() for x in ports}
               and cell.pins[p].role != "ground"]
    if missing:
        raise ValueError(f"{netlist}: .subckt {cell.name} lacks ports {missing} of {cell.path}")
    lines = [ln for ln in text.splitlines() if ln.strip().lower() != ".end"]
    return "\n".join(lines) + "\n", ports


def _net(n, pin):
    return f"n{n}_{pin}".lower()


def _t(x):
    return f"{x:.9e}"


# =================================================================== runs
class Runner:
    """ngspice runs with their measurements cached by the deck's text."""

    def __init__(self, root):
        self.root = Path(root)
        self.count = 0
        self.cached = 0

    def run(self, deck, vectors, measure, tag):
        key = _sha(deck + json.dumps(vectors) + json.dumps(METHOD, sort_keys=True) + _SOURCE)
        d = self.root / f"{tag}-{key}"
        res = d / "measured.json"
        if res.is_file():
            self.cached += 1
            return json.loads(res.read_text())
        w = spice.run(deck, d, "bench", vectors)
        out = measure(w)
        write_atomic(res, json.dumps(out, indent=0, sort_keys=True) + "\n")
        dat = d / "bench.dat"
        if dat.exists():
            dat.unlink()       # the measurements stay; the waveforms are large
        self.count += 1
        return out


# ------------------------------------------------------------- waveform maths
def _window(t, y, t0, t1):
    m = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[m], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[m], [np.interp(t1, t, y)]))
    return tt, yy


def _crossings(t, y, level, t0, t1, rising=True):
    """Interpolated times in [t0, t1] where y crosses level upwards (or
    downwards)."""
    tt, yy = _window(t, y, t0, t1)
    a, b = yy[:-1], yy[1:]
    if rising:
        k = np.nonzero((a < level) & (b >= level))[0]
    else:
        k = np.nonzero((a > level) & (b <= level))[0]
    return [float(tt[i] + (level - a[i]) * (tt[i + 1] - tt[i]) / (b[i] - a[i])) for i in k]


def _integral(t, y, t0, t1):
    tt, yy = _window(t, y, t0, t1)
    return float(np.sum((yy[1:] + yy[:-1]) * np.diff(tt)) / 2)


def _extreme(t, y, t0, t1, fn):
    _, yy = _window(t, y, t0, t1)
    return float(fn(yy))


# =================================================================== sources
def _trapezoids(starts, r, hold, vdd):
    """The power clock: at each start a ramp r up, a hold, a ramp r down."""
    return _pulses([(s, s + r, s + r + hold, s + 2 * r + hold) for s in starts], vdd)


def _pulses(pulses, vdd):
    """[(rise start, rise end, fall start, fall end)] -> PWL text (0 V between)."""
    pts = [(0.0, 0.0)]
    for a, b, c, d in sorted(pulses):
        if a < pts[-1][0] or not a <= b <= c <= d:
            raise ValueError(f"resim: pulse {a, b, c, d} overlaps or is out of order")
        pts += [(a, 0.0), (b, vdd), (c, vdd), (d, 0.0)]
    return spice.pwl([p for i, p in enumerate(pts) if i == 0 or p[0] > pts[i - 1][0]])


def _ramp(transition_ns, lv, lo="slew_lo_rise", hi="slew_hi_rise"):
    """A linear ramp (s, 0 to 100 %) whose lo-hi time is the transition."""
    return transition_ns * lv.time_ns * 1e-9 * lv.slew_derate / (lv.th[hi] - lv.th[lo])


def _supply(cell, n, vdd, deck, conn):
    """A DC supply pin, if the cell has one, on a source of the instance's own."""
    if cell.supply:
        conn[cell.supply] = _net(n, cell.supply)
        deck.append(f"V{n}_{cell.supply} {_net(n, cell.supply)} 0 DC {vdd:g}")


def _header(corner, text, lv, what):
    th = " ".join(f"{k}={v:g}" for k, v in sorted(lv.th.items()))
    return [f"* rovecrl.resim {what}; thresholds {th}", spice.model_lines(corner).rstrip(), text.rstrip()]


# =================================================================== delay bench
def _event(t, vy, trig, st, ws, we, vdd, l50, llo, lhi):
    """A rail's rise in one cycle window [ws, we) (st: the clock's ramp
    start): its l50 crossing after the trigger, its first lhi crossing,
    every llo upward crossing, its level at st."""
    t50 = _crossings(t, vy, l50 * vdd, trig, we, True) if trig is not None else []
    hi = _crossings(t, vy, lhi * vdd, ws, we, True)
    return dict(t50=t50[0] if t50 else None, t_hi=hi[0] if hi else None,
                t_lo=_crossings(t, vy, llo * vdd, ws, we, True),
                v_start=float(np.interp(st, t, vy)) / vdd)


def delay_bench(cell, corner, netlist, p, loads, runner, lv, receiver_pf=None):
    """The delay and capacitance deck at power-clock transition p (Liberty
    units) with every load: {instance: measurements}. With receiver_pf (the
    energy deck): where a load exceeds it, the measured output pair drives a
    receiving stage of the cell on the next phase and the rest of the load
    as a capacitor."""
    text, ports = _netlist_text(netlist, cell)
    vdd = spice.CORNERS[corner]["vdd"]
    r = _ramp(p, lv)
    T = 4 * r
    starts = [2 * r + k * T for k in range(4)]
    pc = cell.power_clock
    rails_in = [x for pr in cell.inputs for x in pr]
    rails_out = [y for pr in cell.outputs for y in pr]
    deck = _header(corner, text, lv, f"delay bench, clock transition {p:g}")
    vectors, plan = [], []
    for o, (ot, of) in enumerate(cell.outputs):
        a, b = schedule_vectors(cell, ot)
        for s, (rail, seq) in enumerate(((ot, (a, a, b, a)), (of, (b, b, a, b)))):
            for j, c in enumerate(loads):
                n = f"o{o}s{s}l{j}"
                conn = {pc: _net(n, pc)}
                deck.append(f"V{n}_{pc} {_net(n, pc)} 0 {_trapezoids(starts, r, r, vdd)}")
                for x in rails_in:
                    pulses = [(st - r, st, st + r, st + 2 * r) for st, v in zip(starts, seq)
                              if _rail_values(cell, v)[x]]
                    deck.append(f"V{n}_{x} {_net(n, x)} 0 {_pulses(pulses, vdd)}")
                    conn[x] = _net(n, x)
                recv = receiver_pf is not None and c * lv.cap_pf > receiver_pf
                for y in rails_out:
                    conn[y] = _net(n, y)
                    cy = c * lv.cap_pf - (receiver_pf if recv and y in (ot, of) else 0.0)
                    deck.append(f"C{n}_{y} {_net(n, y)} 0 {cy * 1e-12:.9e}")
                _supply(cell, n, vdd, deck, conn)
                deck.append(spice.x_line(n, cell.name, ports, conn, str(netlist)).rstrip())
                if recv:
                    _receiver(cell, n, (_net(n, ot), _net(n, of)), starts, r, min(loads) * lv.cap_pf,
                              vdd, ports, netlist, deck)
                vectors += [f"v({_net(n, pc)})", f"i(V{n}_{pc})"] + [f"i(V{n}_{x})" for x in rails_in] + \
                           [f"v({_net(n, y)})" for y in rails_out]
                plan.append(dict(n=n, rail=rail, load=j,
                                 seq=[_rail_values(cell, v) for v in seq]))
    step = r / STEPS_PER_RAMP
    deck.append(f".tran {_t(step)} {_t(starts[-1] + T)} 0 {_t(step)}")
    th = lv.th

    def measure(w):
        t = w["time"]
        out = {}
        for pl in plan:
            n = pl["n"]
            vc, ic = w[f"v({_net(n, pc)})"], w[f"i(V{n}_{pc})"]
            cycles = {}
            for k, st in enumerate(starts, 1):
                end = st + T
                # a rail's cycle: from the middle of the clock's wait before
                # its rise to the middle of the wait after its fall
                ws, we = st - r / 2, end - r / 2
                up = _crossings(t, vc, th["in_rise"] * vdd, ws, we, True)
                dn = _crossings(t, vc, th["in_fall"] * vdd, ws, we, False)
                cyc = dict(start=st, end=end, ws=ws, we=we, mid_hold=st + 1.5 * r, fall_start=st + 2 * r,
                           clk_rise=up[0] if up else None, clk_fall=dn[0] if dn else None,
                           energy_pj=-_integral(t, vc * ic, st, end) * 1e12,
                           clk_charge_pf=-_integral(t, ic, st, st + r) / vdd * 1e12,
                           in_charge_pf={x: -_integral(t, w[f"i(V{n}_{x})"], st - r, st) / vdd * 1e12
                                         for x in rails_in if pl["seq"][k - 1][x]},
                           rails={})
                for y in rails_out:
                    vy = w[f"v({_net(n, y)})"]
                    ev = {}
                    for edge, trig in (("rising", cyc["clk_rise"]), ("falling", cyc["clk_fall"])):
                        ev[edge] = dict(
                            rise=_event(t, vy, trig, st, ws, we, vdd, th["out_rise"], th["slew_lo_rise"],
                                        th["slew_hi_rise"]),
                            # a logical fall of the complement, seen on this rail's rise
                            fall=_event(t, vy, trig, st, ws, we, vdd, 1 - th["out_fall"],
                                        1 - th["slew_hi_fall"], 1 - th["slew_lo_fall"]))
                    cyc["rails"][y] = dict(events=ev, v_mid_hold=float(np.interp(st + 1.5 * r, t, vy)))
                cycles[str(k)] = cyc
            out[n] = dict(rail=pl["rail"], load=pl["load"], cycles=cycles)
        return out

    tag = "delay" if receiver_pf is None else "energy"
    res = runner.run("\n".join(deck) + "\n", vectors, measure, f"{tag}_{corner}_p{p:g}")
    return dict(p=p, r=r, vdd=vdd, loads=list(loads), inst=res)


def _receiver(cell, n, pair, starts, r, load_pf, vdd, ports, netlist, deck):
    """A stage of the cell on the next phase (its clock a ramp later), its
    first input pair on `pair`, its other pairs at the sensitising
    assignment as pulses of its previous phase, load_pf on its outputs."""
    m = f"{n}r"
    pc = cell.power_clock
    conn = {pc: _net(m, pc)}
    deck.append(f"V{m}_{pc} {_net(m, pc)} 0 {_trapezoids([s + r for s in starts], r, r, vdd)}")
    first = cell.inputs[0]
    conn[first[0]], conn[first[1]] = pair
    sens, _ = sensitising(cell, first[0])
    for x, v in _partial_rails(cell, sens or {}).items():
        pulses = [(s, s + r, s + 2 * r, s + 3 * r) for s in starts] if v else []
        conn[x] = _net(m, x)
        deck.append(f"V{m}_{x} {_net(m, x)} 0 {_pulses(pulses, vdd)}")
    for y in [y for pr in cell.outputs for y in pr]:
        conn[y] = _net(m, y)
        deck.append(f"C{m}_{y} {_net(m, y)} 0 {load_pf * 1e-12:.9e}")
    _supply(cell, m, vdd, deck, conn)
    deck.append(spice.x_line(m, cell.name, ports, conn, str(netlist)).rstrip())


# ------------------------------------------------------------- its figures
def _inst(bench, rail, j):
    for m in bench["inst"].values():
        if m["rail"] == rail and m["load"] == j:
            return m
    raise KeyError(rail)


def swing_ok(cell, bench, j):
    """{output rail: True/False}: the rail's high at mid-hold at least
    swing_high_min_fraction of the peak and its complement's at most
    swing_low_max_fraction, in every history of its schedule."""
    hi, lo = config.gate("swing_high_min_fraction"), config.gate("swing_low_max_fraction")
    vdd = bench["vdd"]
    out = {}
    for ot, of in cell.outputs:
        for x, xb in ((ot, of), (of, ot)):
            m = _inst(bench, x, j)
            out[x] = all(m["cycles"][str(k)]["rails"][x]["v_mid_hold"] >= hi * vdd and
                         m["cycles"][str(k)]["rails"][xb]["v_mid_hold"] <= lo * vdd for k in HISTORIES)
    return out


def arc_figures(cell, bench, j, rail, edge, sense):
    """cell_<sense> and <sense>_transition of `rail` at load j, measured
    from the clock's `edge` ('rising'/'falling'): the max over histories, in
    s, with (why not, valid). sense 'rise': the rail's own rise; 'fall': the
    complement's rise. The transition runs from the rail's last rise
    through the lower slew threshold before it reaches the upper one; a
    history in which the rail starts the cycle (the clock's ramp start)
    above RESIDUE_FRACTION of the peak gives none."""
    x = rail if sense == "rise" else _complement(cell, rail)
    m = _inst(bench, x, j)
    valid = swing_ok(cell, bench, j)[x]
    delays, trans = [], []
    for k in HISTORIES:
        cyc = m["cycles"][str(k)]
        e = cyc["rails"][x]["events"][edge][sense]
        trig = cyc["clk_rise" if edge == "rising" else "clk_fall"]
        if not valid and edge == "rising":
            # no valid level: the contract's bound at the start of the clock's fall
            fs = cyc["fall_start"]
            end = e["t_hi"] if e["t_hi"] is not None and e["t_hi"] < fs else fs
            lo = [u for u in e["t_lo"] if u <= end]
            delays.append(fs - trig)
            trans.append(fs - (lo[-1] if lo else trig))
            continue
        if trig is None or e["t50"] is None or e["t_hi"] is None:
            return None, None, (f"no {x} rise after the clock's {edge} edge in cycle {k} "
                                f"({HISTORIES[k]})"), valid
        delays.append(e["t50"] - trig)
        lo = [u for u in e["t_lo"] if u <= e["t_hi"]]
        if e["v_start"] <= RESIDUE_FRACTION and lo:
            trans.append(e["t_hi"] - lo[-1])
    if not trans:
        return max(delays), None, f"{x} starts every history on a residue: no transition", valid
    return max(delays), max(trans), None, valid


def energy_figure(cell, bench, j, rail, leak_nw):
    """rise_power of `rail` (pJ) from the energy deck: the power clock's net
    energy per period in its schedule's repeated and alternating cycles,
    weighted by the data activity, less the leakage energy of the period
    (leak_nw: the mean power over it), over the number of output pairs."""
    m = _inst(bench, rail, j)
    a = _liberty_limits()["activity"]
    e = (1 - a) * m["cycles"]["2"]["energy_pj"] + a * m["cycles"]["4"]["energy_pj"]
    return (e - leak_nw * 1e-9 * 4 * bench["r"] * 1e12) / len(cell.outputs)


def period_leakage(cell, leak_by):
    """The mean leakage power (nW) over a four-phase cycle: the clock is up
    half of it (the mean of the contract's states with the clock high) and
    down the other half (the mean of those with the clock low); None unless
    every contract state was simulated and held its outputs."""
    pc = cell.power_clock
    states = _canonical(cell)
    if any(st not in leak_by or not leak_by[st]["held"] for st in states):
        return None
    hi = [leak_by[st]["nw"] for st in states if dict(st)[pc]]
    lo = [leak_by[st]["nw"] for st in states if not dict(st)[pc]]
    return 0.5 * sum(hi) / len(hi) + 0.5 * sum(lo) / len(lo)


def _canonical(cell):
    return [tuple(s.items()) for s in leakage_states(cell)]


def cap_figures(cell, benches):
    """{input pin: pF}: the largest charge / peak over every rising ramp of
    every given delay bench."""
    out = {}
    for b in benches:
        for m in b["inst"].values():
            for cyc in m["cycles"].values():
                out[cell.power_clock] = max(out.get(cell.power_clock, -1e9), cyc["clk_charge_pf"])
                for x, q in cyc["in_charge_pf"].items():
                    out[x] = max(out.get(x, -1e9), q)
    return out


# =================================================================== setup and hold
KINDS = ("setup", "hold")
CONS_HISTORIES = ("rest", "repeated", "alternating")


def _cons_timing(r, d, lv):
    """Times of the constraint bench (s): the clock's cycles start at t1 and
    t2, and the bench ends half a ramp after the clock starts to fall. Cycle
    1's data are fully up when the clock starts and gone a data ramp after
    its hold begins. t2 - t1 is the four-phase period 4 r (wait r) as long
    as the data fit; slower data get the least wait that lets a rail's
    cycle-2 pulse start (a data ramp before it is up, a data ramp before the
    clock) after its cycle-1 pulse ends."""
    t1 = d + r
    t2 = t1 + max(4 * r, r + 3 * d)
    return t1, t2, t2 + 2.5 * r


def _edge_time(t2, r, edge, lv):
    """The clock's threshold crossing of cycle 2 on its rising or falling edge."""
    if edge == "rising":
        return t2 + lv.th["in_rise"] * r
    return t2 + 2 * r + (1 - lv.th["in_fall"]) * r


def cons_window(kind, edge, r, d, lv):
    """(fail end, pass end) of a search (s): setup, the data rail starts to
    rise at the end of the hold phase / is fully up a data ramp before the
    clock starts; hold, it is gone when the clock starts / starts to fall at
    the end of the hold phase."""
    t1, t2, _ = _cons_timing(r, d, lv)
    tref = _edge_time(t2, r, edge, lv)
    if kind == "setup":
        th = lv.th["in_rise"]
        return tref - (t2 + 2 * r) - th * d, tref - (t2 - 2 * d) - th * d
    th = 1 - lv.th["in_fall"]
    return (t2 - d) + th * d - tref, (t2 + 2 * r) + th * d - tref


def constraint_deck(cell, corner, netlist, q, p, cands, runner, lv, rnd):
    """One round: every candidate (kind, edge, moving rail, history, load pF,
    offset s) an instance of its own; -> [pass flags], [margins]."""
    text, ports = _netlist_text(netlist, cell)
    vdd = spice.CORNERS[corner]["vdd"]
    lim = _liberty_limits()
    r, d = _ramp(p, lv), _ramp(q, lv)
    t1, t2, tstop = _cons_timing(r, d, lv)
    pc = cell.power_clock
    rails_in = [x for pr in cell.inputs for x in pr]
    rails_out = [y for pr in cell.outputs for y in pr]
    deck = _header(corner, text, lv, f"constraint bench, data {q:g}, clock {p:g}, round {rnd}")
    vectors, checks = [], []
    for i, (kind, edge, m, hist, load, x) in enumerate(cands):
        n = f"c{i}"
        tested = next(pr for pr in cell.inputs if m in pr)
        mb = _complement(cell, m)
        sens, decided = sensitising(cell, tested[0])
        value = {tested[0]: 1 if _is_true(cell, m) else 0}
        pulses = {xr: [] for xr in rails_in}
        for pin, v in _partial_rails(cell, sens or {}).items():
            if v:
                for tk in (t1, t2):
                    pulses[pin].append((tk - d, tk, tk + r, tk + r + d))
        if hist != "rest":
            pulses[m if hist == "repeated" else mb].append((t1 - d, t1, t1 + r, t1 + r + d))
        tref = _edge_time(t2, r, edge, lv)
        if kind == "setup":
            a = tref - x - lv.th["in_rise"] * d
            fall = max(t2 + 2 * r, a + d)
            pulses[m].append((a, a + d, fall, fall + d))
        else:
            c = tref + x - (1 - lv.th["in_fall"]) * d
            pulses[m].append((t2 - 2 * d, t2 - d, c, c + d))
        conn = {pc: _net(n, pc)}
        deck.append(f"V{n}_{pc} {_net(n, pc)} 0 {_trapezoids([t1, t2], r, r, vdd)}")
        for xr in rails_in:
            deck.append(f"V{n}_{xr} {_net(n, xr)} 0 {_pulses(pulses[xr], vdd)}")
            conn[xr] = _net(n, xr)
        for y in rails_out:
            conn[y] = _net(n, y)
            deck.append(f"C{n}_{y} {_net(n, y)} 0 {load * lv.cap_pf * 1e-12:.9e}")
        _supply(cell, n, vdd, deck, conn)
        deck.append(spice.x_line(n, cell.name, ports, conn, str(netlist)).rstrip())
        vals = dict(sens or {}, **value)
        pairs = []
        for ot, of in cell.outputs:
            if ot in decided:
                hi, lo = (ot, of) if cell.evaluate(ot, vals) else (of, ot)
                pairs.append((_net(n, hi), _net(n, lo)))
                vectors += [f"v({_net(n, hi)})", f"v({_net(n, lo)})"]
        checks.append(pairs)
    step = min(r, d) / CONS_STEPS_PER_RAMP
    deck.append(f".tran {_t(step)} {_t(tstop)} 0 {_t(step)}")

    def measure(w):
        t = w["time"]
        flags, margins = [], []
        for pairs in checks:
            ok, mg = True, []
            for hi, lo in pairs:
                low_max = _extreme(t, w[f"v({lo})"], t2 + r, t2 + 2 * r, np.max) / vdd
                high_min = _extreme(t, w[f"v({hi})"], t2 + 1.5 * r, t2 + 2 * r, np.min) / vdd
                ok = ok and low_max <= lim["low"] and high_min >= lim["high"]
                mg.append((low_max, high_min))
            flags.append(ok)
            margins.append(mg)
        return dict(flags=flags, margins=margins)

    return runner.run("\n".join(deck) + "\n", vectors, measure,
                      f"cons_{corner}_q{q:g}_p{p:g}_{cands[0][1]}_r{rnd}")


def constraint_search(cell, corner, netlist, q, p, jobs, loads, runner, lv):
    """{(kind, edge, moving rail): result}: the bound over histories and
    loads of the smallest passing offset (s), found by bisection of each
    (history, load) instance; dict(value, by={(history, load): value},
    rounds, bound=True if the pass side reached the window's fail end,
    never=True if the window's pass end fails)."""
    r, d = _ramp(p, lv), _ramp(q, lv)
    inst = {}
    for job in jobs:
        lo, hi = cons_window(job[0], job[1], r, d, lv)
        for hist in CONS_HISTORIES:
            for load in loads:
                inst[job + (hist, load)] = dict(lo=lo, hi=hi, lo0=lo, hi0=hi, active=True, hi_seen=False)
    rounds = 0

    def res(v):
        return max(RES_ABS_PS * 1e-12, RES_REL * abs(v))

    for rnd in range(BISECT_ROUNDS):
        # an instance whose bracket lies at or below another's known-fail
        # offset cannot set its job's bound
        for job in jobs:
            mine = {k: v for k, v in inst.items() if k[:3] == job}
            floor = max(v["lo"] for v in mine.values())
            for k, v in mine.items():
                if v["active"] and v["hi"] <= floor and v["hi"] < max(w["hi"] for w in mine.values()):
                    v["active"] = False
        todo = [k for k, v in inst.items() if v["active"] and v["hi"] - v["lo"] > res(v["hi"])]
        if not todo:
            break
        cands = [k + ((inst[k]["lo"] + inst[k]["hi"]) / 2,) for k in todo]
        out = constraint_deck(cell, corner, netlist, q, p, cands, runner, lv, rnd)
        rounds += 1
        for k, c, ok in zip(todo, cands, out["flags"]):
            if ok:
                inst[k]["hi"], inst[k]["hi_seen"] = c[-1], True
            else:
                inst[k]["lo"] = c[-1]
    # the window's pass end, where no candidate passed: simulate it
    unseen = [k for k, v in inst.items() if v["active"] and not v["hi_seen"]]
    if unseen:
        cands = [k + (inst[k]["hi0"],) for k in unseen]
        out = constraint_deck(cell, corner, netlist, q, p, cands, runner, lv, "end")
        for k, ok in zip(unseen, out["flags"]):
            inst[k]["never"] = not ok
    result = {}
    for job in jobs:
        mine = {k: v for k, v in inst.items() if k[:3] == job}
        by = {f"{k[3]}@{k[4]:g}": v["hi"] for k, v in mine.items() if v["active"]}
        top = max(mine.items(), key=lambda kv: kv[1]["hi"])
        result[job] = dict(value=top[1]["hi"], by=by, worst=f"{top[0][3]}@{top[0][4]:g}",
                           worst_key=list(top[0][3:]), rounds=rounds,
                           never=any(v.get("never") for v in mine.values()),
                           bound=top[1]["hi"] - top[1]["lo0"] <= res(top[1]["hi"]) * 1.0001)
    return result


def resim_tolerance(v):
    """The gate's tolerance for a time v (s): max(arc_resim_abs_ps, arc_resim_rel x |v|)."""
    return max(config.gate("arc_resim_abs_ps") * 1e-12, config.gate("arc_resim_rel") * abs(v))


def verify_offsets(kind, edge, r, d, lv, x):
    """(offset the bench can draw, note): an offset beyond the window's pass
    end (setup: the rail would rise into its cycle-1 pulse) is drawn at the
    pass end, one below its fail end at the fail end (hold: the rail would
    fall before it rose)."""
    lo, hi = cons_window(kind, edge, r, d, lv)
    if x > hi:
        return hi, f"drawn at the window's pass end {hi * 1e9:.6g} ns"
    if x < lo:
        return lo, f"drawn at the window's fail end {lo * 1e9:.6g} ns"
    return x, ""


def constraint_verify(cell, corner, netlist, q, p, at_lib, past, loads, runner, lv):
    """One deck of the checks around a point's searches (docs/liberty.md:
    data that arrive at the setup time or leave at the hold time give the
    right value with the rule's margin):
    at_lib [(kind, edge, moving rail, offset s)]: the Liberty's value, every
    history and load; past {job: (history, load, offset s)}: the job's bound
    instance twice the resim tolerance past the bisected boundary, on the
    failing side. -> dict(at_lib={(job, offset): [(history, load, pass,
    margins)]}, past={job: (pass, margins, offset drawn, note)})."""
    r, d = _ramp(p, lv), _ramp(q, lv)
    cands, where = [], []
    for kind, edge, m, x in at_lib:
        xd, _ = verify_offsets(kind, edge, r, d, lv, x)
        for hist in CONS_HISTORIES:
            for load in loads:
                cands.append((kind, edge, m, hist, load, xd))
                where.append(("lib", (kind, edge, m), x, hist, load))
    for job, (hist, load, x) in sorted(past.items()):
        xd, note = verify_offsets(job[0], job[1], r, d, lv, x)
        cands.append(job + (hist, load, xd))
        where.append(("past", job, xd, hist, note))
    if not cands:
        return dict(at_lib={}, past={})
    tag = "past" if not at_lib else f"lib_{at_lib[0][2]}_{at_lib[0][0]}"
    out = constraint_deck(cell, corner, netlist, q, p, cands, runner, lv, tag)
    res = dict(at_lib={}, past={})
    for w, ok, mg in zip(where, out["flags"], out["margins"]):
        if w[0] == "lib":
            res["at_lib"].setdefault((w[1], w[2]), []).append((w[3], w[4], ok, mg))
        else:
            res["past"][w[1]] = (ok, mg, w[2], w[4])
    return res


# =================================================================== leakage
def held_outputs(cell, st):
    """{output rail: 0/1} a leakage state {pin: 0/1} holds (docs/liberty.md):
    with the clock at its peak the function of the state's input vector,
    the all-0 vector where every input rail is at 0 (the hold phase after
    the inputs returned); with the clock at 0 every output rail at 0."""
    out = {}
    if st[cell.power_clock]:
        vec = {t: st[t] for t, _ in cell.inputs}
        for ot, of in cell.outputs:
            out[ot] = cell.evaluate(ot, vec)
            out[of] = 1 - out[ot]
    else:
        out = {y: 0 for pr in cell.outputs for y in pr}
    return out


def leakage_bench(cell, corner, netlist, states, runner, lv):
    """[dict(nw, held)] of each state {pin: 0/1} (power clock and every input
    rail): DC operating point, the power every source of the cell's pins
    delivers, summed; the outputs are steered to the value the state holds
    (.nodeset: with the clock up and the inputs at 0 the cross-coupled pair
    has more than one solution), and held says whether the solution kept
    it: the value's high rail at least swing_high_min_fraction of the peak,
    the low rail at most swing_low_max_fraction (with the clock up and the
    inputs at 0 no pull-down is on and the low rail sits where the leakages
    of its off transistors balance, about two thirds of the peak on the
    buffer: there the low rail only has to stay below the high one); with
    the clock at 0 every rail at most swing_low_max_fraction."""
    text, ports = _netlist_text(netlist, cell)
    vdd = spice.CORNERS[corner]["vdd"]
    pc = cell.power_clock
    rails_in = [x for pr in cell.inputs for x in pr]
    deck = _header(corner, text, lv, "leakage bench")
    vectors, srcs = [], []
    for i, st in enumerate(states):
        n = f"k{i}"
        conn, mine = {}, []
        for pin in [pc] + rails_in + ([cell.supply] if cell.supply else []):
            conn[pin] = _net(n, pin)
            on = st.get(pin) or pin == cell.supply
            deck.append(f"V{n}_{pin} {_net(n, pin)} 0 DC {vdd if on else 0.0:g}")
            vectors += [f"v({_net(n, pin)})", f"i(V{n}_{pin})"]
            mine.append(pin)
        want = held_outputs(cell, st)
        for y in [y for pr in cell.outputs for y in pr]:
            conn[y] = _net(n, y)
            vectors.append(f"v({_net(n, y)})")
        deck.append(spice.x_line(n, cell.name, ports, conn, str(netlist)).rstrip())
        deck.append(".nodeset " + " ".join(f"v({_net(n, y)})={vdd * v:g}" for y, v in want.items()))
        srcs.append((n, mine, want))
    deck.append(".tran 1e-12 1e-11")
    hi, lo = config.gate("swing_high_min_fraction"), config.gate("swing_low_max_fraction")

    def measure(w):
        out = []
        for (n, mine, want), st in zip(srcs, states):
            nw = sum(-float(w[f"v({_net(n, pin)})"][0]) * float(w[f"i(V{n}_{pin})"][0]) for pin in mine) * 1e9
            got = {y: float(w[f"v({_net(n, y)})"][0]) / vdd for y in want}
            floating = st[pc] and not any(st[x] for x in rails_in)
            held = True
            for ot, of in cell.outputs:
                h, l = (ot, of) if want[ot] else (of, ot)
                if not st[pc]:
                    held = held and got[ot] <= lo and got[of] <= lo
                elif floating:
                    # no pull-down is on: the low rail sits where the leakages
                    # balance; the latch holds the value by its order
                    held = held and got[h] >= hi and got[l] < got[h]
                else:
                    held = held and got[h] >= hi and got[l] <= lo
            out.append(dict(nw=nw, held=held, outputs=got, floating=bool(floating)))
        return out

    return runner.run("\n".join(deck) + "\n", vectors, measure, f"leak_{corner}")


# =================================================================== the check
DELAY_TABLES = {"cell_rise": ("rise", "delay"), "cell_fall": ("fall", "delay"),
                "rise_transition": ("rise", "trans"), "fall_transition": ("fall", "trans")}
POWER_TABLES = ("rise_power", "fall_power")
# table variables -> what the bench sets
P_VARS = ("input_net_transition", "input_transition_time", "related_pin_transition")
LOAD_VARS = ("total_output_net_capacitance",)
Q_VARS = ("constrained_pin_transition",)
CONS_TYPES = {f"{k}_{e}": (k, e) for k in KINDS for e in ("rising", "falling")}
EDGE_TYPES = {"rising_edge": "rising", "falling_edge": "falling"}


def parse_when(text, cell):
    """A leakage state from a `when` (a conjunction of literals: & * or
    space between, ! or a trailing ' for not) -> {pin: 0/1}, or raise."""
    s = text.strip()
    if re.search(r"[|^+()]", s):
        raise _Miss(f"when \"{text}\" is not one state (only a conjunction of literals sets one)")
    state = {}
    for lit in [w for w in re.split(r"[&*\s]+", s) if w]:
        neg = lit.startswith("!") or lit.endswith("'")
        name = lit.strip("!'")
        if name not in cell.pins or cell.pins[name].role not in ("power_clock", "dual_in"):
            raise _Miss(f"when \"{text}\": '{name}' is no input or power-clock pin of {cell.name}")
        if name in state and state[name] != (0 if neg else 1):
            raise _Miss(f"when \"{text}\" sets {name} both ways")
        state[name] = 0 if neg else 1
    pc = cell.power_clock
    if pc not in state:
        raise _Miss(f"when \"{text}\" leaves the power clock {pc} open: no DC state")
    rails = [x for pr in cell.inputs for x in pr]
    if any(x not in state for x in rails):
        raise _Miss(f"when \"{text}\" leaves input rail(s) "
                    f"{', '.join(x for x in rails if x not in state)} open: no DC state")
    st = {k: state[k] for k in [pc] + rails}
    if any(st[t] and st[f] for t, f in cell.inputs) or \
            len({st[t] + st[f] for t, f in cell.inputs}) > 1:
        raise _Miss(f"when \"{text}\": no state of the contract (every input pair valid, "
                    "or every input rail at 0)")
    return st


def leakage_states(cell):
    """The contract's states: the clock at its peak, then at 0, each with
    every valid input assignment and with every input rail at 0."""
    pc = cell.power_clock
    out = []
    for clk in (1, 0):
        out += [dict({pc: clk}, **_rail_values(cell, v)) for v in _assignments([t for t, _ in cell.inputs])]
        out.append(dict({pc: clk}, **{x: 0 for pr in cell.inputs for x in pr}))
    return out


def _state_text(cell, st):
    return "&".join(k if v else f"!{k}" for k, v in st.items())


class Plan:
    """What one cell of one Liberty asks the benches for, and how each
    answer is compared."""

    def __init__(self, lv, corner, cell, netlist, kinds=None):
        self.lv, self.corner, self.cell, self.netlist = lv, corner, cell, Path(netlist)
        self.kinds = set(kinds) if kinds else None
        self.entries, self.misses, self.notes = [], [], []
        self.delay_p, self.delay_loads, self.extra_p = set(), set(), set()
        self.cons = {}             # (q, p) -> set of jobs
        self.leak = []             # states (tuples of items)
        self.results = {}

    def wants(self, kind):
        return kind is None or self.kinds is None or kind in self.kinds

    def miss(self, text, kind=None):
        if self.wants(kind):
            self.misses.append(f"{self.corner} {self.cell.name}: {text}")

    def add(self, entry):
        if self.wants(entry["kind"] if entry["kind"] != "cell_leak" else "leak"):
            self.entries.append(entry)
            return True
        return False


def _table_kind(name):
    if name in DELAY_TABLES:
        return "arc"
    if name.endswith("_power"):
        return "power"
    if name.endswith("_constraint"):
        return "cons"
    return None


def _var_index(table, names):
    for k, v in enumerate(table["var"]):
        if v in names:
            return k
    return None


def plan_cell(lv, corner, cell, netlist, kinds=None):
    """The plan of one cell: kinds (arc, power, cap, cons, leak; default
    all) limits the entries re-simulated."""
    pl = Plan(lv, corner, cell, netlist, kinds)
    body = lv.cells.get(cell.name)
    if body is None:
        pl.miss(f"no cell group in the Liberty")
        return pl
    pc = cell.power_clock
    rails_in = [x for pr in cell.inputs for x in pr]
    rails_out = [y for pr in cell.outputs for y in pr]
    seen = set()          # (pin, what) that the Liberty gives, for the coverage check
    for n, a, b in body:
        if n == "pin" and b is not None:
            pin = a[0] if a else ""
            if pin not in cell.pins:
                pl.miss(f"pin({pin}): no such pin in {cell.path}")
                continue
            _plan_pin(pl, pin, b, seen)
        elif n == "leakage_power" and b is not None:
            at = _attrs(b)
            when = at.get("when", [""])[0]
            where = f"leakage_power(when {when or '-'})"
            try:
                if "value" not in at:
                    raise _Miss(f"{where}: no value")
                st = parse_when(when, cell) if when else None
                if st is None:
                    raise _Miss(f"{where}: no when: the bench cannot tell which state it is")
            except _Miss as e:
                pl.miss(str(e), "leak")
                continue
            key = tuple(st.items())
            seen.add(("leak", key))
            if pl.add(dict(kind="leak", path=where, state=key,
                           lib=float(at["value"][0]) * lv.leak_nw, time=False, unit="nW")) \
                    and key not in pl.leak:
                pl.leak.append(key)
        elif n == "cell_leakage_power" and b is None:
            seen.add(("cell_leak",))
            pl.add(dict(kind="cell_leak", path="cell_leakage_power",
                        lib=float(a[0]) * lv.leak_nw, time=False, unit="nW"))
    for st in leakage_states(cell):
        key = tuple(st.items())
        if pl.wants("leak") and key not in pl.leak:
            pl.leak.append(key)
        if ("leak", key) not in seen:
            pl.miss(f"no leakage_power group with when \"{_state_text(cell, st)}\"", "leak")
    if ("cell_leak",) not in seen:
        pl.miss("no cell_leakage_power", "leak")
    for pin in [pc] + rails_in:
        if (pin, "cap") not in seen:
            pl.miss(f"pin({pin}): no capacitance", "cap")
    for x in rails_in:
        for kind in KINDS:
            for t in ("rise_constraint", "fall_constraint"):
                if (x, kind, t) not in seen:
                    pl.miss(f"pin({x}): no {kind} {t} related to {pc}", "cons")
    for y in rails_out:
        for t in DELAY_TABLES:
            if (y, t) not in seen:
                pl.miss(f"pin({y}): no {t} related to {pc}", "arc")
        if (y, "rise_power") not in seen:
            pl.miss(f"pin({y}): no rise_power related to {pc}", "power")
    return pl


def _plan_pin(pl, pin, body, seen):
    lv, cell = pl.lv, pl.cell
    pc = cell.power_clock
    role = cell.pins[pin].role
    at = _attrs(body)
    base = f"pin({pin})"
    if "capacitance" in at:
        if role in ("dual_in", "power_clock"):
            seen.add((pin, "cap"))
            pl.add(dict(kind="cap", path=f"{base}/capacitance", pin=pin,
                        lib=float(at["capacitance"][0]) * lv.cap_pf, time=False, unit="pF"))
        else:
            pl.notes.append(f"{base}/capacitance: no definition for a {role} pin; not re-simulated")
    for n, a, b in body:
        if b is None or n not in ("timing", "internal_power"):
            continue
        g = _attrs(b)
        rel = g.get("related_pin", [None])[0]
        ttype = g.get("timing_type", [None])[0]
        sense = g.get("timing_sense", [None])[0]
        gpath = f"{base}/{liberty.group_key(n, a, b)}"
        tables = []
        for tn, ta, tb in b:
            if tb is not None:
                try:
                    tables.append(lv.table(tn, ta, tb, f"{gpath}/{tn}"))
                except _Miss as e:
                    pl.miss(str(e), _table_kind(tn))
        gkind = "power" if n == "internal_power" else ("arc" if role == "dual_out" else "cons")
        if rel != pc:
            pl.miss(f"{gpath}: related_pin {rel!r}: the bench drives edges of the power clock "
                    f"{pc} only; it finds no arc or check from {rel!r}", gkind)
            continue
        if n == "internal_power":
            if role != "dual_out":
                pl.notes.append(f"{gpath}: internal power of a {role} pin has no definition; not re-simulated")
                continue
            for t in tables:
                if t["kind"] not in POWER_TABLES:
                    pl.miss(f"{t['path']}: {t['kind']} has no bench", "power")
                    continue
                seen.add((pin, t["kind"]))
                _plan_grid(pl, t, dict(kind="power", rail=pin, which=t["kind"], time=False, unit="pJ"),
                           lv.energy_pj)
            continue
        if role == "dual_out":
            if ttype not in EDGE_TYPES:
                pl.miss(f"{gpath}: timing_type {ttype}: the bench knows the output arcs rising_edge "
                        "and falling_edge of the power clock only", "arc")
                continue
            for t in tables:
                if t["kind"] not in DELAY_TABLES:
                    pl.miss(f"{t['path']}: {t['kind']} has no bench", "arc")
                    continue
                seen.add((pin, t["kind"]))
                sense_rf, fig = DELAY_TABLES[t["kind"]]
                _plan_grid(pl, t, dict(kind="arc", rail=pin, sense=sense_rf, fig=fig,
                                       edge=EDGE_TYPES[ttype], timing_sense=sense, time=True, unit="ns"),
                           lv.time_ns)
        elif role == "dual_in":
            if ttype not in CONS_TYPES:
                pl.miss(f"{gpath}: timing_type {ttype}: the bench knows setup_/hold_ rising/falling only",
                        "cons")
                continue
            kind, edge = CONS_TYPES[ttype]
            for t in tables:
                if t["kind"] not in ("rise_constraint", "fall_constraint"):
                    pl.miss(f"{t['path']}: {t['kind']} has no bench", "cons")
                    continue
                seen.add((pin, kind, t["kind"]))
                rising = t["kind"] == "rise_constraint"
                # setup: the rail that rises; hold: the rail that returns to 0
                moving = pin if (kind == "setup") == rising else _complement(cell, pin)
                _plan_cons(pl, t, dict(kind="cons", pin=pin, job=(kind, edge, moving), time=True, unit="ns"))
        else:
            pl.miss(f"{gpath}: a timing group on a {role} pin has no bench")


def _plan_grid(pl, t, what, scale):
    kp, kl = _var_index(t, P_VARS), _var_index(t, LOAD_VARS)
    if kp is None or kl is None or len(t["var"]) != 2:
        pl.miss(f"{t['path']}: variables {t['var']}: the bench sets a clock transition and a load",
                what["kind"])
        return
    n1, n2 = len(t["values"]), len(t["values"][0]) if t["values"] else 0
    for i, j in _points(n1, n2):
        p = t["index"][kp][i if kp == 0 else j]
        c = t["index"][kl][i if kl == 0 else j]
        pl.delay_p.add(p)
        pl.delay_loads.add(c)
        pl.add(dict(what, path=f"{t['path']}/values[{i}][{j}]", p=p, load=c,
                    lib=t["values"][i][j] * scale, at=f"clock {p:g}, load {c:g}"))


def _plan_cons(pl, t, what):
    kq, kp = _var_index(t, Q_VARS), _var_index(t, P_VARS)
    if kq is None or kp is None or len(t["var"]) != 2:
        pl.miss(f"{t['path']}: variables {t['var']}: the bench sets a data and a clock transition", "cons")
        return
    n1, n2 = len(t["values"]), len(t["values"][0]) if t["values"] else 0
    for i, j in _points(n1, n2, diagonal=True):
        q = t["index"][kq][i if kq == 0 else j]
        p = t["index"][kp][i if kp == 0 else j]
        if pl.add(dict(what, path=f"{t['path']}/values[{i}][{j}]", q=q, p=p,
                       lib=t["values"][i][j] * pl.lv.time_ns, at=f"data {q:g}, clock {p:g}")):
            pl.cons.setdefault((q, p), set()).add(what["job"])
            pl.extra_p.add(p)


def _pool_map(jobs):
    """Run [(key, fn, args)] WORKERS at a time -> {key: result}."""
    with ThreadPoolExecutor(WORKERS) as ex:
        futs = {k: ex.submit(fn, *args) for k, fn, args in jobs}
        return {k: f.result() for k, f in futs.items()}


def execute(plans, runner_for):
    """Every bench the plans ask for; delay and leakage decks first, then the
    constraint searches (they need the swing gate of the delay decks)."""
    jobs = []
    for n, pl in enumerate(plans):
        loads = sorted(pl.delay_loads)
        run = runner_for(pl)
        if not loads and pl.cons:
            pl.miss("constraint tables but no delay table: no load index for the swing gate")
        need = {e["kind"] for e in pl.entries} & {"arc", "power", "cap", "cons"}
        for p in sorted((pl.delay_p if need else set()) | (pl.extra_p if loads else set())):
            jobs.append(((n, "delay", p), delay_bench, (pl.cell, pl.corner, pl.netlist, p, loads, run, pl.lv)))
        if any(e["kind"] == "power" for e in pl.entries):
            # the energy deck subtracts the leakage of a period: every contract state
            pl.leak += [k for k in _canonical(pl.cell) if k not in pl.leak]
        if pl.leak:
            jobs.append(((n, "leak"), leakage_bench,
                         (pl.cell, pl.corner, pl.netlist, [dict(s) for s in pl.leak], run, pl.lv)))
    done = _pool_map(jobs)
    jobs = []
    for n, pl in enumerate(plans):
        pl.results["delay"] = {k[2]: v for k, v in done.items() if k[0] == n and k[1] == "delay"}
        pl.results["leak"] = done.get((n, "leak"))
        loads = sorted(pl.delay_loads)
        if not loads:
            continue
        powers = sorted({e["p"] for e in pl.entries if e["kind"] == "power"})
        if powers:
            # the receiver's input capacitance: the first input pair's pin capacitance
            caps = cap_figures(pl.cell, [pl.results["delay"][p] for p in sorted(pl.delay_p)])
            recv = max(caps[x] for x in pl.cell.inputs[0])
            pl.results["receiver_pf"] = recv
            for p in powers:
                jobs.append(((n, "energy", p), delay_bench,
                             (pl.cell, pl.corner, pl.netlist, p, loads, runner_for(pl), pl.lv, recv)))
        for (q, p), js in sorted(pl.cons.items()):
            b = pl.results["delay"][p]
            ok = [j for j in range(len(loads)) if all(swing_ok(pl.cell, b, j).values())]
            use = sorted({loads[0], loads[max(ok)]}) if ok else [loads[0]]
            pl.results.setdefault("cons_loads", {})[(q, p)] = use
            # one search per clock edge: a damaged edge re-simulates only its own decks
            for edge in sorted({j[1] for j in js}):
                mine = sorted(j for j in js if j[1] == edge)
                jobs.append(((n, q, p, edge), constraint_search,
                             (pl.cell, pl.corner, pl.netlist, q, p, mine, use, runner_for(pl), pl.lv)))
    done = _pool_map(jobs)
    jobs = []
    for n, pl in enumerate(plans):
        pl.results["cons"], pl.results["energy"] = {}, {}
        for key, v in done.items():
            if key[0] != n:
                continue
            if key[1] == "energy":
                pl.results["energy"][key[2]] = v
            else:
                pl.results["cons"].setdefault((key[1], key[2]), {}).update(v)
        # the checks around the searches: each entry at the Liberty's own
        # offset in a deck of its own (an instance's verdict at the boundary
        # depends on the deck's shared time steps: a damaged entry moves only
        # its own), and one deck per point and edge with every bound
        # instance twice the tolerance past its boundary (the Liberty does
        # not enter it)
        for (q, p), js in sorted(pl.cons.items()):
            found = pl.results["cons"].get((q, p), {})
            use = pl.results["cons_loads"][(q, p)]
            for edge in sorted({j[1] for j in js}):
                at_lib = sorted({e["job"] + (e["lib"] * 1e-9,) for e in pl.entries
                                 if e["kind"] == "cons" and (e["q"], e["p"]) == (q, p) and e["job"][1] == edge
                                 and e["job"] in found and not found[e["job"]]["never"]})
                for k, one in enumerate(at_lib):
                    jobs.append(((n, q, p, edge, k), constraint_verify,
                                 (pl.cell, pl.corner, pl.netlist, q, p, [one], {}, use, runner_for(pl), pl.lv)))
                past = {j: (found[j]["worst_key"][0], found[j]["worst_key"][1],
                            found[j]["value"] - 2 * resim_tolerance(found[j]["value"]))
                        for j in js if j[1] == edge and j in found and not found[j]["never"]}
                if past:
                    jobs.append(((n, q, p, edge, "past"), constraint_verify,
                                 (pl.cell, pl.corner, pl.netlist, q, p, [], past, use, runner_for(pl), pl.lv)))
    done = _pool_map(jobs)
    for n, pl in enumerate(plans):
        pl.results["verify"] = {}
        for key, v in done.items():
            if key[0] == n:
                for k2, v2 in v["at_lib"].items():
                    pl.results["verify"].setdefault((key[1], key[2]), {}).setdefault("at_lib", {})[k2] = v2
                for k2, v2 in v["past"].items():
                    pl.results["verify"].setdefault((key[1], key[2]), {}).setdefault("past", {})[k2] = v2


def _fmt(v, unit):
    return "-" if v is None else f"{v:.6g} {unit}"


def compare(pl):
    """-> [(line, misses)] for every entry of the plan."""
    cell, lv = pl.cell, pl.lv
    rows = []
    delay = pl.results.get("delay", {})
    main = [delay[p] for p in sorted(pl.delay_p) if p in delay]
    caps = cap_figures(cell, main) if main else {}
    leak = pl.results.get("leak") or []
    leak_by = dict(zip(pl.leak, leak))
    p_leak = period_leakage(cell, leak_by)
    for e in pl.entries:
        sim, why = None, None
        kind = e["kind"]
        if kind in ("arc", "power"):
            b = delay[e["p"]]
            j = b["loads"].index(e["load"])
            if kind == "arc":
                d, tr, why, valid = arc_figures(cell, b, j, e["rail"], e["edge"], e["sense"])
                sim = (d if e["fig"] == "delay" else tr)
                sim = None if sim is None else sim * 1e9
                if sim is not None and e["edge"] == "rising" and e["timing_sense"] not in (None, "non_unate"):
                    other = "fall" if (e["timing_sense"] == "positive_unate") else "rise"
                    d2 = arc_figures(cell, b, j, e["rail"], "rising", other)[0]
                    if d2 is not None:
                        sim, why = None, (f"timing_sense {e['timing_sense']}: the bench sees {e['rail']} "
                                          f"{'fall' if other == 'fall' else 'rise'} (logically) "
                                          f"{d2 * 1e9:.4g} ns after the same rising edge: non_unate")
                if not valid and e["edge"] == "rising":
                    e = dict(e, at=e["at"] + ", no valid level: start of the clock's fall")
            elif e["which"] == "fall_power":
                sim = 0.0
            elif p_leak is None:
                why = "no leakage of the period: a contract state is missing or did not hold its outputs"
            else:
                eb = pl.results["energy"][e["p"]]
                sim = energy_figure(cell, eb, j, e["rail"], p_leak)
                recv = pl.results["receiver_pf"]
                e = dict(e, at=e["at"] + (f", receiver {recv:.6g} pF + capacitor" if e["load"] * lv.cap_pf > recv
                                          else ", capacitor alone"))
        elif kind == "cap":
            sim = caps.get(e["pin"])
            e = dict(e, at="max over every delay bench")
        elif kind == "cons":
            res = pl.results.get("cons", {}).get((e["q"], e["p"]), {}).get(e["job"])
            if res is None:
                why = "not simulated"
            elif res["never"]:
                why = (f"no {e['job'][0]} offset in the search window passes "
                       f"({e['job'][2]} against the clock's {e['job'][1]} edge)")
            else:
                sim = res["value"] * 1e9
                e = dict(e, at=e["at"] + f", {e['job'][0]} of {e['job'][2]} vs the {e['job'][1]} edge, "
                                         f"bound {res['worst']}" + (" (window end)" if res["bound"] else ""))
        elif kind == "leak":
            got = leak_by.get(e["state"])
            if got is not None and not got["held"]:
                why = (f"the DC solution does not hold the state's outputs "
                       f"({', '.join(f'{y} {v:.3f}' for y, v in got['outputs'].items())} of the peak)")
            elif got is not None:
                sim = got["nw"]
            e = dict(e, at=_state_text(cell, dict(e["state"])) + (
                "" if got is None else ", DC outputs " + ", ".join(f"{y} {v:.3f}" for y, v in got["outputs"].items())
                + " of the peak" + (" (no pull-down on: the low rail where the leakages balance)"
                                    if got.get("floating") else "")))
        elif kind == "cell_leak":
            sim = p_leak
            why = None if sim is not None else "a contract state is missing or did not hold its outputs"
            e = dict(e, at="cycle mean: 0.5 x mean(clock-high states) + 0.5 x mean(clock-low states)")
        lib = e["lib"]
        name = f"{pl.corner} {cell.name} {e['path']}"
        if sim is None:
            m = [f"{name}: {why or 'no simulated value'}; Liberty {lib:.6g}"]
        else:
            m = gates.resim(sim, lib, time=e["time"], name=name)
        rows.append((f"{name} ({e['at']}): resim {_fmt(sim, e['unit'])}, Liberty {_fmt(lib, e['unit'])} "
                     f"{'ok' if not m else 'MISS'}", m))
        if kind == "cons" and sim is not None:
            rows += _verify_rows(pl, e, name)
    return rows


def _margins_text(mg):
    return ", ".join(f"low max {lo:.4f}, high min {hi:.4f}" for lo, hi in mg)


def _verify_rows(pl, e, name):
    """The rows of the checks around a constraint entry: at the Liberty's
    value the rule passes in every history and load; the bound instance
    fails twice the resim tolerance past the bisected boundary."""
    lim = _liberty_limits()
    ver = pl.results.get("verify", {}).get((e["q"], e["p"]), {})
    job, x = e["job"], e["lib"] * 1e-9
    rows = []
    got = ver.get("at_lib", {}).get((job, x))
    r, d = _ramp(e["p"], pl.lv), _ramp(e["q"], pl.lv)
    _, note = verify_offsets(job[0], job[1], r, d, pl.lv, x)
    where = f"{e['at']}, offset {x * 1e9:.6g} ns" + (f", {note}" if note else "")
    res = pl.results.get("cons", {}).get((e["q"], e["p"]), {}).get(job)
    if got is None:
        m = [f"{name} at the Liberty's value: not simulated"]
        line = f"{name} at the Liberty's value ({where}): not simulated MISS"
    else:
        bad = [g for g in got if not g[2]]
        gap = ""
        if res is not None:
            v = res["value"]
            gap = (f"; the Liberty is {(v - x) * 1e12:.3g} ps ({(v - x) / abs(v) * 100 if v else 0:.2g} %) "
                   f"before the resim boundary {v * 1e9:.6g} ns (its pass side)") if x < v else \
                  f"; the resim boundary {v * 1e9:.6g} ns (its pass side)"
        m = [f"{name} at the Liberty's value {x * 1e9:.6g} ns: the pass rule (low <= {lim['low']:g}, "
             f"high >= {lim['high']:g} of the peak) fails in {h}@{c:g} ({_margins_text(mg)}){gap}"
             for h, c, _, mg in bad]
        low = max(lo for g in got for lo, _ in g[3])
        high = min(hi for g in got for _, hi in g[3])
        line = (f"{name} at the Liberty's value ({where}): {len(got) - len(bad)} of {len(got)} "
                f"(history, load) pass, worst low max {low:.4f}, high min {high:.4f} of the peak "
                f"{'ok' if not bad else 'MISS'}")
    rows.append((line, m))
    past = ver.get("past", {}).get(job)
    if past is None or res is None:
        rows.append((f"{name} past the boundary: not simulated MISS", [f"{name} past the boundary: not simulated"]))
        return rows
    ok, mg, xd, note = past
    v = res["value"]
    line = (f"{name} past the boundary ({e['at']}: {res['worst']} at the resim bound {v * 1e9:.6g} ns "
            f"- 2 x {resim_tolerance(v) * 1e12:.3g} ps = {xd * 1e9:.6g} ns{', ' + note if note else ''}): "
            f"{'passes' if ok else 'fails'} ({_margins_text(mg)}) {'MISS' if ok else 'ok'}")
    m = [f"{name} past the boundary: {res['worst']} passes at {xd * 1e9:.6g} ns, twice the tolerance past the bisected "
         f"boundary {v * 1e9:.6g} ns: no boundary there ({_margins_text(mg)})"] if ok else []
    rows.append((line, m))
    return rows


def _signature(cell):
    pins = [(p.name, p.role, p.pair, p.rail) for p in cell.pins.values()]
    return json.dumps([cell.name, pins, {o: e.text for o, e in cell.function.items()}], sort_keys=True)


def default_netlist(cell):
    """What was drawn: the cell's Magic extraction."""
    return cell.build / f"{cell.name}.ext.spice"


def corner_of(lv):
    """The corner whose library name the Liberty carries, or None."""
    return next((c for c in spice.CORNERS if liberty.lib_name(c) == lv.name), None)


def check(libs, cells=None, netlist=None, use_cache=True, kinds=None):
    """Re-simulate every entry of every Liberty in libs [(text, corner or
    None)] for `cells` (default: every timed cell of the library, each on
    its extraction; `netlist` for a single cell); kinds limits the entry
    kinds (arc, power, cap, cons, leak) -> dict(rows, misses, seconds, runs,
    cached_runs)."""
    start = time.time()
    library = cells is None
    cells = [describe.find(c) for c in (cells or [c for c in describe.library_cells() if not c.physical])]
    names = {cl.name for cl in cells}
    # trigger generators have a contract of their own (docs/trigger.md): rovecrl.resimtrig
    triggers = [cl for cl in cells if cl.kind == "trigger"]
    cells = [cl for cl in cells if cl.kind != "trigger"]
    source = _SOURCE
    rows, misses, plans, keys = [], [], [], []
    runners = {}

    def runner_for(pl):
        root = pl.cell.build / "resim" / "runs"
        return runners.setdefault(root, Runner(root))

    for text, corner in libs:
        lv = LibertyView(text)
        corner = corner or corner_of(lv)
        if corner is None:
            misses.append(f"library {lv.name}: no corner of library.toml has this Liberty name")
            continue
        c = spice.CORNERS[corner]
        if lv.voltage is None or abs(lv.voltage - c["vdd"]) > 1e-6 or \
                lv.temperature is None or abs(lv.temperature - c["temp"]) > 1e-6:
            misses.append(f"{corner} library {lv.name}: operating conditions {lv.voltage} V "
                          f"{lv.temperature} C, the corner is {c['vdd']} V {c['temp']} C")
        if library:
            misses += [f"{corner} library {lv.name}: cell({n}) has no timed description in cells/"
                       for n in lv.cells if n not in names]
        for cell in cells:
            net = Path(netlist) if netlist else default_netlist(cell)
            key = _sha("\n".join([text, corner, Path(net).read_text(), _signature(cell),
                                  spice.model_lines(corner), json.dumps(METHOD, sort_keys=True), source,
                                  json.dumps(sorted(kinds or [])), json.dumps(_liberty_limits(), sort_keys=True),
                                  json.dumps([config.gate(g) for g in ("swing_high_min_fraction",
                                                                       "swing_low_max_fraction")])]))
            cache = cell.build / "resim" / f"{corner}-{key}.json"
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
        data = dict(rows=[x for x, _ in r] + [f"{pl.corner} {pl.cell.name} note: {x}" for x in pl.notes],
                    misses=pl.misses + [m for _, ms in r for m in ms])
        write_atomic(cache, json.dumps(data, indent=1) + "\n")
        rows += data["rows"]
        misses += data["misses"]
    trig = dict(rows=[], misses=[], runs=0, cached_runs=0)
    if triggers:
        from . import resimtrig
        trig = resimtrig.check(libs, triggers, netlist=netlist, use_cache=use_cache, kinds=kinds)
    return dict(rows=rows + trig["rows"], misses=misses + trig["misses"], seconds=round(time.time() - start, 1),
                runs=sum(r.count for r in runners.values()) + trig["runs"],
                cached_runs=sum(r.cached for r in runners.values()) + trig["cached_runs"])


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m rovecrl.resim",
                                 description="Re-simulate every Liberty entry type on its own benches.")
    ap.add_argument("--lib", nargs="+", help="Liberty files (default: build/views, one a corner)")
    ap.add_argument("--corner", nargs="+", help="corners (default: from each Liberty's name, or all)")
    ap.add_argument("--cell", nargs="+", help="cells or cell folders (default: every timed library cell)")
    ap.add_argument("--netlist", help="the netlist of a single --cell (default: its extraction)")
    ap.add_argument("--no-cache", action="store_true", help="ignore the cached comparison (decks stay cached)")
    a = ap.parse_args(argv)
    if a.lib:
        corners = a.corner or [None] * len(a.lib)
        if len(corners) != len(a.lib):
            ap.error("give one --corner per --lib")
        libs = [(Path(f).read_text(), c) for f, c in zip(a.lib, corners)]
    else:
        libs = [((kit.FRESH_VIEWS / spice.CORNERS[c]["liberty"]).read_text(), c)
                for c in (a.corner or list(spice.CORNERS))]
    if a.netlist and (not a.cell or len(a.cell) != 1):
        ap.error("--netlist needs exactly one --cell")
    res = check(libs, cells=a.cell, netlist=a.netlist, use_cache=not a.no_cache)
    for row in res["rows"]:
        print(row)
    for m in res["misses"]:
        print(f"MISS {m}")
    print(f"resim: {len(res['rows'])} points, {len(res['misses'])} misses, {res['runs']} ngspice runs "
          f"({res['cached_runs']} decks cached), {res['seconds']} s")
    return 1 if res["misses"] else 0


if __name__ == "__main__":
    sys.exit(main())
