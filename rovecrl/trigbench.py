"""The trigger generators' cell bench: sign-off simulation and energy per cycle.

    python -m rovecrl.trigbench CELL|FOLDER [--netlist N] [--corner C --freq F]
        every corner x sign-off frequency (signoff(): <build>/trigbench.json),
        or one point with --corner and --freq

Everything about the generator comes from its description (docs/trigger.md):
its power clock, clock_in pins (each `phase` quarters after the power clock),
enable, supply, trigger_out rails and the [trigger] clocks. The netlist:
the Magic extraction <build>/<cell>.ext.spice when it exists, else the
schematic <build>/<cell>.spice (a parameter).

The bench (run()), at a corner (its supply) and a power-clock frequency:
- ideal four-phase trapezoids (rovecrl.spice.four_phase_pwl): the power
  clock on phase 0, each clock_in on its phase; the DC supply at the corner's
  voltage; each a source of its own, so each one's energy is known.
- the enable: a full-swing source (0 to the supply), one value a cycle from a
  fixed-seed pattern (enable_pattern(): bench.bits at activity 0.5, half the
  counted cycles pulsing, runs of LONG_RUN cycles and single cycles of both
  kinds), changing in the middle of the enable-window clock's wait (its low
  quarter), a ramp of bench.enable_ramp_s() (the Liberty's smallest data transition).
- the load (library.toml [energy]): trigger_load_flip_flops copies of the
  trigger_load flip-flop (its schematic SPICE, written by
  rovecrl.netlist_export when missing) on the pulsing rail: their trigger
  pin on it, their power clock on a source of their own with the generator's
  power-clock waveform (their energy stays out of the generator's), each with
  fixed-seed data of its own shaped as bench.data_pwl shapes a previous
  stage's rail, load_per_rail_ff on each of their output rails; and
  load_per_rail_ff on every trigger_out rail (the complement rail carries only
  that: what a later issue's holding flip-flop puts there is not known yet).

Checks, every cycle after the first (the first has no window-clock pulse
before it):
(a) each trigger_out rail against the cell's Verilog model run in iverilog
    (rovecrl.verilog_model; model sampled in the middle of the rise clock's
    ramp up): a rail the model says is 1 must cross trigger_high_min_fraction of the
    supply within the rise clock's ramp up and stay above it to the ramp's
    end; a rail the model says is 0 stays at most swing_low_max_fraction of
    the supply through the ramp up and the hold; a model X is a miss.
(b) each flip-flop's output pair at mid-hold of its clock: in a pulsing
    cycle it must hold its data, with the swing gate (rovecrl.gates.swing);
    in a blocked cycle it must keep its value. The swing of a kept value is
    recorded, not gated, and a value lost in a blocked cycle is reported
    apart from the verdict: the 6T load holds by residue alone, and its low
    rail creeps up in blocked runs (at 1 MHz until it flips) with the
    pulsing rail at a fraction of a percent of the supply, which (a) gates.
(c) reported: the pulsing rail's peak from the ramp up's start to mid-hold in
    pulsing cycles (the worst), its maximum in the power clock's wait and in
    blocked cycles (with the quarter it sits in).
The verdict (`passed`): (a) and the writes of (b).

Energy: per source, delivered minus returned (rovecrl.spice.energy), per
cycle window. Cycle n's window is one whole period of the enable-window
clock: from its rise before the power clock's ramp up of cycle n (a quarter
before that ramp for both generators of the library) to its next rise. It
holds everything the cycle's enable value decides (the window clock's
pulse, the power clock's ramp up, hold and ramp down); the enable's change
to the next cycle's value falls in its last eighth (the middle of the window
clock's wait) and counts with the cycle it leaves. Windows of the counted
cycles (from WARMUP on) only. The cell's energy is its supply plus its
clocks; the enable's source, the flip-flops' clock and data sources are
reported apart and counted in none of it.
"""
import argparse
import hashlib
import json
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import bench, describe, gates, kit, spice, verilog_model
from .config import LIBRARY_TOML, library
from .files import subckt_ports, write_atomic

