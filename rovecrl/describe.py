"""Cell descriptions: cells/<cell>/cell.toml, read by the whole flow.

A description names every pin with its role, the well net, the logic function
and, for cells without logic, their physical use (format: docs/cells.md).
The flow holds no cell or pin name of its own: whatever a bench, a view or
the block needs to know of a cell, it asks here.

No klayout here: the Hdl21 venv reads descriptions too.
"""
import re
from dataclasses import dataclass, field
from pathlib import Path

from .config import ROOT, library, read_toml, ConfigError

CELLS = ROOT / "cells"
BUILD = ROOT / "build"

# role -> (LEF direction, LEF use); the Liberty and the benches read the role.
ROLES = {
    "dual_in": ("INPUT", "SIGNAL"),       # one rail of a dual-rail input pair
    "dual_out": ("OUTPUT", "SIGNAL"),     # one rail of a dual-rail output pair
    "power_clock": ("INPUT", "CLOCK"),    # trapezoid supply and clock; never USE POWER (KIT-NOTES)
    "trigger": ("INPUT", "SIGNAL"),       # a flip-flop's trigger
    "clock_in": ("INPUT", "CLOCK"),       # a power clock of another phase, read as a signal (routed pin)
    "enable": ("INPUT", "SIGNAL"),        # a generator's static enable: setup/hold against a power clock
    "trigger_out": ("OUTPUT", "SIGNAL"),  # a generator's trigger pulse (and its complement)
    "static_in": ("INPUT", "SIGNAL"),     # a full-swing static input
    "static_out": ("OUTPUT", "SIGNAL"),
    "supply": ("INOUT", "POWER"),         # the DC supply
    "ground": ("INOUT", "GROUND"),
}
KINDS = ("ecrl", "trigger", "static", "physical")
USES = ("fill", "tap")
SEQUENTIAL_KEYS = ("state", "next", "trigger", "sampled")
# A generator's pulse: the clock edges that shape it and the one its enable is held against.
TRIGGER_KEYS = ("rise", "fall", "enable_window", "serves")


class DescriptionError(ValueError):
    pass


@dataclass
class Pin:
    name: str
    role: str
    line: int
    pair: str = None      # the other rail of a dual-rail pin
    rail: str = None      # "true" or "false"
    phase: int = None     # power clock: quarters after the phase of the cell's inputs;
                          # clock_in: quarters after the cell's own power clock


@dataclass
class Cell:
    name: str
    folder: Path
    kind: str
    summary: str
    pins: dict            # name -> Pin, in file order
    well: str = None
    use: str = None
    function: dict = field(default_factory=dict)     # output true rail -> Expr
    sequential: dict = field(default_factory=dict)
    trigger: dict = field(default_factory=dict)      # a generator's [trigger] table
    targets: dict = field(default_factory=dict)      # the figures its issue set, held by its bench
    lines: dict = field(default_factory=dict)        # key -> line in cell.toml

    @property
    def path(self) -> Path:
        return self.folder / "cell.toml"

    @property
    def build(self) -> Path:
        """build/<cell> for a library cell; build/cases/<parent>/<cell> for one
        described elsewhere (tests/cases, a damaged copy)."""
        parent = self.folder.resolve().parent
        if parent == CELLS.resolve():
            return BUILD / self.name
        if parent.name == "cases":
            return BUILD / "cases" / self.name
        return BUILD / "cases" / parent.name / self.name

    def where(self, key) -> str:
        return f"{self.path}:{self.lines.get(key, 1)}"

    @property
    def wells(self) -> list:
        """The NWell nets: `well` is one net or a list (a cell with static
        PMOS on the DC supply beside PMOS on its power clock)."""
        if self.well is None:
            return []
        return [self.well] if isinstance(self.well, str) else list(self.well)

    @property
    def physical(self) -> bool:
        return self.kind == "physical"

    def with_role(self, role) -> list:
        return [p for p in self.pins.values() if p.role == role]

    def _one(self, role):
        pins = self.with_role(role)
        return pins[0].name if pins else None

    @property
    def power_clock(self):
        return self._one("power_clock")

    @property
    def ground(self):
        return self._one("ground")

    @property
    def supply(self):
        return self._one("supply")

    def pairs(self, role) -> list:
        """[(true rail, false rail)] of a dual-rail role, in file order."""
        return [(p.name, p.pair) for p in self.with_role(role) if p.rail == "true"]

    @property
    def inputs(self) -> list:
        return self.pairs("dual_in")

    @property
    def outputs(self) -> list:
        return self.pairs("dual_out")

    @property
    def clocks(self) -> list:
        """Every clock pin: the power clock first, then the clock_in pins."""
        return [p.name for p in self.with_role("power_clock")] + [p.name for p in self.with_role("clock_in")]

    def direction(self, pin) -> str:
        return ROLES[self.pins[pin].role][0]

    def lef_use(self, pin) -> str:
        return ROLES[self.pins[pin].role][1]

    def evaluate(self, out_true: str, values: dict) -> int:
        """The output pair's value for {input true rail: 0/1}."""
        return self.function[out_true].eval(values)


