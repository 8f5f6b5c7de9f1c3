"""One datasheet page per cell: C.datasheet.md with its SVG pictures beside it, written by make
under build/fresh/cells/C/ (the repository keeps it at cells/C/; `make views` copies it there).

    python3 flow/datasheet.py --cell C --out build/fresh/cells/C [--lib L.lib ...] [--report R.md]
                              [--gds G.gds] [--spec S] [--lef C.lef]

Reads the fresh Liberty files (every build/fresh/lib/thrumline_*.lib, one per corner; or the
--lib files), the cell's fresh report (build/fresh/reports/C.md, cells with devices) and its
signed-off layout (build/C/C.gds, drawn by flow/layout_svg.py under $PYTHON_EXE). Writes:
  C.datasheet.md           the page
  C.layout.svg             the layout picture
  C.delay.A-Y.svg          cell_rise / cell_fall against load, one file per timing arc
  C.transition.A-Y.svg     rise_transition / fall_transition against load
  C.energy.A-Y.svg         internal_power rise_power, fall_power and their sum against load
A DCO delay stage (bench kind dco) has a page of its own (dco_page): its arc at each trim code
(the Liberty's per-code groups, by `when`), the plots of three codes, the report's bench tables
(each row it can name) and the report's own picture C.freq.svg beside the page when it exists.
A tri-state PFD (bench kind pfd) has a page of its own (pfd_page): its set and reset
rising_edge arcs at the middle table point, min_pulse_width, energy, its size from its LEF
view, the report's figures beside the kit-cell PFD; its pictures are
  C.delay.REF-UP.svg       cell_rise / rise_transition of each set arc against load
  C.transfer.svg           UP-DN against phase, from the report's transfer tables

Every number on the page stands in a table with a `source` column: a route into the
Liberty file of the column's corner (`cell(C)/pin(A)/capacitance * 1000`), the row of
the report with the same key cells, or a LEF statement (`MACRO(C)/SIZE[0]`). Every plotted
point and legend value carries its route (or report table, row and column) in a <title>.
The values are printed exactly as the source holds them (scaled by a power of ten for
ps/fF/fJ), never rounded, so tests/test_datasheet.py can look each one up and
compare for equality. No timestamps, no machine paths: the same sources give the same bytes."""
import argparse
import json
import math
import re
import subprocess
import sys
from decimal import Decimal
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import kit  # noqa: E402
from cellflow import load_spec  # noqa: E402
import liberty_read  # noqa: E402

# Corner keys in page order (file lib/thrumline_KEY_*.lib); others follow, sorted.
CORNER_ORDER = ("tt", "ff", "ss", "fs", "sf")
# Liberty units this page converts from (checked against each file), and the page units.
LIB_UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "leakage_power_unit": "1pW"}
PS, FF, FJ = 1000, 1000, 1000       # ns -> ps, pF -> fF, pJ (pF V^2) -> fJ
# Library-level attributes shown per corner: (attribute, unit, scale).
LIB_ROWS = (("nom_voltage", "V", 1), ("nom_temperature", "C", 1), ("nom_process", "", 1),
            ("default_max_transition", "ps", PS),
            ("input_threshold_pct_rise", "%", 1), ("input_threshold_pct_fall", "%", 1),
            ("output_threshold_pct_rise", "%", 1), ("output_threshold_pct_fall", "%", 1),
            ("slew_lower_threshold_pct_rise", "%", 1), ("slew_upper_threshold_pct_rise", "%", 1),
            ("slew_lower_threshold_pct_fall", "%", 1), ("slew_upper_threshold_pct_fall", "%", 1),
            ("slew_derate_from_library", "", 1))
# Per-pin attributes shown per corner: (attribute, unit, scale); capacitance is in the pin table.
PIN_ROWS = (("rise_capacitance", "fF", FF), ("fall_capacitance", "fF", FF), ("max_transition", "ps", PS),
            ("min_capacitance", "fF", FF), ("max_capacitance", "fF", FF))
# Plots: file tag, Liberty group holding the tables, the two tables (rise, fall), y label, scale, log y.
PLOTS = (("delay", "timing", ("cell_rise", "cell_fall"), "delay (ps)", PS, True),
         ("transition", "timing", ("rise_transition", "fall_transition"), "output transition (ps)", PS, True),
         ("energy", "internal_power", ("rise_power", "fall_power"), "internal energy (fJ)",
          FJ, False))
# The output edge each table is named by.
EDGE = {"cell_rise": "rises", "cell_fall": "falls", "rise_transition": "rises", "fall_transition": "falls",
        "rise_power": "rises", "fall_power": "falls"}
SLEW_COLOURS = ("#1f77b4", "#d62728", "#2ca02c")
CORNER_DASH = ("", "6 3", "2 2", "8 2 2 2", "1 3")


def rel(path: Path) -> str:
    """A path as the page names it: relative to the repo when inside it, and a file make
    wrote under build/fresh/ by the repository path it is kept at (the page is kept there too)."""
    path = Path(path).resolve()
    for base in (kit.FRESH.resolve(), ROOT):
        try:
            return str(path.relative_to(base))
        except ValueError:
            pass
    return str(path)


# ---------------------------------------------------------------- sources

def corner_libs(paths) -> list:
    """[(key, page path, library Group)] in page order; key from thrumline_KEY_*.lib."""
    out = []
    for p in paths:
        m = re.fullmatch(r"thrumline_([a-z]+)_.*\.lib", Path(p).name)
        if not m:
            raise SystemExit(f"{p}: not named thrumline_CORNER_*.lib")
        lib = liberty_read.read(Path(p))
        for attr, want in LIB_UNITS.items():
            if lib.attr(attr) != want:
                raise SystemExit(f"{p}: {attr} is {lib.attr(attr)!r}, the page converts from {want!r}")
        if lib.complex.get("capacitive_load_unit") != [["1", "pf"]]:
            raise SystemExit(f"{p}: capacitive_load_unit is not (1,pf)")
        out.append((m.group(1), rel(p), lib))
    order = {k: i for i, k in enumerate(CORNER_ORDER)}
    out.sort(key=lambda c: (order.get(c[0], len(order)), c[0]))
    if len({c[0] for c in out}) != len(out):
        raise SystemExit("two Liberty files for one corner")
    return out


STEP = re.compile(r"(\w+)(?:\(([^()]*)\)|\[([^\[\]]*)\])?$")


def walk(lib, steps: list, route: str):
    """The group that group steps kind(name), kind[attr=value] and kind (the one group of that
    kind) lead to."""
    g = lib
    for step in steps:
        m = STEP.match(step)
        if not m or (m.group(3) is not None and "=" not in m.group(3)):
            raise SystemExit(f"route {route!r}: {step!r} is not a group step")
        name, arg, sel = m.groups()
        if arg is not None:
            g = g.group(name, arg)
        elif sel is not None:
            a, v = sel.split("=", 1)
            g = g.find(name, **{a: v})
        else:
            g = g.group(name)
    return g


def lookup(lib, route: str) -> str:
    """The text a route names in a library: group steps, then a simple attribute, vector[k]
    (index_1, index_2, the values of a 1-D table) or values[i,j]. A trailing ` * N` (the page's
    scale) is ignored here."""
    *steps, last = route.split(" * ")[0].split("/")
    g = walk(lib, steps, route)
    m = STEP.match(last)
    if not m or m.group(2) is not None or (m.group(3) and "=" in m.group(3)):
        raise SystemExit(f"route {route!r} names a group, not a value")
    name, _, sel = m.groups()
    if sel is None:
        return g.attr(name)
    idx = [int(i) for i in sel.split(",")]
    if name == "values" and len(idx) == 1:
        return g.vector("values")[idx[0]]
    if name == "values":
        return g.table()[2][idx[0]][idx[1]]
    return g.vector(name)[idx[0]]


def vector(lib, route: str) -> list:
    """A whole complex attribute (index_1, index_2) as texts."""
    *steps, last = route.split("/")
    return walk(lib, steps, route).vector(last)


def scaled(text: str, scale: int) -> str:
    """The source text times scale, exactly (decimal arithmetic), without exponent."""
    return num(Decimal(text) * scale)


def with_scale(route: str, scale: int) -> str:
    return route if scale == 1 else f"{route} * {scale}"


def cell_group(lib, cell):
    return lib.group("cell", cell)


# ---------------------------------------------------------------- markdown

def md_cell(s: str) -> str:
    return s.replace("|", "\\|")


def code(s: str) -> str:
    return f"`{s}`"


def table(header, rows) -> list:
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(md_cell(c) for c in r) + " |" for r in rows]
    return out + [""]


def corner_row(corners, cell, label, route, unit, scale, lookup_from="cell"):
    """A row of a per-corner table: label, the value at each corner, unit, source route.
    route is relative to the cell group (lookup_from "cell") or to the library."""
    full = f"cell({cell})/{route}" if lookup_from == "cell" else route
    vals = [scaled(lookup(lib, full), scale) for _, _, lib in corners]
    return [label, *vals, unit, code(with_scale(full, scale))]


def has(lib, route) -> bool:
    try:
        lookup(lib, route)
        return True
    except (liberty_read.LibertyError, SystemExit, IndexError):
        return False


# ---------------------------------------------------------------- reports

