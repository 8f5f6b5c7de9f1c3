"""The DCO stage's ring bench (flow/dco.tcl, flow/bench/dco_ring.sp), its targets and its report
(specification, sections 3.8 and 5.1), and the independent re-measure of its figures
(tests/independent/figures/dco_check.py, its own deck dco_ring_check.sp).

Every target's gate (flow/gates.py, through dco::judge) and the sizing loop's misses
(dco::verdict) are fed cases just past each limit on each side: the tuning range, a step's
ratio to the mean step at either bound, a step of 0 or below, the supply sensitivity against
the kit ring's; one corner failing while the other passes, one code's step while the rest
pass. Bad input names its file, line and field. The benches of record are made by `make` and
read here (build/thr_dco_stage/signoff.json "bench", build/thr_dco_stage/ref/reference.json);
the committed report is what the report command writes from them; their figures and the
report's agree with the independent deck at every corner, and planted copies (a figure x2 or
x0.5, two codes swapped, ours and the kit ring swapped, a verdict flipped) fail. A live run
of the kit ring shows the bench reproducible at any job count, and a copy of our extracted
netlist with the T0 gate tied low (a trim bit that does nothing) lists its codes in pairs of
one frequency."""
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from conftest import BUILD, FRESH, ROOT, spec

sys.path.insert(0, str(ROOT / "tests/independent/figures"))
import dco_check as D  # noqa: E402

CELL = "thr_dco_stage"
SPEC = spec(CELL)
REF = SPEC["reference"]
CORNERS = list(SPEC["bench"]["corners"])
CASES = ROOT / "tests" / "cases"
SPEC_FILE = ROOT / "cells" / CELL / f"{CELL}.spec.tcl"
NETLIST = BUILD / CELL / "extract" / f"{CELL}.spice"
KIT_NETLIST = BUILD / CELL / "ref" / "extract" / f"{REF['cell']}.spice"
REPORT = FRESH / "reports" / f"{CELL}.md"
SVG = FRESH / "cells" / CELL / f"{CELL}.freq.svg"


def tcl(script: str) -> str:
    proc = subprocess.run(["tclsh"], input=f"source flow/dco.tcl\n{script}", capture_output=True, text=True, cwd=ROOT)
    assert proc.returncode == 0, proc.stderr
    return proc.stdout.strip()


def dco(*args, env=None) -> subprocess.CompletedProcess:
    return subprocess.run(["tclsh", "flow/dco.tcl", *map(str, args)], cwd=ROOT, capture_output=True, text=True,
                          env=env)


def case_bench(corner="mos_tt") -> dict:
    return json.loads((CASES / "dco_signoff.json").read_text())["bench"][corner]


def case_ref(corner="mos_tt") -> dict:
    return json.loads((CASES / "dco_reference.json").read_text())[corner]


def with_codes(b: dict, f: list, f_lo=None, f_hi=None) -> dict:
    """The bench b with its codes' frequencies (and the mid code's at lo and hi) replaced;
    the summary figures are dco::summary's, recomputed in Tcl."""
    b = json.loads(json.dumps(b))
    for i, x in enumerate(f):
        b["codes"][str(i)]["f_ghz"] = x
    if f_lo is not None:
        b["supply"]["lo"]["f_ghz"], b["supply"]["hi"]["f_ghz"] = f_lo, f_hi
    return b


def judged(tmp_path, b: dict, ref: dict) -> tuple:
    """(dco::judge's {key: met}, dco::verdict's misses) of bench b against the kit ring ref,
    b's summary recomputed by dco::summary from its codes and supply points."""
    pb, pr = tmp_path / "b.json", tmp_path / "r.json"
    pb.write_text(json.dumps(b))
    pr.write_text(json.dumps(ref))
    r = " ".join(f"{k} {{{v}}}" if not isinstance(v, dict) else f"{k} {{{' '.join(f'{a} {c}' for a, c in v.items())}}}"
                 for k, v in REF.items() if k in ("min_range", "step_min", "step_max", "max_ratio"))
    out = tcl(f"""
json::write indented 0
set b [json::json2dict [dco::slurp {pb}]]
set k [json::json2dict [dco::slurp {pr}]]
set b [dict merge $b [dco::summary [dict get $b codes] [dict get $b supply lo] [dict get $b supply hi] \\
    [dict get $b vdda_lo_v] [dict get $b vdda_hi_v] [dict get $b mid_code] [dict get $b vdda_v]]]
set j [dco::judge $b $k {{{r}}}]
puts [json::write object {{*}}[dict map {{key v}} $j {{expr {{[lindex $v 2] ? true : false}}}}]]
puts [json::write object {{*}}[dco::verdict $b $k {{{r}}}]]
""")
    met, miss = out.splitlines()[-2:]
    return json.loads(met), json.loads(miss)


