# Deliberate test bug: two copies of a library cell drawn with the library's old cell edges, placed diagonally across a shared rail beside the routed synthesized block.
# Caught by: the kit's DRC of the block with them (NWell markers of the placement); the same placement of the cell as drawn now is the control that passes.
"""A planted placement for the synthesized block's DRC: two copies of a library cell placed
diagonally across a shared rail, overlapping by a SITE, beside the routed block, with the
cell's edges as tests/cases/old_edges.json states them ("old": NWell stopped at the cell box,
the tie ring's Activ and pSD past the side edges, the library's edges before the template was
redrawn) and as the library draws them now ("new", the same placement as a control).
Runs under $PYTHON_EXE (the klayout module):

    old_edges_beside.py --case tests/cases/old_edges.json --cells build/lib/thrumline.gds \\
        --block B.gds --top TOP --edges old new --site-um 0.48 --out OUT.gds

One pair per kind of edges named, left to right, gap_from_die_um apart. Layers are found by
name in the kit's layer properties (sg13g2.lyp). Prints each pair's box (um) as JSON: the DRC
markers of a placement lie in its box."""
import argparse
import json
import os
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

import klayout.db as db


def kit_layers(names):
    """(layer, datatype) by name, from the kit's sg13g2.lyp."""
    lyp = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    found = {}
    for p in ET.parse(lyp).getroot().iter("properties"):
        name, src = p.findtext("name"), p.findtext("source")
        if name in names and src:
            ln, dt = src.split("@")[0].split("/")
            found[name] = (int(ln), int(dt))
    missing = set(names) - set(found)
    if missing:
        sys.exit(f"plant_old_edges: {lyp} names no {sorted(missing)}")
    return found


def old_edges(layout, cell, case, L, w, h):
    """The cell's edges as they were: NWell clipped to the box; the tie ring's Activ and pSD
    (below the NWell) that reach a side edge pushed past it by the case's distances."""
    dbu = layout.dbu
    nw, act, psd = (layout.layer(*L[n]) for n in ("NWell.drawing", "Activ.drawing", "pSD.drawing"))
    if case["nwell"] != "box":
        sys.exit("plant_old_edges: nwell: only 'box' (NWell stopped at the cell box) is known")
    box = db.Box(0, 0, w, h)
    wells = db.Region(cell.shapes(nw))
    nwell_bottom = wells.bbox().bottom
    cell.shapes(nw).clear()
    cell.shapes(nw).insert(wells & db.Region(box))
    for layer, past in ((act, case["tie_activ_past_side_um"]), (psd, case["tie_psd_past_side_um"])):
        d = round(past / dbu)
        shapes = [s.bbox() for s in cell.shapes(layer).each()]
        cell.shapes(layer).clear()
        for b in shapes:
            if b.top <= nwell_bottom:  # the PWell side: the substrate tie ring
                left = -d if b.left <= 0 else b.left
                right = w + d if b.right >= w else b.right
                b = db.Box(left, b.bottom, right, b.top)
            cell.shapes(layer).insert(b)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--case", required=True)
    ap.add_argument("--cells", required=True)
    ap.add_argument("--block", required=True)
    ap.add_argument("--top", required=True)
    ap.add_argument("--edges", choices=("old", "new"), nargs="+", required=True,
                    help="one pair per kind of edges, left to right")
    ap.add_argument("--site-um", type=float, required=True, help="the SITE width (the template's)")
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    case = json.loads(Path(a.case).read_text())
    L = kit_layers({"NWell.drawing", "Activ.drawing", "pSD.drawing", "prBoundary.boundary"})

    layout = db.Layout()
    layout.read(a.block)
    top = layout.cell(a.top)
    if top is None:
        sys.exit(f"plant_old_edges: {a.block} has no cell {a.top}")
    lib = db.Layout()
    lib.read(a.cells)
    src = lib.cell(case["cell"])
    if src is None:
        sys.exit(f"plant_old_edges: {a.cells} has no cell {case['cell']}")
    pair = case["pair"]
    if pair["rail"] != "VDD":
        sys.exit("plant_old_edges: pair.rail: only VDD (the rows share their top rail) is known")
    um = layout.dbu
    site = round(a.site_um / um)
    gap = round(pair["gap_from_die_um"] / um)
    die = top.bbox()
    x0 = die.right + gap
    boxes, names = {}, {}
    for edges in a.edges:
        cell = layout.create_cell(f"{case['cell']}_{edges}_edges")
        cell.copy_tree(src)
        names[edges] = cell.name
        bound = cell.bbox_per_layer(layout.layer(*L["prBoundary.boundary"]))
        if bound.empty() or bound.left != 0 or bound.bottom != 0:
            sys.exit(f"plant_old_edges: {case['cell']} has no prBoundary at the origin")
        w, h = bound.width(), bound.height()
        if edges == "old":
            old_edges(layout, cell, case, L, w, h)
        # A in a row at y0 (N), B in the flipped row above it sharing A's VDD rail (its origin
        # at y0 + 2h, mirrored about x), one SITE in from A's right edge: they overlap by that.
        x0 += (-x0) % site
        y0 = die.bottom
        bx = x0 + w - pair["overlap_sites"] * site
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, False, x0, y0)))
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, True, bx, y0 + 2 * h)))
        boxes[edges] = [x0 * um - 1, y0 * um - 1, (bx + w) * um + 1, (y0 + 2 * h) * um + 1]
        x0 = bx + w + gap
    layout.write(a.out)
    print(json.dumps({"box_um": boxes, "cells": names}))


if __name__ == "__main__":
    main()