SEED = bench.SEED
WARMUP = bench.WARMUP          # cycles before the energy counts (cycle 0 has no window pulse)
COUNTED = 16                   # cycles the energy and the checks count
LONG_RUN = 4                   # the pattern holds a run this long of pulsing and of blocked cycles
SEEDS_TRIED = 1000             # enable_pattern's search for a seed that fits (a count, not a time)
# The enable comes from a static gate: its edge is the Liberty's smallest
# data transition (a slower edge draws a crowbar through the generator's
# static input stage, which a cycle's energy here does not hold).
Q_NS = bench.Q_NS              # model time: a quarter period (ns)
WORKERS = spice.cores()        # signoff(): ngspice runs at once, one a core
# The bench's name in the cached json (signature(): with the sources it was made from).
METHOD = "trigbench-2"


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------ the cell
def roles(cell) -> dict:
    """What the bench reads of a generator's description."""
    cell = describe.find(cell)
    if cell.kind != "trigger":
        raise BenchError(f"{cell.path}: kind '{cell.kind}', not a trigger generator")
    outs = cell.with_role("trigger_out")
    pulsing = [p.name for p in outs if p.rail != "false"]
    if len(pulsing) != 1:
        raise BenchError(f"{cell.path}: the bench loads one trigger_out rail with a function, "
                         f"found {pulsing}")
    nq = library().power_clock.phases
    return dict(
        cell=cell, power_clock=cell.power_clock,
        clock_in={p.name: p.phase for p in cell.with_role("clock_in")},
        enable=cell.with_role("enable")[0].name, supply=cell.supply, ground=cell.ground,
        pulsing=pulsing[0], complement=cell.pins[pulsing[0]].pair,
        rise=cell.trigger["rise"], fall=cell.trigger["fall"], window=cell.trigger["enable_window"],
        quarters=nq)


def clock_phases(r, clock_in_phase=None) -> dict:
    """{clock pin: quarters after the power clock}; clock_in_phase {pin: q}
    overrides (a generator hooked to the wrong phase)."""
    ph = {r["power_clock"]: 0, **r["clock_in"]}
    ph.update(clock_in_phase or {})
    return ph


def window_start_quarters(r) -> int:
    """Quarters from the enable-window clock's rise to the power clock's ramp
    up it serves (its rise at or before that ramp)."""
    return (r["quarters"] - r["clock_in"].get(r["window"], 0)) % r["quarters"]


def default_netlist(cell) -> Path:
    """The Magic extraction when it exists, else the schematic netlist."""
    cell = describe.find(cell)
    for p in (cell.build / f"{cell.name}.ext.spice", cell.build / f"{cell.name}.spice"):
        if p.is_file():
            return p
    raise FileNotFoundError(f"{cell.build}: neither {cell.name}.ext.spice nor {cell.name}.spice "
                            f"(run `make` or rovecrl.netlist_export {cell.folder})")


def load_cell():
    """The flip-flop of library.toml [energy] trigger_load."""
    return describe.find(kit.ROOT / library().energy.trigger_load)


def load_netlist() -> Path:
    """The load flip-flop's schematic SPICE, exported (Hdl21 venv) when missing."""
    ld = load_cell()
    path = ld.build / f"{ld.name}.spice"
    if path.is_file():
        return path
    hdl21 = kit.BUILD / "venv-hdl21" / "bin" / "python"
    if not hdl21.is_file():
        raise BenchError(f"{path} missing and no {hdl21} to write it: run `make venvs`, then "
                         f"{hdl21} -m rovecrl.netlist_export {ld.folder}")
    p = subprocess.run([str(hdl21), "-m", "rovecrl.netlist_export", str(ld.folder)], cwd=kit.ROOT,
                       capture_output=True, text=True)
    if p.returncode or not path.is_file():
        raise BenchError(f"{path}: rovecrl.netlist_export {ld.folder} failed (exit {p.returncode}):\n"
                         f"{p.stdout}{p.stderr}")
    return path


def load_roles(ld) -> dict:
    """The load flip-flop's pins: one input pair, its state's output pair, its
    trigger; next(bit) the state it takes from a bit on the input pair."""
    seq = ld.sequential
    if len(ld.inputs) != 1 or not seq:
        raise BenchError(f"{ld.path}: the bench's load is a flip-flop with one input pair")
    (d, db) = ld.inputs[0]
    (q, qb) = next(pr for pr in ld.outputs if seq["state"] in pr)
    if seq["state"] != q:
        q, qb = qb, q
    return dict(d=d, db=db, q=q, qb=qb, trigger=seq["trigger"], clock=ld.power_clock, ground=ld.ground,
                next=lambda bit: seq["next"].eval({d: bit}))


# ------------------------------------------------------------ stimulus
def _runs(v) -> list:
    """[(value, length)] of the runs of a sequence."""
    out = []
    for x in v:
        if out and out[-1][0] == x:
            out[-1][1] += 1
        else:
            out.append([x, 1])
    return [tuple(r) for r in out]


