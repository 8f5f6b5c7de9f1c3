"""The PFD bench (flow/pfd/bench.py, pfd_tran.sp), its report (flow/pfd/report.py) and the
independent re-measure of the report (tests/independent/figures/pfd_check.py, its own deck
pfd_edges.sp).

Every PFD limit of flow/gates.py is fed a case just past it on each side. The bench runs on
thr_pfd's schematic (flow/pfd/schematic.py: the CDL as an ngspice netlist) until its layout
exists, and on the kit-cell PFD extracted from the kit GDS; a planted fault (the DN flip-flop's
reset devices' gates tied to VSS: the reset path cut) must raise Stuck. A report built here
from those runs (at mos_tt, over pfd_check.py's phases) is re-measured independently, and
planted reports (a figure x2 or x0.5, an edge or sense swapped, a min taken for a max, a
target flipped) must fail that comparison."""
import importlib.util
import json
import re
import shutil
import sys
import xml.etree.ElementTree as ET

import pytest
from conftest import BUILD, ROOT, spec

sys.path.insert(0, str(ROOT / "flow"))
sys.path.insert(0, str(ROOT / "tests/independent/figures"))
import gates  # noqa: E402
import pfd_check as P  # noqa: E402


def _load(name, path):
    s = importlib.util.spec_from_file_location(name, ROOT / path)
    m = importlib.util.module_from_spec(s)
    s.loader.exec_module(m)
    return m


PB = _load("pfd_bench", "flow/pfd/bench.py")
PR = _load("pfd_report", "flow/pfd/report.py")
SCH = _load("pfd_schematic", "flow/pfd/schematic.py")

CELL = "thr_pfd"
SPEC = spec(CELL)
REF = SPEC["reference"]
# The runs of these tests: the check's phases (it must find each in the printed table), one corner.
DEV_CORNER = "mos_tt"
DEV_SPEC = {**SPEC, "bench": {**SPEC["bench"], "phases_ps": list(P.PHASES_PS), "corners": [DEV_CORNER]}}
DEV = BUILD / "test_pfd"
CUT = {"MND_RST": "VSS", "MPD_RST": "VSS"}  # the DN flip-flop's reset devices held off / on: no reset


# ---------------------------------------------------------------- the gates, just past their limits
@pytest.mark.parametrize("gain,ok", [(REF["gain_min"] - 0.001, False), (REF["gain_min"] + 0.001, True),
                                     (REF["gain_max"] + 0.001, False), (REF["gain_max"] - 0.001, True)])
def test_gain_gate(gain, ok):
    """Gain 0.899 and 1.101 fail (for 0.9..1.1), 0.901 and 1.099 pass."""
    assert gates.in_range(gain, REF["gain_min"], REF["gain_max"]) is ok


PHASES = [-400.0, -200.0, -50.0, -5.0, 0.0, 5.0, 50.0, 200.0, 400.0]


@pytest.mark.parametrize("i", [i for i, p in enumerate(PHASES) if p])
def test_sign_gate_one_point_flipped(i):
    nets = list(PHASES)
    assert gates.pfd_sign_ok(PHASES, nets)
    nets[i] = -nets[i]
    assert not gates.pfd_sign_ok(PHASES, nets)
    nets[i] = 0.0  # no pulse difference where there is a phase: not the right sign either
    assert not gates.pfd_sign_ok(PHASES, nets)
    nets[i] = 1e-9 if PHASES[i] > 0 else -1e-9
    assert gates.pfd_sign_ok(PHASES, nets)


@pytest.mark.parametrize("i", range(1, len(PHASES)))
def test_monotonic_gate_one_point_below_its_neighbour(i):
    nets = list(PHASES)
    nets[i] = nets[i - 1]  # flat is non-decreasing
    assert gates.pfd_monotonic(PHASES, nets)
    nets[i] = nets[i - 1] - 1e-6
    assert not gates.pfd_monotonic(PHASES, nets)
    # the order of the points does not matter, the phases do
    assert not gates.pfd_monotonic(PHASES[::-1], nets[::-1])


