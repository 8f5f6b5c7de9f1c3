"""Every figure printed in reports/*.md (the cell reports and the block report; the fresh
copies make wrote under build/fresh/), re-measured by independent decks
(tests/independent/figures/: own SPICE decks with .meas, own ngspice runner, own parsers of
the reports, the LEF, the DEF and the GDS; nothing shared with flow/) and compared tightly
enough to catch a factor of 2, a swapped edge and a min taken for a max. Planted reports
prove each of those fails; every gate is fed a case just past its limit on each side.

Simulated: both corners the cell reports print (mos_tt, mos_ss), every load (the target
load and FO4), ours and the kit cell's: tpLH, tpHL, energy per transition, peak I(VDD),
Cin, and their ratios; the block's post-route chain delay, its cell-level stage delays and
their sum, and the ratio; the block's PFD set edges post-route and on its own netlist, their
ratio and its outputs' levels (own deck block_pfd_edges.sp).
reports/kitcheck.md: NMOS Vth by Eq. 3.1 at every corner printed (own sweep and
extraction), rppd R; each row's target, tolerance and pass against the targets file.
reports/block_timing.md: OpenSTA with its own script and an SDC written from the conditions
the report prints (in -> out rise and fall, out transition, limit slacks and violations, at
tt and ss; the PFD's set paths, part by part, their arcs against its own reading of the
Liberty's tables, the clock pins' pulse widths; no parasitics and stage delays; Magic's C as
wire load), the SDF's PFD entries and its set edges in its own SDF simulation, the SPEF and Magic wire
C per net, OpenRCX with the kit's unused rules, the post-route chain with its coupling
grounded (ngspice), the SDF written here and simulated with its own testbench (with SDF,
without it against its own reading of the views' specify delays, without -ginterconnect), and
the list of RC files against the files (models, md5, links, setRC.tcl's counts, the kit's
LibreLane config). Runs in build/figcheck/ (about 10 s on 2 cores).
Not re-measured: sign-off verdicts (DRC/LVS clean/match) and the block's "flagged by the
kit deck" column, which are the kit decks' verdicts, not measurements; the conditions table
of reports/block_timing.md is what this check writes its SDC from (tests/test_block_timing.py
compares it with the block spec)."""
import os
import re
import shutil
import subprocess
import sys

import pytest
from conftest import BUILD, FRESH, ROOT

sys.path.insert(0, str(ROOT / "tests/independent/figures"))
import figcheck as F  # noqa: E402

RUN = BUILD / "figcheck"
CORNERS = ("mos_tt", "mos_ss")
CELL_REPORTS = {c: p.read_text() for c, p in F.cell_reports().items()}
PARSED = {c: F.parse_cell_report(t) for c, t in CELL_REPORTS.items()}
BLOCK_TEXT = (FRESH / "reports/block.md").read_text()
LABEL = {k: lab for lab, k in F.FIGURE_KEYS.items()}
TIE_LABEL = {k: lab for lab, k in F.TIE_KEYS.items()}
KEYS = list(F.FIGURE_KEYS.values())


def needed_files():
    out = [ROOT / "build/block/extract/thr_chain.spice", ROOT / "build/block/thr_chain.def",
           ROOT / "build/block/thr_chain.filled.gds", ROOT / "build/block/thr_chain.v",
           ROOT / "build/block/thr_chain.odb", F.BLOCK_SPEF]
    for c, rep in PARSED.items():
        out += [BUILD / c / "extract" / f"{c}.spice", BUILD / c / "ref/extract" / f"{rep['kit_cell']}.spice"]
    out += [BUILD / c / "extract" / f"{c}.spice" for c in F.parse_block_report(BLOCK_TEXT)["all_cells"]]
    return out


@pytest.fixture(scope="module")
def measured():
    missing = [str(p.relative_to(ROOT)) for p in needed_files() if not p.is_file()]
    if missing:
        pytest.fail(f"missing {', '.join(missing)}: run `make` and `make block` first")
    shutil.rmtree(RUN, ignore_errors=True)
    return F.measure_all(RUN, CORNERS)


def failing(measured, texts=None) -> dict:
    return {c["id"]: c for c in F.compare_all(measured, texts) if not c["ok"]}


# ---------------------------------------------------------------- the committed reports
@pytest.mark.parametrize("report", sorted(CELL_REPORTS) + ["block", "kitcheck", "block_timing"])
def test_printed_figures_agree(measured, report):
    checks = [c for c in F.compare_all(measured) if c["id"].startswith(f"{report}.")]
    assert checks
    bad = [f"{c['id']}: printed {c['printed']}, independent {c['measured']} ({c['how']})"
           for c in checks if not c["ok"]]
    assert not bad, "\n".join(bad)


def target_load(rep) -> str:
    return f"{rep['target_load_ff']:g} fF" + (f" + {rep['load_cells']} x cell" if rep["load_cells"] else "")


def figure_base(cell, f) -> str:
    if f["load"] == "tie":
        return f"{cell}.{f['corner']}.tie.{f['key']}"
    return f"{cell}.{f['corner']}.{f['load']}.{f['arc'] + '.' if f['arc'] else ''}{f['key']}"


@pytest.mark.parametrize("cell", sorted(CELL_REPORTS))
def test_every_cell_figure_is_compared(measured, cell):
    """Every row of the figures table (every corner, load and arc printed) has its ours, kit
    and ratio compared (a tie's zero-volt level has no ratio), every arc of the spec is
    printed, and the areas and sizes are compared."""
    ids = {c["id"] for c in F.compare_all(measured)}
    rep = PARSED[cell]
    assert {f["corner"] for f in rep["figures"]} <= set(CORNERS)
    if rep["kind"] == "tie":
        assert {f["key"] for f in rep["figures"]} == set(F.TIE_KEYS.values())
    else:
        assert {f["load"] for f in rep["figures"]} == {target_load(rep), "FO4"}
        arcs = [a["name"] for a in F.cell_arcs(cell)]
        assert {f["arc"] for f in rep["figures"]} == (set(arcs) if rep["multi"] else {None}) and \
            rep["multi"] == (len(arcs) > 1)
    for f in rep["figures"]:
        base = figure_base(cell, f)
        assert {f"{base}.ours", f"{base}.kit"} <= ids, base
        if f["ratio"] is not None:
            assert f"{base}.ratio" in ids, base
        if f["target"] is not None:
            assert {f"{base}.target", f"{base}.met"} <= ids, base
    for w in rep["worst"]:
        base = f"{cell}.{w['corner']}.{w['load']}.worst.{w['key']}"
        assert {f"{base}.ours", f"{base}.kit", f"{base}.ratio", f"{base}.ours.arc"} <= ids, base
    assert {f"{cell}.area.ours", f"{cell}.area.kit", f"{cell}.area.ratio"} <= ids
    assert {f"{cell}.size.{d}" for d in rep["sizes"]} <= ids and rep["sizes"]


def test_every_block_figure_is_compared(measured):
    ids = {c["id"] for c in F.compare_all(measured)}
    rep = F.parse_block_report(BLOCK_TEXT)
    assert {f"block.stage{i}" for i in range(len(rep["stages_ps"]))} <= ids
    assert len(rep["stages_ps"]) == len(rep["cells"])
    assert {"block.post_route.delay", "block.cell_level.sum", "block.ratio", "block.cell_area",
            "block.utilisation", "block.die.area", "block.core.area", "block.route_violations"} <= ids
    assert {f"block.density.{r}.measured" for r in rep["density"]} <= ids and rep["density"]
    assert {f"block.wire_c.{n}" for n in rep["wire_c_ff"]} <= ids
    assert {"block.chain.cells", "block.tie.ports"} <= ids
    assert {f"block.tie.{p}{x}" for p in rep["tie_levels"] for x in ("", ".level")} <= ids and rep["tie_levels"]
    pfd = rep["pfd"]
    assert pfd and sorted(pfd["edges"]) == ["fb_clk->dn", "ref_clk->up"]
    assert {f"block.pfd.{e}.{x}" for e in pfd["edges"] for x in ("post_route", "cell_level", "ratio")} <= ids
    assert {f"block.pfd.{o}.{x}" for o in ("up", "dn") for x in ("levels", "low")} | {"block.pfd.conditions"} <= ids


