"""Timing of the routed block (flow/block/sta.py into build/block_sta/): the conditions STA
applied against the block's timing spec (block/thr_chain.spec.tcl), planted SDCs and corner
pairs that must fail that comparison, the STA delay against the post-route ngspice delay, and
the SDF in an iverilog simulation."""
import json
import re
import subprocess
import sys

import pytest
from conftest import BUILD, ROOT, build_json, mark_open
from conftest import spec as cell_spec

# Importing flow/block/sta.py must not write flow/block/__pycache__: the Makefile lists
# flow/block/* as prerequisites of the block.
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "flow"))
sys.path.insert(0, str(ROOT / "flow/block"))
import gates  # noqa: E402
import sta  # noqa: E402  (flow/block/sta.py)

SPEC = ROOT / "block/thr_chain.spec.tcl"
RUN = BUILD / "block_sta"
# STA against ngspice on the routed chain at the compare corner: the limit and target.
STA_SPICE_LIMIT, STA_SPICE_TARGET = 0.05, 0.03
# The SDF-annotated simulation's output edge against STA's arrival (ps).
SDF_TOL_PS = 1.0
# The edge moved by dropping the INTERCONNECT entries against their sum on the path (ps): the
# SDF's 1 fs digits, rounded once per entry, on some twenty entries.
SDF_SUM_TOL_PS = 0.01


def spec_json(path=SPEC, *extra):
    p = subprocess.run(["tclsh", "flow/block/block_spec.tcl", str(path), *extra], cwd=ROOT,
                       capture_output=True, text=True)
    return p


@pytest.fixture(scope="module")
def spec():
    p = spec_json()
    assert p.returncode == 0, p.stderr
    return json.loads(p.stdout)


@pytest.fixture(scope="module")
def res():
    return build_json("block_sta", "block_sta.json")


@pytest.fixture(scope="module")
def reports(res):
    return {c: sta.parse_report((RUN / c / "sta.rpt").read_text()) for c in res["corners"]}


def spef_of(res, corner):
    return RUN / "rc" / res["corners"][corner]["rc"] / "thr_chain.spef"


def liberty_of(spec, corner):
    return ROOT / spec["corners"][corner]["liberty"]


# ---------------------------------------------------------------- the spec file
BAD_SPECS = {
    "missing field": (r"load_ff 16\}", "}", r":\d+: field output\.load_ff is missing"),
    "bad number": (r"transition_ps 84", "transition_ps 84ps", r":\d+: field input\.transition_ps = '84ps'"),
    "negative number": (r"period_ns 2\.0", "period_ns -2", r":\d+: field clock\.period_ns = '-2'"),
    "derate out of range": (r"late \{cell 1\.0", "late {cell 10", r":\d+: field derate\.late\.cell = '10'"),
    "unknown corner": (r"\n    ss \{liberty", "\n    xx {liberty", r":\d+: field corners\.xx: unknown corner 'xx'"),
    "unknown rc set": (r"rc typ spice mos_ss", "rc max spice mos_ss", r":\d+: field corners\.ss\.rc = 'max'"),
    "liberty of another corner": (r"lib/thrumline_tt_", "lib/thrumline_ss_", r":\d+: field corners\.tt\.liberty = "),
    "spice section of another corner": (r"spice mos_tt", "spice mos_ss", r":\d+: field corners\.tt\.spice = 'mos_ss'"),
    "compare corner unknown": (r"\{corner tt\}", "{corner ff}", r":\d+: field compare\.corner = 'ff'"),
}


@pytest.mark.parametrize("case", sorted(BAD_SPECS))
def test_bad_spec_names_file_and_field(tmp_path, case):
    pattern, repl, message = BAD_SPECS[case]
    text = SPEC.read_text()
    bad, n = re.subn(pattern, repl, text, count=1)
    assert n == 1, f"{case}: pattern {pattern} not in {SPEC}"
    path = tmp_path / "block" / "thr_chain.spec.tcl"
    path.parent.mkdir()
    path.write_text(bad)
    p = spec_json(path)
    assert p.returncode != 0
    assert re.search(re.escape(str(path)) + message, p.stderr), p.stderr


def test_spec_is_the_sdc_used(spec):
    """The SDC STA read is the one the spec writes now."""
    p = spec_json(SPEC.relative_to(ROOT), "sdc")
    assert p.returncode == 0, p.stderr
    assert (RUN / "thr_chain.sdc").read_text() == p.stdout


