"""A picture of a signed-off cell layout as SVG: every drawn layer of the cell's device and
first-metal stack merged into polygons, one colour per layer, the pin names, the
placement boundary. Runs under $PYTHON_EXE (the klayout module).

    $PYTHON_EXE flow/layout_svg.py --gds build/C/C.gds --cell C --out cells/C/C.layout.svg

Layer numbers come from the kit's layer properties (sg13g2.lyp), by name. Coordinates are
integers in GDS database units and polygons are sorted, so the same geometry gives the
same bytes whatever the GDS datestamp."""
import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import kit  # noqa: E402

# Drawn layers, bottom to top, and the colour each gets (our own palette: the kit's
# Via1 and Metal2 colours are too close to tell apart). Wells and implants first, lighter.
LAYERS = (("NWell", "#9fd4a3", 0.35), ("pSD", "#e8c46a", 0.30), ("Activ", "#2e8b2e", 0.60),
          ("GatPoly", "#d62728", 0.70), ("Cont", "#111111", 0.90), ("Metal1", "#1f6fd1", 0.45),
          ("Via1", "#ff8c00", 0.90), ("Metal2", "#8e44ad", 0.45))
BOUNDARY = "prBoundary.boundary"
PIN_TEXT = "Metal1.text"
# A pin the generator lands on a Metal2 track carries its name on Metal2 (grouped, so that
# the page can say so).
PIN_TEXT_M2 = "Metal2.text"
PX_PER_UM = 80          # drawing scale; every cell has the same height, so the same scale
LEGEND_W = 150          # px right of the cell for the legend


def kit_layers() -> dict:
    """{name.purpose: (layer, datatype)} from the kit's sg13g2.lyp."""
    text = (kit.klayout_tech() / "sg13g2.lyp").read_text()
    out = {}
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        name = re.search(r"<name>([^<]+)</name>", block)
        src = re.search(r"<source>(\d+)/(\d+)</source>", block)
        if name and src:
            out[name.group(1)] = (int(src.group(1)), int(src.group(2)))
    return out


def path_of(poly: db.Polygon, flip) -> str:
    """SVG path data of a polygon with its holes (even-odd fill)."""
    parts = []
    contours = [list(poly.each_point_hull())] + [list(poly.each_point_hole(h)) for h in range(poly.holes())]
    for pts in contours:
        xy = [(p.x, flip(p.y)) for p in pts]
        parts.append("M" + " ".join(f"{x} {y}" for x, y in xy) + "Z")
    return "".join(parts)


