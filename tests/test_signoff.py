"""Every sign-off step of every cell, from build/CELL/signoff.json written by `make`."""
import re
import subprocess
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
    cell, r = so
    assert r["drc_abut"]["clean"], f"{cell} abutment grid: DRC violations {r['drc_abut']['violations']}"


def test_lvs_matches_committed_cdl_view(so):
    """The kit's LVS of the built GDS against the committed CDL view (not a copy rewritten
    at run time) matches."""
    cell, r = so
    assert r["lvs"]["cdl"] == f"cells/{cell}/{cell}.cdl"
    assert r["lvs"]["match"] is True, f"{cell}: LVS against cells/{cell}/{cell}.cdl does not match"


def test_planted_fault_fails_lvs(so):
    cell, r = so
    assert r["lvs_fault"]["match"] is False, f"{cell}: LVS did not catch the planted {r['lvs_fault']['fault']}"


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


def test_every_cell_abuts_every_other():
    """One grid: each cell beside each other cell (itself too) as N|N, N|FN, FN|FN, FN|N,
    with flipped rows (S/FS) sharing VSS below and VDD above; DRC clean."""
    r = build_json("abut_all", "drc.json")
    assert sorted(r["cells"]) == sorted(CELLS)
    assert r["drc"]["clean"], f"abutment grid of every cell: DRC violations {r['drc']['violations']}"
    import signoff
    script = ("import klayout.db as db, collections\nl = db.Layout(); l.read(%r)\n"
              "t = l.cell('thr_abut_all'); n = collections.Counter()\n"
              "for i in t.each_inst(): n[(l.cell(i.cell_index).name, i.trans.rot, i.trans.is_mirror())] += 1\n"
              "print(len(list(t.each_inst())), len(n))\n") % str(BUILD / "abut_all/thr_abut_all.gds")
    out = subprocess.run([signoff._kit_py()[0], "-c", script], capture_output=True, text=True, check=True).stdout
    insts, kinds = map(int, out.split())
    # 3 rows x (n^2 ordered pairs x 4 orientation pairs x 2 cells); N, FN, S, FS of every cell
    assert insts == 3 * len(CELLS) ** 2 * 8 and kinds == 4 * len(CELLS)


PFDS = [c for c in SIZED if spec(c)["bench"].get("kind") == "pfd"]


@pytest.mark.parametrize("cell", PFDS)
def test_planted_ref_fb_swap_flips_the_transfer_curve(cell):
    """The planted REF/FB swap, extracted from its layout and benched: UP-DN takes the wrong
    sign (and LVS fails it, test_planted_fault_fails_lvs)."""
    r = build_json(cell, "signoff.json")
    f = r["bench_fault"]
    assert f["fault"] == r["lvs_fault"]["fault"] == "swap_ref_fb"
    assert f["sign_ok"] is False and f["gain"] < 0, f
    # the true layout's curve has the right sign at the same corner
    assert r["bench"][f["corner"]]["sign_ok"] is True and r["bench"][f["corner"]]["gain"] > 0
