"""The kit's tap marks on a copy of a cell without devices, for its tie LVS (a KLayout script,
run by $PYTHON_EXE with the klayout module; flow/signoff.py lvs_ties runs it, then the kit's
LVS on the copy).

    $PYTHON_EXE flow/lvs_ties.py --gds CELL.gds --cell NAME --out MARKED.gds

The kit's LVS extracts a tie as a device only where the kit's tap marks are drawn
(rule_decks/general_derivations.lvs and tap_derivations.lvs): an ntap1 where a TEXT label
`well` lies in the NWell (the tie: n-type Activ in that NWell), a ptap1 where a Substrate
shape over the pwell holds a TEXT label `sub!` (the tie: p-type Activ in that shape). A
cell without devices and without marks extracts to a circuit without devices, which the
compare drops. The marks are never drawn into the cell's own GDS: in a row the NWell is one
merged polygon, and a `well` label in one cell makes every neighbour's NWell tie part of an
ntap1 device (seen: thr_tap's marked copy in a row beside thr_inv_x1 extracts one ntap1 over
both cells' ties, A 0.864 um2, with the inverter's PMOS bulk on the well's own net, and the
row's LVS fails). So they go on a copy, for the cell's own check alone.

The ties, from the cell's own layers (numbers by name from the kit's sg13g2.lyp):
  NWell tie      Activ in NWell outside pSD (the deck's n-type Activ in the well): a TEXT
                 `well` at a point inside it;
  substrate tie  Activ in pSD outside NWell (the deck's p-type Activ in the pwell): a
                 Substrate box over its bounding box and a TEXT `sub!` at a point inside it.
Each merged polygon is one tie. Writes the marked copy and prints, as JSON, what it marked:
{"ntap1": [TIE, ..], "ptap1": [TIE, ..]}, TIE = {"box_um": [l, b, r, t], "label_um": [x, y],
"area_um2", "perimeter_um"} (the area and perimeter of the tie's own polygon)."""
import argparse
import json
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from layout_svg import kit_layers  # noqa: E402

LAYERS = ("Activ.drawing", "NWell.drawing", "pSD.drawing", "Substrate.drawing", "TEXT.drawing")
NTAP_LABEL, PTAP_LABEL = "well", "sub!"


def fail(msg):
    sys.exit(f"lvs_ties: {msg}")


def inner_point(poly: db.Polygon) -> db.Point:
    """A point inside the polygon: the centre of its first piece (a ring's centre lies in its
    hole)."""
    piece = next(iter(poly.decompose_trapezoids(db.Polygon.TD_simple)))
    return piece.bbox().center()


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--gds", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    if not Path(a.gds).is_file():
        fail(f"{a.gds} does not exist")
    known = kit_layers()
    missing = [n for n in LAYERS if n not in known]
    if missing:
        sys.exit(f"nokit: the kit's sg13g2.lyp names no {', '.join(missing)}")
    ly = db.Layout()
    ly.read(a.gds)
    top = ly.cell(a.cell)
    if top is None:
        fail(f"{a.gds}: no cell {a.cell}")

    def region(name):
        li = ly.find_layer(*known[name])
        return db.Region(top.begin_shapes_rec(li)).merged() if li is not None else db.Region()

    activ, nwell, psd = region("Activ.drawing"), region("NWell.drawing"), region("pSD.drawing")
    ties = {"ntap1": ((activ & nwell) - psd).merged(), "ptap1": ((activ & psd) - nwell).merged()}
    text = top.shapes(ly.layer(*known["TEXT.drawing"]))
    sub = top.shapes(ly.layer(*known["Substrate.drawing"]))
    um = ly.dbu
    out = {}
    for kind, reg in ties.items():
        out[kind] = []
        for poly in sorted(reg.each(), key=lambda p: (p.bbox().bottom, p.bbox().left)):
            box, pt = poly.bbox(), inner_point(poly)
            if kind == "ptap1":
                sub.insert(box)
            text.insert(db.Text(NTAP_LABEL if kind == "ntap1" else PTAP_LABEL, db.Trans(pt)))
            out[kind].append({"box_um": [round(v * um, 4) for v in (box.left, box.bottom, box.right, box.top)],
                              "label_um": [round(pt.x * um, 4), round(pt.y * um, 4)],
                              "area_um2": round(poly.area() * um * um, 6),
                              "perimeter_um": round(poly.perimeter() * um, 4)})
    ly.write(a.out)
    print(json.dumps(out))


if __name__ == "__main__":
    main()
