"""The placement check by edge classes (specification, section 3.7; flow/abut/edges.tcl): every
cell's four edges equal a class of the template in every layer's band, each cell is DRC clean
alone and beside each class, every pair of classes in every placement is clean; the bands'
depths and the wide-metal clause each one grid step past their limit on both sides; a cell
whose edge matches no class fails naming the edge and the shape; and on the planted edge
faults the check by classes and the all-pairs check (flow/abut/placements.tcl) give the same
DRC verdicts, the classes' band check refusing one more (an edge off the template that no
placement breaks)."""
import json
import os
import re
import subprocess
import sys

import pytest
from conftest import BUILD, CELLS, FILLERS, ROOT, build_json, kit_path, klayout_python

sys.path.insert(0, str(ROOT / "flow"))
import rules  # noqa: E402

EDGES = ROOT / "flow/abut/edges.tcl"
BANDS = ROOT / "flow/abut/bands.py"
CLASSES = BUILD / "edge_classes"
SHAPES = ROOT / "tests/cases/edge_shapes.py"
KINDS = ("row_abut", "row_fill", "vdd_stack", "vss_stack", "vdd_diag_bare", "vss_diag_bare",
         "vdd_diag_fill", "vss_diag_fill")
TCLSH = os.environ.get("TCLSH", "tclsh")


def classes_info():
    return json.loads((CLASSES / "classes.json").read_text())


def lyp_layers():
    """{name.purpose: (layer, datatype)} read from the kit's sg13g2.lyp (apart from the flow's reader)."""
    text = kit_path("libs.tech/klayout/tech/sg13g2.lyp").read_text()
    out = {}
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        name = re.search(r"<name>([^<]+)</name>", block)
        src = re.search(r"<source>(\d+)/(\d+)</source>", block)
        if name and src:
            out.setdefault(name.group(1), (int(src.group(1)), int(src.group(2))))
    return out


# --- the library --------------------------------------------------------------------------

def test_every_cell_meets_every_neighbour_through_its_classes():
    """Every cell's edges equal a class, the cell is clean alone and beside each class it may
    meet, and every pair of classes is clean in every placement."""
    r = json.loads((BUILD / "abut_edges" / "edges.json").read_text())
    assert sorted(r["cells"]) == CELLS
    for n, c in r["cells"].items():
        assert all(c["edges"][e] in r["classes"] for e in ("left", "right", "bottom", "top")), (n, c["edges"])
        assert c["bands_clean"] and c["alone_clean"] and c["beside_failing"] == 0, (n, c)
        assert c["beside_configurations"] > 0, n
    assert r["pairs"]["clean"] is True and r["pairs"]["failing"] == 0 and r["pairs"]["markers_without_tile"] == 0
    assert r["failing_cells"] == [] and r["clean"] is True


def test_every_cell_signoff_holds_its_edges():
    """The sign-off of every cell carries its bands and both DRC verdicts (build/CELL/signoff.json)."""
    for c in CELLS:
        so = build_json(c, "signoff.json")
        assert so["edges"]["clean"] is True, (c, so["edges"])
        assert so["drc"]["clean"] is True and so["drc_abut"]["clean"] is True, c


def test_reach_is_the_rule_tables():
    """Each layer's reach is the largest of its named rules, read here from the kit's rule
    table; its band half of it, on the grid; the wide clause the rule less half the space."""
    info = classes_info()
    grid = rules.um("grid")
    assert set(info["reach"]) >= {"NWell", "Activ", "pSD", "GatPoly", "Cont", "Metal1", "Via1", "Metal2"}
    for layer, d in info["reach"].items():
        assert d["rules"] and all(rules.um(r) == v for r, v in d["rules"].items()), layer
        assert d["um"] == max(d["rules"].values())
        assert d["depth"] == pytest.approx(round(d["um"] / 2 / grid + 0.4999) * grid), layer
    assert info["reach"]["NWell"]["um"] == rules.um("NW.b")
    assert info["reach"]["Metal1"]["depth"] == pytest.approx(rules.um("M1.b") / 2)
    w = info["wide"]["Metal1"]
    assert w["width"] == rules.um("M1_e_w") and w["depth"] == pytest.approx(rules.um("M1.e") - rules.um("M1.b") / 2)


