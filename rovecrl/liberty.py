"""Liberty view of the ECRL cells from the characterization dicts.

One library per corner, named after library.toml's corner (its `liberty`
file name without .lib). Every pin comes from the cell's description: the
power clock is an ordinary input with `clock : true` (as a pg_pin it would
drop out of timing, KIT-NOTES); the ground is the only pg_pin besides a DC
supply pin, if the cell has one. Units ns, pF, pJ (internal power tables hold
energy per event), nW. What each entry means: docs/liberty.md. Numbers: fixed 6 decimals.

A trigger generator (kind "trigger") has a cell group of its own
(_trigger_cell_text; what each entry means: docs/trigger.md): its DC supply
and the ground as pg_pins, the enable with setup_rising/hold_falling against
the enable-window clock, every clock an input with `clock : true` (the
clock_in pin carrying a blocked cycle's energy in a one-dimensional
rise_power), an ff clocked on the rise clock, and each trigger output with a
rising_edge group from the rise clock and a falling_edge group from the fall
clock.

Also a small Liberty reader (`figures`) that flattens every number of a
library into {path: value}, for the consistency checks.
"""
import re

from . import config, describe

TIME_TABLES = {"cell_rise", "cell_fall", "rise_transition", "fall_transition",
               "rise_constraint", "fall_constraint"}


def lib_name(corner):
    """The library's name: library.toml's Liberty file name without .lib."""
    name = config.corners()[corner]["liberty"]
    return name[:-4] if name.endswith(".lib") else name


def n(v: float) -> str:
    """Six decimals; below 1e-3 six significant digits (a 1 % gate on an
    energy of 8.5e-05 pJ printed as 0.000085 would judge its rounding)."""
    return f"{v:.6f}" if v == 0 or abs(v) >= 1e-3 else f"{v:.5e}"


def _list(vals):
    return '"' + ", ".join(n(v) for v in vals) + '"'


def _table(kind, template, t, ind):
    rows = ", \\\n".join(f"{ind}    {_list(r)}" for r in t)
    return [f"{ind}{kind} ({template}) {{", f"{ind}  values ( \\", rows + " \\", f"{ind}  );", f"{ind}}}"]


def _rails(cell, role):
    """Rails of a dual-rail role in description order."""
    return [p.name for p in cell.with_role(role)]


def templates(idx):
    """Names of the table templates, after their sizes."""
    P, L = len(idx["pclk_trans"]), len(idx["load"])
    D, C = len(idx["data_trans"]), len(idx["cons_pclk_trans"])
    return dict(delay=f"delay_{P}x{L}", energy=f"energy_{P}x{L}", constraint=f"constraint_{D}x{C}",
                clock_energy=f"energy_{P}")


def _states(cell):
    """{output true rail: (ff state, its complement)}: IQ/IQN, numbered
    when the cell has more than one output pair; none may be a pin name."""
    out = {}
    for k, (ot, _) in enumerate(cell.outputs):
        sfx = str(k) if len(cell.outputs) > 1 else ""
        out[ot] = (f"IQ{sfx}", f"IQN{sfx}")
    clash = sorted({x for pr in out.values() for x in pr} & set(cell.pins))
    if clash:
        raise ValueError(f"{cell.path}: pin name(s) {', '.join(clash)} clash with the Liberty's ff states")
    return out


def _cell_head(name, cell, c, area, idx):
    """(the cell group's first lines: area, leakage, the ground's pg_pin;
    the pins' related power lines; the data pins' max_transition)."""
    gnd, sup = cell.ground, cell.supply
    related = [f"      related_ground_pin : {gnd};"]
    if sup:
        related.append(f"      related_power_pin : {sup};")
    L = [f"  cell ({name}) {{", f"    area : {n(area)};",
         f"    cell_leakage_power : {n(c['cell_leakage_nw'])};"]
    for lk in c["leakage_nw"]:
        L += ["    leakage_power () {", f'      when : "{lk["when"]}";', f"      value : {n(lk['value'])};", "    }"]
    L += [f"    pg_pin ({gnd}) {{", f"      voltage_name : {gnd};", "      pg_type : primary_ground;", "    }"]
    return L, related, n(max(idx["data_trans"]))


