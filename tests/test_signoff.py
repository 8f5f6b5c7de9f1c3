"""Every sign-off step of every cell, from build/CELL/signoff.json written by `make`."""
import re
import sys

import pytest
from conftest import BUILD, CELLS, DECAP, ROOT, SIZED, build_json, spec

sys.path.insert(0, str(ROOT / "flow"))


@pytest.fixture(scope="module", params=CELLS)
def so(request):
    return request.param, build_json(request.param, "signoff.json")


def test_drc_cell_alone(so):
    cell, r = so
    assert r["drc"]["clean"], f"{cell}: KLayout DRC violations {r['drc']['violations']}"


def test_drc_abutted(so):
    """The cell beside each edge class it may meet, in every placement of flow/abut/edges.tcl."""
    cell, r = so
    assert r["drc_abut"]["clean"], f"{cell} beside the edge classes: DRC violations {r['drc_abut']['violations']}"
    assert r["drc_abut"]["configurations"] > 0 and r["drc_abut"]["failing"] == 0


def test_edges_match_the_templates_classes(so):
    """Each of the cell's four edges equals an edge class of the template (flow/abut/bands.py)."""
    cell, r = so
    assert r["edges"]["clean"] is True, f"{cell}: {r['edges']}"
    assert all(r["edges"]["edges"][e]["class"] for e in ("left", "right", "bottom", "top"))


def test_lvs_matches_committed_cdl_view(so):
    """The kit's LVS of the built GDS against the committed CDL view (not a copy rewritten
    at run time) matches: a cell with devices alone and as an instance bound by position; a
    cell without devices in a row beside its spec's lvs_context cell."""
    cell, r = so
    assert r["lvs"]["cdl"] == f"cells/{cell}/{cell}.cdl"
    assert r["lvs"]["match"] is True, f"{cell}: LVS against cells/{cell}/{cell}.cdl does not match"
    runs = ("alone", "placed") if spec(cell).get("devices") else ("in_row",)
    assert {k: r["lvs"][k] for k in runs} == {k: {"match": True} for k in runs}, r["lvs"]


def test_signed_off_sizes_are_the_specs_chosen(so):
    cell, r = so
    assert {k: pytest.approx(v) for k, v in spec(cell).get("chosen", {}).items()} == r["sizes"]


def test_extracted_netlist_simulates(so):
    """Magic's extraction carries every device of the CDL and parasitic caps, and the
    bench measured every figure at every corner of the spec."""
    cell, r = so
    s = spec(cell)
    netlist = (BUILD / cell / "extract" / f"{cell}.spice").read_text()
    devices = re.findall(r"^X\S*\s.*\bsg13_lv_(nmos|pmos)\b", netlist, re.M)
    # Magic extracts each finger as a device of its own
    assert sorted(devices) == sorted(d["kind"] for d in s.get("devices", {}).values() for _ in range(d["nf"]))
    if cell in DECAP:
        # a decap's bench (flow/decap.tcl): its capacitance and leakage between the rails
        assert re.search(r"^C\S*\s", netlist, re.M), "no parasitic capacitance extracted"
        for corner in s["bench"]["corners"]:
            b = r["bench"][corner]
            assert b["cap_ff"] > 0 and b["leak_pw"] > 0, f"{cell} {corner}: {b}"
        return
    if cell not in SIZED:
        assert "bench" not in r
        return
    assert re.search(r"^C\S*\s", netlist, re.M), "no parasitic capacitance extracted"
    for corner in s["bench"]["corners"]:
        b = r["bench"][corner]
        if "tie" in b:
            assert b["tie"]["r_out_kohm"] > 0 and b["tie"]["leak_pw"] > 0, f"{cell} {corner}: {b['tie']}"
            continue
        if s["bench"].get("kind") == "dco":
            # a DCO stage's ring: it oscillates at every code, draws current from VDDA
            assert len(b["codes"]) == 1 << len([p for p in s["pins"] if re.fullmatch(r"T\d+", p["name"])])
            for code, c in b["codes"].items():
                for key in ("f_ghz", "i_vdda_ua", "e_cycle_fj", "ipeak_ua"):
                    assert c[key] > 0, f"{cell} {corner} code {code}: {key} = {c[key]}"
            continue
        if s["bench"].get("kind") == "pfd":
            assert not b["stuck"] and b["sign_ok"] and b["monotonic"], f"{cell} {corner}: {b}"
            for key in ("min_pulse_ps", "ref_up_ps", "fb_dn_ps", "energy_fj", "ipeak_ua"):
                assert b[key] > 0, f"{cell} {corner}: {key} = {b[key]}"
            continue
        assert b["arcs"], f"{cell} {corner}: no arc benched"
        for arc, a in b["arcs"].items():
            for load in ("target", "fo4"):
                for key in ("tplh_ps", "tphl_ps", "energy_fj", "ipeak_ua", "cin_ff"):
                    assert a[load][key] > 0, f"{cell} {corner} {arc} {load}: {key} = {a[load][key]}"


