"""make is incremental: after `make`, a second one runs no flow step, and a changed spec
rebuilds that cell alone (with what is merged from every cell). A sign-off miss stops make
at the cell, before any view of it is written (specification, section 8.1)."""
import os
import re
import subprocess

import pytest
from conftest import CELLS, ROOT, repo_copy
from planted import apply_patch


def dry_run(*args):
    proc = subprocess.run(["make", "--no-print-directory", "-n", *args, "all", "block"], cwd=ROOT,
                          capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr
    # flow steps only: the kit check target prints itself on every run and does nothing
    return [ln for ln in proc.stdout.splitlines() if re.search(r"\bflow/\S+\.(py|tcl)\b", ln)
            and "need_kit.sh" not in ln]


def test_nothing_changed_runs_nothing():
    assert dry_run() == []


@pytest.mark.parametrize("cell", CELLS)
def test_changed_spec_rebuilds_that_cell_alone(cell):
    steps = dry_run("-W", f"cells/{cell}/{cell}.spec.tcl")
    others = [c for c in CELLS if c != cell]
    assert any(f"--cell {cell} " in s for s in steps), steps
    for s in steps:
        # a cell that names this one as its LVS context depends on it, and nothing else does
        for o in others:
            assert f"--cell {o} " not in s or f"lvs_context {cell}" in \
                (ROOT / "cells" / o / f"{o}.spec.tcl").read_text(), s


# ---------------------------------------------------------------- a sign-off miss stops make
def make_cell_in_copy(tmp_path, fault):
    """`make cell CELL=thr_inv_x1` in a copy of the repository with tests/faults/FAULT.patch
    applied: (the copy, make's result)."""
    repo = apply_patch(fault, repo_copy(tmp_path / "repo"))
    env = {k: v for k, v in os.environ.items() if not k.startswith("MAKE") and k != "MFLAGS"}
    p = subprocess.run(["make", "--no-print-directory", "cell", "CELL=thr_inv_x1"], cwd=repo, env=env,
                       capture_output=True, text=True, timeout=900)
    return repo, p


def no_view_written(repo):
    assert not (repo / "build/fresh/cells/thr_inv_x1").exists(), "a view of the failing cell was written"
    assert not (repo / "build/thr_inv_x1/views.done").exists()
    assert not (repo / "build/thr_inv_x1/signoff.json").exists()
    assert not (repo / "build/liberty/thr_inv_x1").exists()


def test_drc_miss_stops_make(tmp_path):
    """thr_inv_x1 with a Metal1 spacing one grid under M1.b: `make cell` stops at its sign-off
    with an error naming the cell, the rule and the place, and writes no view of it."""
    repo, p = make_cell_in_copy(tmp_path, "inv_m1_spacing_cut")
    assert p.returncode != 0
    assert "cellflow signoff: thr_inv_x1 alone: DRC fails M1.b x1 at (-2.600, 2.000)..(-2.425, 2.400) um" \
        in p.stderr, p.stdout + p.stderr
    no_view_written(repo)


def test_lvs_miss_stops_make(tmp_path):
    """thr_inv_x1's schematic with its NMOS drain and gate swapped: LVS does not match, and
    `make cell` stops naming the cell and the schematic, with no view written."""
    repo, p = make_cell_in_copy(tmp_path, "inv_cdl_drain_gate")
    assert p.returncode != 0
    assert "cellflow signoff: thr_inv_x1: LVS does not match cells/thr_inv_x1/thr_inv_x1.cdl" in p.stderr, \
        p.stdout + p.stderr
    no_view_written(repo)
