"""Cells placed for DRC and LVS contexts (a KLayout script, run by $PYTHON_EXE with the
klayout module).

    $PYTHON_EXE flow/abut/place.py --row --gds A.gds --gds B.gds ... --out ROW.gds [--top NAME]
        the cells side by side, all N, in the order given (an LVS context); prints the top cell
    $PYTHON_EXE flow/abut/place.py --sizes --cell NAME=FILE.gds ...
        per cell one line: NAME, its prBoundary (189/4) and the bounding box of all its shapes,
        x0 y0 x1 y1 each, in um
    $PYTHON_EXE flow/abut/place.py --placements LIST --out OUT.gds [--top NAME]
        one top cell holding every instance of LIST (written by flow/abut/placements.tcl);
        LIST lines: `cell NAME FILE.gds` (the cell NAME of that file), `tile N` (the
        instances that follow form configuration N) and `inst NAME ORIENT X Y` (ORIENT one of
        DEF's N, FN, S, FS; X Y in um: where the placed prBoundary's lower-left corner lands)

--gds FILE names a file holding one flat cell named as the file."""
import argparse
import sys
from pathlib import Path

import klayout.db as db

BOUNDARY = (189, 4)


def fail(msg):
    sys.exit(f"place: {msg}")


class Library:
    """Cells copied out of their source files into one layout (a library GDS brings only
    the cells asked for)."""

    def __init__(self):
        self.layout = db.Layout()
        self.cells = {}
        self._sources = {}

    def add(self, name, gds):
        if name in self.cells:
            return self.cells[name]
        gds = str(gds)
        src = self._sources.get(gds)
        if src is None:
            if not Path(gds).is_file():
                fail(f"{gds} does not exist")
            src = db.Layout()
            src.read(gds)
            self._sources[gds] = src
            if not self.cells:
                self.layout.dbu = src.dbu
        if abs(src.dbu - self.layout.dbu) > 1e-12:
            fail(f"{gds}: database unit {src.dbu} differs from {self.layout.dbu}")
        sc = src.cell(name)
        if sc is None:
            fail(f"cell {name} not found in {gds}")
        c = self.layout.create_cell(name)
        c.copy_tree(sc)
        self.cells[name] = c
        return c

    def boundary(self, name):
        li = self.layout.find_layer(*BOUNDARY)
        box = self.cells[name].bbox_per_layer(li) if li is not None else db.Box()
        if box.empty():
            fail(f"cell {name} has no prBoundary ({BOUNDARY[0]}/{BOUNDARY[1]})")
        return box


def orient_trans(orient, box, x, y):
    """The transformation that puts box (the cell's prBoundary) in DEF orientation orient
    with its lower-left corner at (x, y) (database units)."""
    if orient == "N":
        return db.Trans(0, False, x - box.left, y - box.bottom)
    if orient == "FN":   # mirrored about the y axis
        return db.Trans(2, True, x + box.right, y - box.bottom)
    if orient == "S":    # rotated by 180
        return db.Trans(2, False, x + box.right, y + box.top)
    if orient == "FS":   # mirrored about the x axis
        return db.Trans(0, True, x - box.left, y + box.top)
    fail(f"unknown orientation {orient}")


def row(gds_files, out, top_name):
    """The cells side by side, all N, in the order given (kept hierarchical, as an LVS
    context wants its cells)."""
    lib = Library()
    top = lib.layout.create_cell(top_name)
    x = 0
    for g in gds_files:
        name = Path(g).stem
        c = lib.add(name, g)
        box = lib.boundary(name)
        top.insert(db.CellInstArray(c.cell_index(), orient_trans("N", box, x, 0)))
        x += box.width()
    lib.layout.write(str(out))
    return top_name


def sizes(cells):
    lib = Library()
    lines = []
    for spec in cells:
        name, _, gds = spec.partition("=")
        if not gds:
            fail(f"--cell {spec}: expected NAME=FILE.gds")
        c = lib.add(name, gds)
        b = lib.boundary(name).to_dtype(lib.layout.dbu)
        e = c.dbbox()
        lines.append(" ".join([name] + [f"{v:.4f}" for v in (b.left, b.bottom, b.right, b.top,
                                                                 e.left, e.bottom, e.right, e.top)]))
    return "\n".join(lines)


def placements(listing, out, top_name):
    lib = Library()
    insts = []
    for n, line in enumerate(Path(listing).read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "cell" and len(words) == 3:
            lib.add(words[1], words[2])
        elif words[0] == "tile" and len(words) == 2:
            continue
        elif words[0] == "inst" and len(words) == 5:
            insts.append((n, words[1], words[2], float(words[3]), float(words[4])))
        else:
            fail(f"{listing}:{n}: cannot read '{line}'")
    ly = lib.layout
    # boundaries first: asked while instances go in, each would update the whole layout
    boxes = {name: lib.boundary(name) for name in lib.cells}
    top = ly.create_cell(top_name)
    for n, name, orient, x, y in insts:
        if name not in lib.cells:
            fail(f"{listing}:{n}: cell {name} was not named by a cell line")
        xd, yd = round(x / ly.dbu), round(y / ly.dbu)
        if abs(xd * ly.dbu - x) > 1e-6 or abs(yd * ly.dbu - y) > 1e-6:
            fail(f"{listing}:{n}: {x} {y} off the database grid")
        top.insert(db.CellInstArray(lib.cells[name].cell_index(), orient_trans(orient, boxes[name], xd, yd)))
    opt = db.SaveLayoutOptions()
    opt.select_cell(top.cell_index())
    ly.write(str(out), opt)
    return top_name


if __name__ == "__main__":
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    mode = ap.add_mutually_exclusive_group(required=True)
    mode.add_argument("--row", action="store_true", help="the --gds cells side by side, all N")
    mode.add_argument("--sizes", action="store_true", help="each --cell's prBoundary and extent")
    mode.add_argument("--placements", help="a placement list")
    ap.add_argument("--gds", action="append", default=[])
    ap.add_argument("--cell", action="append", default=[], help="NAME=FILE.gds")
    ap.add_argument("--out")
    ap.add_argument("--top", default="thr_abut")
    a = ap.parse_args()
    if a.sizes:
        print(sizes(a.cell))
    elif not a.out:
        fail("--out is required")
    elif a.row:
        print(row(a.gds, a.out, a.top))
    else:
        print(placements(a.placements, a.out, a.top))
