"""The routed block's DCO ring (block/thr_chain.v, the ring field of block/thr_chain.spec.tcl;
specification, sections 3.8 and 5.2), from build/block/ written by `make block`
(flow/block/run.py, flow/block/dco_ring.tcl, flow/block/vdda.tcl): its placement and its own
supply VDDA, VDDA apart from VDD in LVS, and a short between them in a damaged copy of the GDS
(tests/faults/vdda_short.py; tests/faults/vdda_bar.py) failing the block's LVS, its
post-route frequencies beside the cell bench's and re-measured by a deck of this test's own
(tests/cases/block_dco_ring.sp), the STA loop break, and the ring's checks of bad input."""
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path
from string import Template

import pytest
from conftest import BUILD, FRESH, ROOT, build_json, kit_path, klayout_python, tcl
from planted import built_copy, fault_file, header

sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "flow"))
import gates  # noqa: E402
import signoff  # noqa: E402

TOP = "thr_chain"
BLOCK = BUILD / "block"
SPEC = ROOT / "block/thr_chain.spec.tcl"
RING_TCL = ROOT / "flow/block/dco_ring.tcl"
REPORT = FRESH / "reports/block.md"
STAGES = ["dco0", "dco1", "dco2", "dco3", "dco4"]
ORDER = ["dco0", "dco4", "dco1", "dco3", "dco2"]
TRIMS = ["dco_t0", "dco_t1", "dco_t2"]
CODES = ["0", "7"]

# The ring's post-route frequency over the cell bench's (a ring of the stage's own extracted
# netlist, no wires), per code. Upper bound 1.0: both rings run the same extracted stages at
# the same corner and supplies; the extraction is C-only, so the routing can only add
# capacitance to each ring node, and a stage's delay grows with its load. Lower bound 0.6: in
# one row each stage's output runs one or two stages across (7 to 16 um; 60 um of ring wire in
# all) and the observing buffer's input sits on one ring net: 2 to 8 fF of wire per net
# (block.json "wire_c_ff") against the 10 to 14 fF each node carries in the bench (its own
# drain, the next stage's gate), which measured 0.72-0.73 at codes 0 and 7 in the first runs.
# Below 0.6 the routing would add two thirds of every node's own load: a detour or a broken
# extraction, not these wires; a frequency halved by either fails.
RING_RATIO_MIN, RING_RATIO_MAX = 0.6, 1.0
# The periods averaged must agree (the ring settled): their spread (max - min) over their mean.
# The ring's own noise is none (a deterministic transient); 1 % is a ring still leaving its
# start, whose period moves from one cycle to the next.
SPREAD_MAX = 0.01
# The report's frequency against this test's own deck on the same extracted block: different
# start (a VDDA ramp after an operating point, against the flow's all-zero uic start), edges
# (falling, against rising), window and step (1 ps against 2 ps). The steady period of one
# netlist does not depend on them: 1 % leaves room for the step and no more.
INDEP_TOL = 0.01
# The own deck's window: from the 8th falling edge of dco_out to the 13th (the flow's: rising
# edges 7 to 11).
FALL_A, FALL_B = 8, 13