def md_sections(text: str) -> list:
    """Markdown tables of a text with the heading above each: [(heading, header cells, [row cells])],
    heading "" before the first."""
    out, heading, cur = [], "", None
    for line in text.splitlines():
        if line.startswith("#"):
            heading = line.lstrip("#").strip()
        if line.startswith("|"):
            cells = [c.strip() for c in line.strip()[1:-1].split("|")]
            if cur is None:
                cur = (heading, cells, [])
                out.append(cur)
            elif not all(re.fullmatch(r":?-+:?", c) for c in cells):
                cur[2].append(cells)
        else:
            cur = None
    return out


def md_tables(text: str) -> list:
    """Markdown tables of a text: [(header cells, [row cells])]."""
    return [(header, rows) for _, header, rows in md_sections(text)]


def keyed_rows(header, rows) -> list:
    """Each row with its key: the fewest leading cells that tell the rows of the table apart."""
    for n in range(1, len(header) + 1):
        keys = [tuple(r[:n]) for r in rows]
        if len(set(keys)) == len(keys):
            return [(k, r) for k, r in zip(keys, rows)]
    raise SystemExit(f"report table {header}: rows are not unique")


# ---------------------------------------------------------------- plots

def nice_125(v: float, up: bool) -> Decimal:
    """The next 1-2-5 step value at or above (up) / below v > 0."""
    e = math.floor(math.log10(v))
    steps = [Decimal(m) * Decimal(10) ** k for k in (e - 1, e, e + 1) for m in (1, 2, 5)]
    return min(s for s in steps if s >= Decimal(repr(v))) if up else max(s for s in steps if s <= Decimal(repr(v)))


def log_ticks(lo: Decimal, hi: Decimal) -> list:
    e0, e1 = math.floor(math.log10(lo)), math.ceil(math.log10(hi))
    return [t for k in range(e0, e1 + 1) for t in (Decimal(m) * Decimal(10) ** k for m in (1, 2, 5)) if lo <= t <= hi]


def lin_ticks(lo: float, hi: float) -> tuple:
    """(axis low, axis high, ticks) for a linear axis over lo..hi: the finest 1-2-5 step that
    needs at most 8 intervals."""
    span = hi - lo if hi > lo else abs(hi) or 1.0
    for e in range(math.floor(math.log10(span)) - 1, math.floor(math.log10(span)) + 2):
        for m in (1, 2, 5):
            step = Decimal(m) * Decimal(10) ** e
            a = (Decimal(repr(lo)) / step).to_integral_value(rounding="ROUND_FLOOR") * step
            b = (Decimal(repr(hi)) / step).to_integral_value(rounding="ROUND_CEILING") * step
            n = int((b - a) / step)
            if n <= 8:
                return a, b, [a + step * i for i in range(n + 1)]
    raise ValueError("no tick step")


def num(d: Decimal) -> str:
    s = format(d.normalize(), "f")
    return "0" if s in ("-0", "0") else s


def f1(v: float) -> str:
    """A drawing coordinate: one decimal, fixed."""
    s = f"{v:.1f}"
    return "0.0" if s == "-0.0" else s


def esc(s: str) -> str:
    return s.replace("&", "&amp;").replace("<", "&lt;").replace(">", "&gt;")


def labelled(ticks, pos, room) -> list:
    """The ticks that get a label: the powers of ten first, then any other tick whose label
    clears every label so far."""
    keep = [t for t in ticks if t > 0 and t.normalize().as_tuple().digits == (1,)]
    for t in ticks:
        if t not in keep and all(abs(pos(t) - pos(u)) >= max(room(t), room(u)) for u in keep):
            keep.append(t)
    return sorted(keep)


def plot_svg(title, x_label, y_label, log_y, panels, legend, log_x=True, guides=()) -> str:
    """Side-by-side panels sharing axes. panels: [(panel title, [series])], a series
    (colour, dash, filled, [(x, y, tooltip)]); legend: [(colour, dash, filled, text, tooltip)],
    filled None for a line without points. x log (or linear) scale; y log or linear. guides:
    [(colour, dash, slope)], slope > 0: the line y = slope x in every panel (linear axes),
    drawn without points. Tick labels are scale marks (class tick); every data point and
    legend value carries its source in a <title>."""
    W, H, L, R, T, B, GAP = (300 if len(panels) < 3 else 250), 240, 62, 14, 34, 44, 40
    xs = [p[0] for _, ss in panels for s in ss for p in s[3]]
    ys = [p[1] for _, ss in panels for s in ss for p in s[3]]
    if log_x:
        x0, x1 = nice_125(min(xs), False), nice_125(max(xs), True)
        xt = log_ticks(x0, x1)
    else:
        x0, x1, xt = lin_ticks(min(xs), max(xs))
    if log_y:
        y0, y1 = nice_125(min(ys), False), nice_125(max(ys), True)
        yt = log_ticks(y0, y1)
    else:
        y0, y1, yt = lin_ticks(min(0.0, min(ys)), max(ys))

    def X(v, k):
        if not log_x:
            return L + k * (W + GAP) + W * (v - float(x0)) / (float(x1) - float(x0))
        return L + k * (W + GAP) + W * (math.log10(v) - math.log10(x0)) / (math.log10(x1) - math.log10(x0))

    def Y(v):
        if log_y:
            f = (math.log10(v) - math.log10(y0)) / (math.log10(y1) - math.log10(y0))
        else:
            f = (v - float(y0)) / (float(y1) - float(y0))
        return T + H * (1 - f)

    legend_h = 18 * len(legend) + 10
    width, height = L + len(panels) * W + (len(panels) - 1) * GAP + R, T + H + B + legend_h
    out = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" '
           f'viewBox="0 0 {width} {height}" font-family="sans-serif" font-size="11">',
           f"<title>{esc(title)}</title>",
           f'<rect x="0" y="0" width="{width}" height="{height}" fill="#ffffff"/>']
    for k, (ptitle, series) in enumerate(panels):
        left = L + k * (W + GAP)
        out.append(f'<text x="{f1(left + W / 2)}" y="{T - 12}" text-anchor="middle" font-weight="bold">'
                   f'{esc(ptitle)}</text>')
        # Grid lines at every tick; labels at the decades first (log axes), then at the
        # other ticks that clear every label so far (text width).
        for t in xt:
            x = f1(X(float(t), k))
            out.append(f'<line x1="{x}" y1="{T}" x2="{x}" y2="{T + H}" stroke="#dddddd"/>')
        for t in labelled(xt, lambda t: X(float(t), k), lambda t: 7 * (len(num(t)) + 1)):
            out.append(f'<text class="tick" x="{f1(X(float(t), k))}" y="{T + H + 14}" text-anchor="middle">{num(t)}</text>')
        for t in yt:
            y = f1(Y(float(t)))
            out.append(f'<line x1="{left}" y1="{y}" x2="{left + W}" y2="{y}" stroke="#dddddd"/>')
        if k == 0:
            for t in labelled(yt, lambda t: Y(float(t)), lambda t: 13):
                out.append(f'<text class="tick" x="{left - 5}" y="{f1(Y(float(t)))}" text-anchor="end" '
                           f'dominant-baseline="middle">{num(t)}</text>')
        for colour, dash, slope in guides:
            # y = slope x from edge to edge of the panel, clipped to the y range
            lo, hi = max(float(x0), float(y0) / slope), min(float(x1), float(y1) / slope)
            out.append(f'<line x1="{f1(X(lo, k))}" y1="{f1(Y(lo * slope))}" x2="{f1(X(hi, k))}" '
                       f'y2="{f1(Y(hi * slope))}" stroke="{colour}" stroke-width="1"'
                       + (f' stroke-dasharray="{dash}"' if dash else "") + "/>")
        out.append(f'<rect x="{left}" y="{T}" width="{W}" height="{H}" fill="none" stroke="#000000"/>')
        out.append(f'<text x="{f1(left + W / 2)}" y="{T + H + 32}" text-anchor="middle">{esc(x_label)}</text>')
        for colour, dash, filled, pts in series:
            d = " ".join(f"{f1(X(x, k))},{f1(Y(y))}" for x, y, _ in pts)
            out.append(f'<polyline points="{d}" fill="none" stroke="{colour}" stroke-width="1.5"'
                       + (f' stroke-dasharray="{dash}"' if dash else "") + "/>")
            for x, y, tip in pts:
                out.append(f'<circle cx="{f1(X(x, k))}" cy="{f1(Y(y))}" r="2.5" stroke="{colour}" '
                           f'fill="{colour if filled else "#ffffff"}"><title>{esc(tip)}</title></circle>')
    out.append(f'<text transform="translate(14,{f1(T + H / 2)}) rotate(-90)" text-anchor="middle">{esc(y_label)}</text>')
    for i, (colour, dash, filled, text, tip) in enumerate(legend):
        y = T + H + B + 8 + 18 * i
        out.append(f"<g><title>{esc(tip)}</title>" if tip else "<g>")
        out.append(f'<line x1="{L}" y1="{y}" x2="{L + 30}" y2="{y}" stroke="{colour}" stroke-width="1.5"'
                   + (f' stroke-dasharray="{dash}"' if dash else "") + "/>")
        if filled is not None:
            out.append(f'<circle cx="{L + 15}" cy="{y}" r="2.5" stroke="{colour}" fill="{colour if filled else "#ffffff"}"/>')
        out.append(f'<text x="{L + 38}" y="{y}" dominant-baseline="middle">{esc(text)}</text></g>')
    out.append("</svg>")
    return "\n".join(out) + "\n"