def _cell_text(name, cell, c, area, idx):
    """One cell group. Each output rail is the state of an ff clocked on
    the power clock's rise (not a combinational function of the inputs: it
    is 0 outside evaluate+hold, and STA would time a path through it)."""
    cap = c["cap_pf"]
    tp = templates(idx)
    pc, gnd, sup = cell.power_clock, cell.ground, cell.supply
    L, related, data_max = _cell_head(name, cell, c, area, idx)
    # one ff per output pair: the stage takes its function on the clock's
    # rise (docs/liberty.md); OpenSTA carries VCD activity to the outputs of
    # sequential cells only
    states = _states(cell)
    for (ot, of) in cell.outputs:
        q, qn = states[ot]
        L += [f"    ff ({q}, {qn}) {{", f'      clocked_on : "{pc}";',
              f'      next_state : "{cell.function[ot].liberty()}";', "    }"]
    if sup:
        L += [f"    pg_pin ({sup}) {{", f"      voltage_name : {sup};", "      pg_type : primary_power;", "    }"]
    L += [f"    pin ({pc}) {{", "      direction : input;", "      clock : true;",
          f"      capacitance : {n(cap[pc])};", f"      max_transition : {n(max(idx['pclk_trans']))};",
          *related, "    }"]
    for pin in _rails(cell, "dual_in"):
        L += [f"    pin ({pin}) {{", "      direction : input;",
              f"      capacitance : {n(cap[pin])};", f"      max_transition : {data_max};", *related]
        for kind in ("setup", "hold"):
            L += ["      timing () {", f'        related_pin : "{pc}";',
                  f"        timing_type : {kind}_rising;"]
            L += _table("rise_constraint", tp["constraint"], c[kind][pin]["rise"], "        ")
            L += _table("fall_constraint", tp["constraint"], c[kind][pin]["fall"], "        ")
            L.append("      }")
        L.append("    }")
    # an output rail is charged from the power clock, which the cell's
    # energy table already holds: its switching voltage is the ground's
    # (0 V), so a tool adds no C V^2 on top (docs/liberty.md)
    out_related = [f"      related_ground_pin : {gnd};", f"      related_power_pin : {sup or gnd};"]
    for pin in _rails(cell, "dual_out"):
        a = c["arcs"][pin]
        ot = next(t for t, f in cell.outputs if pin in (t, f))
        func = states[ot][0] if pin == ot else states[ot][1]
        L += [f"    pin ({pin}) {{", "      direction : output;", f'      function : "{func}";',
              f"      max_capacitance : {n(max(idx['load']))};", f"      max_transition : {data_max};",
              *out_related, "      timing () {", f'        related_pin : "{pc}";',
              "        timing_type : rising_edge;", "        timing_sense : non_unate;"]
        for t in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            L += _table(t, tp["delay"], a[t], "        ")
        zeros = [[0.0] * len(r) for r in c["energy_pj"][pin]]
        L += ["      }", "      internal_power () {", f'        related_pin : "{pc}";']
        L += _table("rise_power", tp["energy"], c["energy_pj"][pin], "        ")
        L += _table("fall_power", tp["energy"], zeros, "        ")
        L += ["      }", "    }"]
    L.append("  }")
    return L

def trigger_states(cell):
    """{trigger output rail: ff state}: IQ for a rail with a function, IQN for
    its complement; none may be a pin name."""
    out = {}
    for p in cell.with_role("trigger_out"):
        out[p.name] = "IQN" if p.rail == "false" else "IQ"
    clash = sorted(set(out.values()) & set(cell.pins))
    if clash:
        raise ValueError(f"{cell.path}: pin name(s) {', '.join(clash)} clash with the Liberty's ff states")
    return out


