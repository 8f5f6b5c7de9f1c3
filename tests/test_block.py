"""The routed block thr_chain, from build/block/block.json and build/block/thr_chain.def
written by `make block` (flow/block/run.py); a copy of its CDL with one inverter's A and Y
swapped (tests/faults/cdl_swap_pins.py) fails its LVS."""
import json
import re
import sys

import pytest
from conftest import BUILD, CELLS, ROOT, build_json, mark_open, tcl
from planted import swap_pins, swapped_block_lvs

# Importing flow/block/run.py must not write flow/block/__pycache__: the Makefile lists
# flow/block/* as prerequisites of the block.
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "flow"))
sys.path.insert(0, str(ROOT / "flow/block"))
import gates  # noqa: E402
import run as block_run  # noqa: E402  (flow/block/run.py)
import signoff  # noqa: E402

TOP = "thr_chain"
# The instance whose A and Y the damaged copy of the CDL swaps: the chain's first thr_inv_x1.
SWAP_INSTANCE = "u3"
# Every density rule of the kit's density deck (rule_decks/density.drc), as flow/block/density.py
# measures them. Each is an expected failure only through an OPEN_FIGURES.md row
# block.density.<rule>.
DENSITY_RULES = ["AFil.g", "AFil.g1", "AFil.g2", "AFil.g3", "GFil.g", "M1.j", "M1.k",
                 *[f"M{n}.{x}" for x in "jk" for n in range(2, 6)],
                 *[f"M{n}Fil.{x}" for x in "hk" for n in range(1, 6)],
                 "TM1.c", "TM1.d", "TM2.c", "TM2.d", "LBE.i"]
# Post-route chain delay over the sum of the cells' own stage delays. Lower bound 1.0: the
# extraction is C-only and the devices, input edge and 16 fF load are the same in both
# chains, so routing can only add load, and delay grows with load. Upper bound 1.5: each
# stage already drives its own drain C and the next cell's gate, about 3-5 fF for these
# cells; the routing of this 24 x 25 um block adds a few fF on some nets (0.4-3.6 fF per net
# in the first run, build/block/block.json "wire_c_ff"). A ratio above 1.5 would take routing
# as heavy as half of every stage's load: a detour or a broken extraction, not a wire.
RATIO_MIN, RATIO_MAX = 1.0, 1.5


@pytest.fixture(scope="module")
def blk():
    return build_json("block", "block.json")


@pytest.fixture(scope="module")
def def_text():
    path = BUILD / "block" / f"{TOP}.def"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run `make block` first")
    return path.read_text()


def test_built_from_the_library_views(blk):
    """The figures are those of lib/thrumline.{lef,cdl} and build/lib/thrumline.gds, not of
    provisional stand-ins."""
    assert blk["provisional_views"] == []
    assert blk["views"]["lef"] == "build/fresh/lib/thrumline.lef"
    assert blk["views"]["cdl"] == "build/fresh/lib/thrumline.cdl"
    assert blk["views"]["gds"] == "build/lib/thrumline.gds"


def test_cells_of_the_netlist(blk):
    """Every cell of the library is placed (specification, section 8.5): the netlist's instances,
    thr_tap among them (supply pins only), tapcell's taps (rows of 90 SITEs, 43.2 um, are longer
    than LU.b: it adds a few in the rows above the DCO ring's), and the fillers and
    the decap that filler_placement puts in the rows' gaps (LEF CLASS CORE SPACER, counted
    apart from the netlist's cells)."""
    masters = blk["pnr"]["masters"]
    text = (ROOT / "block/thr_chain.v").read_text()
    counts = {}
    for i in block_run.instances(re.sub(r"^`ifdef USE_POWER_PINS\n.*?^`endif\n", "", text, flags=re.S | re.M),
                                 "block/thr_chain.v"):
        counts[i["cell"]] = counts.get(i["cell"], 0) + 1
    assert counts.get("thr_tap", 0) >= 1
    fillers = blk["pnr"]["fillers"]
    assert set(fillers) <= set(block_run.S.CHAIN["fillers"])
    placed = {m: n for m, n in masters.items() if m not in fillers}
    taps = blk["pnr"]["taps_inserted"]
    assert placed == {**counts, "thr_tap": counts["thr_tap"] + taps}
    missing = set(CELLS) - set(masters)
    assert not missing, f"library cells not in the block: {sorted(missing)}"


