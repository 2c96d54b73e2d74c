"""Structural Verilog netlists of ECRL cells: a block (block/<top>.v) or a
bench's chain, with the power-clock phase of every instance.

    (* phase = 2 *) CELL NAME (.PIN(net), ...);

The phase (1..4) is an attribute on each instance. Every instance's power
clock must be the block port of its phase (library.toml [power_clock] names),
and every dual-rail input pair must come from a pair of the right kind whose
phase is the one the cell's description expects (its power clock's `phase`
quarters before the instance's own). A bad netlist stops with `file:line: why`.
Ground pins are not listed: the template's rail net ties them.
"""
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import describe
from .config import library

_TOK = re.compile(r"\(\*|\*\)|[A-Za-z_][A-Za-z_0-9$]*|\\\S+|\d+|[().,;=]")


class NetlistError(ValueError):
    pass


@dataclass
class Inst:
    name: str
    cell: describe.Cell
    conn: dict            # pin -> net
    phase: int
    line: int


@dataclass
class Netlist:
    top: str
    path: Path            # the Verilog file (None for a generated one)
    ports: dict           # name -> "input" | "output" | "inout", in header order
    insts: list
    text: str
    wires: list = field(default_factory=list)

    # ---- what the benches, the block and STA ask
    def cells(self) -> dict:
        """{cell name: Cell} of the instances."""
        return {i.cell.name: i.cell for i in self.insts}

    def power_clocks(self) -> dict:
        """{port: phase} of the power-clock ports in use: every instance's own
        power clock and the clock_in pins of the generators (_check: each on
        the port of its phase)."""
        n = library().power_clock.phases
        out = {}
        for i in self.insts:
            if i.cell.power_clock:
                out[i.conn[i.cell.power_clock]] = i.phase
            for p in i.cell.with_role("clock_in"):
                out[i.conn[p.name]] = (i.phase - 1 + p.phase) % n + 1
        return dict(sorted(out.items(), key=lambda kv: kv[1]))

    def logic_insts(self) -> list:
        """The instances with logic (not the taps the netlist places)."""
        return [i for i in self.insts if not i.cell.physical]

    def enables(self) -> list:
        """[(port, inst)] of the block inputs on a generator's enable pin, in port order."""
        out = {}
        for i in self.insts:
            for p in i.cell.with_role("enable"):
                out.setdefault(i.conn[p.name], i)
        order = list(self.ports)
        return sorted(out.items(), key=lambda kv: order.index(kv[0]))

    def supplies(self) -> list:
        """The block ports on a supply pin (the DC supply), in port order."""
        nets = {i.conn[p.name] for i in self.insts for p in i.cell.with_role("supply")}
        return [p for p in self.ports if p in nets]

    def trigger_outputs(self) -> list:
        """[(inst, pin, net)] of every generator's trigger_out rail."""
        return [(i, p.name, i.conn[p.name]) for i in self.insts for p in i.cell.with_role("trigger_out")]

    def drivers(self) -> dict:
        """{net: (inst, pin)} of every instance output rail (trigger outputs too)."""
        out = {i.conn[p]: (i, p) for i in self.insts for t, f in i.cell.outputs for p in (t, f)
               if p in i.conn}
        out.update({net: (i, p) for i, p, net in self.trigger_outputs()})
        return out

    def output_pairs(self) -> list:
        """[(inst, true net, false net)] of every instance output pair."""
        return [(i, i.conn[t], i.conn[f]) for i in self.insts for t, f in i.cell.outputs]

    def input_pairs(self) -> list:
        """[(true port, false port, phase of the instances it feeds)] of the
        block's dual-rail inputs, in port order (_check: one phase a pair)."""
        seen = {}
        for i in self.insts:
            for t, f in i.cell.inputs:
                nt, nf = i.conn[t], i.conn[f]
                if self.ports.get(nt) == "input":
                    seen.setdefault(nt, (nt, nf, i.phase))
        order = list(self.ports)
        return sorted(seen.values(), key=lambda p: order.index(p[0]))

    def port_outputs(self) -> list:
        return [p for p, d in self.ports.items() if d == "output"]


