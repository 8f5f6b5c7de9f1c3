# Deliberate test bug: a copy of a signed-off cell with one edge of the template moved by one grid step on its right side (NWell short of its extension, the ring's tie Activ or its pSD past the edge).
# Caught by: the placement check: the all-pairs DRC (flow/abut/placements.tcl) and the check by edge classes (flow/abut/edges.tcl: the cell's bands, its DRC alone and beside the classes).
"""Planted edge faults for the abutment check (a KLayout script, run by $PYTHON_EXE with the
klayout module): a copy of a signed-off cell with one edge of the template moved by STEP um
on the cell's own right side (specification, section 3.7).

    $PYTHON_EXE tests/faults/abut_edge_damage.py --gds build/C/C.gds --fault FAULT --step 0.005 --out OUT.gds

The copy's cell is named as OUT's file. FAULT:
  nwell_side  the NWell stops STEP short of its extension past the right edge
  tie_activ   the ptap ring's right side strip reaches STEP past the right edge (its Activ
              is drawn flush with the edge)
  tie_psd     the pSD around that strip reaches STEP further out past the right edge"""
import argparse
import sys
from pathlib import Path

import klayout.db as db

NWELL, ACTIV, PSD, BOUNDARY = (31, 0), (1, 0), (14, 0), (189, 4)


def region(layout, cell, ld):
    li = layout.find_layer(*ld)
    return db.Region(cell.begin_shapes_rec(li)).merged() if li is not None else db.Region()


def replace(layout, cell, ld, reg):
    li = layout.layer(*ld)
    cell.shapes(li).clear()
    cell.shapes(li).insert(reg)


def add(layout, cell, ld, box):
    cell.shapes(layout.layer(*ld)).insert(box)


def right_edges(reg, x):
    """Vertical edges of reg lying on x."""
    return [e for e in reg.edges().each() if e.p1.x == x and e.p2.x == x]


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--gds", required=True)
    ap.add_argument("--fault", required=True, choices=("nwell_side", "tie_activ", "tie_psd"))
    ap.add_argument("--step", type=float, required=True, help="um")
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    ly = db.Layout()
    ly.read(a.gds)
    src = ly.cell(Path(a.gds).stem)
    if src is None:
        sys.exit(f"abut_edge_damage: no cell {Path(a.gds).stem} in {a.gds}")
    src.name = Path(a.out).stem
    step = round(a.step / ly.dbu)
    box = region(ly, src, BOUNDARY).bbox()
    w = box.right
    nwell, activ, psd = region(ly, src, NWELL), region(ly, src, ACTIV), region(ly, src, PSD)
    if a.fault == "nwell_side":
        # the NWell's right edge past the cell edge, moved in by one step over its height
        xr = nwell.bbox().right
        if xr <= w:
            sys.exit("abut_edge_damage: the NWell does not reach past the right edge")
        cut = db.Box(xr - step, nwell.bbox().bottom, xr, nwell.bbox().top)
        replace(ly, src, NWELL, nwell - db.Region(cut))
    else:
        # the ring's right side: Activ inside pSD and below the NWell, flush with the edge
        ptap = (activ & psd) - nwell
        if not right_edges(ptap, w):
            sys.exit("abut_edge_damage: no substrate tie Activ flush with the right edge")
        # the side strip's height: its inner edge, the vertical edge of the tie nearest the
        # right edge inside the cell (the bottom and top strips run the full width)
        inner = [e for e in ptap.edges().each() if e.p1.x == e.p2.x and w // 2 < e.p1.x < w]
        if not inner:
            sys.exit("abut_edge_damage: no side strip on the right edge")
        e = max(inner, key=lambda e: (e.p1.x, e.length()))
        y0, y1 = sorted((e.p1.y, e.p2.y))
        if a.fault == "tie_activ":
            add(ly, src, ACTIV, db.Box(w, y0, w + step, y1))
        else:
            # the pSD edge past the cell edge beside that strip, one step further out
            xr = max((p.bbox().right for p in psd.each() if p.bbox().bottom <= y0 and p.bbox().top >= y1), default=w)
            pe = [e for e in right_edges(psd, xr) if min(e.p1.y, e.p2.y) <= y0 and max(e.p1.y, e.p2.y) >= y1]
            if xr <= w or not pe:
                sys.exit("abut_edge_damage: no pSD past the right edge around the tie")
            p0, p1 = sorted((pe[0].p1.y, pe[0].p2.y))
            add(ly, src, PSD, db.Box(xr, p0, xr + step, p1))
    opt = db.SaveLayoutOptions()
    opt.select_cell(src.cell_index())
    Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    ly.write(a.out, opt)


if __name__ == "__main__":
    main()