def uniform(f0: float, ratio: float, n=8) -> list:
    """n frequencies from f0 to ratio x f0 (exactly, the last) in equal steps."""
    return [f0 + i * f0 * (ratio - 1) / (n - 1) for i in range(n - 1)] + [f0 * ratio]


def one_step(f0: float, mean: float, k: int, first: float, n=8) -> list:
    """Steps of a mean step `mean`: step k at `first` x the mean, the others equal."""
    rest = (mean * (n - 1) - first * mean) / (n - 2)
    steps = [rest] * (n - 1)
    steps[k] = first * mean
    f = [f0]
    for s in steps:
        f.append(f[-1] + s)
    return f


# ---------------------------------------------------------------- the targets, just past their limits
@pytest.mark.parametrize("ratio,ok", [(REF["min_range"] - 1e-4, False), (REF["min_range"], True),
                                      (REF["min_range"] + 1e-4, True)])
def test_range_gate(tmp_path, ratio, ok):
    """fmax / fmin 1.4999 fails (for 1.5); 1.5 and 1.5001 pass; the loop's miss likewise."""
    met, miss = judged(tmp_path, with_codes(case_bench(), uniform(1.0, ratio)), case_ref())
    assert met["range"] is ok and met["monotonic"] and met["step_min"] and met["step_max"]
    assert (miss["range"] == 0) is ok and miss["steps"] == 0 and miss["monotonic"] == 0


@pytest.mark.parametrize("k", [0, 3, 6])
@pytest.mark.parametrize("bound,first,ok", [("step_min", REF["step_min"] - 1e-4, False),
                                            ("step_min", REF["step_min"] + 1e-4, True),
                                            ("step_max", REF["step_max"] + 1e-4, False),
                                            ("step_max", REF["step_max"] - 1e-4, True)])
def test_step_gate_one_step(tmp_path, k, bound, first, ok):
    """One step (first, middle or last) just under step_min or just over step_max x the mean
    step fails while the other six pass; just inside passes."""
    f = one_step(1.2, 0.15, k, first)
    met, miss = judged(tmp_path, with_codes(case_bench(), f), case_ref())
    assert met[bound] is ok and met["range"] and met["monotonic"]
    assert all(met[x] for x in ("step_min", "step_max") if x != bound)
    assert (miss["steps"] == 0) is ok and miss["monotonic"] == 0


@pytest.mark.parametrize("k", range(7))
@pytest.mark.parametrize("step,ok", [(-1e-4, False), (0.0, False), (1e-4, True)])
def test_monotonic_gate_one_step(tmp_path, k, step, ok):
    """One step at -0.0001, 0 or +0.0001 GHz, the rest rising: strictly monotonic only with
    the last (steps of 0.25 GHz: a step of 0 is exactly 0)."""
    f = [1.0 + 0.25 * i for i in range(8)]
    for i in range(k + 1, 8):
        f[i] -= 0.25 - step
    met, miss = judged(tmp_path, with_codes(case_bench(), f), case_ref())
    assert met["monotonic"] is ok and (miss["monotonic"] == 0) is ok


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("factor,ok", [(1.0001, False), (0.9999, True)])
def test_sens_gate(tmp_path, sign, factor, ok):
    """|sens| just over max_ratio x the kit ring's fails, just under passes, either sign."""
    b, k = case_bench(), case_ref()
    want = sign * factor * REF["max_ratio"]["sens"] * abs(k["sens_per_v"])
    f = [b["codes"][str(i)]["f_ghz"] for i in range(8)]
    fm = f[b["mid_code"]]
    span = want * fm * (b["vdda_hi_v"] - b["vdda_lo_v"])
    met, miss = judged(tmp_path, with_codes(b, f, fm - span / 2, fm + span / 2), k)
    assert met["sens"] is ok and (miss["sens"] == 0) is ok
    assert met["range"] and met["monotonic"] and met["step_min"] and met["step_max"]


