"""The four-phase bench: a netlist of ECRL cells in ngspice against the same
netlist of the cells' Verilog models in iverilog, with energy per phase.

    python -m rovecrl.bench CELL|FOLDER [--corner tt] [--freq 10e6] [--cycles 20] [--activity 0.5]
        a chain of the cell (rovecrl.netlist.chain) on its Magic extraction

Two ways to give the analog netlist:
- spice_cells {cell: file}: every instance an X call of its cell's subckt (a
  chain of one cell; default the cell's Magic extraction);
- spice_top: a file with `.subckt <top>` (a routed block's extraction); the
  bench finds the nets between instances itself (matching the extraction's
  X calls to the netlist's instances from the named ports inwards).

Power clock phase k is rovecrl.spice.four_phase_pwl(k-1). Every dual-rail
input pair of the netlist gets fixed-seed random bits (bits(): a given data
activity) from a source shaped as a real previous stage drives it: a rail
that carries 1 in cycle n is the trapezoid of the previous phase's power clock
in that cycle (the clock of the phase it feeds shifted a quarter period
earlier: it rises in the quarter before that clock's rise and falls while
that clock holds); a rail that carries 0 stays at 0 V. The Verilog models
see the same: a rail goes to its bit on the previous phase's rising edge and
back to 0 on its falling edge.
Every output pair of every instance is compared with the model in the middle
of its hold phase, every cycle, and held to the swing gate (library.toml
[gates]). A model output that is not a valid dual-rail value (X, or both 0)
counts as a miss, except before the pair's first valid value (a stage fed
across the cycle boundary evaluates nothing in cycle 0).
"""
import argparse
import json
import random
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from . import config, describe, gates, kit, netlist as nl, spice, verilog_model
from .config import library
from .files import subckt_ports, write_atomic

SEED = 1
WARMUP = 2               # cycles left out of the energy sums
# Model time: one quarter period is 2 ns, so a period is 8 ns; cycle n
# starts at 8 (n + 1) (one period of lead-in).
Q_NS = 2


def bits(cycles: int, seed: int = SEED, index: int = 0, activity: float = 0.5,
         start: int = WARMUP) -> list:
    """Fixed-seed random bits for input pair `index` at data `activity`: the
    probability that a bit differs from the one before. From bit `start` on
    (the cycles the energy counts) exactly round(activity x (cycles - start))
    bits differ from the one before, at places drawn at random, so the counted
    cycles realise the activity (a few dozen independent random bits stray by
    10 % and more, and an ECRL stage's energy follows the activity nearly in
    proportion); the bits before `start` are random, each differing from the
    one before with probability `activity`."""
    if not 0 <= activity <= 1:
        raise ValueError(f"activity {activity}: not a probability")
    rng = random.Random(seed + 7919 * index)   # pair 0: the seed itself
    start = min(max(start, 1), cycles)
    flips = set(rng.sample(range(start, cycles), int(activity * (cycles - start) + 0.5)))
    out = [rng.randint(0, 1)] if cycles else []
    for n in range(1, cycles):
        flip = n in flips if n >= start else rng.random() < activity
        out.append(out[-1] ^ int(flip))
    return out


def changes(bitv, start: int = 0) -> float:
    """The share of bits from `start` on that differ from the bit before
    (the activity a sequence realises)."""
    first = max(start, 1)
    n = len(bitv) - first
    return sum(bitv[i] != bitv[i - 1] for i in range(first, len(bitv))) / n if n > 0 else 0.0


def data_pwl(bitv, freq, vpeak, phase, invert=False):
    """A rail feeding phase `phase` (1..4) as a real stage on the previous
    phase drives it: in every cycle n whose bit the rail carries as 1, the
    previous phase's power clock (spice.four_phase_pwl's trapezoid, a quarter
    period earlier than phase `phase`'s): ramp up in the quarter before the
    fed stage's clock rises, hold while it rises, ramp down while it holds;
    0 V otherwise. Phase 1's previous phase is phase 4 of the cycle before,
    so its first ramp ends at t = 0 (the rail starts at its cycle-0 level)."""
    T = 1.0 / freq
    q = T / 4
    lvl = [(1 - b if invert else b) * vpeak for b in bitv]
    pts = []
    for n, v in enumerate(lvl):
        if v:
            t0 = (phase - 2) * q + n * T
            pts += [(t0, 0.0), (t0 + q, v), (t0 + 2 * q, v), (t0 + 3 * q, 0.0)]
    v0 = float(np.interp(0.0, [p[0] for p in pts], [p[1] for p in pts], left=0.0, right=0.0)) \
        if pts else 0.0
    pts = [(0.0, v0)] + [p for p in pts if p[0] > 0]
    return spice.pwl(pts)