# The sections of reports/block.md whose figures compare_block checks (the DCO ring's: its own
# deck in tests/test_block_dco.py). A new section (new figures) fails here until its figures
# are checked too.
BLOCK_SECTIONS = ["Placement and routing", "Sign-off (the kit's KLayout decks)", "Density after fill", "Chain delay",
                  "Phase-frequency detector", "DCO ring"]


def test_no_unchecked_section_in_the_block_report():
    assert re.findall(r"^## (.*)$", BLOCK_TEXT, re.M) == BLOCK_SECTIONS


def test_nokit():
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    proc = subprocess.run([sys.executable, str(ROOT / "tests/independent/figures/figcheck.py"), "--out",
                           str(BUILD / "figcheck_nokit")], env=env, capture_output=True, text=True)
    assert proc.returncode != 0 and proc.stderr.startswith("nokit:"), proc.stderr


def test_no_flow_home_is_nokit():
    env = {k: v for k, v in os.environ.items() if k != "FLOW_HOME"}
    proc = subprocess.run([sys.executable, str(ROOT / "tests/independent/figures/figcheck.py"), "--out",
                           str(BUILD / "figcheck_nokit")], env=env, capture_output=True, text=True)
    assert proc.returncode != 0 and proc.stderr.startswith("nokit:"), proc.stderr


def test_no_klayout_python_is_nokit():
    env = {k: v for k, v in os.environ.items() if k != "PYTHON_EXE"}
    proc = subprocess.run([sys.executable, str(ROOT / "tests/independent/figures/figcheck.py"), "--out",
                           str(BUILD / "figcheck_nokit")], env=env, capture_output=True, text=True)
    assert proc.returncode != 0 and proc.stderr.startswith("nokit:"), proc.stderr


# ---------------------------------------------------------------- planted reports
def _like(old: str, value: float) -> str:
    """value printed with as many decimals as old."""
    return f"{value:.{len(old.split('.')[1]) if '.' in old else 0}f}"


def plant_cell(text: str, corner: str, load: str, key: str, side: str, new, arc=None) -> str:
    """The cell report with one figure cell replaced; new: a function of the printed text.
    arc: the row of that arc (a report of several arcs); load "tie": a tie's row."""
    if load == "tie":
        lead, col = [corner, TIE_LABEL[key]], {"ours": 2, "kit": 3, "ratio": 4}[side]
    else:
        lead = [corner, load] + ([arc] if arc else []) + [LABEL[key]]
        col = {"ours": 3, "kit": 4, "ratio": 5}[side] + (1 if arc else 0)
    out, hits = [], 0
    for ln in text.splitlines():
        cells = ln.strip().strip("|").split("|")
        if ln.startswith("|") and len(cells) == {2: 5, 3: 8, 4: 9}[len(lead)] and \
                [c.strip() for c in cells[:len(lead)]] == lead:
            cells[col] = f" {new(cells[col].strip())} "
            ln, hits = "|" + "|".join(cells) + "|", hits + 1
        out.append(ln)
    assert hits == 1, (corner, load, arc, key)
    return "\n".join(out) + "\n"


def cell_cases(target_only=True, sides=("ours", "kit")):
    """(cell, load, arc, side) of every arc report: arc None in a one-arc report (its rows
    carry no arc), each arc's name in a report of several."""
    for cell, rep in PARSED.items():
        if rep["kind"] == "tie":
            continue
        arcs = [a["name"] for a in F.cell_arcs(cell)] if rep["multi"] else [None]
        for load in (target_load(rep), "FO4"):
            if target_only and load == "FO4":
                continue
            for arc in arcs:
                for side in sides:
                    yield cell, load, arc, side


def case_id(cell, load, arc, key, side) -> str:
    return f"{cell}.mos_tt.{load}.{arc + '.' if arc else ''}{key}.{side}"


def measured_arc(measured, cell, load, arc, side) -> dict:
    m = measured["cells"][cell]["mos_tt"][load][side]
    return m[arc] if arc else next(iter(m.values()))


@pytest.mark.parametrize("factor", [2.0, 0.5], ids=["x2", "x0.5"])
@pytest.mark.parametrize("key", KEYS)
@pytest.mark.parametrize("cell,load,arc,side", list(cell_cases(sides=("ours", "kit", "ratio"))))
def test_planted_scaled_figure_fails(measured, cell, load, arc, side, key, factor):
    text = plant_cell(CELL_REPORTS[cell], "mos_tt", load, key, side, lambda s: _like(s, float(s) * factor), arc)
    assert case_id(cell, load, arc, key, side) in failing(measured, {cell: text})


@pytest.mark.parametrize("cell,load,arc,side", list(cell_cases(target_only=False)))
def test_planted_swapped_edges_fail(measured, cell, load, arc, side):
    """tpLH and tpHL swapped: the sign of tpLH - tpHL fails, and both delays fail where the
    two edges stand further apart than twice the delay tolerance (a buffer's edges may sit
    within 1 % of each other: there the sign is what tells them apart)."""
    rep = {(f["corner"], f["load"], f["arc"], f["key"]): f for f in PARSED[cell]["figures"]}
    lh, hl = rep[("mos_tt", load, arc, "tplh_ps")][side], rep[("mos_tt", load, arc, "tphl_ps")][side]
    text = plant_cell(CELL_REPORTS[cell], "mos_tt", load, "tplh_ps", side, lambda s: hl, arc)
    text = plant_cell(text, "mos_tt", load, "tphl_ps", side, lambda s: lh, arc)
    bad = failing(measured, {cell: text})
    want = {case_id(cell, load, arc, "tplh-tphl", side)}
    if abs(float(lh) / float(hl) - 1) > 2 * F.TOL["delay"]:
        want |= {case_id(cell, load, arc, "tplh_ps", side), case_id(cell, load, arc, "tphl_ps", side)}
    assert want <= set(bad)


@pytest.mark.parametrize("wrong", ["iabs_min_ua", "i_reverse_max_ua"],
                         ids=["min-of-abs", "largest-reverse-current"])
@pytest.mark.parametrize("cell,load,arc,side", list(cell_cases(target_only=False)))
def test_planted_min_for_max_peak_fails(measured, cell, load, arc, side, wrong):
    """Peak I(VDD) replaced by the min of |I(VDD)| over the cycle (simulated in the deck), or by
    the other extreme of the signed current (the largest current back into the supply)."""
    value = measured_arc(measured, cell, load, arc, side)[wrong]
    text = plant_cell(CELL_REPORTS[cell], "mos_tt", load, "ipeak_ua", side, lambda s: _like(s, value), arc)
    assert case_id(cell, load, arc, "ipeak_ua", side) in failing(measured, {cell: text})


@pytest.mark.parametrize("factor", [2.0, 0.5], ids=["x2", "x0.5"])
@pytest.mark.parametrize("cell", sorted(CELL_REPORTS))
def test_planted_tie_figure_fails(measured, cell, factor):
    """A tie's figure x2 or x0.5 fails (its 0 V level aside: 0 V scaled is 0 V). A cell with
    arcs has no tie rows."""
    rep = PARSED[cell]
    if rep["kind"] != "tie":
        assert not [f for f in rep["figures"] if f["load"] == "tie"]
        return
    for key in F.TIE_KEYS.values():
        if key == "v_out_v" and rep["output"] == "L_LO":
            continue
        for side in ("ours", "kit"):
            text = plant_cell(CELL_REPORTS[cell], "mos_tt", "tie", key, side, lambda s: _like(s, float(s) * factor))
            assert f"{cell}.mos_tt.tie.{key}.{side}" in failing(measured, {cell: text}), (key, side)


def arcs_apart(rep, load, key) -> bool:
    """The printed arcs of this figure differ by more than twice its tolerance."""
    v = [float(f["ours"]) for f in rep["figures"] if (f["corner"], f["load"], f["key"]) == ("mos_tt", load, key)]
    return max(v) / min(v) - 1 > 2 * F.TOL[F.FIGURE_TOL[key]]


