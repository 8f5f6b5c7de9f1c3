"""No cell equals a kit cell (specification, section 7; flow/lookalike/xor_kit.py): every
built cell differs from every cell of the kit's library on Activ, GatPoly or Metal1 in each
of its mirror images; copies of kit cells planted at test time (flat or nested, mirrored,
moved off the origin, a shape split in two, a layer empty on both sides, and every kit cell
as drawn) are caught; the same copies with one shape of one layer moved by one
manufacturing grid are not, and that layer's XOR alone is non-empty; bad input and a
missing kit stop with exit 2. KLayout runs as subprocesses under $PYTHON_EXE."""
import json
import os
import struct
import subprocess
import xml.etree.ElementTree as ET
from pathlib import Path

import pytest
from conftest import BUILD, CELLS, ROOT, kit_path, klayout_python

XOR_KIT = ROOT / "flow/lookalike/xor_kit.py"
CASES = ROOT / "tests/cases/lookalike"
PLANTS = json.loads((CASES / "plants.json").read_text())["plants"]
CAUGHT = [p["name"] for p in PLANTS if p["expect"] == "lookalike"]
ONE_GRID_OFF = [p["name"] for p in PLANTS if p["expect"] == "distinct"]
LAYERS = ("Activ", "GatPoly", "Metal1")
ORIENTATIONS = ["R0", "MX", "MY", "R180"]
EVERY = "thr_kit_"


def kit_gds():
    return kit_path() / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"


def gds_cell_names(path):
    """The structure names of a GDS file, read from its records (STRNAME, record type 6)."""
    data = Path(path).read_bytes()
    names, i = [], 0
    while i + 4 <= len(data):
        size, rtype = struct.unpack(">HB", data[i:i + 3])
        if size < 4:
            break
        if rtype == 0x06:
            names.append(data[i + 4:i + size].rstrip(b"\0").decode())
        if rtype == 0x04:  # ENDLIB
            break
        i += size
    return names


def lyp_source(name):
    for p in ET.parse(kit_path() / "libs.tech/klayout/tech/sg13g2.lyp").getroot().iter("properties"):
        if p.findtext("name") == name:
            return [int(v) for v in p.findtext("source").split("@")[0].split("/")]
    pytest.fail(f"sg13g2.lyp names no {name}")


def check(gds_files, out, env=None, extra=()):
    args = [klayout_python(), str(XOR_KIT), *extra, "--out", str(out)]
    for g in gds_files:
        args += ["--gds", str(g)]
    return subprocess.run(args, cwd=ROOT, capture_output=True, text=True, env=env, timeout=600)


def result(proc, out):
    assert Path(out).is_file(), proc.stderr
    return json.loads(Path(out).read_text())


@pytest.fixture(scope="module")
def ours(tmp_path_factory):
    files = [BUILD / c / f"{c}.gds" for c in CELLS]
    missing = [str(f.relative_to(ROOT)) for f in files if not f.is_file()]
    if missing:
        pytest.fail(f"{', '.join(missing)} missing: run `make` first")
    out = tmp_path_factory.mktemp("lookalike_ours") / "lookalike.json"
    proc = check(files, out)
    return proc, result(proc, out)