def enable_ramp_s() -> float:
    """A generator's enable comes from a static gate: its linear ramp is the
    Liberty's smallest data transition (20-80 %) as a full ramp
    (docs/trigger.md: a slower edge draws a crowbar no table holds)."""
    lib = config.raw()["liberty"]
    return min(lib["data_transition_ns"]) * 1e-9 / library().power_clock.slew_20_80_fraction_of_ramp


def enable_pwl(bitv, freq, vpeak, phase):
    """A generator's enable: bit n (1 blocks) from the middle of its window
    clock's low time before cycle n, a quarter before the window opens
    (docs/trigger.md); edges enable_ramp_s(), full swing of the DC supply."""
    T = 1.0 / freq
    edge = enable_ramp_s()
    pts = [(0.0, bitv[0] * vpeak)]
    for n in range(1, len(bitv)):
        if bitv[n] != bitv[n - 1]:
            tc = (phase - 1) * T / 4 + n * T - 3 * T / 8
            pts += [(tc - edge / 2, bitv[n - 1] * vpeak), (tc + edge / 2, bitv[n] * vpeak)]
    return spice.pwl(pts)


def _node(net):
    return net.lower()


# ------------------------------------------------------- extracted blocks
def _subckt_calls(path, top):
    """[(X name, [nets], subckt)] of the X calls in .subckt top."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    m = re.search(rf"^\.subckt\s+{re.escape(top)}\b.*?^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise ValueError(f"{path}: no .subckt {top}")
    calls = []
    for line in m.group(0).splitlines()[1:]:
        w = line.split()
        if w and w[0][0] in "xX":
            calls.append((w[0], [x for x in w[1:-1] if "=" not in x], w[-1]))
    return calls


def match_instances(netl, path) -> dict:
    """{netlist net: extracted net} for every net of the netlist, found by
    matching the extraction's X calls to the netlist's instances: the named
    ports are known; an instance whose known pins fit exactly one X call of
    its cell is matched, and its other pins become known. Raises when the
    extraction does not fit the netlist (LVS would say why)."""
    ground = library().template.ground
    calls = _subckt_calls(path, netl.top)
    ports = {c: subckt_ports(path, c) for c in {x[2] for x in calls}}
    known = {p: p for p in netl.ports}
    known[ground] = ground
    todo, free = list(netl.logic_insts()), list(calls)   # a tap has no devices to match
    while todo:
        progress = False
        for inst in list(todo):
            cands = []
            for call in free:
                if call[2] != inst.cell.name:
                    continue
                pins = dict(zip(ports[call[2]], call[1]))
                ok = all(pins.get(p) == known[n] for p, n in inst.conn.items() if n in known)
                if ok:
                    cands.append((call, pins))
            if len(cands) == 1 or (cands and len({str(sorted(c[1].items())) for c in cands}) == 1):
                call, pins = cands[0]
                for p, n in inst.conn.items():
                    known.setdefault(n, pins[p])
                todo.remove(inst)
                free.remove(call)
                progress = True
        if not progress:
            raise ValueError(f"{path}: cannot match instance(s) {', '.join(i.name for i in todo)} "
                             f"of {netl.top} to the extraction's X calls")
    return known


# ------------------------------------------------------------- the model
def model_tb(netl, data, probes, cycles, vcd=None, enables=None, trig_probes=None) -> str:
    """iverilog testbench: the netlist itself, its inputs and power clocks
    driven as the analog bench drives them (8 ns a period; an input rail
    takes its bit on the previous phase's rising edge and returns to 0 on its
    falling edge; an enable takes cycle n's bit in the middle of its window
    clock's low time before cycle n), every probe pair printed in the middle
    of its hold phase: 'S probe cycle t f', every trigger output in the
    middle of its rise clock's ramp up: 'T probe cycle v'."""
    pcl = netl.power_clocks()
    L = ["`timescale 1ns/1ps", "module tb;"]
    for p in netl.ports:
        L.append(f"reg {_v(p)} = 1'b0;" if netl.ports[p] == "input" else f"wire {_v(p)};")
    L.append(f"{netl.top} dut (" + ", ".join(f".{p}({_v(p)})" for p in netl.ports) + ");")
    for k, ((t, f, phase), b) in enumerate(data):
        L.append(f"reg [0:{cycles - 1}] bits{k} = {cycles}'b{''.join(map(str, b))};")
        L.append(f"integer n{k}; initial begin #{8 + Q_NS * (phase - 2)}; "
                 f"for (n{k} = 0; n{k} < {cycles}; n{k} = n{k} + 1) begin "
                 f"{_v(t)} = bits{k}[n{k}]; {_v(f)} = ~bits{k}[n{k}]; #{2 * Q_NS} "
                 f"{_v(t)} = 1'b0; {_v(f)} = 1'b0; #{8 - 2 * Q_NS}; end end")
    for port, phase in pcl.items():
        L.append(f"integer c_{_id(port)}; initial begin #{8 + Q_NS * (phase - 1)}; "
                 f"for (c_{_id(port)} = 0; c_{_id(port)} < {cycles}; c_{_id(port)} = c_{_id(port)} + 1) begin "
                 f"{_v(port)} = 1; #{2 * Q_NS} {_v(port)} = 0; #{8 - 2 * Q_NS}; end end")
    for k, (port, inst, b) in enumerate(enables or []):
        # changes in the middle of the window clock's low time before cycle n
        t0 = 8 + Q_NS * (inst.phase - 1) - 3 * Q_NS // 2
        L.append(f"reg [0:{cycles - 1}] en{k} = {cycles}'b{''.join(map(str, b))};")
        L.append(f"integer m{k}; initial begin {_v(port)} = en{k}[0]; #{t0 + 8}; "
                 f"for (m{k} = 1; m{k} < {cycles}; m{k} = m{k} + 1) begin "
                 f"{_v(port)} = en{k}[m{k}]; #8; end end")
    for k, (inst, t, f) in enumerate(probes):
        a = _v(t) if t in netl.ports else f"dut.{_v(t)}"
        b = _v(f) if f in netl.ports else f"dut.{_v(f)}"
        L.append(f"integer p{k}; initial begin #{8 + Q_NS * (inst.phase - 1) + 3 * Q_NS // 2}; "
                 f"for (p{k} = 0; p{k} < {cycles}; p{k} = p{k} + 1) begin "
                 f"$display(\"S {k} %0d %b %b\", p{k}, {a}, {b}); #8; end end")
    for k, (inst, _pin, net) in enumerate(trig_probes or []):
        a = _v(net) if net in netl.ports else f"dut.{_v(net)}"
        # a pulse may end with its window clock's fall in the hold (clamped):
        # read it in the middle of its rise clock's ramp up
        L.append(f"integer q{k}; initial begin #{8 + Q_NS * (inst.phase - 1) + Q_NS // 2}; "
                 f"for (q{k} = 0; q{k} < {cycles}; q{k} = q{k} + 1) begin "
                 f"$display(\"T {k} %0d %b\", q{k}, {a}); #8; end end")
    if vcd:   # every net and pin of the netlist: the activity power tools read (rovecrl.power)
        L.append(f'initial begin $dumpfile("{vcd}"); $dumpvars(0, dut); end')
    L += [f"initial begin #{8 * cycles + 16}; $finish; end", "endmodule", ""]
    return "\n".join(L)


def _v(name):
    return name if re.fullmatch(r"[A-Za-z_][A-Za-z_0-9$]*", name) else f"\\{name} "


def _id(name):
    return re.sub(r"\W", "_", name)


def run_model(netl, data, probes, cycles, run_dir, models, vcd=None, enables=None,
              trig_probes=None):
    """out[probe][cycle] = (t, f) characters from the models (and, with
    trig_probes, trig[probe][cycle] = the trigger output's character: then
    (out, trig) is returned); vcd: a file name in run_dir for a VCD of the
    run (model time)."""
    run_dir = Path(run_dir)
    src = run_dir / "model_tb.v"
    write_atomic(src, model_tb(netl, data, probes, cycles, vcd, enables, trig_probes))
    write_atomic(run_dir / "netlist.v", netl.text)
    vvp = run_dir / "model_tb.vvp"
    # a netlist that wires a supply pin (a generator's DC supply) needs the models' power pins
    pp = ["-DUSE_POWER_PINS"] if netl.supplies() else []
    cmd = ["iverilog", "-g2005", *pp, "-o", str(vvp), str(src), str(run_dir / "netlist.v")]
    cmd += [str(models[c]) for c in sorted(models)]
    r = subprocess.run(cmd, capture_output=True, text=True, env=kit.run_env(run_dir))
    if r.returncode:
        raise RuntimeError(f"iverilog failed in {run_dir}: {r.stderr}")
    r = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, cwd=run_dir,
                       env=kit.run_env(run_dir))
    if r.returncode:
        raise RuntimeError(f"vvp failed in {run_dir}: {r.stderr}")
    out = [[None] * cycles for _ in probes]
    trig = [[None] * cycles for _ in trig_probes or []]
    for line in r.stdout.splitlines():
        w = line.split()
        if len(w) == 5 and w[0] == "S":
            out[int(w[1])][int(w[2])] = (w[3], w[4])
        elif len(w) == 4 and w[0] == "T":
            trig[int(w[1])][int(w[2])] = w[3]
    return (out, trig) if trig_probes is not None else out


