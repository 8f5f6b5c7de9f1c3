"""Timing of the routed block (flow/block/sta.py into build/block_sta/): the conditions STA
applied against the block's timing spec (block/thr_chain.spec.tcl), planted SDCs and corner
pairs that must fail that comparison, the STA delay against the post-route ngspice delay, and
the SDF in an iverilog simulation."""
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest
from conftest import BUILD, FRESH, ROOT, build_json, mark_open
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
# STA against ngspice on the routed chain at the compare corner: the block timing spec's limit and target.
STA_SPICE_LIMIT, STA_SPICE_TARGET = 0.05, 0.03
# The SDF-annotated simulation's output edge against STA's arrival (ps).
SDF_TOL_PS = 1.0
# The edge moved by dropping the INTERCONNECT entries against their sum on the path (ps): the
# SDF's 1 fs digits, rounded once per entry, on some twenty entries.
SDF_SUM_TOL_PS = 0.01
# The views' time resolution (`timescale 1ns/1fs, ps): the simulation without SDF against the
# sum of the specify delays on its path, each written to 1 fs.
VIEWS_RESOLUTION_PS = 1e-3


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
    """The fresh copy of the Liberty the spec names by its repository path."""
    return FRESH / spec["corners"][corner]["liberty"]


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
    "port clock without period": (r"ref_clk \{period_ns 2\.0 ", "ref_clk {", r":\d+: field port_clocks\.ref_clk\.period_ns is missing"),
    "port clock on the chain's input": (r"\n    ref_clk \{", "\n    in {", r":\d+: field port_clocks\.in: must be a port"),
    "port clock transition": (r"fb_clk  \{period_ns 2\.0 transition_ps 84", "fb_clk  {period_ns 2.0 transition_ps 0",
                              r":\d+: field port_clocks\.fb_clk\.transition_ps = '0'"),
    "pulse width past the period": (r"min_pulse_low_ns 0\.21", "min_pulse_low_ns 2.5",
                                    r":\d+: field port_clocks\.fb_clk\.min_pulse_low_ns = '2\.5'"),
    "clocked output of an unknown clock": (r"up \{clock ref_clk", "up {clock ref",
                                           r":\d+: field clocked_outputs\.up\.clock = 'ref'"),
    "clocked output without load": (r"dn \{clock fb_clk delay_ns 0\.2 load_ff 2\}", "dn {clock fb_clk delay_ns 0.2}",
                                    r":\d+: field clocked_outputs\.dn\.load_ff is missing"),
    "clocked output on the chain's output": (r"\n    dn \{clock", "\n    out {clock",
                                             r":\d+: field clocked_outputs\.out: must be an output port"),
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
    # the pairing, as the spec states it (the Liberty STA read: the fresh copy of the spec's)
    assert res["corners"][corner]["rc"] == spec["corners"][corner]["rc"]
    assert res["corners"][corner]["liberty"] == str(liberty_of(spec, corner).relative_to(ROOT))


def plant(sdc: str, field: str) -> str:
    """The SDC with the value of one field raised by 0.001 (ns, pF or a derate factor); the
    DCO ring's trim code one bit off (its LSB's case analysis flipped)."""
    if field == "ring.sta_code":
        out, n = re.subn(r"^(set_case_analysis) ([01])\b", lambda m: f"{m.group(1)} {1 - int(m.group(2))}", sdc,
                         count=1, flags=re.M)
        assert n == 1, "no set_case_analysis line in the SDC"
        return out
    cmd = {"clock.period_ns": r"create_clock -name vclk -period", "input.delay_ns": r"set_input_delay",
           "output.delay_ns": r"set_output_delay", "input.transition_ps": r"set_input_transition",
           "output.load_ff": r"set_load", "derate.early.cell": r"set_timing_derate -early -cell_delay",
           "derate.early.net": r"set_timing_derate -early -net_delay",
           "derate.late.cell": r"set_timing_derate -late -cell_delay",
           "derate.late.net": r"set_timing_derate -late -net_delay",
           "limits.max_transition_ns": r"set_max_transition", "limits.max_capacitance_pf": r"set_max_capacitance"}
    # the port clocks' and the clocked outputs' lines, each named by its clock or port
    for c in ("ref_clk", "fb_clk"):
        cmd.update({f"port_clocks.{c}.period_ns": rf"create_clock -name {c} -period",
                    f"port_clocks.{c}.transition_ps": rf"set_input_transition(?= \S+ \[get_ports {c}\])",
                    f"port_clocks.{c}.min_pulse_high_ns": rf"set_min_pulse_width -high(?= \S+ \[get_clocks {c}\])",
                    f"port_clocks.{c}.min_pulse_low_ns": rf"set_min_pulse_width -low(?= \S+ \[get_clocks {c}\])"})
    for o in ("up", "dn"):
        cmd.update({f"clocked_outputs.{o}.delay_ns": rf"set_output_delay(?= \S+ -clock \w+ \[get_ports {o}\])",
                    f"clocked_outputs.{o}.load_ff": rf"set_load(?= \S+ \[get_ports {o}\])"})
    out, n = re.subn(rf"^({cmd[field]}) ({sta.NUM})\b", lambda m: f"{m.group(1)} {float(m.group(2)) + 0.001:.6g}",
                     sdc, count=1, flags=re.M)
    assert n == 1, f"no {cmd[field]} line in the SDC"
    return out


