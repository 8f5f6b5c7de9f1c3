"""Damaged copies that the sign-off checks must each catch (specification, section 8.7), on
copies of the signed-off thr_nand2_x1 (tests/faults/damage_gds.py writes them), each copy
with one fault, each judged by the flow's own checks (flow/signoff.py: drc(), the kit's
run_drc.py with the full deck and --no_density; lvs(), the kit's run_lvs.py against the
committed CDL view). The undamaged copy goes through the same path and passes, so that the
damage, not the copying, is what fails.

DRC: a spacing cut one manufacturing grid below its rule fails on that rule alone, and the
same shape at exactly the rule passes. Every DRC copy is a tile of one GDS (tiles
TILE_PITCH apart, flattened, so every marker comes back in top-cell coordinates) and each
marker of the one run is mapped to its tile: one run of 15-25 s instead of seven (73 s
measured for seven runs two at a time on 2 cores, with the same verdict per copy).

The shapes (measured over every box of each layer, each moved, and each copied, in each
direction, one grid below the rule and at the rule):
- Metal1 (M1.b): no single moved box gave M1.b alone. Boxes carrying Cont or Via1 at the
  minimum enclosure leave them uncovered (M1.c, M1.c1, Cnt.h); boxes joined to their
  polygon neck it below M1.a (input B's strip 10 nm towards the VDD tie pad: M1.a at its
  lower joint even at M1.b exactly); the rails leave their pin shapes (Pin.e). So a copy of
  output Y's vertical Metal1 stripe lands beside it, in empty Metal1.
- GatPoly (Gat.b): the two gate-contact pads over the NMOS face each other at 0.21, but each
  encloses its Cont by exactly Cnt.d, and every gate sits Cnt.f from its diffusion contacts
  and Gat.c past its diffusion; each move also gave Cnt.d, Gat.a or Gat.c. So a copy of input
  A's NMOS gate-contact pad lands beside it.
- Activ (Act.b): the NMOS diffusion's nearest Activ, the tie ring's left strip at 0.215,
  cannot be reached alone: moving the diffusion uncovers its contacts (Cnt.c: enclosure
  exactly 0.07) and brings pSD.d, moving the strip takes it out of its pSD (pSD.c1). The
  ring's right strip, moved towards the NMOS diffusion, fails on Act.b alone and is clean at
  Act.b: it stays joined to the ring, and outside its pSD it is n+ Activ butting the ring,
  which the deck accepts.

LVS: the output's NMOS drain without its contacts, inputs A and B swapped (the cell is
asymmetric: A drives the NMOS next to Y and the 1.10 um PMOS, B the NMOS on VSS and the
1.04 um PMOS; measured, the kit's LVS does not take A and B as interchangeable), and the
inner node n1 between the two series NMOS cut. The extracted netlist of
each damaged copy shows the fault itself."""
import json
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
from conftest import BUILD, ROOT, klayout_python

sys.path.insert(0, str(ROOT / "flow"))
import rules  # noqa: E402
import signoff  # noqa: E402

CELL = "thr_nand2_x1"
GDS = BUILD / CELL / f"{CELL}.gds"
CDL = ROOT / "cells" / CELL / f"{CELL}.cdl"
DAMAGE = ROOT / "tests/faults/damage_gds.py"
OUT = BUILD / "damaged_copies"
TOP = "thr_damaged_drc"
# Tiles farther apart than any spacing rule reaches between the layers a core cell draws.
TILE_PITCH = 10.0

# rule: (layer, how, a point inside the shape (um, cell coordinates), direction)
SPACING = {
    # output Y's vertical Metal1 stripe, copied to its right into empty Metal1
    "M1.b": ("8/0", "copy", (2.23, 1.30), "right"),
    # input A's gate-contact pad over the NMOS, copied to its right
    "Gat.b": ("5/0", "copy", (1.325, 1.40), "right"),
    # the tie ring's right strip, moved left towards the NMOS diffusion
    "Act.b": ("1/0", "move", (2.78, 1.00), "left"),
}
LVS_FAULTS = {
    "output_nmos_drain_contacts": ["--fault", "strip_contacts", "--label", "Y"],
    "inputs_swapped": ["--fault", "swap_labels", "--label", "A", "--label", "B"],
    "inner_node_cut": ["--fault", "cut_node", "--width", str(rules.um("Act.b"))],
}


