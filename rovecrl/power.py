"""OpenSTA's report_power on a routed block, held against the block's ngspice energy.

  python -m rovecrl.power [build/block/<top>/block.json ...]   (default: every built block)

Activity: the VCD of the bench's Verilog-model run (rovecrl.bench run(...,
vcd=...)), the same netlist and the same stimulus as the ngspice run of the
extracted block. The model runs on model time (bench.Q_NS a quarter period,
one period of lead-in); window_vcd keeps the whole periods whose energy the
bench counts and stretches time to the real period, so that OpenSTA's
density (transitions / the VCD's span) is real transitions per second.

OpenSTA: the corner's Liberty (build/views), the block's Verilog, the
corner's OpenRCX SPEF and rovecrl.sdc at the frequency, as the block's STA
step; then read_vcd and report_power (design and per instance). Truth: the
bench's net energy of the power-clock sources per cycle x frequency.

How OpenSTA 3.1.0 counts an ECRL cell (power/Power.cc; see also docs/liberty.md):
- internal: per output pin, (rise_power + fall_power) / 2 at (the related
  pin's slew, the pin's load incl. SPEF wire) x the pin's density. A rail
  that rises and falls once a cycle it carries 1 makes rise_power / pairs
  count once per cycle per pair.
- activity reaches a pin only by propagation from non-clock roots along
  arcs that are not clock-to-output; an output whose only arcs are
  rising_edge arcs from the power clock is visited only when its cell is
  sequential (an ff group), else it stays at 0 even with a VCD.
- switching: 0.5 x load x V^2 x density on every instance output pin, V from
  the pin's related_power_pin (voltage_map), else the operating condition's
  voltage; nets driven by top-level ports (power clocks, data inputs) get none.
- leakage: the cell's leakage groups, when-conditions weighted by duty.
"""
import argparse
import json
import re
import sys
from pathlib import Path

from . import bench, config, gates, sdc
from .files import write_atomic
from .runner import run

# The scope of the netlist's instance in bench.model_tb's testbench.
MODEL_SCOPE = "tb/dut"
_UNIT_S = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


# ---------------------------------------------------------------- VCD
def window_vcd(src, dst, t0_s: float, t1_s: float, scale: float) -> dict:
    """Copy of the VCD src limited to (t0_s, t1_s] (seconds, model time),
    times from t0_s stretched by `scale`. Values at t0_s become the initial
    values (no transition), so the copy holds exactly the transitions of the
    window. Only 1-bit wire/reg variables are kept (the cell models' real
    specparams are no nets). Returns {span_s, timescale_s, vars}."""
    toks = Path(src).read_text().split()
    head, keep, i = [], set(), 0
    unit = None
    while toks[i] != "$enddefinitions":
        j = toks.index("$end", i)
        stmt = toks[i:j]
        if stmt[0] == "$var":
            if stmt[1] in ("wire", "reg") and stmt[2] == "1":
                keep.add(stmt[3])
                head.append(" ".join(toks[i:j + 1]))
        elif stmt[0] in ("$scope", "$upscope"):
            head.append(" ".join(toks[i:j + 1]))
        elif stmt[0] == "$timescale":
            m = re.fullmatch(r"(\d+)\s*(s|ms|us|ns|ps|fs)", "".join(stmt[1:]))
            if not m:
                raise ValueError(f"{src}: timescale {' '.join(stmt[1:])!r} not understood")
            unit = int(m.group(1)) * _UNIT_S[m.group(2)]
            head.append(" ".join(toks[i:j + 1]))
        i = j + 1
    if unit is None:
        raise ValueError(f"{src}: no $timescale")
    i = toks.index("$end", i) + 1
    a, b = round(t0_s / unit), round(t1_s / unit)
    state, events, t, skip = {}, [], 0, False
    for tok in toks[i:]:
        if skip:                       # the identifier after a vector or real value
            skip = False
            continue
        c = tok[0].lower()
        if c == "#":
            t = int(tok[1:])
        elif c in "br":
            skip = True
        elif c in "01xz" and tok[1:] in keep:
            if t <= a:
                state[tok[1:]] = c
            elif t <= b:
                events.append((t, c + tok[1:]))
    L = head + ["$enddefinitions $end", "#0", "$dumpvars"]
    L += [state.get(v, "x") + v for v in sorted(keep)] + ["$end"]
    last = None
    for t, v in events:
        if t != last:
            L.append(f"#{round((t - a) * scale)}")
            last = t
        L.append(v)
    L.append(f"#{round((b - a) * scale)}")   # the span ends here, events or not
    write_atomic(dst, "\n".join(L) + "\n")
    return dict(span_s=round((b - a) * scale) * unit, timescale_s=unit, vars=len(keep))