def _trigger_cell_text(name, cell, c, area, idx):
    """One trigger generator (docs/trigger.md)."""
    cap = c["cap_pf"]
    tp = templates(idx)
    tr = cell.trigger
    gnd, sup = cell.ground, cell.supply
    (en,) = [p.name for p in cell.with_role("enable")]
    L, related, data_max = _cell_head(name, cell, c, area, idx)
    if sup:
        L += [f"    pg_pin ({sup}) {{", f"      voltage_name : {sup};", "      pg_type : primary_power;", "    }"]
    # the pulse takes the enable's function once per cycle, on the rise
    # clock: OpenSTA carries a VCD's activity to sequential outputs only
    (fn_rail,) = [p.name for p in cell.with_role("trigger_out") if p.rail != "false"]
    L += ["    ff (IQ, IQN) {", f'      clocked_on : "{tr["rise"]}";',
          f'      next_state : "{cell.function[fn_rail].liberty()}";', "    }"]
    L += [f"    pin ({en}) {{", "      direction : input;",
          f"      capacitance : {n(cap[en])};", f"      max_transition : {data_max};", *related]
    for kind, edge in (("setup", "setup_rising"), ("hold", "hold_falling")):
        L += ["      timing () {", f'        related_pin : "{tr["enable_window"]}";',
              f"        timing_type : {edge};"]
        L += _table("rise_constraint", tp["constraint"], c[kind][en]["rise"], "        ")
        L += _table("fall_constraint", tp["constraint"], c[kind][en]["fall"], "        ")
        L.append("      }")
    L.append("    }")
    for clk in cell.clocks:
        L += [f"    pin ({clk}) {{", "      direction : input;", "      clock : true;",
              f"      capacitance : {n(cap[clk])};", f"      max_transition : {n(max(idx['pclk_trans']))};",
              *related]
        if cell.pins[clk].role == "clock_in":
            # a blocked cycle's energy: the cell draws it whether or not it triggers
            L += ["      internal_power () {", f"        rise_power ({tp['clock_energy']}) {{",
                  f"          values ({_list(c['clock_in_energy_pj'])});", "        }", "      }"]
        L.append("    }")
    # the outputs' charge is in the tables: with the ground's 0 V a tool
    # adds no C V^2 on top (docs/trigger.md)
    states = trigger_states(cell)
    for p in cell.with_role("trigger_out"):
        a = c["arcs"][p.name]
        L += [f"    pin ({p.name}) {{", "      direction : output;", f'      function : "{states[p.name]}";',
              f"      max_capacitance : {n(max(idx['load']))};", f"      max_transition : {data_max};",
              f"      related_ground_pin : {gnd};", f"      related_power_pin : {gnd};"]
        for clk, edge, tabs in ((tr["rise"], "rising_edge", ("cell_rise", "rise_transition")),
                                (tr["fall"], "falling_edge", ("cell_fall", "fall_transition"))):
            L += ["      timing () {", f'        related_pin : "{clk}";', f"        timing_type : {edge};"]
            for t in tabs:
                L += _table(t, tp["delay"], a[t], "        ")
            L.append("      }")
        zeros = [[0.0] * len(r) for r in c["energy_pj"][p.name]]
        L += ["      internal_power () {", f'        related_pin : "{tr["rise"]}";']
        L += _table("rise_power", tp["energy"], c["energy_pj"][p.name], "        ")
        L += _table("fall_power", tp["energy"], zeros, "        ")
        L += ["      }", "    }"]
    L.append("  }")
    return L


def lib_text(corner: str, cells: dict) -> str:
    """cells: {name: {'cell': Cell (optional: found by name), 'char':
    characterization dict, 'area': um^2}} -> the corner's Liberty text."""
    found = {name: describe.find(v.get("cell") or name) for name, v in cells.items()}
    any_char = next(iter(cells.values()))["char"]
    idx = any_char["index"]
    for cname, v in cells.items():
        if v["char"]["index"] != idx:
            raise ValueError(f"{cname}: its characterization has other table indices than the library's")
    tp = templates(idx)
    vdd, temp = any_char["vdd"], any_char["temp"]
    name = lib_name(corner)
    volts = {cl.ground: 0.0 for cl in found.values()}
    volts.update({cl.supply: vdd for cl in found.values() if cl.supply})
    gens = "; the trigger generators': docs/trigger.md" if any(cl.kind == "trigger" for cl in found.values()) else ""
    L = [f"library ({name}) {{",
         '  comment : "Rovecrl ECRL cells, IHP SG13G2 sg13_lv; generated by rovecrl.liberty from ngspice '
         f'characterization; what each entry means: docs/liberty.md{gens}";',
         "  delay_model : table_lookup;",
         '  time_unit : "1ns";', '  voltage_unit : "1V";', '  current_unit : "1uA";',
         '  pulling_resistance_unit : "1kohm";', '  leakage_power_unit : "1nW";',
         "  capacitive_load_unit (1, pf);",
         "  input_threshold_pct_rise : 50;", "  input_threshold_pct_fall : 50;",
         "  output_threshold_pct_rise : 50;", "  output_threshold_pct_fall : 50;",
         "  slew_lower_threshold_pct_rise : 20;", "  slew_lower_threshold_pct_fall : 20;",
         "  slew_upper_threshold_pct_rise : 80;", "  slew_upper_threshold_pct_fall : 80;",
         "  slew_derate_from_library : 1;",
         "  nom_process : 1;", f"  nom_voltage : {n(vdd)};", f"  nom_temperature : {n(temp)};",
         f"  operating_conditions ({name}) {{",
         "    process : 1;", f"    voltage : {n(vdd)};", f"    temperature : {n(temp)};", "  }",
         f"  default_operating_conditions : {name};",
         f"  default_max_transition : {n(max(idx['data_trans']))};"]
    L += [f"  voltage_map ({net}, {v:g});" for net, v in sorted(volts.items())]
    L += [f"  lu_table_template ({tp['delay']}) {{",
          "    variable_1 : input_net_transition;", "    variable_2 : total_output_net_capacitance;",
          f"    index_1 ({_list(idx['pclk_trans'])});", f"    index_2 ({_list(idx['load'])});", "  }",
          f"  lu_table_template ({tp['constraint']}) {{",
          "    variable_1 : constrained_pin_transition;", "    variable_2 : related_pin_transition;",
          f"    index_1 ({_list(idx['data_trans'])});", f"    index_2 ({_list(idx['cons_pclk_trans'])});", "  }",
          f"  power_lut_template ({tp['energy']}) {{",
          "    variable_1 : input_transition_time;", "    variable_2 : total_output_net_capacitance;",
          f"    index_1 ({_list(idx['pclk_trans'])});", f"    index_2 ({_list(idx['load'])});", "  }"]
    if any(cl.kind == "trigger" for cl in found.values()):
        # the clock_in pin's energy of a blocked cycle, over its transition
        L += [f"  power_lut_template ({tp['clock_energy']}) {{", "    variable_1 : input_transition_time;",
              f"    index_1 ({_list(idx['pclk_trans'])});", "  }"]
    for cname in sorted(cells):
        v = cells[cname]
        text = _trigger_cell_text if found[cname].kind == "trigger" else _cell_text
        L += text(cname, found[cname], v["char"], v["area"], idx)
    L += ["}", ""]
    return "\n".join(L)


