"""No cell equals a kit cell (specification, section 7): a KLayout XOR of Activ, GatPoly
and Metal1 of each of our cells against every cell of the kit's standard-cell library
(a KLayout script, run by $PYTHON_EXE with the klayout module).

    $PYTHON_EXE flow/lookalike/xor_kit.py --gds build/NAME/NAME.gds [--gds ...]
        [--kit-gds LIB.gds] --out OUT.json

--gds FILE names a file whose top cell is named as the file. The kit's library defaults to
$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds.

Each of our cells is taken as drawn and in its three mirror images (R0, MX: mirrored about
the x axis, MY: mirrored about the y axis, R180: both), flattened, merged per layer and
moved so that the lower-left corner of its prBoundary (189/4; its bounding box when it has
none) sits at 0,0; each kit cell likewise as drawn. A pair is a look-alike when the XOR of
each of the three layers is empty.

OUT.json holds per cell the number of kit cells compared, every look-alike (kit cell,
orientation) and the nearest kit cell: the pair with the smallest XOR area, summed over the
three layers. Exit status: 0 no look-alike; 1 a look-alike (one stderr line each, starting
`lookalike:`; OUT.json is written first); 2 bad input (a missing kit starts `nokit:`)."""
import argparse
import json
import os
import sys
from pathlib import Path

import klayout.db as db

# GDS numbers of Activ.drawing, GatPoly.drawing and Metal1.drawing in the kit's layer
# properties (libs.tech/klayout/tech/sg13g2.lyp).
LAYERS = (("Activ", 1, 0), ("GatPoly", 5, 0), ("Metal1", 8, 0))
BOUNDARY = (189, 4)
# A mirror image is a transform of the cell, then moved back to the origin; rotations by
# 90 degrees are left out, as no row places a cell that way.
ORIENTATIONS = (("R0", db.Trans.R0), ("MX", db.Trans.M0), ("MY", db.Trans.M90), ("R180", db.Trans.R180))
KIT_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"


class BadInput(Exception):
    pass


def kit_gds(override):
    if override:
        if not Path(override).is_file():
            raise BadInput(f"nokit: kit library {override} does not exist")
        return override
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BadInput("nokit: PDK_ROOT is not set (expected a folder holding ihp-sg13g2)")
    lib = Path(root) / KIT_LIB
    if not lib.is_file():
        raise BadInput(f"nokit: {lib} is missing: PDK_ROOT does not hold the ihp-sg13g2 kit")
    return str(lib)


def read(gds):
    if not Path(gds).is_file():
        raise BadInput(f"{gds} does not exist")
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        raise BadInput(f"{gds}: not a readable layout ({e})")
    return ly


def extent_key(box):
    """A layer's bounding box as a comparable value; every empty layer gives the same one."""
    return None if box.empty() else (box.left, box.bottom, box.right, box.top)


class Footprint:
    """One cell in one orientation, flattened, merged and moved to the origin: per layer of
    LAYERS the region, its extent and its area (database units)."""

    def __init__(self, layout, cell, trans):
        bli = layout.find_layer(*BOUNDARY)
        box = db.Region(cell.begin_shapes_rec(bli)).bbox() if bli is not None else db.Box()
        if box.empty():
            box = cell.bbox()
        box = box.transformed(trans)
        to_origin = db.Trans(-box.left, -box.bottom) * trans if not box.empty() else trans
        self.regions = []
        for _, ln, dt in LAYERS:
            li = layout.find_layer(ln, dt)
            r = db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()
            r.merge()
            self.regions.append(r.transformed(to_origin))
        self.key = tuple(extent_key(r.bbox()) for r in self.regions)
        self.areas = tuple(r.area() for r in self.regions)

    def xor_areas(self, other):
        return tuple((a ^ b).area() for a, b in zip(self.regions, other.regions))

    def equals(self, other):
        return all((a ^ b).is_empty() for a, b in zip(self.regions, other.regions))


def kit_footprints(gds):
    ly = read(gds)
    prints = {c.name: Footprint(ly, c, db.Trans.R0) for c in ly.each_cell()}
    if not prints:
        raise BadInput(f"nokit: {gds} holds no cells")
    by_extent = {}
    for name, fp in prints.items():
        by_extent.setdefault(fp.key, []).append(name)
    return ly.dbu, prints, by_extent


def our_footprints(gds, kit_dbu):
    name = Path(gds).stem
    ly = read(gds)
    cell = ly.cell(name)
    if cell is None:
        raise BadInput(f"{gds} holds no cell {name} (the top cell is named as the file)")
    if abs(ly.dbu - kit_dbu) > 1e-12:
        raise BadInput(f"{gds}: database unit {ly.dbu} um differs from the kit's {kit_dbu} um")
    if cell.bbox().empty():
        raise BadInput(f"{gds}: cell {name} has no shapes")
    return name, [(o, Footprint(ly, cell, t)) for o, t in ORIENTATIONS]


