"""The sizing loop: never worse than its seed, and the same seed writes the same table."""
import csv
import subprocess

import pytest
from conftest import BUILD, CELLS, ROOT, build_json, spec


def table(path):
    rows = [r for r in csv.reader(open(path), delimiter="\t") if r and not r[0].startswith("#")]
    return [dict(zip(rows[0], r)) for r in rows[1:]]


@pytest.mark.parametrize("cell", CELLS)
def test_every_size_tried_is_listed(cell):
    s = spec(cell)
    rows = table(ROOT / "reports/loop" / f"{cell}.tsv")
    assert 1 <= len(rows) <= s["loop"]["candidates"]
    assert sum(r["chosen"] == "yes" for r in rows) == 1
    for r in rows:
        for k in ("tplh_ps", "tphl_ps", "energy_fj", "area_um2", "ipeak_ua", "cost", "passed"):
            assert r[k] not in ("", None), f"{cell} candidate {r['candidate']}: no {k}"
    seed = rows[0]
    for dev, d in s["devices"].items():
        assert float(seed[f"{dev}_w_um"]) == pytest.approx(d["w"]), "candidate 0 must be the seed sizing"


@pytest.mark.parametrize("cell", CELLS)
def test_chosen_cost_never_worse_than_seed(cell):
    loop = build_json(cell, "loop", "loop.json")
    rows = table(ROOT / "reports/loop" / f"{cell}.tsv")
    chosen = next(r for r in rows if r["chosen"] == "yes")
    assert loop["chosen_cost"] <= loop["seed_cost"]
    assert float(chosen["cost"]) <= float(rows[0]["cost"])
    assert chosen["passed"] == "yes"


@pytest.mark.parametrize("cell", CELLS)
def test_same_seed_same_table(cell, tmp_path):
    out = tmp_path / f"{cell}.tsv"
    subprocess.run(["tclsh", "flow/loop.tcl", cell, str(out), str(tmp_path / "run"),
                    str(BUILD / cell / "ref/bench/mos_tt/bench.json")], cwd=ROOT, check=True,
                   capture_output=True, text=True)
    assert out.read_text() == (ROOT / "reports/loop" / f"{cell}.tsv").read_text()
