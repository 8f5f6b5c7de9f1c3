# Deliberate test bug: a tap or filler GDS copy with a tie contact deleted, its NWell tie's strap to VDD cut, or its pin labels deleted (its rails joined is tests/faults/tie_rail_short.patch).
# Caught by: the sign-off's LVS step of a cell without devices (flow/cellflow.py lvs_step), at its tie LVS (flow/signoff.py lvs_ties).
"""Damages a copy of a cell's GDS (a KLayout script, run by $PYTHON_EXE with the klayout
module); the test then runs the tie LVS on the copy, which must fail.

    $PYTHON_EXE tests/faults/tie_damage.py --gds CELL.gds --cell NAME --out DAMAGED.gds
        [--delete-cont X,Y] [--cut-strap] [--delete-labels]

--delete-cont X,Y  the one Cont shape at the point (um; its edges count);
--cut-strap        the Metal1 that joins the NWell tie's contact to the VDD rail, cut across
                   its width just below the rail by a gap of M1.b (the kit's rule table);
--delete-labels    the VDD and VSS pin labels (Metal1.text).
Layers by name from the kit's sg13g2.lyp. Each option that finds nothing to damage (no
contact at the point, no strap, no label, a cut that leaves the contact joined to VDD) exits
non-zero: a copy that is not damaged proves nothing. Prints what it did, one line each."""
import argparse
import json
import os
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "flow"))
from layout_svg import kit_layers  # noqa: E402


def fail(msg):
    sys.exit(f"tie_damage: {msg}")


def rule(name):
    path = Path(os.environ.get("PDK_ROOT", ""),
                "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")
    if not path.is_file():
        sys.exit(f"nokit: {path} is missing")
    return json.loads(path.read_text())["drc_rules"][name.replace(".", "_")]


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--gds", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--delete-cont")
    ap.add_argument("--cut-strap", action="store_true")
    ap.add_argument("--delete-labels", action="store_true")
    a = ap.parse_args()
    if not (a.delete_cont or a.cut_strap or a.delete_labels):
        fail("no damage asked for")
    known = kit_layers()
    ly = db.Layout()
    ly.read(a.gds)
    top = ly.cell(a.cell)
    if top is None:
        fail(f"{a.gds}: no cell {a.cell}")
    dbu = ly.dbu

    def li(name):
        return ly.layer(*known[name])

    def region(name):
        return db.Region(top.begin_shapes_rec(li(name))).merged()

    def labels(name):
        return [s for s in top.shapes(li("Metal1.text")).each() if s.is_text() and s.text.string == name]

    bnd = region("prBoundary.boundary").bbox()
    if bnd.empty():
        fail(f"{a.gds}: no prBoundary in {a.cell}")
    vdd = labels("VDD")
    if len(vdd) != 1 or len(labels("VSS")) != 1:
        fail(f"{a.gds}: not one VDD and one VSS pin label on Metal1.text")
    vdd_pt = vdd[0].text.trans.disp

    if a.delete_cont:
        x, y = (round(float(v) / dbu) for v in a.delete_cont.split(","))
        pt = db.Point(x, y)
        hits = [s for s in top.shapes(li("Cont.drawing")).each() if s.bbox().contains(pt)]
        if len(hits) != 1:
            fail(f"{len(hits)} Cont shapes at ({a.delete_cont}) um, not one")
        b = hits[0].bbox()
        top.shapes(li("Cont.drawing")).erase(hits[0])
        print(f"deleted the Cont ({b.left * dbu:g}, {b.bottom * dbu:g})..({b.right * dbu:g}, {b.top * dbu:g}) um")

    if a.cut_strap:
        m1 = region("Metal1.drawing")
        ntie = (region("Activ.drawing") & region("NWell.drawing")) - region("pSD.drawing")
        conts = db.Region(top.begin_shapes_rec(li("Cont.drawing"))).interacting(ntie)
        if conts.is_empty():
            fail("no contact on the NWell tie: no strap to cut")
        rail = [p for p in m1.each() if p.inside(vdd_pt) or p.bbox().contains(vdd_pt)]
        if not rail or conts.not_interacting(db.Region(rail)).count() == conts.count():
            fail("no Metal1 joins the NWell tie's contact to the VDD rail: no strap to cut")
        # The rail is the horizontal slice of the merged Metal1 that holds the VDD label; the
        # strap, the slice that meets it from below (their joint).
        pieces = [p.bbox() for p in db.Region(rail).decompose_trapezoids_to_region(db.Polygon.TD_simple).each()]
        rail_box = next(b for b in pieces if b.contains(vdd_pt))
        below = [b for b in pieces
                 if b.top == rail_box.bottom and b.left >= rail_box.left and b.right <= rail_box.right]
        if len(below) != 1:
            fail(f"{len(below)} Metal1 pieces meet the VDD rail from below, not one strap")
        s = below[0]
        gap = round(rule("M1.b") / dbu)
        if s.height() < gap:
            fail(f"the strap ({s.height() * dbu:g} um tall) is shorter than the cut M1.b")
        cut = db.Box(s.left, s.top - gap, s.right, s.top)
        rest = (m1 - db.Region(cut)).merged()
        top.shapes(li("Metal1.drawing")).clear()
        top.shapes(li("Metal1.drawing")).insert(rest)
        joined = rest.interacting(conts)
        if any(p.inside(vdd_pt) for p in joined.each()):
            fail("the cut leaves the NWell tie's contact joined to the VDD rail on Metal1")
        print(f"cut the strap ({cut.left * dbu:g}, {cut.bottom * dbu:g})..({cut.right * dbu:g}, {cut.top * dbu:g}) um")

    if a.delete_labels:
        for name in ("VDD", "VSS"):
            for s in labels(name):
                top.shapes(li("Metal1.text")).erase(s)
            print(f"deleted the {name} pin label")

    ly.write(a.out)


if __name__ == "__main__":
    main()
