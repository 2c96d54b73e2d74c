"""The block's timing constraints, written from library.toml and read back.

  sdc_text(netlist, freq_hz)  -> SDC text (the only SDC writer of the flow)
  read_sdc(text)              -> the values in it, in ns / fF
  spec_errors(spec, project)  -> differences between spec.toml and library.toml
  sdc_errors(values, netlist, freq_hz, spec) -> differences between an SDC and the spec

Every number here comes from library.toml ([power_clock], [sdc]); the code
holds only the shape of a four-phase trapezoid (a ramp is a quarter period),
so a value changed in the file changes the SDC and a test sees it.
"""
import math
import re

from . import config

# SDC units: Liberty time and capacitance units of the project's libraries.
# OpenSTA warns when set_units disagrees with the Liberty: a changed Liberty
# unit shows as an STA warning instead of silently scaling every load.
TIME_UNIT, CAP_UNIT = "ns", "pF"
_SCALE = {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3,
          "F": 1e15, "uF": 1e9, "nF": 1e6, "pF": 1e3, "fF": 1.0}


def _lib(lib):
    """library.toml as a dict (a test passes a changed copy)."""
    return config.raw() if lib is None else lib


def ramp_ns(freq_hz: float, lib=None) -> float:
    """A power-clock ramp lasts a quarter period (quarter_shape)."""
    pc = _lib(lib)["power_clock"]
    return 1e9 / freq_hz / len(pc["quarter_shape"])


def edges_ns(phase: int, freq_hz: float, lib=None) -> tuple:
    """50 % rise and fall of phase k: phase 1's fractions, (k-1)/phases later."""
    pc = _lib(lib)["power_clock"]
    T = 1e9 / freq_hz
    shift = (phase - 1) / pc["phases"]
    return ((pc["rise_50_fraction"] + shift) * T, (pc["fall_50_fraction"] + shift) * T)


def _prev(phase, phases):
    return (phase - 2) % phases + 1


def _next(phase, phases):
    return phase % phases + 1


def _num(x) -> str:
    """Enough digits that one unit of a library.toml value's last decimal shows."""
    return f"{x:.9g}"


def sdc_text(netlist, freq_hz: float, lib=None) -> str:
    """SDC of a block at one power-clock frequency.

    Clocks are the power-clock ports (one per phase in use) with the 50 % edges
    of their trapezoid; a phase that is only a reference (an input pair's
    previous phase, an output pair's next phase) gets a virtual clock of the
    same name. Input pairs arrive as a previous stage's output would: relative
    to the clock of the phase before the one they feed; output pairs are
    required by the clock of the phase after the one that drives them.
    """
    L = _lib(lib)
    pc, sdc = L["power_clock"], L["sdc"]
    phases, names = pc["phases"], pc["names"]
    if len(names) != phases:
        raise ValueError(f"library.toml [power_clock]: {len(names)} names for {phases} phases")
    T = 1e9 / freq_hz
    ramp = ramp_ns(freq_hz, L)
    used = netlist.power_clocks()            # {port: phase}
    for port, ph in used.items():
        if names[ph - 1] != port:
            raise ValueError(f"{netlist.top}: power clock {port} of phase {ph} is not "
                             f"library.toml's {names[ph - 1]}")
    pairs_in = netlist.input_pairs()         # [(true, false, phase fed)]
    pairs_out = [(t, f, inst.phase) for inst, t, f in netlist.output_pairs()
                 if netlist.ports.get(t) == "output"]
    trig_out = trigger_outputs(netlist)      # [(port, phase of the generator)]
    need = set(used.values()) | {_prev(ph, phases) for _, _, ph in pairs_in} \
        | {_next(ph, phases) for _, _, ph in pairs_out} | {_next(ph, phases) for _, ph in trig_out}
    clocks = [names[k - 1] for k in sorted(need)]
    data_in = [p for p, d in netlist.ports.items() if d == "input" and p not in used]
    outs = netlist.port_outputs()

    def ports(ps):
        return "[get_ports {" + " ".join(ps) + "}]"

    allc = "[get_clocks {" + " ".join(clocks) + "}]"
    cap = _SCALE["fF"] / _SCALE[CAP_UNIT]
    L_ = [f"# {netlist.top} at {freq_hz / 1e6:g} MHz: written by rovecrl.sdc from library.toml",
          f"set_units -time {TIME_UNIT} -capacitance {CAP_UNIT}"]
    for k in sorted(need):
        r, f = edges_ns(k, freq_hz, L)
        name = names[k - 1]
        src = f" [get_ports {name}]" if name in used else ""
        L_.append(f"create_clock -name {name} -period {_num(T)} -waveform {{{_num(r)} {_num(f)}}}{src}")
    L_ += [f"set_clock_transition {_num(pc['slew_20_80_fraction_of_ramp'] * ramp)} {allc}",
           f"set_clock_uncertainty {_num(sdc['clock_uncertainty_ns'])} {allc}",
           f"set_timing_derate -early {_num(sdc['timing_derate_early'])}",
           f"set_timing_derate -late {_num(sdc['timing_derate_late'])}",
           f"set_max_fanout {_num(sdc['max_fanout'])} [current_design]"]
    if outs:
        L_.append(f"set_load {_num(sdc['output_load_ff'] * cap)} {ports(outs)}")
    if data_in:
        L_.append(f"set_input_transition {_num(sdc['input_transition_fraction_of_ramp'] * ramp)} "
                  f"{ports(data_in)}")
    for t, f, ph in pairs_in:
        L_.append(f"set_input_delay 0 -clock {names[_prev(ph, phases) - 1]} {ports([t, f])}")
    for t, f, ph in pairs_out:
        L_.append(f"set_output_delay 0 -clock {names[_next(ph, phases) - 1]} {ports([t, f])}")
    # a generator's enable changes in the middle of its window clock's low
    # time (docs/trigger.md): a quarter period after that clock's fall
    for port, clock in enable_windows(netlist).items():
        L_.append(f"set_input_delay {_num(T / 4)} -clock {clock} -clock_fall {ports([port])}")
    # a trigger pulse is due as a gate's output is: by the next phase's rise
    for port, ph in trig_out:
        L_.append(f"set_output_delay 0 -clock {names[_next(ph, phases) - 1]} {ports([port])}")
    return "\n".join(L_) + "\n"


