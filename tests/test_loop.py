"""The sizing loop: never worse than its seed, and the same seed writes the same table."""
import csv
import subprocess
import sys

import pytest
from conftest import BUILD, FRESH, ROOT, SIZED as CELLS, build_json, spec

sys.path.insert(0, str(ROOT / "flow"))
import gates  # noqa: E402


def table(path):
    rows = [r for r in csv.reader(open(path), delimiter="\t") if r and not r[0].startswith("#")]
    return [dict(zip(rows[0], r)) for r in rows[1:]]


@pytest.mark.parametrize("cell", CELLS)
def test_every_size_tried_is_listed(cell):
    s = spec(cell)
    rows = table(FRESH / "reports/loop" / f"{cell}.tsv")
    assert 1 <= len(rows) <= s["loop"]["candidates"]
    assert sum(r["chosen"] == "yes" for r in rows) == 1
    # a tie has no arcs: area, leakage and its output instead of delays and energy; a phase
    # detector: its PFD bench's figures, its targets the kit PFD's (no per-arc misses)
    # a DCO stage: its ring bench's figures, the frequency at every code
    pfd = s["bench"].get("kind") == "pfd"
    dco = s["bench"].get("kind") == "dco"
    tie = not pfd and not dco and "tplh_ps" not in rows[0]
    figures = ("area_um2", "leak_pw", "v_out_v", "r_out_kohm") if tie else \
        ("ref_up_ps", "fb_dn_ps", "min_pulse_ps", "energy_fj", "ipeak_ua", "area_um2", "gain", "dead_zone_ps") if pfd \
        else ("range", "step_min_ratio", "step_max_ratio", "sens_per_v", "energy_fj", "ipeak_ua", "area_um2",
              *(f"f{c}_ghz" for c in range(1 << len([p for p in s["pins"] if p["name"].startswith("T")])))) if dco \
        else ("tplh_ps", "tphl_ps", "energy_fj", "area_um2", "ipeak_ua")
    for r in rows:
        for k in (*figures, "target_miss", "cost", "passed"):
            assert r[k] not in ("", None), f"{cell} candidate {r['candidate']}: no {k}"
        if not tie and not pfd and not dco:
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
    rows = table(FRESH / "reports/loop" / f"{cell}.tsv")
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
    assert gates.same_bytes(out.read_bytes(), (FRESH / "reports/loop" / f"{cell}.tsv").read_bytes())


@pytest.mark.parametrize("cell", CELLS)
def test_loop_choice_is_the_committed_spec(cell):
    """The loop's choice is part of the committed sources: the spec's chosen sizes (which
    the layout and the CDL view carry) are what the loop chose."""
    chosen = build_json(cell, "loop", "loop.json")["chosen"]
    assert {k: pytest.approx(v) for k, v in chosen.items()} == spec(cell)["chosen"]


PFDS = [c for c in CELLS if spec(c)["bench"].get("kind") == "pfd"]


@pytest.mark.parametrize("cell", PFDS)
def test_pfd_loop_keeps_matched_halves(cell):
    """Every candidate of a PFD draws its matched devices (the DN half) at their leaders' widths."""
    match = spec(cell)["loop"]["match"]
    for r in table(FRESH / "reports/loop" / f"{cell}.tsv"):
        for dev, lead in match.items():
            assert r[f"{dev}_w_um"] == r[f"{lead}_w_um"], (r["candidate"], dev, lead)


def pfd_miss(m, ref, r):
    out = subprocess.run(["tclsh"], input="source flow/loop.tcl; puts [pfd_miss {%s} {%s} {%s}]" % (
        " ".join(f"{k} {v}" for k, v in m.items()), " ".join(f"{k} {v}" for k, v in ref.items()),
        " ".join(f"{k} {{{' '.join(f'{a} {b}' for a, b in v.items())}}}" if isinstance(v, dict) else f"{k} {v}"
                 for k, v in r.items() if k in ("max_ratio", "gain_min", "gain_max", "dead_zone_ps"))),
        cwd=ROOT, capture_output=True, text=True, check=True).stdout
    return float(out)


