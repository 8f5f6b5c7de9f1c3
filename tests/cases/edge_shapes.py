"""A copy of a cell with rectangles added, for the edge-band checks (a KLayout script, run by
$PYTHON_EXE with the klayout module).

    $PYTHON_EXE tests/cases/edge_shapes.py --gds IN.gds --cell NAME --out OUT.gds [--add L/D:X0,Y0,X1,Y1 ...]

The copy's cell is named as OUT's file; each --add draws a rectangle on GDS layer L, datatype D,
in um, in the cell's own coordinates (its prBoundary's lower-left at 0, 0)."""
import argparse
import sys
from pathlib import Path

import klayout.db as db


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--gds", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--add", action="append", default=[])
    a = ap.parse_args()
    ly = db.Layout()
    ly.read(a.gds)
    cell = ly.cell(a.cell)
    if cell is None:
        sys.exit(f"edge_shapes: {a.gds} has no cell {a.cell}")
    cell.name = Path(a.out).stem
    for spec in a.add:
        ld, _, box = spec.partition(":")
        layer, datatype = (int(v) for v in ld.split("/"))
        x0, y0, x1, y1 = (round(float(v) / ly.dbu) for v in box.split(","))
        cell.shapes(ly.layer(layer, datatype)).insert(db.Box(x0, y0, x1, y1))
    Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    opt = db.SaveLayoutOptions()
    opt.select_cell(cell.cell_index())
    ly.write(a.out, opt)


if __name__ == "__main__":
    main()