SDC_FIELDS = ["clock.period_ns", "input.delay_ns", "output.delay_ns", "input.transition_ps", "output.load_ff",
              "derate.early.cell", "derate.early.net", "derate.late.cell", "derate.late.net",
              "limits.max_transition_ns", "limits.max_capacitance_pf"] + \
    [f"port_clocks.{c}.{f}" for c in ("ref_clk", "fb_clk")
     for f in ("period_ns", "transition_ps", "min_pulse_high_ns", "min_pulse_low_ns")] + \
    [f"clocked_outputs.{o}.{f}" for o in ("up", "dn") for f in ("delay_ns", "load_ff")] + ["ring.sta_code"]


def test_every_spec_value_is_compared(spec):
    """Every numeric field of the spec's SDC part is a field the comparison reads back and a
    planted SDC changes (the names and flags of the port clocks are compared too)."""
    values = sta.spec_values(spec)
    numeric = {k for k, v in values.items() if not isinstance(v, (str, bool))}
    assert numeric == set(SDC_FIELDS)
    assert {k for k in values if k not in numeric} == {
        *(f"port_clocks.{c}.{f}" for c in ("ref_clk", "fb_clk") for f in ("source", "propagated")),
        "clocked_outputs.up.clock", "clocked_outputs.dn.clock", "ring.sta_break"}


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


def test_planted_ring_break_elsewhere_fails(tmp_path, res, spec):
    """The DCO ring's loop opened at another stage than the spec's: the comparison names the
    break, and only it."""
    b = spec["ring"]["sta_break"]
    other = next(s for s in ("dco1", "dco2") if s != b["inst"])
    sdc = (RUN / "thr_chain.sdc").read_text()
    planted = sdc.replace(f"[get_cells {b['inst']}]", f"[get_cells {other}]")
    assert planted != sdc
    assert [x[0] for x in sta_on(tmp_path, res, spec, planted)] == ["ring.sta_break"]


def sta_on(tmp_path, res, spec, sdc_text: str) -> list:
    corner = spec["compare"]["corner"]
    sdc = tmp_path / "planted.sdc"
    sdc.write_text(sdc_text)
    rpt = sta.run_sta(tmp_path / "sta", liberty_of(spec, corner), spef_of(res, corner), sdc,
                      BUILD / "block" / "thr_chain.v", corner, spec["corners"][corner]["rc"], spec)
    return sta.compare(sta.parse_report(rpt.read_text()), spec, corner, liberty_of(spec, corner),
                       sta.spef_totals(spef_of(res, corner)))


def test_planted_ideal_clock_fails(tmp_path, res, spec):
    """ref_clk left ideal (no set_propagated_clock): its wire to the clock pin would go untimed."""
    sdc, n = re.subn(r"^set_propagated_clock \[get_clocks ref_clk\]\n", "", (RUN / "thr_chain.sdc").read_text(),
                     flags=re.M)
    assert n == 1
    bad = [b[0] for b in sta_on(tmp_path, res, spec, sdc)]
    # an ideal clock starts at the pin: the port, its wire and its transition drop out of the path too
    assert "port_clocks.ref_clk.propagated" in bad and all(b.startswith("port_clocks.ref_clk.") for b in bad), bad


def test_planted_output_of_the_other_clock_fails(tmp_path, res, spec):
    """up's output delay taken against fb_clk: the capture clock is flagged, nothing else."""
    sdc, n = re.subn(r"^(set_output_delay \S+ -clock )ref_clk( \[get_ports up\])", r"\1fb_clk\2",
                     (RUN / "thr_chain.sdc").read_text(), flags=re.M)
    assert n == 1
    bad = sta_on(tmp_path, res, spec, sdc)
    assert [b[0] for b in bad] == ["clocked_outputs.up.clock"], bad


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
    for port in ("up", "dn"):
        assert 0 < tt["clocked"][port]["delay_ps"] < ss["clocked"][port]["delay_ps"]


# ---------------------------------------------------------------- the PFD's paths
def liberty_table(lib: Path, cell: str, pin: str, related: str, table: str) -> tuple:
    """(index_1, index_2, values) of one timing table of the Liberty (flow/liberty_read.py)."""
    import liberty_read
    t = liberty_read.read(lib).group("cell", cell).group("pin", pin).find("timing", related_pin=related) \
        .group(table)
    i1, i2, rows = t.table()
    return [float(x) for x in i1], [float(x) for x in i2], [[float(x) for x in r] for r in rows]