# ------------------------------------------------------------------ reading
_TOK = re.compile(r'"[^"]*"|[A-Za-z_0-9.\-+!\[\]]+|[(){}:;,]')


def _tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    return _TOK.findall(text)


def parse(text):
    """Liberty -> nested [(name, args, attrs-or-children)]: groups are
    (name, [args], [children]); attributes (name, [value], None)."""
    toks, i = _tokens(text), 0

    def stmt_list():
        nonlocal i
        out = []
        while i < len(toks) and toks[i] != "}":
            out.append(stmt())
        return out

    def stmt():
        nonlocal i
        name = toks[i]
        i += 1
        if toks[i] == ":":
            vals = []
            i += 1
            while toks[i] != ";":
                vals.append(toks[i].strip('"'))
                i += 1
            i += 1
            return (name, vals, None)
        if toks[i] != "(":
            raise ValueError(f"liberty: unexpected {toks[i]!r} after {name}")
        i += 1
        args = []
        while toks[i] != ")":
            if toks[i] != ",":
                args.append(toks[i].strip('"'))
            i += 1
        i += 1
        if i < len(toks) and toks[i] == "{":
            i += 1
            body = stmt_list()
            i += 1  # }
            return (name, args, body)
        if i < len(toks) and toks[i] == ";":
            i += 1
        return (name, args, None)

    tree = stmt_list()
    return tree


def _num(s):
    try:
        return float(s)
    except ValueError:
        return None


def group_key(name, args, body) -> str:
    """A group's name in paths: name(args); an unnamed group (timing,
    internal_power, leakage_power) by its related_pin and timing_type, and
    its `when` if it has one."""
    label = ",".join(args)
    if not label:
        attrs = {nm: a[0] for nm, a, b in body if b is None and a}
        label = ",".join(attrs.get(k, "") for k in ("related_pin", "timing_type"))
        if "when" in attrs:   # leakage_power groups: one per state
            label += f",{attrs['when']}"
    return f"{name}({label})"


def figures(text):
    """{path: float} of every number in the library. Unnamed groups (timing,
    internal_power) are named by related_pin and timing_type."""
    out = {}

    def walk(items, path):
        seen = {}
        for name, args, body in items:
            if body is None:
                if name in ("values", "index_1", "index_2"):
                    for r, row in enumerate(args):
                        for c, v in enumerate(row.split(",")):
                            out[f"{path}/{name}[{r}][{c}]"] = float(v)
                elif len(args) == 1 and _num(args[0]) is not None:
                    out[f"{path}/{name}"] = float(args[0])
                continue
            key = group_key(name, args, body)
            seen[key] = seen.get(key, 0) + 1
            if seen[key] > 1:
                key += f"#{seen[key]}"
            walk(body, f"{path}/{key}" if path else key)

    walk(parse(text), "")
    return out


def is_time(path):
    parts = path.split("/")
    return len(parts) > 1 and parts[-2].split("(")[0] in TIME_TABLES and "values" in parts[-1]
