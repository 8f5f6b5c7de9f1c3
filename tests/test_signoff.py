"""Every sign-off step of every cell, from build/CELL/signoff.json written by `make`."""
import re
import subprocess
import sys

import pytest
from conftest import BUILD, CELLS, ROOT, build_json, spec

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


def test_lvs_matches_hand_cdl(so):
    cell, r = so
    assert r["lvs"]["match"] is True, f"{cell}: LVS against the hand CDL does not match"


def test_planted_fault_fails_lvs(so):
    cell, r = so
    assert r["lvs_fault"]["match"] is False, f"{cell}: LVS did not catch the planted {r['lvs_fault']['fault']}"


def test_signed_off_sizes_are_the_loops_choice(so):
    cell, r = so
    chosen = build_json(cell, "loop", "loop.json")["chosen"]
    assert {k: pytest.approx(v) for k, v in chosen.items()} == r["sizes"]


def test_extracted_netlist_simulates(so):
    """Magic's extraction carries every device of the CDL and parasitic caps, and the
    bench measured every figure at every corner of the spec."""
    cell, r = so
    s = spec(cell)
    netlist = (BUILD / cell / "extract" / f"{cell}.spice").read_text()
    devices = re.findall(r"^X\S*\s.*\bsg13_lv_(nmos|pmos)\b", netlist, re.M)
    assert sorted(devices) == sorted(d["kind"] for d in s["devices"].values())
    assert re.search(r"^C\S*\s", netlist, re.M), "no parasitic capacitance extracted"
    for corner in s["bench"]["corners"]:
        for load, fig in r["bench"][corner]["loads"].items():
            for key in ("tplh_ps", "tphl_ps", "energy_fj", "ipeak_ua", "cin_ff"):
                assert fig[key] > 0, f"{cell} {corner} {load}: {key} = {fig[key]}"


def test_drc_check_catches_a_violation(tmp_path):
    """The DRC step fails on a miss: a Metal1 sliver under M1.a planted in the signed-off cell."""
    import signoff
    cell = CELLS[0]
    planted = tmp_path / f"{cell}.gds"
    script = (f"import klayout.db as db\nl=db.Layout(); l.read({str(BUILD / cell / (cell + '.gds'))!r})\n"
              f"c=l.cell({cell!r}); c.shapes(l.layer(8,0)).insert(db.DBox(0.1, 1.0, 0.18, 1.08))\n"
              f"l.write({str(planted)!r})\n")
    subprocess.run([signoff._kit_py()[0], "-c", script], check=True)
    r = signoff.drc(planted, cell, tmp_path / "drc")
    assert not r["clean"] and "M1.a" in r["violations"], r