def pattern_ok(pulse, start=WARMUP) -> bool:
    """A pattern that tests what the bench must see: the first cycle after
    cycle 0 pulses (the flip-flops take a value at once); in the counted
    cycles half pulse, and both kinds come in a run of LONG_RUN or more and as
    a single cycle between two of the other kind."""
    counted = pulse[start:]
    if pulse[1] != 1 or 2 * sum(counted) != len(counted):
        return False
    runs = _runs(pulse[1:])
    inner = runs[1:-1]     # a single cycle between two others
    return all(any(v == x and n >= LONG_RUN for v, n in runs) and any(v == x and n == 1 for v, n in inner)
               for x in (0, 1))


def enable_pattern(cell, cycles=WARMUP + COUNTED, seed=SEED):
    """(enable values, pulse flags, seed): bench.bits at activity 0.5 from the
    first seed at or after `seed` whose pattern passes pattern_ok. pulse[n]
    is the pulsing rail's function of the enable in cycle n."""
    r = roles(cell)
    for s in range(seed, seed + SEEDS_TRIED):
        en = bench.bits(cycles, s, 0, 0.5, WARMUP)
        pulse = [r["cell"].evaluate(r["pulsing"], {r["enable"]: b}) for b in en]
        if pattern_ok(pulse):
            return en, pulse, s
    raise BenchError(f"no enable pattern of {cycles} cycles fits in seeds {seed}..{seed + SEEDS_TRIED - 1}")


def enable_pwl(en, freq, vpeak, start_quarters, ramp=None) -> str:
    """The enable: cycle n's value from the middle of the window clock's wait
    before cycle n (half a quarter before its rise) to the same point of the
    next cycle; linear ramps of `ramp` s (default bench.enable_ramp_s())."""
    T = 1.0 / freq
    q, d = T / 4, ramp or bench.enable_ramp_s()
    pts = [(0.0, en[0] * vpeak)]
    for n in range(1, len(en)):
        if en[n] != en[n - 1]:
            tc = n * T - start_quarters * q - q / 2
            pts += [(tc - d / 2, en[n - 1] * vpeak), (tc + d / 2, en[n] * vpeak)]
    return spice.pwl(pts)


def _node(net):
    return net.lower()


def _sha(*paths) -> str:
    h = hashlib.sha256()
    for p in paths:
        h.update(Path(p).read_bytes())
    return h.hexdigest()[:16]


# ------------------------------------------------------------ the model
def model_tb(r, en, phases, cycles) -> str:
    """iverilog testbench of the generator's model: its clocks and enable
    driven as the analog bench drives them (Q_NS a quarter; a clock is 1 from
    its ramp up's start to its ramp down's start; cycle n's power clock rises
    at 4 Q_NS (n + 1)), every trigger_out rail printed in the middle of the
    rise clock's ramp up: 'S rail cycle value'."""
    cell = r["cell"]
    P = 4 * Q_NS
    power = {cell.ground, cell.supply}
    ports = [p for p in cell.pins if p not in power]
    outs = [p.name for p in cell.with_role("trigger_out")]
    v = bench._v
    L = ["`timescale 1ns/1ps", "module tb;"]
    for p in ports:
        L.append(f"wire {v(p)};" if p in outs else f"reg {v(p)} = 1'b0;")
    L.append(f"{cell.name} dut (" + ", ".join(f".{p}({v(p)})" for p in ports) + ");")
    start = window_start_quarters(r)
    L.append(f"reg [0:{cycles - 1}] en_bits = {cycles}'b{''.join(map(str, en))};")
    L.append(f"integer ne; initial begin {v(r['enable'])} = en_bits[0]; "
             f"#{P - start * Q_NS - Q_NS // 2 + P}; "
             f"for (ne = 1; ne < {cycles}; ne = ne + 1) begin {v(r['enable'])} = en_bits[ne]; #{P}; end end")
    for k, (pin, ph) in enumerate(sorted(phases.items())):
        L.append(f"integer c{k}; initial begin #{P + Q_NS * ph}; "
                 f"for (c{k} = 0; c{k} < {cycles}; c{k} = c{k} + 1) begin "
                 f"{v(pin)} = 1; #{2 * Q_NS} {v(pin)} = 0; #{P - 2 * Q_NS}; end end")
    rise = phases[r["rise"]]
    for k, o in enumerate(outs):
        L.append(f"integer p{k}; initial begin #{P + Q_NS * rise + Q_NS // 2}; "
                 f"for (p{k} = 0; p{k} < {cycles}; p{k} = p{k} + 1) begin "
                 f"$display(\"S {o} %0d %b\", p{k}, {v(o)}); #{P}; end end")
    L += [f"initial begin #{P * (cycles + 2)}; $finish; end", "endmodule", ""]
    return "\n".join(L)


