"""Stream the routed DEF out to GDS with KLayout, the cells' GDS merged in (ours, or the
kit's for the kit-cell TDC line).
Runs under $PYTHON_EXE (the klayout module):

    stream.py --lyt T.lyt --def B.def --lef tech.lef --lef lib.lef --gds cells.gds --top TOP --out B.gds

The .lyt is a run-time copy of the kit's (its map-file made absolute). The DEF is read with
the LEF views; each cell the DEF instantiates is then emptied of its LEF geometry and filled
from the cells' GDS; only the top cell's tree is written. A cell with no GDS stops the run."""
import argparse
import os
import sys

import klayout.db as db


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--lyt", required=True)
    ap.add_argument("--def", dest="def_", required=True)
    ap.add_argument("--lef", action="append", required=True)
    ap.add_argument("--gds", required=True)
    ap.add_argument("--top", required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args()

    tech = db.Technology()
    tech.load(a.lyt)
    opts = tech.load_layout_options
    cfg = opts.lefdef_config
    # KLayout resolves relative LEF paths against the DEF's folder: make them absolute
    cfg.lef_files = [os.path.abspath(p) for p in a.lef]
    cfg.read_lef_with_def = False
    opts.lefdef_config = cfg

    layout = db.Layout()
    layout.read(a.def_, opts)
    top = layout.cell(a.top)
    if top is None:
        sys.exit(f"stream: {a.def_} has no cell {a.top}")

    # Cells placed by the DEF: their LEF geometry goes, the GDS comes in. Not masters: the
    # vias KLayout makes (VIA_*) and the cell it puts the DEF's FILLS into (TOP_DEF_FILL).
    placed = {layout.cell(ci).name for ci in top.each_child_cell()}
    masters = {n for n in placed if not n.startswith("VIA_") and n != f"{a.top}_DEF_FILL"}
    in_lef = set()
    for path in a.lef:
        with open(path) as fh:
            in_lef |= {ln.split()[1] for ln in fh if ln.startswith("MACRO ")}
    if masters - in_lef:
        sys.exit(f"stream: no LEF macro for {', '.join(sorted(masters - in_lef))} (KLayout would place dummies)")
    for name in masters:
        layout.cell(name).clear()
    cells = db.Layout()
    cells.read(a.gds)
    have = {c.name for c in cells.each_cell()}
    missing = sorted(masters - have)
    if missing:
        sys.exit(f"stream: {a.gds} has no cell for {', '.join(missing)}")
    layout.read(a.gds)

    out = db.Layout()
    out.dbu = layout.dbu
    new_top = out.create_cell(a.top)
    new_top.copy_tree(layout.cell(a.top))
    empty = sorted(c.name for c in out.each_cell() if c.is_empty())
    if empty:
        sys.exit(f"stream: empty cells after merging: {', '.join(empty)}")
    out.write(a.out)
    print(f"{a.out}: {len(masters)} masters merged from {a.gds}")


if __name__ == "__main__":
    main()