def enable_windows(netlist) -> dict:
    """{enable port: the clock port of its generator's enable window}."""
    return {port: inst.conn[inst.cell.trigger["enable_window"]] for port, inst in netlist.enables()}


def trigger_outputs(netlist) -> list:
    """[(block output, phase of the generator driving it)]."""
    return [(net, inst.phase) for inst, _pin, net in netlist.trigger_outputs()
            if netlist.ports.get(net) == "output"]


# ------------------------------------------------------------ reading back
def _words(line: str) -> list:
    """Tcl-ish words: {..} and [..] kept whole, without their outer brackets' meaning."""
    out, i, n = [], 0, len(line)
    while i < n:
        c = line[i]
        if c.isspace():
            i += 1
            continue
        if c in "{[":
            close = "}" if c == "{" else "]"
            depth, j = 0, i
            while j < n:
                if line[j] == c:
                    depth += 1
                elif line[j] == close:
                    depth -= 1
                    if depth == 0:
                        break
                j += 1
            out.append(line[i:j + 1])
            i = j + 1
        else:
            j = i
            while j < n and not line[j].isspace():
                j += 1
            out.append(line[i:j])
            i = j
    return out


def _objects(word: str) -> list:
    """[get_ports {a b}] / [get_clocks x] / [current_design] -> names."""
    m = re.fullmatch(r"\[\s*(\w+)\s*(.*?)\s*\]", word)
    if not m:
        return [word.strip("{}")]
    if m.group(1) == "current_design":
        return ["current_design"]
    return m.group(2).strip("{}").split()


def _opts(words, flags=()):
    """-key value pairs; flags take no value. Returns (opts, positionals)."""
    opts, pos, i = {}, [], 0
    while i < len(words):
        w = words[i]
        if re.fullmatch(r"-[A-Za-z_]\w*", w):
            if w in flags:
                opts[w] = True
                i += 1
            else:
                opts[w] = words[i + 1]
                i += 2
        else:
            pos.append(w)
            i += 1
    return opts, pos