@pytest.mark.parametrize("sign", [+1, -1])
def test_point_gate_half_the_ideal(sign):
    p = sign * 20.0
    assert gates.pfd_point_ok(p, p * 0.501) and not gates.pfd_point_ok(p, p * 0.499)
    assert not gates.pfd_point_ok(p, -p) and not gates.pfd_point_ok(0.0, 0.0)


@pytest.mark.parametrize("sign", [+1, -1])
def test_dead_zone_definition(sign):
    """A point just under half the ideal at the smallest |phase| moves the dead zone to the
    next |phase|; just over it keeps it at the smallest; a failing largest point gives None."""
    nets = list(PHASES)
    i = PHASES.index(sign * 5.0)
    nets[i] = sign * 2.49
    assert PB.dead_zone(PHASES, nets) == 50.0
    nets[i] = sign * 2.51
    assert PB.dead_zone(PHASES, nets) == 5.0
    nets[PHASES.index(sign * 400.0)] = sign * 199.0
    assert PB.dead_zone(PHASES, nets) is None


def test_dead_zone_gate():
    lim = REF["dead_zone_ps"]
    assert not gates.at_most(lim + 0.01, lim) and gates.at_most(lim - 0.01, lim) and gates.at_most(lim, lim)
    assert not gates.at_most(None, lim)


@pytest.mark.parametrize("key", ["min_pulse", "ref_up", "energy", "area"])
def test_ratio_gates(key):
    """Ours at 1.0001x the kit PFD's limit ratio fails, 0.9999x passes."""
    lim, kit = REF["max_ratio"][key], 123.4
    assert not gates.ratio_ok(kit * lim * 1.0001, kit, lim)
    assert gates.ratio_ok(kit * lim * 0.9999, kit, lim)


def test_stuck_gate():
    vdd, period = 1.2, 2000.0
    assert gates.output_stuck(vdd / 2 + 1e-3, vdd, 150.0, period)
    assert not gates.output_stuck(vdd / 2 - 1e-3, vdd, 150.0, period)
    assert gates.output_stuck(0.0, vdd, period, period)
    assert not gates.output_stuck(0.0, vdd, period - 1e-3, period)
    assert not gates.output_stuck(0.0, vdd, None, period)


# ---------------------------------------------------------------- the figures' definitions
def synthetic(gain=0.95, offset=3.0, pulse=150.0):
    out = []
    for p in PHASES:
        net = gain * p + offset
        up, dn = (pulse + net, pulse) if net > 0 else (pulse, pulse - net)
        out.append({"phase_ps": p, "up_ps": up, "dn_ps": dn, "net_ps": net, "ref_up_ps": 100.0 + p / 1000,
                    "fb_dn_ps": 90.0 + p / 1000, "energy_fj": 70.0 + abs(p), "ipeak_ua": 300.0 + abs(p)})
    return out


def test_figures_definitions():
    f = PB.figures(synthetic())
    assert f["gain"] == pytest.approx(0.95, abs=1e-9)
    assert f["min_pulse_ps"] == 153.0 and f["min_pulse_of"] == "UP"
    assert f["ref_up_ps"] == 100.2 and f["fb_dn_ps"] == pytest.approx(89.8)
    assert f["energy_fj"] == 70.0 and f["ipeak_ua"] == 300.0
    # the 3 ps offset leaves -5 ps at -1.75 ps, under half the phase: the dead zone is the next |phase|
    assert f["sign_ok"] and f["monotonic"] and f["dead_zone_ps"] == 50.0
    assert PB.figures(synthetic(offset=0.0))["dead_zone_ps"] == 5.0
    # the gain is fitted within +-200 ps only: a bent tail does not move it
    tr = synthetic()
    tr[0]["net_ps"] = tr[-1]["net_ps"] = 0.0
    assert PB.figures(tr)["gain"] == pytest.approx(0.95, abs=1e-9)
    assert PB.figures(synthetic(offset=-3.0))["min_pulse_of"] == "DN"