def nearest(ours, kit):
    """The (kit cell, orientation) of smallest XOR area summed over the layers. A pair's XOR
    is at least the difference of its areas, layer by layer: pairs are XORed in the order of
    that bound until the bound passes the best area found, so the result is the exact
    minimum over all pairs; ties go to the first kit cell by name, then orientation."""
    order = sorted((sum(abs(a - b) for a, b in zip(fp.areas, kfp.areas)), kname, oi)
                   for oi, (_, fp) in enumerate(ours) for kname, kfp in kit.items())
    best = None
    xored = 0
    for bound, kname, oi in order:
        if best is not None and bound > best[0]:
            break
        areas = ours[oi][1].xor_areas(kit[kname])
        xored += 1
        cand = (sum(areas), kname, oi, areas)
        if best is None or cand[:3] < best[:3]:
            best = cand
    return best, xored


def check(gds_files, kit_lib):
    kit_dbu, kit, by_extent = kit_footprints(kit_lib)
    um2 = kit_dbu * kit_dbu
    cells = {}
    found = []
    for gds in gds_files:
        name, ours = our_footprints(gds, kit_dbu)
        if name in cells:
            raise BadInput(f"cell {name} is given twice ({cells[name]['gds']} and {gds})")
        lookalikes = []
        same_extent = 0
        # A pair whose merged layers are equal has equal extents on every layer: only pairs
        # with the same three extents can have an empty XOR, so only those are XORed here.
        for orient, fp in ours:
            for kname in by_extent.get(fp.key, []):
                same_extent += 1
                if fp.equals(kit[kname]):
                    lookalikes.append({"kit_cell": kname, "orientation": orient})
                    found.append((name, kname, orient))
        (area, kname, oi, areas), xored = nearest(ours, kit)
        cells[name] = {
            "gds": str(gds),
            "kit_cells_compared": len(kit),
            "orientations_compared": len(ours),
            "pairs_same_extent": same_extent,
            "pairs_xored_for_nearest": xored,
            "lookalikes": lookalikes,
            # our own area beside the nearest XOR: a kit cell with little on these layers
            # is as far as our shapes are large
            "area_um2_by_layer": {ln: round(a * um2, 6) for (ln, _, _), a in zip(LAYERS, ours[0][1].areas)},
            "nearest": {"kit_cell": kname, "orientation": ours[oi][0],
                        "xor_area_um2": round(area * um2, 6),
                        "xor_area_um2_by_layer": {ln: round(a * um2, 6) for (ln, _, _), a in zip(LAYERS, areas)}},
        }
    result = {
        "kit_gds": str(kit_lib),
        "kit_cells": sorted(kit),
        "layers": {ln: [l, d] for ln, l, d in LAYERS},
        "boundary": list(BOUNDARY),
        "orientations": [o for o, _ in ORIENTATIONS],
        "cells": cells,
        "lookalikes": [{"cell": c, "kit_cell": k, "orientation": o} for c, k, o in found],
        "clean": not found,
    }
    return result, found


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--gds", action="append", default=[], help="one of our cells (repeatable)")
    ap.add_argument("--kit-gds", help="the kit's library GDS (default: under $PDK_ROOT)")
    ap.add_argument("--out", required=True, help="the JSON to write")
    a = ap.parse_args()
    try:
        if not a.gds:
            raise BadInput("no --gds given")
        lib = kit_gds(a.kit_gds)
        missing = [g for g in a.gds if not Path(g).is_file()]
        if missing:
            raise BadInput(f"{', '.join(missing)} does not exist" if len(missing) == 1
                           else f"{', '.join(missing)} do not exist")
        result, found = check(a.gds, lib)
    except BadInput as e:
        msg = str(e)
        print(msg if msg.startswith("nokit:") else f"xor_kit: {msg}", file=sys.stderr)
        sys.exit(2)
    out = Path(a.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(result, indent=1) + "\n")
    for name, c in result["cells"].items():
        n = c["nearest"]
        print(f"{name}: {c['kit_cells_compared']} kit cells x {c['orientations_compared']} orientations, "
              f"{len(c['lookalikes'])} look-alikes; nearest {n['kit_cell']} {n['orientation']}, "
              f"XOR {n['xor_area_um2']:.4f} um2")
    for name, kname, orient in found:
        print(f"lookalike: {name} equals kit cell {kname} in orientation {orient} "
              f"(Activ, GatPoly and Metal1 XOR empty)", file=sys.stderr)
    sys.exit(1 if found else 0)


if __name__ == "__main__":
    main()