# ---------------------------------------------------------------- a miss stops the sign-off
CLEAN_DRC = {"clean": True, "violations": {}, "first_marker_um": {}}
DIRTY_DRC = {"clean": False, "violations": {"M1.b": 2}, "first_marker_um": {"M1.b": [1.0, 2.0, 1.175, 2.4]}}
CLEAN_BESIDE = {"clean": True, "classes": ["thr_edge_plain_4"], "configurations": 96, "failing": 0,
                "violations": {}, "first_failing": ""}
DIRTY_BESIDE = {"clean": False, "classes": ["thr_edge_plain_4"], "configurations": 96, "failing": 3,
                "violations": {"pSD.b": 3}, "first_failing": "vss_diag_bare dx=+1 thr_inv_x1:N thr_edge_plain_4:FS"}
PLAIN = {e: {"class": "plain"} for e in ("left", "right", "bottom", "top")}
CLEAN_BANDS = {"clean": True, "edges": PLAIN, "wide": None}
DIRTY_BANDS = {"clean": False, "wide": None, "edges": {**PLAIN, "right": {"class": None, "differs": {
    "layer": "pSD.drawing", "box_um": [2.005, -0.18, 2.01, 2.09], "in": "cell"}}}}
WIDE_BANDS = {"clean": False, "edges": PLAIN, "wide": {"edge": "left", "layer": "Metal1.drawing",
                                                       "box_um": [0.125, 0.8, 0.43, 2.0]}}


@pytest.mark.parametrize("miss, said", [
    ({"lvs": False}, "thr_inv_x1: LVS does not match cells/thr_inv_x1/thr_inv_x1.cdl (the cell alone does not match"),
    ({"placed": False}, "thr_inv_x1: LVS does not match cells/thr_inv_x1/thr_inv_x1.cdl (the cell placed by position "
                        "(A Y VDD VSS) does not match"),
    ({"bands": DIRTY_BANDS}, "thr_inv_x1: its right edge matches no edge class of the template (pSD.drawing "
                             "differs at (2.005, -0.180)..(2.010, 2.090) um, in the cell)"),
    ({"bands": WIDE_BANDS}, "thr_inv_x1: a wide Metal1.drawing shape of its own comes too near its left edge"),
    ({"alone": DIRTY_DRC}, "thr_inv_x1 alone: DRC fails M1.b x2 at (1.000, 2.000)..(1.175, 2.400) um"),
    ({"beside": DIRTY_BESIDE}, "thr_inv_x1 beside the edge classes: DRC fails pSD.b x3 in 3 of 96 configurations, "
                               "first 'vss_diag_bare dx=+1 thr_inv_x1:N thr_edge_plain_4:FS'"),
    ({}, None),
])
def test_each_miss_stops_the_signoff(monkeypatch, tmp_path, miss, said):
    """cellflow's sign-off with its tools replaced by verdicts: each miss alone (an LVS
    mismatch of the cell alone or of the cell placed by position, an edge that matches no class, a wide shape near an
    edge, a DRC marker alone, one beside a class) stops it with an error naming the cell, and
    for DRC the rule and the place, before any bench or signoff.json; all verdicts clean, it
    goes on to extraction."""
    import cellflow
    import signoff

    def layout(cell, sizes, gds, **kw):
        gds.parent.mkdir(parents=True, exist_ok=True)
        gds.write_text("")
        return 1.92

    def lvs(gds, cdl, cell, run_dir):
        return {"match": miss.get("lvs", True)}

    def lvs_placed(gds, cdl, cell, pins, run_dir):
        return {"match": miss.get("placed", True)}

    def edges(gds, run_dir, **kw):
        return {"bands": miss.get("bands", CLEAN_BANDS), "alone": miss.get("alone", CLEAN_DRC),
                "beside": miss.get("beside", CLEAN_BESIDE)}

    class Reached(Exception):
        pass

    def extract(*a, **kw):
        raise Reached()

    monkeypatch.setattr(cellflow, "build_layout", layout)
    monkeypatch.setattr(signoff, "lvs", lvs)
    monkeypatch.setattr(signoff, "lvs_placed", lvs_placed)
    monkeypatch.setattr(signoff, "edges", edges)
    monkeypatch.setattr(cellflow.extract, "extract", extract)
    if said is None:
        with pytest.raises(Reached):
            cellflow.run_signoff("thr_inv_x1", tmp_path)
        return
    with pytest.raises(cellflow.SignoffMiss) as e:
        cellflow.run_signoff("thr_inv_x1", tmp_path)
    assert said in str(e.value)
    assert not (tmp_path / "signoff.json").exists()