def judged(**o_over):
    o = {"gain": 1.0, "sign_ok": True, "monotonic": True, "dead_zone_ps": 5.0, "min_pulse_ps": 100.0,
         "ref_up_ps": 100.0, "energy_fj": 100.0, "stuck": False, **o_over}
    k = {"min_pulse_ps": 100.0, "ref_up_ps": 100.0, "energy_fj": 100.0}
    return {key: m for key, (_, m) in PR.judge(SPEC, o, k).items() if m is not None}


@pytest.mark.parametrize("over,key", [
    ({"gain": 0.899}, "gain"), ({"gain": 1.101}, "gain"), ({"sign_ok": False}, "sign_ok"),
    ({"monotonic": False}, "monotonic"), ({"dead_zone_ps": 5.01}, "dead_zone_ps"),
    ({"dead_zone_ps": None}, "dead_zone_ps"),
    ({"min_pulse_ps": 100.01}, "min_pulse_ps"), ({"ref_up_ps": 100.01}, "ref_up_ps"),
    ({"energy_fj": 100.01}, "energy_fj"), ({"stuck": True}, "stuck")])
def test_report_judges_through_the_gates(over, key):
    """The report's met column: each figure just past its target fails, and only it."""
    assert all(judged().values())
    j = judged(**over)
    assert not j[key] and all(v for k, v in j.items() if k != key)


# ---------------------------------------------------------------- bad input
def test_spec_phases_need_zero_and_the_delay_points():
    for drop in (0.0, 200.0, -200.0):
        bad = {**SPEC, "bench": {**SPEC["bench"], "phases_ps": [p for p in SPEC["bench"]["phases_ps"] if p != drop]}}
        with pytest.raises(ValueError, match=r"field bench\.phases_ps lacks"):
            PB.conditions(bad)


def test_reference_cells_must_read_flop_flop_nand():
    bad = {**SPEC, "reference": {**REF, "cells": ["sg13g2_dfrbp_1", "sg13g2_nand2_1", "sg13g2_dfrbp_1"]}}
    with pytest.raises(ValueError, match=r"field reference\.cells"):
        PB.kit_cells(bad)


def test_thr_jobs_must_be_a_count(monkeypatch):
    monkeypatch.setenv("THR_JOBS", "0")
    with pytest.raises(ValueError, match="THR_JOBS"):
        PB.jobs()
    monkeypatch.setenv("THR_JOBS", "2")
    assert PB.jobs() == 2
    monkeypatch.delenv("THR_JOBS")
    assert PB.jobs() == 3


def test_netlist_without_the_pins_is_refused(tmp_path):
    nl = tmp_path / "x.spice"
    nl.write_text(".subckt thr_pfd REF FB UP VDD VSS\n.ends\n")
    with pytest.raises(ValueError, match=r"x\.spice: \.subckt thr_pfd pins"):
        PB.bench(nl, CELL, "mos_tt", tmp_path / "b", DEV_SPEC)


def test_unknown_gate_device_is_refused(tmp_path):
    with pytest.raises(ValueError, match="no device MXX"):
        SCH.cdl_to_spice(ROOT / "cells/thr_pfd/thr_pfd.cdl", CELL, tmp_path / "x.spice", {"MXX": "VSS"})