def read_sdc(text: str) -> dict:
    """The values of an SDC written by sdc_text, times in ns, loads in fF."""
    v = dict(units={}, clocks={}, clock_transition_ns={}, clock_uncertainty_ns={},
             timing_derate_early=None, timing_derate_late=None, max_fanout=None,
             load_ff={}, input_transition_ns={}, input_delay={}, output_delay={})
    tu, cu = 1.0, 1.0
    for raw in text.splitlines():
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        cmd, *rest = _words(line)
        if cmd == "set_units":
            o, _ = _opts(rest)
            if "-time" in o:
                v["units"]["time"] = o["-time"]
                tu = _SCALE[o["-time"]]
            if "-capacitance" in o:
                v["units"]["capacitance"] = o["-capacitance"]
                cu = _SCALE[o["-capacitance"]]
        elif cmd == "create_clock":
            o, pos = _opts(rest)
            r, f = (float(x) * tu for x in o["-waveform"].strip("{}").split())
            v["clocks"][o["-name"]] = dict(period_ns=float(o["-period"]) * tu, rise_ns=r, fall_ns=f,
                                           ports=_objects(pos[0]) if pos else [])
        elif cmd in ("set_clock_transition", "set_clock_uncertainty"):
            o, pos = _opts(rest, ("-rise", "-fall", "-min", "-max", "-setup", "-hold"))
            key = "clock_transition_ns" if cmd == "set_clock_transition" else "clock_uncertainty_ns"
            for c in _objects(pos[1]):
                v[key][c] = float(pos[0]) * tu
        elif cmd == "set_timing_derate":
            o, pos = _opts(rest, ("-early", "-late"))
            v["timing_derate_early" if "-early" in o else "timing_derate_late"] = float(pos[0])
        elif cmd == "set_max_fanout":
            _, pos = _opts(rest)
            v["max_fanout"] = float(pos[0])
        elif cmd == "set_load":
            _, pos = _opts(rest, ("-pin_load", "-wire_load", "-min", "-max"))
            for p in _objects(pos[1]):
                v["load_ff"][p] = float(pos[0]) * cu
        elif cmd == "set_input_transition":
            _, pos = _opts(rest, ("-rise", "-fall", "-min", "-max"))
            for p in _objects(pos[1]):
                v["input_transition_ns"][p] = float(pos[0]) * tu
        elif cmd in ("set_input_delay", "set_output_delay"):
            o, pos = _opts(rest, ("-rise", "-fall", "-min", "-max", "-add_delay", "-clock_fall"))
            key = "input_delay" if cmd == "set_input_delay" else "output_delay"
            for p in _objects(pos[1]):
                v[key][p] = (o.get("-clock"), float(pos[0]) * tu) + (("fall",) if "-clock_fall" in o else ())
        else:
            raise ValueError(f"read_sdc: unknown command '{cmd}'")
    return v


# ------------------------------------------------------------ comparisons
def _differs(a, b) -> bool:
    """Exact for strings, ints and lists; floats to 1e-9 relative (one unit
    of any last decimal in the files is far above that)."""
    if isinstance(a, bool) or isinstance(b, bool) or isinstance(a, str) or isinstance(b, str):
        return a != b
    if isinstance(a, (list, tuple)) or isinstance(b, (list, tuple)):
        if not isinstance(a, (list, tuple)) or not isinstance(b, (list, tuple)) or len(a) != len(b):
            return True
        return any(_differs(x, y) for x, y in zip(a, b))
    if isinstance(a, (int, float)) and isinstance(b, (int, float)):
        return not math.isclose(a, b, rel_tol=1e-9, abs_tol=1e-12)
    return a != b


# spec table -> keys compared (None: every key of the spec's table)
SPEC_TABLES = {"template": None, "sdc": None, "gates": None,
               "power_clock": ("phases", "names", "quarter_shape", "rise_50_fraction",
                               "fall_50_fraction", "slew_20_80_fraction_of_ramp", "frequencies_mhz"),
               "energy": ("load_per_rail_ff",)}
CORNER_KEYS = ("model", "voltage_v", "temperature_c", "rc", "liberty")


def spec_values(spec: dict) -> list:
    """[(table, key)] of every value spec_errors compares (corners as 'corners.<name>')."""
    out = []
    for table, keys in SPEC_TABLES.items():
        out += [(table, k) for k in (keys or spec.get(table, {}))]
    for name, c in spec.get("corners", {}).items():
        out += [(f"corners.{name}", k) for k in CORNER_KEYS]
    return out