def test_verdict_sums_its_misses(tmp_path):
    """Range 1.2 (miss 1 - 1.2/1.5 = 0.2), one step at -0.01 GHz, the sensitivity at 2x the
    kit's: every miss, and their total."""
    b, k = case_bench(), case_ref()
    f = uniform(1.0, 1.2)
    f[4] = f[3] - 0.01
    fm = f[b["mid_code"]]
    span = 2 * abs(k["sens_per_v"]) * fm * (b["vdda_hi_v"] - b["vdda_lo_v"])
    met, miss = judged(tmp_path, with_codes(b, f, fm - span / 2, fm + span / 2), k)
    assert not any(met.values())
    assert miss["range"] == pytest.approx(1 - 1.2 / 1.5, rel=1e-4) and miss["monotonic"] == 1
    assert miss["sens"] == pytest.approx(1.0, rel=1e-3) and miss["steps"] > 0
    assert miss["total"] == pytest.approx(miss["range"] + miss["steps"] + miss["monotonic"] + miss["sens"])


def test_summary_definitions(tmp_path):
    """steps, mean step, ratios, range, equal codes (0.49 % apart listed, 0.51 % not),
    sensitivity and power per GHz as bench.json states them."""
    b = case_bench()
    f = [1.0, 1.0049, 1.2, 1.3, 1.40, 1.4071, 1.7, 1.8]
    out = tcl(f"""
set codes {{}}
foreach i {{0 1 2 3 4 5 6 7}} x {{{' '.join(map(str, f))}}} {{
    dict set codes $i [dict create f_ghz $x i_vdda_ua 100.0]
}}
set s [dco::summary $codes {{f_ghz 1.1}} {{f_ghz 1.5}} 1.14 1.26 3 1.2]
puts [json::write object range [dict get $s range] mean [dict get $s mean_step_ghz] \\
    steps [json::write array {{*}}[dict get $s steps_ghz]] ratios [json::write array {{*}}[dict get $s step_ratios]] \\
    eq [json::write string [dict get $s equal_codes]] sens [dict get $s sens_per_v] \\
    ppg [dict get $s power_per_ghz_uw] \\
    mono [dict get $s monotonic]]
""")
    s = json.loads(out)
    steps = [b_ - a for a, b_ in zip(f, f[1:])]
    assert s["steps"] == pytest.approx(steps, abs=1e-6) and s["mean"] == pytest.approx(0.8 / 7, rel=1e-5)
    assert s["ratios"] == pytest.approx([x / (0.8 / 7) for x in steps], rel=1e-5)
    assert s["range"] == pytest.approx(1.8, rel=1e-5) and s["mono"] is True
    assert s["eq"] == "{0 1}"  # 1.0 and 1.0049: 0.49 %; 1.40 and 1.4071: 0.507 %
    assert s["sens"] == pytest.approx(0.4 / 1.3 / 0.12, rel=1e-5)
    assert s["ppg"] == pytest.approx(100.0 * 1.2 / 1.3, rel=1e-5)
    assert b["power_per_ghz_uw"] == pytest.approx(b["codes"]["3"]["e_cycle_fj"], rel=1e-4)


# ---------------------------------------------------------------- the report, one corner failing
def case_build(tmp_path, change=None) -> Path:
    """build/C from the cases (tests/cases/dco_signoff.json, dco_reference.json); change(so)
    edits the signoff dict first."""
    d = tmp_path / "build"
    (d / "ref").mkdir(parents=True)
    so = json.loads((CASES / "dco_signoff.json").read_text())
    if change:
        change(so)
    (d / "signoff.json").write_text(json.dumps(so, indent=1))
    shutil.copy(CASES / "dco_reference.json", d / "ref" / "reference.json")
    return d


def report_targets(tmp_path, change=None) -> dict:
    d = case_build(tmp_path, change)
    out = tmp_path / "r.md"
    p = dco("report", "--cell", CELL, "--build", d, "--out", out, "--svg", tmp_path / "f.svg")
    assert p.returncode == 0, p.stderr
    rows = D._sections(out.read_text())["Targets (specification, section 5.1)"][1:]
    return {(r[0], r[1].split(":")[0].split(",")[0]): r[-1] for r in rows}


def set_f(so, corner, f):
    for i, x in enumerate(f):
        so["bench"][corner]["codes"][str(i)]["f_ghz"] = x
    # the report reads the summary the bench wrote: recompute it as the bench would
    b = so["bench"][corner]
    b["steps_ghz"] = [round(c - a, 6) for a, c in zip(f, f[1:])]
    mean = (f[-1] - f[0]) / 7
    b["mean_step_ghz"] = mean
    b["step_ratios"] = [s / mean for s in b["steps_ghz"]]
    b["range"] = max(f) / min(f)
    b["monotonic"] = all(s > 0 for s in b["steps_ghz"])