def test_rows_filled(blk):
    """filler_placement leaves no SITE of any row uncovered (specification, section 8.5): a gap
    of two SITEs or more between two cells' NWell, which reaches half a SITE past their edges,
    is narrower than NW.b."""
    assert blk["def"]["unfilled_sites"] == 0, blk["def"]["unfilled"]
    assert blk["pnr"]["fillers"] and blk["pnr"]["filler_area_um2"] > 0


def test_chain_as_the_netlist(blk):
    """block.json's chain is the netlist's: the NAND2's B held high by thr_tiehi, thr_tielo on
    the port lo, an even count of inversions from in to out; thr_pfd beside it, port to port,
    REF setting UP and FB setting DN."""
    c = blk["chain"]
    assert [s["cell"] for s in c["stages"]] == ["thr_buf_x2", "thr_nand2_x1", "thr_tdc_dly"] + ["thr_inv_x1"] * 3 \
        + ["thr_inv_x4", "thr_buf_x8"]
    nand = c["stages"][1]
    assert nand["input"] == "A" and nand["side"] == {"B": {"inst": "t0", "cell": "thr_tiehi", "net": "hi", "level": 1}}
    assert c["tie_ports"] == {"lo": {"inst": "t1", "cell": "thr_tielo", "level": 0}}
    assert sum(s["inverting"] for s in c["stages"]) % 2 == 0
    assert c["clocked"] == [{"inst": "p0", "cell": "thr_pfd", "sets": [
        {"clock_pin": "REF", "clock": "ref_clk", "output_pin": "UP", "output": "up"},
        {"clock_pin": "FB", "clock": "fb_clk", "output_pin": "DN", "output": "dn"}]}]


CHAIN_V = ROOT / "block/thr_chain.v"


def plant_netlist(tmp_path, old, new):
    text = CHAIN_V.read_text()
    for o, n in zip(old.split(" && "), new.split(" && ")):
        assert o in text, o
        text = text.replace(o, n, 1)
    p = tmp_path / "thr_chain.v"
    p.write_text(text)
    return p


@pytest.mark.parametrize("old,new,message", [
    # the NAND2's B held at 0 blocks the arc A -> Y
    ("thr_tiehi t0 && .L_HI(hi)", "thr_tielo t0 && .L_LO(hi)", r"u1\.B \(net hi\) is not held at 1 by a tie cell"),
    # a pin the cell does not have
    (".L_HI(hi)", ".L_LO(hi)", r"t0 \(thr_tiehi\) connects \['L_LO'\]"),
    (".L_HI(hi)", ".L_HI(hi2)", r"u1\.B \(net hi\) is not held at 1 by a tie cell"),
    # the tie on the port drives nothing the chain or a port sees
    (".L_LO(lo)", ".L_LO(lo2)", r"tie outputs \['lo2'\] drive nothing"),
    # a stage's output on two inputs: the chain would not be the delay of every stage
    (".A(n5), .Y(n6)", ".A(n4), .Y(n6)", r"net n4 drives 2 cell inputs"),
    # the PFD off its ports: a clock from inside the chain, an output into it, the chain's own port
    (".REF(ref_clk)", ".REF(n3)", r"p0 \(thr_pfd\): REF \(net n3\) not on a block port of its direction"),
    (".UP(up)", ".UP(n9)", r"p0 \(thr_pfd\): UP \(net n9\) not on a block port"),
    (".FB(fb_clk)", ".FB(in)", r"p0 \(thr_pfd\): FB \(net in\) not on a block port"),
    (".DN(dn)", ".DN(ref_clk)", r"p0 \(thr_pfd\): DN \(net ref_clk\) not on a block port"),
])
def test_chain_walk_refuses_a_broken_chain(tmp_path, old, new, message):
    with pytest.raises(SystemExit, match=message):
        block_run.chain_of(plant_netlist(tmp_path, old, new), "in", "out")


