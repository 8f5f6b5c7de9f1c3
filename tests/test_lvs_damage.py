"""LVS alone catches a port order and a device size (specification, section 8.7). For every
cell with devices, the project's LVS step (flow/cellflow.py lvs_step, called directly, with
no check of the CDL in front of it) on the cell's signed-off GDS against damaged copies of its
CDL view (tests/faults/cdl_damage.py):
- the first two ports of the spec swapped in the .SUBCKT line: the cell alone still matches
  (the deck pairs a lone cell's pins by name), the cell placed by position must not;
- the spec's first device's w, and separately its l, one step of the kit's grid larger, and
  one smaller: the
  deck sets no tolerance on MOS w and l (read below from the deck itself), so one step is just
  past it.
The passing twin is the cell's own sign-off: the same step on the same GDS against the true
CDL view (build/CELL/signoff.json). Each test id carries the cell's name."""
import json
import re
import subprocess
import sys

import pytest
from conftest import BUILD, CELLS, ROOT, build_json, kit_path, spec, tcl

sys.path.insert(0, str(ROOT / "flow"))

DEVICE_CELLS = [c for c in CELLS if spec(c).get("devices")]
DAMAGE = ROOT / "tests" / "faults" / "cdl_damage.py"


def grid_um() -> float:
    """One step of the kit's grid, from the kit's rule table (flow/rules.tcl)."""
    return float(tcl("source flow/rules.tcl; puts [rules::um grid]"))


def test_the_deck_sets_no_tolerance_on_mos():
    """Where the tolerance is read from: the kit's LVS deck builds its MOS classes as plain
    DeviceClassMOS4Transistor (rule_decks/custom_reader.lvs, create_mos) and sets parameter
    tolerances only in its inductor and diode classes (rule_decks/custom_devices.lvs), with no
    tolerance() call anywhere: KLayout's default compare applies to MOS w and l, a relative
    1e-6, so one grid step (5 nm) is past it."""
    lvs = kit_path("libs.tech", "klayout", "tech", "lvs")
    texts = {p.name: p.read_text() for p in [lvs / "sg13g2.lvs", *sorted((lvs / "rule_decks").glob("*.lvs"))]}
    assert "custom_reader.lvs" in texts and "custom_devices.lvs" in texts, sorted(texts)
    assert not [n for n, t in texts.items() if re.search(r"^\s*tolerance\s*\(", t, re.M)]
    owners = set()
    for name, t in texts.items():
        for m in re.finditer(r"equal_parameters\s*=", t):
            cls = re.findall(r"^class\s+(\w+)", t[:m.start()], re.M)
            owners.add(cls[-1] if cls else f"{name}: outside any class")
    assert owners == {"DeviceCustomInd", "EnDiode"}, owners
    mos = re.search(r"def create_mos\b(.*?)\n  end", texts["custom_reader.lvs"], re.S)
    assert mos and "DeviceClassMOS4Transistor.new" in mos.group(1) and "equal_parameters" not in mos.group(1)
    assert grid_um() == pytest.approx(0.005)


def damaged(tmp_path, cell, *args) -> tuple:
    out = tmp_path / f"{cell}.cdl"
    proc = subprocess.run([sys.executable, str(DAMAGE), "--cdl", str(ROOT / "cells" / cell / f"{cell}.cdl"),
                           "--cell", cell, "--out", str(out), *map(str, args)], capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr
    return out, json.loads(proc.stdout)


def lvs_step(cell, cdl, run_dir) -> dict:
    import cellflow
    gds = BUILD / cell / f"{cell}.gds"
    if not gds.is_file():
        pytest.fail(f"{gds} is missing: run `make` first")
    return cellflow.lvs_step(cell, gds, cdl, run_dir)


@pytest.mark.parametrize("cell", DEVICE_CELLS)
def test_true_cdl_matches_alone_and_placed(cell):
    """The passing twin: the sign-off's LVS step on the true CDL view."""
    r = build_json(cell, "signoff.json")["lvs"]
    assert r["match"] is True and r["alone"] == {"match": True} and r["placed"] == {"match": True}, r


@pytest.mark.parametrize("cell", DEVICE_CELLS)
def test_two_ports_swapped_fail_placed(tmp_path, cell):
    pins = [p["name"] for p in spec(cell)["pins"]]
    cdl, info = damaged(tmp_path, cell, "--swap", pins[0], pins[1])
    assert info["ports"][:2] == [pins[1], pins[0]]
    r = lvs_step(cell, cdl, tmp_path / "lvs")
    assert r["alone"]["match"] is True, "the body is unchanged: the cell alone matches"
    assert r["placed"]["match"] is False and r["match"] is False, r


@pytest.mark.parametrize("side", [1, -1], ids=["larger", "smaller"])
@pytest.mark.parametrize("param", ["w", "l"])
@pytest.mark.parametrize("cell", DEVICE_CELLS)
def test_one_device_one_step_off_fails(tmp_path, cell, param, side):
    """One grid step past the deck's tolerance on either side: larger and smaller both fail."""
    dev = next(iter(spec(cell)["devices"]))
    step = side * grid_um()
    cdl, info = damaged(tmp_path, cell, "--param", param, "--device", dev, "--step", step)
    assert info["to_um"] == pytest.approx(info["from_um"] + step)
    r = lvs_step(cell, cdl, tmp_path / "lvs")
    assert r["match"] is False and r["alone"]["match"] is False, r


@pytest.mark.parametrize("args, said", [
    (["--swap", "A", "NOPE"], "has no port NOPE"),
    (["--swap", "A", "A"], "two different ports"),
    (["--param", "w", "--device", "MX9", "--step", "0.005"], "no device line MX9"),
    ([], "give --swap"),
])
def test_damage_script_refuses_what_it_cannot_damage(tmp_path, args, said):
    """A damage that finds nothing to change fails loudly (it never writes an undamaged copy)."""
    proc = subprocess.run([sys.executable, str(DAMAGE), "--cdl", str(ROOT / "cells/thr_inv_x1/thr_inv_x1.cdl"),
                           "--cell", "thr_inv_x1", "--out", str(tmp_path / "x.cdl"), *args],
                          capture_output=True, text=True)
    assert proc.returncode != 0 and said in proc.stderr and not (tmp_path / "x.cdl").exists(), proc.stderr