# ------------------------------------------------------------ expressions
_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z_0-9]*)|([01])|(.))")


class Expr:
    """A Boolean expression over the inputs' true rails: ~ ! & ^ | and ( ),
    binding in that order (as in Verilog)."""

    def __init__(self, text, names, where):
        self.text = text
        toks = []
        for m in _TOKEN.finditer(text.strip()):
            name, const, op = m.groups()
            if name:
                if name not in names:
                    raise DescriptionError(f"{where}: '{name}' in '{text}' is no input's true rail "
                                           f"({', '.join(names) or 'none'})")
                toks.append(("n", name))
            elif const:
                toks.append(("c", int(const)))
            elif op in "~!&^|()":
                toks.append(("o", "~" if op == "!" else op))
            elif op.strip():
                raise DescriptionError(f"{where}: cannot read '{op}' in '{text}'")
        self._t, self._i = toks, 0
        self.tree = self._binary("|")
        if self._i != len(toks):
            raise DescriptionError(f"{where}: cannot read '{text}'")
        self.names = sorted({v for k, v in toks if k == "n"})

    def _peek(self):
        return self._t[self._i] if self._i < len(self._t) else (None, None)

    def _binary(self, op):
        lower = {"|": "^", "^": "&", "&": None}[op]
        left = self._binary(lower) if lower else self._unary()
        while self._peek() == ("o", op):
            self._i += 1
            left = (op, left, self._binary(lower) if lower else self._unary())
        return left

    def _unary(self):
        kind, v = self._peek()
        self._i += 1
        if (kind, v) == ("o", "~"):
            return ("~", self._unary())
        if (kind, v) == ("o", "("):
            e = self._binary("|")
            if self._peek() != ("o", ")"):
                raise DescriptionError(f"unbalanced ( in '{self.text}'")
            self._i += 1
            return e
        if kind in ("n", "c"):
            return (kind, v)
        raise DescriptionError(f"cannot read '{self.text}'")

    def eval(self, values: dict) -> int:
        def ev(t):
            k = t[0]
            if k == "n":
                return int(values[t[1]])
            if k == "c":
                return t[1]
            if k == "~":
                return 1 - ev(t[1])
            a, b = ev(t[1]), ev(t[2])
            return {"&": a & b, "|": a | b, "^": a ^ b}[k]
        return ev(self.tree)

    def verilog(self, rename=lambda n: n) -> str:
        def vl(t):
            k = t[0]
            if k == "n":
                return rename(t[1])
            if k == "c":
                return f"1'b{t[1]}"
            if k == "~":
                return f"~{vl(t[1])}"
            return f"({vl(t[1])} {k} {vl(t[2])})"
        return vl(self.tree)

    def liberty(self) -> str:
        """The expression in Liberty's syntax (! & | ^, constants 0 and 1)."""
        def lb(t):
            k = t[0]
            if k == "n":
                return t[1]
            if k == "c":
                return str(t[1])
            if k == "~":
                return f"!{lb(t[1])}"
            return f"({lb(t[1])} {k} {lb(t[2])})"
        e = lb(self.tree)
        return e[1:-1] if e.startswith("(") and self.tree[0] in "&|^" else e


