"""The CI stages (specification, section 8.1; flow/stages.tcl and the Makefile's stage-N):
they run in order, the first that fails stops the run and is named, and a broken spec stops
the first stage before any flow step runs."""
import json
import os
import re
import subprocess

import pytest
from conftest import ROOT, repo_copy

STAGES = [(1, "central"), (2, "sequential"), (3, "library")]


def makefile_list(name):
    text = (ROOT / "Makefile").read_text()
    m = re.search(rf"^{name} := ((?:.*\\\n)*.*)$", text, re.M)
    assert m, f"Makefile: no {name}"
    return m.group(1).replace("\\\n", " ").split()


def fake_make(tmp_path, fail_at=None):
    """A stand-in for make that logs the target it was asked for and fails at one stage."""
    script = tmp_path / "make.sh"
    script.write_text("#!/bin/sh\n"
                      f"echo \"$1\" >> {tmp_path / 'asked'}\n"
                      + (f"[ \"$1\" = stage-{fail_at} ] && exit 3\n" if fail_at else "")
                      + "exit 0\n")
    script.chmod(0o755)
    return script


def run_stages(cwd, make, tmp_path):
    return subprocess.run(["tclsh", str(ROOT / "flow/stages.tcl"), "run", "--make", str(make),
                           "--times", str(tmp_path / "times.json")], cwd=cwd, capture_output=True, text=True)


def test_stage_list():
    p = subprocess.run(["tclsh", "flow/stages.tcl", "list"], cwd=ROOT, capture_output=True, text=True, check=True)
    assert [tuple(line.split(":")[0].split()) for line in p.stdout.splitlines()] == \
        [(str(n), name) for n, name in STAGES]
    text = (ROOT / "Makefile").read_text()
    for n, _ in STAGES:
        assert re.search(rf"^stage-{n}: stage-{n}-build$", text, re.M), f"Makefile: no stage-{n}"


def test_all_stages_pass_in_order(tmp_path):
    make = fake_make(tmp_path)
    p = run_stages(tmp_path, make, tmp_path)
    assert p.returncode == 0, p.stderr
    assert (tmp_path / "asked").read_text().split() == [f"stage-{n}" for n, _ in STAGES]
    times = json.loads((tmp_path / "times.json").read_text())
    assert [(t["stage"], t["name"], t["exit"]) for t in times] == [(n, name, 0) for n, name in STAGES]


@pytest.mark.parametrize("fail_at", [n for n, _ in STAGES])
def test_failing_stage_stops_the_run(tmp_path, fail_at):
    """A stage that fails is named, and no later stage starts."""
    make = fake_make(tmp_path, fail_at)
    p = run_stages(tmp_path, make, tmp_path)
    name = dict(STAGES)[fail_at]
    assert p.returncode == 1
    assert f"ci: stage {fail_at} ({name}) failed" in p.stderr and "exit 3" in p.stderr, p.stderr
    assert (tmp_path / "asked").read_text().split() == [f"stage-{n}" for n in range(1, fail_at + 1)]
    assert not re.search(rf"== stage {fail_at + 1} ", p.stdout)


def test_stage_test_files_exist():
    """Every test file a stage names exists; a stage's own files run in no later stage, and a
    per-cell file's tests of a cell run in that cell's stage alone."""
    for var in ("STAGE1_TESTS", "STAGE2_TESTS", "PERCELL_TESTS"):
        for f in makefile_list(var):
            assert (ROOT / f).is_file(), f"Makefile {var}: {f} does not exist"
    stage3 = re.search(r"^stage-3: stage-3-build\n\t(.*)\n\t(.*)$", (ROOT / "Makefile").read_text(), re.M)
    assert "--ignore=$(f)" in stage3.group(1) and "$(STAGE1_TESTS) $(STAGE2_TESTS) $(PERCELL_TESTS)" in stage3.group(1)
    # the per-cell files run once a cell: in the last stage on the cells the first two did not test
    assert stage3.group(2).endswith('$(PERCELL_TESTS) -k "not ($(call cells_k,$(CENTRAL) $(SEQUENTIAL)))"'), stage3.group(2)


def test_broken_spec_stops_stage_1(tmp_path):
    """A spec with a broken device (thr_inv_x1's MN0 of kind nmosx) in a copy of the
    repository: the real runner and Makefile stop in stage 1, naming the spec's file, line
    and field, before any flow step of a cell has run and before stage 2 starts."""
    repo = repo_copy(tmp_path / "repo")
    spec = repo / "cells/thr_inv_x1/thr_inv_x1.spec.tcl"
    text = spec.read_text()
    assert "MN0 {kind nmos l" in text
    spec.write_text(text.replace("MN0 {kind nmos l", "MN0 {kind nmosx l", 1))
    line = next(i for i, l in enumerate(spec.read_text().splitlines(), 1) if "nmosx" in l)
    env = {k: v for k, v in os.environ.items() if not k.startswith("MAKE") and k != "MFLAGS"}
    p = subprocess.run(["tclsh", "flow/stages.tcl", "run", "--make", "make -j2"], cwd=repo, env=env,
                       capture_output=True, text=True, timeout=600)
    out = p.stdout + p.stderr
    assert p.returncode == 1, out
    assert "== stage 1 (central) ==" in p.stdout
    assert "ci: stage 1 (central) failed" in p.stderr, out
    assert f"cells/thr_inv_x1/thr_inv_x1.spec.tcl:{line}: field devices.MN0.kind = 'nmosx'" in out, out
    assert "== stage 2" not in p.stdout
    assert not (repo / "build/thr_inv_x1").exists(), "a flow step of thr_inv_x1 ran"
    assert not (repo / "build/kitcheck/kitcheck.json").exists()