def run_model(r, en, phases, cycles, run_dir) -> dict:
    """{rail: [model character per cycle]} from iverilog."""
    run_dir = Path(run_dir)
    src = write_atomic(run_dir / "model_tb.v", model_tb(r, en, phases, cycles))
    model = write_atomic(run_dir / f"{r['cell'].name}.model.v", verilog_model.verilog_text(r["cell"]))
    vvp = run_dir / "model_tb.vvp"
    env = kit.run_env(run_dir)
    p = subprocess.run(["iverilog", "-g2005", "-o", str(vvp), str(src), str(model)],
                       capture_output=True, text=True, env=env)
    if p.returncode:
        raise BenchError(f"iverilog failed in {run_dir}: {p.stderr}")
    p = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, cwd=run_dir, env=env)
    if p.returncode:
        raise BenchError(f"vvp failed in {run_dir}: {p.stderr}")
    out = {o.name: [None] * cycles for o in r["cell"].with_role("trigger_out")}
    for line in p.stdout.splitlines():
        w = line.split()
        if len(w) == 4 and w[0] == "S" and w[1] in out:
            out[w[1]][int(w[2])] = w[3]
    return out


# ------------------------------------------------------------ the deck
def deck(r, corner, freq, cycles, netlist, en, phases, data, enable_ramp=None) -> tuple:
    """(deck text, vectors, nets): the generator, its sources and its load."""
    cell, ld = r["cell"], load_cell()
    lr = load_roles(ld)
    lnet = load_netlist()
    c_rail = library().energy.load_per_rail_ff * 1e-15
    vp = spice.CORNERS[corner]["vdd"]
    nets = {p: _node(p) for p in cell.pins}
    ground = library().template.ground
    nets[ground] = "0"
    load_clk = f"{_node(r['power_clock'])}_load"
    L = [spice.model_lines(corner), f".include '{Path(netlist).resolve()}'\n",
         f".include '{lnet.resolve()}'\n",
         spice.x_line("gen", cell.name, subckt_ports(netlist, cell.name), nets, str(netlist))]
    if r["supply"]:
        L.append(f"V_{_node(r['supply'])} {nets[r['supply']]} 0 DC {vp:g}\n")
    for pin, ph in phases.items():
        L.append(f"V_{_node(pin)} {nets[pin]} 0 {spice.four_phase_pwl(ph, freq, vp, cycles)}\n")
    L.append(f"V_load_clk {load_clk} 0 {spice.four_phase_pwl(phases[r['power_clock']], freq, vp, cycles)}\n")
    L.append(f"V_{_node(r['enable'])} {nets[r['enable']]} 0 "
             f"{enable_pwl(en, freq, vp, window_start_quarters(r), enable_ramp)}\n")
    for o in cell.with_role("trigger_out"):
        L.append(f"C_{_node(o.name)} {nets[o.name]} 0 {c_rail:g}\n")
    fed = phases[r["power_clock"]] + 1      # data_pwl's phase: 1-based, of the clock it feeds
    lports = subckt_ports(lnet, ld.name)
    vecs = [f"v({nets[p]})" for p in cell.clocks + [r["enable"]]]
    vecs += [f"i(v_{_node(p)})" for p in cell.clocks + [r["enable"]]]
    if r["supply"]:
        vecs += [f"v({nets[r['supply']]})", f"i(v_{_node(r['supply'])})"]
    vecs += [f"v({nets[o.name]})" for o in cell.with_role("trigger_out")]
    vecs += [f"v({load_clk})", "i(v_load_clk)"]
    for k, bits in enumerate(data):
        n = {p: f"ff{k}_{_node(p)}" for p in (lr["d"], lr["db"], lr["q"], lr["qb"])}
        conn = {**n, lr["trigger"]: nets[r["pulsing"]], lr["clock"]: load_clk, lr["ground"]: "0"}
        L.append(spice.x_line(f"ff{k}", ld.name, lports, conn, str(lnet)))
        L.append(f"V_ff{k}_d {n[lr['d']]} 0 {bench.data_pwl(bits, freq, vp, fed)}\n")
        L.append(f"V_ff{k}_db {n[lr['db']]} 0 {bench.data_pwl(bits, freq, vp, fed, invert=True)}\n")
        for p in (lr["q"], lr["qb"]):
            L.append(f"C_ff{k}_{_node(p)} {n[p]} 0 {c_rail:g}\n")
        vecs += [f"v({n[lr['q']]})", f"v({n[lr['qb']]})", f"i(v_ff{k}_d)", f"i(v_ff{k}_db)",
                 f"v({n[lr['d']]})", f"v({n[lr['db']]})"]
    L.append(spice.tran_line(freq, cycles / freq))
    return "".join(L), list(dict.fromkeys(vecs)), nets