def vcd_transitions(path, scope=MODEL_SCOPE) -> tuple:
    """({net or pin under scope: transitions}, span in seconds) of a VCD as
    OpenSTA counts them: changes after the initial values, over the span
    from the first to the last timestamp."""
    toks = Path(path).read_text().split()
    names, stack, unit, i = {}, [], None, 0
    while toks[i] != "$enddefinitions":
        j = toks.index("$end", i)
        stmt = toks[i:j]
        if stmt[0] == "$scope":
            stack.append(stmt[2])
        elif stmt[0] == "$upscope":
            stack.pop()
        elif stmt[0] == "$var" and stmt[2] == "1":
            full = "/".join(stack + [stmt[4]])
            if full.startswith(scope + "/"):
                names.setdefault(stmt[3], []).append(full[len(scope) + 1:])
        elif stmt[0] == "$timescale":
            m = re.fullmatch(r"(\d+)\s*(s|ms|us|ns|ps|fs)", "".join(stmt[1:]))
            unit = int(m.group(1)) * _UNIT_S[m.group(2)]
        i = j + 1
    value, count, times, skip = {}, {}, [], False
    for tok in toks[i:]:
        if skip:
            skip = False
            continue
        c, v = tok[0].lower(), tok[1:]
        if c == "#":
            times.append(int(v))
        elif c in "br":
            skip = True
        elif c in "01xz" and v in names:
            if v in value and value[v] != c:
                count[v] = count.get(v, 0) + 1
            value[v] = c
    out = {n: count.get(v, 0) for v, ns in names.items() for n in ns}
    return out, (times[-1] - times[0]) * unit if times else 0.0


def model_period() -> float:
    """The model's period in seconds: bench.Q_NS a quarter (quarter_shape)."""
    return len(config.library().power_clock.quarter_shape) * bench.Q_NS * 1e-9


def model_window(sim: dict) -> tuple:
    """(t0, t1) in seconds of model time: the periods whose energy the bench
    counts (cycle n starts at (n + 1) periods: one period of lead-in), an
    eighth of a period early so that no event sits on an edge (every quarter
    boundary carries one)."""
    period = model_period()
    shift = period / 8
    return (sim["warmup"] + 1) * period - shift, (sim["cycles"] + 1) * period - shift


# ---------------------------------------------------------------- OpenSTA
POWER_TCL = """\
# Generated by rovecrl.power: OpenSTA report_power on {top}, corner {corner}, {mhz:g} MHz.
read_liberty {lib}
read_verilog {verilog}
link_design {top}
read_sdc {sdc}
read_spef {spef}
read_vcd -scope {scope} {vcd}
puts "ANNOTATION_BEGIN"
report_activity_annotation -report_unannotated
puts "ANNOTATION_END"
puts "DESIGN_BEGIN"
report_power -format json -digits 6
puts "DESIGN_END"
puts "INSTS_BEGIN"
report_power -instances [get_cells *] -format json -digits 6
puts "INSTS_END"
foreach pin [get_pins -of_objects [get_cells *]] {{
  if {{[get_property $pin direction] eq "output"}} {{
    puts "ACTIVITY [get_full_name $pin] [get_property $pin activity]"
  }}
}}
puts "POWER_DONE"
"""


def _between(log, tag):
    m = re.search(rf"^{tag}_BEGIN\n(.*?)^{tag}_END", log, re.S | re.M)
    return m.group(1) if m else None


def sta_power(d: Path, nl, corner: str, freq_hz: float, lib: Path, spef: Path, vcd: Path) -> dict:
    """OpenSTA report_power with the VCD at one corner and frequency."""
    d.mkdir(parents=True, exist_ok=True)
    sdc_file = write_atomic(d / f"{nl.top}.sdc", sdc.sdc_text(nl, freq_hz))
    write_atomic(d / "power.tcl", POWER_TCL.format(
        top=nl.top, corner=corner, mhz=freq_hz / 1e6, lib=Path(lib).resolve(),
        verilog=Path(nl.path).resolve(), sdc=sdc_file.name, spef=Path(spef).resolve(),
        scope=MODEL_SCOPE, vcd=Path(vcd).resolve()))
    code, log = run(["sta", "-no_init", "-no_splash", "-exit", "power.tcl"], d, "sta.log", check=False)
    errors = [l for l in log.splitlines() if re.match(r"\s*(Error|\[ERROR)", l)]
    if code and not errors:
        errors.append(f"sta exit {code}")
    if "POWER_DONE" not in log and not errors:
        errors.append("sta stopped before the end of its script")
    out = dict(errors=errors, warnings=[l for l in log.splitlines() if re.match(r"\s*(Warning|\[WARNING)", l)])
    m = re.search(r"^Annotated (\d+) pin activities", log, re.M)
    out["annotated"] = int(m.group(1)) if m else 0
    ann = _between(log, "ANNOTATION") or ""
    m = re.search(r"^unannotated\s+(\d+)", ann, re.M)
    out["unannotated"] = int(m.group(1)) if m else None
    try:
        design = json.loads(_between(log, "DESIGN") or "null")
        insts = json.loads(_between(log, "INSTS") or "null")
    except json.JSONDecodeError as e:
        out["errors"].append(f"report_power JSON: {e}")
        design = insts = None
    if design:
        out["groups"] = {g: v for g, v in design.items() if g != "Total"}
        out.update({f"{k}_W": design["Total"][k] for k in ("internal", "switching", "leakage", "total")})
    out["insts"] = {x["name"]: {k: x[k] for k in ("internal", "switching", "leakage", "total")}
                    for x in insts or []}
    # output pins: density (transitions/s), duty, origin (vcd, propagated, ...)
    out["activity"] = {m.group(1): dict(density=float(m.group(2)), duty=float(m.group(3)), origin=m.group(4))
                       for m in re.finditer(r"^ACTIVITY (\S+) (\S+) (\S+) (\S+)", log, re.M)}
    return out


