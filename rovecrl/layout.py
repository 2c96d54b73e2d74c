"""Sticks -> GDS: our own klayout.db step, transistors from the kit's SG13_dev PCells.

`python -m rovecrl.layout CELL|FOLDER` reads <folder>/<cell>.stk and writes
<build>/<cell>.gds (top cell <cell>, flat, self-contained). The sticks' pins
and well must be those of the cell's description (cell.toml).
"""
import os
import sys
import tempfile
from pathlib import Path

from . import describe, kit
from .drc import well_inset_um
from .sticks import M1_H, M1_V, POLY_H, POLY_V, StickError, parse

# Layers (layer, datatype), the kit's names.
ACTIV, GATPOLY, CONT, METAL1, METAL2 = (1, 0), (5, 0), (6, 0), (8, 0), (10, 0)
PSD, VIA1, NWELL, PRBOUNDARY = (14, 0), (19, 0), (31, 0), (189, 4)
M1_PIN, M1_TEXT, M2_PIN, M2_TEXT = (8, 2), (8, 25), (10, 2), (10, 25)
# PCell layers that are not ours to keep: its pin shapes and its TEXT marker.
PCELL_DROP = [(8, 2), (5, 2), (63, 0)]

# Sizes (um) chosen from the kit's rules (names in comments).
M1_W = 0.16        # M1.a
POLY_W = 0.13      # Gat.a
CONT_W = 0.16      # Cnt.a
VIA1_W = 0.19      # V1.a
PAD = 0.30         # poly pad: Cont + 2 x Cnt.d (0.07); M1 pad 0.30^2 meets M1.d (0.09)
VIA_PAD_W = 0.29   # M1 under Via1: 0.19 + 2 x V1.c1 (0.05)
VIA_PAD_H = 0.32   # ... and tall enough for M1.d (0.09 um2)
TAP_W, TAP_H = 0.30, 0.42  # tap Activ: Act.d min area 0.122
PSD_ENC = 0.09     # pSD around a ptap: Cnt.g2 (0.09); a one-site fill gets pSD 0.48 wide (pSD.a 0.31)
RAIL_W = kit.library().template.rail_width_um          # ground rail, centred on the edge
M2_W = kit.library().template.metal2_track_width_um    # Metal2 strip (Mn.a 0.20)


def _pcell_lib():
    """Register SG13_dev in this process (klayout -b / plain Python)."""
    root = kit.tech("klayout")
    for p in (root / "python", root / "python/pycell4klayout-api/source/python"):
        if str(p) not in sys.path:
            sys.path.append(str(p))
    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    tech = db.Technology.create_technology("sg13g2") if not db.Technology.has_technology("sg13g2") else db.Technology.technology_by_name("sg13g2")
    tech.load(str(root / "tech/sg13g2.lyt"))
    return db


