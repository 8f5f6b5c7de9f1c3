"""Shared by the tests: paths, build results, and the one list of open figures."""
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
# What make wrote of the files the repository keeps (views, Liberty, datasheets, reports), at
# their repository paths: the tests judge these; tests/test_fresh_views.py compares the
# committed copies with them.
FRESH = BUILD / "fresh"
CELLS = sorted(p.name for p in (ROOT / "cells").iterdir() if (p / f"{p.name}.spec.tcl").is_file())
# Decoupling capacitors (spec bench kind decap): devices but no signal pins and no sizing loop.
DECAP = [c for c in CELLS if re.search(r"^dict set spec bench *\{kind decap\b",
                                       (ROOT / "cells" / c / f"{c}.spec.tcl").read_text(), re.M)]
# The other cells with devices (reference bench, sizing loop); the rest carry ties only.
SIZED = [c for c in CELLS if "\ndict set spec devices" in (ROOT / "cells" / c / f"{c}.spec.tcl").read_text()
         and c not in DECAP]
# The cells without devices (the tap, the fillers): ties only.
TIE_CELLS = [c for c in CELLS if c not in SIZED and c not in DECAP]
# Fillers (CLASS CORE SPACER, no devices).
FILLERS = [c for c in CELLS if re.search(r"^dict set spec class *\{CORE SPACER\}",
                                         (ROOT / "cells" / c / f"{c}.spec.tcl").read_text(), re.M) and c not in DECAP]


def open_figures() -> dict:
    """Rows of OPEN_FIGURES.md by figure id."""
    rows = {}
    for line in (ROOT / "OPEN_FIGURES.md").read_text().splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) == 4 and line.startswith("|") and cells[0] not in ("figure", "") \
                and not re.fullmatch(r"-+", cells[0]):
            rows[cells[0]] = dict(zip(("figure", "target", "measured", "blocks"), cells))
    return rows


def mark_open(request, figure_id):
    """A figure listed in OPEN_FIGURES.md is a strict expected failure naming its row."""
    row = open_figures().get(figure_id)
    if row:
        request.node.add_marker(pytest.mark.xfail(
            strict=True, reason=f"OPEN_FIGURES.md row '{figure_id}': target {row['target']}, "
                                f"measured {row['measured']}, blocked by: {row['blocks']}"))


def kit_path(*parts) -> Path:
    """A file of the installed kit, $PDK_ROOT/ihp-sg13g2/PARTS; a test that needs it fails as the
    flow does (nokit:) when PDK_ROOT is unset or does not hold it."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("nokit: PDK_ROOT is not set (expected a folder holding ihp-sg13g2)")
    path = Path(root, "ihp-sg13g2", *parts)
    if not path.exists():
        pytest.fail(f"nokit: {path} is missing: PDK_ROOT does not hold the ihp-sg13g2 kit")
    return path


def klayout_python() -> str:
    """$PYTHON_EXE, the Python with the klayout module that reads GDS in a test (the tests'
    own Python has none)."""
    py = os.environ.get("PYTHON_EXE")
    if not py:
        pytest.fail("nokit: PYTHON_EXE is not set (a Python with the klayout module)")
    return py


def repo_copy(dst: Path) -> Path:
    """The repository's files (committed and new, not ignored) under dst, without build/: a
    copy a test may damage and run make in."""
    files = subprocess.run(["git", "ls-files", "-co", "--exclude-standard", "-z"], cwd=ROOT, capture_output=True,
                           text=True, check=True).stdout.split("\0")
    for f in filter(None, files):
        src = ROOT / f
        if src.is_file():
            (dst / f).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(src, dst / f)
    return dst


def build_json(*parts):
    path = BUILD.joinpath(*parts)
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing: run `make` first")
    return json.loads(path.read_text())


def tcl(script: str) -> str:
    proc = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, cwd=ROOT)
    assert proc.returncode == 0, proc.stderr
    return proc.stdout.strip()


def spec(cell) -> dict:
    out = subprocess.run(["tclsh", "flow/spec.tcl", f"cells/{cell}/{cell}.spec.tcl"], cwd=ROOT,
                         capture_output=True, text=True, check=True).stdout
    return json.loads(out)