def test_deck_fill(tmp_path):
    """One .meas block per measured cycle, one thread, the ramps from the slew, FB delayed by
    the phase, the load on both outputs, the pins by name."""
    nl = SCH.cdl_to_spice(ROOT / "cells/thr_pfd/thr_pfd.cdl", CELL, tmp_path / "thr_pfd.spice")
    c = PB.conditions(SPEC)
    deck = PB.fill(nl, CELL, "mos_ss", -50.0, c, {})
    n = c["cycles"] - c["settle"]
    for m in PB.CYCLE_MEAS:
        assert len(re.findall(rf"^\.meas tran {m}\d+ ", deck, re.M)) == n, m
    assert "set num_threads=1" in deck and ".lib cornerMOSlv.lib mos_ss" in deck
    assert f"slew={c['slew_ps']:g}p" in deck and "tramp={slew/0.6}" in deck and "phase=-50p" in deck
    assert re.search(r"^Vfb\s+fb\s+0 PULSE\(0 \{vdd\} \{t0\+phase\}", deck, re.M)
    assert re.search(r"^Cup up 0 \{load\}$", deck, re.M) and re.search(r"^Cdn dn 0 \{load\}$", deck, re.M)
    assert f"load={c['load_ff']:g}f" in deck
    assert re.search(r"^Xdut ref fb up dn vdd 0 thr_pfd$", deck, re.M)


# ---------------------------------------------------------------- runs: ours (schematic), the kit PFD
DEV_REPORT = DEV / "report" / f"{CELL}.md"


def dev_text() -> str:
    return DEV_REPORT.read_text()


@pytest.fixture(scope="module")
def dev():
    shutil.rmtree(DEV, ignore_errors=True)
    nl = SCH.cdl_to_spice(ROOT / "cells/thr_pfd/thr_pfd.cdl", CELL, DEV / "sch" / f"{CELL}.spice")
    ours = PB.bench_cell(nl, CELL, [DEV_CORNER], DEV / "ours", DEV_SPEC)
    ref = PB.reference(DEV_SPEC, DEV / "ref")
    PR.write(CELL, DEV_SPEC, DEV / "ours", DEV / "ref", None, DEV_REPORT)
    return {"ours": ours[DEV_CORNER], "kit": ref["corners"][DEV_CORNER], "ref": ref, "netlist": nl}


@pytest.mark.parametrize("side", ["ours", "kit"])
def test_both_pfds_work(dev, side):
    r = dev[side]
    assert not r["stuck"] and r["sign_ok"] and r["monotonic"]
    assert gates.in_range(r["gain"], REF["gain_min"], REF["gain_max"])
    assert r["min_pulse_ps"] > 0 and r["ref_up_ps"] > 0 and r["energy_fj"] > 0
    # every measured cycle alike: the first `settle` periods were enough
    for p in r["transfer"]:
        for key in ("up_ps", "dn_ps"):
            vals = [x[key] for x in p["cycles"]]
            assert max(vals) - min(vals) < 0.01, (p["phase_ps"], key, vals)
    assert json.loads((DEV / ("ours" if side == "ours" else "ref") / DEV_CORNER / "bench.json").read_text()) == r


def test_phase_sense(dev):
    """REF leading (phase > 0) makes UP the wider pulse, by about the phase."""
    by = {p["phase_ps"]: p for p in dev["ours"]["transfer"]}
    assert by[200.0]["up_ps"] - by[200.0]["dn_ps"] == pytest.approx(200.0, abs=5.0)
    assert by[-200.0]["dn_ps"] - by[-200.0]["up_ps"] == pytest.approx(200.0, abs=5.0)


def test_kit_pfd_wired_as_stated(dev):
    """The wrapper: two flops, CLK on REF / FB, D high, Q on UP / DN, RESET_B from the NAND of UP and DN."""
    nl = PB.Path(dev["ref"]["netlist"])
    text = nl.read_text()
    flop, nand = PB.kit_cells(SPEC)
    pins = {c: PB.spice.subckt_pins(nl, c) for c in (flop, nand)}
    body = re.search(rf"^\.subckt {PB.KIT_PFD} (.*?)$(.*?)^\.ends", text, re.M | re.S)
    assert body.group(1).split() == list(PB.PINS)
    inst = {w[0]: dict(zip(pins[w[-1]], w[1:-1])) for w in (ln.split() for ln in body.group(2).splitlines()) if w}
    assert inst["Xup"]["CLK"] == "REF" and inst["Xup"]["Q"] == "UP" and inst["Xup"]["D"] == "VDD"
    assert inst["Xdn"]["CLK"] == "FB" and inst["Xdn"]["Q"] == "DN" and inst["Xdn"]["D"] == "VDD"
    assert inst["Xup"]["RESET_B"] == inst["Xdn"]["RESET_B"] == inst["Xrst"]["Y"]
    assert {inst["Xrst"]["A"], inst["Xrst"]["B"]} == {"UP", "DN"}
    assert dev["ref"]["area_um2"] == pytest.approx(sum(PB.kit_lef_area(c) for c in REF["cells"]))


