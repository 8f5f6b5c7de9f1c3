"""Each cell's edge bands against the template's edge classes (a KLayout script, run by
$PYTHON_EXE with the klayout module; flow/abut/edges.tcl calls it and says why the bands are
as deep as they are).

    $PYTHON_EXE flow/abut/bands.py --cell NAME=FILE.gds ... --class CLASS:SITES=FILE.gds ...
        --depth LAYER=UM ... [--wide LAYER=WIDTH:DEPTH ...] --site UM --out BANDS.json

--cell: a cell under test, one flat cell named NAME in FILE. --class: the class CLASS drawn at
SITES SITEs (flow/abut/classes.tcl), one cell named as its file; every class is given at the
width of every cell. --depth: how far in from each edge a layer's band reaches (um), by the
kit's layer name (sg13g2.lyp: Activ, Metal1, ...), for every purpose of the layer but text;
a cell or class shape on a layer with no depth is an error, not a pass. A band holds
everything of its layer from its depth inside the cell's prBoundary to well outside it (a
cell's shapes past its edges are the template's too). --wide: the layer's own shapes (those
the class does not hold) wider than WIDTH must keep DEPTH from every edge (a wide-metal
spacing rule).

Per cell and edge (left, right, bottom, top): the first class, in the order given, whose
twin of the cell's width has the same shapes in every band of that edge, or, where none
has, the first shape in which the cell differs from the first class: its layer and box in
the cell's own coordinates (um). BANDS.json: {"cells": {NAME: {"sites": N, "edges": {EDGE:
{"class": CLASS} or {"class": null, "differs": {"layer", "box_um", "in"}}}}}}."""
import argparse
import json
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from layout_svg import kit_layers  # noqa: E402

BOUNDARY = (189, 4)
EDGES = ("left", "right", "bottom", "top")
# How far past a cell's prBoundary a band looks, at the least (um): well beyond anything the
# template draws outside a cell (NWell reaches nwell_ext_top = 0.31 um past the top); a band
# also reaches past the farthest shape of the cell and of its classes.
OUTSIDE_UM = 2.0


def fail(msg):
    sys.exit(f"bands: {msg}")


def read_cell(gds: str, name: str):
    if not Path(gds).is_file():
        fail(f"{gds} does not exist")
    ly = db.Layout()
    ly.read(gds)
    cell = ly.cell(name)
    if cell is None:
        fail(f"{gds}: no cell {name}")
    li = ly.find_layer(*BOUNDARY)
    box = cell.bbox_per_layer(li) if li is not None else db.Box()
    if box.empty():
        fail(f"{gds}: cell {name} has no prBoundary ({BOUNDARY[0]}/{BOUNDARY[1]})")
    return ly, cell, box


def layer_names() -> dict:
    """(layer, datatype) -> (name, purpose) from the kit's sg13g2.lyp."""
    out = {}
    for key, ld in kit_layers().items():
        name, _, purpose = key.partition(".")
        out.setdefault(ld, (name, purpose))
    return out


def shapes(ly, cell, box, names: dict, depth: dict, where: str) -> dict:
    """(layer, datatype) -> merged region in the cell's frame (its prBoundary's lower-left at
    0, 0), every layer but texts and the boundary; a layer without a depth stops the check."""
    out = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        ld = (info.layer, info.datatype)
        if ld == BOUNDARY:
            continue
        region = db.Region(cell.begin_shapes_rec(li)).merged()
        if region.is_empty():
            continue
        name, purpose = names.get(ld, (None, None))
        if name is None:
            fail(f"{where}: layer {ld[0]}/{ld[1]} is not in the kit's sg13g2.lyp")
        if purpose == "text":
            continue
        if name not in depth:
            fail(f"{where}: {name}.{purpose} has shapes but no band depth (--depth {name}=UM)")
        out[ld] = region.transformed(db.Trans(-box.left, -box.bottom))
    return out


def band_box(edge: str, w: int, h: int, d: int, far: int) -> db.Box:
    """The band of an edge of a w x h cell at depth d (database units), reaching far outside."""
    return {"left": db.Box(-far, -far, d, h + far), "right": db.Box(w - d, -far, w + far, h + far),
            "bottom": db.Box(-far, -far, w + far, d), "top": db.Box(-far, h - d, w + far, h + far)}[edge]


