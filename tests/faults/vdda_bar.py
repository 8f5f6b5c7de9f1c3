# Deliberate test bug: a copy of the routed block's GDS with a Metal2 bar and two vias joining the DCO ring's VDDA wire to a VDD rail.
# Caught by: the block LVS (flow/signoff.py lvs, deep, top ports checked), which must not match; the bar without its Via2 (a stub on VDD) is the control that matches.
"""A damaged copy of the routed block's GDS for tests/test_block_dco.py: a Metal2 bar from the
DCO ring's VDDA wire (Metal3, under its pin label) down to the nearest VDD rail (Metal1), a
Via2 at its top and a Via1 at its bottom, at the first place along the wire where the bar
touches no other Metal2 (of any cell or of the routing); each via inside its wire.
Written for the test; shares nothing with tests/faults/vdda_short.py (the other short: a Via2
where the VDDA wire crosses a VDD strap). Runs under $PYTHON_EXE (the klayout module):

    vdda_bar.py --gds B.gds --top TOP --map KIT/sg13g2.map --out D.gds

--no-top-via: the control, the same bar and Via1 without the Via2 (a stub on VDD: LVS still
matches). Prints the bar as JSON. Layers by name from the kit's layer map."""
import argparse
import json
import sys

import klayout.db as db

BAR_W_UM = 0.30     # the bar's width (Metal2)
CUT_UM = 0.19       # the via cuts' side (the kit's V1.a and Vn.a)
STEP_UM = 0.48      # the places tried, one SITE apart


def layers(path):
    drawn, text = {}, {}
    for ln in open(path):
        f = ln.split()
        if len(f) < 4 or ln.startswith("#"):
            continue
        if f[0] == "NAME" and f[1].endswith("/PIN"):
            text[f[1][:-4]] = (int(f[2]), int(f[3]))
        elif "NET" in f[1].split(",") or f[1] == "VIA":
            drawn.setdefault(f[0], (int(f[2]), int(f[3])))
    return drawn, text


def main():
    ap = argparse.ArgumentParser()
    for k in ("gds", "top", "map", "out"):
        ap.add_argument(f"--{k}", required=True)
    ap.add_argument("--no-top-via", action="store_true",
                    help="the control: the bar and its Via1 on the rail only, no Via2 to the VDDA wire")
    a = ap.parse_args()
    drawn, text = layers(a.map)
    ly = db.Layout()
    ly.read(a.gds)
    top = ly.cell(a.top)
    um = lambda v: int(round(v / ly.dbu))  # noqa: E731
    li = {n: ly.layer(*drawn[n]) for n in ("Metal1", "Via1", "Metal2", "Via2", "Metal3")}

    def label_point(metal, name):
        for s in top.shapes(ly.layer(*text[metal])).each():
            if s.is_text() and s.text.string == name:
                return s.text.trans.disp
        sys.exit(f"block_vdda_bar: no {name} label on {metal} in {a.gds}")

    p = label_point("Metal3", "VDDA")
    # the wire and its pin shape (the DEF's PIN, drawn on the same layer) are one box
    wire = sorted({(b.left, b.bottom, b.right, b.top) for b in
                   (s.bbox() for s in top.shapes(li["Metal3"]).each()) if b.contains(p)})
    wire = [db.Box(*w) for w in wire]
    if len(wire) != 1:
        sys.exit(f"block_vdda_bar: {len(wire)} top-level Metal3 shapes under the VDDA label")
    wire = wire[0]
    # the VDD strap: the top-level Metal2 under the VDD label; the VDD rails: the top-level
    # Metal1 shapes that a Via1 joins to it
    strap = [s.bbox() for s in top.shapes(li["Metal2"]).each() if s.bbox().contains(label_point("Metal2", "VDD"))]
    vias = db.Region(top.begin_shapes_rec(li["Via1"]))  # the PDN's vias are via cells
    rails = [s.bbox() for s in top.shapes(li["Metal1"]).each()
             if s.bbox().width() > 10 * s.bbox().height() and any(not (vias & db.Region(s.bbox() & b)).is_empty()
                                                               for b in strap)]
    if not rails:
        sys.exit("block_vdda_bar: no Metal1 rail joined to the VDD strap")
    rail = min(rails, key=lambda r: abs(r.center().y - wire.center().y))
    m2 = db.Region(top.begin_shapes_rec(li["Metal2"])).merged()
    y_lo, y_hi = min(wire.bottom, rail.bottom), max(wire.top, rail.top)
    space = um(0.25)  # kept from any other Metal2, over Mn.b
    x = max(wire.left, rail.left) + um(1.0)
    while x + um(BAR_W_UM) < min(wire.right, rail.right) - um(1.0):
        bar = db.Box(x, y_lo, x + um(BAR_W_UM), y_hi)
        cx = x + um(BAR_W_UM) // 2
        v1 = db.Box(cx - um(CUT_UM) // 2, rail.center().y - um(CUT_UM) // 2,
                    cx - um(CUT_UM) // 2 + um(CUT_UM), rail.center().y - um(CUT_UM) // 2 + um(CUT_UM))
        v2 = db.Box(cx - um(CUT_UM) // 2, wire.center().y - um(CUT_UM) // 2,
                    cx - um(CUT_UM) // 2 + um(CUT_UM), wire.center().y - um(CUT_UM) // 2 + um(CUT_UM))
        if (m2 & db.Region(bar.enlarged(space, space))).is_empty() and v1.inside(rail) and v2.inside(wire):
            top.shapes(li["Metal2"]).insert(bar)
            top.shapes(li["Via1"]).insert(v1)
            if not a.no_top_via:
                top.shapes(li["Via2"]).insert(v2)
            ly.write(a.out)
            print(json.dumps({"top_via": not a.no_top_via, "bar_um": [bar.left * ly.dbu, bar.bottom * ly.dbu, bar.right * ly.dbu, bar.top * ly.dbu],
                              "rail_y_um": rail.center().y * ly.dbu, "wire_y_um": wire.center().y * ly.dbu}))
            return
        x += um(STEP_UM)
    sys.exit("block_vdda_bar: no free place for the bar along the VDDA wire")


if __name__ == "__main__":
    main()