def test_cut_reset_is_stuck(tmp_path):
    """The reset path cut (the DN flip-flop's reset devices held at VSS) raises Stuck naming
    the output, and bench.json records it."""
    nl = SCH.cdl_to_spice(ROOT / "cells/thr_pfd/thr_pfd.cdl", CELL, tmp_path / "cut" / f"{CELL}.spice", CUT)
    few = {**DEV_SPEC, "bench": {**DEV_SPEC["bench"], "phases_ps": [-200.0, 0.0, 200.0]}}
    with pytest.raises(PB.Stuck, match=r"thr_pfd at mos_tt: stuck output.*\bDN at phase"):
        PB.bench(nl, CELL, "mos_tt", tmp_path / "b", few)
    res = json.loads((tmp_path / "b/bench.json").read_text())
    assert res["stuck"] and "gain" not in res


# ---------------------------------------------------------------- the report
def test_report_states_conditions_and_every_figure(dev):
    text = dev_text()
    rep = P.parse_report(text)
    b = SPEC["bench"]
    assert (rep["period_ps"], rep["slew_ps"], rep["load_ff"], rep["cycles"], rep["settle"]) == \
        (b["period_ps"], b["slew_ps"], b["load_ff"], b["cycles"], b["settle"])
    assert f"Load: {b['load_ff']:g} fF on each of UP and DN." in text
    assert "(.subckt thr_pfd), the hand-written CDL schematic (no layout yet: no parasitics)." in text
    with pytest.raises(ValueError, match="neither a Magic extraction"):
        PR.netlist_kind(ROOT / "cells/thr_pfd/thr_pfd.cdl")
    assert PR.netlist_kind(dev["ref"]["netlist"]).startswith("Magic's extraction")
    assert rep["corners"] == [DEV_CORNER]
    keys = {k for _, k in rep["figures"]}
    assert keys == {"gain", "sign_ok", "monotonic", "dead_zone_ps", "min_pulse_ps", "ref_up_ps", "fb_dn_ps",
                    "energy_fj", "ipeak_ua", "stuck"}
    assert sorted(rep["transfer"][DEV_CORNER]) == sorted(P.PHASES_PS)
    assert "open" == rep["area"]["met"] and rep["area"]["ours"] == "no layout yet"


def test_report_area_given(dev, tmp_path):
    ours, ref = PR.load(DEV / "ours", DEV / "ref", [DEV_CORNER])
    lim, kit = REF["max_ratio"]["area"], dev["ref"]["area_um2"]
    for area, met in ((kit * lim * 1.001, "no"), (kit * lim * 0.999, "yes")):
        text = PR.report(CELL, DEV_SPEC, ours, ref, area)
        row = next(ln for ln in text.splitlines() if ln.startswith("| area (um2) |"))
        assert row.endswith(f"| {met} |"), row


def test_transfer_svg(dev):
    root = ET.parse(DEV_REPORT.parent / f"{CELL}.transfer.svg").getroot()
    ns = "{http://www.w3.org/2000/svg}"
    lines = root.findall(f"{ns}polyline")
    assert len(lines) == 2  # ours and the kit PFD's, one corner
    assert all(len(pl.get("points").split()) == len(P.PHASES_PS) for pl in lines)
    assert f"![UP-DN against phase]({CELL}.transfer.svg)" in dev_text()