def build(stk_path, out_path):
    s = parse(stk_path)
    db = _pcell_lib()
    ly = db.Layout()
    ly.dbu = 0.001
    ly.technology_name = "sg13g2"
    top = ly.create_cell(s.cell)
    L = {k: ly.layer(*k) for k in (ACTIV, GATPOLY, CONT, METAL1, METAL2, PSD, VIA1,
                                    NWELL, PRBOUNDARY, M1_PIN, M1_TEXT, M2_PIN, M2_TEXT)}

    def box(layer, x1, y1, x2, y2):
        top.shapes(L[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def centred(layer, x, y, w, h):
        box(layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2)

    W, H = s.width, kit.CELL_HEIGHT
    held = {id(w): [] for w in s.wells}   # well -> the boxes it must enclose (NW.c, NW.e)
    nw_c, nw_e = kit.drc_rule("NW_c"), kit.drc_rule("NW_e")
    inset = well_inset_um()

    # Transistors: one PCell per gate, placed so its contacts fall on the columns.
    pcells = {}
    for strip in s.strips:
        d = strip.device
        if d.letter not in pcells:
            pc = ly.create_cell(d.pcell, "SG13_dev", {"w": d.w, "l": d.l, "ng": "1"})
            if pc is None:
                raise kit.NoKit(f"the kit's SG13_dev library has no {d.pcell} PCell")
            static = ly.cell(ly.convert_cell_to_static(pc.cell_index()))
            for lay in PCELL_DROP:
                static.shapes(ly.layer(*lay)).clear()
            conts = sorted(db.Region(static.begin_shapes_rec(L[CONT])).each(), key=lambda b: b.bbox().left)
            c0, c1 = (b.bbox().center() for b in (conts[0], conts[-1]))
            pcells[d.letter] = (static, c0.x * ly.dbu, (c1.x - c0.x) * ly.dbu,
                                static.dbbox_per_layer(L[ACTIV]))
        static, c0x, span, activ = pcells[d.letter]
        for g0, g1 in strip.gates():
            # The PCell's contacts must land on the columns beside the gate run.
            want = (g1 - g0 + 2) * s.pitch
            if abs(span - want) > 1e-6:
                raise StickError(f"{stk_path}:{strip.row.line}: gate '{d.letter}' at columns {g0}-{g1} needs "
                                 f"its contacts {want:.3f} um apart ({g1 - g0 + 2} columns of {s.pitch}), but "
                                 f"device {d.letter} (line {d.line}, w={d.w} l={d.l}) has them {span:.3f} um "
                                 f"apart: change l by {want - span:+.3f} um")
            dx = s.x(g0 - 1) - c0x
            dy = strip.row.y - activ.center().y
            top.insert(db.DCellInstArray(static.cell_index(), db.DTrans(dx, dy)))
            if d.pcell == "pmos":
                held[id(s.well_of(strip.first, strip.last))].append(activ.moved(dx, dy).enlarged(nw_c, nw_c))

    # Marks and the wires between them.
    for i, r in enumerate(s.rows):
        for c, m in enumerate(r.marks):
            x, y = s.x(c), r.y
            if m == "X" or m == "T":
                centred(VIA1, x, y, VIA1_W, VIA1_W)
            if m == "X":
                centred(METAL1, x, y, VIA_PAD_W, VIA_PAD_H)
            elif m == "o":
                centred(GATPOLY, x, y, PAD, PAD)
                centred(CONT, x, y, CONT_W, CONT_W)
                centred(METAL1, x, y, PAD, PAD)
            elif m in "Tt":
                activ, psd = _tap(s, m, x, y, r.line, c, inset, db)
                box(ACTIV, activ.left, activ.bottom, activ.right, activ.top)
                centred(CONT, x, y, CONT_W, CONT_W)
                centred(METAL1, x, y, VIA_PAD_W if m == "T" else M1_W, TAP_H)
                if m == "T":
                    held[id(s.well_of(c))].append(activ.enlarged(nw_e, nw_e))
                else:
                    box(PSD, psd.left, psd.bottom, psd.right, psd.top)
            elif m == "*":
                centred(GATPOLY, x, y, POLY_W, POLY_W)
            elif m == "+":
                centred(METAL1, x, y, M1_W, M1_W)
            # Right neighbour on the same row.
            n = s.mark(i, c + 1)
            if m in POLY_H and n in POLY_H and not _pad_run(r.marks, c):
                box(GATPOLY, x, y - POLY_W / 2, s.x(c + 1), y + POLY_W / 2)
            if m in POLY_H and n in POLY_H and _pad_run(r.marks, c) and (c == 0 or r.marks[c - 1] not in POLY_H):
                # A jog holding a pad is one slab of the pad's height, to the far
                # side of its last column: no poly notch (Gat.b) where gates meet it.
                end = c
                while end + 1 < len(r.marks) and r.marks[end + 1] in POLY_H:
                    end += 1
                ox1 = 0 if m == "o" else POLY_W / 2
                ox2 = 0 if r.marks[end] == "o" else POLY_W / 2
                box(GATPOLY, x - ox1, y - PAD / 2, s.x(end) + ox2, y + PAD / 2)
            if m in M1_H and n in M1_H:
                box(METAL1, x, y - M1_W / 2, s.x(c + 1), y + M1_W / 2)
            # The mark on the next row of the file (same column).
            if i + 1 < len(s.rows):
                n, y2 = s.mark(i + 1, c), s.rows[i + 1].y
                if m in POLY_V and n in POLY_V:
                    box(GATPOLY, x - POLY_W / 2, y, x + POLY_W / 2, y2)
                if m in M1_V and n in M1_V:
                    box(METAL1, x - M1_W / 2, y, x + M1_W / 2, y2)

    # Template: rails, Metal2 strips, NWell, boundary.
    for yr in (0.0, H):
        box(METAL1, 0, yr - RAIL_W / 2, W, yr + RAIL_W / 2)
    for net, y in s.metal2:
        box(METAL2, 0, y - M2_W / 2, W, y + M2_W / 2)
    for w, bb in _wells(s, held, inset, stk_path, db):
        box(NWELL, bb.left, bb.bottom, bb.right, bb.top)
    box(PRBOUNDARY, 0, 0, W, H)

    top.flatten(-1, True)
    _pins(s, db, ly, top, L)

    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    tmp = out_path.with_suffix(".tmp.gds")
    ly.write(str(tmp))
    os.replace(tmp, out_path)
    return out_path


def _tap(s, m, x, y, line, c, inset, db):
    """A tap's Activ and (ptap) pSD boxes. A tap stands (TAP_W wide, TAP_H
    tall) unless that breaks the template: an ntap's NWell enclosure (NW.e)
    past the inset line, a ptap's pSD within pSD.b/2 of the top or bottom
    edge (the next row's pSD, mirrored, then stays pSD.b away whatever sits
    there). Then it lies (TAP_H wide, TAP_W tall: the same area for Act.d)."""
    H = kit.CELL_HEIGHT
    # A one-site cell's tap spans the site, so that fills side by side share
    # one Activ instead of meeting at 0.18 um (Act.b).
    tw = TAP_W if s.sites > 1 else s.width
    if m == "T":
        lo, grow = inset, kit.drc_rule("NW_e")
        why = f"its NWell (NW.e) crosses the inset line {inset} um"
    else:
        lo, grow = kit.drc_rule("pSD_b") / 2, PSD_ENC
        why = f"its pSD comes closer than pSD.b/2 = {lo} um to the cell edge"
    for w, h in ((tw, TAP_H), (max(tw, TAP_H), TAP_W)):
        activ = db.DBox(x - w / 2, y - h / 2, x + w / 2, y + h / 2)
        if activ.bottom - grow >= lo - 1e-9 and activ.top + grow <= H - lo + 1e-9:
            return activ, activ.enlarged(PSD_ENC, PSD_ENC)
    raise StickError(f"{s.path}:{line}: {'ntap' if m == 'T' else 'ptap'} at column {c}: {why}, "
                     "standing or lying")


def _wells(s, held, inset, stk_path, db):
    """Each well's box: around what it holds, stretched to the inset line on
    each side (left, right) where no other well lies; inside the inset; wells
    of different nets NW.b1 apart (the kit's deck cannot see NW.b1, KIT-NOTES)."""
    W, H = s.width, kit.CELL_HEIGHT
    out = []
    for w in s.wells:
        bb = db.DBox()
        for b in held[id(w)]:
            bb += b
        if bb.left < inset - 1e-9 or bb.right > W - inset + 1e-9 or \
                bb.bottom < inset - 1e-9 or bb.top > H - inset + 1e-9:
            raise StickError(f"{stk_path}:{w.line}: NWell {w.net} {bb} comes closer than {inset} um "
                             "to the cell edge")
        left = not any(o.cols[1] < w.cols[0] for o in s.wells if o is not w)
        right = not any(o.cols[0] > w.cols[1] for o in s.wells if o is not w)
        out.append((w, db.DBox(inset if left else bb.left, bb.bottom, W - inset if right else bb.right, bb.top)))
    b1 = kit.drc_rule("NW_b1")
    for i, (a, ba) in enumerate(out):
        for b, bb in out[i + 1:]:
            gap = _box_distance(ba, bb)
            if a.net != b.net and gap < b1 - 1e-9:
                raise StickError(f"{stk_path}:{b.line}: NWell {b.net} {bb} is {gap:.3f} um from NWell "
                                 f"{a.net} {ba} (line {a.line}); wells of different nets keep NW.b1 = {b1} um")
    return out


def _box_distance(a, b):
    """Euclidean distance between two boxes (0 when they touch or overlap)."""
    dx = max(0.0, b.left - a.right, a.left - b.right)
    dy = max(0.0, b.bottom - a.top, a.bottom - b.top)
    return (dx * dx + dy * dy) ** 0.5


def _pad_run(marks, c):
    """Does the horizontal poly run through column c hold a gate pad?"""
    a = b = c
    while a > 0 and marks[a - 1] in POLY_H:
        a -= 1
    while b + 1 < len(marks) and marks[b + 1] in POLY_H:
        b += 1
    return "o" in marks[a:b + 1]


def _pins(s, db, ly, top, L):
    """Pin shapes on 8/2 and 10/2, one rectangle each; text on 8/25 and 10/25.

    A pin is the straight piece of metal under its label (the whole column of
    Metal1 for a vertical wire, the pad for a gate contact): Magic makes ports
    only from rectangles, and one rectangle is what a router wants to reach.
    """
    m1 = db.Region(top.shapes(L[METAL1])).merged()
    m2 = db.Region(top.shapes(L[METAL2])).merged()
    H, W = kit.CELL_HEIGHT, s.width
    for p in s.pins:
        if p.kind == "metal2":
            y = [y for net, y in s.metal2 if net == p.net][0]
            spots = [(W / 2, y, db.DBox(0, y - M2_W / 2, W, y + M2_W / 2))]
            region, pin, text = m2, M2_PIN, M2_TEXT
        elif p.kind == "rail":
            spots = [(W / 2, yr, db.DBox(0, yr - RAIL_W / 2, W, yr + RAIL_W / 2)) for yr in (0.0, H)]
            region, pin, text = m1, M1_PIN, M1_TEXT
        else:
            x = s.x(p.col)
            mark = s.mark([r.y for r in s.rows].index(p.y), p.col)
            if mark == "o":
                band = db.DBox(x - PAD / 2, p.y - PAD / 2, x + PAD / 2, p.y + PAD / 2)
            elif mark in M1_V:
                band = db.DBox(x - M1_W / 2, -1, x + M1_W / 2, H + 1)
            else:
                band = db.DBox(-1, p.y - M1_W / 2, W + 1, p.y + M1_W / 2)
            spots = [(x, p.y, band)]
            region, pin, text = m1, M1_PIN, M1_TEXT
        for x, y, band in spots:
            pt = db.DPoint(x, y).to_itype(ly.dbu)
            piece = (region & db.Region(band.to_itype(ly.dbu))).interacting(
                db.Region(db.Box(pt, pt).enlarged(1, 1)))
            if piece.count() != 1 or not piece[0].is_box():
                raise StickError(f"{s.path}:{p.line}: pin {p.net} is not on one straight piece of metal")
            top.shapes(L[pin]).insert(piece[0].bbox())
            top.shapes(L[text]).insert(db.Text(p.net, db.Trans(pt)))


def check_description(s, cell: describe.Cell):
    """The sticks must carry the description's pins and well nets."""
    describe.check_pins(cell, [p.net for p in s.pins], f"{s.path} (pin lines)")
    if s.well_nets != set(cell.wells):
        raise describe.DescriptionError(f"{cell.where('well')}: well net(s) {', '.join(cell.wells) or 'none'} but "
                                        f"{s.path} says well(s) {', '.join(sorted(s.well_nets)) or 'none'}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        sys.exit("usage: python -m rovecrl.layout CELL|FOLDER")
    try:
        cell = describe.find(argv[0])
        stk = cell.folder / f"{cell.name}.stk"
        if not stk.is_file():
            sys.exit(f"{stk}:1: no stick diagram for cell {cell.name}")
        check_description(parse(stk), cell)
        # This run's own TMPDIR, before the kit's PCell library is imported.
        os.environ.update(kit.run_env(cell.build / "layout_run"))
        tempfile.tempdir = None
        out = build(stk, cell.build / f"{cell.name}.gds")
    except (StickError, describe.DescriptionError, kit.NoKit) as e:
        sys.exit(str(e))
    print(f"layout: wrote {out}")


if __name__ == "__main__":
    main()
