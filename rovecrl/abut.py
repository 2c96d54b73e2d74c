"""All-with-all abutment array, as IHP's libs.qa check_abutment builds it:
every ordered pair of cells (a cell beside itself included) side by side, in
each of the four left/right orientations (each cell upright or mirrored in
x), on two rows sharing the ground rail, the upper row mirrored about it.
The upper row holds each pair the other way round, so over every pair each
cell also sits below and above every cell, in every orientation.

    python -m rovecrl.abut CELL...

writes build/abut/abut.gds (top cell `abut`) for the kit's DRC and
`well_spacing` (NW.b1 between wells of different nets, which the kit's deck
cannot see, KIT-NOTES).
"""
import itertools
import os
import sys
from pathlib import Path

from . import describe, drc, kit

PRBOUNDARY = (189, 4)


def slots(names):
    """The bottom row's pairs: (a, mirror a, b, mirror b) for every ordered pair
    and orientation; the upper row holds (b, mirror b, a, mirror a) above each."""
    return [(a, fa, b, fb) for a, b in itertools.product(names, repeat=2)
            for fa, fb in itertools.product((False, True), repeat=2)]


def build(cells, out):
    import klayout.db as db
    ly = db.Layout()
    top = ly.create_cell("abut")
    H = kit.CELL_HEIGHT
    width = {}
    for cell in cells:
        src = kit.BUILD / cell / f"{cell}.gds"
        if not src.is_file():
            raise FileNotFoundError(f"{src}: build the cell first (make cells)")
        ly.read(str(src))
        c = ly.cell(cell)
        width[cell] = (c, c.dbbox_per_layer(ly.layer(*PRBOUNDARY)).width())

    def place(cell, mirror_x, x, upper):
        c, w = width[cell]
        # The upper row is mirrored about y = H (the shared rail): y -> 2H - y.
        if upper:
            t = db.DTrans(db.DTrans.R180, x + w, 2 * H) if mirror_x else db.DTrans(db.DTrans.M0, x, 2 * H)
        else:
            t = db.DTrans(db.DTrans.M90, x + w, 0) if mirror_x else db.DTrans(x, 0)
        top.insert(db.DCellInstArray(c.cell_index(), t))
        return x + w

    x = 0.0
    for a, fa, b, fb in slots(cells):
        place(b, fb, place(a, fa, x, upper=False), upper=False)
        x = place(a, fa, place(b, fb, x, upper=True), upper=True)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(".tmp.gds")
    ly.write(str(tmp))
    os.replace(tmp, out)
    return out


def size(gds):
    """(width, height) um and the number of instances of an array."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell("abut")
    b = top.dbbox_per_layer(ly.layer(*PRBOUNDARY))
    return round(b.width(), 4), round(b.height(), 4), top.child_instances()


def well_spacing(gds):
    """NW.b1 between the wells of different nets in the array: [where], empty
    when clean. Each cell's wells are named from its own ntaps (drc.nwell_nets);
    wells of two instances are one net only where both are the same DC supply
    pin: power clocks and unnamed wells differ from instance to instance (the
    neighbour may run on another phase).

    The per-cell template already proves this (each well NW.b1/2 inside its
    own boundary, wells of different nets in one cell NW.b1 apart): this check
    holds the array to it, so an orientation or a shared edge cannot hide a miss."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell("abut")
    per_cell, wells = {}, []
    for k, inst in enumerate(top.each_inst()):
        c = inst.cell
        if c.cell_index() not in per_cell:
            roles = {p: pin.role for p, pin in describe.find(c.name).pins.items()}
            per_cell[c.cell_index()] = (drc.nwell_nets(ly, c), roles)
        nets, roles = per_cell[c.cell_index()]
        for region, names in nets:
            # A DC supply is one net across the array; any other well net is
            # this instance's own (named net@instance).
            key = frozenset(n if roles.get(n) == "supply" else f"{n}@{k}" for n in names)
            wells.append((region.transformed(inst.cplx_trans), key))
    return drc.nwell_spacing(wells, ly.dbu)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    out = build(argv, kit.BUILD / "abut" / "abut.gds")
    w, h, n = size(out)
    print(f"abut: wrote {out}: {w} x {h} um, {n} instances")


if __name__ == "__main__":
    main()