@pytest.mark.parametrize("bad", CORNERS)
def test_report_one_corner_step_fails(tmp_path, bad):
    """A step at 0.4999 x the mean at one corner: that corner's step target no, the other's yes."""
    t = report_targets(tmp_path, lambda so: set_f(so, bad, one_step(1.2, 0.15, 2, REF["step_min"] - 1e-4)))
    for c in CORNERS:
        assert t[(c, "smallest step / mean step")] == ("no" if c == bad else "yes")
        assert t[(c, "strictly monotonic in code")] == "yes" and t[(c, "tuning range")] == "yes"


@pytest.mark.parametrize("bad", CORNERS)
def test_report_one_corner_not_monotonic(tmp_path, bad):
    """One code's step negative at one corner only: that corner not monotonic, the other is."""
    def change(so):
        f = [so["bench"][bad]["codes"][str(i)]["f_ghz"] for i in range(8)]
        f[5] = f[4] - 0.01
        set_f(so, bad, f)
    t = report_targets(tmp_path, change)
    for c in CORNERS:
        assert t[(c, "strictly monotonic in code")] == ("no" if c == bad else "yes")


def test_report_of_the_cases_meets_every_target(tmp_path):
    t = report_targets(tmp_path)
    assert set(t.values()) == {"yes"} and len(t) == 5 * len(CORNERS)


def test_report_holds_no_machine_paths_or_times(tmp_path):
    d = case_build(tmp_path)
    out = tmp_path / "r.md"
    assert dco("report", "--cell", CELL, "--build", d, "--out", out, "--svg", tmp_path / "f.svg").returncode == 0
    text = out.read_text() + (tmp_path / "f.svg").read_text()
    assert str(ROOT) not in text and str(tmp_path) not in text and "/tmp" not in text
    assert not re.search(r"\b(run ?time|seconds|elapsed)\b", text, re.I)
    assert "specification, section 5.1" in text and "sections 3.8 and 5.1" in text


# ---------------------------------------------------------------- bad input
def test_unknown_corner_is_named(tmp_path):
    p = dco("bench", "--netlist", CASES / "dco_signoff.json", "--cell", CELL, "--corner", "mos_hot", "--out", tmp_path)
    assert p.returncode != 0 and "unknown corner 'mos_hot'" in p.stderr, p.stderr


def test_missing_netlist_is_named(tmp_path):
    p = dco("bench", "--netlist", tmp_path / "none.spice", "--cell", CELL, "--corner", "mos_tt", "--out", tmp_path)
    assert p.returncode != 0 and f"netlist {tmp_path / 'none.spice'} does not exist" in p.stderr, p.stderr


def fake_netlist(tmp_path, pins="IN OUT T0 T1 T2 VDDA VDD VSS", cell=CELL) -> Path:
    n = tmp_path / "n.spice"
    n.write_text(f"* a netlist\n.subckt {cell} {pins}\n.ends\n")
    return n


@pytest.mark.parametrize("pins,reference,want", [
    ("IN OUT T0 T2 VDDA VDD VSS", False, ".subckt thr_dco_stage has no trim pin T1"),
    ("IN Y T0 T1 T2 VDDA VDD VSS", False, ".subckt thr_dco_stage has no pin OUT"),
    ("A Y VSS VDD", True, None),
])
def test_netlist_pins_are_checked(tmp_path, pins, reference, want):
    cell = "sg13g2_inv_1" if reference else CELL
    n = fake_netlist(tmp_path, pins, cell)
    args = ["reference" if reference else "bench", "--netlist", n, "--cell", cell, "--corner", "mos_tt",
            "--out", tmp_path / "o", "--spec", SPEC_FILE]
    if reference:
        # a pin map naming a pin the kit inverter does not have
        p = dco(*args, "--pin-map", "IN A OUT Z VDDA VDD")
        assert p.returncode != 0 and f"{n}: .subckt sg13g2_inv_1 has no pin Z (for OUT" in p.stderr, p.stderr
        p = dco(*args, "--pin-map", "IN A OUT Y VDDA VDD NOPE X")
        assert p.returncode != 0 and "NOPE is not a pin of thr_dco_stage" in p.stderr, p.stderr
    else:
        p = dco(*args)
        assert p.returncode != 0 and f"{n}: {want}" in p.stderr, p.stderr


def test_netlist_without_the_subckt_is_named(tmp_path):
    n = fake_netlist(tmp_path, cell="other")
    p = dco("bench", "--netlist", n, "--cell", CELL, "--corner", "mos_tt", "--out", tmp_path / "o")
    assert p.returncode != 0 and f"{n}: no .subckt {CELL}" in p.stderr, p.stderr