@pytest.fixture(scope="module")
def plants(tmp_path_factory):
    d = tmp_path_factory.mktemp("lookalike_plants")
    proc = subprocess.run([klayout_python(), str(CASES / "plant.py"), "--case", str(CASES / "plants.json"),
                           "--kit-gds", str(kit_gds()), "--out", str(d), "--every-kit-cell", EVERY],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert proc.returncode == 0, proc.stderr
    return {p["name"]: p for p in json.loads(proc.stdout)}


@pytest.fixture(scope="module")
def caught(plants, tmp_path_factory):
    out = tmp_path_factory.mktemp("lookalike_caught") / "lookalike.json"
    proc = check([p["gds"] for p in plants.values() if p["expect"] == "lookalike"], out)
    return proc, result(proc, out)


@pytest.fixture(scope="module")
def one_grid_off(plants, tmp_path_factory):
    out = tmp_path_factory.mktemp("lookalike_off") / "lookalike.json"
    proc = check([p["gds"] for p in plants.values() if p["expect"] == "distinct"], out)
    return proc, result(proc, out)


# --- our cells ------------------------------------------------------------------------------

def test_every_cell_differs_from_every_kit_cell(ours):
    proc, r = ours
    kit_cells = gds_cell_names(kit_gds())
    assert len(kit_cells) > 0
    assert [line for line in proc.stderr.splitlines() if line.startswith("lookalike:")] == []
    assert proc.returncode == 0, proc.stderr
    assert r["clean"] is True and r["lookalikes"] == []
    assert sorted(r["cells"]) == CELLS
    assert sorted(r["kit_cells"]) == sorted(kit_cells)
    for name, c in r["cells"].items():
        assert c["kit_cells_compared"] == len(kit_cells), name
        assert c["orientations_compared"] == len(ORIENTATIONS), name
        assert c["lookalikes"] == [], name
        assert c["nearest"]["kit_cell"] in kit_cells and c["nearest"]["xor_area_um2"] > 0, (name, c["nearest"])


def test_compared_layers_are_the_kits_drawing_layers(ours):
    _, r = ours
    assert r["layers"] == {ln: lyp_source(f"{ln}.drawing") for ln in LAYERS}
    assert r["boundary"] == lyp_source("prBoundary.boundary")
    assert r["orientations"] == ORIENTATIONS


# --- planted copies of kit cells ------------------------------------------------------------

@pytest.mark.parametrize("name", CAUGHT)
def test_planted_copy_is_caught(name, plants, caught):
    proc, r = caught
    p = plants[name]
    assert proc.returncode == 1, proc.stderr
    c = r["cells"][name]
    assert {"kit_cell": p["kit_cell"], "orientation": p["orientation"]} in c["lookalikes"], c["lookalikes"]
    assert c["nearest"]["xor_area_um2"] == 0
    said = f"lookalike: {name} equals kit cell {p['kit_cell']} in orientation {p['orientation']} "
    assert any(line.startswith(said) for line in proc.stderr.splitlines()), proc.stderr


def test_every_kit_cell_copied_is_caught(plants, caught):
    proc, r = caught
    copies = {n: p for n, p in plants.items() if n.startswith(EVERY)}
    assert sorted(p["kit_cell"] for p in copies.values()) == sorted(gds_cell_names(kit_gds()))
    missed = [n for n, p in copies.items()
              if {"kit_cell": p["kit_cell"], "orientation": "R0"} not in r["cells"][n]["lookalikes"]]
    assert missed == []
    assert proc.returncode == 1
    assert len(r["lookalikes"]) == sum(len(c["lookalikes"]) for c in r["cells"].values())
    assert r["clean"] is False


@pytest.mark.parametrize("name", ONE_GRID_OFF)
def test_one_shape_one_grid_off_is_not_a_lookalike(name, plants, one_grid_off):
    proc, r = one_grid_off
    p = plants[name]
    moved = p["moved"]
    assert abs(moved["dx_um"] - 0.005) < 1e-9
    assert proc.returncode == 0, proc.stderr
    c = r["cells"][name]
    assert c["lookalikes"] == []
    near = c["nearest"]
    assert (near["kit_cell"], near["orientation"]) == (p["kit_cell"], p["orientation"])
    assert near["xor_area_um2_by_layer"] == {ln: (moved["xor_area_um2"] if ln == moved["layer"] else 0)
                                             for ln in LAYERS}
    if moved["extent_kept"]:
        # the extents agree on every layer, so the XOR itself told the copy apart
        assert c["pairs_same_extent"] >= 1


def test_each_layer_told_apart_by_its_xor(plants):
    """For every layer, one moved copy keeps the layer's extent: the XOR, not the extent
    filter, has to see it."""
    kept = {p["moved"]["layer"] for p in plants.values() if p.get("moved") and p["moved"]["extent_kept"]}
    assert kept == set(LAYERS)


# --- bad input ------------------------------------------------------------------------------

def test_missing_gds_names_the_file(tmp_path):
    absent = tmp_path / "thr_absent.gds"
    proc = check([absent], tmp_path / "out.json")
    assert proc.returncode == 2
    assert str(absent) in proc.stderr
    assert not (tmp_path / "out.json").exists()


def test_file_without_its_named_cell(plants, tmp_path):
    renamed = tmp_path / "thr_renamed.gds"
    renamed.write_bytes(Path(plants["thr_copy"]["gds"]).read_bytes())
    proc = check([renamed], tmp_path / "out.json")
    assert proc.returncode == 2
    assert str(renamed) in proc.stderr and "thr_renamed" in proc.stderr


@pytest.mark.parametrize("pdk_root", ["nokit", None])
def test_missing_kit_is_nokit(pdk_root, plants, tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    if pdk_root:
        env["PDK_ROOT"] = str(tmp_path / pdk_root)
    proc = check([plants["thr_copy"]["gds"]], tmp_path / "out.json", env=env)
    assert proc.returncode == 2
    assert proc.stderr.startswith("nokit:"), proc.stderr
