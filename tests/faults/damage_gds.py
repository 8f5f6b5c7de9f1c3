# Deliberate test bug: a copy of a signed-off cell's GDS with one thing damaged (a spacing cut below its rule, the only contact of a node removed, two inputs swapped, an inner node cut, a shape moved or copied).
# Caught by: the cell's DRC or LVS, each damage by the check tests/test_damaged_copies.py names for it (specification, section 8.7).
"""Damaged copies of a signed-off cell for the checks that must catch them (specification,
section 8.7). A KLayout script, run by $PYTHON_EXE with the klayout module:

    $PYTHON_EXE tests/faults/damage_gds.py --gds IN.gds --cell TOP --out OUT.gds --fault FAULT [options]
    $PYTHON_EXE tests/faults/damage_gds.py --tile OUT.gds --top NAME --pitch UM IN.gds ...

The copy keeps the cell name TOP (LVS matches it against the schematic of that name) and
damages one thing; it prints a JSON line saying what it changed, measured on the copy (for
move and copy: the shape, where it went, the neighbour it faces, the space before and after,
and the Euclidean space to that neighbour and to anything else of the layer).
Coordinates and gaps are in um. FAULT:
  none             the copy itself, undamaged
  move             the one shape of --layer holding the point --at moves along --toward
                   (left, right, up, down) until its space to the nearest shape it faces
                   there, of another polygon of the layer, is --gap; it must stay joined
                   to its own polygon
  copy             a copy of that shape lands along --toward at --gap from it, on nothing
  strip_contacts   every Cont on the Metal1 polygon under the pin text --label that sits on
                   n-type diffusion (Activ outside pSD and NWell): the NMOS drain of that net
  swap_labels      the pin texts --label A --label B trade names (their places stay)
  cut_node         a slot --width wide across the n-type source/drain region between two
                   gates that carries no Cont (a series node), splitting it in two

--tile places the top cell of each IN, flattened, at x = i * pitch in one top cell NAME
(one DRC run over many copies; flat, so every marker comes back in the top cell's
coordinates) and prints each tile's x offset and bounding box."""
import argparse
import json
import sys
from pathlib import Path

import klayout.db as db

ACTIV, GATPOLY, CONT, METAL1, PSD, NWELL = (1, 0), (5, 0), (6, 0), (8, 0), (14, 0), (31, 0)
PIN_TEXT = (8, 25)
DIRS = {"right": (1, 0), "left": (-1, 0), "up": (0, 1), "down": (0, -1)}


def fail(msg):
    sys.exit(f"damage_gds: {msg}")


def layer_pair(text):
    try:
        a, b = text.split("/")
        return int(a), int(b)
    except ValueError:
        fail(f"layer {text!r} is not LAYER/DATATYPE")


def region(layout, cell, ld):
    li = layout.find_layer(*ld)
    return db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()


def nm(layout, um):
    return int(round(um / layout.dbu))


def um(layout, v):
    return None if v is None else round(v * layout.dbu, 6)


def box_um(layout, b):
    return [um(layout, b.left), um(layout, b.bottom), um(layout, b.right), um(layout, b.top)]


def shape_at(layout, cell, ld, point):
    """The one shape of layer ld that holds point strictly inside."""
    li = layout.find_layer(*ld)
    if li is None:
        fail(f"no layer {ld[0]}/{ld[1]}")
    hits = [s for s in cell.shapes(li).each() if not s.is_text() and s.polygon.inside(point)
            and s.polygon.bbox().enlarged(-1, -1).contains(point)]
    if len(hits) != 1:
        fail(f"{len(hits)} shapes of {ld[0]}/{ld[1]} hold ({um(layout, point.x)}, {um(layout, point.y)}); one wanted")
    return hits[0]


def facing(moving: db.Box, others, d):
    """The nearest box of others along direction d from box moving whose span across d
    overlaps moving's, and the space to it: (gap, box), or (None, None) when none lies that way."""
    best = (None, None)
    for b in others:
        if d[0]:
            if min(moving.top, b.top) <= max(moving.bottom, b.bottom):
                continue
            gap = b.left - moving.right if d[0] > 0 else moving.left - b.right
        else:
            if min(moving.right, b.right) <= max(moving.left, b.left):
                continue
            gap = b.bottom - moving.top if d[1] > 0 else moving.bottom - b.top
        if gap >= 0 and (best[0] is None or gap < best[0]):
            best = (gap, b)
    return best


def nearest(reg_a, reg_b, reach):
    """The smallest Euclidean space between reg_a and reg_b within reach (None beyond)."""
    pairs = reg_a.separation_check(reg_b, reach)
    return min((round(e.distance()) for e in pairs.each()), default=None)


