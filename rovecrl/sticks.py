"""Parser of the text stick diagram (format: docs/sticks.md).

Every error names the file and the line, so a designer can go straight there.
"""
import string
from dataclasses import dataclass, field
from itertools import groupby
from pathlib import Path

from .kit import CELL_HEIGHT, SITE_WIDTH

CONTACTS = "xX"
# A gate is any capital a `device` line declares, but X and T (their own marks).
GATES = "".join(c for c in string.ascii_uppercase if c not in "XT")
MARKS = set(".xXo|-*!=+Ttr") | set(GATES)
# The model decides the PCell, not the letter.
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
# Which marks join a neighbour in each direction, per layer.
POLY_V = set("o|*") | set(GATES)   # every column of a gate is poly
POLY_H = set("o-*")
M1_V = set("xX!+Ttr")
M1_H = set("o=+")
GRID = 0.005  # the kit's manufacturing grid (DRC 'grid')


class StickError(ValueError):
    pass


@dataclass
class Device:
    letter: str
    model: str
    w: str
    l: str
    line: int = 0

    @property
    def pcell(self):
        return MODELS[self.model]


@dataclass
class Row:
    y: float
    marks: str
    line: int


@dataclass
class Strip:
    """A diffusion strip: a contact at each end, contacts and gates taking
    turns; a gate is a run of 2k-1 marks (k > 1: a long channel)."""
    row: Row
    first: int
    last: int
    device: Device
    runs: list = field(default_factory=list)  # (first, last) column of each gate

    def gates(self):
        return list(self.runs)


@dataclass
class Well:
    """An NWell on `net`; cols None: the one well of the cell, else the
    columns [col0, col1] whose PMOS strips and ntaps it holds."""
    net: str
    cols: tuple = None
    line: int = 0

    def holds(self, first, last=None):
        last = first if last is None else last
        return self.cols is None or (self.cols[0] <= first and last <= self.cols[1])


@dataclass
class Pin:
    net: str
    kind: str  # 'm1', 'metal2', 'rail'
    y: float = 0.0
    col: int = 0
    line: int = 0


@dataclass
class Sticks:
    path: Path
    cell: str = ""
    sites: int = 0
    x0: float = 0.0
    pitch: float = 0.0
    devices: dict = field(default_factory=dict)
    metal2: list = field(default_factory=list)  # (net, y)
    wells: list = field(default_factory=list)   # Well
    rows: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    strips: list = field(default_factory=list)

    @property
    def width(self):
        return round(self.sites * SITE_WIDTH, 3)

    def x(self, col):
        return round(self.x0 + col * self.pitch, 4)

    def mark(self, row_index, col):
        marks = self.rows[row_index].marks
        return marks[col] if 0 <= col < len(marks) else "."

    @property
    def well_nets(self) -> set:
        return {w.net for w in self.wells}

    def metal2_net(self, y):
        return next((net for net, y2 in self.metal2 if abs(y2 - y) < 1e-9), None)

    def well_of(self, first, last=None):
        """The well whose columns hold first..last, or None."""
        return next((w for w in self.wells if w.holds(first, last)), None)


def _on_grid(v):
    return abs(v / GRID - round(v / GRID)) < 1e-6