def test_spice_bench_uses_the_spec(spec):
    """The post-route ngspice run had the spec's input edge, load and corner."""
    sim = build_json("block", "block.json")["sim"]
    assert sim["timing_spec"] == str(SPEC.relative_to(ROOT))
    assert sim["slew_ps"] == spec["input"]["transition_ps"]
    assert sim["load_ff"] == spec["output"]["load_ff"]
    assert sim["corner"] == spec["corners"][spec["compare"]["corner"]]["spice"]


# ---------------------------------------------------------------- what STA applied
def test_every_corner_timed(res, spec):
    assert sorted(res["corners"]) == sorted(spec["corners"])
    assert res["provisional_liberty"] == []


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_sta_applied_the_spec(res, reports, spec, corner):
    """Every SDC value, derate and limit STA reports, the Liberty it read and used, and each
    net's wire capacitance (the corner's RC set's SPEF) equal the spec's."""
    rep = reports[corner]
    bad = sta.compare(rep, spec, corner, liberty_of(spec, corner), sta.spef_totals(spef_of(res, corner)))
    assert bad == [], bad
    # the pairing, as the spec states it
    assert res["corners"][corner]["rc"] == spec["corners"][corner]["rc"]
    assert res["corners"][corner]["liberty"] == spec["corners"][corner]["liberty"]


def plant(sdc: str, field: str) -> str:
    """The SDC with the value of one field raised by 0.001 (ns, pF or a derate factor)."""
    cmd = {"clock.period_ns": r"create_clock .*-period", "input.delay_ns": r"set_input_delay",
           "output.delay_ns": r"set_output_delay", "input.transition_ps": r"set_input_transition",
           "output.load_ff": r"set_load", "derate.early.cell": r"set_timing_derate -early -cell_delay",
           "derate.early.net": r"set_timing_derate -early -net_delay",
           "derate.late.cell": r"set_timing_derate -late -cell_delay",
           "derate.late.net": r"set_timing_derate -late -net_delay",
           "limits.max_transition_ns": r"set_max_transition", "limits.max_capacitance_pf": r"set_max_capacitance"}
    out, n = re.subn(rf"^({cmd[field]}) ({sta.NUM})\b", lambda m: f"{m.group(1)} {float(m.group(2)) + 0.001:.6g}",
                     sdc, count=1, flags=re.M)
    assert n == 1, f"no {cmd[field]} line in the SDC"
    return out


SDC_FIELDS = ["clock.period_ns", "input.delay_ns", "output.delay_ns", "input.transition_ps", "output.load_ff",
              "derate.early.cell", "derate.early.net", "derate.late.cell", "derate.late.net",
              "limits.max_transition_ns", "limits.max_capacitance_pf"]


@pytest.mark.parametrize("field", SDC_FIELDS)
def test_planted_sdc_fails(tmp_path, res, spec, field):
    """STA on an SDC with one value changed by 0.001: the comparison names that field, and
    only that one."""
    corner = spec["compare"]["corner"]
    sdc = tmp_path / "planted.sdc"
    sdc.write_text(plant((RUN / "thr_chain.sdc").read_text(), field))
    rpt = sta.run_sta(tmp_path / "sta", liberty_of(spec, corner), spef_of(res, corner), sdc,
                      BUILD / "block" / "thr_chain.v", corner, spec["corners"][corner]["rc"], spec)
    bad = sta.compare(sta.parse_report(rpt.read_text()), spec, corner, liberty_of(spec, corner),
                      sta.spef_totals(spef_of(res, corner)))
    assert [b[0] for b in bad] == [field], bad


def test_planted_liberty_of_another_corner_fails(tmp_path, res, spec):
    """The tt corner timed with the ss Liberty: the liberty pair is flagged."""
    sdc = RUN / "thr_chain.sdc"
    rpt = sta.run_sta(tmp_path / "sta", liberty_of(spec, "ss"), spef_of(res, "tt"), sdc,
                      BUILD / "block" / "thr_chain.v", "tt", spec["corners"]["tt"]["rc"], spec)
    bad = sta.compare(sta.parse_report(rpt.read_text()), spec, "tt", liberty_of(spec, "tt"),
                      sta.spef_totals(spef_of(res, "tt")))
    assert [b[0] for b in bad] == ["corners.tt.liberty"], bad