def damage(out, args):
    proc = subprocess.run([klayout_python(), str(DAMAGE), "--gds", str(GDS), "--cell", CELL, "--out", str(out)] + args,
                          capture_output=True, text=True, cwd=ROOT)
    assert proc.returncode == 0, proc.stderr
    return json.loads(proc.stdout.strip().splitlines()[-1])


def markers(run_dir):
    """(rule, cell, x0, y0, x1, y1) of every marker of the run's *_full.lyrdb, in um."""
    full = sorted(Path(run_dir).glob("*_full.lyrdb"))
    assert len(full) == 1, f"{run_dir}: {len(full)} *_full.lyrdb"
    out = []
    for item in ET.parse(full[0]).getroot().iter("item"):
        pts = [(float(x), float(y)) for v in item.iter("value")
               for x, y in re.findall(r"(-?[\d.]+(?:e-?\d+)?),(-?[\d.]+(?:e-?\d+)?)", v.text or "")]
        assert pts, f"a marker without coordinates in {full[0]}"
        xs, ys = [p[0] for p in pts], [p[1] for p in pts]
        out.append((item.findtext("category").strip("'"), item.findtext("cell"), min(xs), min(ys), max(xs), max(ys)))
    return out


def devices(cir):
    """Transistors of an extracted netlist: name -> (model, {d, g, s, b: net})."""
    text = re.sub(r"\n\+", " ", Path(cir).read_text())
    out = {}
    for line in text.splitlines():
        w = line.split()
        if w and w[0].startswith("M"):
            out[w[0]] = (w[5], dict(zip("dgsb", (n.replace("\\", "") for n in w[1:5]))))
    return out


def nmos(devs):
    return [t for m, t in devs.values() if "nmos" in m]


@pytest.fixture(scope="module")
def run():
    """Every damaged copy made and judged: one DRC run over the tiles, the LVS runs beside it
    (at most two heavy runs at once)."""
    if not GDS.is_file():
        pytest.fail(f"{GDS.relative_to(ROOT)} is missing: run `make` first")
    grid = rules.um("grid")
    res = {"copies": {}, "tiles": [], "lvs": {}, "seconds": {}}
    tiles = [("undamaged", OUT / "drc" / "undamaged.gds", ["--fault", "none"])]
    for rule, (layer, how, at, toward) in SPACING.items():
        for kind, gap in (("below", rules.um(rule) - grid), ("at", rules.um(rule))):
            name = f"{rule}_{kind}"
            tiles.append((name, OUT / "drc" / f"{name}.gds",
                          ["--fault", how, "--layer", layer, "--at", f"{at[0]},{at[1]}", "--toward", toward,
                           "--gap", f"{gap:.4f}"]))
    for name, gds, args in tiles:
        res["copies"][name] = damage(gds, args)
        res["tiles"].append(name)
    tiled = OUT / "drc" / f"{TOP}.gds"
    proc = subprocess.run([klayout_python(), str(DAMAGE), "--tile", str(tiled), "--top", TOP,
                           "--pitch", str(TILE_PITCH)] + [str(g) for _, g, _ in tiles],
                          capture_output=True, text=True, cwd=ROOT)
    assert proc.returncode == 0, proc.stderr
    res["tiling"] = json.loads(proc.stdout)
    lvs_cases = {"undamaged": ["--fault", "none"], **LVS_FAULTS}
    for name, args in lvs_cases.items():
        res["copies"][f"lvs_{name}"] = damage(OUT / "lvs" / name / f"{CELL}.gds", args)
        for old in (OUT / "lvs" / name / "run").glob("*_extracted.cir"):
            old.unlink()

    def drc_job():
        t = time.time()
        r = signoff.drc(tiled, TOP, OUT / "drc" / "run")
        res["seconds"]["drc"] = round(time.time() - t, 1)
        return r

    def lvs_job(name):
        t = time.time()
        r = signoff.lvs(OUT / "lvs" / name / f"{CELL}.gds", CDL, CELL, OUT / "lvs" / name / "run")
        res["seconds"][f"lvs_{name}"] = round(time.time() - t, 1)
        cir = sorted((OUT / "lvs" / name / "run").glob("*_extracted.cir"))
        assert len(cir) == 1, f"{name}: no extracted netlist"
        return dict(r, devices=devices(cir[0]))

    with ThreadPoolExecutor(2) as pool:
        drc = pool.submit(drc_job)
        # at most two heavy runs at once: the LVS runs take turns beside the DRC run
        lvs = pool.submit(lambda: {n: lvs_job(n) for n in lvs_cases})
        res["drc"] = drc.result()
        res["lvs"] = lvs.result()
    res["by_tile"], res["stray"] = by_tile(markers(OUT / "drc" / "run"), res["tiling"], len(tiles))
    (OUT / "verdicts.json").write_text(json.dumps(res, indent=1) + "\n")
    return res