@pytest.mark.parametrize("cell", sorted(CELL_REPORTS))
def test_planted_min_arc_for_worst_fails(measured, cell):
    """The worst-arc row given the smallest arc's figure (a min taken for the max) fails,
    for every worst row whose arcs stand apart (where they do not, either arc is the max).
    A one-arc report has no worst rows."""
    rep = PARSED[cell]
    if rep["kind"] != "arcs" or not rep["multi"]:
        assert not rep["worst"]
        return
    assert rep["worst"]
    for w in rep["worst"]:
        load, key = w["load"], w["key"]
        if w["corner"] != "mos_tt" or key not in ("tplh_ps", "tphl_ps", "energy_fj") or not arcs_apart(rep, load, key):
            continue
        lo = min(f[key] for f in measured["cells"][cell]["mos_tt"][load]["ours"].values())
        text, n = re.subn(rf"^(\| mos_tt \| {re.escape(load)} \| {re.escape(LABEL[key])} \| )([\d.]+)( \|)",
                          lambda g: g.group(1) + f"{lo:.2f}" + g.group(3), CELL_REPORTS[cell], flags=re.M)
        assert n == 1
        assert f"{cell}.mos_tt.{load}.worst.{key}.ours" in failing(measured, {cell: text}), (load, key)


@pytest.mark.parametrize("factor", [2.0, 0.5], ids=["x2", "x0.5"])
@pytest.mark.parametrize("cell", sorted(CELL_REPORTS))
def test_planted_area_fails(measured, cell, factor):
    a = PARSED[cell]["area"]["ours"][0]
    text = CELL_REPORTS[cell].replace(f"| area (um2) | {a} (", f"| area (um2) | {_like(a, float(a) * factor)} (", 1)
    assert text != CELL_REPORTS[cell]
    assert f"{cell}.area.ours" in failing(measured, {cell: text})


# block
def chain_delays(measured, part: str, edge: str) -> list:
    t = measured["block"][part][edge]
    return [b - a for a, b in zip(t, t[1:])]


def plant_post_route(text: str, new) -> str:
    out, n = re.subn(r"^(\| post-route .*\| )([\d.]+)( ps \|)$", lambda m: m.group(1) + new(m.group(2)) + m.group(3),
                     text, flags=re.M)
    assert n == 1
    return out


def plant_sum(text: str, new) -> str:
    out, n = re.subn(r"^(\| cell level .*\| )([\d.]+)( ps \|)$", lambda m: m.group(1) + new(m.group(2)) + m.group(3),
                     text, flags=re.M)
    assert n == 1
    return out


def plant_stage(text: str, i: int, new) -> str:
    def sub(m):
        stages = m.group(2).split(", ")
        stages[i] = new(stages[i])
        return m.group(1) + ", ".join(stages) + m.group(3)
    out, n = re.subn(r"^(Stage delays, cell level \(ps\): )(.*)(\.)$", sub, text, flags=re.M)
    assert n == 1
    return out


N_STAGES = len(F.parse_block_report(BLOCK_TEXT)["stages_ps"])


@pytest.mark.parametrize("factor", [2.0, 0.5], ids=["x2", "x0.5"])
def test_planted_block_scaled_fails(measured, factor):
    scale = lambda s: _like(s, float(s) * factor)  # noqa: E731
    assert "block.post_route.delay" in failing(measured, {"block": plant_post_route(BLOCK_TEXT, scale)})
    assert "block.cell_level.sum" in failing(measured, {"block": plant_sum(BLOCK_TEXT, scale)})
    for i in range(N_STAGES):
        assert f"block.stage{i}" in failing(measured, {"block": plant_stage(BLOCK_TEXT, i, scale)})
    ratio = BLOCK_TEXT.replace(f"| ratio post-route / cell-level sum | | {F.parse_block_report(BLOCK_TEXT)['ratio']} |",
                               f"| ratio post-route / cell-level sum | | "
                               f"{_like(F.parse_block_report(BLOCK_TEXT)['ratio'], float(F.parse_block_report(BLOCK_TEXT)['ratio']) * factor)} |")
    assert "block.ratio" in failing(measured, {"block": ratio})


def test_planted_block_swapped_edge_fails(measured):
    """The falling edge on `in` in place of the rising one the report states: the post-route
    delay, the sum and every single stage delay each fail. Where the chain's two edges come
    out closer than the check's tolerance (no number can tell them apart), the stated edge
    itself is planted: the report's "rises" turned "DOES NOT RISE" must fail."""
    post_rise = chain_delays(measured, "post_route", "rise")[0]
    post_fall = chain_delays(measured, "post_route", "fall")[0]
    if abs(post_fall / post_rise - 1) > F.TOL["chain"]:
        assert "block.post_route.delay" in failing(measured, {"block": plant_post_route(BLOCK_TEXT,
                                                                                        lambda s: _like(s, post_fall))})
    else:
        flipped, n = re.subn(r"^(\| post-route .*\| )rises( \()", r"\1DOES NOT RISE\2", BLOCK_TEXT, flags=re.M)
        assert n == 1
        assert "block.post_route.rises" in failing(measured, {"block": flipped})
    fall = chain_delays(measured, "cell_level", "fall")
    assert "block.cell_level.sum" in failing(measured, {"block": plant_sum(BLOCK_TEXT, lambda s: _like(s, sum(fall)))})
    for i, f in enumerate(fall):
        text = plant_stage(BLOCK_TEXT, i, lambda s: _like(s, f))
        assert f"block.stage{i}" in failing(measured, {"block": text}), (i, f)


@pytest.mark.parametrize("factor", [2.0, 0.5], ids=["x2", "x0.5"])
@pytest.mark.parametrize("row,pattern,cid", [
    ("cell area", r"^(\| cell area \| )([\d.]+)( um2 \|)$", "block.cell_area"),
    ("utilisation", r"^(\| utilisation \(cell area / core area\) \| )([\d.]+)( % \|)$", "block.utilisation"),
    ("density", r"^(\| M2\.j \| Metal2 \| >= 35 % \| )([\d.]+)( % \|)", "block.density.M2.j.measured"),
    ("wire C", r"^(Capacitance the routing adds .*?[:,] in )([\d.]+)(, )", "block.wire_c.in"),
])
def test_planted_block_layout_figure_fails(measured, row, pattern, cid, factor):
    text, n = re.subn(pattern, lambda m: m.group(1) + _like(m.group(2), float(m.group(2)) * factor) + m.group(3),
                      BLOCK_TEXT, flags=re.M)
    assert n == 1
    assert cid in failing(measured, {"block": text})


def test_planted_block_tie_level_fails(measured):
    """The tie port's voltage printed at the other rail fails the printed-value check; its
    logic level printed as the other one fails the rail check."""
    text, n = re.subn(r"(`lo` \(thr_tielo, logic 0\) )([\d.]+)( V)", r"\g<1>1.200\3", BLOCK_TEXT)
    assert n == 1
    assert "block.tie.lo" in failing(measured, {"block": text})
    text = BLOCK_TEXT.replace("`lo` (thr_tielo, logic 0)", "`lo` (thr_tielo, logic 1)")
    assert text != BLOCK_TEXT
    assert "block.tie.lo.level" in failing(measured, {"block": text})


def test_planted_block_chain_line_fails(measured):
    """A chain line naming another cell than the DEF places fails block.chain.cells."""
    text = BLOCK_TEXT.replace("-> thr_inv_x4 ->", "-> thr_inv_x1 ->", 1)
    assert text != BLOCK_TEXT
    assert "block.chain.cells" in failing(measured, {"block": text})


PFD_ROW = r"^(\| `ref_clk` -> `up` \(REF->UP\) \| {skip})([\d.]+)( \|| ps \|)"


@pytest.mark.parametrize("factor", [2.0, 0.5], ids=["x2", "x0.5"])
@pytest.mark.parametrize("skip,cid", [("", "block.pfd.ref_clk->up.post_route"),
                                      (r"[\d.]+ ps \| ", "block.pfd.ref_clk->up.cell_level"),
                                      (r"[\d.]+ ps \| [\d.]+ ps \| ", "block.pfd.ref_clk->up.ratio")],
                         ids=["post_route", "cell_level", "ratio"])