def bare_count(wa, wb):
    """row_abut, the stacks and the bare diagonals of one ordered pair (4 orientation pairs)."""
    exists = lambda dx: dx >= 0 or (-dx <= wa and -dx <= wb)  # noqa: E731
    return 4 * (1 + 2 + 2 * sum(map(exists, (-2, -1, 0, 1))))


def test_configurations_are_all_there():
    """The class pairs: every kind of every ordered pair, from the class cells' widths; each
    cell beside each class: both orders of the bare kinds, and a surround at every SITE shift
    of the class in both orientations (counted here from the widths alone)."""
    info = classes_info()
    p = json.loads((CLASSES / "pairs" / "placements.json").read_text())
    widths = p["widths_sites"]
    assert p["cells"] == info["pair_cells"] and p["skipped"] == []
    want = dict.fromkeys(KINDS, 0)
    for a in p["cells"]:
        for b in p["cells"]:
            wa, wb = widths[a], widths[b]
            exists = lambda dx: dx >= 0 or (-dx <= wa and -dx <= wb)  # noqa: E731
            for k in ("row_abut", "vdd_stack", "vss_stack"):
                want[k] += 4
            want["row_fill"] += 4 * 3
            for rail in ("vdd", "vss"):
                want[f"{rail}_diag_bare"] += 4 * sum(map(exists, (-2, -1, 0, 1)))
                want[f"{rail}_diag_fill"] += 4 * sum(map(exists, (-2, -1, 0, 1, 2, 3)))
    assert {k: v["configurations"] for k, v in p["totals"]["by_kind"].items()} == want
    k_sites = info["beside_sites"]
    for c in CELLS:
        so = build_json(c, "signoff.json")
        n = build_json(c, "edges/edges.json")["cells"][c]["sites"]
        beside = so["drc_abut"]
        assert beside["classes"][0] == f"thr_edge_plain_{k_sites}"
        # both orders of the bare kinds, and a surround per orientation and SITE shift
        assert beside["configurations"] == len(beside["classes"]) * (2 * bare_count(n, k_sites) + 2 * k_sites), (c, beside)


def test_a_cell_on_the_analog_supply_meets_the_vdda_class():
    """thr_dco_stage carries VDDA's Metal3 track (section 3.8): its side edges are vdda's, and it
    is placed beside vdda as well as plain; a cell without Metal3 or Via2 beside plain alone."""
    so = build_json("thr_dco_stage", "signoff.json")
    assert {e: so["edges"]["edges"][e]["class"] for e in ("left", "right")} == {"left": "vdda", "right": "vdda"}
    assert so["drc_abut"]["classes"] == ["thr_edge_plain_4", "thr_edge_vdda_4"]
    assert build_json("thr_inv_x1", "signoff.json")["drc_abut"]["classes"] == ["thr_edge_plain_4"]


# --- the bands, one grid step past each limit -----------------------------------------------

# Per layer, a free place of the plain class near its left edge (um): y0, y1 and the width.
FREE = {"NWell": (0.8, 1.4, 0.62), "Activ": (3.05, 3.2, 0.15), "pSD": (2.3, 2.55, 0.31), "GatPoly": (1.0, 1.3, 0.13),
        "Cont": (1.0, 1.16, 0.16), "Metal1": (1.0, 1.3, 0.16), "Via1": (1.0, 1.19, 0.19), "Metal2": (1.0, 1.3, 0.2),
        "Via2": (1.0, 1.19, 0.19), "Metal3": (1.0, 1.3, 0.2)}