@pytest.mark.parametrize("old,new,field", [
    ("stages 5", "stages 4", "bench.stages"),
    ("vdda_lo_v 1.14", "vdda_lo_v 1.24", "bench.vdda_lo_v"),
    ("mid_code 3", "mid_code 8", "bench.mid_code"),
    ("corners {mos_tt mos_ss}", "corners {mos_tt mos_hot}", "bench.corners"),
    ("min_range 1.5", "min_range 0.9", "reference.min_range"),
    ("step_max 2.0", "step_max 0.8", "reference.step_max"),
])
def test_broken_spec_names_file_line_and_field(tmp_path, old, new, field):
    src = SPEC_FILE.read_text()
    assert old in src
    path = tmp_path / SPEC_FILE.name
    path.write_text(src.replace(old, new))
    line = next(i for i, ln in enumerate(path.read_text().splitlines(), 1) if new in ln)
    p = dco("bench", "--netlist", fake_netlist(tmp_path), "--cell", CELL, "--corner", "mos_tt", "--out", tmp_path / "o",
            "--spec", path)
    assert p.returncode != 0 and f"{path}:{line}:" in p.stderr and f"field {field}" in p.stderr, p.stderr


def test_spec_of_another_kind_is_named(tmp_path):
    path = ROOT / "cells/thr_inv_x1/thr_inv_x1.spec.tcl"
    p = dco("bench", "--netlist", fake_netlist(tmp_path), "--cell", CELL, "--corner", "mos_tt", "--out", tmp_path / "o",
            "--spec", path)
    assert p.returncode != 0 and re.search(rf"{re.escape(str(path))}:\d+: field bench.kind: not a DCO stage", p.stderr)


@pytest.mark.parametrize("where,keys", [
    ("signoff.json", ["bench", "mos_ss", "codes", "5", "f_ghz"]),
    ("signoff.json", ["bench", "mos_tt", "sens_per_v"]),
    ("ref/reference.json", ["mos_ss", "power_per_ghz_uw"]),
])
def test_report_input_missing_field_names_file_line_and_field(tmp_path, where, keys):
    d = case_build(tmp_path)
    f = d / where
    j = json.loads(f.read_text())
    x = j
    for k in keys[:-1]:
        x = x[k]
    del x[keys[-1]]
    f.write_text(json.dumps(j, indent=1))
    p = dco("report", "--cell", CELL, "--build", d, "--out", tmp_path / "r.md", "--svg", tmp_path / "f.svg")
    assert p.returncode != 0 and re.search(rf"{re.escape(str(f))}:\d+: field {re.escape('.'.join(keys))} is missing",
                                           p.stderr), p.stderr
    assert not (tmp_path / "r.md").exists()


def test_report_input_not_a_number_is_named(tmp_path):
    d = case_build(tmp_path, lambda so: so["bench"]["mos_tt"]["codes"]["2"].update(f_ghz="fast"))
    p = dco("report", "--cell", CELL, "--build", d, "--out", tmp_path / "r.md", "--svg", tmp_path / "f.svg")
    assert p.returncode != 0 and "field bench.mos_tt.codes.2.f_ghz = 'fast' is not a number" in p.stderr, p.stderr
    line = int(re.search(r"signoff\.json:(\d+):", p.stderr).group(1))
    assert '"f_ghz": "fast"' in (d / "signoff.json").read_text().splitlines()[line - 1]


def test_report_missing_reference_is_named(tmp_path):
    d = case_build(tmp_path)
    (d / "ref" / "reference.json").unlink()
    p = dco("report", "--cell", CELL, "--build", d, "--out", tmp_path / "r.md", "--svg", tmp_path / "f.svg")
    assert p.returncode != 0 and f"{d / 'ref' / 'reference.json'} is missing" in p.stderr, p.stderr


