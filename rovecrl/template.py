"""The template check every cell's layout must pass before it may sit in a row.

Rows are built by abutment: a cell that is a few nanometres off the template
shorts or opens its neighbours, and neither the kit's DRC (one cell at a time)
nor LVS (netlists only) sees it. So each gate of the template is checked here
against library.toml ([template]) and the cell's description (cells/<cell>/cell.toml):

  boundary   prBoundary present, at the origin, cell_height_um tall, a whole
             number of site_width_um wide: cells snap to the placement grid;
  rails      a full-width Metal1 rail of rail_width_um centred on y=0 and on
             y=cell_height_um, each with a pin shape (8/2) and the ground label
             (8/25), and each reaching a ptap through Metal1: mirrored rows share
             these rails, and a rail with no tap of its own leaves the substrate
             tie to the neighbours;
  tracks     the power clock's Metal2 strip at power_clock_track_y_um and the DC
             supply's at dc_supply_track_y_um, full width, metal2_track_width_um
             tall, labelled on 10/25 with the pin's name, so that strips of
             neighbours join by abutment; a cell without that pin keeps the
             track's band free of Metal2 (a neighbour's strip runs through it);
  NWell      the inset of rovecrl.drc.well_inset (NW.b1 times the template's
             nwell_inset_fraction_of_NW_b1): wells of different power-clock
             phases meet in a row, and the kit's deck cannot see NW.b1 between
             them (KIT-NOTES); inside the cell, wells of different nets (each
             named from its ntap's metal and labels, rovecrl.drc.nwell_nets)
             NW.b1 apart, for the same reason.

`check(gds, cell)` returns [(rule, where)], empty when clean; every `where`
names the place in um. `python -m rovecrl.template CELL|FOLDER [GDS]` prints
each miss and exits 1 on any.
"""
import sys
from pathlib import Path

from . import describe, drc, kit

# Layers (layer, datatype), the kit's names.
ACTIV, GATPOLY, CONT, METAL1, METAL2 = (1, 0), (5, 0), (6, 0), (8, 0), (10, 0)
PSD, NWELL, PRBOUNDARY = (14, 0), (31, 0), (189, 4)
M1_PIN, M1_TEXT, M2_PIN, M2_TEXT = (8, 2), (8, 25), (10, 2), (10, 25)


