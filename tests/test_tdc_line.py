"""The TDC delay line (make tdc_line, flow/block/tdc_line.py): our line and the kit's from
build/tdc_line/, their figures against the targets of block/thr_tdc_line.spec.tcl, the
gates past their limits, a copy of each line's CDL with one stage's A and Y swapped
(tests/faults/cdl_swap_pins.py) that its LVS must fail, the report's figures re-measured by
tests/independent/figures/ (tdc_check.py and its own deck tdc_edges.sp), and planted reports
that must fail there.

A target not met is an expected failure only through an OPEN_FIGURES.md row
tdc_line.lsb_ratio.<corner> or tdc_line.mismatch.<corner>."""
import json
import re
import shutil
import subprocess
import sys

import pytest
from conftest import BUILD, FRESH, ROOT, build_json, mark_open
from planted import swapped_block_lvs

sys.path.insert(0, str(ROOT / "flow"))
sys.path.insert(0, str(ROOT / "flow/block"))
sys.path.insert(0, str(ROOT / "tests/independent/figures"))
sys.dont_write_bytecode = True  # no flow/block/__pycache__: the Makefile lists flow/block files
import gates  # noqa: E402
import signoff  # noqa: E402
import tdc_check as T  # noqa: E402
import tdc_line  # noqa: E402