def block_power(out_dir: Path, nl, corner: str, mhz: float, spef: Path, sim: dict, lib: Path) -> dict:
    """One corner and frequency: the VCD of the bench's model run windowed and
    stretched to the real period, OpenSTA's report_power, the ngspice watts,
    their ratio and the gate's misses."""
    freq = mhz * 1e6
    d = Path(out_dir) / corner / f"{mhz:g}MHz"
    r = dict(corner=corner, freq_mhz=mhz, lib=str(lib), spef=str(spef))
    if not sim.get("vcd") or "e_total_cycle_J" not in sim:
        why = f"power {corner} {mhz:g} MHz: no bench result with a VCD to compare with"
        r.update(errors=[why], misses=[why])
        return r
    t0, t1 = model_window(sim)
    vcd = d / f"{nl.top}.vcd"
    r["vcd"] = str(vcd)
    r["vcd_window"] = window_vcd(sim["vcd"], vcd, t0, t1, (1.0 / freq) / model_period())
    r["vcd_window"]["periods"] = sim["cycles"] - sim["warmup"]
    r.update(sta_power(d, nl, corner, freq, lib, spef, vcd))
    r["sim_W"] = sim["e_total_cycle_J"] * freq
    # per power clock: OpenSTA's instances on it against its source's energy
    # (where a block's power is off, this says which stages)
    phase_of = {i.name: i.phase for i in nl.insts}
    r["phases"] = {port: dict(sta_W=sum(x["total"] for n, x in r["insts"].items() if phase_of.get(n) == ph),
                              sim_W=sim["e_per_phase_J"][port] * freq)
                   for port, ph in nl.power_clocks().items()}
    tot = r.get("total_W")
    r["ratio"] = tot / r["sim_W"] if tot is not None and r["sim_W"] else None
    r["gated"] = gated(corner)
    r["misses"] = [f"power {corner} {mhz:g} MHz: {e}" for e in r["errors"]] + (
        (gates.power_vs_sim(tot, r["sim_W"], f"power {corner} {mhz:g} MHz") if r["gated"] else [])
        if tot is not None else [f"power {corner} {mhz:g} MHz: no report_power total"])
    return r


def gated(corner) -> bool:
    """The gate holds where both sides see the same wires: the ngspice run
    is on the block's Magic extraction (nominal RC), OpenSTA on the corner's
    OpenRCX SPEF, so only corners paired with the nominal RC corner compare
    like with like (ss is paired with max RC: its ratio is reported only)."""
    return config.corners()[corner]["rc"] == "nom"


def power(out_dir: Path, nl, spefs: dict, sims: dict, libs: dict) -> dict:
    """{corner: {MHz: block_power(...)}} at every corner and sign-off
    frequency of library.toml (the bench ran each)."""
    out = {}
    for corner in config.corners():
        for mhz in config.library().power_clock.frequencies_mhz:
            out.setdefault(corner, {})[f"{mhz:g}"] = block_power(
                out_dir, nl, corner, mhz, Path(spefs[corner]["spef"]),
                sims.get(corner, {}).get(f"{mhz:g}", {}), libs[corner])
    return out


def main(argv=None):
    from . import block, netlist as netlist_mod
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("results", nargs="*", help="block.json of built blocks (default: every one)")
    a = ap.parse_args(argv)
    paths = [Path(p) for p in a.results] or sorted(block.OUT_ROOT.glob("*/block.json"))
    bad = 0
    for p in paths:
        R = json.loads(p.read_text())
        nl = netlist_mod.parse(R["netlist"])
        R["power"] = power(Path(R["out_dir"]) / "power", nl, R["rcx"], R["sim"],
                           {c: block.liberty(c) for c in config.corners()})
        write_atomic(p, json.dumps(R, indent=1))
        for corner, by_f in R["power"].items():
            for mhz, x in by_f.items():
                ratio = "-" if x.get("ratio") is None else f"{x['ratio']:.4g}"
                print(f"power: {R['top']} {corner} {mhz} MHz: OpenSTA {x.get('total_W')} W "
                      f"(internal {x.get('internal_W')}, switching {x.get('switching_W')}, "
                      f"leakage {x.get('leakage_W')}), ngspice {x.get('sim_W')} W, ratio {ratio}")
                for m in x["misses"]:
                    print(f"power: {R['top']}: {m}")
                bad += bool(x["misses"])
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