def test_planted_other_parasitics_fail(tmp_path, res, spec):
    """The tt corner timed with a SPEF whose net n1 carries 1.5x the capacitance: the RC pair
    is flagged."""
    text = spef_of(res, "tt").read_text()
    n1 = re.search(r"^\*(\d+) n1$", text, re.M).group(1)
    net = re.search(rf"^\*D_NET \*{n1} .*?^\*END$", text, re.M | re.S).group(0)

    def scaled(block):
        block = re.sub(r"^(\*D_NET \S+ )(\S+)", lambda m: f"{m.group(1)}{float(m.group(2)) * 1.5:g}", block, flags=re.M)
        cap = block[block.index("*CAP"):block.index("*RES")]
        return block.replace(cap, re.sub(r"^(\d+ \S+(?: \S+)? )(\S+)$",
                                         lambda m: f"{m.group(1)}{float(m.group(2)) * 1.5:g}", cap, flags=re.M))
    spef = tmp_path / "planted.spef"
    spef.write_text(text.replace(net, scaled(net)))
    rpt = sta.run_sta(tmp_path / "sta", liberty_of(spec, "tt"), spef, RUN / "thr_chain.sdc",
                      BUILD / "block" / "thr_chain.v", "tt", spec["corners"]["tt"]["rc"], spec)
    bad = sta.compare(sta.parse_report(rpt.read_text()), spec, "tt", liberty_of(spec, "tt"),
                      sta.spef_totals(spef_of(res, "tt")))
    assert [b[0] for b in bad] == ["corners.tt.rc (wire C per net, pF)"], bad


def test_rc_data_as_stated(res, spec):
    """One RC set exists: the platform's rules files are one file (one model), the kit's copy is
    the same, so every corner pairs with that one set (no min/max RC corner)."""
    rd = res["rc_data"]
    assert rd["platform_rules_identical"]
    assert all(x["models"] == [0] for x in rd["platform_rules"])
    assert any(x["same_as_platform"] for x in rd["kit_rules"])
    # the kit's other rules (min/nom/max) are not used by the kit's own LibreLane config either
    assert all(x["librelane"] == ("used" if x["same_as_platform"] else "commented out") for x in rd["kit_rules"])
    assert list(spec["rc"]) == ["typ"]
    assert {d["rc"] for d in spec["corners"].values()} == {"typ"}
    assert spec["rc"]["typ"]["file"] == "platforms/ihp-sg13g2/rcx_patterns.rules"


# ---------------------------------------------------------------- STA against ngspice
def test_delays_positive_and_ordered(res):
    tt, ss = res["corners"]["tt"], res["corners"]["ss"]
    assert 0 < tt["delay_rise_ps"] < ss["delay_rise_ps"]
    assert 0 < tt["delay_fall_ps"] < ss["delay_fall_ps"]


def test_no_design_rule_violation(res):
    """No pin over the spec's max_transition or max_capacitance (report_check_types -violators)."""
    for c, d in res["corners"].items():
        assert gates.no_violations(d["limit_violations"]), f"{c}: {d['limit_violations']} pins violate a limit"
        assert all(s > 0 for s in d["limit_slack"].values()), f"{c}: {d['limit_slack']}"


def test_sta_vs_spice_within_limit(res, request):
    mark_open(request, "block.sta_vs_spice.limit")
    v = res["vs_spice"]
    assert gates.rel_error_ok(v["sta_ps"], v["spice_ps"], STA_SPICE_LIMIT), \
        f"STA {v['sta_ps']} ps vs ngspice {v['spice_ps']} ps: {100 * v['error']:+.2f} %"


def test_sta_vs_spice_within_target(res, request):
    mark_open(request, "block.sta_vs_spice.target")
    v = res["vs_spice"]
    assert gates.rel_error_ok(v["sta_ps"], v["spice_ps"], STA_SPICE_TARGET), \
        f"STA {v['sta_ps']} ps vs ngspice {v['spice_ps']} ps: {100 * v['error']:+.2f} %"


def test_sta_vs_spice_is_the_report_figure(res):
    """The JSON's error is the STA delay of the compare corner over block.json's ngspice delay."""
    v = res["vs_spice"]
    blk = build_json("block", "block.json")
    assert v["spice_ps"] == blk["sim"]["post_route"]["tchain_ps"]
    assert v["sta_ps"] == res["corners"][v["corner"]]["delay_rise_ps"]
    assert v["error"] == round(v["sta_ps"] / v["spice_ps"] - 1, 5)


