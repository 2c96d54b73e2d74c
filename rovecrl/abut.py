"""Abutment array: copies side by side (one mirrored in x) in three rows, the
outer rows mirrored about the shared ground rails. `python -m rovecrl.abut CELL...`
writes build/abut/abut.gds (top cell `abut`) for the kit's DRC.
"""
import os
import sys
from pathlib import Path

from . import kit


def build(cells, out):
    import klayout.db as db
    ly = db.Layout()
    top = ly.create_cell("abut")
    H = kit.CELL_HEIGHT
    placed = []
    for cell in cells:
        src = kit.BUILD / cell / f"{cell}.gds"
        if not src.is_file():
            raise FileNotFoundError(f"{src}: build the cell first (make cells)")
        ly.read(str(src))
        placed.append(ly.cell(cell))
    # One row: every cell once upright, once mirrored in x (flipped left-right).
    row = []
    for c in placed:
        row += [(c, False), (c, True)]
    row.append((placed[0], False))
    for r, (y, flip) in enumerate(((-H, True), (0.0, False), (H, True))):
        x = 0.0
        for c, mirror_x in row:
            w = c.bbox_per_layer(ly.layer(189, 4)).width() * ly.dbu
            yy = y + H if flip else y  # mirrored rows share the ground rail at their edge
            if mirror_x and flip:
                t = db.DTrans(db.DTrans.R180, x + w, yy)
            elif mirror_x:
                t = db.DTrans(db.DTrans.M90, x + w, yy)
            elif flip:
                t = db.DTrans(db.DTrans.M0, x, yy)
            else:
                t = db.DTrans(x, yy)
            top.insert(db.DCellInstArray(c.cell_index(), t))
            x += w
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(".tmp.gds")
    ly.write(str(tmp))
    os.replace(tmp, out)
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    print(f"abut: wrote {build(argv, kit.BUILD / 'abut' / 'abut.gds')}")


if __name__ == "__main__":
    main()
