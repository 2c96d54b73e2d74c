"""Abstract (LEF) view of a cell, read from its GDS.

Pins are the shapes on the pin datatype (8/2, 10/2) named by the label text
(8/25, 10/25) that lies on them, as the kit's LVS names ports. Everything else
on Metal1/Metal2/Via1 becomes OBS. Text is deterministic: 3-decimal floats
(dbu 1 nm), rectangles sorted.
"""
from pathlib import Path

import klayout.db as db

from . import kit

# (GDS drawing, pin, text) per LEF routing layer; the cut layer below Metal2.
METALS = {"Metal1": ((8, 0), (8, 2), (8, 25)),
          "Metal2": ((10, 0), (10, 2), (10, 25))}
CUTS = {"Via1": (19, 0)}
BOUNDARY = (189, 4)

# LEF class per physical use; a cell with logic is CORE.
CLASS = {"fill": "CORE SPACER", "tap": "CORE WELLTAP"}


def f(v: float) -> str:
    return f"{v:.3f}"


def _region(cell, ly, ld):
    return db.Region(cell.begin_shapes_rec(ly.layer(*ld))).merged()


def _rects(region: db.Region):
    """Manhattan region -> sorted (x1, y1, x2, y2) in um, horizontal slabs."""
    out = []
    for poly in region.merged().decompose_trapezoids_to_region(
            db.Polygon.TD_htrapezoids).each():
        b = poly.bbox()
        if not poly.is_box():
            raise ValueError(f"non-Manhattan pin/obs shape at {b}")
        out.append(b)
    out.sort(key=lambda b: (b.bottom, b.left, b.top, b.right))
    return out


def read_gds(gds: Path, cell_name: str) -> dict:
    """Size, pins {name: {layer: Region}} and OBS {layer: Region} of the cell."""
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(cell_name)
    if cell is None:
        raise ValueError(f"{gds}: no cell {cell_name}")
    bnd = _region(cell, ly, BOUNDARY).bbox()
    if bnd.empty():
        raise ValueError(f"{gds}: no prBoundary {BOUNDARY}")
    pins, unnamed = {}, []
    for lname, (draw, pin_ld, text_ld) in METALS.items():
        texts = list(db.Texts(cell.begin_shapes_rec(ly.layer(*text_ld))).each())
        for poly in _region(cell, ly, pin_ld).each():
            # inside() counts a label on the shape's edge as on it
            names = sorted({t.string for t in texts if poly.inside(t.position())})
            if len(names) > 1:
                raise ValueError(f"{gds}: {lname} pin shape {poly.bbox()} has labels {names}")
            if not names:
                unnamed.append((lname, poly))
                continue
            pins.setdefault(names[0], {}).setdefault(lname, db.Region()).insert(poly)
    # A rail drawn across a cell edge often carries one label only: an unlabelled
    # pin shape spanning the whole width takes the name of the labelled
    # full-width rail on the same layer (the ground rails at y=0 and y=H).
    for lname, poly in unnamed:
        b = poly.bbox()
        rails = sorted(n for n, ls in pins.items() if lname in ls and any(
            p.bbox().left <= bnd.left and p.bbox().right >= bnd.right
            and (p.bbox().bottom <= bnd.bottom or p.bbox().top >= bnd.top)
            for p in ls[lname].each()))
        if b.left <= bnd.left and b.right >= bnd.right and len(rails) == 1:
            pins[rails[0]][lname].insert(poly)
        else:
            raise ValueError(f"{gds}: {lname} pin shape {b} carries no label")
    obs = {}
    for lname, (draw, pin_ld, _t) in METALS.items():
        pin_all = _region(cell, ly, pin_ld)
        rest = _region(cell, ly, draw) - pin_all
        if not rest.is_empty():
            obs[lname] = rest
    # A Via1 not under any pin shape is an obstruction for the router's vias.
    pin_any = _region(cell, ly, METALS["Metal1"][1]) + _region(cell, ly, METALS["Metal2"][1])
    for lname, ld in CUTS.items():
        cut = _region(cell, ly, ld).not_interacting(pin_any)
        if not cut.is_empty():
            obs[lname] = cut
    return {"dbu": ly.dbu, "bbox": bnd, "pins": pins, "obs": obs}


def site_lef() -> str:
    return (f"VERSION 5.7 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n"
            f"SITE {kit.SITE_NAME}\n  CLASS CORE ;\n  SYMMETRY Y ;\n"
            f"  SIZE {f(kit.SITE_WIDTH)} BY {f(kit.CELL_HEIGHT)} ;\nEND {kit.SITE_NAME}\n\n"
            f"END LIBRARY\n")