def by_tile(marks, tiling, n):
    """Markers per tile: a tile is its copy's bounding box grown by half the space to the next
    tile; a marker belongs to the tile that holds all of it, or to none (stray)."""
    boxes = tiling["tile_bbox_um"]
    assert len(boxes) == n
    half = (TILE_PITCH - max(b[2] - b[0] for b in boxes)) / 2
    assert half > 1.0, "tiles too close for their size"
    tiles = [[] for _ in range(n)]
    stray = []
    for m in marks:
        rule, cell, x0, y0, x1, y1 = m
        home = [i for i, b in enumerate(boxes) if cell == tiling["top"] and
                x0 >= b[0] - half and x1 <= b[2] + half and y0 >= b[1] - half and y1 <= b[3] + half]
        (tiles[home[0]] if len(home) == 1 else stray).append(m)
    return tiles, stray


def counts(marks):
    out = {}
    for m in marks:
        out[m[0]] = out.get(m[0], 0) + 1
    return out


def tile_of(run, name):
    return run["tiles"].index(name)


# --- DRC --------------------------------------------------------------------------------------

def test_every_drc_marker_lies_in_one_tile(run):
    """The per-copy verdicts cover the whole run: no marker outside a tile, and the counts
    per tile add up to what flow/signoff.py's drc() counted."""
    assert run["stray"] == []
    total = {}
    for marks in run["by_tile"]:
        for rule, n in counts(marks).items():
            total[rule] = total.get(rule, 0) + n
    assert total == run["drc"]["violations"]


def test_undamaged_copy_passes_drc(run):
    marks = run["by_tile"][tile_of(run, "undamaged")]
    assert marks == [], f"the undamaged copy fails DRC: {counts(marks)}"