def bilinear(i1, i2, rows, x, y) -> float:
    """The table at (x, y), bilinear between the neighbouring points (as OpenSTA's NLDM lookup,
    extrapolating from the end pair outside the table)."""
    def seg(ix, v):
        k = max(0, min(len(ix) - 2, max(j for j in range(len(ix)) if ix[j] <= v) if v >= ix[0] else 0))
        return k, (v - ix[k]) / (ix[k + 1] - ix[k])
    a, fa = seg(i1, x)
    b, fb = seg(i2, y)
    lo = rows[a][b] + fb * (rows[a][b + 1] - rows[a][b])
    hi = rows[a + 1][b] + fb * (rows[a + 1][b + 1] - rows[a + 1][b])
    return lo + fa * (hi - lo)


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("port,pins", [("up", ("REF", "UP")), ("dn", ("FB", "DN"))])
def test_pfd_path_is_the_liberty_arc_plus_wires(res, spec, reports, corner, port, pins):
    """report_checks times each port clock's rise to the output it sets as the wire to the clock
    pin, the PFD's set arc and the wire to the port; the arc's increment is report_dcalc's delay,
    which is the corner's Liberty cell_rise table at the slew and load report_dcalc names
    (interpolated here); the path's first point carries the port clock's transition."""
    x = res["corners"][corner]["clocked"][port]
    p = reports[corner]["clocked"][port]["path"]
    assert x["arc"] == f"{pins[0]}->{pins[1]}" and x["edge"] == "rise" and x["dcalc"]["to_edge"] == "rise"
    assert x["dcalc"]["arc"] == f"{pins[0]}->{pins[1]}"
    assert p["launch_clock"] == p["clock"] == spec["clocked_outputs"][port]["clock"]
    assert [q["pin"] for q in p["points"]] == [p["clock_port"], f"p0/{pins[0]}", f"p0/{pins[1]}", port]
    assert gates.same_value(x["wire_in_ps"] + x["cell_ps"] + x["wire_out_ps"], x["delay_ps"], 3e-3)
    assert x["wire_in_ps"] > 0 and x["wire_out_ps"] > 0
    assert x["cell_ps"] == x["dcalc"]["delay_ps"] == x["dcalc"]["table_ps"]
    table = liberty_table(liberty_of(spec, corner), "thr_pfd", pins[1], pins[0], "cell_rise")
    assert table_matches(table, x["dcalc"]["slew_ps"], x["dcalc"]["load_ff"], x["dcalc"]["table_ps"]), \
        f"Liberty {bilinear(*table, x['dcalc']['slew_ps'] / 1e3, x['dcalc']['load_ff'] / 1e3) * 1e3} ps, {x['dcalc']}"
    # the load it was looked up at: the delay calculator's effective load of the output net, at
    # least the port's pin load and at most the net's total (report_net): the wire's resistance
    # shields part of its capacitance
    net = reports[corner]["nets"][port]
    assert net["pin"][1] * 1e3 <= x["dcalc"]["load_ff"] <= net["total"][1] * 1e3 + 1e-3


# report_dcalc prints its slew and load to 1 fs and 1 aF (DIGITS), and the table value to 1 fs.
DCALC_STEP = {"slew_ps": 1e-3, "load_ff": 1e-3, "value_ps": 1e-3}


def table_tolerance(table, slew_ps: float, load_ff: float) -> float:
    """How far the table read at report_dcalc's printed slew and load may sit from its printed
    value (ps): half a printed step of each input through the table's local slope, and half a
    step of the value."""
    f = lambda s, c: bilinear(*table, s / 1e3, c / 1e3) * 1e3  # noqa: E731
    h = DCALC_STEP["slew_ps"] / 2
    d_slew = abs(f(slew_ps + h, load_ff) - f(slew_ps - h, load_ff)) / 2
    h = DCALC_STEP["load_ff"] / 2
    d_load = abs(f(slew_ps, load_ff + h) - f(slew_ps, load_ff - h)) / 2
    return d_slew + d_load + DCALC_STEP["value_ps"] / 2


def table_matches(table, slew_ps: float, load_ff: float, printed_ps: float) -> bool:
    mine = bilinear(*table, slew_ps / 1e3, load_ff / 1e3) * 1e3
    return abs(mine - printed_ps) <= table_tolerance(table, slew_ps, load_ff)


def test_table_match_just_past_its_tolerance():
    table = ([0.01, 0.1], [0.001, 0.003], [[0.1, 0.11], [0.12, 0.14]])
    slew, load = 50.0, 2.0
    mine = bilinear(*table, slew / 1e3, load / 1e3) * 1e3
    tol = table_tolerance(table, slew, load)
    for side in (+1, -1):
        assert not table_matches(table, slew, load, mine + side * tol * 1.01)
        assert table_matches(table, slew, load, mine + side * tol * 0.99)


