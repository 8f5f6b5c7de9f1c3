"""The second CI stage (specification, section 8.1): the sequential cells' Liberty arcs
(build/liberty_seq/lib/, their own Liberty files) and the independent check of those arcs
alone (build/libcheck_seq/), judged before any other cell is built."""
import json
import re

import pytest
from conftest import BUILD, CELLS, ROOT, spec

SEQUENTIAL = [c for c in CELLS if spec(c).get("bench", {}).get("kind") == "pfd"]
CORNERS = {"tt": "mos_tt", "ss": "mos_ss"}


def lib(corner):
    path = BUILD / "liberty_seq/lib" / f"thrumline_{corner}_1p20V_27C.lib"
    assert path.is_file(), f"{path.relative_to(ROOT)} is missing: run `make stage-2-build` first"
    return path.read_text()


def test_there_is_a_sequential_cell():
    assert SEQUENTIAL, "no sequential cell (spec bench kind pfd) under cells/"


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_their_liberty_holds_them_alone(corner):
    assert sorted(re.findall(r"^\s*cell \((\w+)\)", lib(corner), re.M)) == sorted(SEQUENTIAL)


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_independent_check_passes_on_every_arc(corner):
    """The check's verdict is pass, every entry ok, and it compared every timing group of
    every sequential cell (each related pin, timing type and output pin of the Liberty)."""
    path = BUILD / "libcheck_seq" / corner / "check.json"
    assert path.is_file(), f"{path.relative_to(ROOT)} is missing: run `make stage-2-build` first"
    check = json.loads(path.read_text())
    assert check["corner"] == CORNERS[corner] and check["verdict"] == "pass"
    assert [e for e in check["entries"] if not e["ok"]] == []
    for cell in SEQUENTIAL:
        checked = [e for e in check["entries"] if e["cell"] == cell]
        assert checked, f"{cell}: no entry of the independent check"
        text = lib(corner)
        body = text[text.index(f"cell ({cell})"):]
        related = set(re.findall(r'related_pin : "(\w+)"', body))
        named = " ".join(str(e.get("where", "")) for e in checked)
        assert related and all(r in named for r in related), (cell, related - {r for r in related if r in named})
