"""The sizing loop: never worse than its seed, and the same seed writes the same table."""
import csv
import subprocess
import sys

import pytest
from conftest import BUILD, ROOT, SIZED as CELLS, build_json, spec

sys.path.insert(0, str(ROOT / "flow"))
import gates  # noqa: E402


def table(path):
    rows = [r for r in csv.reader(open(path), delimiter="\t") if r and not r[0].startswith("#")]
    return [dict(zip(rows[0], r)) for r in rows[1:]]


@pytest.mark.parametrize("cell", CELLS)
def test_every_size_tried_is_listed(cell):
    s = spec(cell)
    rows = table(ROOT / "reports/loop" / f"{cell}.tsv")
    assert 1 <= len(rows) <= s["loop"]["candidates"]
    assert sum(r["chosen"] == "yes" for r in rows) == 1
    # a tie has no arcs: area, leakage and its output instead of delays and energy
    tie = "tplh_ps" not in rows[0]
    figures = ("area_um2", "leak_pw", "v_out_v", "r_out_kohm") if tie else \
        ("tplh_ps", "tphl_ps", "energy_fj", "area_um2", "ipeak_ua")
    for r in rows:
        for k in (*figures, "target_miss", "cost", "passed"):
            assert r[k] not in ("", None), f"{cell} candidate {r['candidate']}: no {k}"
        if not tie:
            arcs = [k for k in r if k.startswith("miss_")]
            assert arcs, f"{cell}: no per-arc miss column"
            if r["passed"] == "yes":
                # target_miss: every arc's miss (and the mismatch's, when the spec sets one)
                assert float(r["target_miss"]) >= sum(float(r[k]) for k in arcs) - 1e-3
    seed = rows[0]
    for dev, d in s["devices"].items():
        assert float(seed[f"{dev}_w_um"]) == pytest.approx(d["w"]), "candidate 0 must be the seed sizing"


@pytest.mark.parametrize("cell", CELLS)
def test_chosen_cost_never_worse_than_seed(cell):
    loop = build_json(cell, "loop", "loop.json")
    rows = table(ROOT / "reports/loop" / f"{cell}.tsv")
    chosen = next(r for r in rows if r["chosen"] == "yes")
    assert gates.never_worse(loop["seed_cost"], loop["chosen_cost"])
    assert gates.never_worse(float(rows[0]["cost"]), float(chosen["cost"]))
    assert chosen["passed"] == "yes"


@pytest.mark.parametrize("cell", CELLS)
def test_same_seed_same_table(cell, tmp_path):
    out = tmp_path / f"{cell}.tsv"
    subprocess.run(["tclsh", "flow/loop.tcl", cell, str(out), str(tmp_path / "run"),
                    str(BUILD / cell / "ref/bench/mos_tt/bench.json")], cwd=ROOT, check=True,
                   capture_output=True, text=True)
    assert gates.same_bytes(out.read_bytes(), (ROOT / "reports/loop" / f"{cell}.tsv").read_bytes())


@pytest.mark.parametrize("cell", CELLS)
def test_loop_choice_is_the_committed_spec(cell):
    """The loop's choice is part of the committed sources: the spec's chosen sizes (which
    the layout and the CDL view carry) are what the loop chose."""
    chosen = build_json(cell, "loop", "loop.json")["chosen"]
    assert {k: pytest.approx(v) for k, v in chosen.items()} == spec(cell)["chosen"]