def parse(path) -> Sticks:
    path = Path(path)
    s = Sticks(path=path)

    def fail(line, why):
        raise StickError(f"{path}:{line}: {why}")

    def num(text, line, what):
        try:
            return float(text)
        except ValueError:
            fail(line, f"{what} '{text}' is not a number")

    for n, raw in enumerate(path.read_text().splitlines(), 1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        key, args = words[0], words[1:]
        if key == "cell" and len(args) == 1:
            s.cell = args[0]
        elif key == "sites" and len(args) == 1 and args[0].isdigit():
            s.sites = int(args[0])
        elif key == "grid" and len(args) == 2:
            s.x0, s.pitch = num(args[0], n, "x0"), num(args[1], n, "pitch")
        elif key == "device" and len(args) == 4:
            if len(args[0]) != 1 or args[0] not in GATES:
                fail(n, f"device letter '{args[0]}' must be one capital, not X or T")
            if args[1] not in MODELS:
                fail(n, f"device model '{args[1]}' is none of {', '.join(MODELS)}")
            kv = dict(a.split("=", 1) for a in args[2:] if "=" in a)
            if set(kv) != {"w", "l"}:
                fail(n, "device needs w=.. l=..")
            s.devices[args[0]] = Device(args[0], args[1], kv["w"], kv["l"], n)
        elif key == "metal2" and len(args) == 2:
            s.metal2.append((args[0], num(args[1], n, "y")))
        elif key == "well" and len(args) in (1, 3):
            if len(args) == 3 and not (args[1].isdigit() and args[2].isdigit() and int(args[1]) <= int(args[2])):
                fail(n, f"well columns '{args[1]} {args[2]}' are not two whole columns, first <= last")
            cols = (int(args[1]), int(args[2])) if len(args) == 3 else None
            if s.wells and (cols is None or s.wells[0].cols is None):
                fail(n, "one 'well NET' line, or several 'well NET COL0 COL1' lines")
            s.wells.append(Well(args[0], cols, n))
        elif key == "row" and len(args) == 2:
            y = num(args[0], n, "row y")
            if not _on_grid(y) or not -1e-9 <= y <= CELL_HEIGHT + 1e-9:
                fail(n, f"row y {y} is off the grid (5 nm, inside 0..{CELL_HEIGHT})")
            s.rows.append(Row(y, args[1], n))
        elif key == "pin" and len(args) == 2 and args[1] in ("metal2", "rail"):
            s.pins.append(Pin(args[0], args[1], line=n))
        elif key == "pin" and len(args) == 3:
            col = args[2]
            if not col.isdigit():
                fail(n, f"pin column '{col}' is off the grid (not a whole column)")
            s.pins.append(Pin(args[0], "m1", num(args[1], n, "pin y"), int(col), n))
        else:
            fail(n, f"cannot read '{raw.strip()}' (see docs/sticks.md)")

    if not (s.cell and s.sites and s.pitch and s.rows):
        fail(1, "needs cell, sites, grid and at least one row")
    if s.cell != path.stem:
        fail(1, f"cell '{s.cell}' does not match the file name {path.name}")

    for i, a in enumerate(s.wells):
        for w in s.wells[i + 1:]:
            if w.cols[0] <= a.cols[1] and a.cols[0] <= w.cols[1]:
                fail(w.line, f"well {w.net} columns {w.cols[0]}-{w.cols[1]} overlap those of "
                             f"well {a.net} (line {a.line})")

    for r in s.rows:
        for col, m in enumerate(r.marks):
            if m not in MARKS:
                fail(r.line, f"unknown mark '{m}' at column {col}")
            if m in GATES and m not in s.devices:
                fail(r.line, f"gate '{m}' at column {col} has no 'device {m} ...' line")
            if m == ".":
                continue
            x = s.x(col)
            if not (0 < x < s.width) or not _on_grid(x):
                fail(r.line, f"column {col} (x={x}) is off the grid of a {s.width} um cell")
            if m == "r" and r.y not in (0.0, CELL_HEIGHT):
                fail(r.line, f"rail mark 'r' at column {col} on a row that is not a rail")
            if m in "XT" and not any(abs(y - r.y) < 1e-9 for _, y in s.metal2):
                fail(r.line, f"'{m}' at column {col} has no metal2 strip on its row")
            if m == "T":
                _check_ntap(s, r, col, fail)
        _find_strips(s, r, fail)

    for st in s.strips:
        if st.device.pcell == "pmos" and not s.well_of(st.first, st.last):
            fail(st.row.line, f"PMOS strip at columns {st.first}-{st.last} lies in no well "
                              f"({_say_wells(s)})")
    # A well without an ntap is left to the kit's deck (LU.a names the place).
    for w in s.wells:
        if not any(m == "T" and w.holds(c) for r in s.rows for c, m in enumerate(r.marks)) and \
                not any(st.device.pcell == "pmos" and w.holds(st.first, st.last) for st in s.strips):
            fail(w.line, f"well {w.net} holds no PMOS strip and no ntap 'T'")

    for p in s.pins:
        if p.kind != "m1":
            continue
        rows = [i for i, r in enumerate(s.rows) if abs(r.y - p.y) < 1e-9]
        if not rows:
            fail(p.line, f"pin {p.net}: no row at y {p.y}")
        if s.mark(rows[0], p.col) not in M1_V | M1_H | {"o"}:
            fail(p.line, f"pin {p.net}: no Metal1 under row {p.y} column {p.col}")
    return s


def _say_wells(s):
    return ", ".join(f"{w.net} columns {w.cols[0]}-{w.cols[1]}" if w.cols else f"{w.net}"
                     for w in s.wells) or "no 'well' line"


def _check_ntap(s, r, col, fail):
    """An ntap ties its well to the Metal2 strip on its row: the two nets are one."""
    w = s.well_of(col)
    if w is None:
        fail(r.line, f"ntap 'T' at column {col} lies in no well ({_say_wells(s)})")
    net = s.metal2_net(r.y)
    if net != w.net:
        fail(r.line, f"ntap 'T' at column {col} ties well {w.net} (line {w.line}) to the "
                     f"Metal2 strip {net} of its row")


def _find_strips(s, r, fail):
    col, marks = 0, r.marks
    while col < len(marks):
        if marks[col] not in CONTACTS + GATES:
            col += 1
            continue
        start = col
        while col < len(marks) and marks[col] in CONTACTS + GATES:
            col += 1
        run = marks[start:col]
        if len(run) == 1 and run in CONTACTS:
            fail(r.line, f"contact '{run}' at column {start} has no strip (no gate beside it)")
        if run[0] not in CONTACTS or run[-1] not in CONTACTS:
            bad = start if run[0] not in CONTACTS else col - 1
            fail(r.line, f"gate at column {bad} has no contact on each side")
        # Runs of one mark: a contact each, a gate of 2k-1 columns between.
        pieces, at = [], start
        for m, g in groupby(run):
            n = len(list(g))
            pieces.append((m, at, at + n - 1))
            at += n
        contacts, gates = pieces[0::2], pieces[1::2]
        letters = {m for m, _, _ in gates}
        if (any(m not in CONTACTS or a != b for m, a, b in contacts)
                or not letters <= set(GATES) or len(letters) != 1):
            fail(r.line, f"strip at columns {start}-{col - 1} must take turns contact/gate of one kind")
        for m, a, b in gates:
            if (b - a) % 2:
                fail(r.line, f"gate '{m}' at columns {a}-{b} is {b - a + 1} columns: a gate is 2k-1 "
                             "columns (its contacts 2k columns apart)")
        s.strips.append(Strip(r, start, col - 1, s.devices[letters.pop()], [(a, b) for _, a, b in gates]))