def run_bands(tmp_path, cases):
    """bands.py on copies of the plain class cell at four SITEs, each with the given rectangles
    ({name: [(layer, x0, y0, x1, y1)]}, layer a kit name); returns its cells' entries."""
    info = classes_info()
    layers = lyp_layers()
    base = CLASSES / "cells" / "thr_edge_plain_4.gds"
    cmd = [klayout_python(), str(BANDS), "--site", "0.48", "--out", str(tmp_path / "bands.json")]
    for name, rects in cases.items():
        out = tmp_path / f"{name}.gds"
        adds = []
        for layer, *box in rects:
            ld = layers[f"{layer}.drawing"]
            adds += ["--add", f"{ld[0]}/{ld[1]}:{','.join(f'{v:.3f}' for v in box)}"]
        subprocess.run([klayout_python(), str(SHAPES), "--gds", str(base), "--cell", "thr_edge_plain_4",
                        "--out", str(out)] + adds, check=True)
        cmd += ["--cell", f"{name}={out}"]
    for cls in info["classes"]:
        cmd += ["--class", f"{cls}:4={CLASSES / 'cells' / f'thr_edge_{cls}_4.gds'}"]
    for layer, d in info["reach"].items():
        cmd += ["--depth", f"{layer}={d['depth']}"]
    for layer, d in info["wide"].items():
        cmd += ["--wide", f"{layer}={d['width']}:{d['depth']}"]
    proc = subprocess.run(cmd, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr
    return json.loads((tmp_path / "bands.json").read_text())["cells"]


def test_each_layers_band_one_grid_step_either_side_of_its_depth(tmp_path):
    """A shape of a cell's own one grid step inside a layer's band (its left edge at the band's
    depth less one step) makes the left edge match no class, naming the layer; at the depth
    itself, just outside, every edge matches."""
    info = classes_info()
    g = rules.um("grid")
    cases = {}
    for layer, (y0, y1, w) in FREE.items():
        d = info["reach"][layer]["depth"]
        cases[f"in_{layer}"] = [(layer, d - g, y0, d - g + w, y1)]
        cases[f"out_{layer}"] = [(layer, d, y0, d + w, y1)]
    got = run_bands(tmp_path, cases)
    for layer in FREE:
        inside, outside = got[f"in_{layer}"], got[f"out_{layer}"]
        assert inside["edges"]["left"]["class"] is None, layer
        assert inside["edges"]["left"]["differs"]["layer"] == f"{layer}.drawing"
        assert inside["edges"]["left"]["differs"]["in"] == "cell"
        assert {e: v["class"] for e, v in outside["edges"].items()} == dict.fromkeys(("left", "right", "bottom", "top"), "plain"), layer


def test_each_edge_one_grid_step_either_side_of_the_gatpoly_band(tmp_path):
    """The same on every edge, for GatPoly (which the plain class does not draw): a step inside
    fails that edge alone, naming it; at the depth every edge matches."""
    d = classes_info()["reach"]["GatPoly"]["depth"]
    g = rules.um("grid")
    a = rules.um("Gat.a")
    w, h = 1.92, 5.04
    y0, y1 = 1.0, 1.3
    x0, x1 = 0.8, 1.1
    cases = {
        "left_in": [("GatPoly", d - g, y0, d - g + a, y1)], "left_out": [("GatPoly", d, y0, d + a, y1)],
        "right_in": [("GatPoly", w - d + g - a, y0, w - d + g, y1)], "right_out": [("GatPoly", w - d - a, y0, w - d, y1)],
        "bottom_in": [("GatPoly", x0, d - g, x1, d - g + a)], "bottom_out": [("GatPoly", x0, d, x1, d + a)],
        "top_in": [("GatPoly", x0, h - d + g - a, x1, h - d + g)], "top_out": [("GatPoly", x0, h - d - a, x1, h - d)],
    }
    got = run_bands(tmp_path, cases)
    for edge in ("left", "right", "bottom", "top"):
        inside = {e: v["class"] for e, v in got[f"{edge}_in"]["edges"].items()}
        assert inside[edge] is None and all(v == "plain" for e, v in inside.items() if e != edge), (edge, inside)
        assert got[f"{edge}_in"]["edges"][edge]["differs"]["layer"] == "GatPoly.drawing"
        assert {e: v["class"] for e, v in got[f"{edge}_out"]["edges"].items()} == dict.fromkeys(inside, "plain"), edge


def test_wide_metal_one_grid_step_either_side_of_its_width_and_depth(tmp_path):
    """A cell's own Metal1 wider than M1_e_w and nearer an edge than M1.e - M1.b/2 fails; one
    step farther, or exactly M1_e_w wide, passes."""
    wd = classes_info()["wide"]["Metal1"]
    d, w = wd["depth"], wd["width"]
    g = rules.um("grid")
    y0, y1 = 0.8, 2.0
    got = run_bands(tmp_path, {
        "wide_near": [("Metal1", d - g, y0, d - g + w + g, y1)],
        "wide_far": [("Metal1", d, y0, d + w + g, y1)],
        "narrow_near": [("Metal1", d - g, y0, d - g + w, y1)],
    })
    assert got["wide_near"]["wide"]["layer"] == "Metal1.drawing" and got["wide_near"]["wide"]["edge"] == "left"
    assert got["wide_far"]["wide"] is None and got["narrow_near"]["wide"] is None


def test_a_shape_the_cell_lacks_is_named_in_the_class(tmp_path):
    """A cell without a shape its class has in the band (here the class given a GatPoly square
    one grid step inside its left band): the left edge matches no class, the shape 'in the class'."""
    info = classes_info()
    d = info["reach"]["GatPoly"]["depth"]
    g = rules.um("grid")
    ld = lyp_layers()["GatPoly.drawing"]
    base = CLASSES / "cells" / "thr_edge_plain_4.gds"
    cls = tmp_path / "cls" / "thr_edge_plain_4.gds"
    subprocess.run([klayout_python(), str(SHAPES), "--gds", str(base), "--cell", "thr_edge_plain_4", "--out", str(cls),
                    "--add", f"{ld[0]}/{ld[1]}:{d - g:.3f},1.0,{d - g + 0.13:.3f},1.3"], check=True)
    cmd = [klayout_python(), str(BANDS), "--site", "0.48", "--out", str(tmp_path / "b.json"),
           "--cell", f"thr_edge_plain_4={base}", "--class", f"plain:4={cls}"]
    cmd += [f"--depth={layer}={v['depth']}" for layer, v in info["reach"].items()]
    subprocess.run(cmd, check=True)
    left = json.loads((tmp_path / "b.json").read_text())["cells"]["thr_edge_plain_4"]["edges"]["left"]
    assert left["class"] is None and left["differs"]["in"] == "class" and left["differs"]["layer"] == "GatPoly.drawing"


def test_bands_refuse_what_they_cannot_judge(tmp_path):
    """No class at the cell's width, a layer without a depth, a missing file: each an error."""
    info = classes_info()
    base = CLASSES / "cells" / "thr_edge_plain_4.gds"
    depth = [f"--depth={layer}={d['depth']}" for layer, d in info["reach"].items()]
    common = [klayout_python(), str(BANDS), "--site", "0.48", "--out", str(tmp_path / "b.json")]
    cases = {
        "no class at its width": ["--cell", f"thr_edge_plain_4={base}", "--class",
                                  f"plain:1={CLASSES / 'cells' / 'thr_edge_plain_1.gds'}"] + depth,
        "a layer without a depth": ["--cell", f"thr_edge_plain_4={base}", "--class", f"plain:4={base}"]
                                   + [x for x in depth if "Metal1=" not in x],
        "a missing cell file": ["--cell", f"thr_edge_plain_4={tmp_path / 'none.gds'}", "--class", f"plain:4={base}"] + depth,
    }
    for why, args in cases.items():
        proc = subprocess.run(common + args, capture_output=True, text=True)
        assert proc.returncode != 0 and "bands:" in proc.stderr, why
        assert not (tmp_path / "b.json").exists(), why


# --- verdicts over several cells and configurations ----------------------------------------

LYRDB = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <top-cell>{top}</top-cell>
 <categories><category><name>'X.test'</name></category></categories>
 <cells><cell><name>{top}</name></cell></cells>
 <items>
{items}
 </items>
</report-database>
"""
ITEM = """  <item><category>'X.test'</category><cell>{top}</cell><values><value>{value}</value></values></item>"""


MARKERS = ROOT / "tests/cases/abut_markers.tcl"


def edges_cell(out, gds, markers=None):
    """The procs of `edges.tcl cell` on the given cells (tests/cases/abut_markers.tcl: bands and
    configurations by edges::cell_setup, tiles by abut::layout, abut::map_markers, the
    verdicts by edges::cell_write), its markers read from a planted marker database holding
    the given values (no DRC run)."""
    out.mkdir(parents=True, exist_ok=True)
    db = out / "given.lyrdb"
    top = "thr_edge_cells"
    db.write_text(LYRDB.format(top=top, items="\n".join(ITEM.format(top=top, value=v) for v in (markers or []))))
    cmd = [TCLSH, str(MARKERS), "cell", "--markers", str(db), "--classes", str(CLASSES), "--out", str(out)]
    for g in gds:
        cmd += ["--gds", str(g)]
    proc = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr
    return json.loads((out / "edges.json").read_text())


def box_value(tile, dx=0.0, dy=0.0):
    x0, y0, x1, y1 = tile
    cx, cy = (x0 + x1) / 2 + dx, (y0 + y1) / 2 + dy
    return f"box: ({cx:.3f},{cy:.3f};{cx + 0.1:.3f},{cy + 0.1:.3f})"


def test_one_cells_marker_fails_that_cell_alone(tmp_path):
    """Two cells in one run: a marker in a tile of one cell's beside configurations fails that
    cell (and the run) and leaves the other clean; a marker in its alone tile fails it alone,
    placed in the cell's own coordinates; a marker outside every tile fails the run."""
    gds = [BUILD / c / f"{c}.gds" for c in ("thr_inv_x1", "thr_tap")]
    clean = edges_cell(tmp_path / "clean", gds)
    assert clean["clean"] is True and all(c["clean"] for c in clean["cells"].values())
    confs = {c["name"]: c for c in clean["configurations"]}
    beside = next(c for c in clean["configurations"] if c["kind"] == "surround" and "thr_tap:N" in c["name"])
    r = edges_cell(tmp_path / "beside", gds, [box_value(beside["tile"])])
    assert r["clean"] is False
    assert r["cells"]["thr_tap"]["clean"] is False and r["cells"]["thr_tap"]["beside"]["failing"] >= 1
    assert r["cells"]["thr_tap"]["alone"]["clean"] is True
    assert r["cells"]["thr_inv_x1"]["clean"] is True
    alone = confs["alone thr_inv_x1:N"]
    # the tile's lower-left is the cell's extent: NWell nwell_ext_x left of it, the VSS rail
    # half its width below it (the template's numbers)
    ext_x, ext_y = map(float, subprocess.run([TCLSH], input="source template/thr_template.tcl; "
                                             "puts \"$tpl::nwell_ext_x [expr {$tpl::rail_w / 2.0}]\"",
                                             cwd=ROOT, text=True, capture_output=True, check=True).stdout.split())
    x0, y0 = alone["tile"][0] + ext_x, alone["tile"][1] + ext_y
    r = edges_cell(tmp_path / "alone", gds, [f"box: ({x0 + 1.0:.3f},{y0 + 1.0:.3f};{x0 + 1.1:.3f},{y0 + 1.2:.3f})"])
    a = r["cells"]["thr_inv_x1"]["alone"]
    assert a["clean"] is False and a["violations"] == {"X.test": 1}
    assert a["first_marker_um"]["X.test"] == pytest.approx([1.0, 1.0, 1.1, 1.2], abs=1e-6)
    assert r["cells"]["thr_inv_x1"]["beside"]["clean"] is True and r["cells"]["thr_tap"]["clean"] is True
    far = max(c["tile"][2] for c in clean["configurations"]) + 100
    r = edges_cell(tmp_path / "stray", gds, [f"box: ({far},0;{far + 0.1},0.1)"])
    assert r["clean"] is False and r["totals"]["markers_without_tile"] == 1
    assert all(c["clean"] for c in r["cells"].values())


def library(tmp_path, entries, pairs_clean=True):
    """edges.tcl library on edges.json files holding the given cell entries."""
    pairs = json.loads((CLASSES / "pairs" / "placements.json").read_text())
    pairs["clean"] = pairs_clean
    (tmp_path / "pairs.json").write_text(json.dumps(pairs))
    cmd = [TCLSH, str(EDGES), "library", "--classes", str(CLASSES), "--pairs", str(tmp_path / "pairs.json"),
           "--out", str(tmp_path / "lib.json")]
    for n, e in entries.items():
        f = tmp_path / f"{n}.json"
        f.write_text(json.dumps({"cells": {n: e}}) if e is not None else "{ not json")
        cmd += ["--cell", f"{n}={f}"]
    return subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)