@pytest.mark.parametrize("rule", SPACING)
def test_spacing_cut_below_rule_fails_drc(run, rule):
    """The shape one grid step (5 nm) closer to its neighbour than the rule: DRC fails on
    that rule and nothing else, every marker between the shape and its neighbour."""
    c = run["copies"][f"{rule}_below"]
    want = round(rules.um(rule) - rules.um("grid"), 4)
    assert c["gap_after_um"] == pytest.approx(want) and c["nearest_after_um"] == pytest.approx(want), c
    # nothing else of the layer within reach of the rule
    assert c["nearest_else_um"] is None or c["nearest_else_um"] >= rules.um(rule), c
    if c["fault"] == "move":
        assert c["gap_before_um"] >= rules.um(rule), "the undamaged shape already breaks the rule"
    x = run["tiling"]["tile_x_um"][tile_of(run, f"{rule}_below")]
    marks = run["by_tile"][tile_of(run, f"{rule}_below")]
    got = counts(marks)
    assert set(got) == {rule}, f"{rule} cut to {want} um: violations {got}"
    pair = [min(c["to"][0], c["neighbour"][0]), min(c["to"][1], c["neighbour"][1]),
            max(c["to"][2], c["neighbour"][2]), max(c["to"][3], c["neighbour"][3])]
    reach = rules.um(rule)
    for _, _, x0, y0, x1, y1 in marks:
        assert pair[0] - reach <= x0 - x and x1 - x <= pair[2] + reach and \
            pair[1] - reach <= y0 and y1 <= pair[3] + reach, \
            f"a {rule} marker away from the cut: {(x0 - x, y0, x1 - x, y1)}"


@pytest.mark.parametrize("rule", SPACING)
def test_spacing_at_rule_passes_drc(run, rule):
    """The same shape at exactly the rule's space: clean."""
    c = run["copies"][f"{rule}_at"]
    want = rules.um(rule)
    assert c["gap_after_um"] == pytest.approx(want) and c["nearest_after_um"] == pytest.approx(want), c
    marks = run["by_tile"][tile_of(run, f"{rule}_at")]
    assert marks == [], f"{rule} at exactly {rules.um(rule)} um: violations {counts(marks)}"


# --- LVS --------------------------------------------------------------------------------------

def test_undamaged_copy_passes_lvs(run):
    r = run["lvs"]["undamaged"]
    assert r["match"] is True, f"the undamaged copy of {CELL} does not match {CDL.relative_to(ROOT)}"
    n = nmos(r["devices"])
    # the schematic's NMOS stack: VSS - B - n1 - A - Y
    assert len(n) == 2 and any("Y" in (t["d"], t["s"]) for t in n)
    assert ({n[0]["d"], n[0]["s"]} & {n[1]["d"], n[1]["s"]}) - {"Y", "VSS"}, "no node shared by the two NMOS"


def test_output_nmos_drain_without_its_contacts_fails_lvs(run):
    """Every Cont between output Y's Metal1 and its NMOS drain removed (two here): the drain
    is cut off from Y, LVS fails."""
    c = run["copies"]["lvs_output_nmos_drain_contacts"]
    assert len(c["removed"]) >= 1, c
    r = run["lvs"]["output_nmos_drain_contacts"]
    assert not any("Y" in (t["d"], t["s"]) for t in nmos(r["devices"])), "an NMOS still reaches Y"
    assert r["match"] is False, "LVS did not catch the NMOS drain without contacts"


def test_inputs_swapped_fails_lvs(run):
    """Pin texts A and B traded: the extracted NMOS on VSS is now gated by A, LVS fails."""
    before = [t["g"] for t in nmos(run["lvs"]["undamaged"]["devices"]) if "VSS" in (t["d"], t["s"])]
    after = [t["g"] for t in nmos(run["lvs"]["inputs_swapped"]["devices"]) if "VSS" in (t["d"], t["s"])]
    assert (before, after) == (["B"], ["A"])
    assert run["lvs"]["inputs_swapped"]["match"] is False, "LVS did not catch inputs A and B swapped"


def test_inner_node_cut_fails_lvs(run):
    """A slot of Act.b across the diffusion between the two series NMOS: n1 splits in two,
    the NMOS share no node, LVS fails."""
    c = run["copies"]["lvs_inner_node_cut"]
    assert c["nodes_after"] == 2, c
    n = nmos(run["lvs"]["inner_node_cut"]["devices"])
    shared = ({n[0]["d"], n[0]["s"]} & {n[1]["d"], n[1]["s"]}) - {"Y", "VSS"}
    assert len(n) == 2 and not shared, f"the NMOS still share {shared}"
    assert run["lvs"]["inner_node_cut"]["match"] is False, "LVS did not catch the inner node cut"