def test_planted_block_pfd_scaled_fails(measured, skip, cid, factor):
    text, n = re.subn(PFD_ROW.format(skip=skip), lambda m: m.group(1) + _like(m.group(2), float(m.group(2)) * factor)
                      + m.group(3), BLOCK_TEXT, flags=re.M)
    assert n == 1
    assert cid in failing(measured, {"block": text})


def test_planted_block_pfd_edges_swapped_fail(measured):
    """The two set edges' post-route delays swapped (they differ by more than the tolerance)."""
    rows = F.parse_block_report(BLOCK_TEXT)["pfd"]["edges"]
    a, b = rows["ref_clk->up"]["post_ps"], rows["fb_clk->dn"]["post_ps"]
    assert abs(float(a) / float(b) - 1) > F.TOL["chain"]
    text = BLOCK_TEXT.replace(f"(REF->UP) | {a} ps", f"(REF->UP) | {b} ps").replace(f"(FB->DN) | {b} ps",
                                                                                 f"(FB->DN) | {a} ps")
    assert {"block.pfd.ref_clk->up.post_route", "block.pfd.fb_clk->dn.post_route"} <= set(failing(measured,
                                                                                                 {"block": text}))


def test_planted_block_pfd_output_left_high_fails(measured):
    """up printed high at the end of the run (a reset that did not clear it)."""
    text, n = re.subn(r"(`up` [-\d.]+, [-\d.]+, )([-\d.]+)( V)", r"\g<1>1.200\3", BLOCK_TEXT)
    assert n == 1
    assert "block.pfd.up.levels" in failing(measured, {"block": text})


def test_unplanted_reports_pass_through_the_planting_path(measured):
    """The planting helpers with the printed value put back change nothing that fails."""
    cell = sorted(CELL_REPORTS)[0]
    load = f"{PARSED[cell]['target_load_ff']:g} fF"
    same = plant_cell(CELL_REPORTS[cell], "mos_tt", load, "tplh_ps", "ours", lambda s: s)
    assert not failing(measured, {cell: same, "block": plant_stage(BLOCK_TEXT, 0, lambda s: s)})


# ---------------------------------------------------------------- the gates, just past their limits
@pytest.mark.parametrize("kind,tol", [(k, v) for k, v in F.TOL.items()] + [(f"{k}-ratio", 2 * v) for k, v in F.TOL.items()])
@pytest.mark.parametrize("side", [+1, -1], ids=["above", "below"])
def test_agrees_gate(kind, tol, side):
    measured = 53.7
    assert not F.agrees(measured * (1 + side * (tol + 1e-6)), measured, tol)
    assert F.agrees(measured * (1 + side * (tol - 1e-6)), measured, tol)


@pytest.mark.parametrize("printed", ["9.677", "0.44", "24", "38.3", "15.207"])
@pytest.mark.parametrize("side", [+1, -1], ids=["above", "below"])
def test_rounds_to_gate(printed, side):
    half = 0.5 * 10 ** -(len(printed.split(".")[1]) if "." in printed else 0)
    assert not F.rounds_to(printed, float(printed) + side * (half + 1e-9))
    assert F.rounds_to(printed, float(printed) + side * (half - 1e-9))


def test_same_sign_gate():
    assert F.same_sign(0.01, 2.4) and F.same_sign(-0.01, -2.4)
    assert not F.same_sign(0.01, -0.01) and not F.same_sign(-0.01, 0.01)
    assert not F.same_sign(0.0, 2.4) and not F.same_sign(2.4, 0.0)


# ================================================================ reports/kitcheck.md
KITCHECK_TEXT = (FRESH / "reports/kitcheck.md").read_text()
KIT = F.parse_kitcheck_report(KITCHECK_TEXT)
VTH_CORNERS = sorted(KIT["vth"])


def test_every_kitcheck_figure_is_compared(measured):
    """Every row of the kit check (the three MOS corners and the resistor), and its target,
    tolerance and pass columns."""
    ids = {c["id"] for c in F.compare_all(measured)}
    assert VTH_CORNERS == ["mos_ff", "mos_ss", "mos_tt"] and list(KIT["rppd"]) == ["res_typ"]
    for kind, rows in (("vth", KIT["vth"]), ("rppd", KIT["rppd"])):
        for corner in rows:
            assert {f"kitcheck.{kind}.{corner}.{x}" for x in ("measured", "target", "tolerance", "pass")} <= ids


def test_kitcheck_unknown_row_is_an_error():
    text = KITCHECK_TEXT.replace("| rppd R W=1u", "| rhigh R W=1u")
    with pytest.raises(ValueError, match="unknown quantity"):
        F.parse_kitcheck_report(text)


def plant_row(text: str, header_start: str, pick, col: int, new) -> str:
    """The markdown table under header_start with column col of the one row pick(cells)
    selects replaced by new(old cell text)."""
    lines, hits, inside = text.splitlines(), 0, False
    for i, ln in enumerate(lines):
        if ln.startswith(header_start):
            inside = True
            continue
        if inside and not ln.startswith("|"):
            inside = False
        if inside and not ln.startswith("|---"):
            cells = [c.strip() for c in ln.strip().strip("|").split("|")]
            if pick(cells):
                cells[col] = new(cells[col])
                lines[i], hits = "| " + " | ".join(cells) + " |", hits + 1
    assert hits == 1, (header_start, hits)
    return "\n".join(lines) + "\n"


def _table_row(text: str, header_start: str, first: str) -> list:
    """The cells of the row whose first cell is first, in the table under header_start."""
    rows = [r for r in F._table_rows(text, header_start) if r[0] == first]
    assert len(rows) == 1, (header_start, first)
    return rows[0]


def first_number(new):
    """new applied to the first number in a cell's text, the rest kept."""
    return lambda cell: re.sub(r"[-+]?\d+(?:\.\d+)?", lambda m: new(m.group(0)), cell, count=1)


KIT_HEADER = "| quantity | corner | target | tolerance | measured | pass |"


def plant_kit(text: str, corner: str, new) -> str:
    return plant_row(text, KIT_HEADER, lambda c: c[1] == corner, 4, first_number(new))


def kit_failing(measured, text) -> set:
    return {c["id"] for c in F.compare_all(measured, {"kitcheck": text}) if not c["ok"]}


@pytest.mark.parametrize("factor", [2.0, 0.5], ids=["x2", "x0.5"])
@pytest.mark.parametrize("corner", VTH_CORNERS + ["res_typ"])
def test_planted_kitcheck_scaled_fails(measured, corner, factor):
    text = plant_kit(KITCHECK_TEXT, corner, lambda s: _like(s, float(s) * factor))
    kind = "rppd" if corner.startswith("res_") else "vth"
    assert f"kitcheck.{kind}.{corner}.measured" in kit_failing(measured, text)


def test_planted_kitcheck_swapped_corner_fails(measured):
    """The mos_ff and mos_ss values swapped: both fail."""
    ff, ss = KIT["vth"]["mos_ff"]["measured"], KIT["vth"]["mos_ss"]["measured"]
    text = plant_kit(plant_kit(KITCHECK_TEXT, "mos_ff", lambda s: ss), "mos_ss", lambda s: ff)
    assert {"kitcheck.vth.mos_ff.measured", "kitcheck.vth.mos_ss.measured"} <= kit_failing(measured, text)


@pytest.mark.parametrize("wrong", ["vth_at_min_gm_v", "v0_v"], ids=["min-gm-for-max-gm", "V0-without-VDS/2"])
@pytest.mark.parametrize("corner", VTH_CORNERS)
def test_planted_kitcheck_wrong_extraction_fails(measured, corner, wrong):
    """Eq. 3.1 with the tangent at the smallest gm instead of the largest, or V0 printed
    without the VDS/2 taken off (both from this run's own sweep)."""
    value = measured["kitcheck"][f"vth.{corner}"][wrong]
    text = plant_kit(KITCHECK_TEXT, corner, lambda s: f"{value:.4f}")
    assert f"kitcheck.vth.{corner}.measured" in kit_failing(measured, text)


@pytest.mark.parametrize("other", ["res_wcs", "res_bcs"])
def test_planted_kitcheck_rppd_other_corner_fails(measured, other):
    value = measured["kitcheck"][f"rppd.res_typ.{other}"]
    text = plant_kit(KITCHECK_TEXT, "res_typ", lambda s: f"{value / 1e3:.3f}")
    assert "kitcheck.rppd.res_typ.measured" in kit_failing(measured, text)