def default_models(netl, run_dir) -> dict:
    """{cell: .v}: the fresh build's model (build/views) for a library cell,
    else one written from the description (no specify block) into run_dir."""
    out = {}
    for name, cell in netl.cells().items():
        fresh = kit.FRESH_VIEWS / f"{name}.v"
        if fresh.is_file() and cell.folder.resolve().parent == describe.CELLS.resolve():
            out[name] = fresh
        else:
            out[name] = write_atomic(Path(run_dir) / f"{name}.model.v",
                                     verilog_model.physical_text(cell) if cell.physical
                                     else verilog_model.verilog_text(cell))
    return out


# ------------------------------------------------------------- the bench
def run(netl, corner, freq, cycles, run_dir, spice_top=None, spice_cells=None, models=None,
        port_load_f=0.0, rail_load_f=0.0, seed=SEED, cross=None, activity=0.5, vcd=None) -> dict:
    """Simulate `netl` (a rovecrl.netlist.Netlist); returns pass flags, the
    misses, swing margins and energies. cross = an instance name whose first
    input pair is crossed in the analog deck only (a damaged bench: the model
    keeps the intended wiring, so the comparison must catch it). activity:
    that of every input pair's random bits (bits()). vcd: a file name in
    run_dir for a VCD of the model run (model time: Q_NS a quarter period)."""
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    vp = spice.CORNERS[corner]["vdd"]
    T = 1.0 / freq
    pairs = netl.input_pairs()
    data = [(p, bits(cycles, seed, k, activity)) for k, p in enumerate(pairs)]
    # each generator's enable: fixed-seed bits of its own (1 blocks), after the data's
    enables = [(port, inst, bits(cycles, seed, len(pairs) + k, activity))
               for k, (port, inst) in enumerate(netl.enables())]
    pcl = netl.power_clocks()
    deck = [spice.model_lines(corner)]
    if spice_top:
        netmap = match_instances(netl, spice_top)
        deck.append(f".include '{Path(spice_top).resolve()}'\n")
        deck.append(spice.x_line("top", netl.top, subckt_ports(spice_top, netl.top),
                            {p: _node(p) for p in netl.ports}, spice_top))
        node = {n: (_node(n) if n in netl.ports else f"xtop.{netmap[n]}".lower()) for n in netmap}
    else:
        spice_cells = spice_cells or {c: describe.find(cell).build / f"{c}.ext.spice"
                                      for c, cell in netl.cells().items()}
        for c, path in sorted(spice_cells.items()):
            if not Path(path).is_file():
                raise FileNotFoundError(f"{path}: no netlist of {c} (run `make`)")
            deck.append(f".include '{Path(path).resolve()}'\n")
        node = {}
        for inst in netl.insts:
            conn = {p: _node(n) for p, n in inst.conn.items()}
            if inst.name == cross:
                t, f = inst.cell.inputs[0]
                conn[t], conn[f] = conn[f], conn[t]
            deck.append(spice.x_line(inst.name, inst.cell.name,
                                subckt_ports(spice_cells[inst.cell.name], inst.cell.name),
                                conn, spice_cells[inst.cell.name]))
            node.update({n: _node(n) for n in inst.conn.values()})
            if rail_load_f:
                for t, f in inst.cell.outputs:
                    for p in (t, f):
                        deck.append(f"CR_{inst.name}_{p} {_node(inst.conn[p])} 0 {rail_load_f:g}\n")
    for (t, f, phase), b in data:
        deck.append(f"VD_{t} {_node(t)} 0 {data_pwl(b, freq, vp, phase)}\n")
        deck.append(f"VD_{f} {_node(f)} 0 {data_pwl(b, freq, vp, phase, invert=True)}\n")
    for port, phase in pcl.items():
        deck.append(f"VP_{port} {_node(port)} 0 {spice.four_phase_pwl(phase - 1, freq, vp, cycles)}\n")
    for port in netl.supplies():
        deck.append(f"VS_{port} {_node(port)} 0 {vp:g}\n")
    for port, inst, b in enables:
        deck.append(f"VE_{port} {_node(port)} 0 {enable_pwl(b, freq, vp, inst.phase)}\n")
    if port_load_f:
        for p in netl.port_outputs():
            deck.append(f"CP_{p} {_node(p)} 0 {port_load_f:g}\n")
    deck.append(spice.tran_line(freq, (cycles + 1) * T))

    probes = netl.output_pairs()
    trig_probes = netl.trigger_outputs()
    vecs = []
    for port in pcl:
        vecs += [f"v({_node(port)})", f"i(vp_{port.lower()})"]
    for port in netl.supplies():
        vecs += [f"v({_node(port)})", f"i(vs_{port.lower()})"]
    for _i, _p, net in trig_probes:
        vecs.append(f"v({node[net]})")
    for (t, f, _), _b in data:
        vecs += [f"v({_node(t)})", f"i(vd_{t.lower()})", f"v({_node(f)})", f"i(vd_{f.lower()})"]
    for _i, t, f in probes:
        vecs += [f"v({node[t]})", f"v({node[f]})"]
    vecs = list(dict.fromkeys(vecs))
    r = spice.run("".join(deck), run_dir, "bench", vecs)
    models = models or default_models(netl, run_dir)
    model, trig_model = run_model(netl, data, probes, cycles, run_dir, models, vcd,
                                  [(p, i, b) for p, i, b in enables], trig_probes)

    t = r["time"]
    fails, worst_hi, worst_lo, compared = [], 1e9, -1e9, 0
    for k, (inst, nt, nf) in enumerate(probes):
        valid_seen = False
        for n in range(cycles):
            want = model[k][n]
            if want not in (("1", "0"), ("0", "1")):
                if valid_seen or n >= cycles - 1:
                    fails.append(dict(inst=inst.name, net=nt, cycle=n, model=want, why="model not valid"))
                continue
            valid_seen = True
            ts = (inst.phase - 1) * T / 4 + n * T + 3 * T / 8   # middle of hold
            vt = float(np.interp(ts, t, r[f"v({node[nt]})"]))
            vf = float(np.interp(ts, t, r[f"v({node[nf]})"]))
            hi, lo = max(vt, vf) / vp, min(vt, vf) / vp
            worst_hi, worst_lo = min(worst_hi, hi), max(worst_lo, lo)
            got = ("1", "0") if vt > vf else ("0", "1")
            miss = gates.swing(hi, lo)
            compared += 1
            if got != want or miss:
                fails.append(dict(inst=inst.name, net=nt, cycle=n, v_true=vt, v_false=vf,
                                  model=want, why="; ".join(miss) or "value"))
    trig_hi = library().gates.trigger_high_min_fraction
    lo_max = library().gates.swing_low_max_fraction
    for k, (inst, pin, net) in enumerate(trig_probes):
        for n in range(1, cycles):
            want = trig_model[k][n]
            ts = (inst.phase - 1) * T / 4 + n * T      # the generator's clock starts its ramp up
            v = r[f"v({node[net]})"]
            mid = float(np.interp(ts + T / 4, t, v)) / vp   # at the ramp's end (docs/trigger.md)
            top = float(np.max(v[(t >= ts) & (t <= ts + T / 2)], initial=0.0)) / vp
            compared += 1
            if want == "1" and mid < trig_hi:
                fails.append(dict(inst=inst.name, net=net, cycle=n, v_mid=mid * vp, model=want,
                                  why=f"trigger at its ramp's end {mid:.3f} of the peak < {trig_hi}"))
            elif want == "0" and top > lo_max:
                fails.append(dict(inst=inst.name, net=net, cycle=n, v_max=top * vp, model=want,
                                  why=f"trigger up to {top:.3f} of the peak in a blocked cycle > {lo_max}"))
            elif want not in ("0", "1"):
                fails.append(dict(inst=inst.name, net=net, cycle=n, model=want, why="model not valid"))
    t0, t1 = WARMUP * T, cycles * T
    ncyc = cycles - WARMUP
    e_phase = {}
    for port, phase in pcl.items():
        off = (phase - 1) * T / 4
        e_phase[port] = spice.energy(t, r[f"v({_node(port)})"], r[f"i(vp_{port.lower()})"],
                                     t0 + off, t1 + off) / ncyc
    e_data = sum(spice.energy(t, r[f"v({_node(x)})"], r[f"i(vd_{x.lower()})"], t0, t1)
                 for (pt, pf, _), _b in data for x in (pt, pf)) / ncyc
    e_supply = {port: spice.energy(t, r[f"v({_node(port)})"], r[f"i(vs_{port.lower()})"], t0, t1) / ncyc
                for port in netl.supplies()}
    n_inst = len(netl.logic_insts())
    return dict(
        top=netl.top, corner=corner, freq=freq, vpeak=vp, temp=spice.CORNERS[corner]["temp"],
        cycles=cycles, warmup=WARMUP, seed=seed, insts=n_inst, compared=compared,
        activity=activity, data_changes=[changes(b, WARMUP) for _p, b in data],
        port_load_f=port_load_f, rail_load_f=rail_load_f, cross=cross,
        passed=not fails and compared > 0, n_fail=len(fails), fails=fails[:8],
        worst_high_frac=worst_hi, worst_low_frac=worst_lo,
        e_per_phase_J=e_phase, e_supply_J=e_supply,
        e_total_cycle_J=sum(e_phase.values()) + sum(e_supply.values()),
        e_per_inst_cycle_J=(sum(e_phase.values()) + sum(e_supply.values())) / n_inst, e_data_cycle_J=e_data,
        enables=[dict(port=p, bits=b) for p, _i, b in enables],
        models={c: str(p) for c, p in models.items()}, run_dir=str(run_dir),
        vcd=str(run_dir / vcd) if vcd else None)