# ------------------------------------------------------------ the bench
def rail_level(t, y, s, q, vpeak) -> str:
    """What a trigger_out rail shows in the cycle whose rise-clock ramp up
    starts at s (a quarter q long): '1' when it crosses [gates]
    trigger_high_min_fraction of the supply within the ramp up and stays
    above it to the ramp's end, '0' when it stays at most
    swing_low_max_fraction of the supply through the ramp up and the hold,
    '?' otherwise."""
    t, y = np.asarray(t), np.asarray(y)
    up = y[(t >= s) & (t <= s + q)]
    above = up >= gates.gate("trigger_high_min_fraction") * vpeak
    if above.any() and above[np.argmax(above):].all():
        return "1"
    held = y[(t >= s) & (t <= s + 2 * q)]
    return "0" if held.max() <= gates.gate("swing_low_max_fraction") * vpeak else "?"


def _max_in(t, y, a, b):
    """(max of y over [a, b], its time)."""
    m = (t >= a) & (t <= b)
    k = int(np.argmax(y[m]))
    return float(y[m][k]), float(t[m][k])


def flip_flop_checks(t, vq, vqb, bits, pulse, next_state, mid0, T, vpeak) -> dict:
    """One load flip-flop at mid-hold of its clock (mid0 + n T), every cycle
    after the first once it holds a value: in a pulsing cycle it must take
    next_state(its data) with full swing (rovecrl.gates.swing); in a blocked
    cycle it must keep its value. The swing of a held value is recorded, not
    gated: the 6T load holds by residue alone (docs: loads/README.md), its
    low rail creeps up in blocked runs whatever the generator does."""
    out = dict(write_fails=[], hold_fails=[], written=0, held=0, hold_swing_misses=0,
               write_high=1e9, write_low=-1e9, hold_high=1e9, hold_low=-1e9)
    state = None
    for n in range(1, len(bits)):
        if pulse[n]:
            state = next_state(bits[n])
        if state is None:
            continue
        ts = mid0 + n * T
        a, b = float(np.interp(ts, t, vq)), float(np.interp(ts, t, vqb))
        hi, lo = max(a, b) / vpeak, min(a, b) / vpeak
        miss = gates.swing(hi, lo)
        kind = "write" if pulse[n] else "hold"
        out[f"{kind}_high"], out[f"{kind}_low"] = min(out[f"{kind}_high"], hi), max(out[f"{kind}_low"], lo)
        bad = int(a > b) != state
        if pulse[n]:
            out["written"] += 1
            bad = bad or bool(miss)
        else:
            out["held"] += 1
            out["hold_swing_misses"] += bool(miss)
        if bad:
            out[f"{kind}_fails"].append(dict(cycle=n, want=state, v_true=a, v_false=b,
                                             why="; ".join(miss) if miss and int(a > b) == state else "value"))
    return out