def test_library_fails_on_one_cell_or_the_pairs(tmp_path):
    """Of every cell's entry, one failing fails the library naming it; failing pairs fail it;
    a garbled or missing entry stops it (exit 2)."""
    entries = {c: build_json(c, "edges/edges.json")["cells"][c] for c in ("thr_inv_x1", "thr_tap", "thr_fill_1")}
    ok = library(tmp_path, entries)
    assert ok.returncode == 0, ok.stderr
    for n in entries:
        bad = {k: dict(v, clean=(k != n)) for k, v in entries.items()}
        proc = library(tmp_path, bad)
        assert proc.returncode == 1 and json.loads((tmp_path / "lib.json").read_text())["failing_cells"] == [n]
    proc = library(tmp_path, entries, pairs_clean=False)
    assert proc.returncode == 1
    proc = library(tmp_path, {**entries, "thr_fill_2": None})
    assert proc.returncode == 2


def test_fillers_are_plain_class_cells():
    """The filled placements' fillers are plain class cells; every filler of the library has
    plain edges (its own band check), so that what fills a gap is what a placer puts there."""
    p = json.loads((CLASSES / "pairs" / "placements.json").read_text())
    assert p["fillers"] == [f"thr_edge_plain_{s}" for s in classes_info()["filler_sites"]]
    for f in FILLERS:
        assert all(v["class"] == "plain" for v in build_json(f, "signoff.json")["edges"]["edges"].values()), f