@pytest.mark.parametrize("miss, said", [
    ({"ties": False}, "thr_tap: LVS does not match cells/thr_tap/thr_tap.cdl (its ties do not match "
                      "cells/thr_tap/thr_tap.ties.cdl"),
    ({"in_row": False}, "thr_tap: LVS does not match cells/thr_tap/thr_tap.cdl (the cell in a row beside "
                        "thr_inv_x1 does not match"),
])
def test_a_tie_cells_lvs_miss_stops_the_signoff(monkeypatch, tmp_path, miss, said):
    """A cell without devices: its tie LVS or its row-context LVS failing alone stops the
    sign-off, naming which, before any DRC or signoff.json."""
    import cellflow
    import signoff

    def layout(cell, sizes, gds, **kw):
        gds.parent.mkdir(parents=True, exist_ok=True)
        gds.write_text("")
        return 0.96

    monkeypatch.setattr(cellflow, "build_layout", layout)
    monkeypatch.setattr(signoff, "lvs_ties", lambda *a, **kw: {"match": miss.get("ties", True), "ties": {}})
    monkeypatch.setattr(cellflow, "lvs_in_context", lambda *a, **kw: {"match": miss.get("in_row", True)})
    monkeypatch.setattr(signoff, "edges", lambda *a, **kw: pytest.fail("DRC ran after an LVS miss"))
    with pytest.raises(cellflow.SignoffMiss) as e:
        cellflow.run_signoff("thr_tap", tmp_path)
    assert said in str(e.value)
    assert not (tmp_path / "signoff.json").exists()


def test_a_missing_ties_view_stops_the_lvs_step(monkeypatch, tmp_path):
    """A cell without devices whose ties view is not there: the LVS step stops, naming the
    file, before any LVS runs (never a match)."""
    import cellflow
    monkeypatch.setattr(cellflow, "cell_dir", lambda cell: tmp_path)
    (tmp_path / "thr_tap.spec.tcl").write_text((ROOT / "cells/thr_tap/thr_tap.spec.tcl").read_text())
    with pytest.raises(SystemExit, match=r"thr_tap\.ties\.cdl: the ties view of a cell without devices does not exist"):
        cellflow.lvs_step("thr_tap", tmp_path / "thr_tap.gds", ROOT / "cells/thr_tap/thr_tap.cdl", tmp_path / "lvs")


@pytest.mark.parametrize("content", [None, b"", b"not a layout"], ids=["missing", "empty", "garbled"])
def test_placed_lvs_of_no_layout_raises(tmp_path, content):
    """The placed LVS of a GDS that is missing, empty or garbled raises: no verdict, never a match."""
    import signoff
    gds = tmp_path / "thr_inv_x1.gds"
    if content is not None:
        gds.write_bytes(content)
    with pytest.raises(RuntimeError):
        signoff.lvs_placed(gds, ROOT / "cells/thr_inv_x1/thr_inv_x1.cdl", "thr_inv_x1", ["A", "Y", "VDD", "VSS"],
                           tmp_path / "lvs")