# ------------------------------------------------------------ loading
def _key_lines(text: str) -> dict:
    """key -> line number: top-level keys, and the keys of [pins]/[function]
    under 'pins.NAME' / 'function.NAME' (tomllib gives no positions)."""
    lines, table = {}, ""
    for n, raw in enumerate(text.splitlines(), 1):
        s = raw.split("#", 1)[0].strip()
        m = re.fullmatch(r"\[([A-Za-z_0-9.]+)\]", s)
        if m:
            table = m.group(1)
            lines.setdefault(table, n)
            continue
        m = re.match(r"([A-Za-z_][A-Za-z_0-9]*)\s*=", s)
        if m:
            lines.setdefault(f"{table}.{m.group(1)}" if table else m.group(1), n)
    return lines


def load(folder) -> Cell:
    """The description in `folder` (a cell's folder), checked."""
    folder = Path(folder)
    path = folder / "cell.toml"
    if not path.is_file():
        raise DescriptionError(f"{path}:1: no cell description (docs/cells.md)")
    text = path.read_text()
    try:
        d = read_toml(path)
    except ConfigError as e:
        raise DescriptionError(str(e)) from None
    lines = _key_lines(text)

    def fail(key, why):
        raise DescriptionError(f"{path}:{lines.get(key, 1)}: {why}")

    known = {"kind", "summary", "well", "use", "pins", "function", "sequential", "trigger", "targets"}
    for k in d:
        if k not in known:
            fail(k, f"unknown key '{k}' (known: {', '.join(sorted(known))})")
    kind = d.get("kind")
    if kind not in KINDS:
        fail("kind", f"kind '{kind}' is not one of {', '.join(KINDS)}")
    if not isinstance(d.get("pins"), dict) or not d["pins"]:
        fail("pins", "needs a [pins] table")
    pins = {}
    for name, p in d["pins"].items():
        key = f"pins.{name}"
        if not isinstance(p, dict):
            fail(key, f"pin {name}: give {{ role = ... }}")
        extra = set(p) - {"role", "pair", "rail", "phase"}
        if extra:
            fail(key, f"pin {name}: unknown key(s) {', '.join(sorted(extra))}")
        role = p.get("role")
        if role not in ROLES:
            fail(key, f"pin {name}: unknown role '{role}' (known: {', '.join(ROLES)})")
        pins[name] = Pin(name, role, lines.get(key, 1), p.get("pair"), p.get("rail"), p.get("phase"))
    cell = Cell(folder.name, folder, kind, d.get("summary", ""), pins, d.get("well"), d.get("use"),
                lines=lines)

    for p in pins.values():
        key = f"pins.{p.name}"
        if p.role in ("dual_in", "dual_out"):
            q = pins.get(p.pair)
            if p.rail not in ("true", "false"):
                fail(key, f"pin {p.name}: a dual-rail pin needs rail = \"true\" or \"false\"")
            if q is None or q.role != p.role or q.pair != p.name or q.rail == p.rail:
                fail(key, f"pin {p.name}: its pair '{p.pair}' must be a {p.role} pin with "
                          f"pair = \"{p.name}\" and the other rail")
        elif p.role == "trigger_out" and p.pair:
            q = pins.get(p.pair)
            if q is None or q.role != p.role or q.pair != p.name or {p.rail, q.rail} != {"true", "false"}:
                fail(key, f"pin {p.name}: its pair '{p.pair}' must be a trigger_out pin with "
                          f"pair = \"{p.name}\" and the other rail")
        elif p.pair or p.rail:
            fail(key, f"pin {p.name}: pair/rail are for dual-rail pins only")
        nphases = library().power_clock.phases
        if p.role in ("power_clock", "clock_in", "trigger"):
            if p.role == "power_clock" and not (isinstance(p.phase, int) and 0 <= p.phase < nphases):
                fail(key, f"pin {p.name}: a power clock needs phase = 0..{nphases - 1} "
                          "(quarters after the phase of the cell's inputs)")
            if p.role == "clock_in" and not (isinstance(p.phase, int) and 0 < p.phase < nphases):
                fail(key, f"pin {p.name}: a clock_in pin needs phase = 1..{nphases - 1} "
                          "(quarters after the cell's own power clock)")
        elif p.phase is not None:
            fail(key, f"pin {p.name}: phase is for power-clock pins only")

    ground = library().template.ground
    if [p.name for p in cell.with_role("ground")] != [ground]:
        fail("pins", f"every cell has one ground pin, the template's rail net '{ground}'")
    for role in ("power_clock", "supply"):
        if len(cell.with_role(role)) > 1:
            fail("pins", f"more than one {role} pin")

    if kind == "physical":
        if cell.use not in USES:
            fail("use", f"a physical cell needs use = one of {', '.join(USES)}")
        if d.get("function") or d.get("sequential"):
            fail("function", "a physical cell has no function")
        bad = [p.name for p in pins.values() if p.role not in ("ground", "supply")]
        if bad:
            fail(f"pins.{bad[0]}", f"a physical cell has only ground and supply pins, not {bad[0]}")
    elif cell.use is not None:
        fail("use", "use is for physical cells")
    for net in cell.wells:
        if net not in pins:
            fail("well", f"well net '{net}' is not a pin")

    if kind == "ecrl":
        if not cell.power_clock:
            fail("pins", "an ECRL cell needs a power_clock pin")
        if not cell.outputs:
            fail("pins", "an ECRL cell needs a dual_out pair")
        if cell.well != cell.power_clock:
            fail("well", f"an ECRL cell's PMOS bodies sit on its power clock: well = \"{cell.power_clock}\"")
    if kind == "trigger":
        _check_trigger(cell, d.get("trigger"), fail)
        _check_targets(cell, d.get("targets", {}), fail)
    elif d.get("trigger"):
        fail("trigger", "[trigger] is for trigger generators (kind = \"trigger\")")
    func = d.get("function", {})
    if kind != "physical":
        names = ([t for t, _ in cell.inputs] + [p.name for p in cell.with_role("static_in")]
                 + [p.name for p in cell.with_role("enable")])
        outs = ([t for t, _ in cell.outputs] + [p.name for p in cell.with_role("static_out")]
                + [p.name for p in cell.with_role("trigger_out") if p.rail != "false"])
        seq = d.get("sequential", {})
        for k in seq:
            if k not in SEQUENTIAL_KEYS:
                fail(f"sequential.{k}", f"unknown key '{k}' (known: {', '.join(SEQUENTIAL_KEYS)})")
        if seq:
            for k in ("state", "next", "trigger"):
                if k not in seq:
                    fail("sequential", f"a sequential cell needs {k}")
            if seq["trigger"] not in [p.name for p in cell.with_role("trigger")]:
                fail("sequential.trigger", f"trigger '{seq['trigger']}' is no trigger pin")
            if seq["state"] not in outs:
                fail("sequential.state", f"state '{seq['state']}' is no output")
            cell.sequential = dict(seq, next=Expr(seq["next"], names, cell.where("sequential.next")))
        state = cell.sequential.get("state")
        for out in outs:
            if out not in func and out != state:
                fail("function", f"no function for output {out}")
        for out, text in func.items():
            if out not in outs:
                fail(f"function.{out}", f"'{out}' is not an output (the true rail of a pair)")
            if not isinstance(text, str):
                fail(f"function.{out}", f"function of {out} must be a string")
            cell.function[out] = Expr(text, names, cell.where(f"function.{out}"))
    return cell