SPEC_FILE = ROOT / "block/thr_tdc_line.spec.tcl"
SPEC = json.loads(subprocess.run(["tclsh", "flow/block/line_spec.tcl", str(SPEC_FILE.relative_to(ROOT))], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout)
CORNERS = list(SPEC["corners"])
REPORT = FRESH / "reports/tdc_line.md"
TOP = "thr_tdc_line"
# The stage whose A and Y the damaged copy of the line's CDL swaps: the middle one.
SWAP_INSTANCE = "s4"


@pytest.fixture(scope="module")
def line():
    return build_json("tdc_line", "tdc_line.json")


# ---------------------------------------------------------------- what was built
def test_built_from_the_spec(line):
    """Our line of the spec's stage cell from the library views, the kit's of its reference
    from the kit's views; the same netlist and block settings otherwise."""
    ours, kit = line["ours"], line["kit"]
    assert ours["stage"] == SPEC["stage"] and kit["stage"] == SPEC["reference"]["stage"]
    assert ours["views"] == {"tech_lef": "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef",
                             "lef": "build/fresh/lib/thrumline.lef", "cdl": "build/fresh/lib/thrumline.cdl",
                             "gds": "build/lib/thrumline.gds"}
    assert kit["views"]["lef"].endswith("libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")
    assert kit["views"]["gds"].endswith("libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
    for x in (ours, kit):
        masters = x["pnr"]["masters"]
        assert masters[x["stage"]] == SPEC["stages"]
        assert set(masters) - {x["stage"]} <= set(x["settings"]["fillers"])
    assert ours["settings"]["core_rows"] == kit["settings"]["core_rows"] == 1


def test_netlist_names_no_cell():
    """The one-line swap: block/thr_tdc_line.v names its stage only as `TDC_STAGE, which the
    flow defines from the spec."""
    text = (ROOT / "block/thr_tdc_line.v").read_text()
    assert len(re.findall(r"^\s*`TDC_STAGE s\d+ \($", text, re.M)) == SPEC["stages"]
    assert not re.search(r"\b(thr_inv_x1|thr_tdc_dly|sg13g2_\w+)\s+s\d", text)


def test_stage_macro_replaced(tmp_path):
    import run
    out = run.netlist_for_openroad(ROOT / "block/thr_tdc_line.v", tmp_path / "n.v", {"TDC_STAGE": "cellx"})
    text = out.read_text()
    assert text.count("cellx s") == SPEC["stages"] and "`" not in text
    with pytest.raises(SystemExit, match="undefined macro"):
        run.netlist_for_openroad(ROOT / "block/thr_tdc_line.v", tmp_path / "m.v", {})


@pytest.mark.parametrize("side", ["ours", "kit"])
def test_signed_off(line, side):
    x = line[side]
    assert x["drc"]["clean"], x["drc"]["violations"]
    assert x["lvs"]["match"]
    assert gates.no_violations(x["pnr"]["drvs"])
    assert x["def"]["rows_on_grid"]


@pytest.mark.parametrize("side", ["ours", "kit"])
def test_swapped_pins_fail_lvs(tmp_path, line, side):
    """The line's GDS against a copy of its CDL with s4's A and Y swapped: the flow's own LVS
    step (deep, top ports checked) does not match; against the true CDL it matched (the
    flow's verdict, tdc_line.json)."""
    assert line[side]["lvs"]["match"] is True
    swapped, r = swapped_block_lvs(BUILD / "tdc_line" / side, TOP, SWAP_INSTANCE, tmp_path, "tdc_line")
    assert swapped["master"] == line[side]["stage"] and swapped["swapped"]["A"] != swapped["swapped"]["Y"]
    assert r["match"] is False, f"LVS did not catch {SWAP_INSTANCE} with A and Y swapped"


@pytest.mark.parametrize("side", ["ours", "kit"])
def test_stages_in_order_along_one_row(side):
    """In a line: one row, stage k+1 right of stage k (in on the left edge, out on the right)."""
    text = (BUILD / "tdc_line" / side / "thr_tdc_line.def").read_text()
    placed = {int(m[0]): (int(m[1]), int(m[2])) for m in
              re.findall(r"^\s+- s(\d+) \S+ \+ PLACED \( (-?\d+) (-?\d+) \)", text, re.M)}
    assert sorted(placed) == list(range(1, SPEC["stages"] + 1))
    assert len({y for _, y in placed.values()}) == 1
    xs = [placed[k][0] for k in sorted(placed)]
    assert xs == sorted(xs)


@pytest.mark.parametrize("side", ["ours", "kit"])
def test_taps_traced_and_not_ports(line, side):
    x = line[side]
    assert len(x["taps"]) == SPEC["stages"] and x["taps"][-1] == SPEC["output"]["port"]
    assert len(set(x["taps"])) == SPEC["stages"]
    pins = re.findall(r"^\s+- (\S+) \+ NET", (BUILD / "tdc_line" / side / "thr_tdc_line.def").read_text(), re.M)
    assert sorted(pins) == ["VDD", "VSS", "in", "out"]


def test_tap_load_in_the_deck(line):
    """Every tap node of the deck carries the spec's capture-flop load (and the floor none)."""
    for side in ("ours", "kit"):
        for c in CORNERS:
            deck = (BUILD / "tdc_line" / side / "sim" / c / "line.sp").read_text()
            assert f"ctap={SPEC['tap']['load_ff']:g}f" in deck
            assert len(re.findall(r"^Ct\d+ t\d+ 0 \{ctap\}$", deck, re.M)) == SPEC["stages"]
            assert line[side]["sim"][c]["tap_load_ff"] == SPEC["tap"]["load_ff"]
    for c in CORNERS:
        assert line["floor"]["sim"][c]["tap_load_ff"] == 0


# ---------------------------------------------------------------- figures against targets
@pytest.mark.parametrize("corner", CORNERS)
def test_lsb_within_target_of_kit_line(request, line, corner):
    sect = SPEC["corners"][corner]
    mark_open(request, f"tdc_line.lsb_ratio.{sect}")
    o, k = line["ours"]["sim"][corner]["lsb_ps"], line["kit"]["sim"][corner]["lsb_ps"]
    assert gates.ratio_ok(o, k, SPEC["targets"]["lsb_ratio"]), \
        f"LSB {o:.2f} ps vs kit line {k:.2f} ps = {o / k:.3f}x, target <= {SPEC['targets']['lsb_ratio']}x"


@pytest.mark.parametrize("corner", CORNERS)
def test_rise_fall_mismatch_within_target(request, line, corner):
    sect = SPEC["corners"][corner]
    mark_open(request, f"tdc_line.mismatch.{sect}")
    o = line["ours"]["sim"][corner]
    assert gates.mismatch_ok(o["mean_tplh_ps"], o["mean_tphl_ps"], SPEC["targets"]["mismatch"]), \
        f"mismatch {100 * o['mismatch']:.2f} %, target <= {100 * SPEC['targets']['mismatch']:g} %"


@pytest.mark.parametrize("corner", CORNERS)
def test_floor_below_both_lines(line, corner):
    """The FO1 floor drives one input; a tap adds 2 fF and its wire: both lines are slower."""
    f = line["floor"]["sim"][corner]["lsb_ps"]
    assert f < line["kit"]["sim"][corner]["lsb_ps"] and f < line["ours"]["sim"][corner]["lsb_ps"]


def test_judged_as_the_gates_say(line):
    for c in CORNERS:
        o, k, j = line["ours"]["sim"][c], line["kit"]["sim"][c], line["judged"][c]
        assert j["lsb_ok"] == gates.ratio_ok(o["lsb_ps"], k["lsb_ps"], SPEC["targets"]["lsb_ratio"])
        assert j["mismatch_ok"] == gates.mismatch_ok(o["mean_tplh_ps"], o["mean_tphl_ps"], SPEC["targets"]["mismatch"])
        assert j["mismatch_ok"] == (o["mismatch"] <= SPEC["targets"]["mismatch"])


# ---------------------------------------------------------------- the definitions and gates
def planted_stages(tplh: float, tphl: float) -> dict:
    """Stage delays of an inverting line whose outputs rise in tplh and fall in tphl."""
    out = {}
    for k in range(1, 9):
        out[k] = {"r": tplh if k % 2 == 0 else tphl, "f": tphl if k % 2 == 0 else tplh}
    return out


def test_figures_definitions():
    f = tdc_line.figures(planted_stages(40.0, 42.0), 2, 7)
    assert f["tplh_ps"] == [40.0] * 6 and f["tphl_ps"] == [42.0] * 6
    assert f["lsb_ps"] == 41.0
    assert f["mismatch"] == pytest.approx(2.0 / 41.0, abs=1e-9)
    # the first and last stages do not count
    st = planted_stages(40.0, 40.0)
    st[1] = {"r": 99.0, "f": 99.0}
    st[8] = {"r": 1.0, "f": 1.0}
    assert tdc_line.figures(st, 2, 7)["lsb_ps"] == 40.0


def test_lsb_ratio_gate():
    """LSB 1.051x the kit line's (for 1.05) fails, 1.049x passes (a one-sided limit)."""
    lim = SPEC["targets"]["lsb_ratio"]
    kit = 40.0
    assert not gates.ratio_ok(kit * (lim + 0.001), kit, lim)
    assert gates.ratio_ok(kit * (lim - 0.001), kit, lim)


@pytest.mark.parametrize("side", [+1, -1], ids=["above", "below"])
def test_mismatch_gate(side):
    """The line's mismatch 2.01 % (for 2 %) fails, 1.99 % passes, with tpLH above tpHL and
    below it: the cells' gate (flow/gates.py mismatch_ok) on the line's two means."""
    lim = SPEC["targets"]["mismatch"]
    lsb = 40.0
    for over, ok in ((lim + 0.0001, False), (lim - 0.0001, True)):
        d = lsb * over
        f = tdc_line.figures(planted_stages(lsb + side * d / 2, lsb - side * d / 2), 2, 7)
        assert f["mismatch"] == pytest.approx(over, abs=1e-12)
        assert gates.mismatch_ok(f["mean_tplh_ps"], f["mean_tphl_ps"], lim) is ok


# ---------------------------------------------------------------- the spec
def spec_error(tmp_path, old, new):
    text = SPEC_FILE.read_text()
    assert old in text
    p = tmp_path / "thr_tdc_line.spec.tcl"
    p.write_text(text.replace(old, new))
    proc = subprocess.run(["tclsh", "flow/block/line_spec.tcl", str(p)], cwd=ROOT, capture_output=True, text=True)
    assert proc.returncode != 0
    return proc.stderr.strip()


@pytest.mark.parametrize("old,new,field", [
    ("lsb_ratio 1.05", "lsb_ratio 0.95", "targets.lsb_ratio"),
    ("mismatch 0.02", "mismatch 2", "targets.mismatch"),
    ("{load_ff 2}", "{load_ff -2}", "tap.load_ff"),
    ("{first 2 last 7}", "{first 2 last 8}", "measure.last"),
    ("{first 2 last 7}", "{first 1 last 7}", "measure.first"),
    ("ss mos_ss}", "ss mos_tt}", "corners.ss"),
    ("dict set spec stage     thr_tdc_dly", "dict set spec stage     {}", "stage"),
])
def test_spec_error_names_file_line_field(tmp_path, old, new, field):
    err = spec_error(tmp_path, old, new)
    line = next(i for i, ln in enumerate(SPEC_FILE.read_text().replace(old, new).splitlines(), 1) if new in ln)
    assert re.match(rf"^.*thr_tdc_line\.spec\.tcl:{line}: field {re.escape(field)} = ", err), err


# ---------------------------------------------------------------- make
def test_make_tdc_line_is_incremental():
    """After make tdc_line nothing reruns; the line's spec reruns both lines; the line's own
    files are no prerequisite of the block."""
    def dry(*args):
        proc = subprocess.run(["make", "--no-print-directory", "-n", *args], cwd=ROOT, capture_output=True, text=True)
        assert proc.returncode == 0, proc.stderr
        return [ln for ln in proc.stdout.splitlines() if re.search(r"\bflow/\S+\.py\b", ln)]
    assert dry("tdc_line") == []
    steps = dry("-W", "block/thr_tdc_line.spec.tcl", "tdc_line")
    assert any("tdc_line.py line --which ours" in s for s in steps)
    assert any("tdc_line.py line --which kit" in s for s in steps)
    own = ["block/thr_tdc_line.v", "block/thr_tdc_line.spec.tcl", "flow/block/tdc_line.py",
           "flow/block/tdc_line_tran.sp", "flow/block/line_spec.tcl"]
    assert dry(*[x for f in own for x in ("-W", f)], "block") == dry("block")


# ---------------------------------------------------------------- independent re-measure
RUN = BUILD / "tdc_check"


@pytest.fixture(scope="module")
def measured(line):
    shutil.rmtree(RUN, ignore_errors=True)
    return T.measure(RUN)


def failing(measured, text=None) -> dict:
    return {c["id"]: c for c in T.compare(measured, text) if not c["ok"]}


def test_report_agrees_with_independent_measure(measured):
    checks = T.compare(measured)
    bad = [f"{c['id']}: printed {c['printed']}, independent {c['measured']} ({c['how']})" for c in checks if not c["ok"]]
    assert not bad, "\n".join(bad)


def test_every_figure_is_compared(measured):
    ids = {c["id"] for c in T.compare(measured)}
    rep = T.parse_report(REPORT.read_text())
    assert rep["corners"] == sorted(SPEC["corners"].values())
    for c in rep["corners"]:
        for side in ("ours", "kit"):
            base = f"tdc_line.{c}.{side}"
            assert {f"{base}.{k}" for k in ("tplh", "tphl", "lsb", "mismatch", "ratio", "over_floor")} <= ids
            assert {f"{base}.stage{k}.{e}" for k in range(SPEC["measure"]["first"], SPEC["measure"]["last"] + 1)
                    for e in ("tpLH", "tpHL")} <= ids
        assert f"tdc_line.{c}.ours.met" in ids
        assert {f"tdc_line.{c}.floor.{k}" for k in ("tplh", "tphl", "lsb")} <= ids
    assert {f"tdc_line.{s}.{k}" for s in ("ours", "kit") for k in ("die", "cells", "tap_nets", "tap_c", "ports")} <= ids


SECTIONS = ["Sign-off (the kit's KLayout decks)", "Placement and routing", "Figures", "Stage delays (ps)", "The floor"]


def test_no_unchecked_section():
    """A new section (new figures) fails here until tdc_check.py compares its figures too.
    Sign-off verdicts are the kit decks', not measurements (as in the block report)."""
    assert re.findall(r"^## (.*)$", REPORT.read_text(), re.M) == SECTIONS


def test_report_states_the_spec():
    rep = T.parse_report(REPORT.read_text())
    assert rep["cell"] == {"ours": SPEC["stage"], "kit": SPEC["reference"]["stage"]}
    assert rep["tap_load_ff"] == SPEC["tap"]["load_ff"] and rep["slew_ps"] == SPEC["input"]["transition_ps"]
    assert rep["gap_ps"] == SPEC["input"]["gap_ps"] and rep["stages"] == SPEC["stages"]
    assert (rep["first"], rep["last"]) == (SPEC["measure"]["first"], SPEC["measure"]["last"])
    assert rep["target_lsb_ratio"] == SPEC["targets"]["lsb_ratio"]
    assert rep["target_mismatch"] == pytest.approx(SPEC["targets"]["mismatch"])
    assert rep["temp_c"] == SPEC["conditions"]["temp_c"] and rep["vdd_v"] == SPEC["conditions"]["vdd_v"]
    assert rep["floor_cell"] == SPEC["floor"]["cell"]


# planted reports: each must fail the independent comparison
def _row_of(text, corner, side):
    return next(ln for ln in text.splitlines() if ln.startswith(f"| {corner} | {side} ("))


def _replace_cell(row: str, index: int, fn) -> str:
    cells = T._cells(row)
    cells[index] = fn(cells[index])
    return "| " + " | ".join(cells) + " |"


def _num(s: str, factor: float) -> str:
    m = re.match(r"([-\d.]+)(.*)", s)
    decimals = len(m.group(1).split(".")[1]) if "." in m.group(1) else 0
    return f"{float(m.group(1)) * factor:.{decimals}f}{m.group(2)}"


@pytest.mark.parametrize("column,index,figure", [("LSB", 4, "lsb"), ("mismatch", 6, "mismatch"),
                                                 ("mean tpLH", 2, "tplh"), ("LSB / floor", 7, "over_floor")])
@pytest.mark.parametrize("factor", [2.0, 0.5], ids=["x2", "x0.5"])
def test_planted_factor_fails(measured, column, index, figure, factor):
    text = REPORT.read_text()
    corner = SPEC["corners"][CORNERS[0]]
    row = _row_of(text, corner, "ours")
    bad = failing(measured, text.replace(row, _replace_cell(row, index, lambda s: _num(s, factor))))
    assert f"tdc_line.{corner}.ours.{figure}" in bad, column


def test_planted_swapped_edges_fail(measured):
    """tpLH and tpHL swapped, in the Figures table and in the stage table, where they differ
    most (the check's tolerance is below that difference; asserted first)."""
    text = REPORT.read_text()
    rep = T.parse_report(text)
    (corner, side), p = max(rep["figures"].items(), key=lambda kv: abs(float(kv[1]["tplh"]) - float(kv[1]["tphl"])))
    lh, hl = float(p["tplh"]), float(p["tphl"])
    assert abs(lh / hl - 1) > 2 * T.TOL["delay"]
    row = next(ln for ln in text.splitlines() if ln.startswith(f"| {corner} | {side} (") and " ps |" in ln)
    cells = T._cells(row)
    cells[2], cells[3] = cells[3], cells[2]
    planted = text.replace(row, "| " + " | ".join(cells) + " |")
    bad = failing(measured, planted)
    assert f"tdc_line.{corner}.{side}.tplh" in bad and f"tdc_line.{corner}.{side}.tphl" in bad
    # the stage table: the two rows of that line swapped
    lh_row = next(ln for ln in text.splitlines() if ln.startswith(f"| {corner} | {side} (") and "| tpLH |" in ln)
    hl_row = next(ln for ln in text.splitlines() if ln.startswith(f"| {corner} | {side} (") and "| tpHL |" in ln)
    planted = text.replace(lh_row, "@@").replace(hl_row, lh_row.replace("| tpLH |", "| tpHL |")) \
        .replace("@@", hl_row.replace("| tpHL |", "| tpLH |"))
    bad = failing(measured, planted)
    assert any(i.startswith(f"tdc_line.{corner}.{side}.stage") for i in bad)


def test_planted_floor_x2_fails(measured):
    text = REPORT.read_text()
    corner = SPEC["corners"][CORNERS[0]]
    row = next(ln for ln in text.splitlines() if ln.startswith(f"| {corner} | ") and ln.count("|") == 5)
    bad = failing(measured, text.replace(row, _replace_cell(row, 3, lambda s: _num(s, 2.0))))
    assert f"tdc_line.{corner}.floor.lsb" in bad


def test_planted_met_flipped_fails(measured):
    text = REPORT.read_text()
    corner = SPEC["corners"][CORNERS[0]]
    row = _row_of(text, corner, "ours")
    flipped = _replace_cell(row, 8, lambda s: "no (LSB)" if s == "yes" else "yes")
    assert f"tdc_line.{corner}.ours.met" in failing(measured, text.replace(row, flipped))


@pytest.mark.parametrize("side", [+1, -1], ids=["above", "below"])
def test_independent_tolerances_past_the_limit(side):
    """Each tolerance of tdc_check.py: just past it fails, just inside passes."""
    m = 40.0
    for tol in T.TOL.values():
        assert not T.F.agrees(m * (1 + side * (tol + 1e-5)), m, tol)
        assert T.F.agrees(m * (1 + side * (tol - 1e-5)), m, tol)
    tol = T.TOL_ABS["mismatch"]
    assert not T.within(0.01 + side * (tol + 1e-6), 0.01, tol)
    assert T.within(0.01 + side * (tol - 1e-6), 0.01, tol)