def test_planted_kitcheck_pass_flipped_fails(measured):
    text = plant_row(KITCHECK_TEXT, KIT_HEADER, lambda c: c[1] == "mos_tt", 5, lambda s: "NO")
    assert "kitcheck.vth.mos_tt.pass" in kit_failing(measured, text)


# ================================================================ reports/block_timing.md
TIMING_TEXT = (FRESH / "reports/block_timing.md").read_text()
TIMING = F.parse_block_timing_report(TIMING_TEXT)
TIMING_CORNERS = sorted(TIMING["paths"])
PATH_HEADER = "| corner | in rises (out rises) | in falls (out falls) |"
PATH_COL = {"rise": 1, "fall": 2, "out_slew_rise": 3, "slack": 4, "violations": 5}

# The sections of reports/block_timing.md whose figures compare_block_timing checks. A new
# section (new figures) fails here until its figures are checked too.
TIMING_SECTIONS = ["Conditions STA applied", "Corners and RC data", "Path delay in -> out", "PFD paths",
                   "STA against ngspice", "SDF"]


def test_no_unchecked_section_in_the_block_timing_report():
    assert re.findall(r"^## (.*)$", TIMING_TEXT, re.M) == TIMING_SECTIONS


def test_every_block_timing_figure_is_compared(measured):
    ids = {c["id"] for c in F.compare_all(measured)}
    assert TIMING_CORNERS == ["ss", "tt"]
    for c in TIMING_CORNERS:
        assert {f"block_timing.{c}.{x}" for x in ("delay_rise", "delay_fall", "out_slew_rise", "slack_max_transition",
                                                   "slack_max_capacitance", "violations", "liberty")} <= ids
    assert {f"block_timing.vs_spice.{x}" for x in ("sta", "spice", "error", "conditions")} <= ids
    assert {f"block_timing.steps.{x}" for x in ("post_route", "grounded", "grounded_step", "coupling_caps",
                                                 "coupling_ff", "magic_c", "magic_c_step", "rcx", "rcx_step")} <= ids
    assert {f"block_timing.no_parasitics.{x}" for x in ("sta", "spice", "error")} <= ids
    assert len(TIMING["stages"]) == len(F.parse_block_report(BLOCK_TEXT)["stages_ps"])
    assert {f"block_timing.stage{i}.{x}" for i in range(len(TIMING["stages"])) for x in ("sta", "spice")} <= ids
    # the block's signal nets: in, n1..n7, out, hi (thr_tiehi to the NAND2's B), lo (thr_tielo),
    # the PFD's ref_clk, fb_clk, up, dn, and the DCO ring's dco_n0..dco_n4, dco_t0..dco_t2, dco_out
    assert len(TIMING["wire_c"]) == 24
    assert {f"block_timing.wire_c.{n}.{x}" for n in TIMING["wire_c"] for x in ("rcx", "magic")} <= ids
    assert {"block_timing.wire_c.total.rcx", "block_timing.wire_c.total.magic"} <= ids
    assert len(TIMING["rules"]) == 5
    assert {f"block_timing.rules.{r}.{x}" for r in TIMING["rules"] for x in ("wire_c", "sta")} <= ids
    assert {f"block_timing.rc_files.{n}.{x}" for n, f in TIMING["rc_files"]["files"].items()
            for x in {"rules": ["models"], "link": ["link"], "setrc": ["counts"]}[f["kind"]]} <= ids
    assert {"block_timing.rc_files.md5", "block_timing.rc_files.no_platform_corner",
            "block_timing.rc_files.complete", "block_timing.tt.rules", "block_timing.ss.rules"} <= ids
    assert {f"block_timing.sdf.{x}" for x in ("entries", "format", "with_sdf", "with_sdf_vs_sta", "with_sdf_vs_printed_sta",
                                               "with_sdf_against", "no_sdf", "no_sdf_against", "no_interconnect",
                                               "no_interconnect_against", "interconnect_ps", "no_interconnect_errors",
                                               "messages", "warning_texts")} <= ids
    pfd = TIMING["pfd"]
    assert sorted(pfd["paths"]) == [(c, o) for c in ("ss", "tt") for o in ("dn", "up")]
    assert {f"block_timing.pfd.{c}.{o}.{x}" for c, o in pfd["paths"]
            for x in ("pins", "wire_in", "arc", "wire_out", "at_port", "out_slew", "table_slew", "table", "arc_is_table")} <= ids
    assert len(pfd["pulses"]) == 8 and {f"block_timing.pfd.{c}.{pin}.{e}" for c, pin, e in pfd["pulses"]} <= ids
    assert {"block_timing.pfd.sdf.iopaths"} | {f"block_timing.pfd.sdf.{o}.{x}" for o in ("up", "dn")
                                               for x in ("with_sdf", "with_sdf_vs_sta", "against", "without",
                                                         "without_against")} <= ids


def test_block_timing_sdc_is_written_from_every_condition():
    """Every row of the conditions table becomes one SDC command; an unknown row is an error."""
    sdc = F.sdc_from_conditions(TIMING["conditions"])
    assert len(sdc.splitlines()) == len(TIMING["conditions"])
    with pytest.raises(ValueError, match="unknown"):
        F.sdc_from_conditions({**TIMING["conditions"], "clock uncertainty": "0.01 ns"})


def timing_failing(measured, text) -> set:
    return {c["id"] for c in F.compare_all(measured, {"block_timing": text}) if not c["ok"]}


def plant_path(text: str, corner: str, col: str, new) -> str:
    return plant_row(text, PATH_HEADER, lambda c: c[0] == corner, PATH_COL[col], new)


def sub_once(text: str, pattern: str, new) -> str:
    """The first number after pattern's group 1 replaced by new(number); pattern must match once."""
    out, n = re.subn(pattern, lambda m: m.group(1) + new(m.group(2)) + m.group(3), text, flags=re.M)
    assert n == 1, pattern
    return out


# The rows of the simulation without SDF: in -> out, and the PFD's first output (up)
NO_SDF_CHAIN = r"^(\| without SDF \(the views' specify delays[^|]*\| )([\d.]+)( ps \| [-+][\d.]+ ps: each cell's )"
NO_SDF_PFD_UP = r"^(\| without SDF \(the views' specify delays[^|]*\| )([\d.]+)( ps \| [-+][\d.]+ ps \(the set path's )"