def arc_plots(cell, corners, pin, related, arc, plots=PLOTS) -> dict:
    """{file name: svg} of the plots (PLOTS: three) of one timing arc (output pin, related
    pin): a panel per table (rise, fall), and for energy a third panel with their sum, the
    internal energy of one cycle. A point is (load, [scaled routes], value)."""
    out = {}
    base = f"cell({cell})/pin({pin})"
    for tag, group, tables, y_label, scale, log_y in plots:
        sel = f"{base}/{group}[related_pin={related}]"
        n1 = len(vector(corners[0][2], f"{sel}/{tables[0]}/index_1"))
        slews = sorted({0, n1 // 2, n1 - 1})
        legend = [("#000000", CORNER_DASH[k % len(CORNER_DASH)], k == 0, f"corner {key}", "")
                  for k, (key, _, _) in enumerate(corners)]
        for si, i in enumerate(slews):
            route = f"{sel}/{tables[0]}/index_1[{i}]"
            val = scaled(lookup(corners[0][2], route), PS)
            for t in tables:
                for key, _, lib in corners:
                    if scaled(lookup(lib, f"{sel}/{t}/index_1[{i}]"), PS) != val:
                        raise SystemExit(f"{sel}: index_1 differs between tables or corners; one legend cannot name the slew")
            legend.append((SLEW_COLOURS[si], "", True, f"input slew {val} ps",
                           f"{corners[0][0]}: {with_scale(route, PS)} = {val}"))
        # curves[t][(corner index, slew index)] = [(load fF, [route * scale], value)]
        curves = {}
        for t in tables:
            curves[t] = {}
            for k, (key, _, lib) in enumerate(corners):
                n2 = len(vector(lib, f"{sel}/{t}/index_2"))
                for si, i in enumerate(slews):
                    curves[t][k, si] = [(Decimal(lookup(lib, f"{sel}/{t}/index_2[{j}]")) * FF,
                                         [with_scale(f"{sel}/{t}/values[{i},{j}]", scale)],
                                         Decimal(lookup(lib, f"{sel}/{t}/values[{i},{j}]")) * scale)
                                        for j in range(n2)]
        panels = [(f"{t} ({pin} {EDGE[t]})", curves[t]) for t in tables]
        if tag == "energy":
            summed = {}
            for kk, rise in curves[tables[0]].items():
                fall = curves[tables[1]][kk]
                if [p[0] for p in rise] != [p[0] for p in fall]:
                    raise SystemExit(f"{sel}: {tables[0]} and {tables[1]} have different loads")
                summed[kk] = [(x, r + f, a + b) for (x, r, a), (_, f, b) in zip(rise, fall)]
            panels.append((f"{tables[0]} + {tables[1]} (one cycle)", summed))
        drawn = []
        for ptitle, cv in panels:
            series = []
            for (k, si), pts in sorted(cv.items()):
                key = corners[k][0]
                series.append((SLEW_COLOURS[si], CORNER_DASH[k % len(CORNER_DASH)], k == 0,
                               [(float(x), float(v), f"{key}: {' + '.join(r)} = {num(v)}") for x, r, v in pts]))
            drawn.append((ptitle, series))
        title = f"{cell}: {tag} of arc {related} to {pin} against load"
        out[f"{cell}.{tag}.{arc}.svg"] = plot_svg(title, "load (fF)", y_label, log_y, drawn, legend)
    return out


# ---------------------------------------------------------------- page

def timing_arcs(cell, cells) -> list:
    """[(output pin, related pin)] of the timing groups that carry delay tables, the same in
    every corner; constraint groups (setup, hold) are not drawn on this page."""
    found = []
    for cg in cells:
        arcs = []
        for p in cg.children("pin"):
            rel_pins = [t.attr("related_pin") for t in p.children("timing") if t.children("cell_rise")]
            if len(set(rel_pins)) != len(rel_pins):
                raise SystemExit(f"{cell}: pin {p.name} has several delay groups for one related pin")
            arcs += [(p.name, r) for r in rel_pins]
        found.append(arcs)
    if any(a != found[0] for a in found):
        raise SystemExit(f"{cell}: the corners' Liberty files have different timing arcs: {found}")
    return found[0]


def corners_section(cell, corners) -> list:
    """The corner table and the library attributes at each corner."""
    keys = [k for k, _, _ in corners]
    out = ["## Corners characterized", ""]
    out += table(["corner", "Liberty file", "library", "operating conditions"],
                 [[k, code(p), code(lib.name),
                   ", ".join(code(g.name) for g in lib.children("operating_conditions")) or "-"]
                  for k, p, lib in corners])
    rows = [corner_row(corners, cell, a, a, u, s, "lib") for a, u, s in LIB_ROWS if all(has(l, a) for _, _, l in corners)]
    out += table(["quantity", *keys, "unit", "source"], rows)
    return out


def pins_section(cell, spec, corners) -> list:
    """Function (Liberty function attributes) and pins, with each input's capacitance."""
    keys = [k for k, _, _ in corners]
    cells = [cell_group(lib, cell) for _, _, lib in corners]
    c0 = cells[0]
    out = ["## Function and pins", ""]
    funcs = []
    for p in c0.children("pin"):
        if "function" in p.attrs:
            fs = {cg.group("pin", p.name).attr("function") for cg in cells}
            if len(fs) != 1:
                raise SystemExit(f"{cell}: pin {p.name} function differs between corners: {fs}")
            funcs.append(f"{code(p.name + ' = ' + p.attr('function'))} (Liberty {code('function')} of pin {p.name})")
    if funcs:
        out += ["Function: " + "; ".join(funcs) + f"; the spec says {code(spec['function'])}.", ""]
    has_inputs = any(p.attrs.get("direction") == "input" for p in c0.children("pin"))
    out += ["Pins, with the input capacitance (Liberty " + code("capacitance") + ") at each corner:"
            if has_inputs else "Pins (no inputs):" if c0.children("pin") else "Pins (power and ground only):", ""]
    rows = []
    pg = {g.name: g for g in c0.children("pg_pin")}
    for p in spec["pins"]:
        name, use = p["name"], p["use"]
        if name in pg:
            use = f"{use} ({code('pg_pin')}, {code(pg[name].attr('pg_type'))})"
            rows.append([name, p["direction"], use, *["-"] * len(keys), "-", "-"])
            continue
        lp = c0.group("pin", name)
        if lp.attr("direction") != p["direction"]:
            raise SystemExit(f"{cell}: pin {name} is {lp.attr('direction')} in Liberty, {p['direction']} in the spec")
        if lp.attrs.get("clock") == "true":
            use = f"{use}, {code('clock : true')}"
        route = f"pin({name})/capacitance"
        if has(corners[0][2], f"cell({cell})/{route}"):
            r = corner_row(corners, cell, name, route, "fF", FF)
            rows.append([name, p["direction"], use, *r[1:]])
        else:
            rows.append([name, p["direction"], use, *["-"] * len(keys), "-", "-"])
    out += table(["pin", "direction", "use", *keys, "unit", "source"], rows)
    return out


def area_section(cell, spec, corners) -> list:
    """Area and the pins' limits, per corner."""
    keys = [k for k, _, _ in corners]
    c0 = cell_group(corners[0][2], cell)
    out = ["## Area and pin limits", ""]
    rows = [corner_row(corners, cell, "area", "area", "um²", 1)]
    for p in spec["pins"]:
        for a, u, s in PIN_ROWS:
            route = f"pin({p['name']})/{a}"
            if all(has(lib, f"cell({cell})/{route}") for _, _, lib in corners):
                rows.append(corner_row(corners, cell, f"{p['name']} {a}", route, u, s))
    out += table(["quantity", *keys, "unit", "source"], rows)
    if has(corners[0][2], f"cell({cell})/cell_footprint"):
        out += [f"Footprint {code(c0.attr('cell_footprint'))}.", ""]
    return out


def layout_section(cell, m2_pins) -> list:
    """The layout picture and how it is drawn."""
    out = ["## Layout", "", f"![layout of {cell}]({cell}.layout.svg)", "",
            f"Drawn by {code('flow/layout_svg.py')} from the signed-off layout {code(f'build/{cell}/{cell}.gds')}: "
            "each drawn layer of the device and first-metal stack that the cell has (legend) merged into polygons, "
            "one colour a layer; the pin names from the Metal1 text"
            + ("; in italics, from the Metal2 text (pins on Metal2 tracks)" if m2_pins else "")
            + "; the dashed box is the placement boundary (prBoundary).", ""]
    return out


def leakage_section(cell, corners, tap, intro=None) -> list:
    """Leakage per state and cell_leakage_power, per corner; intro: the line above the table
    of states, if not the one of a combinational cell."""
    keys = [k for k, _, _ in corners]
    c0 = cell_group(corners[0][2], cell)
    out = []
    leak = c0.children("leakage_power")
    if leak:
        out += ["## Leakage", "", intro or ("Static power from VDD at each input state (Liberty " + code("leakage_power")
                                            + "), and " + code("cell_leakage_power") + ":"), ""]
    elif "cell_leakage_power" in c0.attrs:
        out += ["## Leakage", "", "Static power from VDD (Liberty " + code("cell_leakage_power") +
                "; the cell has no inputs, so this one state is all):", ""]
    if leak or "cell_leakage_power" in c0.attrs:
        rows = [corner_row(corners, cell, f"when {code(g.attr('when'))}",
                           f"leakage_power[when={g.attr('when')}]/value", "pW", 1) for g in leak]
        if "cell_leakage_power" in c0.attrs:
            rows.append(corner_row(corners, cell, "cell_leakage_power", "cell_leakage_power", "pW", 1))
        out += table(["state", *keys, "unit", "source"], rows)
    elif tap:
        out += ["## Leakage", "", "None characterized: the cell has no devices.", ""]
    return out


def page(cell, spec, corners, report, m2_pins=False, lef=None, bench_svg=None) -> str:
    if is_pfd(spec):
        return pfd_page(cell, spec, corners, report, m2_pins, lef or kit.fresh("cells", cell, f"{cell}.lef"))
    if is_dco(spec):
        return dco_page(cell, spec, corners, report, m2_pins, bench_svg)
    keys = [k for k, _, _ in corners]
    cells = [cell_group(lib, cell) for _, _, lib in corners]
    c0 = cells[0]
    ref = spec.get("reference", {}).get("cell")
    tap = c0.attr("is_well_tap", "false") == "true"
    filler = c0.attr("is_filler_cell", "false") == "true"
    decap = c0.attr("is_decap_cell", "false") == "true"
    dont_use = f" and {code('dont_use : true')}" if c0.attr("dont_use", "false") == "true" else ""
    arcs = timing_arcs(cell, cells)
    out = [f"# {cell}", ""]
    if tap:
        out += [f"Well tap of the Thrumline library (IHP SG13G2), LEF class {code(spec['class'])}"
                + (", no devices" if "devices" not in spec else "") + ", no signal pins. Liberty marks it "
                + code("is_well_tap : true") + dont_use + ".", ""]
    elif filler:
        out += [f"Filler of the Thrumline library (IHP SG13G2), LEF class {code(spec['class'])}, no devices, no signal "
                "pins: the template's rails, ties, NWell and pSD with GatPoly for density, which a placer's filler "
                f"placement puts in the gaps of a row. Liberty marks it {code('is_filler_cell : true')}{dont_use}.", ""]
    elif decap:
        ref = " and ".join(spec["reference"]["cells"])
        out += [f"MOS decoupling capacitor of the Thrumline library (IHP SG13G2), LEF class {code(spec['class'])}, no "
                "signal pins: an NMOS with its gate on VDD and a PMOS with its gate on VSS, their gate capacitance "
                f"between the rails; its nearest kit cells are "
                f"{' and '.join(code(c) for c in spec['reference']['cells'])}. Liberty marks it "
                f"{code('is_decap_cell : true')}{dont_use}.", ""]
    else:
        out += [f"Function {code(spec['function'])}, a cell of the Thrumline library (IHP SG13G2)"
                + (f"; its nearest kit cell is {code(ref)}." if ref else "."), ""]
    out += [f"Written by {code('flow/datasheet.py')} from the committed Liberty files"
            + (f" and {code(rel(report))}" if report else "") + ". Every number on this page stands in a table "
            "whose last column names its source: a route into the Liberty file of the column's corner "
            f"(group by group, e.g. {code('cell(NAME)/pin(A)/capacitance * 1000')}; the factor turns ns to ps, "
            "pF to fF, pJ to fJ, exactly)" + (", or the report row with the same key cells" if report else "")
            + ". Values are printed as the source holds them, not rounded; "
            f"{code('tests/test_datasheet.py')} looks each one up."
            + (" In the plots, every point and legend value names its route in its tooltip; axis tick labels "
               "are scale marks." if arcs else ""), ""]

    out += corners_section(cell, corners)
    out += pins_section(cell, spec, corners)
    out += area_section(cell, spec, corners)
    out += layout_section(cell, m2_pins)

    # A constant output (a tie): its level, and why there is no timing.
    consts = [p for p in c0.children("pin") if p.attrs.get("function") in ("0", "1")]
    if consts and not arcs:
        out += ["## Output level", ""]
        for p in consts:
            high = p.attr("function") == "1"
            out += [f"Pin {p.name} holds logic {code(p.attr('function'))} (Liberty {code('function')}), "
                    + ("the supply VDD (" + code("nom_voltage") + " under Corners characterized)" if high
                       else "the ground VSS") + ". The cell has no "
                    "inputs, hence no timing arcs, no delay or energy tables and no "
                    f"{code('max_capacitance')}: its output never switches.", ""]

    # Timing and energy
    if arcs:
        out += ["## Delay and transition against load", ""]
        for pin, related in arcs:
            arc = f"{related}-{pin}"
            base = f"pin({pin})/timing[related_pin={related}]"
            senses = {cg.group("pin", pin).find("timing", related_pin=related).attr("timing_sense") for cg in cells}
            types = {cg.group("pin", pin).find("timing", related_pin=related).attr("timing_type", "combinational")
                     for cg in cells}
            out += [f"Arc {related} to {pin}: {code('timing_sense')} {', '.join(code(s) for s in sorted(senses))}, "
                    f"{code('timing_type')} {', '.join(code(t) for t in sorted(types))}. Input slews plotted "
                    f"(the smallest, middle and largest {code('index_1')} entry) and the load range "
                    f"({code('index_2')}):", ""]
            n1 = len(vector(corners[0][2], f"cell({cell})/{base}/cell_rise/index_1"))
            n2 = len(vector(corners[0][2], f"cell({cell})/{base}/cell_rise/index_2"))
            rows = [corner_row(corners, cell, f"input slew {lab}", f"{base}/cell_rise/index_1[{i}]", "ps", PS)
                    for lab, i in (("smallest", 0), ("middle", n1 // 2), ("largest", n1 - 1))]
            rows += [corner_row(corners, cell, f"load {lab}", f"{base}/cell_rise/index_2[{j}]", "fF", FF)
                     for lab, j in (("smallest", 0), ("largest", n2 - 1))]
            out += table(["quantity", *keys, "unit", "source"], rows)
            out += [f"![delay {arc}]({cell}.delay.{arc}.svg)", "",
                    f"![transition {arc}]({cell}.transition.{arc}.svg)", "",
                    f"Delay: {code('cell_rise')} / {code('cell_fall')}, from the input crossing to the output "
                    f"crossing at the library's {code('input_threshold_pct_*')} / {code('output_threshold_pct_*')}. "
                    f"Transition: {code('rise_transition')} / {code('fall_transition')} between the "
                    f"{code('slew_lower_threshold_pct_*')} and {code('slew_upper_threshold_pct_*')} (under Corners "
                    "characterized). Solid lines and filled points: the first corner; dashed lines and open points: "
                    "the other (legend).", ""]
        out += ["## Energy against load", ""]
        for pin, related in arcs:
            arc = f"{related}-{pin}"
            ip = f"cell({cell})/pin({pin})/internal_power[related_pin={related}]"
            negative = any(Decimal(v) < 0 for _, _, lib in corners for t in ("rise_power", "fall_power")
                           for row in walk(lib, ip.split("/"), ip).group(t).table()[2] for v in row)
            out += [f"![energy {arc}]({cell}.energy.{arc}.svg)", "",
                    f"Plotted: the raw {code('internal_power')} tables of pin {pin} related to {related}, "
                    f"{code('rise_power')} ({pin} rises) and {code('fall_power')} ({pin} falls), in fJ "
                    f"({code('pJ * 1000')}), and their sum, the internal energy of one full cycle. Neither counts the "
                    f"load's share: the supply energy of a full cycle is "
                    f"{code('rise_power + fall_power + C_load * VDD^2')} (VDD = {code('nom_voltage')}); the Liberty "
                    "file's header says how the split between the edges is measured."
                    + (" Values below zero are in the tables as characterized: by that split, the supply took "
                       "charge back over that transition." if negative else ""), ""]

    # Beside the kit cell
    if report:
        text = report.read_text()
        heading = text.splitlines()[0].lstrip("# ").strip()
        out += [f"## Beside {ref}, at the same bench", "",
                f"From {code(rel(report))} ({heading}): {'every cell' if decap else 'both cells'} post-layout, the same "
                "Magic extraction and the same ngspice bench; the bench conditions are in the report.", ""]
        for header, rows in md_tables(text):
            body = []
            for key, r in keyed_rows(header, rows):
                body.append(r + [f"{code(rel(report))} row {code(' · '.join(key))}"])
            out += table(header + ["source"], body)

    out += leakage_section(cell, corners, tap)
    return "\n".join(out).rstrip("\n") + "\n"


# ---------------------------------------------------------------- a phase-frequency detector

# Its plots against load: each set arc's delay and output transition (the reset arcs' tables
# are in the arcs table, at its table point).
PFD_PLOTS = (("delay", "timing", ("cell_rise", "rise_transition"), "delay, transition (ps)", PS, True),)
# The report's transfer tables, one per corner under a heading "## Transfer at CORNER": the
# phase column (x) and the UP-DN columns drawn (column, colour, dash, filled points, legend).
TRANSFER_HEADING = "Transfer at "
TRANSFER_X = "phase (ps)"
TRANSFER_SERIES = (("ours UP-DN (ps)", "#1f77b4", "", True, "ours"),
                   ("kit UP-DN (ps)", "#d62728", "6 3", False, "the kit-cell PFD"))


def is_pfd(spec: dict) -> bool:
    """A tri-state phase-frequency detector (bench kind pfd), as flow/liberty/char.py tells one."""
    return spec.get("bench", {}).get("kind") == "pfd"


def lef_statement(path: Path, macro: str, keyword: str) -> list:
    """The words of the one statement `keyword ... ;` of MACRO macro in a LEF file, outside
    the macro's PIN and OBS blocks (without the keyword and the `;`)."""
    text = Path(path).read_text()
    m = re.search(rf"^MACRO {re.escape(macro)}\n(.*?)^END {re.escape(macro)}$", text, re.S | re.M)
    if not m:
        raise SystemExit(f"{rel(path)}: no MACRO {macro}")
    body = re.sub(r"^\s*PIN (\S+)\n.*?^\s*END \1$", "", m.group(1), flags=re.S | re.M)
    body = re.sub(r"^\s*OBS\n.*?^\s*END$", "", body, flags=re.S | re.M)
    hits = [ln.split()[1:] for ln in body.splitlines() if ln.split()[:1] == [keyword]]
    if len(hits) != 1 or hits[0][-1:] != [";"]:
        raise SystemExit(f"{rel(path)}: MACRO {macro} has {len(hits)} {keyword} statements ending in ';', not one")
    return hits[0][:-1]


def lef_number(path: Path, route: str) -> str:
    """The number a LEF route names: MACRO(name)/KEYWORD[k], the k-th number of that statement."""
    m = re.fullmatch(r"MACRO\((\w+)\)/(\w+)\[(\d+)\]", route)
    if not m:
        raise SystemExit(f"LEF route {route!r} is not MACRO(name)/KEYWORD[k]")
    nums = [w for w in lef_statement(path, m.group(1), m.group(2)) if re.fullmatch(r"-?\d+(\.\d+)?", w)]
    if int(m.group(3)) >= len(nums):
        raise SystemExit(f"{rel(path)}: {route}: the statement has {len(nums)} numbers")
    return nums[int(m.group(3))]


def pfd_arcs(cell, cells) -> list:
    """[(output, clock, kind, edge)] of a PFD's rising_edge arcs in Liberty order: kind "set"
    (edge rise: cell_rise, rise_transition) or "reset" (edge fall); the same at every corner."""
    found = []
    for cg in cells:
        arcs = []
        for p in cg.children("pin"):
            for t in p.children("timing"):
                if t.attr("timing_type", "") != "rising_edge":
                    continue
                edges = [e for e in ("rise", "fall") if t.children(f"cell_{e}")]
                if len(edges) != 1:
                    raise SystemExit(f"{cell}: pin {p.name} arc from {t.attr('related_pin')}: "
                                     f"cell_rise and cell_fall {edges}, not one of them")
                arcs.append((p.name, t.attr("related_pin"), "set" if edges[0] == "rise" else "reset", edges[0]))
        found.append(arcs)
    if any(a != found[0] for a in found):
        raise SystemExit(f"{cell}: the corners' Liberty files have different arcs: {found}")
    kinds = sorted(k for _, _, k, _ in found[0])
    if kinds != ["reset", "reset", "set", "set"]:
        raise SystemExit(f"{cell}: a PFD has two set and two reset rising_edge arcs, the Liberty has {found[0]}")
    return found[0]


def pfd_clocks(cell, c0) -> list:
    clocks = [p.name for p in c0.children("pin") if p.attrs.get("clock") == "true"]
    if len(clocks) != 2:
        raise SystemExit(f"{cell}: a PFD has two pins with clock : true, the Liberty has {clocks}")
    return clocks


def mpw_point(cell, corners, clocks, spec) -> int:
    """The entry of the min_pulse_width tables shown: the slew nearest (by ratio) the ramp of
    the PFD bench (the spec's bench slew_ps, the report's); every such table has the same slews."""
    slews = {tuple(vector(lib, f"cell({cell})/pin({c})/timing[timing_type=min_pulse_width]/{k}/index_1"))
             for _, _, lib in corners for c in clocks for k in ("rise_constraint", "fall_constraint")}
    if len(slews) != 1:
        raise SystemExit(f"{cell}: the min_pulse_width tables have different slews: {sorted(slews)}")
    idx = [Decimal(v) for v in slews.pop()]
    want = Decimal(repr(spec["bench"]["slew_ps"])) / PS
    return min(range(len(idx)), key=lambda n: abs(math.log(idx[n] / want)))


def pfd_arcs_section(cell, spec, corners) -> list:
    """The arcs at the middle table point: delay, transition and energy at each corner; each
    clock's falling-edge energy; each clock's min_pulse_width at the slew nearest the bench's."""
    keys = [k for k, _, _ in corners]
    cells = [cell_group(lib, cell) for _, _, lib in corners]
    arcs, clocks = pfd_arcs(cell, cells), pfd_clocks(cell, cells[0])
    first = f"pin({arcs[0][0]})/timing[related_pin={arcs[0][1]}]/cell_{arcs[0][3]}"
    i = len(vector(corners[0][2], f"cell({cell})/{first}/index_1")) // 2
    j = len(vector(corners[0][2], f"cell({cell})/{first}/index_2")) // 2
    # every table shown is at that slew and load (the clocks' power tables at that slew)
    for key, path, lib in corners:
        slew, load = (Decimal(lookup(lib, f"cell({cell})/{first}/index_{n}[{k}]")) for n, k in ((1, i), (2, j)))
        tables = [f"pin({o})/{g}[related_pin={c}]/{q}" for o, c, _, e in arcs
                  for g, q in (("timing", f"cell_{e}"), ("timing", f"{e}_transition"), ("internal_power", f"{e}_power"))]
        for t in tables:
            if (Decimal(lookup(lib, f"cell({cell})/{t}/index_1[{i}]")), Decimal(lookup(lib, f"cell({cell})/{t}/index_2[{j}]"))) \
                    != (slew, load):
                raise SystemExit(f"{path}: cell({cell})/{t}: index_1[{i}], index_2[{j}] differ from {first}'s")
        for c in clocks:
            if Decimal(lookup(lib, f"cell({cell})/pin({c})/internal_power/fall_power/index_1[{i}]")) != slew:
                raise SystemExit(f"{path}: cell({cell})/pin({c})/internal_power/fall_power: index_1[{i}] differs "
                                 f"from {first}'s")
    out = ["## Timing arcs", "",
           "Every arc is " + code("timing_type : rising_edge") + " with " + code("timing_sense") + " "
           + ", ".join(code(s) for s in sorted({cg.group("pin", o).find("timing", related_pin=c).attr("timing_sense")
                                                 for cg in cells for o, c, _, _ in arcs}))
           + ". At the middle point of the tables (" + code(f"index_1[{i}]") + ", " + code(f"index_2[{j}]")
           + "; both outputs carry the load): delay and output transition at the library's thresholds (under "
           "Corners characterized), internal energy per arc (" + code("internal_power") + ", pJ to fJ), and each "
           "clock's falling edge:", ""]
    rows = [["table point", "-", "input slew", *corner_row(corners, cell, "", f"{first}/index_1[{i}]", "ps", PS)[1:]],
            ["table point", "-", "load on each output",
             *corner_row(corners, cell, "", f"{first}/index_2[{j}]", "fF", FF)[1:]]]
    for o, c, kind, e in arcs:
        t, ip = f"pin({o})/timing[related_pin={c}]", f"pin({o})/internal_power[related_pin={c}]"
        what = f"{o} {'rises' if e == 'rise' else 'falls'}"
        for label, route, unit, scale in (("delay", f"{t}/cell_{e}", "ps", PS),
                                          ("transition", f"{t}/{e}_transition", "ps", PS),
                                          ("energy", f"{ip}/{e}_power", "fJ", FJ)):
            rows.append([f"{c}->{o}", f"{kind} ({what})", label,
                         *corner_row(corners, cell, "", f"{route}/values[{i},{j}]", unit, scale)[1:]])
    for c in clocks:
        rows.append([f"{c} falls", "precharge", "energy",
                     *corner_row(corners, cell, "", f"pin({c})/internal_power/fall_power/values[{i}]", "fJ", FJ)[1:]])
    out += table(["arc", "kind", "quantity", *keys, "unit", "source"], rows)
    out += [f"A set arc's energy is {code('rise_power')}: VDD x (supply charge - charge into its load); a reset arc's "
            f"is {code('fall_power')}: VDD x supply charge, the other output's reset pulse included; a clock's falling "
            f"edge (no related pin; load {code('index_2[0]')}) is its flip-flop's precharge after a reset. The "
            "supply energy of one set-and-reset of an output adds its load's share, C x VDD². The Liberty file's "
            "header says how each run is sequenced.", ""]
    # min_pulse_width
    mpw = {c: f"pin({c})/timing[timing_type=min_pulse_width]" for c in clocks}
    k = mpw_point(cell, corners, clocks, spec)
    out += [f"Minimum pulse widths ({code('timing_type : min_pulse_width')} on each clock, related to itself; "
            "one-dimensional tables over the clock's own transition), at the table's slew nearest the ramp of the "
            f"report's bench ({code(f'index_1[{k}]')}): the narrowest high "
            f"pulse ({code('rise_constraint')}) after which the output is set and then resets, and the narrowest low "
            f"pulse ({code('fall_constraint')}) after which the next rising edge still sets it:", ""]
    rows = []
    for c in clocks:
        rows += [[c, "-", "clock transition",
                  *corner_row(corners, cell, "", f"{mpw[c]}/rise_constraint/index_1[{k}]", "ps", PS)[1:]],
                 [c, "high", "min_pulse_width",
                  *corner_row(corners, cell, "", f"{mpw[c]}/rise_constraint/values[{k}]", "ps", PS)[1:]],
                 [c, "low", "min_pulse_width",
                  *corner_row(corners, cell, "", f"{mpw[c]}/fall_constraint/values[{k}]", "ps", PS)[1:]]]
    out += table(["clock", "pulse", "quantity", *keys, "unit", "source"], rows)
    out += [f"{code('OpenSTA 3.1.0')} reads these tables but computes a width check only on a clock pin that also "
            "clocks a setup or hold check, which a PFD's inputs do not: on its own it reports a required width of "
            f"zero (and {code('write_sdf')} a {code('WIDTH')} of zero). Constrain the widths yourself, with "
            f"{code('set_min_pulse_width')} from this file's tables.", ""]
    return out


def pfd_report_section(cell, spec, report: Path) -> list:
    """The report's figures beside the kit-cell PFD: its area row and every figure with a
    measured value, each row as the report has it; the transfer curve."""
    text = report.read_text()
    tables = md_tables(text)
    area = [t for t in tables if t[0][:1] == [""]]
    figures = [t for t in tables if t[0][:2] == ["corner", "figure"]]
    if len(area) != 1 or len(figures) != 1 or "ours" not in figures[0][0]:
        raise SystemExit(f"{rel(report)}: not one area table (| | ours | ...) and one figures table "
                         "(| corner | figure | ours | ...)")
    ref = spec["reference"]
    out = ["## Beside the kit-cell PFD, at the same bench", "",
           f"From {code(rel(report))}: ours and the same PFD built of kit cells ("
           + ", ".join(code(c) for c in ref["cells"]) + "), both post-layout, the same Magic extraction and the "
           "same ngspice bench (REF and FB square waves, FB delayed by the phase, UP and DN loaded as by a charge "
           "pump's switches; the report says its conditions and how each figure is measured).", ""]
    for header, rows in area:
        out += table(header + ["source"], [r + [f"{code(rel(report))} row {code(' · '.join(k))}"]
                                           for k, r in keyed_rows(header, rows)])
    header, rows = figures[0]
    ours = header.index("ours")
    kept, verdicts = [], []
    for k, r in keyed_rows(header, rows):
        if NUMBER_START.match(r[ours]):
            kept.append(r + [f"{code(rel(report))} row {code(' · '.join(k))}"])
        else:
            verdicts.append(r)
    out += table(header + ["source"], kept)
    if verdicts:
        names = list(dict.fromkeys(r[1] for r in verdicts))
        met = "met" in header and all(r[header.index("met")] == "yes" for r in verdicts)
        out += [f"The report's verdicts ({', '.join(names)}): "
                + ("met at every corner." if met else "not all met; see the report."), ""]
    out += [f"![UP-DN against phase]({cell}.transfer.svg)", "",
            "UP-DN (the mean UP width less the mean DN width) against the phase, from the report's transfer tables "
            "(each point names its table, row and column in its tooltip); the dashed grey line is the ideal, UP-DN "
            "= phase.", ""]
    return out


NUMBER_START = re.compile(r"-?\d")


def transfer_svg(cell, report: Path) -> str:
    """UP-DN against phase, a panel per corner: ours, the kit-cell PFD's, the ideal line."""
    secs = [s for s in md_sections(report.read_text()) if s[0].startswith(TRANSFER_HEADING)]
    if not secs:
        raise SystemExit(f"{rel(report)}: no table under a heading '{TRANSFER_HEADING}CORNER'")
    panels = []
    for heading, header, rows in secs:
        missing = [c for c in (TRANSFER_X, *(s[0] for s in TRANSFER_SERIES)) if c not in header]
        if missing:
            raise SystemExit(f"{rel(report)}: table under '{heading}' has no column {missing}")
        xi = header.index(TRANSFER_X)
        series = []
        for col, colour, dash, filled, _ in TRANSFER_SERIES:
            ci = header.index(col)
            series.append((colour, dash, filled,
                           [(float(r[xi]), float(r[ci]),
                             f"{rel(report)}, table {heading}, row {' · '.join(k)}, column {col} = {r[ci]}")
                            for k, r in keyed_rows(header, rows)]))
        panels.append((heading, series))
    legend = [(colour, dash, filled, text, "") for _, colour, dash, filled, text in TRANSFER_SERIES]
    legend.append(("#888888", "2 2", None, "ideal: UP-DN = phase", ""))
    return plot_svg(f"{cell}: UP-DN against phase, ours and the kit-cell PFD", "phase (ps), positive: REF leads",
                    "UP-DN (ps)", False, panels, legend, log_x=False, guides=[("#888888", "2 2", 1)])


def pfd_plots(cell, corners, report: Path) -> dict:
    """{file name: svg}: each set arc's delay and transition against load; the transfer curve."""
    arcs = pfd_arcs(cell, [cell_group(lib, cell) for _, _, lib in corners])
    out = {}
    for o, c, kind, _ in arcs:
        if kind == "set":
            out.update(arc_plots(cell, corners, o, c, f"{c}-{o}", PFD_PLOTS))
    out[f"{cell}.transfer.svg"] = transfer_svg(cell, report)
    return out


def pfd_page(cell, spec, corners, report, m2_pins, lef: Path) -> str:
    """The page of a tri-state PFD: what it is, pins, size, layout, its arcs, min_pulse_width
    and energy, delay against load, the figures beside the kit-cell PFD, leakage."""
    if report is None:
        raise SystemExit(f"{cell}: a PFD's page needs its report (reports/{cell}.md)")
    arcs = pfd_arcs(cell, [cell_group(lib, cell) for _, _, lib in corners])
    (a, qa), (b, qb) = [(c, o) for o, c, k, _ in arcs if k == "set"]
    cdl = ROOT / "cells" / cell / f"{cell}.cdl"
    ref = spec["reference"]
    out = [f"# {cell}", "",
           f"Tri-state phase-frequency detector (PFD) of the Thrumline library (IHP SG13G2), the phase detector of "
           f"a charge-pump PLL. {qa} rises on {a}'s rising edge and {qb} on {b}'s; once both are high, the reset "
           f"clears both. While {a} leads, {qa} is high for the lead, while {b} leads, {qb}; at every edge pair "
           f"both also pulse together for the minimum pulse, long enough to switch a charge pump, so that a small "
           f"phase error is not lost in a dead zone. Only rising edges count: the duty cycles of {a} and {b} do not "
           f"matter, and a frequency error holds one output high for most of each cycle. The spec: "
           f"{code(spec['function'])}.", "",
           f"Circuit ({code(rel(cdl))}): two true-single-phase-clock (TSPC) flip-flops with D tied high, the {qa} "
           f"one clocked by {a} and the {qb} one by {b}, each with its own reset inverter, both reset by one NAND "
           f"of {qa} and {qb}. Why TSPC, not a static master-slave flip-flop: the reset path is four gate delays "
           f"(the NAND, the reset inverter, the flip-flop's precharged node and its output stage's input) before the "
           f"output stage, so the minimum pulse and the energy per cycle stay below those of the same PFD built of "
           f"kit flip-flops (under Beside the kit-cell PFD). The price: in one clock phase the flip-flops hold their "
           f"state on floating nodes, so {a} and {b} must keep toggling, as a PLL's reference and divided feedback "
           f"do.", "",
           f"In Liberty both inputs are {code('clock : true')}; each output has two {code('rising_edge')} arcs: "
           f"the set arc from its own clock ({code('cell_rise')}, {code('rise_transition')}) and the reset arc from "
           f"the other clock ({code('cell_fall')}, {code('fall_transition')}: through the other output, the NAND, "
           f"the inverter and the flip-flop). No {code('function')} and no {code('ff')} group: the outputs are no "
           f"Boolean function of the pins, and an {code('ff')} group's clear would have to name the other output.",
           "",
           f"Written by {code('flow/datasheet.py')} from the committed Liberty files, {code(rel(report))} and the "
           f"LEF {code(rel(lef))}. Every number on this page stands in a table whose last column names its source: "
           "a route into the Liberty file of the column's corner (group by group, e.g. "
           f"{code('cell(NAME)/pin(A)/capacitance * 1000')}; the factor turns ns to ps, pF to fF, pJ to fJ, "
           f"exactly), the report row with the same key cells, or a LEF statement ({code('MACRO(NAME)/SIZE[0]')}: "
           "the first number of the macro's SIZE). Values are printed as the source holds them, not rounded; "
           f"{code('tests/test_datasheet.py')} looks each one up. In the plots, every point and legend value names "
           "its source in its tooltip (a Liberty route, or the report's table, row and column); axis tick labels "
           "are scale marks.", ""]
    out += corners_section(cell, corners)
    out += pins_section(cell, spec, corners)
    out += area_section(cell, spec, corners)
    words = {k: " ".join(lef_statement(lef, cell, k)) for k in ("CLASS", "SITE", "SYMMETRY")}
    out += [f"Size from the LEF (class {code(words['CLASS'])}, site {code(words['SITE'])}, symmetry "
            f"{code(words['SYMMETRY'])}):", ""]
    out += table(["quantity", "value", "unit", "source"],
                 [[label, lef_number(lef, f"MACRO({cell})/SIZE[{k}]"), "um",
                   f"{code(rel(lef))} {code(f'MACRO({cell})/SIZE[{k}]')}"] for k, label in ((0, "width"), (1, "height"))])
    out += layout_section(cell, m2_pins)
    out += pfd_arcs_section(cell, spec, corners)
    out += ["## Set arcs against load", ""]
    for o, c, kind, _ in arcs:
        if kind == "set":
            out += [f"![delay {c}-{o}]({cell}.delay.{c}-{o}.svg)", ""]
    out += [f"Each set arc's {code('cell_rise')} and {code('rise_transition')} tables against the load on both "
            f"outputs, at the smallest, middle and largest input slew ({code('index_1')}; the legend names each). "
            "Solid lines and filled points: the first corner; dashed lines and open points: the other (legend).", ""]
    out += pfd_report_section(cell, spec, report)
    out += leakage_section(cell, corners, False,
                           "Static power from VDD in each state of the clocks and outputs (Liberty "
                           + code("leakage_power") + "; each state set by clock edges and held on the flip-flops' "
                           "floating nodes, the supply current averaged after a hold, as the Liberty header says; a "
                           "clock high with its own output set draws a static current through the PMOS its floating "
                           "node drives), and " + code("cell_leakage_power") + ", their mean:")
    return "\n".join(out).rstrip("\n") + "\n"


# ---------------------------------------------------------------- a DCO delay stage

# The codes drawn in the plots: the first, the middle and the last of the Liberty's per-code
# timing groups (file order: code 0 first), one colour each.
DCO_COLOURS = SLEW_COLOURS
# A picture of the stage's own bench beside the page (flow/dco.tcl report writes it): shown, kept.
DCO_BENCH_SVG = "{cell}.freq.svg"


def is_dco(spec: dict) -> bool:
    """A DCO delay stage (bench kind dco), as flow/liberty/char.py tells one."""
    return spec.get("bench", {}).get("kind") == "dco"


def dco_arc(cell, cells) -> tuple:
    """(output pin, related pin, [when of each code's timing group, in file order]) of a DCO
    stage: one output, one related pin, one default group (no `when`) beside the per-code
    groups, the same `when`s in every corner and in internal_power."""
    found = []
    for cg in cells:
        outs = [p for p in cg.children("pin") if p.attrs.get("direction") == "output"]
        if len(outs) != 1:
            raise SystemExit(f"{cell}: a DCO stage has one output pin ({len(outs)} in Liberty)")
        o = outs[0]
        groups = o.children("timing")
        rel_pins = {t.attr("related_pin") for t in groups}
        whens = [t.attrs.get("when") for t in groups]
        power = [g.attrs.get("when") for g in o.children("internal_power")]
        if len(rel_pins) != 1 or whens.count(None) != 1 or sorted(power, key=str) != sorted(whens, key=str):
            raise SystemExit(f"{cell}: pin {o.name}: not one related pin with one default timing group beside "
                             f"the per-code groups, each with its internal_power (related {sorted(rel_pins)}, "
                             f"when {whens}, internal_power when {power})")
        found.append((o.name, rel_pins.pop(), [w for w in whens if w is not None]))
    if any(f != found[0] for f in found):
        raise SystemExit(f"{cell}: the corners' Liberty files have different timing groups: {found}")
    return found[0]


def dco_picks(whens: list) -> list:
    """The codes drawn: the first, middle and last of the per-code groups."""
    n = len(whens)
    return [whens[k] for k in sorted({0, (n - 1) // 2, n - 1})]


def dco_plots(cell, corners) -> dict:
    """{file name: svg}: delay, transition and energy against load at the middle input slew,
    a series per drawn code and corner; energy with a third panel, the sum of the two edges."""
    out_pin, related, whens = dco_arc(cell, [cell_group(lib, cell) for _, _, lib in corners])
    base = f"cell({cell})/pin({out_pin})"
    picks = dco_picks(whens)
    out = {}
    for tag, group, tables, y_label, scale, log_y in PLOTS:
        sel0 = f"{base}/{group}[when={picks[0]}]"
        i = len(vector(corners[0][2], f"{sel0}/{tables[0]}/index_1")) // 2
        slew_route = f"{sel0}/{tables[0]}/index_1[{i}]"
        slew = scaled(lookup(corners[0][2], slew_route), PS)
        legend = [("#000000", CORNER_DASH[k % len(CORNER_DASH)], k == 0, f"corner {key}", "")
                  for k, (key, _, _) in enumerate(corners)]
        legend += [(DCO_COLOURS[ci], "", True, f"when {w}", "") for ci, w in enumerate(picks)]
        legend.append(("#000000", "", None, f"input slew {slew} ps", f"{corners[0][0]}: {with_scale(slew_route, PS)} = {slew}"))
        curves = {}
        for t in tables:
            curves[t] = {}
            for k, (key, _, lib) in enumerate(corners):
                for ci, w in enumerate(picks):
                    sel = f"{base}/{group}[when={w}]"
                    if scaled(lookup(lib, f"{sel}/{t}/index_1[{i}]"), PS) != slew:
                        raise SystemExit(f"{sel}: index_1 differs between codes, tables or corners; one legend cannot name the slew")
                    n2 = len(vector(lib, f"{sel}/{t}/index_2"))
                    curves[t][k, ci] = [(Decimal(lookup(lib, f"{sel}/{t}/index_2[{j}]")) * FF,
                                         [with_scale(f"{sel}/{t}/values[{i},{j}]", scale)],
                                         Decimal(lookup(lib, f"{sel}/{t}/values[{i},{j}]")) * scale)
                                        for j in range(n2)]
        panels = [(f"{t} ({out_pin} {EDGE[t]})", curves[t]) for t in tables]
        if tag == "energy":
            summed = {kk: [(x, r + f, a + b) for (x, r, a), (_, f, b) in zip(rise, curves[tables[1]][kk])]
                      for kk, rise in curves[tables[0]].items()}
            panels.append((f"{tables[0]} + {tables[1]} (one cycle)", summed))
        drawn = []
        for ptitle, cv in panels:
            series = []
            for (k, ci), pts in sorted(cv.items()):
                key = corners[k][0]
                series.append((DCO_COLOURS[ci], CORNER_DASH[k % len(CORNER_DASH)], k == 0,
                               [(float(x), float(v), f"{key}: {' + '.join(r)} = {num(v)}") for x, r, v in pts]))
            drawn.append((ptitle, series))
        title = f"{cell}: {tag} of arc {related} to {out_pin} against load, by trim code"
        out[f"{cell}.{tag}.{related}-{out_pin}.svg"] = plot_svg(title, "load (fF)", y_label, log_y, drawn, legend)
    return out


def dco_bits(when: str) -> str:
    """The trim bits of a `when` (MSB first), as a code span: `!T2&T1&T0` -> `0 1 1`."""
    return code(" ".join("0" if t.startswith("!") else "1" for t in when.split("&")))


def dco_report_tables(report: Path) -> tuple:
    """The report's tables that the page can repeat row by row, each row with the key its
    source names (the fewest leading cells that tell it from every row of the report's tables
    with the same header), and the headings of the tables it cannot (a row no key tells apart)."""
    secs = md_sections(report.read_text())
    by_header = {}
    for _, header, rows in secs:
        by_header.setdefault(tuple(header), []).extend(rows)
    kept, skipped = [], []
    for heading, header, rows in secs:
        union = by_header[tuple(header)]
        keyed = None
        for n in range(1, len(header) + 1):
            keys = [tuple(r[:n]) for r in rows]
            if all(sum(1 for u in union if tuple(u[:n]) == k) == 1 for k in keys):
                keyed = list(zip(keys, rows))
                break
        if keyed is None or any(len(r) != len(header) for r in rows):
            skipped.append(heading or "(no heading)")
        else:
            kept.append((heading, header, keyed))
    return kept, skipped


def dco_page(cell, spec, corners, report, m2_pins, bench_svg) -> str:
    """The page of a DCO delay stage: what it is, how to time it, pins, size, layout, its arc
    at each trim code, delay, transition and energy against load, the report's bench figures,
    leakage."""
    keys = [k for k, _, _ in corners]
    cells = [cell_group(lib, cell) for _, _, lib in corners]
    out_pin, related, whens = dco_arc(cell, cells)
    trims = sorted((p["name"] for p in spec["pins"] if re.fullmatch(r"T\d+", p["name"])), key=lambda t: int(t[1:]))
    msb = trims[-1]
    ref = spec.get("reference", {}).get("cell")
    cdl = ROOT / "cells" / cell / f"{cell}.cdl"
    out = [f"# {cell}", "",
           f"Current-starved inverting delay stage of the Thrumline library (IHP SG13G2), the stage of the DCO's "
           f"ring. {code(spec['function'])}: {out_pin} rises through a PMOS from the analog supply VDDA and falls "
           f"through an NMOS whose current the trim pins {', '.join(code(t) for t in reversed(trims))} set, a binary "
           f"code with {code(msb)} the most significant bit: a higher code is more pull-down current, a faster "
           f"falling {out_pin} and a higher ring frequency. The trim pins carry a static code, not a signal: they "
           f"have no timing arc to {out_pin}. VDDA is a supply of its own (on its own Metal3 track, never the shared "
           f"rails), the power of {related} and {out_pin}; VDD only biases the NWell (the PMOS bulk) and is the "
           f"level the trim pins are driven at. Its nearest kit cell is {code(ref)}, in a ring of the same stages "
           f"(under Beside). Circuit: {code(rel(cdl))}.", "",
           f"In Liberty the arc {related} to {out_pin} has a {code('timing')} and an {code('internal_power')} group "
           f"per trim code, each with {code('when')} and {code('sdf_cond')} naming the code, and a default group "
           f"without {code('when')} whose every table entry is the largest over the codes. STA: set the code with "
           f"{code('set_case_analysis')} on the trim pins (or tie them) and the matching groups time the stage; "
           f"without a case, OpenSTA takes every code's group, so the slowest code bounds the max path and the fastest "
           f"the min path. Verilog: one {code('if')} path per code and an {code('ifnone')} path, the same delays after "
           f"an SDF annotation; {code('iverilog')} ignores an SDF {code('COND')} entry, so an annotated simulation "
           f"runs every code at the default group's delays (the largest). The cell is marked "
           f"{code('dont_use : true')}: it is placed by hand in its ring, never picked by synthesis or a resizer "
           f"as an inverter.", "",
           f"Written by {code('flow/datasheet.py')} from the committed Liberty files"
           + (f" and {code(rel(report))}" if report else "") + ". Every number on this page stands in a table "
           "whose last column names its source: a route into the Liberty file of the column's corner (group by "
           f"group, e.g. {code(f'cell({cell})/pin({related})/capacitance * 1000')}; the factor turns ns to ps, "
           "pF to fF, pJ to fJ, exactly)" + (", or the report row with the same key cells" if report else "")
           + ". Values are printed as the source holds them, not rounded; "
           f"{code('tests/test_datasheet.py')} looks each one up. In the plots, every point and legend value names "
           "its route in its tooltip; axis tick labels are scale marks.", ""]
    out += corners_section(cell, corners)
    out += pins_section(cell, spec, corners)
    out += area_section(cell, spec, corners)
    out += layout_section(cell, m2_pins)

    # the arc at every code, at the middle table point
    t0 = f"pin({out_pin})/timing[when={whens[0]}]/cell_fall"
    n1 = len(vector(corners[0][2], f"cell({cell})/{t0}/index_1"))
    n2 = len(vector(corners[0][2], f"cell({cell})/{t0}/index_2"))
    i, j = n1 // 2, n2 // 2
    out += ["## Trim codes", "",
            f"The arc {related} to {out_pin} at each trim code ({code('when')} of its Liberty groups; the bits "
            f"{' '.join(code(t) for t in reversed(trims))}), at the middle point of the tables: input slew "
            f"{code(f'index_1[{i}]')} and load {code(f'index_2[{j}]')}:", ""]
    rows = [corner_row(corners, cell, "input slew", f"{t0}/index_1[{i}]", "ps", PS),
            corner_row(corners, cell, "load", f"{t0}/index_2[{j}]", "fF", FF)]
    out += table(["quantity", *keys, "unit", "source"], rows)
    rows = []
    for w in whens:
        for q in ("cell_fall", "fall_transition", "cell_rise", "rise_transition"):
            r = corner_row(corners, cell, q, f"pin({out_pin})/timing[when={w}]/{q}/values[{i},{j}]", "ps", PS)
            rows.append([code(w), dco_bits(w), *r])
    out += table(["when", "bits", "quantity", *keys, "unit", "source"], rows)
    out += [f"{code('cell_fall')} is the starved edge ({out_pin} falls through the trim devices) and moves with "
            f"the code; {code('cell_rise')} (the PMOS edge) hardly does. The default group holds, entry by entry, "
            "the largest of these tables over the codes.", ""]

    out += ["## Delay and transition against load", "",
            f"Three codes drawn (legend): the first, a middle and the last of the table above, at the middle input "
            f"slew of the tables ({code(f'index_1[{n1 // 2}]')}; the legend names it). Solid lines and filled "
            "points: the first corner; dashed lines and open points: the other.", "",
            f"![delay {related}-{out_pin}]({cell}.delay.{related}-{out_pin}.svg)", "",
            f"![transition {related}-{out_pin}]({cell}.transition.{related}-{out_pin}.svg)", "",
            f"Delay: {code('cell_rise')} / {code('cell_fall')}, from the input crossing to the output crossing at the "
            f"library's {code('input_threshold_pct_*')} / {code('output_threshold_pct_*')}. Transition: "
            f"{code('rise_transition')} / {code('fall_transition')} between the {code('slew_lower_threshold_pct_*')} "
            f"and {code('slew_upper_threshold_pct_*')} (under Corners characterized).", ""]
    out += ["## Energy against load", "",
            f"![energy {related}-{out_pin}]({cell}.energy.{related}-{out_pin}.svg)", "",
            f"Plotted: the {code('internal_power')} tables of pin {out_pin} for the drawn codes, {code('rise_power')} "
            f"({out_pin} rises) and {code('fall_power')} ({out_pin} falls), in fJ ({code('pJ * 1000')}), and their "
            "sum, the internal energy of one full cycle. Each edge's share is the kit's: the supply energy of VDDA "
            "and VDD averaged with the charge into VSS, less half the load's; so the supply energy of a full cycle "
            f"is {code('rise_power + fall_power + C_load * VDD^2')} (VDD = {code('nom_voltage')}); the Liberty "
            "file's header says how each run is made.", ""]

    if report:
        text = report.read_text()
        heading = text.splitlines()[0].lstrip("# ").strip() if text.strip() else rel(report)
        kept, skipped = dco_report_tables(report)
        out += [f"## Beside {ref}, at the same bench", "",
                f"From {code(rel(report))} ({code(heading)}): the stage and {code(ref)} each in a ring of the same "
                "stages, post-layout, the same Magic extraction and the same ngspice bench; the bench conditions "
                "are in the report.", ""]
        for h, header, keyed in kept:
            if h:
                out += [f"Under {code(h)}:", ""]
            out += table(header + ["source"],
                         [r + [f"{code(rel(report))} row {code(' · '.join(k))}"] for k, r in keyed])
        if skipped:
            out += ["Not repeated here (rows the page cannot name one by one): "
                    + ", ".join(code(s) for s in skipped) + "; see the report.", ""]
        if bench_svg:
            out += [f"![the ring's bench]({bench_svg})", "",
                    f"The ring's figures against the trim code, as the report draws them ({code(bench_svg)}).", ""]

    out += leakage_section(cell, corners, False,
                           "Static power in each state of " + related + " and the trim pins (Liberty "
                           + code("leakage_power") + ": the power VDDA, VDD and every input held high deliver, the "
                           "inputs' gate current counted as the kit's Liberty counts it), and "
                           + code("cell_leakage_power") + ", their mean:")
    return "\n".join(out).rstrip("\n") + "\n"


def load_spec_file(path: Path) -> dict:
    """A spec from any file, checked by flow/spec.tcl as cells/NAME/NAME.spec.tcl is."""
    proc = subprocess.run([kit.tool("TCLSH"), str(HERE / "spec.tcl"), str(path)], capture_output=True, text=True)
    if proc.returncode != 0:
        raise SystemExit(proc.stderr.strip())
    return json.loads(proc.stdout)


def write(cell, out: Path, libs, report, gds, spec=None, lef=None) -> list:
    spec = spec or load_spec(cell)
    corners = corner_libs(libs)
    if not corners:
        raise SystemExit("no Liberty files (lib/thrumline_*.lib)")
    plots = {}
    if is_pfd(spec):
        if report is None:
            raise SystemExit(f"{cell}: a PFD's page needs its report (reports/{cell}.md)")
        plots = pfd_plots(cell, corners, report)
    elif is_dco(spec):
        plots = dco_plots(cell, corners)
    else:
        for pin, related in timing_arcs(cell, [cell_group(lib, cell) for _, _, lib in corners]):
            plots.update(arc_plots(cell, corners, pin, related, f"{related}-{pin}"))
    out.mkdir(parents=True, exist_ok=True)
    layout = out / f"{cell}.layout.svg"
    subprocess.run([kit.klayout_python(), str(HERE / "layout_svg.py"), "--gds", str(gds), "--cell", cell,
                    "--out", str(layout)], check=True)
    # a DCO stage's bench picture, written beside the committed page by its report (flow/dco.tcl):
    # shown and kept (copied beside a page written elsewhere)
    bench_svg = None
    if is_dco(spec) and kit.fresh("cells", cell, DCO_BENCH_SVG.format(cell=cell)).is_file():
        src = kit.fresh("cells", cell, DCO_BENCH_SVG.format(cell=cell))
        bench_svg = out / src.name
        if bench_svg.resolve() != src.resolve():
            bench_svg.write_bytes(src.read_bytes())
    text = page(cell, spec, corners, report, 'class="Metal2-pins"' in layout.read_text(), lef,
                bench_svg.name if bench_svg else None)
    written = [out / f"{cell}.datasheet.md"] + ([bench_svg] if bench_svg else [])
    written[0].write_text(text)
    for name, svg in plots.items():
        (out / name).write_text(svg)
        written.append(out / name)
    written.append(layout)
    # An SVG of this cell that this run did not write is stale (an arc that is gone).
    for old in out.glob(f"{cell}.*.svg"):
        if old not in written:
            old.unlink()
    return written


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--lib", action="append", help="a Liberty file (repeat); default every build/fresh/lib/thrumline_*.lib")
    ap.add_argument("--report", help="default build/fresh/reports/CELL.md when the cell has devices")
    ap.add_argument("--gds", help="default build/CELL/CELL.gds")
    ap.add_argument("--spec", help="the spec file (default cells/CELL/CELL.spec.tcl)")
    ap.add_argument("--lef", help="a PFD's LEF view, for its size (default build/fresh/cells/CELL/CELL.lef)")
    a = ap.parse_args()
    spec = load_spec_file(Path(a.spec)) if a.spec else load_spec(a.cell)
    libs = a.lib or sorted(kit.fresh("lib").glob("thrumline_*.lib"))
    report = Path(a.report) if a.report else kit.fresh("reports", f"{a.cell}.md")
    if not report.is_file():
        if a.report or "devices" in spec:
            raise SystemExit(f"{report} is missing")
        report = None
    gds = Path(a.gds) if a.gds else ROOT / "build" / a.cell / f"{a.cell}.gds"
    if not gds.is_file():
        raise SystemExit(f"{rel(gds)} is missing: run `make` first")
    lef = Path(a.lef) if a.lef else None
    if lef is not None and not lef.is_file():
        raise SystemExit(f"{lef} is missing")
    write(a.cell, Path(a.out), libs, report, gds, spec, lef)


if __name__ == "__main__":
    main()
