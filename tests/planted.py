"""Planted faults (specification, section 8.7): each is a file under tests/faults/, never an
option of the product. A file is either a unified diff against product files (NAME.patch,
applied by `patch -p1` to a copy of the repository) or a small script that damages a copy of
a built view (NAME.py, run by the test on its own copy). Its first line says that it is a
deliberate test bug and what it damages; its second line names the check that must catch it
("Caught by: ..."). The tests that use them copy, apply or run, call the real flow step on the
copy and assert the verdict; tests/test_faults_list.py holds every file to this header and
to the fixed list FAULTS below."""
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import BUILD, ROOT, repo_copy

FAULTS_DIR = ROOT / "tests" / "faults"
HEADER = "# Deliberate test bug: "
CAUGHT = "# Caught by: "


def header(path: Path) -> dict:
    """The two header lines of a fault file: {"what", "caught_by"}; a file without them is a
    broken fixture (the test fails)."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 2 or not lines[0].startswith(HEADER) or not lines[1].startswith(CAUGHT):
        pytest.fail(f"{path}: its first two lines must be '{HEADER}...' and '{CAUGHT}...'")
    return {"what": lines[0][len(HEADER):].strip(), "caught_by": lines[1][len(CAUGHT):].strip()}


def fault_file(name: str) -> Path:
    for ext in (".patch", ".py"):
        p = FAULTS_DIR / f"{name}{ext}"
        if p.is_file():
            return p
    pytest.fail(f"tests/faults/{name}.patch or .py does not exist")


def apply_patch(name: str, copy: Path) -> Path:
    """tests/faults/NAME.patch applied to the copy by `patch -p1` (no fuzz, no reversed
    hunks); a patch that no longer applies fails the test with patch's own words."""
    patch = FAULTS_DIR / f"{name}.patch"
    if not patch.is_file():
        pytest.fail(f"{patch.relative_to(ROOT)} does not exist")
    header(patch)
    proc = subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0", "--no-backup-if-mismatch",
                           "-i", str(patch)], cwd=copy, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if proc.returncode != 0:
        pytest.fail(f"{patch.relative_to(ROOT)} does not apply to the repository: {proc.stdout}{proc.stderr}")
    return copy


def with_build(copy: Path, *parts) -> Path:
    """Built files the flow step on the copy reads (e.g. the row generator's plans,
    build/plans, or a context cell's GDS), copied from this repository's build/ into the copy's."""
    for p in parts:
        src = BUILD / p
        if not src.exists():
            pytest.fail(f"build/{p} is missing: run `make` first")
        dst = copy / "build" / p
        dst.parent.mkdir(parents=True, exist_ok=True)
        if src.is_dir():
            shutil.copytree(src, dst, dirs_exist_ok=True)
        else:
            shutil.copy2(src, dst)
    return copy


def patched_copy(name: str, dst: Path, *build_parts) -> Path:
    """A copy of the repository under dst (its tracked and new files, no build/) with
    tests/faults/NAME.patch applied, and the built files named copied in."""
    dst.mkdir(parents=True, exist_ok=True)
    return with_build(apply_patch(name, repo_copy(dst)), *build_parts)