def tclsh(*args, env=None):
    return subprocess.run([os.environ.get("TCLSH", "tclsh"), str(RING_TCL), *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, env=env)


@pytest.fixture(scope="module")
def blk():
    return build_json("block", "block.json")


@pytest.fixture(scope="module")
def ring(blk):
    assert blk.get("ring"), "block.json has no ring: the block was built without the DCO ring"
    return blk["ring"]


@pytest.fixture(scope="module")
def def_text():
    path = BLOCK / f"{TOP}.def"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run `make block` first")
    return path.read_text()


def ring_ok(post: dict, bench: dict, lo: float, hi: float) -> bool:
    """Every code's post-route over bench frequency within [lo, hi]."""
    return bool(post) and set(post) == set(bench) and all(gates.in_range(post[c] / bench[c], lo, hi) for c in post)


def bench_f() -> dict:
    """The cell bench's frequency per code (GHz): build/thr_dco_stage/signoff.json."""
    d = build_json("thr_dco_stage", "signoff.json")
    return {c: d["bench"]["mos_tt"]["codes"][c]["f_ghz"] for c in CODES}


# ---------------------------------------------------------------- placement and supply
def test_ring_is_the_netlist(blk):
    """The ring block.json found: five stages in ring order, each OUT on the next IN, the trim
    ports, the observer on dco_n0 -> dco_out; its instances kept out of the chain."""
    r = blk["chain"]["ring"]
    assert [s["inst"] for s in r["stages"]] == STAGES
    for k, s in enumerate(r["stages"]):
        assert s["out"] == r["stages"][(k + 1) % 5]["in"]
    assert r["trim"] == dict(zip(["T0", "T1", "T2"], TRIMS))
    assert r["observe"]["inst"] == "dcob" and r["observe"]["net"] == "dco_n0" and r["observe"]["port"] == "dco_out"
    assert r["supply"] == "VDDA"
    chain_insts = {s["inst"] for s in blk["chain"]["stages"]}
    assert not chain_insts & set(r["instances"])


def test_stages_abutted_in_one_row(def_text):
    """From the DEF: the five stages FIXED in one row, one orientation, left to right in the spec's
    order, each starting where the one before ends (their Metal3 strips join)."""
    dbu = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", def_text).group(1))
    width = float(re.search(r"^MACRO thr_dco_stage$.*?^\s+SIZE ([\d.]+) BY", _lef_text(), re.M | re.S).group(1))
    comps = {name: (int(x), int(y), orient, status) for name, status, x, y, orient in
             re.findall(r"^\s+- (dco\d) thr_dco_stage \+ (?:SOURCE \S+ \+ )?(FIXED|PLACED) \( (-?\d+) (-?\d+) \) (\S+)",
                        def_text, re.M)}
    assert sorted(comps) == sorted(STAGES)
    assert {c[3] for c in comps.values()} == {"FIXED"}
    assert len({c[1] for c in comps.values()}) == 1 and len({c[2] for c in comps.values()}) == 1
    xs = [comps[n][0] for n in ORDER]
    assert all(b - a == round(width * dbu) for a, b in zip(xs, xs[1:])), xs


def _lef_text() -> str:
    blk = build_json("block", "block.json")
    return (ROOT / blk["views"]["lef"]).read_text()


def test_vdda_wire_over_the_strips(def_text, blk):
    """From the DEF: VDDA a special net with one Metal3 wire, the template's strip width, from
    the die's left edge to its right edge, at the height of the stages' strips (the LEF pin in
    the row's orientation); the block's pin VDDA on Metal3, USE POWER."""
    dbu = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", def_text).group(1))
    die = [int(v) for v in re.search(r"^DIEAREA \( (\d+) (\d+) \) \( (\d+) (\d+) \)", def_text, re.M).groups()]
    specials = def_text[def_text.index("SPECIALNETS"):def_text.index("END SPECIALNETS")]
    m = re.search(r"^\s+- VDDA (.*?);\s*$", specials, re.M | re.S)
    assert m, "no special net VDDA"
    wires = re.findall(r"(?:ROUTED|NEW) (\S+) (\d+) \+ SHAPE \S+ \( (-?\d+) (-?\d+) \) \( (\S+) (\S+) \)", m.group(1))
    assert len(wires) == 1, wires
    layer, w, x0, y, x1, y1 = wires[0]
    assert layer == "Metal3" and y1 in (y, "*")
    strip = re.search(r"PIN VDDA\b.*?LAYER (\S+) ;\s*RECT ([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+) ;", _lef_text(), re.S)
    assert strip.group(1) == "Metal3"
    lo, hi = float(strip.group(3)), float(strip.group(5))
    assert int(w) == round((hi - lo) * dbu)
    assert {int(x0), int(x1)} == {die[0], die[2]}
    rows = re.findall(r"^ROW \S+ \S+ (\d+) (\d+) (\S+) DO", def_text, re.M)
    comps = re.findall(r"^\s+- dco\d thr_dco_stage \+ FIXED \( (-?\d+) (-?\d+) \) (\S+)", def_text, re.M)
    row_y, orient = int(comps[0][1]), comps[0][2]
    h = float(tcl("source template/thr_template.tcl; puts [tpl::height]"))
    centre = (lo + hi) / 2 if orient == "N" else h - (lo + hi) / 2
    assert int(y) == round(row_y + centre * dbu), (y, row_y, orient)
    pins = def_text[def_text.index("\nPINS"):def_text.index("END PINS")]
    p = re.search(r"^\s+- VDDA \+ NET VDDA (.*?);\s*$", pins, re.M | re.S)
    assert p and "USE POWER" in p.group(1) and "LAYER Metal3" in p.group(1)
    assert blk["pnr"]["ring"]["dont_touch"] == [True] * 5


def test_drc_clean_with_the_ring(blk, def_text):
    """The kit's DRC (full deck with extra rules) on the routed GDS that holds the ring, and
    on the filled GDS (density aside)."""
    assert len(re.findall(r"^\s+- dco\d thr_dco_stage ", def_text, re.M)) == 5
    assert blk["drc"]["clean"], blk["drc"]["violations"]
    assert blk["drc_filled_non_density"] == {}


# ---------------------------------------------------------------- VDDA apart, and a short
def extracted_apart(cir: Path) -> dict:
    """This test's own reading of the LVS's extracted layout netlist: VDDA a port of the top
    circuit apart from VDD, on every thr_dco_stage's VDDA pin and on nothing else."""
    text = re.sub(r"\n\+", " ", cir.read_text())
    cell = re.search(r"^\.SUBCKT thr_dco_stage (.*)$", text, re.M).group(1).split()
    top = re.search(rf"^\.SUBCKT {TOP} (.*?)$(.*?)^\.ENDS", text, re.M | re.S)
    stages = [ln.split() for ln in top.group(2).splitlines() if ln.split() and ln.split()[-1] == "thr_dco_stage"]
    others = [ln.split()[0] for ln in top.group(2).splitlines()
              if ln.split() and ln.split()[-1] != "thr_dco_stage" and "VDDA" in ln.split()[1:]]
    return {"ports": top.group(1).split(), "stages": len(stages),
            "on_vdda": sum(1 for s in stages if s[1 + cell.index("VDDA")] == "VDDA"
                           and s[1 + cell.index("VDD")] == "VDD"), "others": others}


def test_vdda_apart_in_lvs(blk, ring):
    """LVS matches the CDL with VDDA a net of its own; in the extracted layout VDDA is a top port
    apart from VDD, on the five stages' VDDA pins and no other instance: read by the flow and
    by this test."""
    assert blk["lvs"]["match"] is True and blk["lvs_filled"]["match"] is True
    a = ring["apart"]
    assert a == {"extracted": f"{TOP}_extracted.cir", "ports_apart": True, "stages_on_supply": 5,
                 "stages_wrong": [], "others_on_supply": []}
    own = extracted_apart(BLOCK / "lvs" / f"{TOP}_extracted.cir")
    assert "VDDA" in own["ports"] and "VDD" in own["ports"]
    assert own["stages"] == 5 and own["on_vdda"] == 5 and own["others"] == []


def plant_cir(tmp_path, how):
    src = (BLOCK / "lvs" / f"{TOP}_extracted.cir").read_text()
    lines = re.sub(r"\n\+", " ", src).splitlines()
    top = next(i for i, ln in enumerate(lines) if ln.startswith(f".SUBCKT {TOP} "))
    if how == "stage_on_vdd":
        i = next(i for i, ln in enumerate(lines) if i > top and ln.split() and ln.split()[-1] == "thr_dco_stage")
        f = lines[i].split()
        f[len(f) - 1 - f[::-1].index("VDDA")] = "VDD"
        lines[i] = " ".join(f)
    elif how == "other_on_vdda":
        i = next(i for i, ln in enumerate(lines) if i > top and ln.startswith("X") and ln.split()[-1] != "thr_dco_stage"
                 and "VDD" in ln.split())
        f = lines[i].split()
        f[f.index("VDD")] = "VDDA"
        lines[i] = " ".join(f)
    elif how == "no_port":
        lines[top] = " ".join(x for x in lines[top].split() if x != "VDDA")
    d = tmp_path / "lvs"
    d.mkdir()
    (d / f"{TOP}_extracted.cir").write_text("\n".join(lines) + "\n")
    return d


@pytest.mark.parametrize("how,field,bad", [
    ("stage_on_vdd", "stages_wrong", lambda v: len(v) == 1),
    ("other_on_vdda", "others_on_supply", lambda v: len(v) == 1),
    ("no_port", "ports_apart", lambda v: v is False),
])
def test_apart_check_catches_one_fault(tmp_path, how, field, bad):
    """Each planted fault in a copy of the extracted netlist fails the flow's check on its own
    item, the others passing: one stage's VDDA pin on VDD, another cell's supply pin on VDDA,
    VDDA not a port."""
    if not (BLOCK / "lvs" / f"{TOP}_extracted.cir").is_file():
        pytest.fail("build/block/lvs is missing: run `make block` first")
    p = tclsh("apart", SPEC, plant_cir(tmp_path, how), TOP)
    assert p.returncode == 0, p.stderr
    a = json.loads(p.stdout)
    assert bad(a[field]), a
    good = {"ports_apart": True, "stages_wrong": [], "others_on_supply": []}
    for k, v in good.items():
        if k != field:
            assert a[k] == v, (k, a)
    own = extracted_apart(tmp_path / "lvs" / f"{TOP}_extracted.cir")
    assert own["on_vdda"] < 5 or own["others"] or "VDDA" not in own["ports"]


def test_vdda_short_fails_lvs(tmp_path, blk):
    """A copy of the block's GDS with a Via2 where the VDDA wire crosses the VDD strap
    (tests/faults/vdda_short.py) against the block's CDL: the flow's own LVS step (deep, top
    ports checked) does not match; the GDS as it is matched (the flow's verdict, block.json)."""
    assert blk["lvs"]["match"] is True
    built_copy(BLOCK, TOP, tmp_path, "block")
    fault = fault_file("vdda_short")
    header(fault)
    gds = tmp_path / f"{TOP}.vdda_short.gds"
    p = subprocess.run([klayout_python(), str(fault), "--gds", str(tmp_path / f"{TOP}.gds"), "--top", TOP,
                        "--map", str(kit_path("libs.tech/klayout/tech/sg13g2.map")),
                        "--rules", str(kit_path("libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")),
                        "--supply", "VDDA", "--rail", "VDD", "--out", str(gds)], capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    s = json.loads(p.stdout)
    assert s["via"] == "Via2" and sorted(s["between"]) == ["Metal2", "Metal3"] and s["nets"] == ["VDDA", "VDD"]
    assert signoff.lvs(gds, tmp_path / f"{TOP}.cdl", TOP, tmp_path / "lvs", deep=True)["match"] is False


def test_vdda_short_with_nothing_to_damage_fails(tmp_path):
    """The damage script stops, naming what it found, when no wire of the supply it is given
    crosses a VDD wire (a supply name with no wire in the block): a copy it did not damage
    never reaches LVS."""
    fault = fault_file("vdda_short")
    gds = BLOCK / f"{TOP}.gds"
    if not gds.is_file():
        pytest.fail(f"{gds} is missing: run `make block` first")
    p = subprocess.run([klayout_python(), str(fault), "--gds", str(gds), "--top", TOP,
                        "--map", str(kit_path("libs.tech/klayout/tech/sg13g2.map")),
                        "--rules", str(kit_path("libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")),
                        "--supply", "NOSUCH", "--rail", "VDD", "--out", str(tmp_path / "out.gds")],
                       capture_output=True, text=True)
    assert p.returncode != 0 and "no crossing of a NOSUCH wire" in p.stderr, p.stdout + p.stderr
    assert not (tmp_path / "out.gds").exists()


def lvs(gds: Path, cdl: Path, run_dir: Path) -> bool:
    """The kit's LVS (deep, top ports checked) of the block: True on a match."""
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py"
    p = subprocess.run([os.environ["PYTHON_EXE"], str(kit), f"--layout={gds}", f"--netlist={cdl}",
                        f"--topcell={TOP}", f"--run_dir={run_dir}", "--run_mode=deep"],
                       capture_output=True, text=True)
    out = p.stdout + p.stderr
    if "Congratulations! Netlists match." in out:
        return True
    assert "Netlists don't match" in out, f"no LVS verdict in {run_dir}"
    return False


@pytest.mark.parametrize("top_via,match", [(False, True), (True, False)])
def test_own_vdda_bar_fails_lvs(tmp_path, top_via, match):
    """This test's own damaged copy: a Metal2 bar from the VDDA wire to a VDD rail, a Via1 on the
    rail and a Via2 under the wire (tests/faults/vdda_bar.py), fails LVS; without the Via2
    (a stub on VDD alone, the control) LVS still matches, so the mismatch is the short."""
    gds = tmp_path / "bar.gds"
    p = subprocess.run([os.environ["PYTHON_EXE"], str(ROOT / "tests/faults/vdda_bar.py"),
                        "--gds", str(BLOCK / f"{TOP}.gds"), "--top", TOP, "--out", str(gds),
                        "--map", str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.map")]
                       + ([] if top_via else ["--no-top-via"]), capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    assert json.loads(p.stdout)["top_via"] is top_via
    assert lvs(gds, BLOCK / f"{TOP}.cdl", tmp_path / "lvs") is match


# ---------------------------------------------------------------- frequencies
def test_ring_frequencies_present(ring):
    """Codes 0 and 7 run post-route at mos_tt, VDDA 1.2 V, the ring settled (its periods agree)
    and the trim working (code 7 the faster)."""
    s = ring["sim"]
    assert s["corner"] == "mos_tt" and s["vdda_v"] == 1.2 and sorted(s["codes"]) == CODES
    for c in CODES:
        d = s["codes"][c]
        assert d["f_ghz"] > 0 and len(d["periods_ps"]) == s["periods"]
        assert d["f_ghz"] == pytest.approx(1e3 / d["period_ps"], rel=1e-5)
        assert gates.at_most(d["spread"], SPREAD_MAX), (c, d["periods_ps"])
    assert s["codes"]["7"]["f_ghz"] > s["codes"]["0"]["f_ghz"]


def test_ring_beside_cell_bench(ring):
    """Post-route over the cell bench within [RING_RATIO_MIN, RING_RATIO_MAX] at codes 0 and 7."""
    post = {c: ring["sim"]["codes"][c]["f_ghz"] for c in CODES}
    bench = bench_f()
    assert ring_ok(post, bench, RING_RATIO_MIN, RING_RATIO_MAX), {c: post[c] / bench[c] for c in CODES}


def report_rows() -> dict:
    """reports/block.md's DCO ring table: code -> (post-route, cell bench, ratio) as printed."""
    text = REPORT.read_text()
    sec = text[text.index("## DCO ring"):]
    rows = re.findall(r"^\| (\d+) \| ([\d.]+) GHz \| ([\d.]+) GHz \| ([\d.]+) \| ([\d.]+) % \|$", sec, re.M)
    return {r[0]: tuple(float(x) for x in r[1:]) for r in rows}


def test_report_is_the_figures(ring):
    """The report's rows are block.json's and the bench's, each to its printed digits, and no
    row says the bench was missing."""
    rows = report_rows()
    assert sorted(rows) == CODES
    bench = bench_f()
    for c, (post, b, ratio, spread) in rows.items():
        assert post == round(ring["sim"]["codes"][c]["f_ghz"], 4)
        assert b == round(bench[c], 4)
        assert ratio == round(ring["sim"]["codes"][c]["f_ghz"] / bench[c], 3)
        assert spread == round(100 * ring["sim"]["codes"][c]["spread"], 2)
    assert "not built" not in REPORT.read_text()


def independent_runs(tmp_path) -> dict:
    """This test's own deck on the extracted block at codes 0 and 7 (both at once; each run
    ends at its t_b, tstop_ns the latest end): GHz."""
    netlist = BLOCK / "extract" / f"{TOP}.spice"
    text = re.sub(r"\n\+", " ", netlist.read_text())
    pins = re.search(rf"^\.subckt {TOP} (.*)$", text, re.M | re.I).group(1).split()
    v = (ROOT / "block/thr_chain.v").read_text()
    inputs = re.findall(r"^\s*input\s+(\w+)", v, re.M)
    rail = {"VDD": "vdd", "VSS": "0", "VDDA": "vdda"}
    block = f"Xdut {' '.join(rail.get(p, p) for p in pins)} {TOP}"
    deck = Template((ROOT / "tests/cases/block_dco_ring.sp").read_text())
    procs = {}
    for c in CODES:
        srcs = []
        for p in inputs:
            bit = TRIMS.index(p) if p in TRIMS else None
            level = "{supply}" if bit is not None and (int(c) >> bit) & 1 else "0"
            srcs.append(f"Vin_{p} {p} 0 {level}")
        d = tmp_path / f"code{c}"
        d.mkdir()
        shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", d / ".spiceinit")
        (d / "ring.sp").write_text(deck.substitute(
            corner="mos_tt", netlist=str(netlist), block=block, inputs="\n".join(srcs), port="dco_out",
            vdda="1.2", fall_a=FALL_A, fall_b=FALL_B, tstep_ps=1, tstop_ns=25))
        procs[c] = subprocess.Popen([os.environ.get("NGSPICE", "ngspice"), "-b", "ring.sp"], cwd=d,
                                    stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                    env=dict(os.environ, PDK="ihp-sg13g2"))
    out = {}
    for c, p in procs.items():
        text = p.communicate()[0]
        ta = float(re.search(r"^t_a\s*=\s*(\S+)", text, re.M).group(1))
        tb = float(re.search(r"^t_b\s*=\s*(\S+)", text, re.M).group(1))
        out[c] = (FALL_B - FALL_A) / (tb - ta) / 1e9
    return out


def test_report_frequencies_beside_own_deck(tmp_path):
    """The report's post-route frequencies against this test's own ngspice deck and parsing on
    the same extracted block, within INDEP_TOL."""
    rows = report_rows()
    own = independent_runs(tmp_path)
    for c in CODES:
        assert gates.rel_error_ok(rows[c][0], own[c], INDEP_TOL), (c, rows[c][0], own[c])


# ---------------------------------------------------------------- gates just past their limits
def test_ring_ratio_gate_just_past_its_limits():
    bench = {"0": 1.0, "7": 2.0}
    for lo_hi in (RING_RATIO_MIN, RING_RATIO_MAX):
        assert ring_ok({"0": lo_hi, "7": 2 * lo_hi}, bench, RING_RATIO_MIN, RING_RATIO_MAX)
    assert not ring_ok({"0": RING_RATIO_MIN - 0.001, "7": 1.5}, bench, RING_RATIO_MIN, RING_RATIO_MAX)
    assert not ring_ok({"0": RING_RATIO_MAX + 0.001, "7": 1.5}, bench, RING_RATIO_MIN, RING_RATIO_MAX)


def test_ring_ratio_gate_one_code_out():
    """Code 0 in range, code 7 just below: the ring fails."""
    bench = {"0": 1.0, "7": 2.0}
    assert not ring_ok({"0": 0.75, "7": 2 * RING_RATIO_MIN - 0.002}, bench, RING_RATIO_MIN, RING_RATIO_MAX)
    assert not ring_ok({"0": 0.75}, bench, RING_RATIO_MIN, RING_RATIO_MAX)


def test_spread_and_independent_gates_just_past_their_limits():
    assert gates.at_most(SPREAD_MAX, SPREAD_MAX) and not gates.at_most(SPREAD_MAX * 1.01, SPREAD_MAX)
    assert gates.rel_error_ok(1.0 + INDEP_TOL * 0.99, 1.0, INDEP_TOL)
    assert not gates.rel_error_ok(1.0 + INDEP_TOL * 1.01, 1.0, INDEP_TOL)
    assert not gates.rel_error_ok(1.0 - INDEP_TOL * 1.01, 1.0, INDEP_TOL)


def test_sim_end_gate_just_past_its_limit(tmp_path, ring):
    """The flow's ring runs stop with an error when the run ends before the last crossing of the
    window (ring.sim.tstop_ns too short for the code), 0.05 ns short of it; 0.05 ns past it the
    run gives the block's frequency (code 0, the slowest)."""
    s = ring["sim"]
    d = s["codes"]["0"]
    t_end = d["t_first_ns"] + s["periods"] * d["period_ps"] / 1e3
    procs = {}
    for name, stop in (("short", t_end - 0.05), ("long", t_end + 0.05)):
        spec = plant(subdir(tmp_path, name), "block/thr_chain.spec.tcl",
                     "codes {0 7} settle 6 periods 4 tstep_ps 2 tstop_ns 20",
                     f"codes {{0}} settle {s['settle']} periods {s['periods']} tstep_ps {s['tstep_ps']} tstop_ns {stop:.3f}")
        procs[name] = subprocess.Popen([os.environ.get("TCLSH", "tclsh"), str(RING_TCL), "sim", str(spec),
                                        str(ROOT / "block/thr_chain.v"), str(BLOCK / "extract" / f"{TOP}.spice"), TOP,
                                        str(tmp_path / name / "sim")], cwd=ROOT, stdout=subprocess.PIPE,
                                       stderr=subprocess.PIPE, text=True)
    out = {k: (p.wait(), p.stderr.read()) for k, p in procs.items()}
    assert out["short"][0] != 0 and "too few periods" in out["short"][1] and "ring.sim.tstop_ns" in out["short"][1]
    assert out["long"][0] == 0, out["long"][1]
    got = json.loads((tmp_path / "long" / "sim" / "ring_sim.json").read_text())["codes"]["0"]["f_ghz"]
    assert got == d["f_ghz"]


# ---------------------------------------------------------------- the ring's placement gates
def subdir(tmp_path, name) -> Path:
    d = tmp_path / name
    d.mkdir()
    return d


def pnr(tmp_path, first_site=None, lef_old=None, lef_new=None):
    """flow/block/pnr.tcl on the block's own settings (build/block/settings.tcl) with the ring's
    first SITE or the stage's LEF planted; (exit code, log)."""
    text = (BLOCK / "settings.tcl").read_text()
    text = re.sub(r"^set cfg\(out\) .*$", f"set cfg(out) {{{tmp_path}}}", text, flags=re.M)
    if first_site is not None:
        text = re.sub(r"^set cfg\(ring_first_site\) .*$", f"set cfg(ring_first_site) {{{first_site}}}", text, flags=re.M)
    if lef_old:
        lef = Path(re.search(r"^set cfg\(lef\) \{(.*)\}$", text, re.M).group(1)).read_text()
        macro = re.search(r"^MACRO thr_dco_stage$.*?^END thr_dco_stage$", lef, re.M | re.S).group(0)
        assert lef_old in macro, lef_old
        (tmp_path / "lib.lef").write_text(lef.replace(macro, macro.replace(lef_old, lef_new)))
        text = re.sub(r"^set cfg\(lef\) .*$", f"set cfg(lef) {{{tmp_path / 'lib.lef'}}}", text, flags=re.M)
    (tmp_path / "settings.tcl").write_text(text)
    p = subprocess.run([os.environ.get("OPENROAD", "openroad"), "-exit", "-no_init", str(ROOT / "flow/block/pnr.tcl")],
                       cwd=tmp_path, capture_output=True, text=True,
                       env=dict(os.environ, THR_BLOCK_SETTINGS=str(tmp_path / "settings.tcl"), OMP_NUM_THREADS="2",
                                OMP_WAIT_POLICY="passive"))
    return p.returncode, p.stdout + p.stderr


def test_ring_against_the_right_hand_strap(tmp_path):
    """The ring from SITE 7 ends over the right-hand strap (VDD, from 43.76 um): the run stops,
    naming the strap and the stage; from SITE 6 it ends 0.08 um short of it and the block routes."""
    rc, log = pnr(subdir(tmp_path, "past"), first_site=7)
    assert rc != 0 and re.search(r"strap \(Metal2, x \d+-\d+ dbu\) crosses ring stage dco2", log), log[-2000:]
    rc, log = pnr(subdir(tmp_path, "in"), first_site=6)
    assert rc == 0, log[-2000:]
    ring = json.loads((tmp_path / "in" / "pnr.json").read_text())["ring"]
    settings = (BLOCK / "settings.tcl").read_text()
    core_x0 = float(re.search(r"^set cfg\(core\) \{(\S+)", settings, re.M).group(1))
    site_w = float(re.search(r"^set cfg\(site_w\) \{(\S+)\}", settings, re.M).group(1))
    assert [s["inst"] for s in ring["stages"]] == ORDER and ring["stages"][0]["x"] == pytest.approx(core_x0 + 6 * site_w)


def test_ring_against_the_row_end(tmp_path):
    """From SITE 11 the ring ends a SITE past its row: the run stops at placement; from SITE 10 it
    ends on the row's end (no row error; the strap check is the one that stops it)."""
    rc, log = pnr(subdir(tmp_path, "past"), first_site=11)
    assert rc != 0 and "ends 1.0 SITEs past the end of row 0" in log, log[-2000:]
    rc, log = pnr(subdir(tmp_path, "in"), first_site=10)
    assert rc != 0 and "past the end of row" not in log and "crosses ring stage" in log, log[-2000:]


def test_stage_lef_strip_off_the_template(tmp_path):
    """A stage LEF whose VDDA strip sits one grid step (5 nm) off the template's stops the run."""
    rc, log = pnr(tmp_path, lef_old="RECT 0 3.89 7.68 4.09 ;", lef_new="RECT 0 3.895 7.68 4.095 ;")
    assert rc != 0 and "not the template's" in log and "strip" in log, log[-2000:]


# ---------------------------------------------------------------- STA
def test_sdc_opens_the_loop_and_holds_the_code():
    """The block's SDC (written from the spec) opens the ring at dco0 IN -> OUT and holds the
    trim ports at code 0 by case analysis."""
    p = subprocess.run([os.environ.get("TCLSH", "tclsh"), "flow/block/block_spec.tcl", str(SPEC.relative_to(ROOT)),
                        "sdc"], cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    lines = p.stdout.splitlines()
    assert "set_disable_timing -from IN -to OUT [get_cells dco0]" in lines
    for port in TRIMS:
        assert f"set_case_analysis 0 [get_ports {port}]" in lines


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_sta_times_the_ring_opened_at_the_break(corner):
    """STA's own report (make block_timing): the ring's path from the break's output, dco0/OUT,
    through dco1 .. dco4 in ring order and the observing buffer to dco_out, a positive arrival."""
    rpt = BUILD / "block_sta" / corner / "sta.rpt"
    if not rpt.is_file():
        pytest.fail(f"{rpt} is missing: run `make block_timing` first")
    text = rpt.read_text()
    assert "### ring_path" in text
    sec = text.split("### ring_path", 1)[1].split("\n### ", 1)[0]
    assert "Startpoint: dco0/OUT" in sec and "Endpoint: dco_out (output port)" in sec
    assert re.findall(r"[v^] (dco\d)/OUT ", sec) == STAGES
    assert re.search(r"[v^] dcob/Y ", sec)
    arrival = float(re.search(r"^\s*([\d.]+)\s+data arrival time", sec, re.M).group(1))
    assert arrival > 0


# ---------------------------------------------------------------- bad input
def plant(tmp_path, name, old, new):
    src = (ROOT / name).read_text()
    assert old in src, old
    p = tmp_path / Path(name).name
    p.write_text(src.replace(old, new, 1))
    return p


@pytest.mark.parametrize("old,new,field", [
    ("place     {order {dco0 dco4 dco1 dco3 dco2}", "place     {order {dco0 dco4 dco1 dco3 dco3}", "ring.place.order"),
    ("stages    {dco0 dco1 dco2 dco3 dco4}", "stages    {dco0 dco1 dco2 dco3}", "ring.stages"),
    ("codes {0 7}", "codes {0 8}", "ring.sim.codes"),
    ("sta_code  0", "sta_code  8", "ring.sta_code"),
    ("supply    {pin VDDA v 1.2}", "supply    {pin VDD v 1.2}", "ring.supply.pin"),
    ("trim      {T0 dco_t0 T1 dco_t1 T2 dco_t2}", "trim      {T1 dco_t0 T0 dco_t1 T2 dco_t2}", "ring.trim"),
    ("tstep_ps 2", "tstep_ps 0", "ring.sim.tstep_ps"),
])
def test_bad_ring_field_names_file_line_field(tmp_path, old, new, field):
    spec = plant(tmp_path, "block/thr_chain.spec.tcl", old, new)
    p = tclsh("pnr", spec)
    assert p.returncode != 0
    m = re.match(rf"^{re.escape(str(spec))}:(\d+): field {re.escape(field)}\b", p.stderr)
    assert m, p.stderr
    line = spec.read_text().splitlines()[int(m.group(1)) - 1]
    assert field.split(".")[1] in line, (line, p.stderr)


@pytest.mark.parametrize("old,new,message", [
    (".IN(dco_n4), .OUT(dco_n0)", ".IN(dco_n4), .OUT(dco_n9)", r"dco4\.OUT is on net dco_n9, not on dco0\.IN"),
    (".IN(dco_n2), .OUT(dco_n3), .T0(dco_t0)", ".IN(dco_n2), .OUT(dco_n3), .T0(dco_t1)",
     r"dco2\.T0 is on net dco_t1, not on the trim port dco_t0"),
    (".A(dco_n0), .Y(dco_out)", ".A(dco_n9), .Y(dco_out)", r"dcob\.A is on net dco_n9, not on dco_n0"),
    (".VDDA(VDDA), .VDD(VDD), .VSS(VSS),\n`endif\n        .IN(dco_n1)",
     ".VDDA(VDD), .VDD(VDD), .VSS(VSS),\n`endif\n        .IN(dco_n1)", r"dco1\.VDDA is on net VDD, not on VDDA"),
    ("endmodule", "    thr_inv_x1 x9 (\n        .A(dco_n2), .Y(n9)\n    );\nendmodule",
     r"x9\.A is on the ring's net dco_n2"),
])
def test_broken_ring_refused(tmp_path, old, new, message):
    """The ring's netlist check refuses a broken ring, a trim pin on another port, the observer
    off its net, a stage on VDD instead of VDDA, another cell on a ring net, naming the file and
    the line of the instance; so does the block flow's chain walk, which takes the ring from it."""
    v = plant(tmp_path, "block/thr_chain.v", old, new)
    p = tclsh("check", SPEC, v)
    assert p.returncode != 0 and re.search(message, p.stderr), p.stderr
    # the file and the line of the instance at fault
    m = re.match(rf"^{re.escape(str(v))}:(\d+): (\w+)\.", p.stderr)
    assert m and re.match(rf"\s*\w+\s+{m.group(2)}\s*\(", v.read_text().splitlines()[int(m.group(1)) - 1]), p.stderr
    sys.path.insert(0, str(ROOT / "flow/block"))
    import run as block_run  # noqa: E402  (flow/block/run.py)
    with pytest.raises(SystemExit, match=message):
        block_run.chain_of(v, "in", "out")


def test_report_needs_the_cell_bench(tmp_path, ring):
    """Without the cell bench the ring's report section stops the flow, unless the views are
    provisional (development), where it says the bench was not built."""
    spec = plant(tmp_path, "block/thr_chain.spec.tcl", "json build/thr_dco_stage/signoff.json",
                 "json build/thr_dco_stage/no_such.json")
    sim, apart = BLOCK / "ring_sim" / "ring_sim.json", BLOCK / "ring_apart.json"
    p = tclsh("report", spec, sim, apart)
    assert p.returncode != 0 and "the cell bench is missing" in p.stderr
    p = tclsh("report", spec, sim, apart, "provisional")
    assert p.returncode == 0 and "| not built |" in p.stdout and "**Cell bench not built**" in p.stdout


def test_nokit(tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    p = tclsh("sim", SPEC, ROOT / "block/thr_chain.v", BLOCK / "extract" / f"{TOP}.spice", TOP, tmp_path / "s", env=env)
    assert p.returncode != 0 and p.stderr.startswith("nokit:"), p.stderr