def test_bilinear_reads_table_points():
    i1, i2, rows = [1.0, 2.0, 4.0], [10.0, 20.0], [[1.0, 2.0], [3.0, 5.0], [7.0, 13.0]]
    assert bilinear(i1, i2, rows, 2.0, 20.0) == 5.0 and bilinear(i1, i2, rows, 3.0, 15.0) == 7.0
    assert bilinear(i1, i2, rows, 5.0, 20.0) == 17.0  # past the end: the last pair's slope


def mpw(lib: Path, pin: str, edge: str, slew_ns: float) -> float:
    """The pin's min_pulse_width table (rise_constraint: high, fall_constraint: low) at slew_ns."""
    import liberty_read
    g = liberty_read.read(lib).group("cell", "thr_pfd").group("pin", pin).find(
        "timing", timing_type="min_pulse_width").group({"high": "rise_constraint", "low": "fall_constraint"}[edge])
    xs = [float(v) for v in g.vector("index_1")]
    ys = [float(v) for v in g.vector("values")]
    k = max(0, min(len(xs) - 2, max(j for j in range(len(xs)) if xs[j] <= slew_ns)))
    return ys[k] + (slew_ns - xs[k]) / (xs[k + 1] - xs[k]) * (ys[k + 1] - ys[k])


def mpw_from_liberty(spec, clock: str, edge: str) -> float:
    """The spec's rule for its pulse widths: the clock pin's table at the clock's transition,
    the larger of the corners', rounded up to 10 ps."""
    pin = {"ref_clk": "REF", "fb_clk": "FB"}[clock]
    slew = spec["port_clocks"][clock]["transition_ps"] / 1e3
    return up_to_10ps(max(mpw(liberty_of(spec, c), pin, edge, slew) for c in spec["corners"]))


def up_to_10ps(ns: float) -> float:
    """ns rounded up to the next 0.01 ns (a value on a step stays; float noise below 1e-9 ns is none)."""
    return math.ceil(round(ns * 100, 7)) / 100


@pytest.mark.parametrize("edge", ["high", "low"])
@pytest.mark.parametrize("clock", ["ref_clk", "fb_clk"])
def test_spec_pulse_widths_from_the_liberty(spec, clock, edge):
    assert spec["port_clocks"][clock][f"min_pulse_{edge}_ns"] == mpw_from_liberty(spec, clock, edge)


