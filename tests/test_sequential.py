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


def test_library_check_reuses_only_an_unchanged_cell(tmp_path):
    """The library's independent check keeps the second stage's runs of a cell (check.py
    --reuse) only where they still hold: the same group but for its tables' template names, the
    same netlist, the same corner. One digit of one table value, another netlist or another
    corner each make it simulate the cell again."""
    import sys
    sys.path.insert(0, str(ROOT / "tests/independent/liberty"))
    import check
    text = lib("tt")
    sims = json.loads((BUILD / "libcheck_seq/tt/sims.json").read_text())
    reuse = {"sims": sims, "lib_text": text}
    renamed = re.sub(r"\b(thr_7x7_\d+_delay)\b", r"\1_other", text)
    assert renamed != text
    assert sorted(check.reusable(renamed, "mos_tt", BUILD, reuse)) == sorted(SEQUENTIAL)
    cell = SEQUENTIAL[0]
    at = text.index("values (", text.index(f"cell ({cell})"))
    digit = text.index('"', at) + 1
    changed = text[:digit] + str((int(text[digit]) + 1) % 10) + text[digit + 1:]
    assert cell not in check.reusable(changed, "mos_tt", BUILD, reuse)
    assert check.reusable(text, "mos_ss", BUILD, reuse) == {}
    other = {**sims, "cells": {c: {**e, "netlist_sha256": "0" * 64} for c, e in sims["cells"].items()}}
    assert check.reusable(text, "mos_tt", BUILD, {"sims": other, "lib_text": text}) == {}