def check(gds, cell) -> list:
    """Every template miss of `gds` (the layout of `cell`: a describe.Cell, a
    cell folder or a library cell name) as (rule, where); [] when it passes."""
    import klayout.db as db
    cell = describe.find(cell)
    t = kit.library().template
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell.name) or ly.top_cell()
    dbu = ly.dbu

    def dbu_of(um):
        return int(round(um / dbu))

    def um(v):
        return f"{round(v * dbu, 4):g}"

    def place(b):
        return f"x {um(b.left)}..{um(b.right)}, y {um(b.bottom)}..{um(b.top)} um"

    def region(layer, merged=True):
        r = db.Region(top.begin_shapes_rec(ly.layer(*layer)))
        return r.merged() if merged else r

    def texts(layer):
        return list(db.Texts(top.begin_shapes_rec(ly.layer(*layer))).each())

    step = dbu_of(kit.drc_rule("grid"))
    miss = []

    # --- boundary: the other gates are placed against it.
    boundary = region(PRBOUNDARY)
    if boundary.is_empty():
        return [("template.boundary", f"cell {top.name} in {gds}: no prBoundary (189/4); "
                                      "the other gates are measured from it")]
    frame = boundary.bbox()
    if boundary.count() != 1 or not boundary[0].is_box():
        miss.append(("template.boundary", f"prBoundary is not one rectangle (bounding box {place(frame)})"))
    if frame.left != 0 or frame.bottom != 0:
        miss.append(("template.boundary", f"prBoundary's lower left corner is at ({um(frame.left)}, "
                                          f"{um(frame.bottom)}) um, not at the origin"))
    height = dbu_of(t.cell_height_um)
    if frame.height() != height:
        miss.append(("template.height", f"prBoundary {place(frame)} is {um(frame.height())} um tall, "
                                        f"not cell_height_um = {t.cell_height_um}"))
    site = dbu_of(t.site_width_um)
    if frame.width() <= 0 or frame.width() % site:
        miss.append(("template.width", f"prBoundary {place(frame)} is {um(frame.width())} um wide, "
                                       f"not a whole number of site_width_um = {t.site_width_um} "
                                       f"({frame.width() / site:.4g} sites)"))
    x0, x1 = frame.left, frame.right

    def full_width(layer_region, y, width, what):
        """Misses of a full-width strip of `width` centred on y: the band must be
        covered, and the strip may not run on one grid step past either side."""
        band = db.Box(x0, y - width // 2, x1, y + width - width // 2)
        bad = []
        hole = db.Region(band) - layer_region
        if not hole.is_empty():
            bad.append(f"{what}: no full-width shape {width * dbu:g} um tall at {place(band)} "
                       f"(uncovered {place(hole.bbox())})")
        for edge, slab in (("top", db.Box(x0, band.top, x1, band.top + step)),
                           ("bottom", db.Box(x0, band.bottom - step, x1, band.bottom))):
            if (db.Region(slab) - layer_region).is_empty():
                bad.append(f"{what}: the full-width shape at {place(band)} runs past its {edge} "
                           f"edge y={um(band.top if edge == 'top' else band.bottom)} um "
                           f"(more than {width * dbu:g} um tall, or off centre)")
        return band, bad

    def labelled(band, pin_layer, text_layer, name, what):
        """A miss unless a pin shape inside the band carries the label `name`."""
        pins = region(pin_layer, merged=False).inside(db.Region(band))
        if pins.is_empty():
            return [f"{what}: no pin shape {pin_layer[0]}/{pin_layer[1]} inside {place(band)}"]
        marks = [x for x in texts(text_layer) if x.string == name
                 and any(p.inside(x.position()) for p in pins.each())]
        if not marks:
            return [f"{what}: no label '{name}' ({text_layer[0]}/{text_layer[1]}) on its pin shape "
                    f"in {place(band)}"]
        return []

    # --- ground rails, each with its pin, its label and a ptap of its own.
    m1 = region(METAL1)
    # A ptap: Activ inside pSD, clear of NWell, no gate across it.
    ptap = region(ACTIV).inside(region(PSD)).not_overlapping(region(NWELL)) \
                        .not_interacting(region(GATPOLY))
    tap_cont = region(CONT, merged=False).overlapping(ptap)
    rail_w = dbu_of(t.rail_width_um)
    for name, y in (("bottom rail", 0), ("top rail", height)):
        what = f"{name} y={um(y)} ({cell.ground})"
        band, bad = full_width(m1, y, rail_w, what)
        miss += [("template.ground_rail", b) for b in bad]
        miss += [("template.ground_pin", b) for b in labelled(band, M1_PIN, M1_TEXT, cell.ground, what)]
        rail = m1.interacting(db.Region(band))
        if rail.overlapping(tap_cont).is_empty():
            miss.append(("template.ground_tap", f"{what}: reaches no ptap through Metal1 (Metal1 joined to "
                                                f"the rail at {place(band)} -> Cont -> Activ inside pSD, "
                                                "outside NWell)"))

    # --- Metal2 tracks: the pin's strip, or a free band.
    m2 = region(METAL2)
    strip_w = dbu_of(t.metal2_track_width_um)
    for rule, key, pin, role in (("template.power_clock_track", "power_clock_track_y_um", cell.power_clock,
                                  "power clock"),
                                 ("template.dc_supply_track", "dc_supply_track_y_um", cell.supply,
                                  "DC supply")):
        y_um = getattr(t, key)
        y = dbu_of(y_um)
        what = f"{role} track {key} = {y_um}"
        if pin:
            band, bad = full_width(m2, y, strip_w, f"{what} (pin {pin}), Metal2")
            miss += [(rule, b) for b in bad]
            miss += [(rule, b) for b in labelled(band, M2_PIN, M2_TEXT, pin, f"{what} (pin {pin})")]
        else:
            band = db.Box(x0, y - strip_w // 2, x1, y + strip_w - strip_w // 2)
            for p in (m2 & db.Region(band)).each():
                miss.append((rule, f"{what}: Metal2 at {place(p.bbox())} in the track's band "
                                   f"{place(band)}; the cell has no {role} pin, so the band stays free"))

    # --- NWell inset (rovecrl.drc: NW.b1 times the template's fraction).
    for rule, where in drc.well_inset(gds, top.name):
        miss.append(("template.nwell_inset", f"{rule}: NWell part {where} um lies closer than "
                                             f"{drc.well_inset_um():g} um to the prBoundary {place(frame)}"))
    for where in drc.nwell_spacing(drc.nwell_nets(ly, top), dbu):
        miss.append(("template.nwell_spacing", where))
    return miss


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2):
        sys.exit("usage: python -m rovecrl.template CELL|FOLDER [GDS]")
    try:
        cell = describe.find(argv[0])
        gds = Path(argv[1]) if len(argv) > 1 else cell.build / f"{cell.name}.gds"
        if not gds.is_file():
            sys.exit(f"{gds}: no layout of cell {cell.name} (build it: python -m rovecrl.layout {argv[0]})")
        miss = check(gds, cell)
    except describe.DescriptionError as e:
        sys.exit(str(e))
    for rule, where in miss:
        print(f"{rule}: {where}")
    print(f"template: {gds}: {len(miss)} misses")
    sys.exit(1 if miss else 0)


if __name__ == "__main__":
    main()
