"""The cell views (LEF, Verilog) and the merged library against the signed-off layout, the
extracted netlist and the spec. Run after `make`.

Each check returns a list of problems, so the same function judges the real views and a
planted-failure copy (which must be reported). Nothing here is shared with flow/views.py
or the characterizer (flow/bench.py, flow/liberty/): LEF, GDS, netlists and the Liberty are
read by this file's own code, and the Liberty's tables interpolated by it."""
import bisect
import functools
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from conftest import BUILD, CELLS, FRESH, ROOT, kit_path, spec

KIT = kit_path()
TECH_LEF = KIT / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
# GDS layer numbers of the routing metals (kit layer map sg13g2.map, drawn purpose);
# pins are datatype 2, their texts datatype 25.
METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134}
VDD = 1.2  # nominal supply of the sg13_lv devices
LIB = "thrumline"
# The specify delays' source: the typical corner's Liberty.
LIB_TT = FRESH / "lib" / f"{LIB}_tt_1p20V_27C.lib"
# A DCO stage's point (its spec has no bench slew or load): the slew of every other cell's
# bench, and one stage's IN as the load (the next stage of its ring).
RING_SLEW_PS, RING_LOAD_CELLS = 84, 1
# The corners the function is held against ngspice at (cornerMOSlv.lib sections).
CORNERS = ("mos_tt", "mos_ss")


def tool(var, default):
    return os.environ.get(var) or default


def need(path: Path) -> Path:
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing: run `make` first")
    return path


def pins_of(cell, use=None, direction=None):
    return [p["name"] for p in spec(cell)["pins"]
            if (use is None or p["use"] == use) and (direction is None or p["direction"] == direction)]


def signal_cells():
    return [c for c in CELLS if pins_of(c, use="signal")]


# ---------------------------------------------------------------- reading LEF
def nm(v: str) -> int:
    return round(float(v) * 1000)


def parse_lef(text: str) -> dict:
    """{"sites": {name: (w, h)}, "macros": {name: macro}}; a macro holds class, size (nm),
    site, pins {name: {direction, use, shape, gate, diff, model, rects {layer: [(l,b,r,t)]}}}
    and obs {layer: [rects]}."""
    lef = {"sites": {}, "macros": {}}
    macro = pin = site = pin_name = None
    where = None  # "port" or "obs" while reading shapes
    layer = None
    for raw in text.splitlines():
        w = raw.replace(";", " ").split()
        if not w or w[0].startswith("#"):
            continue
        k = w[0]
        if k == "SITE" and macro is None:
            site = w[1]
        elif site and k == "SIZE":
            lef["sites"][site] = (nm(w[1]), nm(w[3]))
        elif site and k == "END" and w[1:] == [site]:
            site = None
        elif k == "MACRO":
            macro = lef["macros"][w[1]] = {"pins": {}, "obs": {}}
        elif macro is None:
            continue
        elif k == "PIN":
            pin_name, pin = w[1], macro["pins"].setdefault(w[1], {"rects": {}})
        elif k in ("PORT", "OBS"):
            where, layer = ("port" if k == "PORT" else "obs"), None
        elif k == "LAYER" and where:
            layer = w[1]
            (pin["rects"] if where == "port" else macro["obs"]).setdefault(layer, [])
        elif k in ("RECT", "POLYGON") and where:
            shape = tuple(nm(v) for v in w[1:]) if k == "RECT" else ("POLYGON",) + tuple(w[1:])
            (pin["rects"] if where == "port" else macro["obs"])[layer].append(shape)
        elif k == "END":
            if where:
                where = None
            elif pin is not None and w[1:] == [pin_name]:
                pin = None
            else:
                macro = None
        elif pin is not None:
            keys = {"DIRECTION": "direction", "USE": "use", "SHAPE": "shape", "ANTENNAMODEL": "model"}
            if k in keys:
                pin[keys[k]] = w[1]
            elif k in ("ANTENNAGATEAREA", "ANTENNADIFFAREA"):
                key = "gate" if k == "ANTENNAGATEAREA" else "diff"
                if pin.get(key, float(w[1])) != float(w[1]):
                    pin[key + "_differs"] = True
                pin[key] = float(w[1])
                pin.setdefault(key + "_layers", []).append(w[3] if len(w) > 3 and w[2] == "LAYER" else None)
        elif k == "CLASS":
            macro["class"] = " ".join(w[1:])
        elif k == "SIZE":
            macro["size"] = (nm(w[1]), nm(w[3]))
        elif k == "SITE":
            macro["site"] = w[1]
    return lef


def routing_layers() -> set:
    return set(re.findall(r"^LAYER\s+(\S+)\s*\n\s*TYPE\s+ROUTING\b", need(TECH_LEF).read_text(), re.M))


# ---------------------------------------------------------------- reading GDS (klayout)
GDS_DUMP = r"""
import json, sys
import klayout.db as db
gds, cell, metals = sys.argv[1], sys.argv[2], json.loads(sys.argv[3])
ly = db.Layout(); ly.read(gds); top = ly.cell(cell)
def reg(l, d): return db.Region(top.begin_shapes_rec(ly.layer(l, d)))
bnd = reg(189, 4).bbox()
out = {"boundary": [bnd.left, bnd.bottom, bnd.right, bnd.top], "pins": [], "texts": [], "diff": {}, "obs_area": {}}
for name, num in metals.items():
    # what the LEF's OBS must cover on this layer: every drawn shape outside the pin shapes
    # (dbu^2, the database unit being 1 nm)
    out["obs_area"][name] = (reg(num, 0) - reg(num, 2)).merged().area()
    for p in reg(num, 2).each():
        b = p.bbox(); out["pins"].append([name, b.left, b.bottom, b.right, b.top, p.is_box()])
    it = top.begin_shapes_rec(ly.layer(num, 25))
    while not it.at_end():
        if it.shape().is_text():
            t = it.shape().text.transformed(it.trans()); out["texts"].append([name, t.string, t.x, t.y])
        it.next()
# Diffusion area of each net labelled on Metal1 or Metal2, from the drawn geometry: Activ
# not under GatPoly, contacted (Cont) from the net's Metal1; the net grows through Via1/Metal2.
m1 = (reg(8, 0) + reg(8, 2)).merged(); v1 = reg(19, 0); m2 = (reg(10, 0) + reg(10, 2)).merged()
diff = (reg(1, 0) - reg(5, 0)).merged(); cont = reg(6, 0)
for name, s, x, y in [t for t in out["texts"] if t[0] in ("Metal1", "Metal2")]:
    at = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
    net1 = m1.interacting(at) if name == "Metal1" else m1.interacting(v1.interacting(m2.interacting(at)))
    net2 = db.Region() if name == "Metal1" else m2.interacting(at)
    while True:
        n2 = m2.interacting(v1.interacting(net1)); n1 = m1.interacting(v1.interacting(n2)) + net1
        if n1.merged().area() == net1.merged().area() and n2.area() == net2.area(): break
        net1, net2 = n1.merged(), n2
    out["diff"][s] = diff.interacting(cont.interacting(net1)).area() * ly.dbu ** 2
print(json.dumps(out))
"""