# (where, check id): where is ("path", corner, column), ("row", header, first cell, column) or
# ("re", pattern with groups (before)(number)(after))
SCALED = [
    (("path", "tt", "rise"), "block_timing.tt.delay_rise"),
    (("path", "tt", "fall"), "block_timing.tt.delay_fall"),
    (("path", "ss", "rise"), "block_timing.ss.delay_rise"),
    (("path", "ss", "fall"), "block_timing.ss.delay_fall"),
    (("path", "tt", "out_slew_rise"), "block_timing.tt.out_slew_rise"),
    (("path", "ss", "out_slew_rise"), "block_timing.ss.out_slew_rise"),
    (("re", r"^(\| tt \| (?:[^|]*\| ){3})([\d.]+)( ps, )"), "block_timing.tt.slack_max_transition"),
    (("re", r"^(\| tt \| (?:[^|]*\| ){3}[\d.]+ ps, )([\d.]+)( fF)"), "block_timing.tt.slack_max_capacitance"),
    (("re", r"^(\| STA \(tt, OpenRCX SPEF\) \| )([\d.]+)( ps)"), "block_timing.vs_spice.sta"),
    (("re", r"^(\| ngspice post-route \| )([\d.]+)( ps)"), "block_timing.vs_spice.spice"),
    (("re", r"^(\| error STA / ngspice - 1 \| )([-+][\d.]+)( %)"), "block_timing.vs_spice.error"),
    (("re", r"^(\| ngspice, post-route \(Magic C extraction as extracted\) \| )([\d.]+)( ps)"),
     "block_timing.steps.post_route"),
    (("re", r"^(\| ngspice, the same with .*? \| )([\d.]+)( ps)"), "block_timing.steps.grounded"),
    (("re", r"^(\| ngspice, the same with the \d+ capacitors between signal nets \()([\d.]+)( fF)"),
     "block_timing.steps.coupling_ff"),
    (("re", r"^(\| STA, Magic's capacitance .*? \| )([\d.]+)( ps)"), "block_timing.steps.magic_c"),
    (("re", r"^(\| STA, Magic's capacitance .*? ps \| )([-+][\d.]+)( ps)"), "block_timing.steps.magic_c_step"),
    (("re", r"^(\| STA, OpenRCX SPEF \(the figure above\) \| [\d.]+ ps \| )([-+][\d.]+)( ps)"),
     "block_timing.steps.rcx_step"),
    (("re", r"^(The cells' timing model .*?, )([\d.]+)( ps against)"), "block_timing.no_parasitics.sta"),
    (("re", r"^(The cells' timing model .*? ps against )([\d.]+)( ps)"), "block_timing.no_parasitics.spice"),
    (("re", r"^(The cells' timing model .*? ps \()([-+][\d.]+)( %)"), "block_timing.no_parasitics.error"),
    (("re", r"^(Stage delays, no parasitics, STA / ngspice \(ps\): )([\d.]+)(/)"), "block_timing.stage0.sta"),
    (("re", r"^(Stage delays, no parasitics, STA / ngspice \(ps\): [\d.]+/)([\d.]+)(,)"), "block_timing.stage0.spice"),
    (("re", r"^(Wire capacitance per net .*?[:,] in )([\d.]+)(/)"), "block_timing.wire_c.in.rcx"),
    (("re", r"^(Wire capacitance per net .*?[:,] in [\d.]+/)([\d.]+)(,)"), "block_timing.wire_c.in.magic"),
    (("re", r"^(Wire capacitance per net .*?; total )([\d.]+)(/)"), "block_timing.wire_c.total.rcx"),
    (("re", r"^(Wire capacitance per net .*?; total [\d.]+/)([\d.]+)(\.)"), "block_timing.wire_c.total.magic"),
    (("re", r"^(\| kit ihp-sg13g2\.max\.magic\.rules \| )([\d.]+)( fF)"),
     "block_timing.rules.kit ihp-sg13g2.max.magic.rules.wire_c"),
    (("re", r"^(\| kit ihp-sg13g2\.max\.magic\.rules \| [\d.]+ fF \| )([\d.]+)( ps)"),
     "block_timing.rules.kit ihp-sg13g2.max.magic.rules.sta"),
    (("re", r"^(\| \(Magic's C extraction, the ngspice reference\) \| [\d.]+ fF \| )([\d.]+)( ps)"),
     "block_timing.rules.(Magic's C extraction, the ngspice reference).sta"),
    (("re", r"^(\| with SDF \| )([\d.]+)( ps \| [-+][\d.]+ ps \(limit [\d.]+ ps\) \|)$"), "block_timing.sdf.with_sdf"),
    (("re", r"^(\| with SDF, without -ginterconnect \| )([\d.]+)( ps)"), "block_timing.sdf.no_interconnect"),
    (("re", r"^(\| with SDF, without -ginterconnect .*?\()([\d.]+)( ps on this path)"),
     "block_timing.sdf.interconnect_ps"),
    (("re", r"^(\| tt \| `ref_clk` -> p0 REF->UP -> `up` \| )([\d.]+)( ps)"), "block_timing.pfd.tt.up.wire_in"),
    (("re", r"^(\| tt \| `ref_clk` -> p0 REF->UP -> `up` \| [\d.]+ ps \| )([\d.]+)( ps)"), "block_timing.pfd.tt.up.arc"),
    (("re", r"^(\| ss \| `fb_clk` -> p0 FB->DN -> `dn` \| (?:[^|]*\| ){2})([\d.]+)( ps \()"),
     "block_timing.pfd.ss.dn.table"),
    (("re", r"^(\| tt \| `ref_clk` -> p0 REF->UP -> `up` \| (?:[^|]*\| ){3})([\d.]+)( ps)"),
     "block_timing.pfd.tt.up.wire_out"),
    (("re", r"^(\| ss \| `ref_clk` -> p0 REF->UP -> `up` \| (?:[^|]*\| ){4})([\d.]+)( ps)"),
     "block_timing.pfd.ss.up.at_port"),
    (("re", r"^(\| tt \| `fb_clk` -> p0 FB->DN -> `dn` \| (?:[^|]*\| ){5})([\d.]+)( ps)"),
     "block_timing.pfd.tt.dn.out_slew"),
    (("re", r"^(\| tt \| p0/REF \| )([\d.]+)(, )"), "block_timing.pfd.tt.p0/REF.high"),
    (("re", r"^(\| ss \| p0/FB \| [^|]*\| [\d.]+, )([\d.]+)(, )"), "block_timing.pfd.ss.p0/FB.low"),
    (("re", r"^(\| with SDF \| )([\d.]+)( ps \| [-+][\d.]+ ps \(limit 1 ps\) \| [\d.]+ ps)"),
     "block_timing.pfd.sdf.up.with_sdf"),
    (("re", r"^(The SDF's IOPATH entries of .*?REF -> UP \()([\d.]+)(\))"), "block_timing.pfd.sdf.iopaths"),
    (("re", NO_SDF_CHAIN), "block_timing.sdf.no_sdf"),
    (("re", NO_SDF_PFD_UP), "block_timing.pfd.sdf.up.without"),
]


def plant_timing(where, new) -> str:
    if where[0] == "path":
        return plant_path(TIMING_TEXT, where[1], where[2], first_number(new))
    return sub_once(TIMING_TEXT, where[1], new)


@pytest.mark.parametrize("factor", [2.0, 0.5], ids=["x2", "x0.5"])
@pytest.mark.parametrize("where,cid", SCALED, ids=[c.removeprefix("block_timing.") for _, c in SCALED])
def test_planted_block_timing_scaled_fails(measured, where, cid, factor):
    text = plant_timing(where, lambda s: _like(s, float(s) * factor))
    assert text != TIMING_TEXT
    assert cid in timing_failing(measured, text)


@pytest.mark.parametrize("side", [+1, -1])
def test_planted_grounded_step_just_past_its_tolerance(measured, side):
    """The coupling's step (ngspice with coupling grounded minus as extracted) printed just past
    its tolerance either way fails, just inside passes. (A x2 plant is no test of it: the step
    is a few ps, inside the tolerance the two chain delays it is taken from carry.)"""
    g = measured["block_timing"]["spice_grounded"]["delay_ps"]
    post = measured["block"]["post_route"]["rise"][1] - measured["block"]["post_route"]["rise"][0]
    tol = F.step_tol(g, post)
    pattern = r"^(\| ngspice, the same with .*? ps \| )([-+][\d.]+)( ps)"
    past = sub_once(TIMING_TEXT, pattern, lambda s: f"{g - post + side * (tol + 0.1):+.1f}")
    inside = sub_once(TIMING_TEXT, pattern, lambda s: f"{g - post + side * (tol - 0.1):+.1f}")
    assert "block_timing.steps.grounded_step" in timing_failing(measured, past)
    assert "block_timing.steps.grounded_step" not in timing_failing(measured, inside)


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_planted_block_timing_swapped_edges_fail(measured, corner):
    """in rises and in falls swapped: both fail."""
    p = TIMING["paths"][corner]
    text = plant_path(plant_path(TIMING_TEXT, corner, "rise", lambda s: f"{p['fall']} ps"), corner, "fall",
                      lambda s: f"{p['rise']} ps")
    assert {f"block_timing.{corner}.delay_rise", f"block_timing.{corner}.delay_fall"} <= timing_failing(measured, text)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_planted_block_timing_min_path_for_max_fails(measured, corner, edge):
    """The min (early, derated 0.95) path's delay printed for the max one (this run's STA)."""
    value = measured["block_timing"][f"sta.{corner}"]["delay_ps"][f"{edge}_min"]
    text = plant_path(TIMING_TEXT, corner, edge, lambda s: f"{value:.1f} ps")
    assert f"block_timing.{corner}.delay_{edge}" in timing_failing(measured, text)