def pieces(polygons):
    """Boxes that tile the polygons (every shape a core cell draws is rectilinear)."""
    out = []
    for p in polygons.each():
        for t in p.decompose_trapezoids():
            out.append(t.bbox())
    return out


def move_or_copy(layout, cell, a, copy):
    ld = layer_pair(a.layer)
    d = DIRS[a.toward]
    shape = shape_at(layout, cell, ld, db.Point(nm(layout, a.at[0]), nm(layout, a.at[1])))
    if not shape.is_box():
        fail("the shape is not a box")
    box = shape.box
    gap = nm(layout, a.gap)
    li = layout.find_layer(*ld)
    merged = region(layout, cell, ld).merged()
    if copy:
        # the copy's neighbour is the shape it copies, behind it
        step = (box.width() if d[0] else box.height()) + gap
        placed = box.moved(d[0] * step, d[1] * step)
        if merged.interacting(db.Region(placed)).count():
            fail("the copy lands on a shape of its layer")
        cell.shapes(li).insert(placed)
        before, others, back = None, merged, (-d[0], -d[1])
    else:
        # its neighbours: the polygons it does not belong to
        others = merged - merged.interacting(db.Region(box))
        before, _ = facing(box, pieces(others), d)
        if before is None:
            fail(f"nothing of {a.layer} lies {a.toward} of the shape")
        if before < gap:
            fail(f"the shape is already {um(layout, before)} um from its neighbour, below --gap {a.gap}")
        step = before - gap
        placed = box.moved(d[0] * step, d[1] * step)
        cell.shapes(li).erase(shape)
        cell.shapes(li).insert(placed)
        back = d
        # a move that cuts the shape loose from its polygon, or joins two, is a second fault
        if region(layout, cell, ld).merged().count() != merged.count():
            fail("the move splits or joins polygons of the layer")
    after, neighbour = facing(placed, pieces(others), back)
    reach = 2 * gap
    near = others.interacting(db.Region(neighbour))
    return {"layer": a.layer, "shape": box_um(layout, box), "to": box_um(layout, placed),
            "neighbour": box_um(layout, neighbour), "step_um": um(layout, step),
            "gap_before_um": um(layout, before), "gap_after_um": um(layout, after),
            # Euclidean: to the neighbour's polygon, and to anything else of the layer that
            # the placed shape does not belong to (None: nothing within twice the gap)
            "nearest_after_um": um(layout, nearest(db.Region(placed), near, reach)),
            "nearest_else_um": um(layout, nearest(db.Region(placed), others - near, reach))}


def text_point(layout, cell, name):
    li = layout.find_layer(*PIN_TEXT)
    hits = [s for s in cell.shapes(li).each() if s.is_text() and s.text.string == name] if li is not None else []
    if len(hits) != 1:
        fail(f"{len(hits)} pin texts {name!r} on {PIN_TEXT[0]}/{PIN_TEXT[1]}; one wanted")
    return hits[0]


def n_diffusion(layout, cell):
    return region(layout, cell, ACTIV).merged() - region(layout, cell, PSD) - region(layout, cell, NWELL)


def strip_contacts(layout, cell, a):
    if len(a.label) != 1:
        fail("strip_contacts takes one --label")
    t = text_point(layout, cell, a.label[0]).text
    at = db.Region(db.Box(t.x - 1, t.y - 1, t.x + 1, t.y + 1))
    net_m1 = region(layout, cell, METAL1).merged().interacting(at)
    if net_m1.count() != 1:
        fail(f"pin text {a.label[0]} sits on no Metal1 polygon")
    sd = n_diffusion(layout, cell) - region(layout, cell, GATPOLY)
    li = layout.find_layer(*CONT)
    gone = [s for s in cell.shapes(li).each()
            if not (db.Region(s.polygon) - net_m1).count() and not (db.Region(s.polygon) - sd).count()]
    if not gone:
        fail(f"no Cont joins the Metal1 of {a.label[0]} to n-type diffusion")
    node = sd.interacting(db.Region([s.polygon for s in gone]))
    boxes = [box_um(layout, s.bbox()) for s in gone]
    for s in gone:
        cell.shapes(li).erase(s)
    left = region(layout, cell, CONT).interacting(node).count()
    if left:
        fail(f"{left} other Cont still reach that diffusion")
    return {"label": a.label[0], "removed": boxes, "diffusion": [box_um(layout, p.bbox()) for p in node.each()]}


def swap_labels(layout, cell, a):
    if len(a.label) != 2:
        fail("swap_labels takes two --label")
    s0, s1 = (text_point(layout, cell, n) for n in a.label)
    t0, t1 = s0.text, s1.text
    where = {a.label[0]: [um(layout, t0.x), um(layout, t0.y)], a.label[1]: [um(layout, t1.x), um(layout, t1.y)]}
    n0, n1 = t0.string, t1.string
    t0.string, t1.string = n1, n0
    s0.text, s1.text = t0, t1
    return {"swapped": a.label, "was_at": where}


