"""The cell views that other tools read: LEF (abstract) and Verilog (function), and the
merged library.

    python3 flow/views.py cell --cell C --build build/C --out cells/C --lib L [--spec S]
        cells/C/C.lef and cells/C/C.v from the signed-off GDS (build/C/C.gds), the extracted
        netlist (build/C/extract/C.spice), the spec (cells/C/C.spec.tcl, or S) and a typical
        Liberty L holding the cell (thrumline_tt_1p20V_27C, the library's or the cell's own),
        whose arcs give the specify delays
    python3 flow/views.py lib --cells "C1 C2" --out lib --gds build/lib/thrumline.gds [--views V]
        lib/thrumline.{lef,v,cdl} from the cell views in V/C/ (default cells/C/) and the hand
        CDL (cells/C/C.cdl), and the cells' signed-off GDS merged into one library GDS

We write the LEF ourselves: Magic's `lef write` puts GatPoly into input pins (KIT_NOTES).
Pins are the GDS pin shapes (metal datatype 2) named by the metal's text (datatype 25);
OBS is every other routing-metal shape. Output is sorted, so the same GDS gives the same
bytes.

The Verilog's specify paths carry the delays of their Liberty arcs (specification, section 7)
at one point, stated in the file's header with the Liberty library's name: the input
transition and load the cell is judged at (its spec's bench slew_ps and load_ff, plus
load_cells copies of the arc's input pin, each its Liberty capacitance; a DCO stage at
RING_POINT), each table read as STA reads it, bilinear between its index points. In ns at the
1 fs precision of the timescale. An SDF annotation overrides them; a simulation without one
runs at the typical corner's delays at that point."""
import argparse
import functools
import json
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import kit  # noqa: E402
import liberty_read  # noqa: E402
from cellflow import load_spec  # noqa: E402

LIB = "thrumline"
GRID = 5  # kit manufacturing grid, in GDS database units (1 nm)
PIN_DT, TEXT_DT = 2, 25  # pin shape and pin text datatypes of every metal (KIT_NOTES)
BOUNDARY = (189, 4)  # prBoundary: Magic's FIXED_BBOX
USE = {"signal": "SIGNAL", "power": "POWER", "ground": "GROUND"}
# A DCO delay stage's spec states no bench slew or load: its bench is its ring (flow/dco.tcl).
# Its paths are read at the slew every other cell is judged at (84 ps, the kit inverter's FO4
# fixed point, flow/bench/arc_tran.sp) and at the ring's load, the next stage's IN.
RING_POINT = {"slew_ps": 84, "load_ff": 0, "load_cells": 1}
DELAY_DECIMALS = 6  # ns to 1 fs, the timescale's precision (v_header)


@functools.lru_cache(maxsize=None)
def site() -> tuple:
    """(name, width, height) of our SITE, from the template."""
    out = subprocess.run([kit.tool("TCLSH")], input=f"source {ROOT / 'template/thr_template.tcl'}\n"
                         "puts \"$tpl::site_name $tpl::site_w [tpl::height]\"\n",
                         capture_output=True, text=True, check=True).stdout.split()
    return out[0], float(out[1]), float(out[2])