def test_planted_block_timing_swapped_corners_fail(measured):
    """The tt and ss rows of the path table swapped: every figure of both fails."""
    text = TIMING_TEXT
    rows = {c: _table_row(TIMING_TEXT, PATH_HEADER, c) for c in ("tt", "ss")}
    for col in PATH_COL.values():
        text = plant_row(text, PATH_HEADER, lambda c: c[0] == "tt", col, lambda s, col=col: rows["ss"][col])
        text = plant_row(text, PATH_HEADER, lambda c: c[0] == "ss", col, lambda s, col=col: rows["tt"][col])
    assert text != TIMING_TEXT
    bad = timing_failing(measured, text)
    assert {f"block_timing.{c}.{x}" for c in ("tt", "ss") for x in ("delay_rise", "delay_fall", "out_slew_rise")} <= bad


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_planted_block_timing_out_slew_swapped_edge_fails(measured, corner):
    fall = measured["block_timing"][f"sta.{corner}"]["slews_ps"]["out"][1]
    text = plant_path(TIMING_TEXT, corner, "out_slew_rise", lambda s: f"{fall:.1f} ps")
    assert f"block_timing.{corner}.out_slew_rise" in timing_failing(measured, text)


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_planted_block_timing_slack_min_for_max_fails(measured, corner):
    """The max-transition slack taken at the pin with the smallest slew (the largest slack)
    instead of the largest slew (the worst slack)."""
    slews = [s for pair in measured["block_timing"][f"sta.{corner}"]["slews_ps"].values() for s in pair if s > 0]
    limit = F._amount(TIMING["conditions"]["max transition"], "ns", "") * 1e3
    text = sub_once(TIMING_TEXT, rf"^(\| {corner} \| (?:[^|]*\| ){{3}})([\d.]+)( ps, )",
                    lambda s: f"{limit - min(slews):.1f}")
    assert f"block_timing.{corner}.slack_max_transition" in timing_failing(measured, text)


def test_planted_block_timing_violations_fail(measured):
    text = plant_path(TIMING_TEXT, "tt", "violations", lambda s: "1")
    assert "block_timing.tt.violations" in timing_failing(measured, text)


@pytest.mark.parametrize("net", [n for n, (r, m) in TIMING["wire_c"].items() if abs(float(r) - float(m)) > 0.011])
def test_planted_block_timing_wire_c_columns_swapped_fail(measured, net):
    """OpenRCX and Magic swapped for one net (every net where they differ by more than the
    printed rounding): both fail."""
    r, m = TIMING["wire_c"][net]
    text, n = re.subn(rf"([:,] {re.escape(net)} ){re.escape(r)}/{re.escape(m)}([,;])", rf"\g<1>{m}/{r}\g<2>",
                      TIMING_TEXT)
    assert n == 1
    assert {f"block_timing.wire_c.{net}.rcx", f"block_timing.wire_c.{net}.magic"} <= timing_failing(measured, text)


@pytest.mark.parametrize("how", ["sign", "inverse"])
def test_planted_block_timing_error_definition_fails(measured, how):
    """The STA / ngspice error with its sign flipped, or taken as ngspice / STA - 1."""
    sta, spice = float(TIMING["vs_spice"]["sta"]), float(TIMING["vs_spice"]["spice"])
    value = -(sta / spice - 1) if how == "sign" else spice / sta - 1
    text = sub_once(TIMING_TEXT, r"^(\| error STA / ngspice - 1 \| )([-+][\d.]+)( %)", lambda s: f"{100 * value:+.2f}")
    assert "block_timing.vs_spice.error" in timing_failing(measured, text)


SDF_ROW = r"^(\| with SDF \| )([\d.]+)( ps \| [-+][\d.]+ ps \(limit [\d.]+ ps\) \|)$"


def test_planted_sdf_other_simulation_fails(measured):
    """The without--ginterconnect result printed as the with-SDF one: its own check and the
    1 ps limit against STA fail."""
    text = sub_once(TIMING_TEXT, SDF_ROW, lambda s: TIMING["sdf"]["no_interconnect"])
    assert {"block_timing.sdf.with_sdf", "block_timing.sdf.with_sdf_vs_sta",
            "block_timing.sdf.with_sdf_vs_printed_sta"} <= timing_failing(measured, text)


@pytest.mark.parametrize("side", [+1, -1], ids=["late", "early"])
def test_planted_sdf_just_past_the_limit_fails(measured, side):
    """With SDF more than 1 ps from STA: the limit checks fail (and its own check)."""
    sta = measured["block_timing"][f"sta.{TIMING['sdf']['corner']}"]["delay_ps"]["rise_max"]
    text = sub_once(TIMING_TEXT, SDF_ROW, lambda s: f"{sta + side * 1.002:.3f}")
    assert {"block_timing.sdf.with_sdf", "block_timing.sdf.with_sdf_vs_sta"} <= timing_failing(measured, text)


@pytest.mark.parametrize("value", ["with_sdf", "zero"])
def test_planted_sdf_no_sdf_not_the_views_delays_fails(measured, value):
    """The simulation without SDF printed with the annotated run's delay, or with none (zero
    specify delays): not the views' own delays on the path."""
    new = TIMING["sdf"]["with_sdf"] if value == "with_sdf" else "0.000"
    text = sub_once(TIMING_TEXT, NO_SDF_CHAIN, lambda s: new)
    assert "block_timing.sdf.no_sdf" in timing_failing(measured, text)


# The "against STA" figures of the simulation without SDF (signed: planted with their sign)
NO_SDF_AGAINST = {
    "block_timing.sdf.no_sdf_against":
        r"^(\| without SDF \(the views' specify delays[^|]*\| [\d.]+ ps \| )([-+][\d.]+)( ps: each cell's )",
    "block_timing.pfd.sdf.up.without_against":
        r"^(\| without SDF \(the views' specify delays[^|]*\| [\d.]+ ps \| )([-+][\d.]+)( ps \(the set path's)",
    "block_timing.pfd.sdf.dn.without_against":
        r"^(\| without SDF \(the views' specify delays[^|]*\| [\d.]+ ps \| [-+][\d.]+ ps \([^|]*\| [\d.]+ ps \| )"
        r"([-+][\d.]+)( ps \(the set path's)",
}


@pytest.mark.parametrize("how", ["x2", "sign"])
@pytest.mark.parametrize("cid", sorted(NO_SDF_AGAINST))
def test_planted_no_sdf_against_sta_fails(measured, cid, how):
    """The simulation without SDF against STA printed doubled, or with its sign flipped."""
    text = sub_once(TIMING_TEXT, NO_SDF_AGAINST[cid], lambda s: f"{float(s) * (2 if how == 'x2' else -1):+.3f}")
    assert text != TIMING_TEXT
    assert cid in timing_failing(measured, text)


NO_SDF_IDS = ["block_timing.sdf.no_sdf", "block_timing.pfd.sdf.up.without", "block_timing.pfd.sdf.dn.without"]


@pytest.mark.parametrize("side", [+1, -1], ids=["late", "early"])
def test_no_sdf_against_the_views_delays_just_past_the_resolution(measured, side):
    """The independent check holds its own simulation without SDF to within the views' time
    resolution of its own sum of their specify delays: that sum moved a step and a half fails
    each of the three edges, moved half a step passes them."""
    corner = f"sta.{TIMING['sdf']['corner']}"
    sim = measured["block_timing"][corner]
    spec = sim["specify"]
    for k, ok in ((1.5, False), (0.5, True)):
        step = side * k * spec["resolution_ps"]
        moved = {**sim, "specify": {**spec, "chain_ps": spec["chain_ps"] + step,
                                    "pfd_ps": {p: v + step for p, v in spec["pfd_ps"].items()}}}
        meas = {**measured, "block_timing": {**measured["block_timing"], corner: moved}}
        bad = {c["id"] for c in F.compare_all(meas) if not c["ok"]}
        assert [i for i in NO_SDF_IDS if (i in bad) == ok] == [], (k, sorted(bad))


def test_planted_sdf_error_count_fails(measured):
    text = sub_once(TIMING_TEXT, r"^(\| with SDF, without -ginterconnect .*?dropped, )(\d+)( SDF errors)",
                    lambda s: str(int(s) - 1))
    assert "block_timing.sdf.no_interconnect_errors" in timing_failing(measured, text)


