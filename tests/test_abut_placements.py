"""The check over placements (specification, section 3.7; flow/abut/placements.tcl): the kit's
reference cells in every configuration, clean; planted edge faults failing in exactly the
configurations the kit's rules say they break, and the check by edge classes
(flow/abut/edges.tcl, tests/test_abut_edges.py) giving the same DRC verdicts on them; a
verdict over many configurations failing when one of them fails; mirror images drawn once.
The library's own cells go through the check by edge classes; the all-pairs check of them
is `make abut_all`."""
import json
import os
import re
import subprocess
import sys

import pytest
from conftest import BUILD, CELLS, ROOT, build_json, kit_path, klayout_python

sys.path.insert(0, str(ROOT / "flow"))
import rules  # noqa: E402

KIT_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
KINDS = ("row_abut", "row_fill", "vdd_stack", "vss_stack", "vdd_diag_bare", "vss_diag_bare",
         "vdd_diag_fill", "vss_diag_fill")
FILLERS = sorted((c for c in CELLS if c.startswith("thr_fill_")), key=lambda c: -int(c.rsplit("_", 1)[1]))
PLACEMENTS = ROOT / "flow/abut/placements.tcl"


def lef_sizes(text):
    """MACRO -> (width, height) and SITE -> (width, height) of a LEF, in um."""
    macros = {m: (float(w), float(h)) for m, w, h in
              re.findall(r"^MACRO\s+(\S+)\s*\n(?:.*\n)*?\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.M)}
    sites = {s: (float(w), float(h)) for s, w, h in
             re.findall(r"^SITE\s+(\S+)\s*\n(?:.*\n)*?\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.M)}
    return macros, sites


def expected_counts(widths, bare_dx, fill_dx, gaps, fillable):
    """Configurations by kind for cells of the given widths (SITEs): each ordered pair in the
    4 orientation pairs; an overlap past either cell's width does not exist; the filled kinds
    only where the fillers fill every gap (fillable)."""
    n = dict.fromkeys(KINDS, 0)
    for wa in widths:
        for wb in widths:
            exists = lambda dx: dx >= 0 or (-dx <= wa and -dx <= wb)  # noqa: E731
            n["row_abut"] += 4
            n["vdd_stack"] += 4
            n["vss_stack"] += 4
            for rail in ("vdd", "vss"):
                n[f"{rail}_diag_bare"] += 4 * sum(map(exists, bare_dx))
                if fillable:
                    n[f"{rail}_diag_fill"] += 4 * sum(map(exists, fill_dx))
            if fillable:
                n["row_fill"] += 4 * len(gaps)
    return n


def failing(run):
    return {c["name"]: c["rules"] for c in run["configurations"] if c["verdict"] != "clean"}


# --- the kit's cells ---------------------------------------------------------------------

def test_kit_cells_sit_beside_any_neighbour():
    """The reference: the kit's inv_1, buf_1 and nand2_1 with its fillers, the same
    configurations (bare diagonals at -2..+1 SITEs, filled ones at -2..+3), all clean."""
    r = build_json("abut_kit", "placements.json")
    cells = ["sg13g2_inv_1", "sg13g2_buf_1", "sg13g2_nand2_1"]
    assert r["cells"] == cells and r["fillers"] == ["sg13g2_fill_4", "sg13g2_fill_2", "sg13g2_fill_1"]
    macros, sites = lef_sizes(kit_path(KIT_LEF).read_text())
    assert (r["site_um"], r["height_um"]) == pytest.approx(sites["CoreSite"])
    want = expected_counts([round(macros[c][0] / sites["CoreSite"][0]) for c in cells],
                           [-2, -1, 0, 1], [-2, -1, 0, 1, 2, 3], [1, 2, 3], True)
    assert {k: v["configurations"] for k, v in r["totals"]["by_kind"].items()} == want
    bad = failing(r)
    assert not bad and r["clean"] is True, f"kit reference: {len(bad)} configurations fail, e.g. {dict(list(bad.items())[:10])}"


# --- planted edge faults --------------------------------------------------------------------

BASE = "thr_inv_x1"
FAULTS = ("nwell_side", "tie_activ", "tie_psd")


def fault_cell(fault):
    return f"thr_fault_{fault}"


@pytest.fixture(scope="module")
def planted():
    """Copies of a signed-off cell with one template edge moved one grid step on the cell's
    own right side (tests/faults/abut_edge_damage.py), placed with the clean cell and the fillers
    in every configuration: one DRC run."""
    base = BUILD / BASE / f"{BASE}.gds"
    if not base.is_file():
        pytest.fail(f"{base.relative_to(ROOT)} is missing: run `make` first")
    out = BUILD / "abut_faults"
    step = rules.um("grid")
    cmd = [os.environ.get("TCLSH", "tclsh"), str(PLACEMENTS), "--out", str(out), "--top", "thr_abut_faults",
           "--gds", str(base)]
    for f in FAULTS:
        gds = out / "gds" / f"{fault_cell(f)}.gds"
        subprocess.run([klayout_python(), str(ROOT / "tests/faults/abut_edge_damage.py"), "--gds", str(base),
                        "--fault", f, "--step", str(step), "--out", str(gds)], check=True)
        cmd += ["--gds", str(gds)]
    for f in FILLERS:
        cmd += ["--filler-gds", str(BUILD / f / f"{f}.gds")]
    proc = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr
    return json.loads((out / "placements.json").read_text())


def own_right_faces(orient):
    """Where a cell's own right side lands once placed: DEF's FN and S mirror it to the left."""
    return "right" if orient in ("N", "FS") else "left"


def neighbour_on(conf, inst, side, widths, site):
    """Whether another cell of the configuration abuts inst's side in inst's row."""
    cell, _, x, y = inst
    edge = x + (widths[cell] * site if side == "right" else 0)
    for other in conf["insts"]:
        if other is inst or abs(other[3] - y) > 1e-6:
            continue
        ox0, ox1 = other[2], other[2] + widths[other[0]] * site
        if abs((ox0 if side == "right" else ox1) - edge) < 1e-6:
            return True
    return False


def dx_of(conf):
    m = re.search(r"\bdx=([-+]?\d+)", conf["name"])
    return int(m.group(1)) if m else None


def breaks_nwell_side(conf, widths, site):
    """NW.e: the ntap strip runs flush to the cell edges and the NWell reaches NW.e past them
    (template nwell_ext_x); one grid step short, the enclosure fails wherever no neighbour in
    the same row carries its NWell over that edge (a well across the rail starts far above the
    strip). Where a neighbour abuts, the wells merge and nothing else comes near: NW.b (a
    grid-step slit at dx=+1 across VDD) only ever adds to a configuration this already fails."""
    return any(i[0] == fault_cell("nwell_side") and
               not neighbour_on(conf, i, own_right_faces(i[1]), widths, site) for i in conf["insts"])


def breaks_tie_psd(conf, widths, site):
    """pSD.b: two ring side strips one SITE apart diagonally across VSS keep exactly pSD.b
    between their pSD (template ring_psd_out); one grid step more on the faulted side breaks
    it where that side faces the gap: A (bottom row) placed N, or B (flipped row) placed S.
    Everywhere else the pSD merges with a neighbour's or has nothing within pSD.b."""
    if conf["kind"] != "vss_diag_bare" or dx_of(conf) != 1:
        return False
    a, b = conf["insts"][0], conf["insts"][1]
    return (a[0] == fault_cell("tie_psd") and own_right_faces(a[1]) == "right") or \
           (b[0] == fault_cell("tie_psd") and own_right_faces(b[1]) == "left")


def breaks_tie_activ(conf, widths, site):
    """Nothing: the side strip's Activ one grid step past the edge merges with every
    neighbour's strip, which is flush with the shared edge (abutted, filled, stacked or
    diagonal at dx <= 0); the nearest other Activ (a diagonal neighbour's strip one SITE away
    across VSS) stays SITE - one step >= Act.b away; pSD still encloses it by ring_psd_out -
    one step >= pSD.c1 (checked below against the kit's rule table)."""
    return False


PREDICT = {"nwell_side": (breaks_nwell_side, {"NW.e", "NW.b"}),
           "tie_psd": (breaks_tie_psd, {"pSD.b"}),
           "tie_activ": (breaks_tie_activ, set())}


def test_tie_activ_fault_is_legal_by_the_rule_table():
    """The reasoning of breaks_tie_activ, in the kit's numbers and the template's."""
    step = rules.um("grid")
    site, psd_out = map(float, subprocess.run(
        [os.environ.get("TCLSH", "tclsh")], input="source template/thr_template.tcl; puts \"$tpl::site_w $tpl::ring_psd_out\"",
        cwd=ROOT, text=True, capture_output=True, check=True).stdout.split())
    assert site - step >= rules.um("Act.b")
    assert psd_out - step >= rules.um("pSD.c1")


@pytest.mark.parametrize("fault", FAULTS)
def test_planted_fault_fails_exactly_where_it_breaks_a_rule(planted, fault):
    """Every configuration holding the faulted cell fails if and only if the fault breaks a
    rule there (the prediction above, made from the configuration's cells and places alone),
    and then only by that fault's rules."""
    r = planted
    widths, site = r["widths_sites"], r["site_um"]
    breaks, fault_rules = PREDICT[fault]
    others = [f for f in FAULTS if f != fault]
    holding = [c for c in r["configurations"] if any(i[0] == fault_cell(fault) for i in c["insts"])]
    assert holding
    # judge this fault where no other fault can break anything
    alone = [c for c in holding if not any(PREDICT[o][0](c, widths, site) for o in others)]
    want = {c["name"] for c in alone if breaks(c, widths, site)}
    got = {c["name"] for c in alone if c["verdict"] != "clean"}
    assert got == want, f"{fault}: unexpected failures {sorted(got - want)[:10]}, missed {sorted(want - got)[:10]}"
    for c in alone:
        if c["name"] in got:
            assert set(c["rules"]) <= fault_rules, f"{c['name']}: {c['rules']}"


def test_planted_faults_leave_every_other_configuration_clean(planted):
    """Configurations that no fault breaks, the clean cell's own among them, stay clean; a
    configuration a fault breaks fails; no marker falls outside a tile."""
    r = planted
    widths, site = r["widths_sites"], r["site_um"]
    assert r["totals"]["markers_without_tile"] == 0
    for c in r["configurations"]:
        broken = any(PREDICT[f][0](c, widths, site) for f in FAULTS)
        assert (c["verdict"] != "clean") == broken, f"{c['name']}: {c['verdict']} {c['rules']}"
    assert r["clean"] is False
    assert any(c["verdict"] == "clean" and all(i[0] == BASE for i in c["insts"] if not i[0].startswith("thr_fill"))
               for c in r["configurations"])


def test_planted_faults_reach_diagonal_configurations(planted):
    """The pSD fault is seen by diagonal configurations only: no row of cells shows it."""
    bad = failing(planted)
    psd = [n for n in bad if fault_cell("tie_psd") in n and fault_cell("nwell_side") not in n]
    assert psd and all(n.startswith("vss_diag_bare dx=+1 ") for n in psd), psd


# --- the planted edge faults: both checks ----------------------------------------------------

EDGES = ROOT / "flow/abut/edges.tcl"
CLASSES = BUILD / "edge_classes"


@pytest.fixture(scope="module")
def planted_edges():
    """The edge faults of tests/faults/abut_edge_damage.py (one grid step on a copy's right side),
    through the check by classes: one run."""
    out = BUILD / "abut_faults_edges"
    step = rules.um("grid")
    gds = []
    for f in FAULTS:
        g = out / "gds" / f"thr_fault_{f}.gds"
        subprocess.run([klayout_python(), str(ROOT / "tests/faults/abut_edge_damage.py"), "--gds", str(BUILD / BASE / f"{BASE}.gds"),
                        "--fault", f, "--step", str(step), "--out", str(g)], check=True)
        gds.append(g)
    proc = subprocess.run([os.environ.get("TCLSH", "tclsh"), str(EDGES), "cell", "--classes", str(CLASSES), "--out", str(out)]
                          + sum((["--gds", str(g)] for g in [BUILD / BASE / f"{BASE}.gds"] + gds), []),
                          cwd=ROOT, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr
    return json.loads((out / "edges.json").read_text())


def test_planted_faults_same_drc_verdicts_as_the_all_pairs_check(planted_edges, planted):
    """Per planted cell, the check by classes fails its DRC (alone or beside a class) exactly
    where the all-pairs check (test_abut_placements.py's run of every pair with the clean cell
    and the fillers) fails a configuration holding it, with rules among the same fault's; the
    clean cell passes both."""
    fillers = set(planted["fillers"])
    old = {}
    for c in planted["configurations"]:
        cells = {i[0] for i in c["insts"]} - fillers - {BASE}
        # the fault alone in its configuration (with the clean cell and the fillers)
        if len(cells) == 1 and c["verdict"] != "clean":
            old.setdefault(cells.pop(), set()).update(c["rules"])
    for f in FAULTS:
        cell = f"thr_fault_{f}"
        e = planted_edges["cells"][cell]
        new_rules = set(e["alone"]["violations"]) | set(e["beside"]["violations"])
        drc_fails = not (e["alone"]["clean"] and e["beside"]["clean"])
        assert drc_fails == (cell in old), (f, new_rules, old.get(cell))
        if drc_fails:
            assert new_rules & old[cell], (f, new_rules, old[cell])
    base = planted_edges["cells"][BASE]
    assert base["clean"] is True


def test_planted_faults_each_fail_the_band_check_naming_the_edge(planted_edges):
    """Every planted cell's right edge (where its fault is) matches no class, the shape named on
    the faulted layer; its left edge, untouched, matches plain. tie_activ, which no placement
    breaks, is refused here alone: its edge is off the template."""
    layer = {"nwell_side": "NWell.drawing", "tie_activ": "Activ.drawing", "tie_psd": "pSD.drawing"}
    for f in FAULTS:
        e = planted_edges["cells"][f"thr_fault_{f}"]
        assert e["clean"] is False and e["bands"]["clean"] is False
        assert e["bands"]["edges"]["right"]["class"] is None
        assert e["bands"]["edges"]["right"]["differs"]["layer"] == layer[f]
        assert e["bands"]["edges"]["left"]["class"] == "plain"
    tie = planted_edges["cells"]["thr_fault_tie_activ"]
    assert tie["alone"]["clean"] and tie["beside"]["clean"]


def test_signoff_stops_on_an_edge_off_the_template(planted_edges):
    """cellflow's sign-off message for such a cell names the cell, the edge, the layer and the place."""
    import signoff  # noqa: E402
    msg = signoff.edge_miss("thr_fault_tie_psd", planted_edges["cells"]["thr_fault_tie_psd"]["bands"], "x")
    assert msg.startswith("thr_fault_tie_psd: its right edge matches no edge class of the template (pSD.drawing differs at (")
    assert "its left edge" not in msg


# --- the verdict over many configurations ---------------------------------------------------

LYRDB = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>test</description>
 <original-file/>
 <generator/>
 <top-cell>{top}</top-cell>
 <tags/>
 <categories>
  <category><name>'X.test'</name><description>planted</description><categories/></category>
 </categories>
 <cells><cell><name>{top}</name><variant/><layout-name/><references/></cell></cells>
 <items>
{items}
 </items>
</report-database>
"""
ITEM = """  <item><tags/><category>'X.test'</category><cell>{top}</cell><visited>false</visited>
   <multiplicity>1</multiplicity><comment/><image/><values><value>{value}</value></values></item>"""


MARKERS = ROOT / "tests/cases/abut_markers.tcl"


def verdict_with(markers, out):
    """The check's procs on one cell's configurations (tests/cases/abut_markers.tcl: set up and
    laid out by flow/abut/placements.tcl, then abut::map_markers), its markers read from a
    planted marker database holding the given values (no DRC run)."""
    top = "thr_abut_verdict"
    out.mkdir(parents=True, exist_ok=True)
    db = out / "planted.lyrdb"
    db.write_text(LYRDB.format(top=top, items="\n".join(ITEM.format(top=top, value=v) for v in markers)))
    proc = subprocess.run([os.environ.get("TCLSH", "tclsh"), str(MARKERS), "placements", "--markers", str(db),
                           "--out", str(out), "--top", top, "--gds", str(BUILD / BASE / f"{BASE}.gds")],
                          cwd=ROOT, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr
    return json.loads((out / "placements.json").read_text())


def test_one_failing_configuration_fails_the_verdict():
    """A marker in one tile fails the configuration drawn there (and its mirror images, which
    share its tile) and the verdict; every other configuration stays clean."""
    out = BUILD / "abut_verdict"
    clean = verdict_with([], out)
    assert clean["clean"] is True and clean["totals"]["failing"] == 0
    confs = clean["configurations"]
    assert len(confs) > 10
    victim = confs[len(confs) // 2]
    x0, y0, x1, y1 = victim["tile"]
    cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
    # the configurations drawn in that tile: the victim and its mirror images
    same = {c["name"] for c in confs if c["drawn_as"] == victim["drawn_as"]}
    assert victim["name"] in same
    one = verdict_with([f"box: ({cx:.3f},{cy:.3f};{cx + 0.1:.3f},{cy + 0.1:.3f})"], out)
    assert one["clean"] is False
    assert one["totals"]["failing"] == len(same) and one["totals"]["clean"] == len(confs) - len(same)
    assert failing(one) == {n: {"X.test": 1} for n in same}


def test_a_marker_outside_every_tile_fails_the_verdict():
    out = BUILD / "abut_verdict"
    clean = verdict_with([], out)
    far = max(c["tile"][2] for c in clean["configurations"]) + 100
    r = verdict_with([f"edge-pair: ({far},0;{far},1)|({far + 0.1},1;{far + 0.1},0)"], out)
    assert r["clean"] is False and r["totals"]["failing"] == 0
    assert r["totals"]["markers_without_tile"] == 1 and r["markers_without_tile"][0]["rule"] == "X.test"


def test_configurations_drawn_once_are_mirror_images():
    """A configuration not drawn in a tile of its own is its drawn twin mirrored about x, about
    y or both (its cells, orientations and places, and the spans its fillers fill): computed
    here apart from flow/abut/placements.tcl, on the class pairs' run."""
    r = json.loads((BUILD / "edge_classes" / "pairs" / "placements.json").read_text())
    widths, site = r["widths_sites"], r["site_um"]
    height = r["height_um"]
    fillers = set(r["fillers"])
    by_name = {c["name"]: c for c in r["configurations"]}
    flip_x = {"N": "FN", "FN": "N", "S": "FS", "FS": "S"}
    flip_y = {"N": "FS", "FS": "N", "FN": "S", "S": "FN"}

    def key(insts):
        x0 = min(i[2] for i in insts)
        y0 = min(i[3] for i in insts)
        cells, spans = [], {}
        for cell, o, x, y in insts:
            x, y = round(x - x0, 3), round(y - y0, 3)
            if cell in fillers:
                spans.setdefault(y, []).append((x, round(x + widths[cell] * site, 3)))
            else:
                cells.append((cell, o, x, y))
        merged = []
        for y, sp in sorted(spans.items()):
            sp.sort()
            cur = list(sp[0])
            for a, b in sp[1:]:
                if abs(a - cur[1]) < 1e-6:
                    cur[1] = b
                else:
                    merged.append((y, *cur))
                    cur = [a, b]
            merged.append((y, *cur))
        return sorted(cells), merged

    def images(insts):
        for mx in (False, True):
            for my in (False, True):
                out = []
                for cell, o, x, y in insts:
                    w = widths[cell] * site
                    if mx:
                        x, o = -(x + w), flip_x[o]
                    if my:
                        y, o = -(y + height), flip_y[o]
                    out.append((cell, o, x, y))
                yield key(out)

    twins = [c for c in r["configurations"] if c["drawn_as"] != c["name"]]
    assert twins and r["totals"]["drawn"] == len(r["configurations"]) - len(twins)
    for c in twins:
        d = by_name[c["drawn_as"]]
        assert d["drawn_as"] == d["name"] and d["tile"] == c["tile"]
        assert key([tuple(i) for i in d["insts"]]) in list(images([tuple(i) for i in c["insts"]])), c["name"]
        assert (c["verdict"], c["rules"]) == (d["verdict"], d["rules"])


def test_the_all_pairs_check_is_a_target_outside_make_test():
    """`make abut_all` runs the all-pairs check on every cell with the library's fillers; no
    stage of `make test` builds it (the check by edge classes stands for it there)."""
    env = {k: v for k, v in os.environ.items() if not k.startswith("MAKE") and k != "MFLAGS"}
    p = subprocess.run(["make", "--no-print-directory", "-n", "-B", "abut_all"], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    line = next(ln for ln in p.stdout.splitlines() if "placements.tcl --out build/abut_all" in ln
                or ("placements.tcl" in ln and "abut_all" in ln))
    text = p.stdout[p.stdout.index(line):]
    assert sorted(re.findall(r"--gds build/(\w+)/\1\.gds", text)) == CELLS
    assert sorted(re.findall(r"--filler-gds build/(\w+)/\1\.gds", text)) == sorted(FILLERS)
    for stage in ("stage-1-build", "stage-2-build", "stage-3-build"):
        q = subprocess.run(["make", "--no-print-directory", "-n", "-B", stage], cwd=ROOT, env=env,
                           capture_output=True, text=True)
        assert q.returncode == 0, q.stderr
        assert "build/abut_all" not in q.stdout, stage
        assert "edges.tcl pairs" in q.stdout or stage != "stage-3-build"
