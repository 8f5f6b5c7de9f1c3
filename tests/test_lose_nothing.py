"""Cells regenerated on the template's new edges (specification, section 3.7) lose nothing:
every figure of a sized cell's report beside its kit cell is at most 1 % worse than the
committed figure of the layout before (tests/cases/figures_before_template_edges.json), and
the kit cell's own figure is the one it was compared with then. Area may move by whole
SITEs; the width is checked elsewhere (the LEF against the layout)."""
import json
import sys

import pytest

from conftest import FRESH, ROOT, SIZED, mark_open

sys.path.insert(0, str(ROOT / "flow"))
import gates  # noqa: E402
from report_figures import report_figures  # noqa: E402

BEFORE = json.loads((ROOT / "tests/cases/figures_before_template_edges.json").read_text())["figures"]
# A kit cell's figure is the same bench on the same extracted kit layout: equal as printed.
KIT_SAME = 1e-9


def worse_figures(before: dict, now: dict) -> dict:
    """Keys of before whose figure is missing from now, whose kit figure moved, or whose own
    figure is worse than before by more than flow/gates.py's LOSE_NOTHING."""
    bad = {}
    for key, b in before.items():
        n = now.get(key)
        if n is None:
            bad[key] = "missing"
        elif n["kit"] != b["kit"] and not (isinstance(b["kit"], float) and abs(n["kit"] - b["kit"]) <= KIT_SAME):
            bad[key] = f"kit figure {b['kit']} -> {n['kit']}"
        elif not gates.no_worse_than_before(b["ours"], n["ours"], b["sense"]):
            bad[key] = f"{b['ours']} -> {n['ours']}"
    return bad


def test_every_sized_cell_has_figures_before():
    """Every sized cell of the library before the new edges is held to its figures (a new
    cell has none to lose)."""
    assert set(BEFORE) <= set(SIZED)
    assert {c for c in SIZED if c in BEFORE} == set(BEFORE)


@pytest.mark.parametrize("cell", sorted(BEFORE))
def test_cell_loses_nothing(request, cell):
    mark_open(request, f"lose_nothing.{cell}")
    now = report_figures((FRESH / "reports" / f"{cell}.md").read_text(), cell)
    bad = worse_figures(BEFORE[cell], now)
    assert not bad, f"{cell}: worse than before the template's new edges: {bad}"


# ---- the gate past its limit, each sense, each side
@pytest.mark.parametrize("before, now, sense, ok", [
    (100.0, 101.0 - 0.01, "max", True), (100.0, 101.0 + 0.01, "max", False),
    (100.0, 50.0, "max", True),
    (0.999, 1.0109, "one", True), (0.999, 1.0111, "one", False),
    (0.999, 0.9891, "one", True), (0.999, 0.9889, "one", False),
    (1.2, 1.2 - 0.0119, "level", True), (1.2, 1.2 - 0.0121, "level", False),
    (0.0, 0.0119, "level", True), (0.0, 0.0121, "level", False),
    ("yes", "yes", "same", True), ("yes", "no", "same", False), ("no", "yes", "same", False),
])
def test_gate_past_its_limit(before, now, sense, ok):
    assert gates.no_worse_than_before(before, now, sense) is ok


def test_unknown_sense_is_an_error():
    with pytest.raises(ValueError, match="sense 'min'"):
        gates.no_worse_than_before(1.0, 1.0, "min")


@pytest.mark.parametrize("factor, sense", [(1.0101, "max"), (0.99, "one")])
def test_one_figure_worse_fails_the_cell(factor, sense):
    """A report whose one figure is just past the limit while every other is as before
    fails; the same report with that figure just inside passes."""
    cell = "thr_nand2_x1" if sense == "max" else "thr_pfd"
    before = BEFORE[cell]
    key = next(k for k, v in before.items() if v["sense"] == sense)
    past = {k: dict(v) for k, v in before.items()}
    inside = {k: dict(v) for k, v in before.items()}
    if sense == "max":
        past[key]["ours"] = before[key]["ours"] * factor
        inside[key]["ours"] = before[key]["ours"] * 1.0099
    else:
        b = before[key]["ours"]
        step = abs(b - 1) + 0.0101
        past[key]["ours"] = 1 - step if b <= 1 else 1 + step
        inside[key]["ours"] = 1 - (step - 0.0002) if b <= 1 else 1 + (step - 0.0002)
    assert list(worse_figures(before, past)) == [key]
    assert worse_figures(before, inside) == {}


def test_moved_kit_figure_or_missing_row_fails():
    before = BEFORE["thr_inv_x1"]
    key = next(iter(before))
    moved = {k: dict(v) for k, v in before.items()}
    moved[key]["kit"] = before[key]["kit"] * 1.001
    assert list(worse_figures(before, moved)) == [key]
    missing = {k: v for k, v in before.items() if k != key}
    assert worse_figures(before, missing) == {key: "missing"}