def test_unplanted_kitcheck_and_timing_pass_through_the_planting_path(measured):
    same_kit = plant_kit(KITCHECK_TEXT, "mos_tt", lambda s: s)
    same_timing = plant_path(sub_once(TIMING_TEXT, SDF_ROW, lambda s: s), "tt", "rise", lambda s: s)
    assert not [c["id"] for c in F.compare_all(measured, {"kitcheck": same_kit, "block_timing": same_timing})
                if not c["ok"]]


def test_planted_pfd_arc_not_the_table_fails(measured):
    """The arc's increment printed 2 fs off the Liberty column: not the table's value."""
    text = sub_once(TIMING_TEXT, r"^(\| tt \| `ref_clk` -> p0 REF->UP -> `up` \| [\d.]+ ps \| )([\d.]+)( ps)",
                    lambda s: f"{float(s) + 0.002:.3f}")
    assert "block_timing.pfd.tt.up.arc_is_table" in timing_failing(measured, text)


def test_planted_pfd_ideal_clock_slew_fails(measured):
    """The Liberty column looked up at a zero slew (an ideal clock's) fails its slew check."""
    text = sub_once(TIMING_TEXT, r"^(\| tt \| `ref_clk` -> p0 REF->UP -> `up` \| (?:[^|]*\| ){2}[\d.]+ ps \()([\d.]+)"
                    r"( ps, )", lambda s: "0.000")
    assert "block_timing.pfd.tt.up.table_slew" in timing_failing(measured, text)


@pytest.mark.parametrize("value", ["with_sdf", "zero"])
def test_planted_pfd_sdf_without_not_the_views_delay_fails(measured, value):
    """The PFD's set edge without SDF printed with the annotated run's delay, or with none."""
    new = TIMING["pfd"]["sdf"]["up"]["with"] if value == "with_sdf" else "0.000"
    text = sub_once(TIMING_TEXT, NO_SDF_PFD_UP, lambda s: new)
    assert "block_timing.pfd.sdf.up.without" in timing_failing(measured, text)


@pytest.mark.parametrize("side", [+1, -1], ids=["above", "below"])
def test_printed_table_tolerance_just_past_it(side):
    """The Liberty column's tolerance (the printed inputs' rounding through the table's slopes
    and the value's own): just past it fails, just inside passes."""
    table = ([0.01, 0.1], [0.001, 0.003], [[0.1, 0.11], [0.12, 0.14]])
    mine = F.interpolate(*table, 0.05, 0.002) * 1e3
    tol = F.printed_table_tol(table, 50.0, 2.0)
    assert not F.within(mine + side * tol * 1.01, mine, tol)
    assert F.within(mine + side * tol * 0.99, mine, tol)


def test_interpolate_reads_table_points():
    i1, i2, rows = [1.0, 2.0, 4.0], [10.0, 20.0], [[1.0, 2.0], [3.0, 5.0], [7.0, 13.0]]
    assert F.interpolate(i1, i2, rows, 2.0, 20.0) == 5.0 and F.interpolate(i1, i2, rows, 3.0, 15.0) == 7.0
    assert F.interpolate(i1, i2, rows, 5.0, 20.0) == 17.0


# ---------------------------------------------------------------- the new gates, just past their limits
@pytest.mark.parametrize("kind", sorted(F.TOL_ABS))
@pytest.mark.parametrize("side", [+1, -1], ids=["above", "below"])
def test_within_gate(kind, side):
    tol, measured = F.TOL_ABS[kind], 0.4997
    assert not F.within(measured + side * tol * (1 + 1e-6), measured, tol)
    assert F.within(measured + side * tol * (1 - 1e-6), measured, tol)


@pytest.mark.parametrize("side", [+1, -1], ids=["above", "below"])
def test_rounds_to_with_sta_rounding_gate(side):
    half = 0.05
    assert not F.rounds_to("435.6", 435.6 + side * (half + F.STA_FS_PS + 1e-9), F.STA_FS_PS)
    assert F.rounds_to("435.6", 435.6 + side * (half + F.STA_FS_PS - 1e-9), F.STA_FS_PS)


@pytest.mark.parametrize("side", [+1, -1], ids=["above", "below"])
def test_step_tol_gate(side):
    """A step between two ngspice chain delays: the printed rounding plus both delays' tolerance."""
    a, b = 464.659, 484.796
    tol = F.step_tol(a, b)
    assert tol == pytest.approx(0.05 + F.TOL["chain"] * (a + b))
    assert not F.within((a - b) + side * tol * (1 + 1e-6), a - b, tol)
    assert F.within((a - b) + side * tol * (1 - 1e-6), a - b, tol)


RC_BULLETS = [
    (r"^(- \$FLOW_HOME/platforms/ihp-sg13g2/IHP_rcx_patterns\.rules: OpenRCX rules, )(\d+)( process)",
     lambda s: str(int(s) + 1), "block_timing.rc_files.$FLOW_HOME/platforms/ihp-sg13g2/IHP_rcx_patterns.rules.models"),
    (r"^(- \$FLOW_HOME/platforms/ihp-sg13g2/rcx_patterns\.rules: a symbolic link to )(\S+)(\.)$",
     lambda s: "ihp-sg13g2.max.magic.rules", "block_timing.rc_files.$FLOW_HOME/platforms/ihp-sg13g2/rcx_patterns.rules.link"),
    (r"^(- The platform's rules files are byte-identical \(md5 )([0-9a-f]+)(\))",
     lambda s: s[::-1], "block_timing.rc_files.md5"),
    (r"^(- \$FLOW_HOME/platforms/ihp-sg13g2/setRC\.tcl: )(\d+)( layers)",
     lambda s: str(2 * int(s)), "block_timing.rc_files.$FLOW_HOME/platforms/ihp-sg13g2/setRC.tcl.counts"),
    (r"^(- \$PDK_ROOT/ihp-sg13g2/libs\.tech/librelane/openrcx/ihp-sg13g2\.max\.magic\.rules: .*?; )(commented out)( in)",
     lambda s: "used",
     "block_timing.rc_files.$PDK_ROOT/ihp-sg13g2/libs.tech/librelane/openrcx/ihp-sg13g2.max.magic.rules.librelane"),
    (r"^(- \$PDK_ROOT/ihp-sg13g2/libs\.tech/librelane/openrcx/ihp-sg13g2\.min\.magic\.rules: OpenRCX rules, 1 process "
     r"model\(s\))()(;)", lambda s: ", the same file as the platform's",
     "block_timing.rc_files.$PDK_ROOT/ihp-sg13g2/libs.tech/librelane/openrcx/ihp-sg13g2.min.magic.rules.same_as_platform"),
    (r"^(\| tt \| build/fresh/lib/\S+ \(\S+\) \| typ \| \S+ \(model )(\d+)(\))", lambda s: "1", "block_timing.tt.rules"),
]


def test_planted_liberty_of_the_repository_fails(measured):
    """The tt corner's Liberty printed as the committed copy's path: STA reads the fresh one."""
    text = sub_once(TIMING_TEXT, r"^(\| tt \| )(build/fresh/)(lib/\S+ \(\S+\) \|)", lambda s: "")
    assert "block_timing.tt.liberty" in timing_failing(measured, text)


@pytest.mark.parametrize("pattern,new,cid", RC_BULLETS, ids=[c.rsplit(".", 1)[-1] + f"-{i}" for i, (_, _, c)
                                                            in enumerate(RC_BULLETS)])
def test_planted_rc_data_fails(measured, pattern, new, cid):
    text = sub_once(TIMING_TEXT, pattern, new)
    assert cid in timing_failing(measured, text)


def test_planted_rc_data_file_left_out_fails(measured):
    """A rules file that exists, left out of the list: the list is incomplete."""
    text, n = re.subn(r"^- \$PDK_ROOT/ihp-sg13g2/libs\.tech/librelane/openrcx/ihp-sg13g2\.nom\.magic\.rules: .*\n", "",
                      TIMING_TEXT, flags=re.M)
    assert n == 1
    assert "block_timing.rc_files.complete" in timing_failing(measured, text)
