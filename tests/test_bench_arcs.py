"""The cell bench on any single-output cell: arcs from the spec's function (flow/logic.py),
each arc benched with its side inputs at their sensitizing levels, the worst arc, the tie
bench; the loop's per-arc targets and the rise/fall mismatch target, each fed a case just
past its limit on each side. The kit's own cells are the test vehicles (extracted from the
kit GDS by the flow's recipe, as `cellflow.py reference` does): sg13g2_nand2_1 (two
negative-unate arcs through a series stack), sg13g2_buf_2 (positive unate, output X, taken
through a pin map), sg13g2_tiehi / sg13g2_tielo (no arcs)."""
import json
import subprocess
import sys

import pytest
from conftest import BUILD, ROOT, SIZED, spec

sys.path.insert(0, str(ROOT / "flow"))
import bench  # noqa: E402
import gates  # noqa: E402
import logic  # noqa: E402

RUN = BUILD / "test_bench_arcs"
PINS = {"nand2": (("A", "input"), ("B", "input"), ("Y", "output")), "buf": (("A", "input"), ("Y", "output")),
        "tiehi": (("L_HI", "output"),), "tielo": (("L_LO", "output"),)}
FUNCTION = {"nand2": "Y = !(A & B)", "buf": "Y = A", "tiehi": "L_HI = 1", "tielo": "L_LO = 0"}
KIT = {"nand2": "sg13g2_nand2_1", "buf": "sg13g2_buf_2", "tiehi": "sg13g2_tiehi", "tielo": "sg13g2_tielo"}
PIN_MAP = {"buf": {"Y": "X"}}


def logic_of(kind):
    pins = [{"name": n, "direction": d, "use": "signal"} for n, d in PINS[kind]]
    return logic.cell_logic({"cell": f"t_{kind}", "function": FUNCTION[kind], "pins": pins})


# ---------------------------------------------------------------- arcs from the function
def test_nand2_arcs():
    arcs = logic_of("nand2")["arcs"]
    assert [(logic.arc_name(a), a["side"], a["sense"]) for a in arcs] == [
        ("A->Y", {"B": 1}, "negative_unate"), ("B->Y", {"A": 1}, "negative_unate")]


def test_buffer_arc_is_positive_unate():
    assert [(logic.arc_name(a), a["side"], a["sense"]) for a in logic_of("buf")["arcs"]] == \
        [("A->Y", {}, "positive_unate")]


def test_tie_has_no_arcs_and_a_level():
    for kind, level in (("tiehi", 1), ("tielo", 0)):
        cl = logic_of(kind)
        assert cl["arcs"] == [] and cl["inputs"] == [] and list(cl["levels"].values()) == [level]


def test_bad_function_names_the_spec_field():
    with pytest.raises(ValueError, match=r"cells/t_x/t_x\.spec\.tcl: field function = 'Y = !\(A &'"):
        logic.cell_logic({"cell": "t_x", "function": "Y = !(A &", "pins": [
            {"name": "A", "direction": "input", "use": "signal"}, {"name": "Y", "direction": "output", "use": "signal"}]})


def test_side_inputs_tied_to_their_levels(tmp_path):
    """The NAND2's A->Y deck holds B on the high side source, B->Y holds A there; FO4 load
    copies take the arc's input on the output and their side input high, on their own supply."""
    net = tmp_path / "n.spice"
    net.write_text(".subckt nd Y VDD A VSS B\n.ends\n")
    a_arc, b_arc = logic_of("nand2")["arcs"]
    deck = bench.fill_arc(net, "nd", "mos_tt", a_arc, "fo4", 84, 4, 0, {})
    assert "Xdut out vdd in 0 hi nd" in deck and "Xl1 outl1 vddl out 0 hi nd" in deck and "Xl4 " in deck
    assert "TARG v(out) VAL={vdd/2} FALL=1" in deck.split("t_in_rise")[1].splitlines()[0]
    deck = bench.fill_arc(net, "nd", "mos_tt", b_arc, "target", 84, 4, 2, {})
    assert "Xdut out vdd hi 0 in nd" in deck and "Cl out 0 4f" in deck
    assert "Xl1 outl1 vddl hi 0 out nd" in deck and "Xl2 " in deck and "Xl3 " not in deck


