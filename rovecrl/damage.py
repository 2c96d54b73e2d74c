"""Damaged copies of a cell's layout, for CI to prove each sign-off step bites.

Each function reads a clean GDS and writes a damaged copy; the original is
never touched. The damage is found from the layout itself (labels, layers), so
it follows the cell when the sticks change.
"""
from pathlib import Path

from . import kit

M1, CONT, ACTIV, NWELL, M1_TEXT = (8, 0), (6, 0), (1, 0), (31, 0), (8, 25)


def _load(gds):
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    return db, ly, ly.top_cell()


def _write(ly, out):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out


def _label_point(db, ly, top, name):
    for s in top.shapes(ly.layer(*M1_TEXT)).each():
        if s.is_text() and s.text_string == name:
            return s.text_pos
    raise KeyError(f"no label {name} on 8/25")


def remove_ntap_contact(gds, out):
    """Delete the Cont of every ntap (Activ in NWell, outside any pSD): the
    cell has one, so the well loses its only tie to its net."""
    db, ly, top = _load(gds)
    well = db.Region(top.begin_shapes_rec(ly.layer(*NWELL)))
    psd = db.Region(top.begin_shapes_rec(ly.layer(14, 0)))
    poly = db.Region(top.begin_shapes_rec(ly.layer(5, 0)))
    ntap = (db.Region(top.begin_shapes_rec(ly.layer(*ACTIV))) & well) - psd
    ntap = ntap.merged().not_interacting(poly)
    conts = top.shapes(ly.layer(*CONT))
    gone = [s for s in conts.each() if not ntap.interacting(db.Region(s.bbox())).is_empty()]
    if not gone:
        raise RuntimeError(f"{gds}: no ntap contact found")
    for s in gone:
        conts.erase(s)
    return _write(ly, out), len(gone)


def swap_labels(gds, out, a, b):
    """Swap two pin labels (and their pin shapes follow the text only by name)."""
    db, ly, top = _load(gds)
    for lay in ((8, 25), (10, 25)):
        for s in list(top.shapes(ly.layer(*lay)).each()):
            if s.is_text() and s.text_string in (a, b):
                t = s.text
                t.string = b if s.text_string == a else a
                s.text = t
    return _write(ly, out)


def cut_node(gds, out, net):
    """Cut the Metal1 wire of an inner node: a 0.30 um gap across the labelled
    wire, just below its label (between the pull-down and the pull-up)."""
    db, ly, top = _load(gds)
    p = _label_point(db, ly, top, net)
    m1 = ly.layer(*M1)
    d = int(round(0.15 / ly.dbu))
    cut = db.Region(db.Box(p.x - 2 * d, p.y - 3 * d, p.x + 2 * d, p.y - d))
    region = db.Region(top.shapes(m1)) - cut
    top.shapes(m1).clear()
    top.shapes(m1).insert(region)
    return _write(ly, out)


def spacing_to(gds, out, gap_um):
    """Move one edge of a Metal1 shape so that the two closest Metal1 shapes
    face each other exactly `gap_um` apart (M1.b's edge cases, either side).

    Only facing pairs are candidates (parallel edges overlapping in projection,
    so the gap is a plain distance on the 5 nm grid), closest first; the whole
    edge of one shape is moved straight towards the other (a patch from the
    old edge to the new one), and the result is kept only if that pair is then
    the closest of the cell at exactly `gap_um` (the moved edge came near
    nothing else). Returns (the damaged GDS, the patch as a DBox in um).
    """
    db, ly, top = _load(gds)
    grid = kit.drc_rule("grid")
    step = int(round(grid / ly.dbu))
    gap = int(round(gap_um / ly.dbu))
    if gap <= 0 or gap % step or abs(gap * ly.dbu - gap_um) > 1e-9:
        raise ValueError(f"gap {gap_um} um is not a positive multiple of the {grid} um grid")
    layer = ly.layer(*M1)
    m1 = db.Region(top.begin_shapes_rec(layer)).merged()
    reach = gap + int(round(1.0 / ly.dbu))     # look 1 um past the gap asked for
    facing = sorted(m1.isolated_check(reach, False, db.Metrics.Projection).each(),
                    key=lambda ep: ep.distance())

    def whole_edge(part):
        # The polygon edge that holds `part` (a projected piece of it).
        for poly in m1.each():
            for e in poly.each_edge():
                if e.contains(part.p1) and e.contains(part.p2):
                    return e
        raise RuntimeError(f"{gds}: no Metal1 edge holds {part.to_dtype(ly.dbu)}")

    for ep in facing:
        d = ep.distance()
        if d <= gap:
            continue
        for mine, theirs in ((ep.first, ep.second), (ep.second, ep.first)):
            e = whole_edge(mine)
            if e.dx() and e.dy():
                continue                        # only Manhattan edges move straight
            move = d - gap
            if e.dy() == 0:                     # horizontal edge: move in y
                shift = db.Vector(0, move if theirs.y1 > e.y1 else -move)
            else:                               # vertical edge: move in x
                shift = db.Vector(move if theirs.x1 > e.x1 else -move, 0)
            new = e.moved(shift)
            patch = db.Box(e.p1, new.p2)
            if any(c % step for c in (patch.left, patch.right, patch.bottom, patch.top)):
                continue                        # would leave the 5 nm grid
            moved = (m1 + db.Region(patch)).merged()
            if moved.count() != m1.count():
                continue                        # the patch joined two shapes
            closest = sorted(moved.isolated_check(gap + 1, False, db.Metrics.Euclidian).each(),
                             key=lambda p: p.distance())
            on_new = lambda q: new.contains(q.p1) and new.contains(q.p2)
            if closest and all(p.distance() == gap and (on_new(p.first) or on_new(p.second))
                               for p in closest):
                top.shapes(layer).insert(patch)
                return _write(ly, out), patch.to_dtype(ly.dbu)
    raise RuntimeError(f"{gds}: no Metal1 edge can be moved to {gap_um} um from its neighbour "
                       "without coming that near another shape")
