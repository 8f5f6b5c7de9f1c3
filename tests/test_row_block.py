"""The first stage's routed block (specification, section 8.1; block/thr_row.spec.tcl,
flow/block/row_block.tcl): the central cells alone, placed with taps and fillers, routed and
signed off; a copy of its CDL with one inverter's A and Y swapped (tests/faults/cdl_swap_pins.py)
fails its LVS; its gates each fed a planted miss; its spec's errors name the file, line and
field."""
import json
import re
import subprocess
import sys

import pytest
from conftest import BUILD, ROOT, build_json
from planted import fault_file, header, swapped_block_lvs

sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "flow"))
import signoff  # noqa: E402

SPEC = ROOT / "block/thr_row.spec.tcl"
TOP = "thr_row"
# The instance whose A and Y the damaged copy of the CDL swaps: the chain's first inverter.
SWAP_INSTANCE = "u1"


def spec_field(field):
    m = re.search(rf"^dict set spec {field}\s+(.*)$", SPEC.read_text(), re.M)
    return m.group(1).strip("{}").split()


@pytest.fixture(scope="module")
def row():
    return build_json("row_block", "row_block.json")


def test_signed_off(row):
    assert row["drc_clean"] and row["lvs_match"] and row["misses"] == []
    assert row["drvs"] == 0


def test_swapped_pins_fail_lvs(tmp_path, row):
    """The block's GDS against a copy of its CDL with u1's A and Y swapped: the flow's own LVS
    step (deep, top ports checked) does not match; against the true CDL it matched (the
    flow's verdict, row_block.json)."""
    assert row["lvs_match"] is True
    assert "LVS" in header(fault_file("cdl_swap_pins"))["caught_by"]
    swapped, r = swapped_block_lvs(BUILD / "row_block" / "signoff", TOP, SWAP_INSTANCE, tmp_path, "row_block")
    assert swapped["instance"] == SWAP_INSTANCE and swapped["master"] == "thr_inv_x1"
    assert r["match"] is False


def test_made_of_the_central_cells(row):
    """Ten inverters, taps where the rows need them, fillers in the gaps, nothing else; the
    library views it was built from hold the central cells only."""
    masters = row["masters"]
    assert masters.pop("thr_inv_x1") == 10
    assert row["taps_inserted"] >= 1 and masters.pop("thr_tap") == row["taps_inserted"]
    assert masters and set(masters) <= set(spec_field("fillers")), masters
    lef = (BUILD / "row_block/lib/thrumline.lef").read_text()
    assert sorted(re.findall(r"^MACRO (\S+)", lef, re.M)) == sorted(spec_field("cells"))


def misses(signoff: dict) -> list:
    script = (f"source {ROOT / 'flow/block/row_block.tcl'}\n"
              f"package require json\n"
              f"puts [join [rowblk::misses [json::json2dict {{{json.dumps(signoff)}}}]] \\n]\n")
    p = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 0, p.stderr
    return [m for m in p.stdout.splitlines() if m]


CLEAN = {"drc": {"clean": True, "violations": {}, "first_marker_um": {}}, "lvs": {"match": True},
         "pnr": {"drvs": 0, "taps_inserted": 2, "fillers": {"thr_fill_1": 3}}}


def test_clean_signoff_passes():
    assert misses(CLEAN) == []


@pytest.mark.parametrize("plant, expect", [
    ({"drc": {"clean": False, "violations": {"M1.b": 1}, "first_marker_um": {"M1.b": [1.2, 3.4, 1.5, 3.6]}}},
     "DRC M1.b x1 at (1.2, 3.4)..(1.5, 3.6) um"),
    ({"lvs": {"match": False}}, "LVS does not match"),
    ({"pnr": {"drvs": 1, "taps_inserted": 2, "fillers": {"thr_fill_1": 3}}}, "1 routing violations"),
    ({"pnr": {"drvs": 0, "taps_inserted": 0, "fillers": {"thr_fill_1": 3}}}, "no tap placed"),
    ({"pnr": {"drvs": 0, "taps_inserted": 2, "fillers": {}}}, "no filler placed"),
])
def test_each_miss_is_named(plant, expect):
    got = misses({**CLEAN, **plant})
    assert len(got) == 1 and got[0].startswith(expect), got


@pytest.mark.parametrize("edit, field", [
    (lambda t: t.replace("core_rows 2", "core_rows 0"), "floorplan"),
    (lambda t: t.replace("dict set spec tap        thr_tap", "dict set spec tap        thr_tapx"), "tap"),
    (lambda t: t.replace("pin_sides  {in left out right}", "pin_sides  {in left out}"), "pin_sides"),
    (lambda t: t.replace("{thr_inv_x1 thr_tap", "{thr_nokit_cell thr_inv_x1 thr_tap"), "cells"),
])
def test_broken_spec_names_file_line_field(tmp_path, edit, field):
    bad = tmp_path / "thr_row.spec.tcl"
    text = SPEC.read_text()
    bad.write_text(edit(text))
    assert bad.read_text() != text
    line = next(i for i, l in enumerate(bad.read_text().splitlines(), 1) if re.match(rf"dict set spec {field}\b", l))
    p = subprocess.run(["tclsh", "flow/block/row_block.tcl", str(bad), str(tmp_path / "out")], cwd=ROOT,
                       capture_output=True, text=True)
    assert p.returncode == 2 and f"{bad}:{line}: field {field}" in p.stderr, p.stderr