def cut_node(layout, cell, a):
    gates = region(layout, cell, GATPOLY) & region(layout, cell, ACTIV)
    sd = n_diffusion(layout, cell) - region(layout, cell, GATPOLY)
    inner = [p for p in sd.each() if not region(layout, cell, CONT).interacting(db.Region(p)).count()
             and gates.interacting(db.Region(p)).count() == 2]
    if len(inner) != 1:
        fail(f"{len(inner)} contactless n-type nodes between two gates; one wanted")
    b = inner[0].bbox()
    pair = [g.bbox() for g in gates.interacting(db.Region(inner[0])).each()]
    w = nm(layout, a.width)
    side_by_side = pair[0].right <= pair[1].left or pair[1].right <= pair[0].left
    if (b.width() if side_by_side else b.height()) <= w:
        fail(f"the node is no wider than the slot ({a.width} um)")
    c = b.center()
    slot = db.Box(c.x - w // 2, b.bottom, c.x - w // 2 + w, b.top) if side_by_side else \
        db.Box(b.left, c.y - w // 2, b.right, c.y - w // 2 + w)
    li = layout.find_layer(*ACTIV)
    rest = region(layout, cell, ACTIV) - db.Region(slot)
    cell.shapes(li).clear()
    cell.shapes(li).insert(rest)
    return {"node": box_um(layout, b), "slot": box_um(layout, slot),
            "nodes_after": (n_diffusion(layout, cell) - region(layout, cell, GATPOLY)).interacting(
                db.Region(b)).count()}


def tile(a):
    out = db.Layout()
    top = out.create_cell(a.top)
    pitch = None
    offsets, boxes = [], []
    for i, gds in enumerate(a.inputs):
        src = db.Layout()
        src.read(gds)
        if i == 0:
            out.dbu = src.dbu
            pitch = nm(out, a.pitch)
        elif abs(src.dbu - out.dbu) > 1e-12:
            fail(f"{gds}: database unit {src.dbu} differs from {out.dbu}")
        tops = src.top_cells()
        if len(tops) != 1:
            fail(f"{gds}: {len(tops)} top cells; one wanted")
        c = out.create_cell(f"tile{i}")
        c.copy_tree(tops[0])
        top.insert(db.CellInstArray(c.cell_index(), db.Trans(i * pitch, 0)))
        offsets.append(um(out, i * pitch))
        boxes.append(box_um(out, c.bbox().moved(i * pitch, 0)))
    top.flatten(-1, True)
    Path(a.tile).parent.mkdir(parents=True, exist_ok=True)
    out.write(a.tile)
    return {"top": a.top, "tile_x_um": offsets, "tile_bbox_um": boxes}


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--gds")
    ap.add_argument("--cell")
    ap.add_argument("--out")
    ap.add_argument("--fault", choices=("none", "move", "copy", "strip_contacts", "swap_labels", "cut_node"))
    ap.add_argument("--layer")
    ap.add_argument("--at", type=lambda s: [float(v) for v in s.split(",")])
    ap.add_argument("--toward", choices=sorted(DIRS))
    ap.add_argument("--gap", type=float)
    ap.add_argument("--label", action="append", default=[])
    ap.add_argument("--width", type=float)
    ap.add_argument("--tile")
    ap.add_argument("--top")
    ap.add_argument("--pitch", type=float)
    ap.add_argument("inputs", nargs="*")
    a = ap.parse_args()
    if a.tile:
        if not (a.top and a.pitch and a.inputs):
            fail("--tile needs --top, --pitch and input files")
        print(json.dumps(tile(a)))
        return
    if not (a.gds and a.cell and a.out and a.fault):
        fail("--gds, --cell, --out and --fault are needed")
    if a.fault in ("move", "copy") and None in (a.layer, a.at, a.toward, a.gap):
        fail(f"{a.fault} needs --layer, --at, --toward and --gap")
    if a.fault == "cut_node" and a.width is None:
        fail("cut_node needs --width")
    ly = db.Layout()
    ly.read(a.gds)
    cell = ly.cell(a.cell)
    if cell is None:
        fail(f"no cell {a.cell} in {a.gds}")
    if cell.child_cells():
        fail(f"{a.cell} is not flat")
    if a.fault == "none":
        info = {}
    elif a.fault in ("move", "copy"):
        info = move_or_copy(ly, cell, a, copy=a.fault == "copy")
    else:
        faults = {"strip_contacts": strip_contacts, "swap_labels": swap_labels, "cut_node": cut_node}
        info = faults[a.fault](ly, cell, a)
    Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    ly.write(a.out)
    print(json.dumps(dict(info, fault=a.fault, out=a.out)))


if __name__ == "__main__":
    main()
