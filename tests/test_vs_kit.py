"""Our cells against the kit's own cells, post-layout, same bench: each target a test, per arc
(ids CELL.CORNER.LOAD.FIGURE for a one-arc cell, CELL.CORNER.LOAD.ARC.FIGURE for several
arcs, CELL.CORNER.target[.ARC].mismatch for a rise/fall mismatch limit; flow/report.py).
A figure over its target fails unless OPEN_FIGURES.md lists it."""
import sys

import pytest
from conftest import BUILD, ROOT, SIZED, mark_open

sys.path.insert(0, str(ROOT / "flow"))
import report  # noqa: E402


def cases():
    out = []
    for cell in SIZED:
        if not (BUILD / cell / "signoff.json").is_file():
            out.append(pytest.param(cell, None, id=f"{cell}-not-built"))
            continue
        for row in report.comparisons(cell, BUILD / cell)[3]:
            if row["target"]:
                out.append(pytest.param(cell, row, id=row["id"]))
    return out


@pytest.mark.parametrize("cell,row", cases())
def test_figure_within_target_of_kit_cell(request, cell, row):
    if row is None:
        pytest.fail(f"build/{cell}/signoff.json is missing: run `make` first")
    mark_open(request, row["id"])
    if row.get("kind") == "limit":  # a limit of its own (the rise/fall mismatch), not a ratio to the kit's
        assert row["met"], f"{row['id']}: {row['measured']} (kit {100 * row['kit']:.2f} %), target <= {100 * row['target']:.2f} %"
        return
    assert row["met"], (
        f"{row['id']}: {row['ours']:.3f} vs kit {row['kit']:.3f} {row['unit']} = {row['ratio']:.3f}x, "
        f"target <= {row['target']}x")


def test_open_figure_rows_name_real_figures():
    """A row of OPEN_FIGURES.md must name a figure some test measures, with the value the
    run measured (so the list never goes stale)."""
    from conftest import open_figures
    known = {}
    for p in cases():
        cell, row = p.values
        if row:
            known[row["id"]] = row["measured"]
    import json
    kit = json.loads((ROOT / "flow/kitcheck/targets.json").read_text())
    kit_ids = {f"kitcheck.{k}" for k in kit}
    block = BUILD / "block/block.json"
    if block.is_file():
        for rule, d in json.loads(block.read_text())["density"]["rules"].items():
            known[f"block.density.{rule}"] = f"{d['measured_pct']:.3f} %"
    sta = BUILD / "block_sta/block_sta.json"
    if sta.is_file():
        v = json.loads(sta.read_text())["vs_spice"]
        for which in ("limit", "target"):
            known[f"block.sta_vs_spice.{which}"] = \
                f"{100 * v['error']:+.2f} % (STA {v['sta_ps']:.1f} ps, ngspice {v['spice_ps']:.1f} ps)"
    line = BUILD / "tdc_line/tdc_line.json"
    if line.is_file():
        t = json.loads(line.read_text())
        for c, sect in t["spec"]["corners"].items():
            known[f"tdc_line.lsb_ratio.{sect}"] = f"{t['judged'][c]['lsb_ratio']:.3f}x"
            known[f"tdc_line.mismatch.{sect}"] = f"{100 * t['ours']['sim'][c]['mismatch']:.2f} %"
    for fid, row in open_figures().items():
        assert fid in known or fid in kit_ids, f"OPEN_FIGURES.md row '{fid}' names no measured figure"
        if fid in known:
            assert row["measured"] == known[fid], f"OPEN_FIGURES.md row '{fid}': measured now {known[fid]}"
