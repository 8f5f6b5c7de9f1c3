"""The DCO stage's analog supply (specification, section 3.8): VDDA enters on its own Metal3
track, never on the shared Metal1 rails. Read from the signed-off GDS (the nets its metal
shapes form through the vias: tests/cases/dco_supply_gds.py, under the kit's KLayout Python)
and from the LEF; each check also fails on a damaged copy."""
import json
import os
import re
import subprocess

import pytest
from conftest import BUILD, FRESH, ROOT, tcl

CELL = "thr_dco_stage"
LOAD = "source flow/rules.tcl; source template/thr_template.tcl;"
SCRIPT = ROOT / "tests" / "cases" / "dco_supply_gds.py"


def template() -> dict:
    h, hw = float(tcl(LOAD + "puts [tpl::height]")), float(tcl(LOAD + "puts $tpl::rail_w")) / 2.0
    return {"rails": {"VSS": [-hw, hw], "VDD": [h - hw, h + hw]},
            "m3_y": float(tcl(LOAD + "puts $tpl::m3_supply_y")), "m3_w": float(tcl(LOAD + "puts $tpl::m3_supply_w"))}


def supply_verdict(gds, extra=()) -> list:
    py = os.environ.get("PYTHON_EXE") or "python3"
    out = subprocess.run([py, str(SCRIPT), str(gds), CELL, json.dumps(template()), json.dumps(list(extra))],
                         capture_output=True, text=True)
    assert out.returncode == 0, out.stderr
    return json.loads(out.stdout)


def lef_verdict(text: str) -> list:
    """What breaks the rule in a LEF: VDDA's port not on Metal3 alone, not a power pin, or a
    rail's port on Metal3."""
    pins = dict(re.findall(r"^  PIN (\S+)\n(.*?)^  END \1", text, re.M | re.S))
    if "VDDA" not in pins:
        return ["no PIN VDDA"]
    bad = []
    if "USE POWER" not in pins["VDDA"]:
        bad.append("VDDA is not USE POWER")
    layers = set(re.findall(r"LAYER (\S+) ;", pins["VDDA"]))
    if layers != {"Metal3"}:
        bad.append(f"VDDA's port lies on {sorted(layers)}, not Metal3 alone")
    for rail in ("VDD", "VSS"):
        if "Metal3" in re.findall(r"LAYER (\S+) ;", pins.get(rail, "")):
            bad.append(f"{rail} has a Metal3 port")
    return bad


@pytest.fixture(scope="module")
def gds():
    path = BUILD / CELL / f"{CELL}.gds"
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing: run `make` first")
    return path


def lef_text() -> str:
    return (FRESH / "cells" / CELL / f"{CELL}.lef").read_text()


def test_vdda_on_its_own_metal3_track_in_the_gds(gds):
    assert supply_verdict(gds) == []


def test_vdda_pin_on_metal3_in_the_lef():
    assert lef_verdict(lef_text()) == []


def test_a_metal1_bar_from_vdda_to_the_vdd_rail_fails(gds):
    """A Metal1 bar from VDDA's stack (its Via2, on the Metal3 track) up to the VDD rail: the
    supply then reaches the rail, as one net with VDD."""
    t = template()
    via = json.loads(subprocess.run(
        [os.environ.get("PYTHON_EXE") or "python3", "-c",
         "import sys, json, klayout.db as db; l = db.Layout(); l.read(sys.argv[1]); "
         "b = db.Region(l.cell(sys.argv[2]).begin_shapes_rec(l.layer(29, 0))).bbox().to_dtype(l.dbu); "
         "print(json.dumps([b.left, b.right]))", str(gds), CELL], capture_output=True, text=True, check=True).stdout)
    bar = ["Metal1", via[0], t["m3_y"] - t["m3_w"] / 2, via[0] + 0.2, t["rails"]["VDD"][1]]
    bad = supply_verdict(gds, [bar])
    assert any("labels VDD,VDDA" in b or "VDDA,VDD" in b or "Metal1 on the VDD rail" in b for b in bad), bad


def test_a_metal3_strip_off_the_track_fails(gds):
    """The strip's top edge moved up by one grid step over part of the cell."""
    t = template()
    top = t["m3_y"] + t["m3_w"] / 2
    assert any("not the strip on the template's track" in b
               for b in supply_verdict(gds, [["Metal3", 0, top - 0.01, 1.0, top + 0.005]]))


def test_a_lef_with_vdda_on_metal1_fails():
    text = lef_text()
    bad = re.sub(r"(PIN VDDA\n.*?LAYER )Metal3", r"\1Metal1", text, flags=re.S)
    assert bad != text
    assert any("not Metal3 alone" in b for b in lef_verdict(bad))


def test_a_lef_with_vdd_on_metal3_fails():
    text = lef_text()
    bad = re.sub(r"(PIN VDD\n.*?LAYER )Metal1", r"\1Metal3", text, flags=re.S)
    assert bad != text
    assert any("VDD has a Metal3 port" in b for b in lef_verdict(bad))