# ---------------------------------------------------------------- independent re-measure
@pytest.fixture(scope="module")
def measured(dev):
    run = BUILD / "test_pfd_check"
    shutil.rmtree(run, ignore_errors=True)
    return P.measure(run, dev_text())


def failing(measured, text) -> set:
    return {c["id"] for c in P.compare(measured, text) if not c["ok"]}


def test_report_agrees_with_independent_measure(measured):
    checks = P.compare(measured, dev_text())
    bad = [f"{c['id']}: printed {c['printed']}, independent {c['measured']} ({c['how']})"
           for c in checks if not c["ok"]]
    assert not bad, "\n".join(bad)


def test_every_figure_is_compared(measured):
    ids = {c["id"] for c in P.compare(measured, dev_text())}
    c = DEV_CORNER
    for side in ("ours", "kit"):
        base = f"pfd.{c}.{side}"
        assert {f"{base}.{k}" for k in ("gain", "gain.table", "sign_ok", "monotonic", "dead_zone_ps", "min_pulse_ps",
                                        "ref_up_ps", "fb_dn_ps", "energy_fj", "ipeak_ua", "stuck")} <= ids
        assert {f"{base}.transfer.{p:g}.{k}" for p in P.PHASES_PS for k in ("up", "dn", "net")} <= ids
    assert {f"pfd.{c}.ratio.{k}" for k in ("min_pulse_ps", "ref_up_ps", "fb_dn_ps", "energy_fj", "ipeak_ua", "gain",
                                           "dead_zone_ps")} <= ids
    assert {f"pfd.{c}.met.{k}" for k in ("gain", "sign_ok", "monotonic", "dead_zone_ps", "min_pulse_ps", "ref_up_ps",
                                         "energy_fj", "stuck")} <= ids
    assert {"pfd.area.kit", "pfd.area.ours", "pfd.area.met"} <= ids


SECTIONS = [f"Transfer at {DEV_CORNER}"]


def test_no_unchecked_section():
    """A new section (new figures) fails here until pfd_check.py compares them too."""
    assert re.findall(r"^## (.*)$", dev_text(), re.M) == SECTIONS


# planted reports
def figure_row(text, corner, label_start):
    return next(ln for ln in text.splitlines() if ln.startswith(f"| {corner} | {label_start}"))


def plant(text, corner, label_start, col, fn) -> str:
    """The figures table's row (corner, figure) with column col (2 ours, 3 kit, 4 ratio, 6 met) replaced."""
    row = figure_row(text, corner, label_start)
    cells = P._cells(row)
    cells[col] = fn(cells[col])
    return text.replace(row, "| " + " | ".join(cells) + " |")


def scaled(s: str, f: float) -> str:
    m = re.match(r"([-\d.]+)(.*)", s)
    d = len(m.group(1).split(".")[1]) if "." in m.group(1) else 0
    return f"{float(m.group(1)) * f:.{d}f}{m.group(2)}"


LABELS = {"gain": "gain, UP-DN", "min_pulse_ps": "minimum pulse", "ref_up_ps": "REF->UP", "fb_dn_ps": "FB->DN",
          "energy_fj": "energy per cycle", "ipeak_ua": "peak I(VDD)"}


@pytest.mark.parametrize("factor", [2.0, 0.5], ids=["x2", "x0.5"])
@pytest.mark.parametrize("key", sorted(LABELS))
@pytest.mark.parametrize("side,col", [("ours", 2), ("kit", 3)])
def test_planted_scaled_figure_fails(measured, key, side, col, factor):
    text = plant(dev_text(), DEV_CORNER, LABELS[key], col, lambda s: scaled(s, factor))
    assert f"pfd.{DEV_CORNER}.{side}.{key}" in failing(measured, text)


@pytest.mark.parametrize("key", ["min_pulse_ps", "ref_up_ps", "energy_fj", "gain"])
def test_planted_ratio_fails(measured, key):
    text = plant(dev_text(), DEV_CORNER, LABELS[key], 4, lambda s: scaled(s, 2.0))
    assert f"pfd.{DEV_CORNER}.ratio.{key}" in failing(measured, text)