def svg(gds: Path, cell: str) -> str:
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise SystemExit(f"{gds}: no cell {cell}")
    layers = kit_layers()
    for name, _, _ in LAYERS:
        if f"{name}.drawing" not in layers:
            raise SystemExit(f"nokit: the kit's sg13g2.lyp names no {name}.drawing")

    def region(key):
        return db.Region(top.begin_shapes_rec(ly.layer(*layers[key]))).merged()

    bnd = region(BOUNDARY).bbox()
    if bnd.empty():
        raise SystemExit(f"{gds}: no {BOUNDARY} shape in {cell}")
    # The view: the boundary and whatever is drawn outside it (wells, rails), plus a margin.
    view = db.Box(bnd)
    shapes = {}
    for name, _, _ in LAYERS:
        shapes[name] = region(f"{name}.drawing")
        if not shapes[name].is_empty():
            view = view + shapes[name].bbox()
    margin = round(0.1 * ly.dbu ** -1)
    view = view.enlarged(margin, margin)

    def flip(y):
        return view.top - y + view.bottom

    px = PX_PER_UM * ly.dbu          # px per database unit
    w, h = view.width(), view.height()
    legend_dbu = round(LEGEND_W / px)
    font = round(0.22 / ly.dbu)
    out = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{round((w + legend_dbu) * px)}" height="{round(h * px)}" '
           f'viewBox="{view.left} {view.bottom} {w + legend_dbu} {h}" font-family="sans-serif">',
           f"<title>{cell}: layout of the signed-off GDS, drawn layers merged</title>",
           f'<rect x="{view.left}" y="{view.bottom}" width="{w + legend_dbu}" height="{h}" fill="#ffffff"/>']
    for name, colour, opacity in LAYERS:
        polys = sorted((path_of(p, flip) for p in shapes[name].each()))
        if polys:
            out.append(f'<g id="{name}" fill="{colour}" fill-opacity="{opacity}" fill-rule="evenodd" '
                       f'stroke="{colour}" stroke-width="{round(0.015 / ly.dbu)}">')
            out += [f'<path d="{d}"/>' for d in polys]
            out.append("</g>")
    out.append(f'<rect x="{bnd.left}" y="{flip(bnd.top)}" width="{bnd.width()}" height="{bnd.height()}" fill="none" '
               f'stroke="#000000" stroke-width="{round(0.02 / ly.dbu)}" stroke-dasharray="{round(0.1 / ly.dbu)}"/>')
    # Pin names where the layout carries them (Metal1 text).
    texts = []
    it = top.begin_shapes_rec(ly.layer(*layers[PIN_TEXT]))
    while not it.at_end():
        if it.shape().is_text():
            t = it.shape().text.transformed(it.trans())
            texts.append((t.string, t.x, t.y))
        it.next()
    for s, x, y in sorted(texts):
        out.append(f'<text x="{x}" y="{flip(y)}" font-size="{font}" text-anchor="middle" '
                   f'dominant-baseline="middle" font-weight="bold" fill="#000000">{s}</text>')
    texts2 = []
    it = top.begin_shapes_rec(ly.layer(*layers[PIN_TEXT_M2])) if PIN_TEXT_M2 in layers else None
    while it is not None and not it.at_end():
        if it.shape().is_text():
            t = it.shape().text.transformed(it.trans())
            if (t.string, t.x, t.y) not in texts:
                texts2.append((t.string, t.x, t.y))
        it.next()
    if texts2:
        out.append('<g class="Metal2-pins">')
        for s, x, y in sorted(texts2):
            out.append(f'<text x="{x}" y="{flip(y)}" font-size="{font}" text-anchor="middle" '
                       f'dominant-baseline="middle" font-weight="bold" font-style="italic" fill="#000000">{s}</text>')
        out.append("</g>")
    # Legend, right of the cell: the layers this cell draws, top layer first.
    lx, ly_ = view.right + round(0.2 / ly.dbu), view.bottom + round(0.3 / ly.dbu)
    step, sw = round(0.4 / ly.dbu), round(0.25 / ly.dbu)
    present = [(n, c, o) for n, c, o in reversed(LAYERS) if not shapes[n].is_empty()]
    for k, (name, colour, opacity) in enumerate(present):
        y = ly_ + k * step
        out.append(f'<rect x="{lx}" y="{y}" width="{sw}" height="{sw}" fill="{colour}" fill-opacity="{opacity}" '
                   f'stroke="{colour}" stroke-width="{round(0.015 / ly.dbu)}"/>')
        out.append(f'<text x="{lx + sw + round(0.1 / ly.dbu)}" y="{y + sw // 2}" font-size="{font}" '
                   f'dominant-baseline="middle">{name}</text>')
    y = ly_ + len(present) * step
    out.append(f'<line x1="{lx}" y1="{y + sw // 2}" x2="{lx + sw}" y2="{y + sw // 2}" stroke="#000000" '
               f'stroke-width="{round(0.02 / ly.dbu)}" stroke-dasharray="{round(0.06 / ly.dbu)}"/>')
    out.append(f'<text x="{lx + sw + round(0.1 / ly.dbu)}" y="{y + sw // 2}" font-size="{font}" '
               f'dominant-baseline="middle">boundary</text>')
    out.append("</svg>")
    return "\n".join(out) + "\n"


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--gds", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    Path(a.out).write_text(svg(Path(a.gds), a.cell))


if __name__ == "__main__":
    main()