def run(cell, corner="tt", freq=10e6, netlist=None, run_dir=None, clock_in_phase=None,
        model_clock_in_phase="same", seed=SEED, enable_ramp=None) -> dict:
    """One bench run (module docstring). clock_in_phase {pin: quarters}: the
    clock_in pins driven on other phases (a generator hooked wrong); the
    model is driven the same way unless model_clock_in_phase says otherwise
    (None: the model keeps the description's phases, so only the analog
    deck is wrong). enable_ramp: the enable's ramp (s), default
    bench.enable_ramp_s()."""
    r = roles(cell)
    cell = r["cell"]
    lib = library()
    netlist = Path(netlist or default_netlist(cell))
    cycles = WARMUP + COUNTED
    en, pulse, seed_used = enable_pattern(cell, cycles, seed)
    data = [bench.bits(cycles, SEED, k + 1, 0.5) for k in range(lib.energy.trigger_load_flip_flops)]
    phases = clock_phases(r, clock_in_phase)
    mphases = phases if model_clock_in_phase == "same" else clock_phases(r, model_clock_in_phase)
    run_dir = Path(run_dir or cell.build / "trigbench" / f"{corner}_{freq / 1e6:g}MHz")
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    text, vecs, nets = deck(r, corner, freq, cycles, netlist, en, phases, data, enable_ramp)
    res = spice.run(text, run_dir, "trigbench", vecs)
    model = run_model(r, en, mphases, cycles, run_dir)

    vp = spice.CORNERS[corner]["vdd"]
    T = 1.0 / freq
    q = T / 4
    t = res["time"]
    counted = range(WARMUP, cycles)
    rise0 = phases[r["rise"]] * q         # the rise clock's ramp up of cycle n starts at rise0 + n T

    # (a) every trigger_out rail against the model, every cycle after the first
    fails, rails = [], {}
    for o in cell.with_role("trigger_out"):
        y = res[f"v({nets[o.name]})"]
        got = [rail_level(t, y, rise0 + n * T, q, vp) for n in range(cycles)]
        for n in range(1, cycles):
            want = model[o.name][n]
            if want not in ("0", "1"):
                fails.append(dict(check="model", rail=o.name, cycle=n, model=want, got=got[n],
                                  why=f"the model gives {want}"))
            elif got[n] != want:
                vmax, _ = _max_in(t, y, rise0 + n * T, rise0 + n * T + 2 * q)
                fails.append(dict(check="model", rail=o.name, cycle=n, model=want, got=got[n],
                                  max_frac=vmax / vp, why=f"{o.name} shows {got[n]} where the model gives {want}"))
        rails[o.name] = "".join(got)

    # (c) the pulsing rail: its peak to mid-hold, its residue
    y = res[f"v({nets[r['pulsing']]})"]
    names = lib.power_clock.quarter_shape
    peaks = [_max_in(t, y, rise0 + n * T, rise0 + n * T + 1.5 * q)[0] for n in counted if pulse[n]]
    wait = max((_max_in(t, y, rise0 + n * T + 3 * q, rise0 + (n + 1) * T)[0], n) for n in counted)
    blocked = max(_max_in(t, y, rise0 + n * T, rise0 + (n + 1) * T) + (n,) for n in counted if not pulse[n])
    blocked_quarter = names[min(int((blocked[1] - rise0 - blocked[2] * T) / q), len(names) - 1)]

    # (b) the flip-flops
    lr = load_roles(load_cell())
    mid0 = phases[r["power_clock"]] * q + 1.5 * q
    ffs = [flip_flop_checks(t, res[f"v(ff{k}_{_node(lr['q'])})"], res[f"v(ff{k}_{_node(lr['qb'])})"],
                            bits, pulse, lr["next"], mid0, T, vp) for k, bits in enumerate(data)]
    ff_fails = {kind: [dict(check=f"flip-flop {kind}", ff=k, **f) for k, x in enumerate(ffs)
                       for f in x[f"{kind}_fails"]] for kind in ("write", "hold")}
    written, held = sum(x["written"] for x in ffs), sum(x["held"] for x in ffs)

    # energy per cycle window and source (module docstring)
    start = window_start_quarters(r)
    win = [(n * T - start * q, n * T - start * q + T) for n in counted]

    def per_cycle(node, source):
        return [spice.energy(t, res[f"v({node})"], res[f"i({source})"], a, b) for a, b in win]

    sources = ([r["supply"]] if r["supply"] else []) + cell.clocks
    src = {p: per_cycle(nets[p], f"v_{_node(p)}") for p in sources}
    cell_e = [sum(x) for x in zip(*src.values())]
    load_clk = f"{_node(r['power_clock'])}_load"
    ff_data = [sum(x) for x in zip(*(per_cycle(f"ff{k}_{_node(lr[s])}", f"v_ff{k}_{s}")
                                     for k in range(len(data)) for s in ("d", "db")))]
    kinds = [pulse[n] for n in counted]
    # a steady cycle: the enable the same before, in and after it (it holds
    # no enable edge and no change of pulse); the other cycles pay the changes
    steady = [n + 1 < cycles and pulse[n - 1] == pulse[n] == pulse[n + 1] for n in counted]

    def split(es):
        on = [e for e, p in zip(es, kinds) if p]
        off = [e for e, p in zip(es, kinds) if not p]
        st_on = [e for e, p, st in zip(es, kinds, steady) if p and st]
        st_off = [e for e, p, st in zip(es, kinds, steady) if not p and st]
        changes = sum(not st for st in steady)
        mean = float(np.mean(es))
        base = (float(np.mean(st_on)) + float(np.mean(st_off))) / 2
        return dict(pulsing=float(np.mean(on)), blocked=float(np.mean(off)), mean=mean,
                    steady_pulsing=float(np.mean(st_on)), steady_blocked=float(np.mean(st_off)),
                    # what the cycles around an enable change cost above the steady ones, per change
                    per_change=(sum(es) - base * len(es)) / max(1, sum(a != b for a, b in zip(kinds, kinds[1:]))))

    energy = {p: split(v) for p, v in src.items()}
    energy["total"] = split(cell_e)
    # The verdict: the generator's pulse against the model, and every load
    # written. A held value lost is reported apart: the 6T load keeps a value
    # through a blocked cycle by the charge left on its nodes alone, and
    # which value it loses at 1 MHz turns on millivolts (an ideal trigger,
    # 0 V in every blocked cycle, loses as many, at other places). What the
    # generator owes is a pulsing rail at most swing_low_max_fraction through
    # every blocked cycle's evaluation and hold (gated above): the load's
    # trigger NMOS stays off there.
    ff_ok = not ff_fails["write"] and written > 0
    return dict(
        cell=cell.name, corner=corner, freq=freq, vpeak=vp, temp=spice.CORNERS[corner]["temp"],
        netlist=str(netlist), netlist_kind="extraction" if netlist.name.endswith(".ext.spice") else "schematic",
        cycles=cycles, warmup=WARMUP, seed=seed_used, enable=en, pulse=pulse,
        phases=phases, model_phases=mphases, window_start_quarters=start,
        load=dict(flip_flops=len(data), flip_flop=load_cell().name, rail_ff=lib.energy.load_per_rail_ff,
                  pulsing_rail=r["pulsing"], complement_rail=r["complement"]),
        rails=rails, model={k: "".join(c or "-" for c in v) for k, v in model.items()},
        passed_generator=not fails, passed_flip_flops=ff_ok, passed=not fails and ff_ok,
        flip_flops_held=not ff_fails["hold"],
        n_fail=len(fails), fails=fails[:8], n_write_fail=len(ff_fails["write"]),
        n_hold_fail=len(ff_fails["hold"]), ff_fails=ff_fails["write"][:8] + ff_fails["hold"][:8],
        ff_written=written, ff_held=held, ff_hold_swing_misses=sum(x["hold_swing_misses"] for x in ffs),
        ff_write_high_frac=min(x["write_high"] for x in ffs), ff_write_low_frac=max(x["write_low"] for x in ffs),
        ff_hold_high_frac=min(x["hold_high"] for x in ffs), ff_hold_low_frac=max(x["hold_low"] for x in ffs),
        peak_v=min(peaks), peak_frac=min(peaks) / vp,
        wait_max_v=wait[0], wait_max_frac=wait[0] / vp, wait_max_cycle=wait[1],
        wait_max_after=("pulsing" if pulse[wait[1]] else "blocked"),
        blocked_max_v=blocked[0], blocked_max_frac=blocked[0] / vp, blocked_max_cycle=blocked[2],
        blocked_max_quarter=blocked_quarter,
        energy_J=energy, energy_cycles_J=src,
        enable_source_J=split(per_cycle(nets[r["enable"]], f"v_{_node(r['enable'])}")),
        load_clock_J=split(per_cycle(load_clk, "v_load_clk")), load_data_J=split(ff_data),
        run_dir=str(run_dir))