# ---------------------------------------------------------------- SDF
def sdf_entries_of_the_netlist() -> tuple:
    """(IOPATH, INTERCONNECT) entries the block's SDF must hold, counted on block/thr_chain.v and
    the cells' specs: one IOPATH per input and output of each cell (a tie has none), one
    INTERCONNECT per input pin and output port a net reaches from its driver."""
    text = re.sub(r"^`ifdef USE_POWER_PINS\n.*?^`endif\n", "", (ROOT / "block/thr_chain.v").read_text(),
                  flags=re.S | re.M)
    outputs = re.findall(r"^\s*output\s+(\w+)", text, re.M)
    iopath = interconnect = 0
    for cell, conns in re.findall(r"^\s*(thr_\w+)\s+\w+\s*\((.*?)\);", text, re.M | re.S):
        pins = {p["name"]: p["direction"] for p in cell_spec(cell)["pins"] if p["use"] == "signal"}
        ins = [p for p, d in pins.items() if d == "input"]
        iopath += len(ins) * (len(pins) - len(ins))
        interconnect += len(ins)
    return iopath, interconnect + len(outputs)


def test_sdf_digits_and_entries(res):
    s = res["sdf"]
    assert s["decimals"] == [sta.DIGITS] and s["timescale"] == "1ns"
    # in -> buf_x2 -> nand2 (two arcs) -> tdc_dly -> 3 inv_x1 -> inv_x4 -> buf_x8 -> out: 9;
    # eight stage inputs, the NAND2's B from the tie, out and lo: 11
    assert (s["iopath"], s["interconnect"]) == sdf_entries_of_the_netlist() == (9, 11)


def test_views_resolve_a_femtosecond():
    assert "`timescale 1ns/1fs" in (ROOT / "lib/thrumline.v").read_text().splitlines()


def test_sdf_edge_lands_on_sta(res):
    s = res["sdf"]
    an = s["annotated"]
    assert an["sdf_errors"] == 0 and an["sdf_warnings"] == 0, an["sdf_first_message"]
    assert (an["out_before"], an["out_after"]) == ("0", "1")
    assert gates.within_tolerance(an["delay_ps"], s["sta_delay_ps"], SDF_TOL_PS), \
        f"iverilog {an['delay_ps']} ps vs STA {s['sta_delay_ps']} ps"


def test_without_sdf_the_placeholders_stand(res):
    """Without $sdf_annotate the specify blocks' zero delays stand: the output moves with the
    input, so the delay of the annotated run is the SDF's."""
    no, an = res["sdf"]["no_sdf"], res["sdf"]["annotated"]
    assert (no["out_before"], no["out_after"]) == ("0", "1")
    assert no["delay_ps"] == 0
    assert an["delay_ps"] > 100


def test_interconnect_entries_need_ginterconnect(res):
    """Without -ginterconnect iverilog drops the INTERCONNECT entries (with SDF errors) and the
    edge comes early by their sum; with it, none is dropped."""
    s = res["sdf"]
    ni, an = s["no_interconnect"], s["annotated"]
    assert ni["sdf_errors"] > 0
    assert gates.within_tolerance(an["delay_ps"] - ni["delay_ps"], s["interconnect_sum_ps"], SDF_SUM_TOL_PS)
    assert s["interconnect_sum_ps"] > 0


# ---------------------------------------------------------------- report
def test_report_is_the_figures(res, spec, tmp_path):
    """reports/block_timing.md is what flow/block/sta.py writes from build/block_sta/block_sta.json,
    and carries no machine path."""
    out = tmp_path / "block_timing.md"
    sta.report(res, spec, out)
    committed = (ROOT / "reports/block_timing.md").read_text()
    assert committed == out.read_text()
    assert str(ROOT) not in committed and "/tmp/" not in committed


# ---------------------------------------------------------------- gates, just past each limit
def test_same_value_gate():
    r = 1e-6
    for side in (+1, -1):
        assert not gates.same_value(0.084 + side * (r / 2 + 1e-9), 0.084, r)
        assert gates.same_value(0.084 + side * (r / 2 - 1e-9), 0.084, r)


@pytest.mark.parametrize("tol", [STA_SPICE_LIMIT, STA_SPICE_TARGET])
def test_sta_spice_gate(tol):
    ref = 484.8
    for side in (+1, -1):
        assert not gates.rel_error_ok(ref * (1 + side * (tol + 0.0001)), ref, tol)
        assert gates.rel_error_ok(ref * (1 + side * (tol - 0.0001)), ref, tol)


@pytest.mark.parametrize("tol", [SDF_TOL_PS, SDF_SUM_TOL_PS])
def test_sdf_gates(tol):
    ref = 428.6
    for side in (+1, -1):
        assert not gates.within_tolerance(ref + side * tol * 1.01, ref, tol)
        assert gates.within_tolerance(ref + side * tol * 0.99, ref, tol)