def _check_trigger(cell, t, fail):
    """A generator: its own power clock (the phase it outputs on), a clock_in,
    an enable, a trigger output; [trigger] names the clocks that shape the
    pulse and the one the enable is held against (docs/cells.md)."""
    if not cell.power_clock or not cell.with_role("clock_in"):
        fail("pins", "a trigger generator needs a power_clock pin and a clock_in pin")
    if len(cell.with_role("enable")) != 1 or not cell.with_role("trigger_out"):
        fail("pins", "a trigger generator needs one enable pin and a trigger_out pin")
    if not isinstance(t, dict):
        fail("trigger", "a trigger generator needs a [trigger] table (docs/cells.md)")
    for k in t:
        if k not in TRIGGER_KEYS:
            fail(f"trigger.{k}", f"unknown key '{k}' (known: {', '.join(TRIGGER_KEYS)})")
    for k in ("rise", "fall", "enable_window"):
        if t.get(k) not in cell.clocks:
            fail(f"trigger.{k}" if k in t else "trigger", f"{k} = '{t.get(k)}' is none of the clock pins "
                                                           f"({', '.join(cell.clocks)})")
    if not isinstance(t.get("serves"), str) or not t["serves"].strip():
        fail("trigger", "trigger.serves: say which flip-flop phase the pulse serves, in words")
    cell.trigger = dict(t)