def test_nokit(tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    p = dco("bench", "--netlist", fake_netlist(tmp_path), "--cell", CELL, "--corner", "mos_tt", "--out", tmp_path / "o",
            env=env)
    assert p.returncode != 0 and p.stderr.startswith("nokit:"), p.stderr


def test_sourcing_defines_procs_only():
    """`source flow/dco.tcl` (the sizing loop's) prints nothing, exits nothing, defines the procs."""
    proc = subprocess.run(["tclsh"], input="set argv0 flow/loop.tcl\nset argv {}\nsource flow/dco.tcl\n"
                          "puts [lsort [info procs dco::*]]\n", capture_output=True, text=True, cwd=ROOT)
    assert proc.returncode == 0 and proc.stderr == ""
    assert {"::dco::verdict", "::dco::bench", "::dco::report", "::dco::judge"} <= set(proc.stdout.split())


# ---------------------------------------------------------------- the benches of record (make)
def need(*paths):
    missing = [str(Path(p).relative_to(ROOT)) for p in paths if not Path(p).is_file()]
    if missing:
        pytest.fail(f"missing {', '.join(missing)}: run `make` first")


def records() -> tuple:
    need(BUILD / CELL / "signoff.json", BUILD / CELL / "ref" / "reference.json")
    return (json.loads((BUILD / CELL / "signoff.json").read_text()),
            json.loads((BUILD / CELL / "ref" / "reference.json").read_text()))


def test_bench_recorded_every_corner():
    so, ref = records()
    assert sorted(so["bench"]) == sorted(CORNERS) and sorted(ref) == sorted(CORNERS)
    for c in CORNERS:
        b, k = so["bench"][c], ref[c]
        assert b["netlist"] == str(NETLIST.relative_to(ROOT)) and k["netlist"] == str(KIT_NETLIST.relative_to(ROOT))
        assert b["cell"] == CELL and k["cell"] == REF["cell"] and b["corner"] == c == k["corner"]
        assert sorted(b["codes"], key=int) == [str(i) for i in range(8)] and list(k["codes"]) == ["0"]
        assert b["trim_pins"] == ["T0", "T1", "T2"] and k["trim_pins"] == [] and k["pin_map"] == REF["pin_map"]


def test_report_is_what_make_writes(tmp_path):
    records()
    out, svg = tmp_path / f"{CELL}.md", tmp_path / f"{CELL}.freq.svg"
    p = dco("report", "--cell", CELL, "--build", BUILD / CELL, "--out", out, "--svg", svg)
    assert p.returncode == 0, p.stderr
    assert out.read_text() == REPORT.read_text()
    assert svg.read_text() == SVG.read_text()


def test_kit_ring_bench_reproducible_at_any_job_count(tmp_path):
    """The kit ring at mos_tt run here, one and three runs at once: the same bench.json,
    and the record's."""
    _, ref = records()
    need(KIT_NETLIST)
    got = []
    for j in (1, 3):
        p = dco("reference", "--netlist", KIT_NETLIST, "--cell", REF["cell"], "--corner", "mos_tt", "--out",
                tmp_path / f"j{j}", "--spec", SPEC_FILE, "--jobs", j)
        assert p.returncode == 0, p.stderr
        got.append(json.loads((tmp_path / f"j{j}" / "bench.json").read_text()))
    assert got[0] == got[1] == ref["mos_tt"]


def test_cut_trim_bit_gives_codes_of_one_frequency(tmp_path):
    """Our extracted netlist with the gate of the T0 device tied to VSS (the trim bit cut):
    codes 0 and 1, 2 and 3, 4 and 5, 6 and 7 give one frequency each, and the ring is no longer
    strictly monotonic (specification, section 5.1)."""
    need(NETLIST)
    text = NETLIST.read_text().replace("\n+", " ")
    ports = D.F.ports(NETLIST, CELL)
    lines, hits = [], 0
    for ln in text.splitlines():
        w = ln.split()
        if w and w[0][0] in "Xx" and len(w) > 5 and w[2] == "T0" and "sg13_lv_nmos" in w:
            w[2] = "VSS"
            ln, hits = " ".join(w), hits + 1
        lines.append(ln)
    assert hits >= 1 and "T0" in ports
    cut = tmp_path / "cut.spice"
    cut.write_text("\n".join(lines) + "\n")
    p = dco("bench", "--netlist", cut, "--cell", CELL, "--corner", "mos_tt", "--out", tmp_path / "b", "--jobs", 2)
    assert p.returncode == 0, p.stderr
    b = json.loads((tmp_path / "b" / "bench.json").read_text())
    assert b["equal_codes"] == [[0, 1], [2, 3], [4, 5], [6, 7]] and b["monotonic"] is False


# ---------------------------------------------------------------- the independent re-measure
@pytest.fixture(scope="module")
def measured():
    so, ref = records()
    need(NETLIST, KIT_NETLIST, REPORT)
    run = BUILD / "dco_check"
    shutil.rmtree(run, ignore_errors=True)
    return D.measure(run, CELL, NETLIST, KIT_NETLIST, D.guesses_from_bench(so, ref))


def failing(checks) -> dict:
    return {c["id"]: c for c in checks if not c["ok"]}


def test_bench_figures_agree(measured):
    so, ref = records()
    checks = D.compare_json(measured, so, ref, CELL)
    ids = {c["id"] for c in checks}
    for c in CORNERS:
        for side in ("ours", "kit"):
            codes = range(8) if side == "ours" else [0]
            assert {f"{CELL}.json.{c}.{side}.{i}.{k}" for i in codes for k in D.KEYS} <= ids
            assert {f"{CELL}.json.{c}.{side}.{k}"
                    for k in ("f_lo_ghz", "f_hi_ghz", "sens_per_v", "power_per_ghz_uw")} <= ids
    bad = failing(checks)
    assert not bad, "\n".join(f"{k}: bench {c['printed']}, independent {c['measured']} ({c['how']})"
                              for k, c in bad.items())


def test_report_figures_agree(measured):
    bad = failing(D.compare_report(measured, REPORT.read_text(), CELL))
    assert not bad, "\n".join(f"{k}: printed {c['printed']}, independent {c['measured']} ({c['how']})"
                              for k, c in bad.items())


def test_every_printed_figure_is_compared(measured):
    """Every row of each corner's code table (every code and the kit ring, every column), every
    row of the table beside the kit ring and every target is compared."""
    checks = D.compare_report(measured, REPORT.read_text(), CELL)
    ids = {c["id"] for c in checks}
    rep = D.parse_report(REPORT.read_text(), CELL)
    for c, code in rep["codes"]:
        for k in D.KEYS:
            assert f"{CELL}.report.{c}.{code}.{k}" in ids
    assert len(rep["beside"]) == 10 * len(CORNERS) and len(rep["targets"]) == 5 * len(CORNERS)
    n_beside = {i for i in ids if ".beside." in i}
    # f at three codes, range, mean step, f at lo and at hi, sens, power per GHz, equal codes
    assert len(n_beside) == 10 * len(CORNERS)
    assert len({i for i in ids if ".target." in i and i.endswith(".met")}) == 5 * len(CORNERS)


def planted(text: str, corner: str, row: str, col: str, new) -> str:
    """The report with one cell of a corner's code table replaced (new: a function of its text)."""
    out, hits, cur, header = [], 0, None, None
    for ln in text.splitlines():
        if ln.startswith("## "):
            cur, header = ln[3:], None
        elif cur == corner and ln.startswith("| code |"):
            header = [x.strip() for x in ln.strip().strip("|").split("|")]
        elif cur == corner and header and ln.startswith("| ") and not ln.startswith("|---"):
            cells = [x.strip() for x in ln.strip().strip("|").split("|")]
            if cells[0] == row:
                i = header.index(col)
                cells[i] = new(cells[i])
                ln, hits = "| " + " | ".join(cells) + " |", hits + 1
        out.append(ln)
    assert hits == 1, (corner, row, col)
    return "\n".join(out) + "\n"


def scaled(factor):
    return lambda s: f"{float(s) * factor:.{len(s.split('.')[1]) if '.' in s else 0}f}"


@pytest.mark.parametrize("factor", [2.0, 0.5])
@pytest.mark.parametrize("col,key", [("f (GHz)", "f_ghz"), ("energy per cycle (fJ)", "e_cycle_fj"),
                                     ("I(VDDA) (uA)", "i_vdda_ua"), ("peak I(VDDA) (uA)", "ipeak_ua"),
                                     ("period (ps)", "period_ps")])
@pytest.mark.parametrize("row", ["0", str(SPEC["bench"]["mid_code"]), "7", f"{REF['cell']} ring"])
def test_planted_scaled_figure_fails(measured, row, col, key, factor):
    c = CORNERS[0]
    bad = failing(D.compare_report(measured, planted(REPORT.read_text(), c, row, col, scaled(factor)), CELL))
    code = "kit" if row.endswith(" ring") else row
    assert f"{CELL}.report.{c}.{code}.{key}" in bad, sorted(bad)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("a,b", [("0", "7"), ("3", "4"), ("6", "7")])
def test_planted_swapped_codes_fail(measured, corner, a, b):
    """Two codes' frequencies swapped in the report (neighbours or ends) fail at both codes;
    in the bench JSON as well."""
    text = REPORT.read_text()
    fa = next(r for k, r in D.parse_report(text, CELL)["codes"].items() if k == (corner, a))["f (GHz)"]
    fb = next(r for k, r in D.parse_report(text, CELL)["codes"].items() if k == (corner, b))["f (GHz)"]
    text = planted(planted(text, corner, a, "f (GHz)", lambda s: fb), corner, b, "f (GHz)", lambda s: fa)
    bad = failing(D.compare_report(measured, text, CELL))
    assert {f"{CELL}.report.{corner}.{a}.f_ghz", f"{CELL}.report.{corner}.{b}.f_ghz"} <= set(bad)
    so, ref = records()
    so = json.loads(json.dumps(so))
    x = so["bench"][corner]["codes"]
    x[a], x[b] = x[b], x[a]
    bad = failing(D.compare_json(measured, so, ref, CELL))
    assert {f"{CELL}.json.{corner}.ours.{a}.f_ghz", f"{CELL}.json.{corner}.ours.{b}.f_ghz"} <= set(bad)


def test_planted_corners_swapped_fail(measured):
    so, ref = records()
    so = json.loads(json.dumps(so))
    so["bench"][CORNERS[0]], so["bench"][CORNERS[1]] = so["bench"][CORNERS[1]], so["bench"][CORNERS[0]]
    bad = failing(D.compare_json(measured, so, ref, CELL))
    assert all(f"{CELL}.json.{c}.ours.{i}.f_ghz" in bad for c in CORNERS for i in range(8))


@pytest.mark.parametrize("key", ["sens_per_v", "power_per_ghz_uw", "f_lo_ghz", "f_hi_ghz"])
@pytest.mark.parametrize("side", ["ours", "kit"])
def test_planted_json_figure_x2_fails(measured, key, side):
    so, ref = records()
    so, ref = json.loads(json.dumps(so)), json.loads(json.dumps(ref))
    c = CORNERS[0]
    (so["bench"][c] if side == "ours" else ref[c])[key] *= 2
    assert f"{CELL}.json.{c}.{side}.{key}" in failing(D.compare_json(measured, so, ref, CELL))


def beside_planted(text, corner, label_start, col, new):
    out, hits, cur = [], 0, None
    for ln in text.splitlines():
        if ln.startswith("## "):
            cur = ln[3:]
        elif cur == "Beside the kit ring" and ln.startswith(f"| {corner} | {label_start}"):
            cells = [x.strip() for x in ln.strip().strip("|").split("|")]
            cells[col] = new(cells[col])
            ln, hits = "| " + " | ".join(cells) + " |", hits + 1
        out.append(ln)
    assert hits == 1
    return "\n".join(out) + "\n"


@pytest.mark.parametrize("label,check,col", [
    *[(lab, chk, col) for lab, chk in (("supply sensitivity", "sens"), ("power per GHz", "power_per_ghz"),
                                       (f"f at VDDA {SPEC['bench']['vdda_lo_v']:g} V", "f_lo"),
                                       (f"f at VDDA {SPEC['bench']['vdda_hi_v']:g} V", "f_hi")) for col in (2, 3)],
    ("tuning range", "range", 2), ("mean step", "mean_step", 2)])
def test_planted_beside_figure_x2_fails(measured, label, check, col):
    """A figure beside the kit ring x2 (ours, column 2, or the kit ring's, column 3) fails."""
    c = CORNERS[0]
    text = REPORT.read_text()
    bad = failing(D.compare_report(measured, beside_planted(text, c, label, col, scaled(2.0)), CELL))
    assert f"{CELL}.report.{c}.beside.{check}" in bad, sorted(bad)


@pytest.mark.parametrize("corner", CORNERS)
def test_planted_met_flipped_fails(measured, corner):
    """Each target's printed verdict flipped: that verdict fails against the spec's limit."""
    text = REPORT.read_text()
    rows = [ln for ln in text.splitlines()
            if ln.startswith(f"| {corner} | ") and ln.rstrip().endswith(("| yes |", "| no |"))]
    assert len(rows) == 5
    for ln in rows:
        flipped = ln[:-len("yes |")] + "no |" if ln.endswith("yes |") else ln[:-len("no |")] + "yes |"
        bad = failing(D.compare_report(measured, text.replace(ln, flipped), CELL))
        assert any(k.startswith(f"{CELL}.report.{corner}.target.") and k.endswith(".met") for k in bad), ln


def test_planted_kit_and_ours_swapped_fails(measured):
    """The kit ring's row and code 0's row swapped: both fail."""
    c = CORNERS[0]
    text = REPORT.read_text()
    rep = D.parse_report(text, CELL)["codes"]
    kit, ours = rep[(c, "kit")], rep[(c, "0")]
    for col in ("f (GHz)", "energy per cycle (fJ)"):
        text = planted(text, c, "0", col, lambda s, v=kit[col]: v)
        text = planted(text, c, f"{REF['cell']} ring", col, lambda s, v=ours[col]: v)
    bad = failing(D.compare_report(measured, text, CELL))
    assert {f"{CELL}.report.{c}.0.f_ghz", f"{CELL}.report.{c}.kit.f_ghz", f"{CELL}.report.{c}.0.e_cycle_fj",
            f"{CELL}.report.{c}.kit.e_cycle_fj"} <= set(bad)