def spec_errors(spec: dict, project: dict) -> list:
    """Differences between spec.toml and library.toml (both as dicts): one line each."""
    errs = []
    for table, keys in SPEC_TABLES.items():
        s, p = spec.get(table, {}), project.get(table)
        if p is None:
            errs.append(f"[{table}]: missing in the project")
            continue
        for k in (keys or s):
            if k not in s:
                errs.append(f"[{table}] {k}: not in the spec")
            elif k not in p:
                errs.append(f"[{table}] {k}: missing in the project (spec {s[k]!r})")
            elif _differs(s[k], p[k]):
                errs.append(f"[{table}] {k}: project {p[k]!r}, spec {s[k]!r}")
    sc, pcs = spec.get("corners", {}), project.get("corners", {})
    for name, c in pcs.items():
        if name not in sc:
            errs.append(f"[corners.{name}]: not a corner of the spec")
            continue
        for k in CORNER_KEYS:
            if k not in c:
                errs.append(f"[corners.{name}] {k}: missing in the project (spec {sc[name][k]!r})")
            elif _differs(sc[name][k], c[k]):
                errs.append(f"[corners.{name}] {k}: project {c[k]!r}, spec {sc[name][k]!r}")
    for name, c in sc.items():
        if c.get("release") == 1 and name not in pcs:
            errs.append(f"[corners.{name}]: a release-1 corner of the spec, missing in the project")
    return errs


def sdc_errors(values: dict, netlist, freq_hz: float, spec: dict) -> list:
    """An SDC's values (read_sdc) against the spec's [power_clock] and [sdc]
    for this netlist at freq_hz: one line per difference."""
    pc, sdc = spec["power_clock"], spec["sdc"]
    T = 1e9 / freq_hz
    ramp = T / len(pc["quarter_shape"])
    errs = []

    def cmp(what, got, want):
        if got is None or _differs(got, want):
            errs.append(f"{what}: SDC {got!r}, spec {want!r}")

    names = pc["names"]
    used = netlist.power_clocks()
    for port, ph in used.items():
        want = names[ph - 1] if ph <= len(names) else None
        clk = values["clocks"].get(want)
        if port != want or clk is None:
            errs.append(f"power clock {port} (phase {ph}): no clock {want} in the SDC")
            continue
        cmp(f"clock {want} ports", clk["ports"], [port])
    for name, clk in values["clocks"].items():
        if name not in names:
            errs.append(f"clock {name}: not a power clock of the spec {names}")
            continue
        k = names.index(name) + 1
        shift = (k - 1) / pc["phases"]
        cmp(f"clock {name} period (ns)", clk["period_ns"], T)
        cmp(f"clock {name} 50 % rise (ns)", clk["rise_ns"], (pc["rise_50_fraction"] + shift) * T)
        cmp(f"clock {name} 50 % fall (ns)", clk["fall_ns"], (pc["fall_50_fraction"] + shift) * T)
        cmp(f"clock {name} transition (ns)", values["clock_transition_ns"].get(name),
            pc["slew_20_80_fraction_of_ramp"] * ramp)
        cmp(f"clock {name} uncertainty (ns)", values["clock_uncertainty_ns"].get(name),
            sdc["clock_uncertainty_ns"])
    cmp("timing derate early", values["timing_derate_early"], sdc["timing_derate_early"])
    cmp("timing derate late", values["timing_derate_late"], sdc["timing_derate_late"])
    cmp("max fanout", values["max_fanout"], sdc["max_fanout"])
    for p in netlist.port_outputs():
        cmp(f"load on {p} (fF)", values["load_ff"].get(p), sdc["output_load_ff"])
    for p, d in netlist.ports.items():
        if d == "input" and p not in used:
            cmp(f"input transition on {p} (ns)", values["input_transition_ns"].get(p),
                sdc["input_transition_fraction_of_ramp"] * ramp)
    phases = pc["phases"]
    for t, f, ph in netlist.input_pairs():
        for p in (t, f):
            got = values["input_delay"].get(p)
            cmp(f"input delay clock of {p} (feeds phase {ph})", got and got[0],
                names[_prev(ph, phases) - 1])
    for inst, t, f in netlist.output_pairs():
        if netlist.ports.get(t) != "output":
            continue
        for p in (t, f):
            got = values["output_delay"].get(p)
            cmp(f"output delay clock of {p} (driven on phase {inst.phase})", got and got[0],
                names[_next(inst.phase, phases) - 1])
    for p, clock in enable_windows(netlist).items():
        cmp(f"input delay of enable {p} (middle of {clock}'s low time)", values["input_delay"].get(p),
            (clock, T / 4, "fall"))
    for p, ph in trigger_outputs(netlist):
        got = values["output_delay"].get(p)
        cmp(f"output delay clock of trigger {p} (generator on phase {ph})", got and got[0],
            names[_next(ph, phases) - 1])
    return errs