def first_difference(ours: dict, theirs: dict, edge, w, h, dbu, depth, names, far):
    """The first shape (by layer, then lower-left corner) in which two cells' bands of an edge
    differ, or None."""
    for ld in sorted(set(ours) | set(theirs)):
        d = int(round(depth[names[ld][0]] / dbu))
        band = db.Region(band_box(edge, w, h, d, far))
        a = ours.get(ld, db.Region()) & band
        b = theirs.get(ld, db.Region()) & band
        x = a ^ b
        if x.is_empty():
            continue
        poly = min(x.each(), key=lambda p: (p.bbox().left, p.bbox().bottom))
        box = poly.bbox()
        name, purpose = names[ld]
        return {"layer": f"{name}.{purpose}", "box_um": [round(v * dbu, 3) for v in (box.left, box.bottom, box.right, box.top)],
                "in": "cell" if not ((a - b) & db.Region(poly)).is_empty() else "class"}
    return None


def wide_shapes(ours: dict, classes: list, w, h, dbu, names, wide: dict, far):
    """A shape of the cell's own (in no class) on a layer with a wide-metal rule that is
    wider than the rule's width and comes within its depth of an edge, or None."""
    for ld in sorted(ours):
        name = names[ld][0]
        if name not in wide:
            continue
        width, depth = wide[name]
        own = ours[ld]
        for theirs in classes:
            own = own - theirs.get(ld, db.Region())
        half = int(round(width / dbu / 2))
        d = int(round(depth / dbu))
        for edge in EDGES:
            near = own.overlapping(db.Region(band_box(edge, w, h, d, far)))
            fat = near.sized(-half)
            if not fat.is_empty():
                box = near.interacting(fat).bbox()
                return {"edge": edge, "layer": f"{name}.{names[ld][1]}",
                        "box_um": [round(v * dbu, 3) for v in (box.left, box.bottom, box.right, box.top)]}
    return None


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cell", action="append", default=[], help="NAME=FILE.gds")
    ap.add_argument("--class", dest="classes", action="append", default=[], help="CLASS:SITES=FILE.gds")
    ap.add_argument("--depth", action="append", default=[], help="LAYER=UM")
    ap.add_argument("--wide", action="append", default=[], help="LAYER=WIDTH:DEPTH")
    ap.add_argument("--site", type=float, required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    if not a.cell or not a.classes or not a.depth:
        fail("--cell, --class and --depth are each needed at least once")
    depth = {}
    for spec in a.depth:
        name, _, um = spec.partition("=")
        depth[name] = float(um)
    wide = {}
    for spec in a.wide:
        name, _, rest = spec.partition("=")
        width, _, d = rest.partition(":")
        wide[name] = (float(width), float(d))
    names = layer_names()
    order, twins = [], {}
    for spec in a.classes:
        key, _, gds = spec.partition("=")
        cls, _, sites = key.partition(":")
        if cls not in order:
            order.append(cls)
        twins[(cls, int(sites))] = gds
    out = {}
    for spec in a.cell:
        name, _, gds = spec.partition("=")
        ly, cell, box = read_cell(gds, name)
        dbu = ly.dbu
        site = int(round(a.site / dbu))
        if box.width() % site:
            fail(f"{name}: {box.width() * dbu:.3f} um wide, not whole SITEs of {a.site} um")
        sites = box.width() // site
        ours = shapes(ly, cell, box, names, depth, name)
        theirs = {}
        for cls in order:
            if (cls, sites) not in twins:
                fail(f"{name}: class {cls} is not given at {sites} SITEs")
            tly, tcell, tbox = read_cell(twins[(cls, sites)], f"thr_edge_{cls}_{sites}")
            if abs(tly.dbu - dbu) > 1e-12 or (tbox.width(), tbox.height()) != (box.width(), box.height()):
                fail(f"{name}: class {cls}'s cell at {sites} SITEs is not the cell's size")
            theirs[cls] = shapes(tly, tcell, tbox, names, depth, f"class {cls}")
        far = int(round(OUTSIDE_UM / dbu)) + max(
            [abs(v) for reg in [*ours.values(), *(r for t in theirs.values() for r in t.values())]
             for b in [reg.bbox()] for v in (b.left, b.bottom, b.right - box.width(), b.top - box.height())] or [0])
        edges = {}
        for edge in EDGES:
            found = None
            for cls in order:
                if first_difference(ours, theirs[cls], edge, box.width(), box.height(), dbu, depth, names, far) is None:
                    found = cls
                    break
            if found:
                edges[edge] = {"class": found}
            else:
                edges[edge] = {"class": None, "differs": first_difference(
                    ours, theirs[order[0]], edge, box.width(), box.height(), dbu, depth, names, far)}
        fat = wide_shapes(ours, list(theirs.values()), box.width(), box.height(), dbu, names, wide, far)
        out[name] = {"sites": sites, "edges": edges, "wide": fat,
                     "layers": sorted({names[ld][0] for ld in ours})}
    Path(a.out).write_text(json.dumps({"cells": out}, indent=1, sort_keys=True) + "\n")


if __name__ == "__main__":
    main()