def test_chain_walk_refuses_a_cell_off_the_chain(tmp_path):
    extra = "    thr_inv_x1 x9 (\n        .A(hi), .Y(n9)\n    );\nendmodule"
    with pytest.raises(SystemExit, match=r"instances \['x9'\] are neither a chain stage"):
        block_run.chain_of(plant_netlist(tmp_path, "endmodule", extra), "in", "out")


def test_chain_walk_refuses_a_logic_cell_on_no_net(tmp_path):
    """Only a cell of supply pins only (the tap) may sit in the netlist on no signal net."""
    extra = "    thr_inv_x1 x9 (\n    );\nendmodule"
    with pytest.raises(SystemExit, match=r"x9 \(thr_inv_x1\) connects \[\]"):
        block_run.chain_of(plant_netlist(tmp_path, "endmodule", extra), "in", "out")


def test_chain_walk_takes_the_netlist(tmp_path):
    c = block_run.chain_of(plant_netlist(tmp_path, "endmodule", "endmodule"), "in", "out")
    assert block_run.describe(c) == ("`in` -> thr_buf_x2 -> thr_nand2_x1 (B from thr_tiehi) -> thr_tdc_dly -> "
                                     "3 x thr_inv_x1 -> thr_inv_x4 -> thr_buf_x8 -> `out`; thr_tielo -> `lo`; "
                                     "`ref_clk`, `fb_clk` -> thr_pfd -> `up`, `dn`")


def test_no_detailed_route_violations(blk):
    assert gates.no_violations(blk["pnr"]["drvs"])


def test_no_one_site_gaps(blk):
    """NW.b (0.62 um) is more than one 0.48 um SITE: a one-site gap between cells fails DRC."""
    assert blk["def"]["one_site_gaps"] == 0, blk["def"]["gaps"]


def test_rows_on_our_site_and_grid(def_text):
    site = tcl("source template/thr_template.tcl; puts $tpl::site_name")
    site_w = float(tcl("source template/thr_template.tcl; puts $tpl::site_w"))
    pitch = float(tcl("source template/thr_template.tcl; puts $tpl::track_pitch"))
    dbu = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", def_text).group(1))
    rows = re.findall(r"^ROW \S+ (\S+) (\d+) (\d+) \S+ DO \d+ BY 1 STEP (\d+) 0", def_text, re.M)
    assert rows
    for s, x, y, step in rows:
        assert s == site
        assert int(step) == round(site_w * dbu)
        assert int(x) % round(site_w * dbu) == 0, f"row x {x} off the {site_w} um grid"
        assert int(y) % round(pitch * dbu) == 0, f"row y {y} off the {pitch} um grid"


def test_followpins_at_template_rail_width(def_text):
    rail_w = float(tcl("source template/thr_template.tcl; puts $tpl::rail_w"))
    dbu = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", def_text).group(1))
    widths = re.findall(r"(?:ROUTED|NEW) Metal1 (\d+) \+ SHAPE FOLLOWPIN", def_text)
    assert widths, "no Metal1 followpins in the DEF"
    assert {int(w) for w in widths} == {round(rail_w * dbu)}


def test_drc_clean(blk):
    assert blk["drc"]["clean"], f"KLayout DRC of the routed block: {blk['drc']['violations']}"


def test_drc_filled_clean_but_density(blk):
    """The fill adds no violation of any rule other than the density rules."""
    assert blk["drc_filled_non_density"] == {}