# ------------------------------------------------------------ sign-off
def points():
    """[(corner, Hz)]: every corner of library.toml, every sign-off frequency."""
    return [(c, mhz * 1e6) for c in spice.CORNERS for mhz in library().power_clock.frequencies_mhz]


def json_path(cell) -> Path:
    return describe.find(cell).build / "trigbench.json"


def signature(cell, netlist) -> dict:
    """What a sign-off was made from: a cached one with another is stale."""
    return dict(method=METHOD, netlist=str(netlist), netlist_sha=_sha(netlist),
                load_sha=_sha(load_netlist()), description_sha=_sha(describe.find(cell).path),
                library_sha=_sha(LIBRARY_TOML), code_sha=_sha(__file__, verilog_model.__file__))


def signoff(cell, netlist=None, workers=WORKERS) -> dict:
    """Every point of points() (one ngspice run a core), written to
    <build>/trigbench.json; returns what it wrote."""
    cell = describe.find(cell)
    netlist = Path(netlist or default_netlist(cell))
    sig = signature(cell, netlist)
    with ThreadPoolExecutor(workers) as ex:
        jobs = {(c, f): ex.submit(run, cell, c, f, netlist) for c, f in points()}
        res = {point_key(c, f): j.result() for (c, f), j in jobs.items()}
    out = dict(signature=sig, cell=cell.name, points=res)
    write_atomic(json_path(cell), json.dumps(out, indent=1, sort_keys=True) + "\n")
    return out