@functools.lru_cache(maxsize=None)
def gds(cell, path=None) -> dict:
    path = need(BUILD / cell / f"{cell}.gds") if path is None else path
    py = tool("PYTHON_EXE", "python3")
    p = subprocess.run([py, "-c", GDS_DUMP, str(path), cell, json.dumps(METALS)], capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    return json.loads(p.stdout)


def lef_of(cell, text=None) -> dict:
    text = text if text is not None else need(FRESH / "cells" / cell / f"{cell}.lef").read_text()
    return parse_lef(text)["macros"].get(cell, {"pins": {}, "obs": {}})


def gds_pins(g) -> dict:
    """{(pin, layer): sorted rects} from GDS pin shapes and the text inside each; unlabelled
    shapes under pin None."""
    out = {}
    for layer, l, b, r, t, _ in g["pins"]:
        names = {s for ly, s, x, y in g["texts"] if ly == layer and l <= x <= r and b <= y <= t}
        out.setdefault((names.pop() if len(names) == 1 else None, layer), []).append((l, b, r, t))
    return {k: sorted(v) for k, v in out.items()}


# ---------------------------------------------------------------- reading the Liberty
def parse_liberty(text: str) -> dict:
    """The library group as {"kind", "args", "attrs": {name: value text}, "complex": {name:
    [argument texts]}, "groups": [group]}."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    toks = re.findall(r'"[^"]*"|[{}();:,]|[^\s{}();:,"]+', text)
    pos = 0

    def group(kind, args):
        nonlocal pos
        g = {"kind": kind, "args": args, "attrs": {}, "complex": {}, "groups": []}
        while toks[pos] != "}":
            name, sep = toks[pos], toks[pos + 1]
            pos += 2
            if sep == ":":
                g["attrs"][name] = toks[pos].strip('"')
                pos += 1
                if toks[pos] == ";":
                    pos += 1
                continue
            assert sep == "(", f"Liberty: {name} followed by {sep}"
            arg = []
            while toks[pos] != ")":
                if toks[pos] != ",":
                    arg.append(toks[pos].strip('"'))
                pos += 1
            pos += 1
            if toks[pos] == "{":
                pos += 1
                g["groups"].append(group(name, arg))
                pos += 1
            else:
                g["complex"][name] = arg
                pos += toks[pos] == ";"
        return g

    toks.append("}")
    top = group("top", [])
    return top["groups"][0]


def subgroups(g, kind, name=None) -> list:
    return [x for x in g["groups"] if x["kind"] == kind and (name is None or x["args"][:1] == [name])]


@functools.lru_cache(maxsize=None)
def liberty(path=LIB_TT) -> dict:
    return parse_liberty(need(path).read_text())


def lib_cell(lib, cell) -> dict:
    (c,) = subgroups(lib, "cell", cell)
    return c


def lib_table(g) -> tuple:
    """(index_1, index_2, rows) of a table group as floats."""
    def nums(args):
        return [float(v) for a in args for v in a.replace(",", " ").split()]
    i1, i2 = nums(g["complex"]["index_1"]), nums(g["complex"]["index_2"])
    rows = [nums([a]) for a in g["complex"]["values"]]
    return i1, i2, rows


def bilinear(table, x, y) -> float:
    """The table at (x, y) inside its indices, linear in each between the points around it."""
    i1, i2, rows = table
    assert i1[0] <= x <= i1[-1] and i2[0] <= y <= i2[-1], (x, y, i1, i2)
    r, c = max(bisect.bisect_left(i1, x) - 1, 0), max(bisect.bisect_left(i2, y) - 1, 0)
    u, v = (x - i1[r]) / (i1[r + 1] - i1[r]), (y - i2[c]) / (i2[c + 1] - i2[c])
    return ((1 - u) * (1 - v) * rows[r][c] + (1 - u) * v * rows[r][c + 1] + u * (1 - v) * rows[r + 1][c]
            + u * v * rows[r + 1][c + 1])


# ---------------------------------------------------------------- checks (each: list of problems)
def check_size(m, g) -> list:
    l, b, r, t = g["boundary"]
    if (l, b) != (0, 0):
        return [f"prBoundary origin ({l}, {b}) is not 0 0"]
    return [] if m.get("size") == (r - l, t - b) else [f"LEF SIZE {m.get('size')} nm != prBoundary {(r - l, t - b)} nm"]


def check_pin_shapes(m, g) -> list:
    want = gds_pins(g)
    have = {(p, layer): sorted(rs) for p, d in m["pins"].items() for layer, rs in d["rects"].items()}
    probs = [f"GDS pin shapes without one text: {v}" for (p, _), v in want.items() if p is None]
    probs += [f"GDS pin shape {s} on {layer} is not a rectangle" for layer, *s, box in g["pins"] if not box]
    for key in sorted(set(want) | set(have), key=str):
        if key[0] is not None and want.get(key, []) != have.get(key, []):
            probs.append(f"pin {key[0]} on {key[1]}: LEF {have.get(key, [])} != GDS {want.get(key, [])}")
    return probs


def check_obs(m, g) -> list:
    """OBS per layer against the GDS's drawn shapes outside the pins, by area (the LEF's OBS
    rectangles are a non-overlapping decomposition of them): an OBS that misses a wire lets
    the router over it."""
    probs = []
    for layer, want in sorted(g.get("obs_area", {}).items()):
        have = sum((r[2] - r[0]) * (r[3] - r[1]) for r in m["obs"].get(layer, []) if r[0] != "POLYGON")
        if have != want:
            probs.append(f"OBS on {layer}: {have} nm2 of rectangles, the GDS has {want} nm2 outside the pins")
    probs += [f"OBS LAYER {layer} without a shape" for layer, rs in m["obs"].items() if not rs]
    return probs


def check_pin_names(m, g) -> list:
    labels = {s for _, s, _, _ in g["texts"]}
    return ([f"LEF pin {p} has no GDS text" for p in sorted(set(m["pins"]) - labels)]
            + [f"GDS text {s} has no LEF pin" for s in sorted(labels - set(m["pins"]))])


def check_layers(m) -> list:
    ok = routing_layers()
    used = [(f"pin {p}", layer) for p, d in m["pins"].items() for layer in d["rects"]] + [("OBS", lay) for lay in m["obs"]]
    return [f"{what} on non-routing layer {layer}" for what, layer in used if layer not in ok]


def check_pin_attrs(m, s) -> list:
    probs = []
    for p in s["pins"]:
        d = m["pins"].get(p["name"])
        if d is None:
            probs.append(f"spec pin {p['name']} missing from LEF")
            continue
        if d.get("direction") != p["direction"].upper() or d.get("use") != p["use"].upper():
            probs.append(f"pin {p['name']}: DIRECTION {d.get('direction')} USE {d.get('use')}, spec {p['direction']} {p['use']}")
        if p["use"] in ("power", "ground") and d.get("shape") != "ABUTMENT":
            probs.append(f"power pin {p['name']} is not SHAPE ABUTMENT")
        if p["use"] == "signal" and p["direction"] == "input" and not (d.get("gate", 0) > 0 and d.get("model") == "OXIDE1"):
            probs.append(f"input {p['name']}: ANTENNAGATEAREA {d.get('gate')} model {d.get('model')}")
        if p["use"] == "signal" and p["direction"] == "output" and not d.get("diff", 0) > 0:
            probs.append(f"output {p['name']}: ANTENNADIFFAREA {d.get('diff')}")
        for key in ("gate", "diff"):
            # one area, stated for each layer the pin's port lies on (a router enters there)
            if d.get(key) is not None and (d.get(key + "_differs") or sorted(d[key + "_layers"], key=str)
                                           != sorted(d["rects"])):
                probs.append(f"pin {p['name']}: antenna {key} area on layers {d[key + '_layers']}, "
                             f"port on {sorted(d['rects'])}")
    if [p for p in m["pins"]] != [p["name"] for p in s["pins"]]:
        probs.append(f"LEF pin order {list(m['pins'])} is not the spec's")
    return probs


def cdl_gates(cell) -> dict:
    """{device: (gate net, m)} from the hand CDL."""
    out = {}
    for line in need(ROOT / "cells" / cell / f"{cell}.cdl").read_text().splitlines():
        w = line.split()
        if w and w[0][0] in "Mm" and len(w) > 5:
            mult = re.search(r"\bm=(\d+)", line)
            out[w[0]] = (w[2], int(mult.group(1)) if mult else 1)
    return out


def check_antenna(m, cell, s, g, tol=0.01) -> list:
    """Gate area from the spec's chosen sizes and the CDL's gate nets; diffusion area from
    the GDS geometry. Both independent of the extracted netlist that views.py reads."""
    probs = []
    gates = cdl_gates(cell)
    for p in s["pins"]:
        d = m["pins"].get(p["name"], {})
        if p["use"] != "signal":
            continue
        if p["direction"] == "input":
            want = sum(s["chosen"][dev] * s["devices"][dev]["l"] * mult
                       for dev, (gnet, mult) in gates.items() if gnet == p["name"])
            have = d.get("gate", 0)
            if abs(have - want) > tol * want:
                probs.append(f"{p['name']}: ANTENNAGATEAREA {have} != W*L {want:.6f}")
        if p["direction"] == "output":
            want, have = g["diff"].get(p["name"], 0), d.get("diff", 0)
            if abs(have - want) > tol * want:
                probs.append(f"{p['name']}: ANTENNADIFFAREA {have} != drawn diffusion {want:.6f}")
    return probs


def verilog_module(text, cell) -> str:
    m = re.search(rf"module {cell}\b.*?endmodule", text, re.S)
    return m.group(0) if m else ""


def check_arcs(vtext, cell) -> list:
    body = re.search(r"specify(.*?)endspecify", verilog_module(vtext, cell), re.S)
    # (A => Y), and an edge-sensitive path (posedge A => (Y : data)) of a clocked cell (the PFD)
    arcs = set(re.findall(r"\(\s*(?:(?:pos|neg)edge\s+)?(\w+)\s*=>\s*\(?\s*(\w+)", body.group(1) if body else ""))
    ins, outs = pins_of(cell, "signal", "input"), pins_of(cell, "signal", "output")
    if spec(cell).get("bench", {}).get("kind") == "dco":
        # a DCO stage's trim pins set its delay, not its function: no path from them
        # (tests/test_views_dco.py holds its paths against the Liberty's)
        ins = [i for i in ins if not re.fullmatch(r"T\d+", i)]
    if body is None:
        return ["no specify block"]
    return [f"no arc {i} => {o}" for i in ins for o in outs if (i, o) not in arcs]


def specify_point(cell, lib) -> dict:
    """The point a cell's specify delays are read at: {"slew_ns", "load_pf": {input: pF}}, from
    its spec's bench (slew_ps, load_ff, load_cells copies of the arc's input, each the
    Liberty's capacitance of that pin); a DCO stage's from its ring."""
    s, c = spec(cell), lib_cell(lib, cell)
    b = s.get("bench", {})
    if b.get("kind") == "dco":
        slew, load_ff, copies = RING_SLEW_PS, 0, RING_LOAD_CELLS
    else:
        slew, load_ff, copies = b["slew_ps"], b["load_ff"], b.get("load_cells", 0)
    caps = {p["args"][0]: float(p["attrs"].get("capacitance", 0)) for p in subgroups(c, "pin")}
    return {"slew_ps": slew, "load_ff": load_ff, "copies": copies, "slew_ns": slew / 1000,
            "load_pf": {i: load_ff / 1000 + copies * caps[i] for i in pins_of(cell, "signal", "input")}}


def point_pattern(pt, inputs) -> str:
    """The header's statement of the point in the spec's figures: the slew, then the load:
    load_ff and the load copies of the arc's input, each its Liberty capacitance (named, not
    printed), nothing more."""
    copies = f"{pt['copies']} x {inputs[0] if len(inputs) == 1 else 'the arc input'}'s capacitance"
    load = (f"{pt['load_ff']:g} fF" if not pt["copies"] else copies if not pt["load_ff"]
            else f"{pt['load_ff']:g} fF + {copies}")
    return rf"input transition {pt['slew_ps']:g} ps\b[^,]*, load {re.escape(load)}(?! \+)"


def specify_delays(vtext, cell) -> list:
    """[(condition or None, edge or None, input, output, output value or None, [delay texts])] of
    the module's specify paths: (A => Y) = (r, f); if (C) (A => Y) = (r, f); ifnone ...;
    (posedge A => (Y : 1'bV)) = d."""
    body = re.search(r"specify(.*?)endspecify", verilog_module(vtext, cell), re.S)
    out = []
    for m in re.finditer(r"(?:if\s*\((?P<cond>[^()]*)\)\s*|(?P<none>ifnone)\s+)?\(\s*(?:(?P<edge>posedge|negedge)\s+)?"
                         r"(?P<i>\w+)\s*=>\s*(?:\(\s*(?P<o2>\w+)\s*:\s*1'b(?P<v>[01])\s*\)|(?P<o>\w+))\s*\)\s*=\s*"
                         r"(?:\((?P<d2>[^()]*)\)|(?P<d1>[^;()]+));", body.group(1) if body else ""):
        cond = re.sub(r"\s+", " ", m["cond"].strip()) if m["cond"] else ("ifnone" if m["none"] else None)
        delays = [d.strip() for d in (m["d2"] if m["d2"] is not None else m["d1"]).split(",")]
        out.append((cond, m["edge"], m["i"], m["o2"] or m["o"], m["v"], delays))
    return out


def printed_within(text: str, value: float) -> bool:
    """A delay printed with six decimals (the timescale's 1 fs) is the value rounded to them:
    within half a unit of its last digit."""
    m = re.fullmatch(r"-?\d+\.(\d{6})", text)
    return bool(m) and abs(float(text) - value) <= 0.5e-6 + 1e-12


def timing_groups(c, out, inp, cond) -> list:
    """out's Liberty timing groups from inp: with sdf_cond cond, or (cond None or "ifnone")
    without `when`."""
    pins = subgroups(c, "pin", out)
    return [t for t in (subgroups(pins[0], "timing") if pins else []) if t["attrs"].get("related_pin") == inp
            and (t["attrs"].get("sdf_cond") == cond if cond not in (None, "ifnone") else "when" not in t["attrs"])]


def check_delays(vtext, cell, lib, lib_name=f"Liberty {LIB_TT.stem}") -> list:
    """Each specify path's delays are its Liberty arc's at the cell's point: (rise, fall) the
    arc's cell_rise and cell_fall (a DCO stage's `if` path the group whose sdf_cond is its
    condition, its `ifnone` the group without `when`); a PFD's edge path (a rising_edge arc)
    one delay, a set path's (1'b1) cell_rise, a clear path's (1'b0) cell_fall. Every Liberty
    timing arc has its path, and the header states the point and names the Liberty library."""
    c, pt = lib_cell(lib, cell), specify_point(cell, lib)
    paths = specify_delays(vtext, cell)
    probs, seen = [], set()
    for cond, edge, i, o, v, ds in paths:
        where = f"{cell} path {cond + ' ' if cond else ''}{edge + ' ' if edge else ''}{i} => {o}"
        groups = timing_groups(c, o, i, cond)
        if len(groups) != 1:
            probs.append(f"{where}: {len(groups)} Liberty timing groups")
            continue
        g = groups[0]
        seen.add((i, o, g["attrs"].get("sdf_cond")))
        if (edge == "posedge") != (g["attrs"].get("timing_type") == "rising_edge"):
            probs.append(f"{where}: the Liberty arc is {g['attrs'].get('timing_type', 'combinational')}")
        kinds = ["cell_rise", "cell_fall"] if edge is None else ["cell_rise" if v == "1" else "cell_fall"]
        if len(ds) != len(kinds):
            probs.append(f"{where}: {len(ds)} delays {ds}, the Liberty arc gives {kinds}")
            continue
        for kind, d in zip(kinds, ds):
            tables = subgroups(g, kind)
            if not tables:
                probs.append(f"{where}: the Liberty arc has no {kind}")
                continue
            want = bilinear(lib_table(tables[0]), pt["slew_ns"], pt["load_pf"][i])
            if not printed_within(d, want):
                probs.append(f"{where}: {kind} {d} ns, the Liberty's at the point {want:.9f} ns")
    arcs = {(t["attrs"].get("related_pin"), p["args"][0], t["attrs"].get("sdf_cond"))
            for p in subgroups(c, "pin") for t in subgroups(p, "timing")
            if t["attrs"].get("timing_type", "combinational") in ("combinational", "rising_edge")}
    probs += [f"{cell}: Liberty arc {i} -> {o}{' when ' + sc if sc else ''} has no specify path"
              for i, o, sc in sorted(arcs - seen, key=str)]
    # the header: the Liberty library and the point
    head = " ".join(ln.lstrip("/ ") for ln in vtext.split("`celldefine")[0].splitlines() if ln.startswith("//"))
    want = point_pattern(pt, sorted({i for _, _, i, _, _, _ in paths}))
    if arcs and not (f"{lib_name} at" in head and re.search(want, head)):
        probs.append(f"{cell}: the header does not state the point ({lib_name} at {want}): {head!r}")
    return probs


def check_parsers(vfile: Path, tmp: Path) -> list:
    """iverilog, yosys read_verilog and yosys read_slang accept the file, with and without
    USE_POWER_PINS."""
    probs = []
    for defs in ([], ["-DUSE_POWER_PINS"]):
        cmds = [[tool("IVERILOG", "iverilog"), *defs, "-o", str(tmp / "a.out"), str(vfile)],
                [tool("YOSYS", "yosys"), "-q", "-p", f"read_verilog {' '.join(defs)} {vfile}"],
                [tool("YOSYS", "yosys"), "-q", "-p", f"read_slang {' '.join(defs)} {vfile}"]]
        for cmd in cmds:
            p = subprocess.run(cmd, capture_output=True, text=True, cwd=tmp)
            if p.returncode:
                probs.append(f"{' '.join(cmd[:1] + cmd[-2:])}: exit {p.returncode}: {(p.stderr + p.stdout).strip()[-300:]}")
    return probs


def verilog_states(vfile: Path, cell, tmp: Path) -> list:
    """Outputs (as a string of 0/1/x per spec output) for every input state, by iverilog."""
    ins, outs = pins_of(cell, "signal", "input"), pins_of(cell, "signal", "output")
    n = len(ins)
    conns = [f".{p}(in[{k}])" for k, p in enumerate(ins)] + [f".{p}({p})" for p in outs]
    tb = tmp / "tb.v"
    tb.write_text(f"""`timescale 1ns/10ps
module tb;
  reg [{max(n, 1) - 1}:0] in;
  wire {', '.join(outs)};
  integer i;
  {cell} dut ({', '.join(conns)});
  initial for (i = 0; i < {2 ** n}; i = i + 1) begin
    in = i; #1 $display("STATE %0d %b", i, {{{', '.join(outs)}}});
  end
endmodule
""")
    sim = tmp / "tb.vvp"
    subprocess.run([tool("IVERILOG", "iverilog"), "-o", str(sim), str(tb), str(vfile)], check=True, capture_output=True)
    out = subprocess.run([tool("VVP", "vvp"), "-n", str(sim)], check=True, capture_output=True, text=True).stdout
    return [s for _, s in sorted((int(i), s) for i, s in re.findall(r"^STATE (\d+) (\S+)", out, re.M))]


def level(v: float) -> str:
    """A DC node voltage as a logic level: 1 above 0.9 VDD, 0 below 0.1 VDD, X between."""
    return "1" if v > 0.9 * VDD else "0" if v < 0.1 * VDD else "X"


def spice_states(cell, tmp: Path, corner: str) -> list:
    """The same, by ngspice operating points of the extracted netlist at corner (one run for
    every state): 1 above 0.9 VDD, 0 below 0.1 VDD, X between."""
    net = need(BUILD / cell / "extract" / f"{cell}.spice")
    ports = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", net.read_text(), re.M | re.I).group(1).split()
    ins, outs = pins_of(cell, "signal", "input"), pins_of(cell, "signal", "output")
    supplies = {p: (VDD if u == "power" else 0) for p, u in ((q["name"], q["use"]) for q in spec(cell)["pins"])
                if u != "signal"}
    lines = [f"* {cell} logic states", f".lib cornerMOSlv.lib {corner}", f".include {net}",
             f"XDUT {' '.join(ports)} {cell}"]  # nodes named as the ports: by pin name
    lines += [f"V{p} {p} 0 {v}" for p, v in supplies.items()] + [f"V{p} {p} 0 0" for p in ins]
    lines += [".control", "set num_threads=1"]
    for i in range(2 ** len(ins)):
        lines += [f"alter V{p} dc={VDD if i >> k & 1 else 0}" for k, p in enumerate(ins)]
        lines += ["op", f"echo STATE {i} " + " ".join(f"$&v({o})" for o in outs)]
    lines += [".endc", ".end"]
    (tmp / "deck.sp").write_text("\n".join(lines) + "\n")
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", tmp / ".spiceinit")
    p = subprocess.run([tool("NGSPICE", "ngspice"), "-b", "deck.sp"], cwd=tmp, capture_output=True, text=True,
                       env=dict(os.environ, PDK="ihp-sg13g2"))
    states = {}
    for i, vals in re.findall(r"^STATE (\d+) (.*)$", p.stdout, re.M):
        states[int(i)] = "".join(level(float(v)) for v in vals.split())
    assert len(states) == 2 ** len(ins), f"ngspice gave {len(states)} states: {p.stdout[-500:]}{p.stderr[-500:]}"
    return [states[i] for i in sorted(states)]


def check_function(vfile: Path, cell, tmp: Path, corner: str) -> list:
    ins = pins_of(cell, "signal", "input")
    v, s = verilog_states(vfile, cell, tmp), spice_states(cell, tmp, corner)
    if len(v) != len(s):
        return [f"Verilog gave {len(v)} states, SPICE {len(s)}"]
    return [f"{cell} at {corner}, inputs {ins}={i:0{max(len(ins), 1)}b}: Verilog {a}, extracted SPICE {b}"
            for i, (a, b) in enumerate(zip(v, s)) if a != b or "X" in b]


def check_same_files(committed: list, fresh_dir: Path) -> list:
    return [f"{f} differs from a fresh write" for f in committed
            if not f.is_file() or not (fresh_dir / f.name).is_file() or f.read_bytes() != (fresh_dir / f.name).read_bytes()]


def write_fresh_cell(cell, out: Path):
    subprocess.run([tool("PY", "python3"), "flow/views.py", "cell", "--cell", cell, "--build", str(BUILD / cell),
                    "--out", str(out), "--lib", str(need(LIB_TT).relative_to(ROOT))], cwd=ROOT, check=True)


# ---------------------------------------------------------------- the real views
@pytest.mark.parametrize("cell", CELLS)
def test_lef_geometry(cell):
    m, g = lef_of(cell), gds(cell)
    assert check_size(m, g) + check_pin_shapes(m, g) + check_pin_names(m, g) + check_layers(m) + check_obs(m, g) == []


@pytest.mark.parametrize("cell", CELLS)
def test_lef_pins_follow_spec(cell):
    m, s = lef_of(cell), spec(cell)
    assert m.get("class") == s["class"] and m.get("site") in parse_lef(need(FRESH / "cells" / cell / f"{cell}.lef")
                                                                      .read_text())["sites"]
    assert check_pin_attrs(m, s) == []
    assert check_antenna(m, cell, s, gds(cell)) == []


# Cells with timing arcs (inputs and outputs), and cells whose outputs are a function of their
# inputs (a tie's of none; a PFD's outputs are no function of its inputs: tests/test_pfd_views.py
# runs its sequence).
ARC_CELLS = [c for c in CELLS if pins_of(c, "signal", "input") and pins_of(c, "signal", "output")]
LOGIC_CELLS = [c for c in CELLS if pins_of(c, "signal", "output") and spec(c).get("bench", {}).get("kind") != "pfd"]
# Tap cells (supply pins only, no device): their DC test is that the rails draw no current.
TAPS = [c for c in CELLS if spec(c).get("class") == "CORE WELLTAP"]
# The most a tap's rails may draw at DC (A): nothing flows through its drawn layers; the bound
# is below the smallest DC current of any cell with devices in either Liberty (a few pA).
RAIL_LEAK_MAX_A = 1e-12


@pytest.mark.parametrize("cell", CELLS)
def test_verilog(cell, tmp_path):
    vfile = need(FRESH / "cells" / cell / f"{cell}.v")
    assert check_parsers(vfile, tmp_path) == []
    assert check_arcs(vfile.read_text(), cell) == []


def own_liberty(cell) -> Path:
    """The cell's own typical Liberty (make's build/liberty/CELL/lib/), which its view is
    written from before the library's files are merged (the CI's first stages)."""
    return BUILD / "liberty" / cell / "lib" / LIB_TT.name


@pytest.mark.parametrize("cell", ARC_CELLS)
def test_verilog_delays_are_the_liberty(cell):
    """Each specify path carries its Liberty arc's delays at the cell's point (specification,
    section 7), read from the cell's own Liberty."""
    assert check_delays(need(FRESH / "cells" / cell / f"{cell}.v").read_text(), cell, liberty(own_liberty(cell))) == []


def test_library_verilog_delays_are_the_merged_liberty():
    """The library's view carries every cell's module as its cell view does, the point stated
    above it, and its delays are the merged Liberty's."""
    lib_v = need(FRESH / "lib" / f"{LIB}.v").read_text()
    merged = liberty()
    for cell in ARC_CELLS:
        cell_v = need(FRESH / "cells" / cell / f"{cell}.v").read_text()
        assert verilog_module(lib_v, cell) == verilog_module(cell_v, cell)
        head = lib_v[:lib_v.index(f"module {cell} ")].rsplit("`endcelldefine", 1)[-1]
        assert "specify delays" in head and f"Liberty {LIB_TT.stem} " in head
        assert check_delays(cell_v, cell, merged) == [], cell


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", LOGIC_CELLS)
def test_verilog_function_matches_spice(cell, corner, tmp_path):
    """iverilog's outputs equal ngspice's DC levels on the extracted netlist in every input
    state, at the typical and the slow corner (a tie: its one state)."""
    assert check_function(need(FRESH / "cells" / cell / f"{cell}.v"), cell, tmp_path, corner) == []


def rail_current(cell, tmp: Path, corner: str, shunt_ohm=None) -> float:
    """The largest |I| a rail of a cell's extracted netlist draws at DC (VDD at 1.2 V, VSS at
    0), by an ngspice operating point at corner; shunt_ohm plants a resistor between them."""
    net = need(BUILD / cell / "extract" / f"{cell}.spice")
    ports = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", net.read_text(), re.M | re.I).group(1).split()
    supplies = {q["name"]: (VDD if q["use"] == "power" else 0) for q in spec(cell)["pins"]}
    lines = [f"* {cell} rails at DC", f".lib cornerMOSlv.lib {corner}", f".include {net}",
             f"XDUT {' '.join(ports)} {cell}"] + [f"V{p} {p} 0 {v}" for p, v in supplies.items()]
    if shunt_ohm:
        power = [p for p, v in supplies.items() if v]
        lines.append(f"Rshunt {power[0]} {next(p for p, v in supplies.items() if not v)} {shunt_ohm:.6e}")
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"echo RAIL {p} $&i(V{p})" for p in supplies] + [".endc", ".end"]
    (tmp / "deck.sp").write_text("\n".join(lines) + "\n")
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", tmp / ".spiceinit")
    p = subprocess.run([tool("NGSPICE", "ngspice"), "-b", "deck.sp"], cwd=tmp, capture_output=True, text=True,
                       env=dict(os.environ, PDK="ihp-sg13g2"))
    amps = [abs(float(v)) for v in re.findall(r"^RAIL \S+ (\S+)$", p.stdout, re.M)]
    assert len(amps) == len(supplies), p.stdout[-500:] + p.stderr[-500:]
    return max(amps)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", TAPS)
def test_tap_rails_draw_nothing(cell, corner, tmp_path):
    """A tap's rails draw at most RAIL_LEAK_MAX_A at DC on its extracted netlist, at the
    typical and the slow corner."""
    assert rail_current(cell, tmp_path, corner) <= RAIL_LEAK_MAX_A


@pytest.mark.parametrize("rail,want", [(VDD, "1"), (0.0, "0")])
def test_level_gate_edges(rail, want):
    """A level within 10 % of VDD of its rail: 9.9 % off is the level, 10.1 % is X."""
    toward = -1 if rail else 1
    assert level(rail + toward * 0.099 * VDD) == want
    assert level(rail + toward * 0.101 * VDD) == "X"


@pytest.mark.parametrize("side", [+1, -1], ids=["above", "below"])
def test_rail_leak_gate_edges(side, tmp_path):
    """A resistor planted between a tap's rails drawing 1 % over the bound fails it, 1 % under
    passes."""
    assert TAPS, "no tap cell (CLASS CORE WELLTAP) under cells/"
    amps = rail_current(TAPS[0], tmp_path, "mos_tt", shunt_ohm=VDD / (RAIL_LEAK_MAX_A * (1 + side * 0.01)))
    assert (amps <= RAIL_LEAK_MAX_A) == (side < 0), amps


def test_library_views(tmp_path):
    lef = parse_lef(need(FRESH / "lib" / f"{LIB}.lef").read_text())
    assert len(lef["sites"]) == 1 and sorted(lef["macros"]) == CELLS
    for cell in CELLS:
        assert lef["macros"][cell] == lef_of(cell), f"{cell}: library MACRO differs from the cell LEF"
    v = need(FRESH / "lib" / f"{LIB}.v")
    assert check_parsers(v, tmp_path) == []
    for cell in CELLS:
        assert verilog_module(v.read_text(), cell), f"no module {cell} in lib/{LIB}.v"
        assert check_arcs(v.read_text(), cell) == []
    cdl = need(FRESH / "lib" / f"{LIB}.cdl").read_text()
    assert sorted(re.findall(r"^\.SUBCKT\s+(\S+)", cdl, re.M | re.I)) == CELLS
    merged = need(BUILD / "lib" / f"{LIB}.gds")
    p = subprocess.run([tool("PYTHON_EXE", "python3"), "-c", "import sys, klayout.db as db; l = db.Layout(); "
                        "l.read(sys.argv[1]); print(' '.join(sorted(c.name for c in l.top_cells())))", str(merged)],
                       capture_output=True, text=True, check=True)
    assert p.stdout.split() == CELLS


def test_views_are_what_views_py_writes(tmp_path):
    """The views make wrote (build/fresh/) equal what flow/views.py writes now from the build
    (tests/test_fresh_views.py holds the committed ones to these)."""
    probs = []
    for cell in CELLS:
        write_fresh_cell(cell, tmp_path / cell)
        probs += check_same_files([FRESH / "cells" / cell / f"{cell}.{e}" for e in ("lef", "v")], tmp_path / cell)
    subprocess.run([tool("PY", "python3"), "flow/views.py", "lib", "--cells", " ".join(CELLS), "--views",
                    str(FRESH / "cells"), "--out", str(tmp_path / "lib"), "--gds", str(tmp_path / "lib" / f"{LIB}.gds")],
                   cwd=ROOT, check=True)
    probs += check_same_files([FRESH / "lib" / f"{LIB}.{e}" for e in ("lef", "v", "cdl")], tmp_path / "lib")
    assert probs == []


def test_lef_reads_in_openroad(tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_lef {TECH_LEF}\nread_lef {need(FRESH / 'lib' / (LIB + '.lef'))}\n")
    p = subprocess.run([tool("OPENROAD", "openroad"), "-exit", "-no_init", str(script)], capture_output=True, text=True,
                       cwd=tmp_path)
    out = p.stdout + p.stderr
    assert p.returncode == 0 and not re.search(r"\[(ERROR|WARNING)", out), out
    assert f"created {len(CELLS)} library cells" in out, out


# ---------------------------------------------------------------- planted failures
@pytest.fixture
def inv():
    cells = signal_cells()
    assert cells, "no cell with signal pins under cells/"
    cell = cells[0]
    return cell, need(FRESH / "cells" / cell / f"{cell}.lef").read_text()


def first_rect(text, pin):
    """The first RECT line of pin's PORT."""
    block = re.search(rf"^  PIN {pin}\n.*?^  END {pin}\n", text, re.M | re.S).group(0)
    return re.search(r"^\s*RECT .*$", block, re.M).group(0)


def nudge(line, k, d):
    w = line.split()
    w[k] = f"{float(w[k]) + d:.3f}"
    return line[:len(line) - len(line.lstrip())] + " ".join(w)


@pytest.mark.parametrize("d", [0.005, -0.005])
def test_planted_size_off_by_one_grid(inv, d):
    cell, text = inv
    head, macro = text.split(f"MACRO {cell}\n")
    size = re.search(r"SIZE (\S+) BY (\S+) ;", macro)
    w, h = (float(v) for v in size.groups())
    for bad_size in (f"SIZE {w + d:.3f} BY {h} ;", f"SIZE {w} BY {h + d:.3f} ;"):
        bad = head + f"MACRO {cell}\n" + macro.replace(size.group(0), bad_size)
        assert check_size(lef_of(cell, bad), gds(cell)), bad_size


@pytest.mark.parametrize("plant", ["one_rect_missing", "layer_empty", "rect_grown"])
def test_planted_obs(inv, plant):
    """An OBS that misses a drawn shape (one rectangle, or every one of a layer, as views.py
    once wrote Metal2) or covers more than the GDS fails check_obs; the committed one passes."""
    cell, text = inv
    m = lef_of(cell, text)
    assert check_obs(m, gds(cell)) == []
    obs = text[text.index("  OBS\n"):text.index(f"END {cell}\n")]
    last_layer = re.findall(r"^    LAYER (\S+) ;\n((?:\s+RECT .*\n)+)", obs, re.M)[-1]
    rects = last_layer[1].splitlines(keepends=True)
    if plant == "one_rect_missing":
        bad_obs = obs.replace(rects[0], "", 1)
    elif plant == "layer_empty":
        bad_obs = obs.replace(last_layer[1], "", 1)
    else:
        f = rects[0].split()
        grown = rects[0].replace(f" {f[3]} ", f" {float(f[3]) + 0.01:g} ", 1)
        bad_obs = obs.replace(rects[0], grown, 1)
    assert check_obs(lef_of(cell, text.replace(obs, bad_obs)), gds(cell)), plant


@pytest.mark.parametrize("plant", ["shift", "missing", "extra"])
def test_planted_pin_shape(inv, plant):
    cell, text = inv
    pin = pins_of(cell, "signal", "input")[0]
    rect = first_rect(text, pin)
    bad = {"shift": text.replace(rect, nudge(rect, 1, 0.005)),
           "missing": text.replace(rect + "\n", ""),
           "extra": text.replace(rect, rect + "\n" + nudge(nudge(rect, 2, 0.5), 4, 0.5))}[plant]
    assert bad != text and check_pin_shapes(lef_of(cell, bad), gds(cell))


def metal1_track() -> tuple:
    """(pitch in um, the axis a track is one pitch along: "y" for a horizontal layer, whose
    tracks are rows) of Metal1, from the kit's tech LEF."""
    layer = re.search(r"^LAYER Metal1\s*\n(.*?)^END Metal1", need(TECH_LEF).read_text(), re.M | re.S).group(1)
    pitch = float(re.search(r"^\s*PITCH\s+([\d.]+)", layer, re.M).group(1))
    direction = re.search(r"^\s*DIRECTION\s+(\w+)", layer, re.M).group(1)
    return pitch, {"HORIZONTAL": "y", "VERTICAL": "x"}[direction]


def move_port(text, pin, dx, dy) -> str:
    """The LEF text with every RECT of pin's PORT moved by (dx, dy) um."""
    block = re.search(rf"^  PIN {pin}\n.*?^  END {pin}\n", text, re.M | re.S).group(0)

    def moved(m):
        x0, y0, x1, y1 = (float(v) for v in m.group(2).split())
        return f"{m.group(1)}RECT {x0 + dx:.3f} {y0 + dy:.3f} {x1 + dx:.3f} {y1 + dy:.3f} ;"
    new, n = re.subn(r"^(\s*)RECT ([-\d. ]+?) ;", moved, block, flags=re.M)
    assert n >= 1
    return text.replace(block, new)


def test_planted_pin_one_track_off(inv):
    """A copy of a built cell's LEF with one input pin's whole PORT moved by one Metal1 track
    (specification, section 8.7): the pin is off its GDS shape and check_pin_shapes says so;
    the copy unmoved passes."""
    cell, text = inv
    pitch, axis = metal1_track()
    assert pitch > 0
    pin = pins_of(cell, "signal", "input")[0]
    assert check_pin_shapes(lef_of(cell, move_port(text, pin, 0, 0)), gds(cell)) == []
    bad = move_port(text, pin, *((pitch, 0) if axis == "x" else (0, pitch)))
    assert bad != text
    probs = check_pin_shapes(lef_of(cell, bad), gds(cell))
    assert probs and all(f"pin {pin} " in p for p in probs), probs


def test_planted_renamed_pin(inv):
    cell, text = inv
    pin = pins_of(cell, "signal", "input")[0]
    bad = text.replace(f"PIN {pin}\n", "PIN ZZ\n").replace(f"END {pin}\n", "END ZZ\n")
    assert check_pin_names(lef_of(cell, bad), gds(cell))


@pytest.mark.parametrize("where", ["pin", "obs"])
@pytest.mark.parametrize("layer", ["GatPoly", "Activ", "Cont"])
def test_planted_non_routing_layer(inv, where, layer):
    cell, text = inv
    shape = f"      LAYER {layer} ;\n        RECT 0.7 0.3 0.83 1.25 ;\n"
    if where == "pin":
        pin = pins_of(cell, "signal", "input")[0]
        bad = re.sub(rf"(  PIN {pin}\n.*?    PORT\n)", lambda m: m.group(1) + shape, text, count=1, flags=re.S)
    else:
        bad = text.replace("  OBS\n", "  OBS\n" + shape, 1) if "  OBS\n" in text else \
            text.replace(f"END {cell}\n", f"  OBS\n{shape}  END\nEND {cell}\n")
    assert bad != text and check_layers(lef_of(cell, bad))


@pytest.mark.parametrize("plant", ["direction", "use", "abutment", "gate", "diff"])
def test_planted_pin_attrs(inv, plant):
    cell, text = inv
    i, o = pins_of(cell, "signal", "input")[0], pins_of(cell, "signal", "output")[0]
    bad = {"direction": re.sub(rf"(PIN {i}\n\s*DIRECTION) INPUT", r"\1 OUTPUT", text),
           "use": re.sub(rf"(PIN {i}\n.*?USE) SIGNAL", r"\1 CLOCK", text, count=1, flags=re.S),
           "abutment": text.replace("SHAPE ABUTMENT ;\n", "", 1),
           "gate": re.sub(r".*ANTENNAGATEAREA.*\n", "", text, count=1),
           "diff": re.sub(r".*ANTENNADIFFAREA.*\n", "", text, count=1)}[plant]
    assert bad != text and check_pin_attrs(lef_of(cell, bad), spec(cell))


@pytest.mark.parametrize("key", ["ANTENNAGATEAREA", "ANTENNADIFFAREA"])
def test_planted_antenna_2x(inv, key):
    cell, text = inv
    bad = re.sub(rf"{key} (\S+)", lambda m: f"{key} {2 * float(m.group(1))}", text, count=1)
    assert bad != text and check_antenna(lef_of(cell, bad), cell, spec(cell), gds(cell))


def test_planted_wrong_function(inv, tmp_path):
    """The complement of the cell's function must disagree with the extracted netlist (a
    buffer in its place was no change when the first signal cell became thr_buf_x2)."""
    cell, _ = inv
    v = re.sub(r"assign (\w+) = ([^;]+);", r"assign \1 = ~(\2);", (FRESH / "cells" / cell / f"{cell}.v").read_text())
    (tmp_path / "bad.v").write_text(v)
    assert check_function(tmp_path / "bad.v", cell, tmp_path, "mos_tt")


def test_planted_syntax_error(inv, tmp_path):
    cell, _ = inv
    v = (FRESH / "cells" / cell / f"{cell}.v").read_text()
    (tmp_path / "bad.v").write_text(v.replace("endmodule", "endmodul", 1))
    probs = check_parsers(tmp_path / "bad.v", tmp_path)
    assert len(probs) == 6, probs  # every tool, with and without USE_POWER_PINS


def test_planted_missing_arc(inv):
    cell, _ = inv
    v = (FRESH / "cells" / cell / f"{cell}.v").read_text()
    assert check_arcs(re.sub(r"^\s*\(\w+ => \w+\).*\n", "", v, count=1, flags=re.M), cell)


def test_planted_stale_view(inv, tmp_path):
    cell, text = inv
    write_fresh_cell(cell, tmp_path / "fresh")
    stale = tmp_path / "stale" / f"{cell}.lef"
    stale.parent.mkdir()
    stale.write_text(text.replace("SYMMETRY X Y", "SYMMETRY X", 1))
    assert check_same_files([stale], tmp_path / "fresh")


@pytest.mark.parametrize("key", ["ANTENNAGATEAREA", "ANTENNADIFFAREA"])
@pytest.mark.parametrize("side", [+1, -1], ids=["above", "below"])
def test_antenna_tolerance_edges(inv, key, side):
    """1 % tolerance: the value 1.01 % off fails, 0.99 % off passes (against the real value)."""
    cell, text = inv
    m, s, g = lef_of(cell), spec(cell), gds(cell)
    pin = next(p for p, d in m["pins"].items() if ("gate" if key == "ANTENNAGATEAREA" else "diff") in d)
    want = (sum(s["chosen"][dev] * s["devices"][dev]["l"] * k for dev, (gn, k) in cdl_gates(cell).items() if gn == pin)
            if key == "ANTENNAGATEAREA" else g["diff"][pin])

    def planted(f):
        return re.sub(rf"(PIN {pin}\n.*?{key}) \S+", lambda x: f"{x.group(1)} {want * f:.8f}", text, count=1, flags=re.S)
    assert check_antenna(lef_of(cell, planted(1 + side * 0.0101)), cell, s, g)
    assert not check_antenna(lef_of(cell, planted(1 + side * 0.0099)), cell, s, g)


def kind_cell(kind):
    """The first cell with specify paths of a kind: "logic" (combinational), "pfd", "dco"."""
    hits = [c for c in ARC_CELLS if spec(c).get("bench", {}).get("kind", "logic") == kind]
    assert hits, f"no cell of kind {kind} under cells/"
    return hits[0]


def planted_delays(cell, plant) -> str:
    """The committed view with its first specify path's delays planted: "swapped" (rise and
    fall; a PFD: its first two paths' delays, a set and a clear), "halved" (the first delay)."""
    v = need(FRESH / "cells" / cell / f"{cell}.v").read_text()
    paths = re.findall(r"^.*=>.*= *(\([^()]*\)|[^;()]+);$", v, re.M)
    first = re.search(r"^.*=>.*$", v, re.M).group(0)
    if plant == "halved":
        d = re.search(r"= *\(?\s*([\d.]+)", first).group(1)
        return v.replace(first, first.replace(d, f"{float(d) / 2:.6f}", 1), 1)
    if paths[0].startswith("("):
        r, f = paths[0].strip("()").split(",")
        return v.replace(first, first.replace(paths[0], f"({f.strip()}, {r.strip()})"), 1)
    second = re.findall(r"^.*=>.*$", v, re.M)[1]
    return v.replace(first, first.replace(paths[0], paths[1]), 1).replace(second, second.replace(paths[1], paths[0]), 1)


@pytest.mark.parametrize("plant", ["swapped", "halved"])
@pytest.mark.parametrize("kind", ["logic", "pfd", "dco"])
def test_planted_delays_fail(kind, plant):
    """A view whose first path has its rise and fall swapped (a PFD: a set and a clear path's
    delays swapped), or one delay halved, is not the Liberty's; the committed one is."""
    cell = kind_cell(kind)
    assert check_delays(need(FRESH / "cells" / cell / f"{cell}.v").read_text(), cell, liberty()) == []
    bad = planted_delays(cell, plant)
    assert bad != need(FRESH / "cells" / cell / f"{cell}.v").read_text()
    assert check_delays(bad, cell, liberty())


def test_planted_point_fails():
    """A header stating another load than the one the delays are read at fails."""
    cell = kind_cell("logic")
    v = need(FRESH / "cells" / cell / f"{cell}.v").read_text()
    load = re.search(r"load ([\d.]+) fF", v).group(1)
    assert check_delays(v.replace(f"load {load} fF", f"load {float(load) * 2:g} fF", 1), cell, liberty())


@pytest.mark.parametrize("side", [+1, -1], ids=["above", "below"])
def test_printed_delay_gate_edges(side):
    """A delay printed to 1 fs is within half a femtosecond of the table's value: 1.01 half
    units off fails, 0.99 passes; a value with fewer than six decimals fails."""
    printed = "0.071235"
    assert not printed_within(printed, 0.071235 + side * 0.505e-6)
    assert printed_within(printed, 0.071235 + side * 0.495e-6)
    assert not printed_within("0.07124", 0.07124) and not printed_within("0.0712350", 0.071235)


# ---------------------------------------------------------------- pins and wires on Metal2
# A cell whose input and output pins land on Metal2 (over a Via1) and which wires a net on
# Metal2, as the row generator does where Metal1 cannot pass: made from a real cell's GDS.
METAL2_PLANT = r"""
import json, sys
import klayout.db as db
src, dst, cell, pins = sys.argv[1], sys.argv[2], sys.argv[3], sys.argv[4].split()
ly = db.Layout(); ly.read(src); top = ly.cell(cell); top.flatten(True)
L = {k: ly.layer(*v) for k, v in {"m1": (8, 0), "m1pin": (8, 2), "m1txt": (8, 25), "via1": (19, 0),
                                   "m2": (10, 0), "m2pin": (10, 2), "m2txt": (10, 25)}.items()}
def snap(v): return int(round(v / 5.0)) * 5
moved = {}
for pin in pins:
    txt = [s for s in top.shapes(L["m1txt"]).each() if s.is_text() and s.text.string == pin][0]
    t = txt.text
    box = [s for s in top.shapes(L["m1pin"]).each() if s.is_box() and s.box.contains(db.Point(t.x, t.y))][0]
    b = box.box
    top.shapes(L["m1pin"]).erase(box); top.shapes(L["m1txt"]).erase(txt)
    top.shapes(L["m2"]).insert(b); top.shapes(L["m2pin"]).insert(b)
    top.shapes(L["m2txt"]).insert(db.Text(pin, db.Trans(db.Vector(t.x, t.y))))
    cx, cy = snap(b.center().x), snap(b.center().y)
    top.shapes(L["via1"]).insert(db.Box(cx - 95, cy - 95, cx + 95, cy + 95))
    moved[pin] = [b.left, b.bottom, b.right, b.top]
bnd = db.Region(top.begin_shapes_rec(ly.layer(189, 4))).bbox()
# an internal Metal2 wire in a band clear of the moved pins
for y0 in range(bnd.top - 700, bnd.bottom, -100):
    wire = db.Box(bnd.left + 100, y0, bnd.right - 100, y0 + 200)
    if not any(db.Box(*r).overlaps(wire) or db.Box(*r).touches(wire) for r in moved.values()):
        break
top.shapes(L["m2"]).insert(wire)
opt = db.SaveLayoutOptions(); opt.gds2_write_timestamps = False
ly.write(dst, opt)
print(json.dumps({"pins": moved, "wire": [wire.left, wire.bottom, wire.right, wire.top]}))
"""


def test_metal2_pins_and_wires(tmp_path):
    """views.py on a cell with its signal pins on Metal2 and a Metal2 wire inside: the pins'
    PORT on Metal2 with their antenna areas stated there, the wire (and the Metal1 under the
    moved pins) in OBS, every shape where the GDS has it."""
    cells = signal_cells()
    assert cells, "no cell with signal pins under cells/"
    cell = cells[0]
    pins = pins_of(cell, "signal", "input")[:1] + pins_of(cell, "signal", "output")[:1]
    build = tmp_path / "build"
    (build / "extract").mkdir(parents=True)
    shutil.copy(need(BUILD / cell / "extract" / f"{cell}.spice"), build / "extract")
    p = subprocess.run([tool("PYTHON_EXE", "python3"), "-c", METAL2_PLANT, str(need(BUILD / cell / f"{cell}.gds")),
                        str(build / f"{cell}.gds"), cell, " ".join(pins)], capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    planted = json.loads(p.stdout)
    subprocess.run([tool("PY", "python3"), "flow/views.py", "cell", "--cell", cell, "--build", str(build), "--out",
                    str(tmp_path / "out"), "--spec", f"cells/{cell}/{cell}.spec.tcl", "--lib", str(need(LIB_TT))],
                   cwd=ROOT, check=True)
    m, s = lef_of(cell, (tmp_path / "out" / f"{cell}.lef").read_text()), spec(cell)
    g = gds(cell, str(build / f"{cell}.gds"))
    assert check_size(m, g) + check_pin_shapes(m, g) + check_pin_names(m, g) + check_layers(m) == []
    assert check_pin_attrs(m, s) + check_antenna(m, cell, s, g) == []
    for pin, box in planted["pins"].items():
        assert m["pins"][pin]["rects"] == {"Metal2": [tuple(box)]}, pin
        assert m["pins"][pin].get("gate_layers", m["pins"][pin].get("diff_layers")) == ["Metal2"], m["pins"][pin]
        # the pin's Metal1 stays in the cell, now as blockage
        cx, cy = (box[0] + box[2]) / 2, (box[1] + box[3]) / 2
        assert any(r[0] <= cx <= r[2] and r[1] <= cy <= r[3] for r in m["obs"].get("Metal1", [])), pin
    # the wire in the Metal2 OBS, beside the cell's own Metal2 (the row generator's), and the
    # OBS every shape the GDS has outside the pins
    wire = tuple(planted["wire"])
    covered = sum(max(0, min(r[2], wire[2]) - max(r[0], wire[0])) * max(0, min(r[3], wire[3]) - max(r[1], wire[1]))
                  for r in m["obs"].get("Metal2", []))
    assert covered == (wire[2] - wire[0]) * (wire[3] - wire[1])
    assert check_obs(m, g) == []


# ---------------------------------------------------------------- Verilog of every cell kind
KINDS = {  # function, pins (signal), the outputs per input state (state i: input k = bit k of i)
    "nand2": ("Y = !(A & B)", [("A", "input"), ("B", "input"), ("Y", "output")], ["1", "1", "1", "0"]),
    "buffer": ("Y = A", [("A", "input"), ("Y", "output")], ["0", "1"]),
    "inverter": ("Y = !A", [("A", "input"), ("Y", "output")], ["1", "0"]),
    "tiehi": ("L_HI = 1", [("L_HI", "output")], ["1"]),
    "tielo": ("L_LO = 0", [("L_LO", "output")], ["0"]),
}


# The writer's Liberty for a test cell: per input k, a timing group whose 2 x 2 cell_rise and
# cell_fall tables have the test point (84 ps, 4 fF) at their middle, so each delay is the mean
# of its four entries: rise 0.25 + k/100 ns, fall 0.08 + k/100 ns.
KIND_POINT = {"slew_ps": 84, "load_ff": 4}


def kind_liberty(cell, sig) -> str:
    ins, out = [n for n, d in sig if d == "input"], [n for n, d in sig if d == "output"][0]
    groups = []
    for k, i in enumerate(ins):
        tables = [f"""        {t} (tbl) {{
          index_1 ("0.042, 0.126");
          index_2 ("0.002, 0.006");
          values ("{a + k / 100:g}, {b + k / 100:g}", "{c + k / 100:g}, {d + k / 100:g}");
        }}""" for t, (a, b, c, d) in (("cell_rise", (0.1, 0.2, 0.3, 0.4)), ("cell_fall", (0.05, 0.07, 0.09, 0.11)))]
        groups.append(f"""      timing () {{
        related_pin : "{i}";
        timing_type : combinational;
{chr(10).join(tables)}
      }}""")
    pins = "".join(f"    pin ({i}) {{\n      direction : input;\n      capacitance : 0.002;\n    }}\n" for i in ins)
    return (f"library (kinds) {{\n  cell ({cell}) {{\n{pins}    pin ({out}) {{\n      direction : output;\n"
            + "\n".join(groups) + "\n    }\n  }\n}\n")


@pytest.mark.parametrize("kind", sorted(KINDS))
def test_verilog_of_every_cell_kind(kind, tmp_path, monkeypatch):
    """flow/views.py's module for each kind of the library's cells (two inputs, non-inverting,
    inverting, constant outputs): iverilog and Yosys read it with and without power pins, it
    has a specify path from every input to the output and none for a tie, each path's delays
    its Liberty arc's at the point (the mid-point of a planted table: known by hand), and
    iverilog gives the function's truth table."""
    function, sig, states = KINDS[kind]
    cell = f"thr_test_{kind}"
    pins = [{"name": n, "direction": d, "use": "signal"} for n, d in sig] + \
        [{"name": "VDD", "direction": "inout", "use": "power"}, {"name": "VSS", "direction": "inout", "use": "ground"}]
    cell_spec = {"cell": cell, "function": function, "pins": pins, "bench": KIND_POINT}
    lib = tmp_path / "kinds.lib"
    lib.write_text(kind_liberty(cell, sig))
    vfile = tmp_path / f"{cell}.v"
    # flow/views.py's own file writer, under the flow's Python (it needs the klayout module)
    script = ("import json, sys; sys.path.insert(0, 'flow'); import views; "
              "print('\\n'.join(views.cell_verilog(json.loads(sys.argv[1]), sys.argv[2])))")
    p = subprocess.run([tool("PY", "python3"), "-c", script, json.dumps(cell_spec), str(lib)],
                       cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    vfile.write_text(p.stdout)
    monkeypatch.setattr(sys.modules[__name__], "spec", lambda c: cell_spec)
    assert check_parsers(vfile, tmp_path) == []
    assert check_arcs(vfile.read_text(), cell) == []
    body = re.search(r"specify(.*?)endspecify", vfile.read_text(), re.S).group(1)
    ins = [n for n, d in sig if d == "input"]
    assert re.findall(r"\((\w+) => (\w+)\) = \(([\d.]+), ([\d.]+)\);", body) == \
        [(i, sig[-1][0], f"{0.25 + k / 100:.6f}", f"{0.08 + k / 100:.6f}") for k, i in enumerate(ins)]
    assert check_delays(vfile.read_text(), cell, parse_liberty(lib.read_text()), lib_name="Liberty kinds") == []
    assert verilog_states(vfile, cell, tmp_path) == states
    if kind.startswith("tie"):
        assert f"assign {sig[0][0]} = 1'b{states[0]};" in vfile.read_text()
        assert "specify delays" not in vfile.read_text()
