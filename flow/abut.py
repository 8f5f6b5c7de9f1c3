"""Abutment grid for DRC: the cell beside itself, mirrored left-right, and rows flipped
about x so that neighbouring rows share VSS (below) and VDD (above).

    $PYTHON_EXE flow/abut.py --gds CELL.gds --cell CELL --out GRID.gds

Columns, left to right: N N FN FN N, so every pair N|N, N|FN, FN|FN, FN|N abuts.
Rows: a flipped row under the cell row (shares VSS) and one above it (shares VDD)."""
import argparse
import sys

import klayout.db as db

COLUMNS = (False, False, True, True, False)  # mirrored left-right?


def grid(gds, cell, out):
    layout = db.Layout()
    layout.read(gds)
    dut = layout.cell(cell)
    if dut is None:
        sys.exit(f"abut: cell {cell} not found in {gds}")
    boundary = layout.find_layer(189, 4)
    if boundary is None:
        sys.exit(f"abut: {gds} has no prBoundary (189/4) to abut on")
    box = dut.bbox_per_layer(boundary)
    w, h = box.width(), box.height()
    top = layout.create_cell(f"{cell}_abut")
    # (y offset, flipped about x) per row; a flip about x maps [0,h] to [-h,0].
    rows = ((0, True), (0, False), (2 * h, True))
    for y, flip_x in rows:
        for i, mirror in enumerate(COLUMNS):
            x = i * w + (w if mirror else 0)
            rot = 0
            if mirror and flip_x:
                rot, m = 2, False   # R180
            elif mirror:
                rot, m = 2, True    # mirror about y = R180 + mirror about x
            else:
                m = flip_x
            top.insert(db.CellInstArray(dut.cell_index(), db.Trans(rot, m, x, y)))
    layout.write(out, db.SaveLayoutOptions())
    return top.name


if __name__ == "__main__":
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--gds", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    print(grid(a.gds, a.cell, a.out))