def test_pulse_width_rounding_just_past_a_step():
    """A table value on a 10 ps step stays; just past it goes to the next step; just below, to it."""
    assert up_to_10ps(0.11) == 0.11
    assert up_to_10ps(0.11 + 1e-6) == 0.12
    assert up_to_10ps(0.11 - 1e-6) == 0.11


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_pulse_width_checks_met(res, spec, corner):
    """The SDC's widths stand on both clock pins against the clocks' own 50 % pulses."""
    for port, x in res["corners"][corner]["clocked"].items():
        c = spec["port_clocks"][x["clock"]]
        for edge in ("high", "low"):
            req, act, slack = x["pulse_width"][edge]
            # the actual pulse: half the period, moved by the clock pin's rise and fall arrivals
            assert req == c[f"min_pulse_{edge}_ns"] and act > req
            assert gates.same_value(slack, act - req, 3e-6) and slack > 0  # three 1e-6 ns roundings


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
    INTERCONNECT per input pin and output port a net reaches from its driver. A DCO stage (bench
    kind dco): one IOPATH IN -> OUT per trim code (its Liberty's state-dependent arcs, each with
    its COND) and the default one; its trim pins have none."""
    text = re.sub(r"^`ifdef USE_POWER_PINS\n.*?^`endif\n", "", (ROOT / "block/thr_chain.v").read_text(),
                  flags=re.S | re.M)
    outputs = re.findall(r"^\s*output\s+(\w+)", text, re.M)
    iopath = interconnect = 0
    for cell, conns in re.findall(r"^\s*(thr_\w+)\s+\w+\s*\((.*?)\);", text, re.M | re.S):
        pins = {p["name"]: p["direction"] for p in cell_spec(cell)["pins"] if p["use"] == "signal"}
        ins = [p for p, d in pins.items() if d == "input"]
        if cell_spec(cell).get("bench", {}).get("kind") == "dco":
            trims = [p for p in ins if re.fullmatch(r"T\d+", p)]
            iopath += (1 << len(trims)) + 1
        else:
            iopath += len(ins) * (len(pins) - len(ins))
        interconnect += len(ins)
    return iopath, interconnect + len(outputs)


def test_sdf_digits_and_entries(res):
    s = res["sdf"]
    assert s["decimals"] == [sta.DIGITS] and s["timescale"] == "1ns"
    # in -> buf_x2 -> nand2 (two arcs) -> tdc_dly -> 3 inv_x1 -> inv_x4 -> buf_x8 -> out: 9, the
    # PFD's four (each clock to each output): 13; the DCO ring's five stages, 8 codes and the
    # default each, and its observer: 46; 59 in all. Eight stage inputs, the NAND2's B from the
    # tie, the PFD's two clocks, out, lo, up and dn: 15; the ring's five stage inputs and three
    # trim pins each, the observer's input and dco_out: 22; 37 in all
    assert (s["iopath"], s["interconnect"]) == sdf_entries_of_the_netlist() == (59, 37)


def test_sdf_carries_the_pfd_arcs(res):
    """The PFD's IOPATH entries as OpenSTA writes them: each set arc (REF UP, FB DN) one value,
    STA's arc delay at the compare corner (SDF: one value stands for every edge), each reset
    arc (FB UP, REF DN) an empty rise and a fall (the Liberty's cell_fall only)."""
    cmp = res["corners"][res["vs_spice"]["corner"]]["clocked"]
    paths = {(x["from"], x["to"]): x["values"] for x in res["sdf"]["clocked_iopaths"]["p0"]}
    assert sorted(paths) == sorted([("REF", "UP"), ("FB", "UP"), ("FB", "DN"), ("REF", "DN")])
    for port, (clk, q) in (("up", ("REF", "UP")), ("dn", ("FB", "DN"))):
        assert len(paths[(clk, q)]) == 1
        assert gates.same_value(paths[(clk, q)][0] * 1e3, cmp[port]["cell_ps"], 1e-3)
    for reset in (("FB", "UP"), ("REF", "DN")):
        assert paths[reset][0] is None and paths[reset][1] > 0


def test_sdf_timing_checks_are_the_pfd_widths_only():
    """The SDF's TIMINGCHECK entries, which iverilog does not run (its one warning): the PFD's
    WIDTH entries only, 0 (OpenSTA 3.1.0 on a clock pin without setup or hold checks)."""
    text = (RUN / "tt" / "thr_chain_tt.sdf").read_text()
    checks = re.findall(r"\(TIMINGCHECK(.*?)\n  \)", text, re.S)
    assert len(checks) == 1
    assert sorted(re.findall(r"\((\w+) \((\w+) (\w+)\) \(([\d.]+)::([\d.]+)\)\)", checks[0])) == sorted(
        ("WIDTH", e, pin, "0.000000", "0.000000") for pin in ("REF", "FB") for e in ("posedge", "negedge"))


def test_views_resolve_a_femtosecond():
    assert "`timescale 1ns/1fs" in (FRESH / "lib/thrumline.v").read_text().splitlines()
    assert read_specify(FRESH / "lib/thrumline.v")["resolution_ps"] == VIEWS_RESOLUTION_PS


def test_sdf_edge_lands_on_sta(res):
    s = res["sdf"]
    an = s["annotated"]
    # iverilog's one warning: the TIMINGCHECK entries (test_sdf_timing_checks_are_the_pfd_widths_only)
    assert an["sdf_errors"] == 0 and an["sdf_warnings"] == 1, an["sdf_first_message"]
    assert an["sdf_warning_texts"] == ["TIMINGCHECK not supported."]
    assert (an["out_before"], an["out_after"]) == ("0", "1")
    assert gates.within_tolerance(an["delay_ps"], s["sta_delay_ps"], SDF_TOL_PS), \
        f"iverilog {an['delay_ps']} ps vs STA {s['sta_delay_ps']} ps"


@pytest.mark.parametrize("port", ["up", "dn"])
def test_sdf_pfd_edge_lands_on_sta(res, spec, port):
    """The PFD's set edge in the SDF simulation (its clock rising with the other clock low) lands
    within 1 ps of STA's arrival at the port; without SDF it lands the view's set delay after
    its clock (the port wired straight to the PFD, no wire delay), so the SDF is what moved it;
    both outputs end low (the model's reset)."""
    s = res["sdf"]
    sta_ps = res["corners"][res["vs_spice"]["corner"]]["clocked"][port]["delay_ps"]
    an, no = s["annotated"]["clocked"][port], s["no_sdf"]["clocked"][port]
    assert an["delay_ps"] is not None and gates.within_tolerance(an["delay_ps"], sta_ps, SDF_TOL_PS), \
        f"iverilog {an['delay_ps']} ps vs STA {sta_ps} ps"
    views = read_specify(FRESH / "lib/thrumline.v")
    stages = path_stages(BUILD / "block" / "thr_chain.v", views, spec["clocked_outputs"][port]["clock"], port)
    want = specify_sum_ps(views, stages, "rise")
    assert [st["cell"] for st in stages] == ["thr_pfd"]
    assert no["delay_ps"] is not None and gates.within_tolerance(no["delay_ps"], want, views["resolution_ps"]), \
        f"iverilog without SDF {no['delay_ps']} ps vs the view's set delay {want} ps"
    assert abs(an["delay_ps"] - no["delay_ps"]) > SDF_TOL_PS, "the SDF moved the edge by no more than its tolerance"
    assert s["annotated"]["clocked_end"] == {"up": "0", "dn": "0"}


def test_without_sdf_the_views_delays_stand(res):
    """Without $sdf_annotate the views' own specify delays stand and no wire has one: the output
    rises the sum of the chain's stages' delays after the input (each stage's rise or fall by
    the edge it drives), to the simulation's time resolution; the annotated run differs from it
    by more than its 1 ps tolerance against STA, so the SDF is what lands it on STA."""
    no, an = res["sdf"]["no_sdf"], res["sdf"]["annotated"]
    assert (no["out_before"], no["out_after"]) == ("0", "1")
    views = read_specify(FRESH / "lib/thrumline.v")
    stages = path_stages(BUILD / "block" / "thr_chain.v", views, "in", "out")
    want = specify_sum_ps(views, stages, "rise")
    assert no["delay_ps"] is not None and gates.within_tolerance(no["delay_ps"], want, views["resolution_ps"]), \
        f"iverilog without SDF {no['delay_ps']} ps vs the stages' specify delays {want} ps: " \
        + ", ".join(f"{st['inst']} ({st['cell']}) {st['pin']}->{st['out']}" for st in stages)
    assert abs(an["delay_ps"] - no["delay_ps"]) > SDF_TOL_PS


# ---------------------------------------------------------------- the views' specify delays, read here
def strip_power_pins(text: str) -> str:
    """The Verilog without its USE_POWER_PINS parts: an `else branch stays."""
    return re.sub(r"^`ifdef USE_POWER_PINS\n(.*?)^(?:`else\n(.*?))?^`endif\n", lambda m: m.group(2) or "", text,
                  flags=re.S | re.M)


def read_specify(views: Path) -> dict:
    """The library's Verilog views as the simulation sees them: per module its inputs, outputs,
    assign expressions and unconditional specify paths {(input, output): {edge, value, rise,
    fall}} (edge: posedge/negedge or None; value: the output's value of an edge path; a single
    delay is both the rise and the fall), in ps by the file's `timescale; and the time
    resolution (ps), its precision."""
    text = views.read_text()
    ts = re.search(r"^`timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s*/\s*(\d+)\s*(s|ms|us|ns|ps|fs)\s*$", text, re.M)
    assert ts, f"{views}: no `timescale"
    ps_of = {"s": 1e12, "ms": 1e9, "us": 1e6, "ns": 1e3, "ps": 1.0, "fs": 1e-3}
    unit_ps, res_ps = int(ts.group(1)) * ps_of[ts.group(2)], int(ts.group(3)) * ps_of[ts.group(4)]
    modules = {}
    for name, body in re.findall(r"^module\s+(\w+)\s*\([^)]*\);(.*?)^endmodule", strip_power_pins(text), re.S | re.M):
        specify = re.search(r"^\s*specify\n(.*?)^\s*endspecify", body, re.S | re.M)
        paths = {}
        for line in (specify.group(1).strip().splitlines() if specify else []):
            line = line.strip()
            if re.match(r"(if\s*\(|ifnone\b)", line):
                continue  # a state-dependent path (the DCO stage's trim codes): on no path timed here
            m = re.fullmatch(r"\((?:(posedge|negedge)\s+)?(\w+)\s*=>\s*(?:\((\w+)\s*:\s*1'b([01])\)|(\w+))\)\s*=\s*"
                             r"(?:\(([^()]*)\)|([\d.]+))\s*;", line)
            assert m, f"{views}: module {name}: specify line {line!r} not read here"
            edge, src, q, value, dst, pair, single = m.groups()
            vals = [float(v) * unit_ps for v in (pair.split(",") if pair else [single])]
            assert len(vals) in (1, 2), f"{views}: module {name}: {line!r}: {len(vals)} delays"
            paths[(src, q or dst)] = {"edge": edge, "value": None if value is None else int(value),
                                      "rise": vals[0], "fall": vals[-1]}
        modules[name] = {"inputs": re.findall(r"^\s*input\s+(\w+)\s*;", body, re.M),
                         "outputs": re.findall(r"^\s*output\s+(\w+)\s*;", body, re.M),
                         "assign": dict(re.findall(r"^\s*assign\s+(\w+)\s*=\s*(.*?)\s*;", body, re.M)),
                         "paths": paths}
    return {"modules": modules, "unit_ps": unit_ps, "resolution_ps": res_ps}


def logic(expr: str, values: dict) -> int:
    """A view's assign expression (~ ! & ^ | and parentheses, 1'b0/1'b1) at values; ~ & ^ |
    bind as Python's do, and bit 0 is the one-bit result."""
    py = re.sub(r"1'b([01])", r"\1", expr).replace("!", "~")
    assert re.fullmatch(r"[\w\s~&^|()]+", py), f"expression {expr!r} not read here"
    return eval(py, {"__builtins__": {}}, dict(values)) & 1  # noqa: S307 (the library's own view)


def path_stages(netlist: Path, views: dict, start: str, end: str) -> list:
    """The instances an edge passes from the net start to the net end in the netlist, walked
    back from end by each net's one driver through its one input with a path that is not held
    by a tie (or the one on start): [{inst, cell, pin, out, side}] from start, side the
    constant level of every other input held by a tie."""
    text = strip_power_pins(netlist.read_text())
    mods = views["modules"]
    insts = []
    for cell, inst, conns in re.findall(r"^\s*(\w+)\s+(\\?\S+)\s*\((.*?)\)\s*;", text, re.M | re.S):
        if cell in mods:
            insts.append({"cell": cell, "inst": inst,
                          "pins": dict(re.findall(r"\.(\w+)\s*\(\s*(\\?[\w\[\]]+)\s*\)", conns))})
    # nets held by a tie: an output whose assign is a constant
    const = {}
    for i in insts:
        for o, e in mods[i["cell"]]["assign"].items():
            if o in mods[i["cell"]]["outputs"] and o in i["pins"] and re.fullmatch(r"1'b[01]", e):
                const[i["pins"][o]] = int(e[-1])
    stages, net = [], end
    while net != start:
        drv = [(i, o) for i in insts for o in mods[i["cell"]]["outputs"] if i["pins"].get(o) == net]
        assert len(drv) == 1, f"{netlist}: net {net} has {len(drv)} drivers"
        i, o = drv[0]
        live = [p for p in mods[i["cell"]]["inputs"] if (p, o) in mods[i["cell"]]["paths"] and p in i["pins"]
                and i["pins"][p] not in const]
        # a PFD's output has a path from each clock (set and reset): the one on the start net
        live = [p for p in live if i["pins"][p] == start] or live
        assert len(live) == 1, f"{netlist}: {i['inst']} ({i['cell']}) drives {net} from {live}, not one input"
        side = {p: const[n] for p, n in i["pins"].items() if p in mods[i["cell"]]["inputs"] and p != live[0]
                and n in const}
        stages.insert(0, {"inst": i["inst"], "cell": i["cell"], "pin": live[0], "out": o, "side": side})
        net = i["pins"][live[0]]
        assert len(stages) <= len(insts), f"{netlist}: no path from {start} to {end}"
    return stages


def specify_sum_ps(views: dict, stages: list, edge_in: str) -> float:
    """The arrival of an edge_in edge (rise/fall) at the start through stages: each stage's
    specify delay of the edge it drives (an edge path: its edge must be the one arriving, the
    output takes the path's value; otherwise the output's assign decides whether it follows
    or inverts). The path must end on a rising edge (the one the simulation times)."""
    total, edge = 0.0, edge_in
    for st in stages:
        mod = views["modules"][st["cell"]]
        p = mod["paths"][(st["pin"], st["out"])]
        if p["edge"]:
            assert p["edge"] == {"rise": "posedge", "fall": "negedge"}[edge], f"{st}: {p['edge']} path, {edge} edge"
            edge = "rise" if p["value"] else "fall"
        else:
            lo, hi = (logic(mod["assign"][st["out"]], {**st["side"], st["pin"]: v}) for v in (0, 1))
            assert lo != hi, f"{st}: the output does not follow its input"
            edge = edge if hi == 1 else {"rise": "fall", "fall": "rise"}[edge]
        total += p[edge]
    assert edge == "rise", f"the path ends on a {edge} edge"
    return total


def test_interconnect_entries_need_ginterconnect(res):
    """Without -ginterconnect iverilog drops the INTERCONNECT entries (with SDF errors) and the
    edge comes early by their sum; with it, none is dropped."""
    s = res["sdf"]
    ni, an = s["no_interconnect"], s["annotated"]
    assert ni["sdf_errors"] > 0
    assert gates.within_tolerance(an["delay_ps"] - ni["delay_ps"], s["interconnect_sum_ps"], SDF_SUM_TOL_PS)
    assert s["interconnect_sum_ps"] > 0


# A small library and netlist of the views' forms: a buffer, a NAND2 with its B from a tie, an
# inverter, a PFD's edge paths, a state-dependent path (read past), power pins.
SMALL_VIEWS = """`timescale 1ns/1fs
`ifdef USE_POWER_PINS
module b (A, Y, VDD);
`else
module b (A, Y);
`endif
  input A;
  output Y;
`ifdef USE_POWER_PINS
  inout VDD;
`endif
  assign Y = A;
  specify
    (A => Y) = (0.100001, 0.200002);
  endspecify
endmodule
module n (A, B, Y);
  input A;
  input B;
  output Y;
  assign Y = ~(A & B);
  specify
    (A => Y) = (0.030000, 0.040000);
    (B => Y) = (0.500000, 0.600000);
  endspecify
endmodule
module i (A, Y);
  input A;
  output Y;
  assign Y = ~A;
  specify
    (A => Y) = (0.005000, 0.007000);
  endspecify
endmodule
module d (IN, T0, OUT);
  input IN;
  input T0;
  output OUT;
  assign OUT = ~IN;
  specify
    if (T0 == 1'b1) (IN => OUT) = (0.9, 0.9);
    ifnone (IN => OUT) = (0.8, 0.8);
  endspecify
endmodule
module h (H);
  output H;
  assign H = 1'b1;
  specify
  endspecify
endmodule
module p (R, F, U, D);
  input R;
  input F;
  output U;
  output D;
  specify
    (posedge R => (U : 1'b1)) = 0.123456;
    (posedge F => (U : 1'b0)) = 0.4;
    (posedge F => (D : 1'b1)) = 0.2;
    (posedge R => (D : 1'b0)) = 0.4;
  endspecify
endmodule
"""
SMALL_NETLIST = """module top (x, y, r, f, u, d);
  input x; output y; input r; input f; output u; output d;
  wire w1, w2, t;
  b u0 (
`ifdef USE_POWER_PINS
    .VDD(VDD),
`endif
    .A(x), .Y(w1));
  h t0 (.H(t));
  n u1 (.A(w1), .B(t), .Y(w2));
  i u2 (.A(w2), .Y(y));
  p p0 (.R(r), .F(f), .U(u), .D(d));
endmodule
"""


def small(tmp_path, views=SMALL_VIEWS, netlist=SMALL_NETLIST):
    (tmp_path / "lib.v").write_text(views)
    (tmp_path / "top.v").write_text(netlist)
    return read_specify(tmp_path / "lib.v"), tmp_path / "top.v"


def test_specify_reader_sums_the_edge_each_stage_drives(tmp_path):
    """A rising x: b's rise, n's fall (B held high by the tie), i's rise; the PFD's set path
    its one value; a state-dependent path is read past."""
    views, netlist = small(tmp_path)
    assert views["resolution_ps"] == 1e-3 and views["unit_ps"] == 1e3
    stages = path_stages(netlist, views, "x", "y")
    assert [(s["inst"], s["pin"], s["side"]) for s in stages] == [("u0", "A", {}), ("u1", "A", {"B": 1}),
                                                                   ("u2", "A", {})]
    assert specify_sum_ps(views, stages, "rise") == pytest.approx(100.001 + 40.0 + 5.0, abs=1e-9)
    assert specify_sum_ps(views, path_stages(netlist, views, "r", "u"), "rise") == pytest.approx(123.456, abs=1e-9)
    assert views["modules"]["d"]["paths"] == {}


def test_specify_reader_refuses_what_it_cannot_time(tmp_path):
    """A path ending on a falling edge, a set path entered on the wrong edge, a net with no
    driver, and a specify line of an unknown form fail."""
    views, netlist = small(tmp_path)
    with pytest.raises(AssertionError, match="ends on a fall edge"):
        specify_sum_ps(views, path_stages(netlist, views, "x", "y"), "fall")
    with pytest.raises(AssertionError, match="posedge path, fall edge"):
        specify_sum_ps(views, path_stages(netlist, views, "r", "u"), "fall")
    with pytest.raises(AssertionError, match="net nowhere has 0 drivers"):
        path_stages(netlist, views, "x", "nowhere")
    with pytest.raises(AssertionError, match="not read here"):
        small(tmp_path, SMALL_VIEWS.replace("(A => Y) = (0.005000, 0.007000);", "(A *> Y) = (0.005000, 0.007000);"))


# ---------------------------------------------------------------- report
def test_report_is_the_figures(res, spec, tmp_path):
    """The fresh reports/block_timing.md is what flow/block/sta.py writes from
    build/block_sta/block_sta.json, and carries no machine path."""
    out = tmp_path / "block_timing.md"
    sta.report(res, spec, out)
    fresh = (FRESH / "reports/block_timing.md").read_text()
    assert fresh == out.read_text()
    assert str(ROOT) not in fresh and "/tmp/" not in fresh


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


@pytest.mark.parametrize("tol", [SDF_TOL_PS, SDF_SUM_TOL_PS, VIEWS_RESOLUTION_PS])
def test_sdf_gates(tol):
    ref = 428.6
    for side in (+1, -1):
        assert not gates.within_tolerance(ref + side * tol * 1.01, ref, tol)
        assert gates.within_tolerance(ref + side * tol * 0.99, ref, tol)