# ---------------------------------------------------------------- the kit cells through the bench
@pytest.fixture(scope="module")
def kit_bench():
    """The kit cells extracted by the flow's recipe and benched at mos_tt (4 fF, FO4)."""
    import extract
    import kit
    gds = kit.kit_dir() / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
    out = {}
    for kind, cell in KIT.items():
        net = extract.extract(gds, cell, RUN / cell / "extract")
        out[kind] = bench.bench(net, cell, "mos_tt", RUN / cell / "bench", 84, 4, logic_of(kind),
                                pin_map=PIN_MAP.get(kind))
    return out


def test_nand2_both_arcs_measured(kit_bench):
    b = kit_bench["nand2"]
    assert list(b["arcs"]) == ["A->Y", "B->Y"]
    for name, a in b["arcs"].items():
        for load in ("target", "fo4"):
            f = a[load]
            # a sense taken the wrong way round measures to the next input edge, 1 ns later
            assert 10 < f["tplh_ps"] < 300 and 10 < f["tphl_ps"] < 300, (name, load, f)
            assert f["energy_fj"] > 0 and f["ipeak_ua"] > 0 and 1 < f["cin_ff"] < 20, (name, load, f)
        # the load at FO4 (four NAND2 inputs) is above 4 fF: slower
        assert a["fo4"]["tphl_ps"] > a["target"]["tphl_ps"]
    # the series stack: the two arcs differ
    assert b["arcs"]["A->Y"]["target"]["tphl_ps"] != b["arcs"]["B->Y"]["target"]["tphl_ps"]


def test_worst_is_the_max_over_arcs(kit_bench):
    b = kit_bench["nand2"]
    for load in ("target", "fo4"):
        for k in bench.FIGURES:
            vals = {n: a[load][k] for n, a in b["arcs"].items()}
            assert b["worst"][load][k] == max(vals.values())
            assert vals[b["worst_arc"][load][k]] == max(vals.values())


def test_buffer_positive_unate_through_pin_map(kit_bench):
    b = kit_bench["buf"]
    assert b["pin_map"] == {"Y": "X"} and list(b["arcs"]) == ["A->Y"]
    f = b["arcs"]["A->Y"]["target"]
    assert 20 < f["tplh_ps"] < 300 and 20 < f["tphl_ps"] < 300, f


def test_unknown_pin_is_named(tmp_path, kit_bench):
    """The kit buffer without its pin map: our Y is not its pin, and the error says so."""
    net = RUN / "sg13g2_buf_2/extract/sg13g2_buf_2.spice"
    with pytest.raises(ValueError, match=r"lacks pin\(s\) Y"):
        bench.bench(net, "sg13g2_buf_2", "mos_tt", tmp_path, 84, 4, logic_of("buf"))


@pytest.mark.parametrize("kind", ["tiehi", "tielo"])
def test_tie_bench_figures_sane(kit_bench, kind):
    t = kit_bench[kind]["tie"]
    level = 1.2 if kind == "tiehi" else 0.0
    assert abs(t["v_out_v"] - level) < 0.001, t
    assert 0.05 < t["r_out_kohm"] < 100, t  # through a device: neither a rail strap nor open
    assert 0 < t["leak_pw"] < 10000, t
    assert "arcs" not in kit_bench[kind]


# ---------------------------------------------------------------- per-arc targets in the loop
def loop_tcl(script: str) -> str:
    proc = subprocess.run(["tclsh"], input=f"source flow/loop.tcl\n{script}", capture_output=True, text=True,
                          cwd=ROOT)
    assert proc.returncode == 0, proc.stderr
    return proc.stdout.strip()