def results(cell, netlist=None) -> dict:
    """The sign-off of <build>/trigbench.json when it was made from this
    netlist, load, description and bench; a fresh signoff() otherwise."""
    cell = describe.find(cell)
    netlist = Path(netlist or default_netlist(cell))
    p = json_path(cell)
    if p.is_file():
        old = json.loads(p.read_text())
        if old.get("signature") == signature(cell, netlist):
            return old
    return signoff(cell, netlist)


def point_key(corner, freq) -> str:
    return f"{corner} {freq / 1e6:g}"


# ------------------------------------------------------------ targets
def targets_met(cell, res) -> list:
    """[(target, measured, met)] of a generator's sign-off `res` ({'points':
    {point_key: run()}}) against its description's [targets] and the
    sign-off: fj_per_cycle_max {MHz: fJ}: the cell's energy per cycle
    (supply and clocks) with the enable held low and held high (the steady
    cycles; the larger counts) at the first corner of library.toml; the
    bench passes at every sign-off point and at every correct_at point. A
    point the sign-off has no result for is not met."""
    cell = describe.find(cell)
    tg = cell.targets
    corner = next(iter(spice.CORNERS))
    out = []
    limits = tg.get("fj_per_cycle_max", {})
    for mhz in sorted(limits, key=float):
        x = res["points"].get(point_key(corner, float(mhz) * 1e6))
        e = None if x is None else max(x["energy_J"]["total"]["steady_pulsing"],
                                       x["energy_J"]["total"]["steady_blocked"]) * 1e15
        out.append((f"<= {limits[mhz]:g} fJ per cycle at {float(mhz):g} MHz {corner}, enable held low or high",
                    e, e is not None and e <= limits[mhz]))
    want = [point_key(c, f) for c, f in points()]
    want += [point_key(c, float(mhz) * 1e6) for c, mhz in tg.get("correct_at", [])]
    bad = [k for k in dict.fromkeys(want) if not res["points"].get(k, {}).get("passed")]
    out.append(("correct at every sign-off point and " + ", ".join(f"{c} {m:g} MHz" for c, m in
                                                                 tg.get("correct_at", [])),
                "fails at " + ", ".join(f"{k} MHz" for k in bad) if bad else "passes everywhere", not bad))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m rovecrl.trigbench", description=__doc__.splitlines()[0])
    ap.add_argument("cell", nargs="?", help="a generator (default: every trigger generator of the library)")
    ap.add_argument("--netlist")
    ap.add_argument("--corner", choices=sorted(spice.CORNERS))
    ap.add_argument("--freq", type=float)
    a = ap.parse_args(argv)
    if not a.cell:
        cells = [c.name for c in describe.library_cells() if c.kind == "trigger"]
        return max([main([c]) for c in cells], default=0)
    if a.corner or a.freq:
        x = run(a.cell, a.corner or next(iter(spice.CORNERS)), a.freq or 10e6, a.netlist)
        pts = {point_key(x["corner"], x["freq"]): x}
    else:
        pts = signoff(a.cell, a.netlist)["points"]
    ok = True
    for k, x in pts.items():
        e = x["energy_J"]["total"]
        print(f"trigbench: {x['cell']} {k} MHz: {'pass' if x['passed'] else 'FAIL'}; "
              f"fJ/cycle pulsing {e['pulsing'] * 1e15:.4g}, blocked {e['blocked'] * 1e15:.4g}, "
              f"mean {e['mean'] * 1e15:.4g}; peak {x['peak_frac'] * 100:.4g} % of the supply")
        for f in x["fails"] + x["ff_fails"]:
            print("  miss:", json.dumps(f))
        if not x["flip_flops_held"]:
            print(f"  {x['n_hold_fail']} held values lost: the load's hold by residue (reported, not gated)")
        ok &= x["passed"]
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