def _rect_lines(region, dbu, indent):
    return [f"{indent}RECT {f(b.left * dbu)} {f(b.bottom * dbu)} {f(b.right * dbu)} {f(b.top * dbu)} ;"
            for b in _rects(region)]


def lef_text(gds: Path, cell) -> str:
    """The macro of a described cell (rovecrl.describe.Cell): pin directions
    and uses from the description's roles (the power clock USE CLOCK, never
    POWER: a POWER pin drops out of timing, KIT-NOTES); the class from its
    physical use. The GDS must carry exactly the description's pins."""
    from .describe import DescriptionError, check_pins, find
    cell = find(cell)
    g = read_gds(gds, cell.name)
    try:
        check_pins(cell, sorted(g["pins"]), f"{gds} (pin labels)")
    except DescriptionError as e:
        raise ValueError(str(e)) from None
    dbu, b = g["dbu"], g["bbox"]
    if (b.left, b.bottom) != (0, 0):
        raise ValueError(f"{gds}: prBoundary must start at the origin, is {b}")
    w, h = b.width() * dbu, b.height() * dbu
    if abs(h - kit.CELL_HEIGHT) > 1e-6 or abs(w / kit.SITE_WIDTH - round(w / kit.SITE_WIDTH)) > 1e-6:
        raise ValueError(f"{gds}: size {w} x {h} is not on the {kit.SITE_NAME} grid")
    out = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
           f"MACRO {cell.name}", f"  CLASS {CLASS.get(cell.use, 'CORE')} ;", "  ORIGIN 0 0 ;",
           f"  FOREIGN {cell.name} 0 0 ;", f"  SIZE {f(w)} BY {f(h)} ;",
           "  SYMMETRY X Y ;", f"  SITE {kit.SITE_NAME} ;"]
    for name in sorted(g["pins"]):
        use = cell.lef_use(name)
        out += [f"  PIN {name}", f"    DIRECTION {cell.direction(name)} ;", f"    USE {use} ;"]
        if cell.pins[name].role == "ground":
            # the template's rails join by abutment; the DC supply is routed (README)
            out.append("    SHAPE ABUTMENT ;")
        out.append("    PORT")
        for lname in sorted(g["pins"][name]):
            out.append(f"      LAYER {lname} ;")
            out += _rect_lines(g["pins"][name][lname], dbu, "        ")
        out += ["    END", f"  END {name}"]
    if g["obs"]:
        out.append("  OBS")
        for lname in sorted(g["obs"]):
            out.append(f"    LAYER {lname} ;")
            out += _rect_lines(g["obs"][lname], dbu, "      ")
        out.append("  END")
    out += [f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(out)


def parse_lef_pins(text: str) -> dict:
    """{pin: {layer: [(x1, y1, x2, y2) um]}} from a LEF macro (PORTs only)."""
    pins, pin, layer, in_port = {}, None, None, False
    for line in text.splitlines():
        tok = line.replace(";", " ").split()
        if not tok:
            continue
        if tok[0] == "PIN":
            pin = tok[1]
            pins[pin] = {}
        elif tok[0] == "PORT":
            in_port = True
        elif tok[0] == "END" and in_port and len(tok) == 1:
            in_port = False
        elif tok[0] == "END" and pin and len(tok) > 1 and tok[1] == pin:
            pin = None
        elif in_port and tok[0] == "LAYER":
            layer = tok[1]
        elif in_port and tok[0] == "RECT":
            pins[pin].setdefault(layer, []).append(tuple(float(v) for v in tok[1:5]))
    return pins


def check_pins(lef: Path, gds: Path, cell_name: str) -> list:
    """Differences between the LEF's pin RECTs and the GDS pin shapes: each pin's
    RECTs together must cover exactly its shapes (nothing off-shape, nothing
    missing). Returns messages, empty when they agree."""
    g = read_gds(gds, cell_name)
    dbu = g["dbu"]
    lp = parse_lef_pins(Path(lef).read_text())
    errs = []
    for name in sorted(set(lp) | set(g["pins"])):
        for lname in sorted(set(lp.get(name, {})) | set(g["pins"].get(name, {}))):
            lr = db.Region()
            for x1, y1, x2, y2 in lp.get(name, {}).get(lname, []):
                lr.insert(db.Box(round(x1 / dbu), round(y1 / dbu), round(x2 / dbu), round(y2 / dbu)))
            gr = g["pins"].get(name, {}).get(lname, db.Region())
            off = (lr - gr).merged()
            miss = (gr - lr).merged()
            if not off.is_empty():
                errs.append(f"pin {name} {lname}: LEF RECT off the GDS pin shape at {off.bbox().to_dtype(dbu)}")
            if not miss.is_empty():
                errs.append(f"pin {name} {lname}: GDS pin shape not in LEF at {miss.bbox().to_dtype(dbu)}")
    return errs