def candidate_and_ref(b_factor: float, tplh=60.0, tphl=60.0):
    """A two-arc candidate whose B->Y tphl (FO4) is b_factor x the kit's; every other figure
    equal to the kit's."""
    figs = {"tplh_ps": tplh, "tphl_ps": tphl, "energy_fj": 5.0}
    ref = {"arcs": {n: {"target": dict(figs), "fo4": dict(figs)} for n in ("A->Y", "B->Y")}}
    flat = {**figs, **{f"fo4_{k}": v for k, v in figs.items()}}
    m = {"arcs": {"A->Y": dict(flat), "B->Y": {**flat, "fo4_tphl_ps": tphl * b_factor}}}
    return m, ref


def tcl_dict(d) -> str:
    if isinstance(d, dict):
        return "{" + " ".join(f"{{{k}}} {tcl_dict(v)}" for k, v in d.items()) + "}"
    return repr(float(d))


@pytest.mark.parametrize("factor,missed", [(1.051, True), (1.049, False)])
def test_loop_per_arc_target_just_past_its_limit(factor, missed):
    """One arc's FO4 tpHL 1.051x the kit's same arc (target 1.05) is a miss on that arc only;
    1.049x is none."""
    m, ref = candidate_and_ref(factor)
    out = loop_tcl(f"set t [target_miss {tcl_dict(m)} {tcl_dict(ref)} {{tplh 1.05 tphl 1.05 energy 1.05}} {{}}]\n"
                   "puts [dict get $t total]; puts [dict get $t per_arc A->Y]; puts [dict get $t per_arc B->Y]")
    total, a, b = map(float, out.split())
    assert a == 0.0
    assert (b > 0) == missed and total == b


@pytest.mark.parametrize("lh,hl,missed", [(101.01, 99.0, True), (100.99, 99.0, False)])
def test_loop_mismatch_just_past_its_limit(lh, hl, missed):
    """|tplh - tphl| / mean just above 2 % adds to target_miss; just below does not. The same
    limit through gates.mismatch_ok (the report's)."""
    m, ref = candidate_and_ref(1.0, tplh=lh, tphl=hl)
    ref = {"arcs": {n: {"target": {"tplh_ps": 200.0, "tphl_ps": 200.0, "energy_fj": 5.0},
                        "fo4": {"tplh_ps": 200.0, "tphl_ps": 200.0, "energy_fj": 5.0}} for n in ("A->Y", "B->Y")}}
    out = loop_tcl(f"set t [target_miss {tcl_dict(m)} {tcl_dict(ref)} {{tplh 1.05 tphl 1.05 energy 1.05}} 0.02]\n"
                   "puts [dict get $t total]; puts [dict get $t mismatch]")
    total, mm = map(float, out.split())
    assert (total > 0) == missed
    assert mm == pytest.approx(abs(lh - hl) / ((lh + hl) / 2))
    assert gates.mismatch_ok(lh, hl, 0.02) is not missed


def test_mismatch_gate_both_edges():
    """tpHL above tpLH by just past 2 % of the mean fails the same as below it."""
    assert not gates.mismatch_ok(99.0, 101.01, 0.02) and gates.mismatch_ok(99.0, 100.99, 0.02)


def test_tie_cost_has_no_targets():
    """A tie's candidate: the cost from the weights over the figures it has (area, leakage);
    delay and energy weights, with nothing to weigh, add nothing."""
    out = loop_tcl("puts [cost {area_um2 2.0 leak_pw 30.0} {area_um2 1.0 leak_pw 60.0} "
                   "{delay 1.0 energy 1.0 area 0.5 ipeak 0.25 leakage 1.0}]")
    assert float(out) == pytest.approx(0.5 * 2.0 + 1.0 * 0.5)


# ---------------------------------------------------------------- the inverters' figures unchanged
@pytest.mark.parametrize("cell", [c for c in SIZED if spec(c)["function"] == "Y = !A"])
def test_inverter_single_arc_bench(cell):
    """An inverter has one arc, A->Y; the worst arc is it."""
    so = json.loads((BUILD / cell / "signoff.json").read_text())
    for corner, b in so["bench"].items():
        assert list(b["arcs"]) == ["A->Y"] and b["arcs"]["A->Y"]["sense"] == "negative_unate"
        assert {k: v for k, v in b["worst"]["target"].items() if k != "run_s"} == \
            {k: v for k, v in b["arcs"]["A->Y"]["target"].items() if k != "run_s"}