# The loop's PFD targets (pfd_miss), each fed a case just past its limit on each side.
PFD_OK = {"min_pulse_ps": 100.0, "ref_up_ps": 100.0, "fb_dn_ps": 100.0, "energy_fj": 100.0, "area_um2": 80.0,
          "gain": 1.0, "sign_ok": "true", "monotonic": "true", "dead_zone_ps": 5.0}
PFD_REF = {"min_pulse_ps": 100.0, "ref_up_ps": 100.0, "fb_dn_ps": 100.0, "energy_fj": 100.0, "area_um2": 100.0}


@pytest.mark.parametrize("key,value,missed", [
    ("min_pulse_ps", 100.001, True), ("min_pulse_ps", 99.999, False),
    ("ref_up_ps", 100.001, True), ("fb_dn_ps", 100.001, True), ("energy_fj", 100.001, True),
    ("area_um2", 80.001, True), ("area_um2", 79.999, False),
    ("gain", 0.899, True), ("gain", 0.901, False), ("gain", 1.101, True), ("gain", 1.099, False),
    ("sign_ok", "false", True), ("monotonic", "false", True),
    ("dead_zone_ps", 5.001, True), ("dead_zone_ps", "null", True),
])
def test_pfd_targets_past_their_limits(key, value, missed):
    assert PFDS, "no PFD (bench kind pfd) in cells/: thr_pfd is a cell of the specification, section 5.1"
    r = spec(PFDS[0])["reference"]
    m = {**PFD_OK, key: value}
    assert (pfd_miss(m, PFD_REF, {**r, "max_ratio": {**r["max_ratio"], "area": 0.8, "min_pulse": 1.0, "ref_up": 1.0,
                                                     "energy": 1.0}}) > 0) == missed


# The loop's DCO targets (dco_miss; specification, section 5.1), each fed a case just past its
# limit on each side, every other term met.
DCOS = [c for c in CELLS if spec(c)["bench"].get("kind") == "dco"]
DCO_OK = {"range": 1.6, "step_min_ratio": 0.6, "step_max_ratio": 1.8, "monotonic": "true", "sens_per_v": 1.0}
DCO_REF = {"sens_per_v": 1.5}


def dco_miss(m, ref, r):
    out = subprocess.run(["tclsh"], input="source flow/loop.tcl; puts [dco_miss {%s} {%s} {%s}]" % (
        " ".join(f"{k} {v}" for k, v in m.items()), " ".join(f"{k} {v}" for k, v in ref.items()),
        " ".join(f"{k} {{{' '.join(f'{a} {b}' for a, b in v.items())}}}" if isinstance(v, dict) else f"{k} {v}"
                 for k, v in r.items() if k in ("max_ratio", "min_range", "step_min", "step_max"))),
        cwd=ROOT, capture_output=True, text=True, check=True).stdout
    return float(out)


@pytest.mark.parametrize("key,value,missed", [
    ("range", 1.4999, True), ("range", 1.5001, False),
    ("step_min_ratio", 0.4999, True), ("step_min_ratio", 0.5001, False),
    ("step_max_ratio", 2.0001, True), ("step_max_ratio", 1.9999, False),
    ("monotonic", "false", True),
    ("sens_per_v", 1.5001, True), ("sens_per_v", 1.4999, False), ("sens_per_v", -1.5001, True),
])
def test_dco_targets_past_their_limits(key, value, missed):
    assert DCOS, "no DCO stage (bench kind dco) in cells/: thr_dco_stage is a cell of the specification, section 5.1"
    r = spec(DCOS[0])["reference"]
    r = {**r, "min_range": 1.5, "step_min": 0.5, "step_max": 2.0, "max_ratio": {"sens": 1.0}}
    assert (dco_miss({**DCO_OK, key: value}, DCO_REF, r) > 0) == missed


@pytest.mark.parametrize("cell", DCOS)
def test_dco_loop_keeps_the_binary_weights(cell):
    """Every candidate's trim devices keep the spec's ratios to their leader (loop ratio)."""
    s = spec(cell)
    for r in table(FRESH / "reports/loop" / f"{cell}.tsv"):
        for dev, (lead, k) in s["loop"]["ratio"].items():
            assert float(r[f"{dev}_w_um"]) == pytest.approx(k * float(r[f"{lead}_w_um"])), (r["candidate"], dev)
