"""The synthesized block (make synth_block: flow/synth/synth_block.tcl into build/synth_block/,
reports/synth_block.md; specification, section 8.5): the mapped netlist and its proof against
the RTL, each placement run's routing, rows, DRC, LVS and timing, what STA applied against the
block's spec, and planted faults past each check: an inverted output (the proof), an inverter's
A and Y swapped in a copy of each run's CDL (the block's LVS; tests/faults/cdl_swap_pins.py), a
changed SDC value, the STA step reading another corner's Liberty (tests/faults/
synth_sta_ss_liberty.patch) and a copy of a run whose SPEF holds one net's parasitics only
(tests/faults/spef_drop_nets.py) (the STA comparison), and two cells with the library's old edges placed
diagonally across a shared rail (the block's DRC)."""
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from conftest import BUILD, FRESH, ROOT, build_json, tcl
from planted import fault_file, header, patched_copy, swapped_block_lvs

sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "flow"))
import gates  # noqa: E402
import kit  # noqa: E402
import signoff  # noqa: E402

SPEC = "block/thr_encoder.spec.tcl"
TOP = "thr_encoder"
RUN = BUILD / "synth_block"
REPORT = FRESH / "reports/synth_block.md"
OLD_EDGES = ROOT / "tests/cases/old_edges.json"


def driver(*args, check=True):
    p = subprocess.run(["tclsh", "flow/synth/synth_block.tcl", *map(str, args)], cwd=ROOT, capture_output=True,
                       text=True)
    if check:
        assert p.returncode == 0, p.stdout + p.stderr
    return p


