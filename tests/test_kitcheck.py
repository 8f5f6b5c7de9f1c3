"""Figures measured by `make kitcheck` (build/kitcheck/kitcheck.json) against
flow/kitcheck/targets.json, one test per figure."""
import json
import subprocess
import sys

import pytest
from conftest import ROOT, mark_open

sys.path.insert(0, str(ROOT / "flow"))
import gates  # noqa: E402

RESULTS = ROOT / "build/kitcheck/kitcheck.json"
TARGETS = json.loads((ROOT / "flow/kitcheck/targets.json").read_text())


@pytest.fixture(scope="module")
def measured():
    if not RESULTS.exists():
        pytest.fail(f"{RESULTS} is missing: run `make kitcheck` first")
    return json.loads(RESULTS.read_text())


@pytest.mark.parametrize("key", sorted(TARGETS))
def test_figure(request, measured, key):
    mark_open(request, f"kitcheck.{key}")
    t = TARGETS[key]
    assert key in measured, f"{RESULTS}: no figure '{key}'"
    tol = gates.kit_tolerance(t)
    got = measured[key]["measured"]
    assert gates.kit_figure_ok(t, got), \
        f"{key} ({t['corner']}): measured {got:.6g} {t['unit']}, target {t['target']} ± {tol:g}"


@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("past", [True, False])
def test_kit_off_target_stops_the_build(measured, tmp_path, side, past):
    """The kit check is a gate (specification, section 8.1): a target that the measured Vth
    at mos_tt misses by 0.1 mV past its tolerance, on either side, makes flow/kitcheck.py exit
    non-zero naming the figure (make stops there); 0.1 mV inside, it passes."""
    t = {k: dict(v) for k, v in TARGETS.items()}
    got, tol = measured["vth_tt"]["measured"], gates.kit_tolerance(TARGETS["vth_tt"])
    t["vth_tt"]["target"] = got - side * (tol + (1e-4 if past else -1e-4))
    (tmp_path / "targets.json").write_text(json.dumps(t))
    p = subprocess.run([sys.executable, "flow/kitcheck.py", "--out", str(tmp_path / "run"), "--report",
                        str(tmp_path / "kitcheck.md"), "--targets", str(tmp_path / "targets.json")],
                       cwd=ROOT, capture_output=True, text=True)
    if past:
        assert p.returncode == 1 and "kitcheck: off target: vth_tt" in p.stderr, p.stderr
    else:
        assert p.returncode == 0, p.stderr
