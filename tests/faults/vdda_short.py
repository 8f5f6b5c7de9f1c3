# Deliberate test bug: a copy of the routed block's GDS with the DCO ring's analog supply VDDA joined to VDD by one via.
# Caught by: the block LVS (flow/signoff.py lvs, deep, top ports checked), which must not match.
"""A damaged copy of the routed block's GDS with its analog supply joined to VDD: one via
where the supply's wire crosses a VDD wire of the next metal (the DCO ring's VDDA stripe on
Metal3 over the Metal2 VDD strap: a Via2 of the via's minimum size at the centre of their
crossing). LVS of the block against its CDL must fail on it (tests/test_block_dco.py). Runs
under $PYTHON_EXE (the klayout module):

    vdda_short.py --gds B.gds --top TOP --map sg13g2.map --rules sg13g2_tech_default.json
                  --supply VDDA --rail VDD --out D.gds

Layers by name from the kit's layer map (libs.tech/klayout/tech/sg13g2.map): each metal's
drawing layer (NET; a cut's VIA) and its label layer (NAME MetalN/PIN). The two wires are the
top cell's own shapes under the supply's and the rail's pin labels. The via's size: the kit's
rule table (Vn.a, V2's minimum width). Prints the via as JSON; exits 1 naming what it found
when no wire of the supply crosses a wire of the rail on adjacent metals (nothing to damage)."""
import argparse
import json
import os
import re
import sys

import klayout.db as db


def layer_map(path):
    """name -> (layer, datatype) of its drawing (NET for a metal, VIA for a cut) and of its
    labels (NAME name/PIN)."""
    net, text = {}, {}
    for ln in open(path):
        f = ln.split()
        if len(f) >= 4 and not ln.startswith("#"):
            if f[0] == "NAME" and f[1].endswith("/PIN"):
                text[f[1][:-4]] = (int(f[2]), int(f[3]))
            elif "NET" in f[1].split(",") or f[1] == "VIA":
                net.setdefault(f[0], (int(f[2]), int(f[3])))
    return net, text


def main():
    ap = argparse.ArgumentParser()
    for k in ("gds", "top", "map", "supply", "rail", "out", "rules"):
        ap.add_argument(f"--{k}", required=True)
    a = ap.parse_args()
    net, text = layer_map(a.map)
    ly = db.Layout()
    ly.read(a.gds)
    top = ly.cell(a.top)
    if top is None:
        sys.exit(f"vdda_short: {a.gds} has no cell {a.top}")

    def wires(name):
        """(metal, region) of the top cell's shapes under a label `name`, every metal tried."""
        found = []
        for metal, tl in text.items():
            if metal not in net or not re.fullmatch(r"Metal\d", metal):
                continue
            ti = ly.find_layer(*tl)
            if ti is None:
                continue
            pts = [s.text.trans.disp for s in top.shapes(ti).each() if s.is_text() and s.text.string == name]
            if not pts:
                continue
            li = ly.find_layer(*net[metal])
            shapes = db.Region(top.shapes(li)).merged()
            hit = db.Region([p for p in shapes.each() if any(p.inside(pt) or p.bbox().contains(pt) for pt in pts)])
            if not hit.is_empty():
                found.append((metal, hit))
        return found

    sup, rail = wires(a.supply), wires(a.rail)
    for metal_s, rs in sup:
        for metal_r, rr in rail:
            ks, kr = int(metal_s[5:]), int(metal_r[5:])
            if abs(ks - kr) != 1:
                continue
            cross = (rs & rr).merged()
            if cross.is_empty():
                continue
            via = f"Via{min(ks, kr)}"
            if via not in net:
                sys.exit(f"vdda_short: {a.map} has no layer {via}")
            rules = json.load(open(a.rules))["drc_rules"]
            side = round(rules["Vn_a"] / ly.dbu) if min(ks, kr) >= 2 else round(rules["V1_a"] / ly.dbu)
            c = next(iter(cross.each())).bbox().center()
            box = db.Box(c.x - side // 2, c.y - side // 2, c.x - side // 2 + side, c.y - side // 2 + side)
            top.shapes(ly.layer(*net[via])).insert(box)
            ly.write(a.out)
            print(json.dumps({"via": via, "between": [metal_s, metal_r], "nets": [a.supply, a.rail],
                              "box_um": [box.left * ly.dbu, box.bottom * ly.dbu, box.right * ly.dbu, box.top * ly.dbu]}))
            return
    sys.exit(f"vdda_short: no crossing of a {a.supply} wire and a {a.rail} wire on adjacent metals in {a.gds} "
             f"({a.supply} on {[m for m, _ in sup]}, {a.rail} on {[m for m, _ in rail]})")


if __name__ == "__main__":
    main()
