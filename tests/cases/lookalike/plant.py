"""Copies of kit cells for the look-alike check (a KLayout script, run by $PYTHON_EXE with
the klayout module).

    $PYTHON_EXE tests/cases/lookalike/plant.py --case tests/cases/lookalike/plants.json \\
        --kit-gds LIB.gds --out DIR [--every-kit-cell PREFIX]

Writes DIR/NAME.gds (top cell NAME) for each plant of the case: the kit cell's shapes on
every layer, mirrored by its orientation and moved so that its prBoundary's lower-left
corner lands on offset_um. nested: the copy sits in a subcell instead of being flat. split:
the largest shape of that layer is drawn as two abutting halves (the same merged geometry).
move: one shape of that layer moved right by one grid (grid_um), chosen so that the
layer's merged geometry changes and, where some shape allows it, its extent does not (so
that only the XOR, not a differing extent, tells the copy apart). --every-kit-cell: also
each kit cell as drawn, as PREFIX + its name. Layers are found by name in the kit's layer
properties (sg13g2.lyp). Prints one JSON line: per copy, its file and what was changed."""
import argparse
import json
import os
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

import klayout.db as db

BOUNDARY = (189, 4)
ORIENT = {"R0": db.Trans.R0, "MX": db.Trans.M0, "MY": db.Trans.M90, "R180": db.Trans.R180}


def fail(msg):
    sys.exit(f"plant: {msg}")


def kit_layers():
    """(layer, datatype) of each drawing layer, by name, from the kit's sg13g2.lyp."""
    lyp = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    found = {}
    for p in ET.parse(lyp).getroot().iter("properties"):
        name, src = p.findtext("name") or "", p.findtext("source") or ""
        if name.endswith(".drawing") and "/" in src:
            ln, dt = src.split("@")[0].split("/")
            found[name[:-len(".drawing")]] = (int(ln), int(dt))
    return found


def split_largest(layout, cell, li):
    shapes = sorted(cell.shapes(li).each(), key=lambda s: -s.bbox().area())
    if not shapes:
        fail(f"{cell.name} has no shape to split")
    s = shapes[0]
    b = s.bbox()
    mid = (b.left + b.right) // 2
    whole = db.Region(s.polygon)
    left = whole & db.Region(db.Box(b.left, b.bottom, mid, b.top))
    right = whole - left
    cell.shapes(li).erase(s)
    cell.shapes(li).insert(left)
    cell.shapes(li).insert(right)
    d = b.to_dtype(layout.dbu)
    return {"shape_um": [d.left, d.bottom, d.right, d.top]}


def move_one(layout, cell, li, dx):
    """Moves one shape by dx (database units): the first whose move changes the merged layer
    and keeps its extent, else the first that changes it."""
    shapes = list(cell.shapes(li).each())
    before = db.Region(cell.shapes(li)).merged()
    chosen = None
    for i, s in enumerate(shapes):
        others = db.Region()
        for j, o in enumerate(shapes):
            if j != i:
                others.insert(o.polygon)
        after = (others + db.Region(s.polygon).moved(dx, 0)).merged()
        diff = before ^ after
        if diff.is_empty():
            continue
        kept = after.bbox() == before.bbox()
        if chosen is None or (kept and not chosen[1]):
            chosen = (s, kept, diff.area())
        if kept:
            break
    if chosen is None:
        fail(f"{cell.name}: no shape of layer {li} changes the layer when moved")
    s, kept, area = chosen
    box = s.bbox().to_dtype(layout.dbu)
    cell.shapes(li).transform(s, db.Trans(dx, 0))
    um2 = layout.dbu * layout.dbu
    return {"shape_um": [box.left, box.bottom, box.right, box.top], "dx_um": dx * layout.dbu,
            "extent_kept": kept, "xor_area_um2": round(area * um2, 6)}


def plant(src, layers, p, grid, out_dir):
    sc = src.cell(p["kit_cell"])
    if sc is None:
        fail(f"the kit has no cell {p['kit_cell']}")
    ly = db.Layout()
    ly.dbu = src.dbu
    top = ly.create_cell(p["name"])
    core = ly.create_cell(p["name"] + "_core")
    core.copy_tree(sc)
    changed = {}
    if p.get("split"):
        changed["split"] = split_largest(ly, core, ly.layer(*layers[p["split"]]))
    if p.get("move"):
        changed["moved"] = dict(layer=p["move"], **move_one(ly, core, ly.layer(*layers[p["move"]]),
                                                             round(grid / ly.dbu)))
    o = ORIENT[p["orientation"]]
    box = core.bbox_per_layer(ly.layer(*BOUNDARY)).transformed(o)
    ox, oy = (round(v / ly.dbu) for v in p.get("offset_um", (0, 0)))
    top.insert(db.CellInstArray(core.cell_index(), db.Trans(ox - box.left, oy - box.bottom) * o))
    if not p.get("nested"):
        top.flatten(True)
    path = Path(out_dir) / f"{p['name']}.gds"
    ly.write(str(path))
    return dict(p, gds=str(path), **changed)


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--case", required=True)
    ap.add_argument("--kit-gds", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--every-kit-cell", metavar="PREFIX")
    a = ap.parse_args()
    case = json.loads(Path(a.case).read_text())
    src = db.Layout()
    src.read(a.kit_gds)
    layers = kit_layers()
    Path(a.out).mkdir(parents=True, exist_ok=True)
    done = [plant(src, layers, p, case["grid_um"], a.out) for p in case["plants"]]
    if a.every_kit_cell:
        done += [plant(src, layers, {"name": a.every_kit_cell + c.name, "kit_cell": c.name, "orientation": "R0",
                                     "expect": "lookalike"}, case["grid_um"], a.out)
                 for c in src.each_cell()]
    print(json.dumps(done))


if __name__ == "__main__":
    main()