def test_lvs_matches(blk):
    assert blk["lvs"]["match"] is True


def test_lvs_of_filled_block_matches(blk):
    """Fill joins no nets."""
    assert blk["lvs_filled"]["match"] is True


def test_swapped_pins_fail_lvs(tmp_path, blk):
    """The block's GDS against a copy of its CDL with u3's A and Y swapped: the flow's own LVS
    step (deep, top ports checked) does not match; against the true CDL it matched (the
    flow's verdict, block.json)."""
    assert blk["lvs"]["match"] is True
    swapped, r = swapped_block_lvs(BUILD / "block", TOP, SWAP_INSTANCE, tmp_path, "block")
    assert swapped["master"] == "thr_inv_x1" and swapped["swapped"]["A"] != swapped["swapped"]["Y"]
    assert r["match"] is False, f"LVS did not catch {SWAP_INSTANCE} with A and Y swapped"


@pytest.mark.parametrize("inst,message", [("u99", r"0 instance lines Xu99"),
                                          ("t0", r"has no pin A or Y")])
def test_swap_with_nothing_to_damage_fails(tmp_path, inst, message):
    """The damage script stops, naming why, when the instance is not in the CDL or its master
    has no pins A and Y (the tie t0): a copy it did not damage never reaches LVS."""
    src = BUILD / "block" / f"{TOP}.cdl"
    if not src.is_file():
        pytest.fail(f"{src} is missing: run `make block` first")
    rc, msg = swap_pins(src, inst, tmp_path / "out.cdl")
    assert rc != 0 and re.search(message, msg), msg
    assert not (tmp_path / "out.cdl").exists()


def test_output_follows_input(blk):
    """Six inversions: a rising edge on in gives a rising out, post-route and at cell level."""
    for chain in ("post_route", "cell_level"):
        assert blk["sim"][chain]["out_rises"], f"{chain}: {blk['sim'][chain]}"


# A tie's output on a port, post-route: within this of its rail. A tie through a device
# sits at its rail with no load (nA of leakage through kOhm); 10 % of VDD is a gate's
# noise margin, and the wrong rail is 1.2 V away.
TIE_LEVEL_TOL_V = 0.12


def test_tie_port_holds_its_level(blk):
    levels = blk["sim"]["post_route"]["tie_ports_v"]
    assert set(levels) == {"lo"}
    for port, v in levels.items():
        want = 1.2 * blk["chain"]["tie_ports"][port]["level"]
        assert gates.within_tolerance(v, want, TIE_LEVEL_TOL_V), f"{port}: {v} V"


# The PFD beside the chain, post-route against its own netlist at the same edges and loads.
# The same bounds as the chain's and for the same reasons: C-only extraction, so routing only
# adds load (its clock wire and its output wire); above 1.5 a wire would weigh half the arc's
# own load (its output drives 2 fF and the reset NAND).
def test_pfd_edges_beside_its_own_netlist(blk):
    c = blk["sim"]["clocked"]["p0"]
    post = blk["sim"]["post_route"]["clocked"]["p0"]["edges_ps"]
    cell = blk["sim"]["cell_level"]["clocked"]["p0"]["edges_ps"]
    assert sorted(post) == sorted(cell) == ["fb_clk->dn", "ref_clk->up"]
    for e in post:
        assert post[e] > 0 and cell[e] > 0
        assert c["ratio"][e] == round(post[e] / cell[e], 4)
        assert gates.in_range(c["ratio"][e], RATIO_MIN, RATIO_MAX), f"{e}: post-route {post[e]} ps, cell {cell[e]} ps"