@pytest.mark.parametrize("side,col", [("ours", 2), ("kit", 3)])
def test_planted_delay_to_the_other_edge_fails(measured, dev, side, col):
    """REF->UP taken to UP's fall (its rise plus the pulse width at +200 ps)."""
    r = dev[side]
    by = {p["phase_ps"]: p for p in r["transfer"]}
    wrong = r["ref_up_ps"] + by[200.0]["up_ps"]
    text = plant(dev_text(), DEV_CORNER, LABELS["ref_up_ps"], col, lambda s: f"{wrong:.2f}")
    assert f"pfd.{DEV_CORNER}.{side}.ref_up_ps" in failing(measured, text)


def transfer_rows(text):
    sect = text.split(f"## Transfer at {DEV_CORNER}\n", 1)[1]
    return [ln for ln in sect.splitlines() if re.match(r"^\| -?\d", ln)]


@pytest.mark.parametrize("side,first", [("ours", 1), ("kit", 4)])
def test_planted_sense_flipped_fails(measured, side, first):
    """UP-DN printed as DN-UP (and the gain negated): the transfer rows and the gain fail."""
    text = dev_text()
    for row in transfer_rows(text):
        cells = P._cells(row)
        cells[first + 2] = f"{-float(cells[first + 2]):.2f}"
        text = text.replace(row, "| " + " | ".join(cells) + " |")
    bad = failing(measured, text)
    assert {f"pfd.{DEV_CORNER}.{side}.transfer.5.net", f"pfd.{DEV_CORNER}.{side}.transfer.-5.net",
            f"pfd.{DEV_CORNER}.{side}.gain.table", f"pfd.{DEV_CORNER}.{side}.sign_ok"} <= bad
    text = plant(dev_text(), DEV_CORNER, LABELS["gain"], 2 if side == "ours" else 3, lambda s: scaled(s, -1.0))
    assert {f"pfd.{DEV_CORNER}.{side}.gain", f"pfd.{DEV_CORNER}.{side}.gain.table"} <= failing(measured, text)


@pytest.mark.parametrize("side,first", [("ours", 1), ("kit", 4)])
def test_planted_up_dn_swapped_fails(measured, side, first):
    text = dev_text()
    for row in transfer_rows(text):
        cells = P._cells(row)
        cells[first], cells[first + 1] = cells[first + 1], cells[first]
        text = text.replace(row, "| " + " | ".join(cells) + " |")
    bad = failing(measured, text)
    assert {f"pfd.{DEV_CORNER}.{side}.transfer.{p}.{k}" for p in ("5", "-5", "200") for k in ("up", "dn")} <= bad


@pytest.mark.parametrize("side,col", [("ours", 2), ("kit", 3)])
def test_planted_min_for_max_peak_current_fails(measured, side, col):
    """Peak I(VDD) replaced by the min of |I(VDD)| over the measured cycles (simulated here)."""
    low = measured[side][DEV_CORNER][0.0]["iabs_min_ua"]
    text = plant(dev_text(), DEV_CORNER, LABELS["ipeak_ua"], col, lambda s: f"{low:.2f}")
    assert f"pfd.{DEV_CORNER}.{side}.ipeak_ua" in failing(measured, text)