def _strip_comments(text):
    text = re.sub(r"/\*.*?\*/", lambda m: re.sub(r"[^\n]", " ", m.group(0)), text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


def parse_text(text: str, path, find_cell) -> Netlist:
    """find_cell(name) -> Cell or None."""
    path = Path(path) if path else None
    where = str(path) if path else "<netlist>"
    toks = []
    for n, line in enumerate(_strip_comments(text).splitlines(), 1):
        toks += [(t, n) for t in _TOK.findall(line)]
        if re.search(r"[^\sA-Za-z_0-9$().,;=*\\]", line):
            bad = re.search(r"[^\sA-Za-z_0-9$().,;=*\\]", line).group(0)
            raise NetlistError(f"{where}:{n}: cannot read '{bad}' (a flat structural netlist)")
    i = 0

    def fail(line, why):
        raise NetlistError(f"{where}:{line}: {why}")

    def take(expect=None):
        nonlocal i
        if i >= len(toks):
            fail(toks[-1][1] if toks else 1, "unexpected end of file")
        t, n = toks[i]
        if expect and t != expect:
            fail(n, f"expected '{expect}', found '{t}'")
        i += 1
        return t, n

    def names_until(end=";"):
        out = []
        while True:
            t, n = take()
            if t == end:
                return out
            if t != ",":
                out.append((t, n))

    take("module")
    top, _ = take()
    take("(")
    header = [t for t, _ in names_until(")")]
    take(";")
    ports, wires, insts, attrs = {}, [], [], {}
    pclk_names = library().power_clock.names
    while True:
        t, n = take()
        if t == "endmodule":
            break
        if t in ("input", "output", "inout"):
            for name, ln in names_until():
                if name not in header:
                    fail(ln, f"{t} {name} is not in the module's port list")
                ports[name] = t
        elif t == "wire":
            wires += [w for w, _ in names_until()]
        elif t == "(*":
            while True:
                key, ln = take()
                if key == "*)":
                    break
                if key == ",":
                    continue
                take("=")
                val, _ = take()
                attrs[key] = (val, ln)
        else:
            cellname, line = t, n
            inst, _ = take()
            take("(")
            conn = {}
            while True:
                tk, ln = take()
                if tk == ")":
                    break
                if tk == ",":
                    continue
                if tk != ".":
                    fail(ln, f"instance {inst}: connect pins by name (.PIN(net))")
                pin, _ = take()
                take("(")
                net, _ = take()
                take(")")
                conn[pin] = net
            take(";")
            cell = find_cell(cellname)
            if cell is None:
                fail(line, f"instance {inst}: '{cellname}' is no library cell")
            if "phase" not in attrs:
                fail(line, f"instance {inst}: no (* phase = 1..{len(pclk_names)} *) attribute")
            ph, pl = attrs.pop("phase")
            if not ph.isdigit() or not 1 <= int(ph) <= len(pclk_names):
                fail(pl, f"instance {inst}: phase {ph} is not 1..{len(pclk_names)}")
            if attrs:
                fail(line, f"instance {inst}: unknown attribute(s) {', '.join(attrs)}")
            insts.append(Inst(inst, cell, conn, int(ph), line))
            attrs = {}
    missing = [p for p in header if p not in ports]
    if missing:
        fail(1, f"port(s) {', '.join(missing)} without input/output declaration")
    nl = Netlist(top, path, {p: ports[p] for p in header}, insts, text, wires)
    _check(nl, where, pclk_names)
    return nl


def _check(nl: Netlist, where, pclk_names):
    def fail(line, why):
        raise NetlistError(f"{where}:{line}: {why}")

    names = set()
    ground = library().template.ground
    known_nets = set(nl.ports) | set(nl.wires)
    for i in nl.insts:
        if i.name in names:
            fail(i.line, f"instance name {i.name} used twice")
        names.add(i.name)
        c = i.cell
        for pin, net in i.conn.items():
            if pin not in c.pins:
                fail(i.line, f"instance {i.name}: {c.name} has no pin {pin}")
            if net not in known_nets:
                fail(i.line, f"instance {i.name}: net {net} is not declared")
        for pin in c.pins:
            if pin not in i.conn and pin != c.ground:
                fail(i.line, f"instance {i.name}: pin {pin} of {c.name} is not connected")
        if c.ground in i.conn and i.conn[c.ground] != ground:
            fail(i.line, f"instance {i.name}: ground pin on {i.conn[c.ground]}, not {ground}")
        if c.physical and c.use != "tap" or c.kind not in ("ecrl", "trigger", "physical"):
            fail(i.line, f"instance {i.name}: {c.name} does not go in a block netlist (ECRL cells, "
                         f"trigger generators and taps do; the flow places the fill)")
        for p in c.with_role("supply"):
            if nl.ports.get(i.conn[p.name]) != "inout":
                fail(i.line, f"instance {i.name}: supply pin {p.name} on {i.conn[p.name]}, "
                             "not an inout port of the block")
        for p in c.with_role("enable"):
            if nl.ports.get(i.conn[p.name]) != "input":
                fail(i.line, f"instance {i.name}: enable {p.name} on {i.conn[p.name]}, not a block input")
        if c.physical:
            continue
        phases = len(pclk_names)
        clocks = [(c.power_clock, i.phase)] + [(p.name, (i.phase - 1 + p.phase) % phases + 1)
                                               for p in c.with_role("clock_in")]
        for pin, ph in clocks:
            pclk = i.conn[pin]
            if pclk != pclk_names[ph - 1]:
                fail(i.line, f"instance {i.name} on phase {i.phase}: its clock {pin} "
                             f"is on {pclk}, not {pclk_names[ph - 1]}")
            if nl.ports.get(pclk) != "input":
                fail(i.line, f"instance {i.name}: power clock {pclk} is not a block input")
    drivers = {}
    for i in nl.insts:
        for t, f in i.cell.outputs:
            for pin, rail in ((t, "true"), (f, "false")):
                net = i.conn[pin]
                if net in drivers:
                    fail(i.line, f"net {net} driven by {drivers[net][0].name} and {i.name}")
                drivers[net] = (i, (t, f), rail)
    phases = len(pclk_names)
    inputs, rails = {}, {}
    for i in nl.logic_insts():
        c = i.cell
        want = (i.phase - c.pins[c.power_clock].phase - 1) % phases + 1
        for t, f in c.inputs:
            nt, nf = i.conn[t], i.conn[f]
            if nt in drivers or nf in drivers:
                dt, df = drivers.get(nt), drivers.get(nf)
                if not dt or not df or dt[0] is not df[0] or dt[1] != df[1] or \
                        (dt[2], df[2]) != ("true", "false"):
                    fail(i.line, f"instance {i.name}: {t}/{f} on {nt}/{nf} is not one output pair, "
                                 "true rail to true rail")
                if dt[0].phase != want:
                    fail(i.line, f"instance {i.name} on phase {i.phase}: {t}/{f} come from "
                                 f"{dt[0].name} on phase {dt[0].phase}, not phase {want}")
            elif nl.ports.get(nt) == "input" and nl.ports.get(nf) == "input":
                other = inputs.setdefault((nt, nf), i)
                if other.phase != i.phase:
                    fail(i.line, f"inputs {nt}/{nf} feed {other.name} on phase {other.phase} "
                                 f"and {i.name} on phase {i.phase}: one phase an input pair")
                for n in (nt, nf):
                    if rails.setdefault(n, (nt, nf)) != (nt, nf):
                        fail(i.line, f"input {n} is a rail of two pairs")
            else:
                fail(i.line, f"instance {i.name}: {t}/{f} on {nt}/{nf}: driven by nothing")
    for i, pin, net in nl.trigger_outputs():
        if net in drivers:
            fail(i.line, f"net {net} driven by {drivers[net][0].name} and {i.name}")
        drivers[net] = (i, (pin,), "trigger")
    for p, d in nl.ports.items():
        if d == "output" and p not in drivers:
            fail(1, f"output {p} is driven by no instance")


def library_cell(name):
    """find_cell for the library: cells/<name>/cell.toml."""
    try:
        return describe.find(name) if (describe.CELLS / name / "cell.toml").is_file() else None
    except describe.DescriptionError:
        raise


def parse(path, extra_cells=()) -> Netlist:
    """A block netlist; its cells from the library (and the given extra Cells)."""
    path = Path(path)
    extra = {c.name: c for c in extra_cells}
    return parse_text(path.read_text(), path, lambda n: extra.get(n) or library_cell(n))


def chain(cell: describe.Cell, stages: int = 4) -> Netlist:
    """A line of `stages` instances on phases 1, 2, ...: each stage's first
    input pair from the previous stage's first output pair, the other inputs
    from the block's own inputs; every output pair of the last stage, and the
    unused ones, are block outputs. Names: s1..sN, nets s<k>_<pin>."""
    pclk = library().power_clock.names
    step = cell.pins[cell.power_clock].phase
    ins, outs = cell.inputs, cell.outputs
    ports, lines, wires = {}, [], []
    for k in range(1, stages + 1):
        phase = (k - 1) * step % len(pclk) + 1
        conn = {cell.power_clock: pclk[phase - 1]}
        ports[pclk[phase - 1]] = "input"
        for n, (t, f) in enumerate(ins):
            if n == 0 and k > 1:
                pt, pf = outs[0]
                conn[t], conn[f] = f"s{k - 1}_{pt}", f"s{k - 1}_{pf}"
            else:
                conn[t], conn[f] = f"s{k}_{t}", f"s{k}_{f}"
                ports[conn[t]] = ports[conn[f]] = "input"
        for n, (t, f) in enumerate(outs):
            conn[t], conn[f] = f"s{k}_{t}", f"s{k}_{f}"
            if n == 0 and k < stages:
                wires += [conn[t], conn[f]]
            else:
                ports[conn[t]] = ports[conn[f]] = "output"
        lines.append(f"  (* phase = {phase} *) {cell.name} s{k} (" +
                     ", ".join(f".{p}({n})" for p, n in conn.items()) + ");")
    order = sorted(ports, key=lambda p: (ports[p] != "input", p))
    text = "\n".join(
        [f"// A {stages}-stage chain of {cell.name}, generated by rovecrl.netlist.chain",
         f"module {cell.name}_chain{stages} ({', '.join(order)});"] +
        [f"  {ports[p]} {p};" for p in order] +
        ([f"  wire {', '.join(wires)};"] if wires else []) + lines + ["endmodule", ""])
    return parse_text(text, None, lambda n: cell if n == cell.name else None)