def chain(cell, corner="tt", freq=10e6, cycles=20, spice_netlist=None, stages=4, cross=None,
          run_root=None, tag="", activity=0.5) -> dict:
    """A chain of `stages` of the cell (rovecrl.netlist.chain) with the cell
    bench's load on every output rail (library.toml [energy]); the data at
    `activity` (bits())."""
    cell = describe.find(cell)
    netl = nl.chain(cell, stages)
    spice_netlist = Path(spice_netlist or cell.build / f"{cell.name}.ext.spice")
    run_dir = Path(run_root or cell.build / "bench") / (
        f"chain_{corner}_{freq / 1e6:g}MHz_{cycles}c_{spice_netlist.name.replace('.', '_')}"
        + (f"_cross_{cross}" if cross else "") + (f"_a{activity:g}" if activity != 0.5 else "") + tag)
    res = run(netl, corner, freq, cycles, run_dir, spice_cells={cell.name: spice_netlist},
              rail_load_f=library().energy.load_per_rail_ff * 1e-15, cross=cross, activity=activity)
    # a stage's energy: its power clock's (stages on one phase share it evenly;
    # a chain of as many stages as phases has one stage a phase)
    clk = [i.conn[i.cell.power_clock] for i in netl.insts]
    res.update(cell=cell.name, netlist=str(spice_netlist), stages=stages,
               e_per_stage_J=[res["e_per_phase_J"][c] / clk.count(c) for c in clk])
    return res


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cell")
    ap.add_argument("--netlist")
    ap.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    ap.add_argument("--freq", type=float, default=10e6)
    ap.add_argument("--cycles", type=int, default=20)
    ap.add_argument("--activity", type=float, default=0.5)
    a = ap.parse_args(argv)
    res = chain(a.cell, a.corner, a.freq, a.cycles, a.netlist, activity=a.activity)
    print(json.dumps({k: v for k, v in res.items() if k != "fails"}, indent=1))
    for f in res["fails"]:
        print("miss:", json.dumps(f))
    return 0 if res["passed"] else 1


if __name__ == "__main__":
    raise SystemExit(main())