def spec_of(path=SPEC):
    p = subprocess.run(["tclsh", "flow/synth/synth_spec.tcl", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    return json.loads(p.stdout)


@pytest.fixture(scope="module")
def spec():
    return spec_of()


@pytest.fixture(scope="module")
def res():
    return build_json("synth_block", "synth_block.json")


RUNS = sorted(json.loads(subprocess.run(["tclsh", "flow/synth/synth_spec.tcl", SPEC], cwd=ROOT, capture_output=True,
                                        text=True).stdout or "{}").get("runs", {}))


@pytest.fixture(scope="module", params=RUNS)
def run(request, res):
    return res["runs"][request.param]


# ---------------------------------------------------------------- the spec file
BAD_SPECS = {
    "missing field": (r"load_ff 5\}", "}", r":\d+: field output\.load_ff is missing"),
    "utilisation out of range": (r"utilisation 0\.5 ", "utilisation 1.5 ", r":\d+: field runs\.u50\.utilisation = '1\.5'"),
    "density below the utilisation": (r"place_density 0\.8", "place_density 0.6",
                                      r":\d+: field runs\.u70\.place_density = '0\.6'"),
    "a tie ABC may map": (r" thr_tiehi thr_tielo\}", "}", r":\d+: field synth\.tiehi = 'thr_tiehi L_HI'"),
    "liberty of another corner": (r"liberty  lib/thrumline_tt_", "liberty  lib/thrumline_ss_",
                                  r":\d+: field synth\.liberty = "),
    "corner without the synthesis Liberty": (r"tt \{liberty lib/thrumline_tt_1p20V_27C\.lib rc typ\}",
                                             "tt {liberty lib/thrumline_ss_1p20V_27C.lib rc typ}",
                                             r":\d+: field corners\.tt\.liberty = "),
    "derate out of range": (r"late \{cell 1\.0", "late {cell 10", r":\d+: field derate\.late\.cell = '10'"),
}


@pytest.mark.parametrize("case", sorted(BAD_SPECS))
def test_bad_spec_names_file_and_field(tmp_path, case):
    pattern, repl, message = BAD_SPECS[case]
    bad, n = re.subn(pattern, repl, (ROOT / SPEC).read_text(), count=1)
    assert n == 1, f"{case}: pattern {pattern} not in {SPEC}"
    path = tmp_path / "block" / f"{TOP}.spec.tcl"
    path.parent.mkdir()
    path.write_text(bad)
    p = subprocess.run(["tclsh", "flow/synth/synth_spec.tcl", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert p.returncode != 0
    assert re.search(re.escape(str(path)) + message, p.stderr), p.stderr


# ---------------------------------------------------------------- synthesis and the proof
def test_every_run_of_the_spec_built(res, spec):
    assert sorted(res["runs"]) == sorted(spec["runs"]) == RUNS
    for name, r in res["runs"].items():
        assert r["provisional_views"] == [], name
        assert r["signoff"]["views"] == {"tech_lef": r["signoff"]["views"]["tech_lef"], "lef": "build/fresh/lib/thrumline.lef",
                                         "cdl": "build/fresh/lib/thrumline.cdl", "gds": "build/lib/thrumline.gds"}


def test_mapped_netlist(res, spec):
    """At least synth.min_cells cells (specification, section 8.5's block of the library's
    cells), counted on the netlist's text; none that synth.dont_use names but the ties."""
    s = res["synth"]
    text = (ROOT / s["netlist"]).read_text()
    counts = {}
    for cell in re.findall(r"^\s*(thr_\w+)\s+\S+\s*\(", text, re.M):
        counts[cell] = counts.get(cell, 0) + 1
    assert counts == s["by_master"]
    assert s["cells"] == sum(counts.values()) >= spec["synth"]["min_cells"]
    ties = {spec["synth"]["tiehi"][0], spec["synth"]["tielo"][0]}
    assert not (set(counts) & set(spec["synth"]["dont_use"])) - ties
    assert "assign" not in re.sub(r"//.*", "", text)


def test_min_cells_gate_just_past_its_limit(tmp_path, res):
    """The synthesis step stops when the mapping has one cell fewer than synth.min_cells."""
    n = res["synth"]["cells"]
    path = tmp_path / "block" / f"{TOP}.spec.tcl"
    path.parent.mkdir()
    path.write_text(re.sub(r"min_cells \d+", f"min_cells {n + 1}", (ROOT / SPEC).read_text()))
    p = driver("synth", path, tmp_path / "synth", check=False)
    assert p.returncode != 0 and f"maps to {n} cells, fewer than field synth.min_cells ({n + 1})" in p.stderr, p.stderr
    path.write_text(re.sub(r"min_cells \d+", f"min_cells {n}", (ROOT / SPEC).read_text()))
    driver("synth", path, tmp_path / "synth_ok")


def test_constants_and_wires_map_onto_ties_and_buffers(tmp_path, spec):
    """The synthesis script on a module with constant outputs and an output wired to an input:
    the constants come from the tie cells (hilomap), the wire through the buffer (insbuf), and
    the netlist holds no assign."""
    rtl = tmp_path / "k.v"
    rtl.write_text("module k (input c, output hi, output lo, output d);\n"
                   "  assign hi = 1'b1;\n  assign lo = 1'b0;\n  assign d = c;\nendmodule\n")
    sy = spec["synth"]
    cfg = {"rtl": rtl, "top": "k", "liberty": ROOT / sy["liberty"], "dont_use": " ".join(sy["dont_use"]),
           "tiehi": " ".join(sy["tiehi"]), "tielo": " ".join(sy["tielo"]), "buffer": " ".join(sy["buffer"]),
           "netlist": tmp_path / "k.mapped.v", "stat": tmp_path / "stat.txt", "stat_json": tmp_path / "stat.json"}
    settings = tmp_path / "settings.tcl"
    settings.write_text("".join(f"set cfg({k}) {{{v}}}\n" for k, v in cfg.items()))
    p = subprocess.run([kit.tool("YOSYS"), "-q", "-c", str(ROOT / "flow/synth/synth.tcl")], capture_output=True,
                       text=True, env={**os.environ, "THR_SYNTH_SETTINGS": str(settings)})
    assert p.returncode == 0, p.stdout + p.stderr
    text = (tmp_path / "k.mapped.v").read_text()
    assert re.search(rf"^\s*{sy['tiehi'][0]}\s+\S+\s*\(\s*\.{sy['tiehi'][1]}\(hi\)", text, re.M), text
    assert re.search(rf"^\s*{sy['tielo'][0]}\s+\S+\s*\(\s*\.{sy['tielo'][1]}\(lo\)", text, re.M), text
    assert re.search(rf"^\s*{sy['buffer'][0]}\s+\S+\s*\(", text, re.M), text
    assert "assign" not in text


def test_equivalence_proven(res):
    assert res["equiv"]["verdict"] == "proven"
    assert res["equiv"]["netlist"] == res["synth"]["netlist"]


def test_proof_of_the_mapped_netlist_passes(tmp_path, res):
    p = driver("equiv", SPEC, ROOT / res["synth"]["netlist"], tmp_path / "equiv")
    assert json.loads((tmp_path / "equiv" / "equiv.json").read_text())["verdict"] == "proven", p.stdout


def plant_inverted_output(text: str, bit: int) -> str:
    """The mapped netlist with output code[bit] inverted: its driver drives a new net, which an
    inverter takes to the port."""
    pin = f".Y(code[{bit}])"
    assert text.count(pin) == 1, pin
    text = text.replace(pin, f".Y(planted_{bit})")
    return text.replace("endmodule", f"  wire planted_{bit};\n  thr_inv_x1 planted_inv (.A(planted_{bit}), "
                                     f".Y(code[{bit}]));\nendmodule")


@pytest.mark.parametrize("bit", range(5))
def test_planted_inverted_output_fails_the_proof(tmp_path, res, bit):
    planted = tmp_path / f"{TOP}.v"
    planted.write_text(plant_inverted_output((ROOT / res["synth"]["netlist"]).read_text(), bit))
    driver("equiv", SPEC, planted, tmp_path / "equiv")
    assert json.loads((tmp_path / "equiv" / "equiv.json").read_text())["verdict"] == "failed"


# ---------------------------------------------------------------- each placement run
def test_no_route_violations(run):
    assert gates.no_violations(run["signoff"]["pnr"]["drvs"])


def test_drc_clean(run):
    assert run["signoff"]["drc"]["clean"], run["signoff"]["drc"]["violations"]


def test_lvs_matches(run):
    assert run["signoff"]["lvs"]["match"] is True


def first_inverter(netlist: Path) -> str:
    """The instance the damaged CDL swaps: the first thr_inv_x1 of the mapped netlist in Tcl's
    dictionary order (numbers in names by value)."""
    names = re.findall(r"^\s*thr_inv_x1\s+(\S+)\s*\(", netlist.read_text(), re.M)
    if not names:
        pytest.fail(f"{netlist}: no thr_inv_x1 to swap A and Y of")
    return tcl(f"puts [lindex [lsort -dictionary {{{' '.join(names)}}}] 0]")


def test_swapped_pins_fail_lvs(tmp_path, run, res):
    """The run's GDS against a copy of its CDL with the first inverter's A and Y swapped: the
    flow's own LVS step (deep, top ports checked) does not match; against the true CDL it
    matched (the flow's verdict, run.json)."""
    assert run["signoff"]["lvs"]["match"] is True
    inst = first_inverter(ROOT / res["synth"]["netlist"])
    swapped, r = swapped_block_lvs(RUN / run["run"] / "signoff", TOP, inst, tmp_path, "synth_block")
    assert swapped["master"] == "thr_inv_x1" and swapped["swapped"]["A"] != swapped["swapped"]["Y"]
    assert r["match"] is False, f"LVS did not catch {inst} with A and Y swapped"


def test_rows_filled(run, spec):
    """filler_placement leaves no SITE uncovered, with the spec's fillers only (specification,
    section 8.5)."""
    d, p = run["signoff"]["def"], run["signoff"]["pnr"]
    assert d["unfilled_sites"] == 0 and d["one_site_gaps"] == 0, d["unfilled"]
    assert p["fillers"] and set(p["fillers"]) <= set(spec["fillers"])


def test_placed_cells_are_the_mapped_netlist(run, res, spec):
    """The placed design holds the mapped netlist's cells, tapcell's taps, and the fillers
    apart."""
    p = run["signoff"]["pnr"]
    logic = {m: n for m, n in p["masters"].items() if m not in p["fillers"]}
    taps = logic.pop(spec["tap"], 0)
    assert logic == res["synth"]["by_master"]
    assert taps == p["taps_inserted"]


def test_utilisation(run, res, spec):
    """The core is sized for the mapped cells at the asked utilisation in whole rows and SITEs
    (flow/synth/synth_block.tcl sb::core): the mapped cells' share of the core is at most the
    asked one and short of it by less than one column of SITEs; the reached utilisation adds
    the taps."""
    p = run["signoff"]["pnr"]
    asked = run["utilisation_asked"]
    assert asked == spec["runs"][run["run"]]["utilisation"]
    core = p["core_area_um2"]
    t = json.loads(tcl("source template/thr_template.tcl; puts \"{\\\"w\\\": $tpl::site_w, \\\"h\\\": [tpl::height]}\""))
    column = run["core_rows"] * t["h"] * t["w"]
    mapped = res["synth"]["area_um2"] / core
    assert asked - column / core < mapped <= asked + 1e-9, (mapped, asked)
    assert p["utilisation"] == pytest.approx(p["cell_area_um2"] / core, abs=1e-4)
    assert p["cell_area_um2"] == pytest.approx(res["synth"]["area_um2"] + p["taps_inserted"] *
                                               build_json("thr_tap", "signoff.json")["area_um2"], abs=0.01)


def test_worst_path(run):
    """A path from an input port to an output port, timed with the spec's values."""
    w = run["worst_path"]
    assert re.fullmatch(r"t\[\d+\]", w["start"]) and re.fullmatch(r"code\[\d\]", w["end"]), w
    assert 0 < w["delay_ns"] < w["arrival_ns"]
    assert run["sta_mismatches"] == []


# ---------------------------------------------------------------- what STA applied
def test_sdc_is_the_specs(run):
    p = subprocess.run(["tclsh", "flow/synth/synth_spec.tcl", SPEC, "sdc"], cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    assert (ROOT / run["sdc"]).read_text() == p.stdout


def sta_on(tmp_path, sdc_text, rundir=None):
    tmp_path.mkdir(parents=True, exist_ok=True)
    sdc = tmp_path / "planted.sdc"
    sdc.write_text(sdc_text)
    p = driver("sta", SPEC, rundir or RUN / RUNS[0], sdc, tmp_path / "sta")
    return json.loads(p.stdout)


def test_sta_applied_the_spec(tmp_path):
    assert sta_on(tmp_path, (RUN / RUNS[0] / f"{TOP}.sdc").read_text()) == []


NUM = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
# A changed value per field: a line of the SDC with its value raised by 0.001 (ns, pF or a
# derate factor), or (per port) a line that sets one port's value apart from the others.
SDC_PLANTS = {
    "clock.period_ns": ("line", r"create_clock -name vclk -period"),
    "input.delay_ns": ("port", "set_input_delay {v} -clock vclk [get_ports {{t[7]}}]", 0.1),
    "input.transition_ps": ("port", "set_input_transition {v} [get_ports {{t[30]}}]", 0.084),
    "output.delay_ns": ("port", "set_output_delay {v} -clock vclk [get_ports {{code[2]}}]", 0.2),
    "output.load_ff": ("port", "set_load {v} [get_ports {{code[4]}}]", 0.005),
    "derate.early.cell": ("line", r"set_timing_derate -early -cell_delay"),
    "derate.early.net": ("line", r"set_timing_derate -early -net_delay"),
    "derate.late.cell": ("line", r"set_timing_derate -late -cell_delay"),
    "derate.late.net": ("line", r"set_timing_derate -late -net_delay"),
    "limits.max_transition_ns": ("line", r"set_max_transition"),
    "limits.max_capacitance_pf": ("line", r"set_max_capacitance"),
}


def plant_sdc(sdc: str, field: str, spec: dict) -> str:
    kind, what, *rest = SDC_PLANTS[field]
    if kind == "line":
        out, n = re.subn(rf"^({what}) ({NUM})\b", lambda m: f"{m.group(1)} {float(m.group(2)) + 0.001:.6g}", sdc,
                         count=1, flags=re.M)
        assert n == 1, f"no {what} line in the SDC"
        return out
    side, key = field.split(".")
    value = spec[side][key] * (1e-3 if key.endswith(("_ps", "_ff")) else 1.0)
    assert value == pytest.approx(rest[0])
    return sdc + what.format(v=f"{value + 0.001:.6g}") + "\n"


def test_every_spec_value_is_planted(spec):
    fields = {f"{s}.{k}" for s in ("input", "output") for k, v in spec[s].items() if not isinstance(v, str)}
    fields |= {"clock.period_ns"} | {f"derate.{w}.{k}" for w in ("early", "late") for k in ("cell", "net")}
    fields |= {f"limits.{k}" for k in spec["limits"]}
    assert fields == set(SDC_PLANTS)


@pytest.mark.parametrize("field", sorted(SDC_PLANTS))
def test_planted_sdc_fails(tmp_path, spec, field):
    """STA on an SDC with one value changed by 0.001 (one port's, for a value every port
    takes): the comparison names that field, and only that one."""
    bad = sta_on(tmp_path, plant_sdc((RUN / RUNS[0] / f"{TOP}.sdc").read_text(), field, spec))
    assert [b["field"] for b in bad] == [field], bad


def test_planted_unconstrained_input_fails(tmp_path):
    """An input port left out of the input delays: the ports are flagged."""
    sdc = (RUN / RUNS[0] / f"{TOP}.sdc").read_text() + "unset_input_delay -clock vclk [get_ports {t[3]}]\n"
    bad = sta_on(tmp_path, sdc)
    assert [b["field"] for b in bad] == ["input.delay_ns"], bad


def test_planted_liberty_of_another_corner_fails(tmp_path):
    """A copy of the repository whose STA step reads the slow corner's Liberty (tests/faults/
    synth_sta_ss_liberty.patch), run on the first run's netlist and SPEF: the comparison names
    the Liberty, and only it (the true step: test_sta_applied_the_spec)."""
    tt, ss = "lib/thrumline_tt_1p20V_27C.lib", "lib/thrumline_ss_1p20V_27C.lib"
    copy = patched_copy("synth_sta_ss_liberty", tmp_path / "repo", f"fresh/{tt}", f"fresh/{ss}")
    sdc = tmp_path / "run.sdc"
    shutil.copy2(RUN / RUNS[0] / f"{TOP}.sdc", sdc)
    p = subprocess.run(["tclsh", "flow/synth/synth_block.tcl", "sta", SPEC, str(RUN / RUNS[0]), str(sdc),
                        str(tmp_path / "sta")], cwd=copy, capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    bad = json.loads(p.stdout)
    assert [b["field"] for b in bad] == ["corners.tt.liberty"], bad
    assert bad[0]["applied"].endswith(f"build/fresh/{ss}"), bad


def run_copy(tmp_path) -> Path:
    """What the STA step reads of the first run (its routed netlist, its RC set's SPEF),
    copied under tmp_path/run in the run folder's layout."""
    spec = spec_of()
    rc = spec["corners"]["tt"]["rc"]
    dst = tmp_path / "run"
    for part in (f"signoff/{TOP}.v", f"rc/{rc}/{TOP}.spef"):
        src = RUN / RUNS[0] / part
        if not src.is_file():
            pytest.fail(f"{src} is missing: run `make synth_block` first")
        (dst / part).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(src, dst / part)
    return dst / f"rc/{rc}/{TOP}.spef"


def test_planted_missing_parasitics_fail(tmp_path):
    """A copy of the run whose SPEF holds the parasitics of its first net only (tests/faults/
    spef_drop_nets.py): the other drivers are unannotated, and the comparison says so, and only
    that; the copy with the SPEF as it is passes."""
    spef = run_copy(tmp_path)
    sdc = (RUN / RUNS[0] / f"{TOP}.sdc").read_text()
    assert sta_on(tmp_path / "true", sdc, spef.parent.parent.parent) == []
    fault = fault_file("spef_drop_nets")
    header(fault)
    p = subprocess.run([sys.executable, str(fault), "--spef", str(spef), "--out", str(spef)],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    assert json.loads(p.stdout)["nets_removed"] > 0
    bad = sta_on(tmp_path / "damaged", sdc, spef.parent.parent.parent)
    assert [b["field"] for b in bad] == ["corners.tt.rc (unannotated drivers)"], bad


def test_missing_spef_stops_the_sta_step(tmp_path):
    """A copy of the run without its SPEF: the STA step stops with an error, its log naming the
    SPEF it could not read (no verdict of a run without parasitics)."""
    spef = run_copy(tmp_path)
    spef.unlink()
    sdc = tmp_path / "run.sdc"
    shutil.copy2(RUN / RUNS[0] / f"{TOP}.sdc", sdc)
    p = driver("sta", SPEC, spef.parent.parent.parent, sdc, tmp_path / "sta", check=False)
    assert p.returncode != 0 and "sta failed" in p.stderr and p.stdout == "", p.stdout + p.stderr
    log = (tmp_path / "sta" / "sta.log").read_text()
    assert re.search(rf"^Error: .*{re.escape(str(spef))}", log, re.M), log[-2000:]


def test_same_value_gate_just_past_its_limit():
    """The comparison's rule (flow/gates.py same_value): within half STA's last digit."""
    script = ("source flow/synth/sta_check.tcl; puts [list [stachk::same 0.1000004 0.1 input.delay_ns] "
              "[stachk::same 0.1000006 0.1 input.delay_ns] [stachk::same 84.0004 84 input.transition_ps] "
              "[stachk::same 84.0006 84 input.transition_ps]]")
    assert tcl(script).split() == ["1", "0", "1", "0"]
    assert gates.same_value(0.1000004, 0.1, 1e-6) and not gates.same_value(0.1000006, 0.1, 1e-6)


# ---------------------------------------------------------------- old edges past the block's DRC
def markers(run_dir, rules):
    """The DRC markers of rules: (rule, cell, x_min, x_max) of each (edge pairs and polygons),
    x in the coordinates of the cell the deck reports it in."""
    import xml.etree.ElementTree as ET
    out = []
    for db in run_dir.glob("*_full.lyrdb"):
        for item in ET.parse(db).getroot().iter("item"):
            rule = item.findtext("category").strip("'")
            if rule in rules:
                xs = [float(x) for v in item.iter("value") for x in re.findall(rf"\(?({NUM}),{NUM}", v.text or "")]
                # the deck names a cell's variant by orientation (NAME:r0, NAME:m0): the cell is NAME
                out.append((rule, item.findtext("cell").split(":")[0], min(xs), max(xs)))
    return out


def test_old_edges_fail_the_blocks_drc(tmp_path, res):
    """Two cells with the library's old edges (NWell stopped at the box, the tie ring past the
    sides: tests/cases/old_edges.json) placed diagonally across a shared VDD rail, overlapping by
    one SITE, beside the routed block, and to their right the same placement of the cell as the
    library draws it now: the block's DRC fails, with NWell markers of the placement (a neck
    narrower than NW.a, or wells closer than NW.b) between the two old cells and none at the
    new ones; nothing else of the block is flagged. (The edit also leaves the old cells' ntap
    strip at the clipped NWell's edge, which the old template inset: NW.e markers at those
    cells, in their box too.) One DRC run for both placements."""
    t = float(tcl("source template/thr_template.tcl; puts $tpl::site_w"))
    gds = tmp_path / "planted.gds"
    # the run of the smallest die (the highest utilisation): the DRC run takes its time from the area
    small = max(RUNS, key=lambda r: res["runs"][r]["utilisation_asked"])
    p = subprocess.run([kit.klayout_python(), str(ROOT / "tests/faults/old_edges_beside.py"), "--case", str(OLD_EDGES),
                        "--cells", str(BUILD / "lib/thrumline.gds"),
                        "--block", str(RUN / small / "signoff" / f"{TOP}.gds"), "--top", TOP,
                        "--edges", "old", "new", "--site-um", str(t), "--out", str(gds)],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    box = json.loads(p.stdout)["box_um"]
    r = signoff.drc(gds, TOP, tmp_path / "drc", flat=True)
    assert not r["clean"]
    rules = json.loads(OLD_EDGES.read_text())["rules_expected"]
    found = markers(tmp_path / "drc", rules)
    assert found, f"none of {rules} in {r['violations']}"
    everything = markers(tmp_path / "drc", set(r["violations"]))

    old_cell = json.loads(p.stdout)["cells"]["old"]

    def at_old(cell, a, b):
        """In the old pair's box (a marker of the top cell), or inside the old cell itself."""
        return cell == old_cell or (cell == TOP and box["old"][0] <= a and b <= box["old"][2])
    assert all(cell == TOP and at_old(cell, a, b) for _, cell, a, b in found), (found, box)
    assert all(at_old(cell, a, b) for _, cell, a, b in everything), (everything, box)


# ---------------------------------------------------------------- the report
def test_report_is_the_build(tmp_path, res):
    """The committed report is what the report step writes from the build (the run times, a
    machine's, stay in the build's JSON)."""
    out = tmp_path / "synth_block.md"
    driver("report", SPEC, RUN, out)
    assert REPORT.read_text() == out.read_text()


def test_report_states_each_runs_verdicts(res):
    text = REPORT.read_text()
    rows = {r[0]: r[1:] for r in (ln.strip("|").split("|") for ln in text.splitlines() if ln.startswith("| "))}
    rows = {k.strip(): [c.strip() for c in v] for k, v in rows.items()}
    assert rows["detailed-route violations"] == ["0"] * len(RUNS)
    assert rows["DRC, full deck with extra rules, no density, routed GDS"] == ["clean"] * len(RUNS)
    assert rows["LVS (deep, top ports checked) against the block CDL"] == ["match"] * len(RUNS)
    assert rows["equivalence with the RTL (Yosys miter -equiv, sat -verify -prove trigger 0; lib/thrumline.v models)"] \
        == ["proven"]
    # every step's run time is in the build's JSON
    for step in ("synth", "equiv"):
        assert res[step]["seconds"] >= 0