@functools.lru_cache(maxsize=None)
def routing_layers() -> list:
    """[(LEF name, GDS layer number)] of the tech LEF's routing layers, numbers from the kit's
    layer map (the drawn purpose, datatype 0), in the tech LEF's order."""
    tech = (kit.kit_dir() / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef").read_text()
    names = re.findall(r"^LAYER\s+(\S+)\s*\n\s*TYPE\s+ROUTING\b", tech, re.M)
    nums = {}
    for line in (kit.klayout_tech() / "sg13g2.map").read_text().splitlines():
        w = line.split()
        if len(w) == 4 and "NET" in w[1].split(",") and w[3] == "0":
            nums[w[0]] = int(w[2])
    return [(n, nums[n]) for n in names]


def um(v: int) -> str:
    """Database units (nm) to a micron string, checked on the kit grid."""
    if v % GRID:
        raise ValueError(f"coordinate {v} nm is off the {GRID} nm grid")
    return f"{v / 1000:.3f}".rstrip("0").rstrip(".")


def rects(region: db.Region) -> list:
    """A merged Manhattan region as sorted rectangles (horizontal slices)."""
    out = []
    for poly in region.merged().each():
        for piece in poly.decompose_trapezoids(db.Polygon.TD_simple):
            b = piece.bbox()
            if db.Polygon(b).area() != piece.area():
                raise ValueError(f"non-Manhattan shape {piece}")
            out.append(b)
    return sorted(out, key=lambda b: (b.bottom, b.left, b.top, b.right))


def rect_line(b: db.Box, indent=8) -> str:
    return " " * indent + f"RECT {um(b.left)} {um(b.bottom)} {um(b.right)} {um(b.top)} ;"


def read_gds(gds: Path, cell: str):
    """Boundary box, pin boxes {pin: {layer: [box]}} and OBS regions {layer: Region}."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise ValueError(f"{gds}: no cell {cell}")

    def region(layer, dt):
        return db.Region(top.begin_shapes_rec(ly.layer(layer, dt)))

    bnd = region(*BOUNDARY).bbox()
    if bnd.empty() or bnd.left or bnd.bottom:
        raise ValueError(f"{gds}: prBoundary {bnd} is missing or not at the origin")
    pins, obs = {}, {}
    for name, num in routing_layers():
        texts = []
        it = top.begin_shapes_rec(ly.layer(num, TEXT_DT))
        while not it.at_end():
            if it.shape().is_text():
                t = it.shape().text.transformed(it.trans())
                texts.append((t.string, db.Point(t.x, t.y)))
            it.next()
        drawn, pin = region(num, 0), region(num, PIN_DT)
        # A pin box takes the text inside it (a Magic port writes both).
        for box in sorted(pin.each(), key=lambda p: (p.bbox().bottom, p.bbox().left)):
            if not box.is_box():
                raise ValueError(f"{gds}: pin shape {box} on {name} is not a rectangle")
            b = box.bbox()
            hit = sorted({s for s, p in texts if b.contains(p)})
            if len(hit) != 1:
                raise ValueError(f"{gds}: pin shape {b} on {name} carries texts {hit} (need exactly one)")
            pins.setdefault(hit[0], {}).setdefault(name, []).append(b)
        rest = drawn - pin
        if not rest.is_empty():
            # a flat copy: a region read through a shape iterator keeps reading ly, which is
            # freed when this returns; drawn - (no pin) is such a region, and came back empty
            # (Metal2 OBS of the row generator's cells written without a RECT)
            obs[name] = db.Region([db.Polygon(x) for x in rest.each()])
    return bnd, pins, obs


def si(v: str) -> float:
    """A SPICE number with its scale suffix."""
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk]?)", v.lower())
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(m.group(1)) * scale[m.group(2)]


def devices(netlist: Path) -> list:
    """Extracted MOS devices: dicts of d g s b nets and w, l (um), ad, as (um2), m."""
    text = re.sub(r"\n\+", " ", netlist.read_text())
    out = []
    for line in text.splitlines():
        w = line.split()
        if not w or w[0][0].upper() != "X" or len(w) < 6 or "mos" not in w[5]:
            continue
        p = {k.lower(): si(v) for k, v in (x.split("=", 1) for x in w[6:] if "=" in x)}
        out.append(dict(d=w[1], g=w[2], s=w[3], b=w[4], w=p["w"] * 1e6, l=p["l"] * 1e6,
                        ad=p.get("ad", 0) * 1e12, as_=p.get("as", 0) * 1e12, m=p.get("m", 1)))
    return out


def antenna(devs: list, net: str) -> tuple:
    """(gate area, diffusion area) in um2 of the devices on net, all fingers."""
    gate = sum(d["w"] * d["l"] * d["m"] for d in devs if d["g"] == net)
    diff = sum(((d["ad"] if d["d"] == net else 0) + (d["as_"] if d["s"] == net else 0)) * d["m"] for d in devs)
    return round(gate, 6), round(diff, 6)


def num(v: float) -> str:
    return f"{v:.6f}".rstrip("0").rstrip(".")


def lef_header() -> list:
    name, w, h = site()
    return ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
            f"SITE {name}", "  CLASS CORE ;", "  SYMMETRY Y ;", f"  SIZE {num(w)} BY {num(h)} ;", f"END {name}", ""]


def lef_macro(spec: dict, gds: Path, netlist: Path) -> list:
    cell = spec["cell"]
    bnd, pins, obs = read_gds(gds, cell)
    names = [p["name"] for p in spec["pins"]]
    if sorted(pins) != sorted(names):
        raise ValueError(f"{gds}: pin texts {sorted(pins)} are not the spec's pins {sorted(names)}")
    if spec.get("devices") and not netlist.is_file():
        raise FileNotFoundError(f"{netlist}: no extracted netlist for the antenna areas")
    devs = devices(netlist) if netlist.is_file() else []
    out = [f"MACRO {cell}", f"  CLASS {spec['class']} ;", f"  FOREIGN {cell} 0 0 ;", "  ORIGIN 0 0 ;",
           f"  SIZE {um(bnd.width())} BY {um(bnd.height())} ;", "  SYMMETRY X Y ;", f"  SITE {site()[0]} ;"]
    for p in spec["pins"]:
        out += [f"  PIN {p['name']}", f"    DIRECTION {p['direction'].upper()} ;", f"    USE {USE[p['use']]} ;"]
        if p["use"] != "signal":
            out.append("    SHAPE ABUTMENT ;")
        else:
            gate, diff = antenna(devs, p["name"])
            # The areas a router sees from each layer the pin's port lies on (Metal1, and
            # Metal2 where the generator lands a pin on a Metal2 track).
            layers = list(pins[p["name"]])
            if p["direction"] in ("input", "inout") and gate > 0:
                out += ["    ANTENNAMODEL OXIDE1 ;"] + [f"    ANTENNAGATEAREA {num(gate)} LAYER {ly} ;" for ly in layers]
            if p["direction"] in ("output", "inout") and diff > 0:
                out += [f"    ANTENNADIFFAREA {num(diff)} LAYER {ly} ;" for ly in layers]
        out.append("    PORT")
        for layer, boxes in pins[p["name"]].items():
            out.append(f"      LAYER {layer} ;")
            out += [rect_line(b) for b in sorted(boxes, key=lambda b: (b.bottom, b.left, b.top, b.right))]
        out += ["    END", f"  END {p['name']}"]
    if obs:
        out.append("  OBS")
        for layer, region in obs.items():
            out.append(f"    LAYER {layer} ;")
            out += [rect_line(b, 6) for b in rects(region)]
        out.append("  END")
    out.append(f"END {cell}")
    return out


# ---------------------------------------------------------------- specify delays from the Liberty
def interpolate(table: tuple, x: float, y: float) -> float:
    """A Liberty table (index_1, index_2, rows; texts) at index_1 = x, index_2 = y: bilinear
    between the index points around the point, as STA reads it. A point outside the indices
    is refused rather than extrapolated."""
    i1, i2 = [float(v) for v in table[0]], [float(v) for v in table[1]]
    rows = [[float(v) for v in r] for r in table[2]]

    def cell_of(idx, v, what):
        if not idx[0] <= v <= idx[-1]:
            raise ValueError(f"{what} {v:g} is outside the table's {idx[0]:g} .. {idx[-1]:g}")
        k = next((k for k in range(len(idx) - 1) if v <= idx[k + 1]), len(idx) - 2)
        return k, (v - idx[k]) / (idx[k + 1] - idx[k])

    (r, fx), (c, fy) = cell_of(i1, x, "input transition"), cell_of(i2, y, "load")
    lo = rows[r][c] + fy * (rows[r][c + 1] - rows[r][c])
    hi = rows[r + 1][c] + fy * (rows[r + 1][c + 1] - rows[r + 1][c])
    return lo + fx * (hi - lo)


class Delays:
    """A cell's Liberty arcs read at its specify point: the spec's bench slew_ps, and its
    load_ff plus load_cells copies of the arc's input pin (the Liberty's capacitance of the
    pin); a DCO stage at RING_POINT."""

    def __init__(self, spec: dict, lib, source: str):
        # the header names the library, not the file (source, for errors): the same entries
        # sit in the cell's own Liberty and in the merged one (lib/NAME.lib)
        self.spec, self.lib, self.source, self.label = spec, lib, source, f"Liberty {lib.name}"
        self.used = []  # the inputs whose arcs were read, in order: the header states their point
        b = spec.get("bench", {})
        self.ring = b.get("kind") == "dco"
        pt = RING_POINT if self.ring else b
        self.slew_ps, self.load_ff, self.copies = pt.get("slew_ps"), pt.get("load_ff"), pt.get("load_cells", 0)

    @functools.cached_property
    def cell(self):
        cells = [g for g in self.lib.children("cell") if g.name == self.spec["cell"]]
        if len(cells) != 1:
            raise ValueError(f"{self.source}: {len(cells)} cell groups {self.spec['cell']} "
                             "(characterize the cell and merge the Liberty first)")
        return cells[0]

    def pin_cap(self, pin: str) -> str:
        return self.cell.group("pin", pin).attr("capacitance")

    def load_pf(self, inp: str) -> float:
        copies = self.copies * float(self.pin_cap(inp)) if self.copies else 0.0
        return self.load_ff / 1000 + copies

    def value(self, inp: str, out: str, table: str, cond=None) -> str:
        """The table (cell_rise or cell_fall) of out's timing group from inp, the one whose
        sdf_cond is cond (cond None: the group without a condition), at the point; ns text."""
        if self.slew_ps is None or self.load_ff is None:
            raise ValueError(f"{self.spec['cell']}: its spec's bench states no slew_ps and load_ff, the point its "
                             "specify delays are read at")
        where = f"{self.source}: cell {self.spec['cell']} pin {out} from {inp}"
        if inp not in self.used:
            self.used.append(inp)
        groups = [g for g in self.cell.group("pin", out).children("timing") if g.attrs.get("related_pin") == inp
                  and g.attrs.get("sdf_cond") == cond and (cond is not None or "when" not in g.attrs)]
        if len(groups) != 1:
            which = f"with sdf_cond {cond!r}" if cond else "without a condition"
            raise ValueError(f"{where}: {len(groups)} timing groups {which}")
        tables = groups[0].children(table)
        if len(tables) != 1:
            raise ValueError(f"{where}: no {table} table")
        try:
            v = interpolate(tables[0].table(), self.slew_ps / 1000, self.load_pf(inp))
        except ValueError as e:
            raise ValueError(f"{where}: {table}: {e}") from None
        if v < 0:
            raise ValueError(f"{where}: {table} is {v:g} ns at the point, a negative delay")
        return f"{v:.{DELAY_DECIMALS}f}"

    def header(self) -> list:
        """The file header's lines: where the delays come from and the point (none for a cell
        without paths)."""
        if not self.used:
            return []
        what = ("a set path's cell_rise, a clear path's cell_fall" if self.spec.get("bench", {}).get("kind") == "pfd"
                else "rise, fall: the arc's cell_rise, cell_fall")
        return [f"// specify delays (ns; {what}): {self.label} at", f"//   {self.point(self.used)}"]

    def point(self, inputs: list) -> str:
        """The point in the spec's own figures (a load copy's capacitance named, not printed:
        the view holds no Liberty figure outside its specify block)."""
        slew = f"input transition {self.slew_ps:g} ps"
        copies = f"{self.copies} x {inputs[0] if len(inputs) == 1 else 'the arc input'}'s capacitance"
        if self.ring:
            return f"{slew} (the slew every other cell is judged at), load {copies} (its ring's: the next stage's input)"
        if not self.copies:
            return f"{slew}, load {self.load_ff:g} fF (the spec's bench slew_ps and load_ff)"
        return f"{slew}, load {self.load_ff:g} fF + {copies} (the spec's bench slew_ps, load_ff and load_cells)"


# Function strings: "Y = expr" (several separated by ';'); expr over input pins with
# ! (not), & (and), ^ (xor), | (or) in that precedence, parentheses, 0 and 1.
def parse_function(text: str, inputs: list) -> list:
    """[(output, verilog expression)]."""
    out = []
    for part in filter(str.strip, text.split(";")):
        m = re.fullmatch(r"\s*(\w+)\s*=\s*(.+?)\s*", part)
        if not m:
            raise ValueError(f"function '{part}': expected OUT = expression")
        toks = re.findall(r"\w+|[!&|^()]|\S", m.group(2))
        pos = 0

        def peek():
            return toks[pos] if pos < len(toks) else None

        def take():
            nonlocal pos
            pos += 1
            return toks[pos - 1]

        def binary(ops, sub):
            def f():
                terms = [sub()]
                while peek() == ops[0]:
                    take()
                    terms.append(sub())
                return terms[0] if len(terms) == 1 else "(" + f" {ops[1]} ".join(terms) + ")"
            return f

        def unary():
            t = take() if peek() else None
            if t == "!":
                return f"~{unary()}"
            if t == "(":
                e = expr()
                if take() != ")":
                    raise ValueError(f"function '{part}': missing ')'")
                return e
            if t in ("0", "1"):
                return f"1'b{t}"
            if t in inputs:
                return t
            raise ValueError(f"function '{part}': '{t}' is not an input pin")

        expr = binary(("|", "|"), binary(("^", "^"), binary(("&", "&"), unary)))
        e = expr()
        if pos != len(toks):
            raise ValueError(f"function '{part}': unexpected '{toks[pos]}'")
        out.append((m.group(1), e))
    return out


def pfd_verilog(spec: dict, delays: Delays = None) -> list:
    """A tri-state PFD (bench kind pfd): two clocks, two outputs in the spec's pin order, the
    first clock setting the first output. Behaviour: each output set on its clock's rising
    edge, both cleared once both are set; unknown until both clocks have risen once, as the
    cell's own state at power-up. The specify paths are the Liberty's rising_edge arcs
    (flow/liberty/char_pfd.py): each clock's rise sets its output and clears the other
    (an SDF IOPATH from OpenSTA gives the rise of the one and the fall of the other); each path
    carries its arc's one table (a set path's cell_rise, a clear path's cell_fall) as its one
    delay: the Liberty has no other edge for it, as the path makes no other (the lagging
    output's set and clear in one time step, which a simulator swallows). No
    $width check for the Liberty's min_pulse_width: OpenSTA 3.1.0 writes its SDF WIDTH as 0
    for a clock pin without setup or hold checks, and iverilog does not run timing checks.
    The lagging output's brief reset pulse (both outputs high for the reset time) is not
    modelled: its set and clear fall in one time step."""
    cell = spec["cell"]
    sig = [p for p in spec["pins"] if p["use"] == "signal"]
    pwr = [p for p in spec["pins"] if p["use"] != "signal"]
    clocks = [p["name"] for p in sig if p["direction"] == "input"]
    outs = [p["name"] for p in sig if p["direction"] == "output"]
    if len(clocks) != 2 or len(outs) != 2:
        raise ValueError(f"{cell}: a PFD has two clock inputs and two outputs (has {clocks}, {outs})")
    (a, b), (qa, qb) = clocks, outs
    need_delays(delays, cell)
    out = ["`ifdef USE_POWER_PINS", f"module {cell} ({', '.join(p['name'] for p in spec['pins'])});", "`else",
           f"module {cell} ({', '.join(p['name'] for p in sig)});", "`endif"]
    out += [f"  {p['direction']} {p['name']};" for p in sig]
    if pwr:
        out += ["`ifdef USE_POWER_PINS"] + [f"  {p['direction']} {p['name']};" for p in pwr] + ["`endif"]
    out += [f"  reg {qa}_q, {qb}_q;", f"  wire clear = {qa}_q & {qb}_q;",
            f"  always @(posedge {a} or posedge clear) if (clear) {qa}_q <= 1'b0; else {qa}_q <= 1'b1;",
            f"  always @(posedge {b} or posedge clear) if (clear) {qb}_q <= 1'b0; else {qb}_q <= 1'b1;",
            f"  assign {qa} = {qa}_q;", f"  assign {qb} = {qb}_q;",
            "  specify"]
    out += [f"    (posedge {c} => ({q} : 1'b{1 if own else 0})) = "
            f"{delays.value(c, q, 'cell_rise' if own else 'cell_fall')};"
            for q, own_clock in ((qa, a), (qb, b)) for c, own in ((own_clock, True), (b if own_clock == a else a, False))]
    return out + ["  endspecify", "endmodule"]


def dco_verilog(spec: dict, delays: Delays = None) -> list:
    """A DCO delay stage (bench kind dco): OUT = !IN, the trim pins T0..T(n-1) (T0 the least
    significant bit) setting its delay, not its function. The specify paths are the Liberty's
    timing groups (flow/liberty/dco_char.tcl): one state-dependent IN => OUT path per trim code,
    its condition the Liberty's sdf_cond and its delays that group's, and an `ifnone` path with
    the default group's (no `when`; each table entry the largest over the codes), as the kit's
    views write a default beside state-dependent paths. No path from a trim pin: it sets a DC current, and OUT does
    not move when it does."""
    cell = spec["cell"]
    sig = [p for p in spec["pins"] if p["use"] == "signal"]
    pwr = [p for p in spec["pins"] if p["use"] != "signal"]
    ins = [p["name"] for p in sig if p["direction"] == "input"]
    outs = [p["name"] for p in sig if p["direction"] == "output"]
    trims = sorted((i for i in ins if re.fullmatch(r"T\d+", i)), key=lambda t: int(t[1:]))
    if ins[:1] != ["IN"] or outs != ["OUT"] or sorted(ins[1:]) != sorted(trims) \
            or trims != [f"T{k}" for k in range(len(trims))] or not trims:
        raise ValueError(f"{cell}: a DCO stage has inputs IN, T0..T<n-1> and the output OUT (has {ins}, {outs})")
    funcs = parse_function(spec["function"], ins)
    if funcs != [("OUT", "~IN")]:
        raise ValueError(f"{cell}: function '{spec['function']}': a DCO stage is OUT = !IN")
    need_delays(delays, cell)
    out = ["`ifdef USE_POWER_PINS", f"module {cell} ({', '.join(p['name'] for p in spec['pins'])});", "`else",
           f"module {cell} ({', '.join(p['name'] for p in sig)});", "`endif"]
    out += [f"  {p['direction']} {p['name']};" for p in sig]
    out += ["`ifdef USE_POWER_PINS"] + [f"  {p['direction']} {p['name']};" for p in pwr] + ["`endif"]
    out += [f"  assign {o} = {e};" for o, e in funcs] + ["  specify"]
    for code in range(1 << len(trims)):
        cond = " && ".join(f"{t} == 1'b{code >> int(t[1:]) & 1}" for t in reversed(trims))
        out.append(f"    if ({cond}) (IN => OUT) = {rise_fall(delays, 'IN', 'OUT', cond)};")
    return out + [f"    ifnone (IN => OUT) = {rise_fall(delays, 'IN', 'OUT')};", "  endspecify", "endmodule"]


def need_delays(delays, cell: str):
    if delays is None:
        raise ValueError(f"{cell}: its specify paths need the Liberty (--lib)")


def rise_fall(delays: Delays, inp: str, out: str, cond=None) -> str:
    """(rise, fall): the delays of the output's rising and falling edges, the arc's cell_rise
    and cell_fall whatever its sense."""
    return f"({delays.value(inp, out, 'cell_rise', cond)}, {delays.value(inp, out, 'cell_fall', cond)})"


def verilog(spec: dict, delays: Delays = None) -> list:
    """The cell's module; delays (its Liberty arcs at its point) are needed where it has
    specify paths."""
    kind = spec.get("bench", {}).get("kind")
    if kind == "pfd":
        return pfd_verilog(spec, delays)
    if kind == "dco":
        return dco_verilog(spec, delays)
    cell = spec["cell"]
    sig = [p for p in spec["pins"] if p["use"] == "signal"]
    pwr = [p for p in spec["pins"] if p["use"] != "signal"]
    ins = [p["name"] for p in sig if p["direction"] == "input"]
    outs = [p["name"] for p in sig if p["direction"] == "output"]
    funcs = parse_function(spec["function"], ins)
    if sorted(o for o, _ in funcs) != sorted(outs):
        raise ValueError(f"{cell}: function '{spec['function']}' does not drive exactly the outputs {outs}")
    # Two headers rather than commas inside `ifdef: right for any pin order.
    out = ["`ifdef USE_POWER_PINS", f"module {cell} ({', '.join(p['name'] for p in spec['pins'])});", "`else",
           f"module {cell} ({', '.join(p['name'] for p in sig)});", "`endif"]
    out += [f"  {p['direction']} {p['name']};" for p in sig]
    if pwr:
        out += ["`ifdef USE_POWER_PINS"] + [f"  {p['direction']} {p['name']};" for p in pwr] + ["`endif"]
    out += [f"  assign {o} = {e};" for o, e in funcs]
    # One path per input the output's function names (none for a tie: an empty block, as the
    # kit writes for sg13g2_tiehi). No polarity (+=>, -=>): the kit's views give none, and
    # an SDF IOPATH gives the rise and fall delays of the output whatever the sense.
    paths = [(i, o) for o, e in funcs for i in ins if re.search(rf"\b{i}\b", e)]
    if paths:
        need_delays(delays, cell)
    out += ["  specify"] + [f"    ({i} => {o}) = {rise_fall(delays, i, o)};" for i, o in paths]
    return out + ["  endspecify", "endmodule"]


def v_header() -> list:
    # Precision 1 fs: an SDF-annotated simulation rounds every delay to the precision, and the
    # block's arrival is a sum of some twenty of them that must land within 1 ps of STA's
    # (10 ps, or even 1 ps, rounding per delay would not).
    return ["`timescale 1ns/1fs"]


def write(path: Path, lines: list):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def load_spec_file(path: Path) -> dict:
    """A spec from any file, checked by flow/spec.tcl as cells/NAME/NAME.spec.tcl is."""
    proc = subprocess.run([kit.tool("TCLSH"), str(HERE / "spec.tcl"), str(path)], capture_output=True, text=True)
    if proc.returncode != 0:
        raise ValueError(proc.stderr.strip())
    return json.loads(proc.stdout)


def cell_verilog(spec: dict, lib_path) -> list:
    """The lines of the cell's Verilog file: its function and where its delays come from,
    the timescale, the module; the delays from the Liberty at lib_path."""
    delays = Delays(spec, liberty_read.read(Path(lib_path)), str(lib_path))
    module = verilog(spec, delays)
    return ([f"// {spec['cell']}: {spec['function'] or 'no logic function'}"] + delays.header() + v_header()
            + ["`celldefine"] + module + ["`endcelldefine"])


def cell_views(cell, build, out, lib_path, spec_path=None):
    spec = load_spec_file(spec_path) if spec_path else load_spec(cell)
    if spec["cell"] != cell:
        raise ValueError(f"{spec_path}: the spec is of cell {spec['cell']}, not {cell}")
    build, out = Path(build), Path(out)
    v = cell_verilog(spec, lib_path)
    write(out / f"{cell}.lef", lef_header() + lef_macro(spec, build / f"{cell}.gds",
                                                         build / "extract" / f"{cell}.spice") + ["", "END LIBRARY"])
    write(out / f"{cell}.v", v)


def lib_views(cells, out, gds, views=None):
    """The merged views of cells from their cell views in views/CELL/ (default cells/)."""
    out, gds = Path(out), Path(gds)
    views = Path(views) if views else ROOT / "cells"
    lef, v, cdl = lef_header(), [f"// {LIB}: every cell"] + v_header(), [f"* {LIB}: every cell"]
    merged = db.Layout()
    merged.dbu = 0.001
    for cell in cells:
        d = views / cell
        text = (d / f"{cell}.lef").read_text()
        m = re.search(rf"^MACRO {cell}\n.*?^END {cell}\n", text, re.M | re.S)
        if not m or not text.startswith("\n".join(lef_header())):
            raise ValueError(f"{d}/{cell}.lef: no MACRO {cell} or a SITE other than the template's")
        lef += m.group(0).splitlines() + [""]
        body = (d / f"{cell}.v").read_text().splitlines()
        # the cell's header comment (its function, where its delays come from) kept above it
        v += [ln for ln in body[:body.index("`celldefine")] if ln.startswith("//")] + body[body.index("`celldefine"):]
        cdl += ["", (ROOT / "cells" / cell / f"{cell}.cdl").read_text().rstrip("\n")]
        src = db.Layout()
        src.read(str(ROOT / "build" / cell / f"{cell}.gds"))
        if merged.cell(cell) is not None:
            raise ValueError(f"cell {cell} twice in the library GDS")
        merged.create_cell(cell).copy_tree(src.cell(cell))
    write(out / f"{LIB}.lef", lef + ["END LIBRARY"])
    write(out / f"{LIB}.v", v)
    write(out / f"{LIB}.cdl", cdl)
    gds.parent.mkdir(parents=True, exist_ok=True)
    opt = db.SaveLayoutOptions()
    opt.gds2_write_timestamps = False  # the same cells give the same bytes
    merged.write(str(gds), opt)


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = ap.add_subparsers(dest="cmd", required=True)
    c = sub.add_parser("cell")
    c.add_argument("--cell", required=True)
    c.add_argument("--build", required=True)
    c.add_argument("--out", required=True)
    c.add_argument("--lib", required=True, help="a typical Liberty file holding the cell (thrumline_tt_1p20V_27C): "
                   "the specify paths' delays")
    c.add_argument("--spec", help="the spec file (default cells/CELL/CELL.spec.tcl)")
    lb = sub.add_parser("lib")
    lb.add_argument("--cells", required=True, help="cell names, space separated")
    lb.add_argument("--out", required=True)
    lb.add_argument("--gds", required=True)
    lb.add_argument("--views", help="the folder of the cell views, CELL/CELL.{lef,v} (default cells/)")
    a = ap.parse_args()
    try:
        if a.cmd == "cell":
            cell_views(a.cell, a.build, a.out, a.lib, a.spec)
        else:
            lib_views(a.cells.split(), a.out, a.gds, a.views)
    except (ValueError, FileNotFoundError, RuntimeError) as e:  # RuntimeError: klayout could not read
        sys.exit(f"views {a.cmd}: {e}")


if __name__ == "__main__":
    main()