def test_pfd_runs_with_the_spec_conditions(blk):
    """The PFD's clocks and loads in the runs are the timing spec's (its port clocks' transitions,
    its clocked outputs' loads), as STA's."""
    spec = json.loads(tcl(f"set argv0 x; source flow/block/block_spec.tcl; "
                          f"puts [bspec::json [bspec::load {block_run.S.TIMING_SPEC}]]"))
    c = blk["sim"]["clocked"]["p0"]
    assert c["transition_ps"] == {k: spec["port_clocks"][k]["transition_ps"] for k in ("ref_clk", "fb_clk")}
    assert c["load_ff"] == {k: spec["clocked_outputs"][k]["load_ff"] for k in ("up", "dn")}


def test_pfd_outputs_low_before_each_edge_and_after_the_reset(blk):
    """Both outputs low before each measured set edge and at the end of the run: the reset
    clears them, post-route and at cell level (within the tie level's tolerance of 0 V)."""
    for run in ("post_route", "cell_level"):
        x = blk["sim"][run]["clocked"]["p0"]
        for o in ("up", "dn"):
            for v in x["levels_before_v"][o] + [x["levels_end_v"][o]]:
                assert gates.within_tolerance(v, 0.0, TIE_LEVEL_TOL_V), f"{run} {o}: {v} V"


def test_tie_level_gate_just_past_its_limit():
    assert not gates.within_tolerance(TIE_LEVEL_TOL_V * 1.01, 0.0, TIE_LEVEL_TOL_V)
    assert not gates.within_tolerance(1.2 - TIE_LEVEL_TOL_V * 1.01, 1.2, TIE_LEVEL_TOL_V)
    assert gates.within_tolerance(TIE_LEVEL_TOL_V * 0.99, 0.0, TIE_LEVEL_TOL_V)


def test_cell_level_sum_is_the_chain(blk):
    """The stage delays add up to the cell-level chain's own in-to-out delay."""
    c = blk["sim"]["cell_level"]
    assert len(c["stage_ps"]) == len(blk["chain"]["stages"]) and all(d > 0 for d in c["stage_ps"])
    assert c["sum_ps"] == pytest.approx(c["tchain_ps"], abs=0.5)


def test_chain_delay_beside_cell_sum(blk):
    s = blk["sim"]
    assert s["post_route"]["tchain_ps"] > 0
    assert gates.in_range(s["ratio"], RATIO_MIN, RATIO_MAX), \
        f"post-route {s['post_route']['tchain_ps']} ps vs cell-level sum {s['cell_level']['sum_ps']} ps"


def test_every_density_rule_measured(blk):
    assert sorted(blk["density"]["rules"]) == sorted(DENSITY_RULES)


@pytest.mark.parametrize("rule", DENSITY_RULES)
def test_density_after_fill(blk, rule, request):
    mark_open(request, f"block.density.{rule}")
    d = blk["density"]["rules"][rule]
    assert d["met"] == gates.density_ok(d["kind"], d["measured_pct"], d["required_pct"])
    assert gates.density_ok(d["kind"], d["measured_pct"], d["required_pct"]), \
        f"{rule}: {d['measured_pct']} % against {d['kind']} {d['required_pct']} %"


@pytest.mark.parametrize("kind,sign", [("min", -1), ("max", +1)])
def test_density_gate_just_past_its_limit(kind, sign):
    """0.01 % below a minimum or above a maximum fails; at the limit and inside pass."""
    assert not gates.density_ok(kind, 35.0 + sign * 0.01, 35.0)
    assert gates.density_ok(kind, 35.0, 35.0) and gates.density_ok(kind, 35.0 - sign * 0.01, 35.0)


def test_chain_ratio_gate_just_past_its_limits():
    assert not gates.in_range(RATIO_MIN - 0.001, RATIO_MIN, RATIO_MAX)
    assert not gates.in_range(RATIO_MAX + 0.001, RATIO_MIN, RATIO_MAX)
    assert gates.in_range(RATIO_MIN + 0.001, RATIO_MIN, RATIO_MAX)
    assert gates.in_range(RATIO_MAX - 0.001, RATIO_MIN, RATIO_MAX)


def test_route_violation_gate():
    assert not gates.no_violations(1) and gates.no_violations(0)