def _check_targets(cell, t, fail):
    """A generator's [targets]: fj_per_cycle_max {MHz: fJ} (its energy per
    cycle with the enable held low or high, at the first corner of
    library.toml, into its bench's load) and correct_at [[corner, MHz]]
    (points where its bench must pass besides every sign-off point); why:
    where the energy goes, for UNMET.md when a target is missed."""
    for k in t:
        if k not in ("fj_per_cycle_max", "correct_at", "why"):
            fail(f"targets.{k}", f"unknown key '{k}' (known: fj_per_cycle_max, correct_at, why)")
    lim = t.get("fj_per_cycle_max", {})
    if not isinstance(lim, dict) or not all(_is_num(k) and isinstance(v, (int, float)) for k, v in lim.items()):
        fail("targets.fj_per_cycle_max", "fj_per_cycle_max = { MHz = fJ, ... }")
    cell.targets = dict(t)


def _is_num(text):
    try:
        float(text)
        return True
    except ValueError:
        return False


def library_cells() -> list:
    """Every cell of the library: cells/*/cell.toml, by name."""
    return [load(p.parent) for p in sorted(CELLS.glob("*/cell.toml"))]


def find(cell) -> Cell:
    """A Cell from a Cell, a cell folder, or a library cell name."""
    if isinstance(cell, Cell):
        return cell
    p = Path(cell)
    if (p / "cell.toml").is_file():
        return load(p)
    if (CELLS / str(cell) / "cell.toml").is_file():
        return load(CELLS / str(cell))
    raise DescriptionError(f"{cell}: no such cell (no {CELLS / str(cell) / 'cell.toml'})")


def check_pins(cell: Cell, names, source: str):
    """The pins of another view (schematic ports, stick pins) must be the
    description's: a DescriptionError names the description's line."""
    names = list(names)
    extra = [n for n in names if n not in cell.pins]
    missing = [n for n in cell.pins if n not in names]
    if extra:
        raise DescriptionError(f"{cell.path}:{cell.lines.get('pins', 1)}: {source} has pin(s) "
                               f"{', '.join(extra)} that the description does not name")
    if missing:
        p = cell.pins[missing[0]]
        raise DescriptionError(f"{cell.path}:{p.line}: pin {p.name} of the description is not in "
                               f"{source} (it has {', '.join(names) or 'none'})")