@pytest.mark.parametrize("side,col", [("ours", 2), ("kit", 3)])
def test_planted_min_for_max_pulse_fails(measured, dev, side, col):
    """The minimum pulse taken as the narrowest pulse of the sweep instead of the pulse at 0
    ps; and, where UP and DN at 0 ps stand apart by more than twice the tolerance, the smaller
    of the two (where they do not, either is the larger within the tolerance)."""
    r = dev[side]
    narrowest = min(min(p["up_ps"], p["dn_ps"]) for p in r["transfer"])
    assert abs(narrowest - r["min_pulse_ps"]) > 2 * P.TOL_ABS["width_ps"]
    text = plant(dev_text(), DEV_CORNER, LABELS["min_pulse_ps"], col,
                 lambda s: f"{narrowest:.2f} {s.split()[1]}")
    assert f"pfd.{DEV_CORNER}.{side}.min_pulse_ps" in failing(measured, text)
    z = {p["phase_ps"]: p for p in r["transfer"]}[0.0]
    if abs(z["up_ps"] - z["dn_ps"]) > 2 * P.TOL_ABS["width_ps"]:
        small, which = min((z["up_ps"], "UP"), (z["dn_ps"], "DN"))
        text = plant(dev_text(), DEV_CORNER, LABELS["min_pulse_ps"], col, lambda s: f"{small:.2f} ({which})")
        assert f"pfd.{DEV_CORNER}.{side}.min_pulse_ps" in failing(measured, text)


def test_planted_dead_zone_fails(measured):
    """The printed table's +-5 ps points at less than half the phase (a dead zone of the next
    |phase|) under a printed dead zone of 5 ps: the table check and the rows fail."""
    text = dev_text()
    for row in transfer_rows(text):
        cells = P._cells(row)
        if cells[0] in ("5", "-5"):
            cells[3] = f"{float(cells[0]) * 0.49:.2f}"
            text = text.replace(row, "| " + " | ".join(cells) + " |")
    bad = failing(measured, text)
    assert {f"pfd.{DEV_CORNER}.ours.dead_zone_ps", f"pfd.{DEV_CORNER}.ours.transfer.5.net"} <= bad


@pytest.mark.parametrize("label,key", [("stuck output", "stuck"), ("monotonic", "monotonic"),
                                       ("right sign", "sign_ok")])
def test_planted_verdict_flipped_fails(measured, label, key):
    text = plant(dev_text(), DEV_CORNER, label, 2, lambda s: "yes" if s == "no" else "no")
    assert f"pfd.{DEV_CORNER}.ours.{key}" in failing(measured, text)


@pytest.mark.parametrize("key", ["gain", "dead_zone_ps", "min_pulse_ps", "ref_up_ps", "energy_fj", "stuck"])
def test_planted_met_flipped_fails(measured, key):
    label = {**LABELS, "dead_zone_ps": "dead zone", "stuck": "stuck output"}[key]
    text = plant(dev_text(), DEV_CORNER, label, 6, lambda s: "no" if s == "yes" else "yes")
    assert f"pfd.{DEV_CORNER}.met.{key}" in failing(measured, text)


def test_planted_kit_area_fails(measured):
    text = re.sub(r"(\| area \(um2\) \| [^|]+ \| )([\d.]+)", lambda m: m.group(1) + scaled(m.group(2), 2.0),
                  dev_text())
    assert "pfd.area.kit" in failing(measured, text)


def test_planted_area_without_layout_fails(measured):
    text = re.sub(r"(\| area \(um2\) \| )no layout yet( \|.*\| )open( \|)", r"\g<1>80.000\g<2>yes\g<3>", dev_text())
    assert "pfd.area.ours" in failing(measured, text)


def test_unplanted_passes_through_the_planting_path(measured):
    text = plant(dev_text(), DEV_CORNER, LABELS["energy_fj"], 2, lambda s: s)
    assert not failing(measured, text)


@pytest.mark.parametrize("side", [+1, -1], ids=["above", "below"])
def test_independent_tolerances_past_the_limit(side):
    """Each tolerance of pfd_check.py: just past it fails, just inside passes."""
    for tol in P.TOL.values():
        assert not P.F.agrees(100.0 * (1 + side * tol * (1 + 1e-6)), 100.0, tol)
        assert P.F.agrees(100.0 * (1 + side * tol * (1 - 1e-6)), 100.0, tol)
    for tol in P.TOL_ABS.values():
        assert not P.within(10.0 + side * tol * (1 + 1e-6), 10.0, tol)
        assert P.within(10.0 + side * tol * (1 - 1e-6), 10.0, tol)