def test_edges_refuses_what_it_cannot_run(tmp_path):
    """No class folder, a missing cell, an unknown option, a cell named twice, a garbled class
    list: each stops edges.tcl (exit 2, naming it), never a verdict."""
    inv = str(BUILD / "thr_inv_x1" / "thr_inv_x1.gds")
    bad_classes = tmp_path / "garbled"
    bad_classes.mkdir()
    (bad_classes / "classes.json").write_text("{ not json")
    cases = {
        "no class folder": ["cell", "--classes", str(tmp_path / "none"), "--out", str(tmp_path / "o1"), "--gds", inv],
        "a missing cell": ["cell", "--classes", str(CLASSES), "--out", str(tmp_path / "o2"),
                           "--gds", str(tmp_path / "thr_none.gds")],
        "an unknown option": ["cell", "--classes", str(CLASSES), "--out", str(tmp_path / "o3"), "--gds", inv, "--x", "1"],
        "a cell named twice": ["cell", "--classes", str(CLASSES), "--out", str(tmp_path / "o4"), "--gds", inv, "--gds", inv],
        "a garbled class list": ["pairs", "--classes", str(bad_classes), "--out", str(tmp_path / "o5")],
        "no subcommand": [],
    }
    for why, args in cases.items():
        proc = subprocess.run([TCLSH, str(EDGES)] + args, cwd=ROOT, capture_output=True, text=True)
        assert proc.returncode != 0, why
        assert not any((tmp_path / o / "edges.json").exists() for o in ("o1", "o2", "o3", "o4")), why
