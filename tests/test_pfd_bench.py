"""The PFD bench (flow/pfd/bench.py, pfd_tran.sp), its report (flow/pfd/report.py) and the
independent re-measure of the committed report (tests/independent/figures/pfd_check.py, its
own deck pfd_edges.sp).

Every PFD limit of flow/gates.py is fed a case just past it on each side. The benches of
record are made by `make`, and read here, not run again: the sign-off's on thr_pfd's
extracted layout (build/thr_pfd/bench/CORNER/bench.json) and the kit-cell PFD's
(build/thr_pfd/ref/bench/). The committed reports/thr_pfd.md is re-measured independently
(pfd_check.py's phases, every corner it prints: ours and the kit PFD from the netlists it
names, the layout's size), and planted copies of its text (a figure x2 or x0.5, a delay to
the wrong edge, the sense flipped, UP and DN swapped, a min taken for a max, a dead zone, a
verdict or met flipped, an area, a sign-off sentence of another form) must fail that
comparison or its parsing. The schematic (flow/pfd/schematic.py: the CDL as an ngspice
netlist) is kept for what it alone can plant: a cut reset path (tests/faults/pfd_cut_*.patch,
gates tied off in a copy of the CDL), which must raise Stuck (a reduced phase list, both
corners)."""
import importlib.util
import json
import re
import shutil
import sys
import xml.etree.ElementTree as ET

import pytest
from conftest import BUILD, FRESH, ROOT, build_json, spec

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
CORNERS = list(SPEC["bench"]["corners"])
CELL_BUILD = BUILD / CELL
REPORT = FRESH / "reports" / f"{CELL}.md"
CDL = ROOT / "cells" / CELL / f"{CELL}.cdl"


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
        PB.bench(nl, CELL, "mos_tt", tmp_path / "b", SPEC)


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


def test_independent_check_jobs_are_a_count(monkeypatch):
    """pfd_check.py reads THR_JOBS itself (no code shared with flow/)."""
    for bad in ("0", "x", "-1"):
        monkeypatch.setenv("THR_JOBS", bad)
        with pytest.raises(ValueError, match="THR_JOBS"):
            P.jobs()
    monkeypatch.setenv("THR_JOBS", "2")
    assert P.jobs() == 2
    monkeypatch.delenv("THR_JOBS")
    assert P.jobs() == 3


# ---------------------------------------------------------------- the benches of record (made by make)
@pytest.fixture(scope="module")
def benches():
    return {"ours": {c: build_json(CELL, "bench", c, "bench.json") for c in CORNERS},
            "kit": {c: build_json(CELL, "ref", "bench", c, "bench.json") for c in CORNERS},
            "ref": build_json(CELL, "ref", "bench", "reference.json"),
            "signoff": build_json(CELL, "signoff.json")}


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("side", ["ours", "kit"])
def test_both_pfds_work(benches, side, corner):
    """Both pulse and clear at every phase of the sweep, every cycle alike; the kit PFD, the
    reference of every ratio, also has the right sign, a monotonic curve and a gain in range
    (ours is held to those as targets in tests/test_vs_kit.py, where OPEN_FIGURES.md applies)."""
    r = benches[side][corner]
    assert r["corner"] == corner and not r["stuck"]
    if side == "kit":
        assert r["sign_ok"] and r["monotonic"] and gates.in_range(r["gain"], REF["gain_min"], REF["gain_max"])
    assert r["min_pulse_ps"] > 0 and r["ref_up_ps"] > 0 and r["energy_fj"] > 0
    assert [p["phase_ps"] for p in r["transfer"]] == sorted(float(p) for p in SPEC["bench"]["phases_ps"])
    # every measured cycle alike: the first `settle` periods were enough
    for p in r["transfer"]:
        for key in ("up_ps", "dn_ps"):
            vals = [x[key] for x in p["cycles"]]
            assert max(vals) - min(vals) < 0.01, (p["phase_ps"], key, vals)


def test_bench_of_record_is_the_extracted_layout(benches):
    """Ours is benched on Magic's extraction of the signed-off layout, and the sign-off
    record holds the same runs."""
    for c in CORNERS:
        r = benches["ours"][c]
        assert PB.Path(r["netlist"]).resolve() == (CELL_BUILD / "extract" / f"{CELL}.spice").resolve()
        assert PR.netlist_kind(r["netlist"]).startswith("Magic's extraction")
        assert benches["signoff"]["bench"][c] == r


@pytest.mark.parametrize("corner", CORNERS)
def test_phase_sense(benches, corner):
    """REF leading (phase > 0) makes UP the wider pulse, by about the phase."""
    by = {p["phase_ps"]: p for p in benches["ours"][corner]["transfer"]}
    assert by[200.0]["up_ps"] - by[200.0]["dn_ps"] == pytest.approx(200.0, abs=5.0)
    assert by[-200.0]["dn_ps"] - by[-200.0]["up_ps"] == pytest.approx(200.0, abs=5.0)


def test_kit_pfd_wired_as_stated(benches):
    """The wrapper: two flops, CLK on REF / FB, D high, Q on UP / DN, RESET_B from the NAND of UP and DN."""
    nl = ROOT / benches["ref"]["netlist"]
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
    assert benches["ref"]["area_um2"] == pytest.approx(sum(PB.kit_lef_area(c) for c in REF["cells"]))
    for c in CORNERS:
        assert benches["kit"][c] == benches["ref"]["corners"][c]


# ---------------------------------------------------------------- the schematic: a cut reset path
# A reduced sweep (the bench needs 0 and +-200 ps): a stuck output shows at every phase.
FEW = {**SPEC, "bench": {**SPEC["bench"], "phases_ps": [-200.0, 0.0, 200.0]}}
# Planted cuts (tests/faults/NAME.patch, applied to a copy of thr_pfd's CDL), the gates each
# ties (device -> the net its gate is tied to instead of its own) and the output they leave
# high. Each flip-flop's reset is its own inverter's output (ru, rd) of the NAND's rstb.
CUTS = {
    # the DN flip-flop's reset devices: NMOS held off, PMOS held on
    "dn_reset_devices": ("pfd_cut_dn_reset_devices", {"MND_RST": "VSS", "MPD_RST": "VSS"}, "DN"),
    # the same in the UP flip-flop
    "up_reset_devices": ("pfd_cut_up_reset_devices", {"MNU_RST": "VSS", "MPU_RST": "VSS"}, "UP"),
    # the NAND cut off the DN flip-flop's reset inverter: rd held low, DN's reset never asserts
    "dn_reset_inverter": ("pfd_cut_dn_reset_inverter", {"MPD_RI": "VDD", "MND_RI": "VDD"}, "DN"),
}


def cut_netlist(tmp, fault, gate):
    """The schematic netlist (flow/pfd/schematic.py) of a copy of thr_pfd's CDL with
    tests/faults/FAULT.patch applied (None: the copy as it is). Every line is the true CDL's
    netlist's but for the gates named in gate, each on its net."""
    import planted
    copy = tmp / "copy"
    (copy / "cells" / CELL).mkdir(parents=True)
    shutil.copy2(CDL, copy / "cells" / CELL / CDL.name)
    if fault:
        planted.apply_patch(fault, copy)
    nl = SCH.cdl_to_spice(copy / "cells" / CELL / CDL.name, CELL, tmp / f"{CELL}.spice")
    true = SCH.cdl_to_spice(CDL, CELL, tmp / "true" / f"{CELL}.spice")
    got = [ln.split() for ln in nl.read_text().splitlines()]
    want = [ln.split() for ln in true.read_text().splitlines()]
    tied = set()
    for w in want:
        if w and w[0][0] == "X" and w[0][1:] in gate:
            w[2] = gate[w[0][1:]]
            tied.add(w[0][1:])
    assert tied == set(gate) and got == want
    return nl


@pytest.mark.parametrize("corner", CORNERS)
def test_schematic_without_a_cut_is_not_stuck(tmp_path, corner):
    """The control: the same schematic and sweep uncut clears both outputs."""
    r = PB.bench(cut_netlist(tmp_path, None, {}), CELL, corner, tmp_path / "b", FEW)
    assert not r["stuck"] and r["sign_ok"] and r["monotonic"]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cut", sorted(CUTS))
def test_cut_reset_is_stuck(tmp_path, cut, corner):
    """A cut reset path raises Stuck naming the output left high, and bench.json records it
    (that output alone, at every phase) with no figures."""
    fault, gate, out = CUTS[cut]
    nl = cut_netlist(tmp_path / "cut", fault, gate)
    with pytest.raises(PB.Stuck, match=rf"^thr_pfd at {corner}: stuck output, the reset does not clear it: "
                                       rf"{out} at phase"):
        PB.bench(nl, CELL, corner, tmp_path / "b", FEW)
    res = json.loads((tmp_path / "b/bench.json").read_text())
    assert res["stuck"] and "gain" not in res and "min_pulse_ps" not in res
    assert all(p["stuck"] for p in res["transfer"])
    assert all(r.startswith(f"{out} at phase") for p in res["transfer"] for r in p["stuck"])


# ---------------------------------------------------------------- the committed report
REPORT_TEXT = REPORT.read_text()


def test_committed_report_is_what_the_flow_writes(tmp_path):
    """reports/thr_pfd.md and its SVG are flow/report.py's output from the build's benches
    and sign-off, byte for byte (so the checks below on the committed text check the build)."""
    import subprocess
    out = tmp_path / f"{CELL}.md"
    proc = subprocess.run(["python3", "flow/report.py", "--cell", CELL, "--build", str(CELL_BUILD), "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr
    assert out.read_text() == REPORT_TEXT
    svg = f"{CELL}.transfer.svg"
    assert (tmp_path / svg).read_text() == (REPORT.parent / svg).read_text()


def test_report_states_conditions_and_every_figure(benches):
    rep = P.parse_report(REPORT_TEXT)
    b = SPEC["bench"]
    assert (rep["period_ps"], rep["slew_ps"], rep["load_ff"], rep["cycles"], rep["settle"]) == \
        (b["period_ps"], b["slew_ps"], b["load_ff"], b["cycles"], b["settle"])
    assert f"Load: {b['load_ff']:g} fF on each of UP and DN." in REPORT_TEXT
    assert f"Ours: `build/{CELL}/extract/{CELL}.spice` (.subckt {CELL}), Magic's extraction of the layout " \
           "(C parasitics)." in REPORT_TEXT
    assert rep["kit_dir"] == f"build/{CELL}/ref/bench/extract"
    assert rep["corners"] == sorted(CORNERS)
    keys = {k for _, k in rep["figures"]}
    assert keys == {"gain", "sign_ok", "monotonic", "dead_zone_ps", "min_pulse_ps", "ref_up_ps", "fb_dn_ps",
                    "energy_fj", "ipeak_ua", "stuck"}
    for c in CORNERS:
        assert sorted(rep["transfer"][c]) == sorted(float(p) for p in b["phases_ps"])
    so = benches["signoff"]
    assert rep["area"]["ours"] == f"{so['area_um2']:.3f}"
    assert rep["layout"] == {"width": f"{so['width_um']:.2f}", "height": f"{so['height_um']:.2f}"}
    assert rep["signoff"] == {"drc": "clean" if so["drc"]["clean"] else str(so["drc"]["violations"]),
                              "drc_abut": "clean" if so["drc_abut"]["clean"] else str(so["drc_abut"]["violations"]),
                              "lvs": "match" if so["lvs"]["match"] else "MISMATCH",
                              "lvs_how": "alone and as an instance bound by position"}


def test_netlist_kind(tmp_path, benches):
    """The report names what ours is: Magic's extraction, or (before the layout) the schematic."""
    nl = SCH.cdl_to_spice(CDL, CELL, tmp_path / f"{CELL}.spice")
    assert PR.netlist_kind(nl).startswith("the hand-written CDL schematic")
    with pytest.raises(ValueError, match="neither a Magic extraction"):
        PR.netlist_kind(CDL)
    assert PR.netlist_kind(ROOT / benches["ref"]["netlist"]).startswith("Magic's extraction")


def test_report_area_given(benches):
    ours, ref = PR.load(CELL_BUILD / "bench", CELL_BUILD / "ref/bench", CORNERS)
    lim, kit = REF["max_ratio"]["area"], benches["ref"]["area_um2"]
    for area, met in ((kit * lim * 1.001, "no"), (kit * lim * 0.999, "yes")):
        text = PR.report(CELL, SPEC, ours, ref, area)
        row = next(ln for ln in text.splitlines() if ln.startswith("| area (um2) |"))
        assert row.endswith(f"| {met} |"), row
    row = next(ln for ln in PR.report(CELL, SPEC, ours, ref, None).splitlines() if ln.startswith("| area (um2) |"))
    assert row.startswith("| area (um2) | no layout yet |") and row.endswith("| open |")


def test_transfer_svg():
    root = ET.parse(REPORT.parent / f"{CELL}.transfer.svg").getroot()
    ns = "{http://www.w3.org/2000/svg}"
    lines = root.findall(f"{ns}polyline")
    assert len(lines) == 2 * len(CORNERS)  # ours and the kit PFD's, each corner
    assert all(len(pl.get("points").split()) == len(SPEC["bench"]["phases_ps"]) for pl in lines)
    assert f"![UP-DN against phase]({CELL}.transfer.svg)" in REPORT_TEXT


# ---------------------------------------------------------------- independent re-measure of the committed report
@pytest.fixture(scope="module")
def measured():
    run = BUILD / "test_pfd_check"
    shutil.rmtree(run, ignore_errors=True)
    return P.measure(run, REPORT_TEXT)


def failing(measured, text) -> set:
    return {c["id"] for c in P.compare(measured, text) if not c["ok"]}


def test_report_agrees_with_independent_measure(measured):
    checks = P.compare(measured, REPORT_TEXT)
    bad = [f"{c['id']}: printed {c['printed']}, independent {c['measured']} ({c['how']})"
           for c in checks if not c["ok"]]
    assert not bad, "\n".join(bad)


def test_every_figure_is_compared(measured):
    ids = {c["id"] for c in P.compare(measured, REPORT_TEXT)}
    for c in CORNERS:
        for side in ("ours", "kit"):
            base = f"pfd.{c}.{side}"
            assert {f"{base}.{k}" for k in ("gain", "gain.table", "sign_ok", "monotonic", "dead_zone_ps",
                                            "min_pulse_ps", "ref_up_ps", "fb_dn_ps", "energy_fj", "ipeak_ua",
                                            "stuck")} <= ids
            assert {f"{base}.transfer.{p:g}.{k}" for p in P.PHASES_PS for k in ("up", "dn", "net")} <= ids
        assert {f"pfd.{c}.ratio.{k}" for k in ("min_pulse_ps", "ref_up_ps", "fb_dn_ps", "energy_fj", "ipeak_ua",
                                               "gain", "dead_zone_ps")} <= ids
        assert {f"pfd.{c}.met.{k}" for k in ("gain", "sign_ok", "monotonic", "dead_zone_ps", "min_pulse_ps",
                                             "ref_up_ps", "energy_fj", "stuck")} <= ids
    assert {"pfd.area.kit", "pfd.area.ours", "pfd.area.ratio", "pfd.area.met", "pfd.layout.width",
            "pfd.layout.height"} <= ids


def test_measured_where_the_report_says(measured):
    """Both corners for ours and the kit PFD, nothing else."""
    assert sorted(measured) == ["kit", "ours"]
    for side in ("ours", "kit"):
        assert sorted(measured[side]) == sorted(CORNERS)
        assert all(sorted(measured[side][c]) == sorted(P.PHASES_PS) for c in CORNERS)


SECTIONS = [f"Transfer at {c}" for c in CORNERS]


def test_no_unchecked_section():
    """A new section (new figures) fails here until pfd_check.py compares them too."""
    assert re.findall(r"^## (.*)$", REPORT_TEXT, re.M) == SECTIONS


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


def printed(corner, side, key) -> str:
    return P.parse_report(REPORT_TEXT)["figures"][(corner, key)][side]


LABELS = {"gain": "gain, UP-DN", "min_pulse_ps": "minimum pulse", "ref_up_ps": "REF->UP", "fb_dn_ps": "FB->DN",
          "energy_fj": "energy per cycle", "ipeak_ua": "peak I(VDD)"}
SIDES = [("ours", 2), ("kit", 3)]


@pytest.mark.parametrize("factor", [2.0, 0.5], ids=["x2", "x0.5"])
@pytest.mark.parametrize("key", sorted(LABELS))
@pytest.mark.parametrize("side,col", SIDES)
@pytest.mark.parametrize("corner", CORNERS)
def test_planted_scaled_figure_fails(measured, corner, key, side, col, factor):
    text = plant(REPORT_TEXT, corner, LABELS[key], col, lambda s: scaled(s, factor))
    assert f"pfd.{corner}.{side}.{key}" in failing(measured, text)


@pytest.mark.parametrize("key", ["min_pulse_ps", "ref_up_ps", "energy_fj", "gain"])
@pytest.mark.parametrize("corner", CORNERS)
def test_planted_ratio_fails(measured, corner, key):
    text = plant(REPORT_TEXT, corner, LABELS[key], 4, lambda s: scaled(s, 2.0))
    assert f"pfd.{corner}.ratio.{key}" in failing(measured, text)


def transfer_rows(text, corner):
    sect = text.split(f"## Transfer at {corner}\n", 1)[1].split("\n## ", 1)[0]
    return [ln for ln in sect.splitlines() if re.match(r"^\| -?\d", ln)]


def transfer_printed(corner, side, phase, key) -> float:
    return float(P.parse_report(REPORT_TEXT)["transfer"][corner][phase][side][key])


@pytest.mark.parametrize("side,col", SIDES)
@pytest.mark.parametrize("corner", CORNERS)
def test_planted_delay_to_the_other_edge_fails(measured, corner, side, col):
    """REF->UP taken to UP's fall (its rise plus the pulse width at +200 ps)."""
    wrong = float(printed(corner, side, "ref_up_ps")) + transfer_printed(corner, side, 200.0, "up")
    text = plant(REPORT_TEXT, corner, LABELS["ref_up_ps"], col, lambda s: f"{wrong:.2f}")
    assert f"pfd.{corner}.{side}.ref_up_ps" in failing(measured, text)


@pytest.mark.parametrize("side,first", [("ours", 1), ("kit", 4)])
@pytest.mark.parametrize("corner", CORNERS)
def test_planted_sense_flipped_fails(measured, corner, side, first):
    """UP-DN printed as DN-UP (and the gain negated): the transfer rows and the gain fail."""
    text = REPORT_TEXT
    for row in transfer_rows(text, corner):
        cells = P._cells(row)
        cells[first + 2] = f"{-float(cells[first + 2]):.2f}"
        text = text.replace(row, "| " + " | ".join(cells) + " |")
    bad = failing(measured, text)
    assert {f"pfd.{corner}.{side}.transfer.5.net", f"pfd.{corner}.{side}.transfer.-5.net",
            f"pfd.{corner}.{side}.gain.table", f"pfd.{corner}.{side}.sign_ok"} <= bad
    text = plant(REPORT_TEXT, corner, LABELS["gain"], 2 if side == "ours" else 3, lambda s: scaled(s, -1.0))
    assert {f"pfd.{corner}.{side}.gain", f"pfd.{corner}.{side}.gain.table"} <= failing(measured, text)


@pytest.mark.parametrize("side,first", [("ours", 1), ("kit", 4)])
@pytest.mark.parametrize("corner", CORNERS)
def test_planted_up_dn_swapped_fails(measured, corner, side, first):
    text = REPORT_TEXT
    for row in transfer_rows(text, corner):
        cells = P._cells(row)
        cells[first], cells[first + 1] = cells[first + 1], cells[first]
        text = text.replace(row, "| " + " | ".join(cells) + " |")
    bad = failing(measured, text)
    assert {f"pfd.{corner}.{side}.transfer.{p}.{k}" for p in ("5", "-5", "200") for k in ("up", "dn")} <= bad


@pytest.mark.parametrize("side,col", SIDES)
@pytest.mark.parametrize("corner", CORNERS)
def test_planted_min_for_max_peak_current_fails(measured, corner, side, col):
    """Peak I(VDD) replaced by the min of |I(VDD)| over the measured cycles (simulated here)."""
    low = measured[side][corner][0.0]["iabs_min_ua"]
    text = plant(REPORT_TEXT, corner, LABELS["ipeak_ua"], col, lambda s: f"{low:.2f}")
    assert f"pfd.{corner}.{side}.ipeak_ua" in failing(measured, text)


@pytest.mark.parametrize("side,col", SIDES)
@pytest.mark.parametrize("corner", CORNERS)
def test_planted_min_for_max_pulse_fails(measured, corner, side, col):
    """The minimum pulse taken as the narrowest pulse of the printed sweep instead of the
    pulse at 0 ps; and, where UP and DN at 0 ps stand apart by more than twice the tolerance,
    the smaller of the two (where they do not, either is the larger within the tolerance)."""
    table = P.parse_report(REPORT_TEXT)["transfer"][corner]
    narrowest = min(min(float(r[side]["up"]), float(r[side]["dn"])) for r in table.values())
    mp = float(printed(corner, side, "min_pulse_ps").split()[0])
    assert abs(narrowest - mp) > 2 * P.TOL_ABS["width_ps"]
    text = plant(REPORT_TEXT, corner, LABELS["min_pulse_ps"], col, lambda s: f"{narrowest:.2f} {s.split()[1]}")
    assert f"pfd.{corner}.{side}.min_pulse_ps" in failing(measured, text)
    up, dn = (float(table[0.0][side][k]) for k in ("up", "dn"))
    if abs(up - dn) > 2 * P.TOL_ABS["width_ps"]:
        small, which = min((up, "UP"), (dn, "DN"))
        text = plant(REPORT_TEXT, corner, LABELS["min_pulse_ps"], col, lambda s: f"{small:.2f} ({which})")
        assert f"pfd.{corner}.{side}.min_pulse_ps" in failing(measured, text)


@pytest.mark.parametrize("corner", CORNERS)
def test_planted_dead_zone_fails(measured, corner):
    """The printed table's +-5 ps points at less than half the phase (a dead zone of the next
    |phase|) under a printed dead zone of 5 ps: the table check and the rows fail."""
    text = REPORT_TEXT
    for row in transfer_rows(text, corner):
        cells = P._cells(row)
        if cells[0] in ("5", "-5"):
            cells[3] = f"{float(cells[0]) * 0.49:.2f}"
            text = text.replace(row, "| " + " | ".join(cells) + " |")
    bad = failing(measured, text)
    assert {f"pfd.{corner}.ours.dead_zone_ps", f"pfd.{corner}.ours.transfer.5.net"} <= bad


@pytest.mark.parametrize("label,key", [("stuck output", "stuck"), ("monotonic", "monotonic"),
                                       ("right sign", "sign_ok")])
@pytest.mark.parametrize("side,col", SIDES)
@pytest.mark.parametrize("corner", CORNERS)
def test_planted_verdict_flipped_fails(measured, corner, side, col, label, key):
    text = plant(REPORT_TEXT, corner, label, col, lambda s: "yes" if s == "no" else "no")
    assert f"pfd.{corner}.{side}.{key}" in failing(measured, text)


@pytest.mark.parametrize("key", ["gain", "sign_ok", "monotonic", "dead_zone_ps", "min_pulse_ps", "ref_up_ps",
                                 "energy_fj", "stuck"])
@pytest.mark.parametrize("corner", CORNERS)
def test_planted_met_flipped_fails(measured, corner, key):
    label = {**LABELS, "dead_zone_ps": "dead zone", "stuck": "stuck output", "sign_ok": "right sign",
             "monotonic": "monotonic"}[key]
    text = plant(REPORT_TEXT, corner, label, 6, lambda s: "no" if s == "yes" else "yes")
    assert f"pfd.{corner}.met.{key}" in failing(measured, text)


# the area and the layout line
AREA_ROW = re.compile(r"^(\| area \(um2\) \| )([^|]+?)( \| )([\d.]+)( \([^|]*\) \| )([^|]+?)( \| [^|]+ \| )(\w+)( \|)$",
                      re.M)


def plant_area(text, col, fn):
    """The area row with one group replaced: 2 ours, 4 kit, 6 ratio, 8 met."""
    return AREA_ROW.sub(lambda m: "".join(fn(g) if i == col else g for i, g in enumerate(m.groups(), 1)), text,
                        count=1)


@pytest.mark.parametrize("col,cid", [(2, "pfd.area.ours"), (4, "pfd.area.kit"), (6, "pfd.area.ratio")])
@pytest.mark.parametrize("factor", [2.0, 0.5], ids=["x2", "x0.5"])
def test_planted_area_fails(measured, col, cid, factor):
    text = plant_area(REPORT_TEXT, col, lambda s: scaled(s, factor))
    assert text != REPORT_TEXT and cid in failing(measured, text)


def test_planted_area_met_flipped_fails(measured):
    text = plant_area(REPORT_TEXT, 8, lambda s: "no" if s == "yes" else "yes")
    assert text != REPORT_TEXT and "pfd.area.met" in failing(measured, text)


def test_planted_area_without_layout_fails(measured):
    """'no layout yet' while the layout exists (its sign-off record, its LEF) fails, the
    layout line and sign-off paragraph taken out with it."""
    text = plant_area(plant_area(REPORT_TEXT, 2, lambda s: "no layout yet"), 8, lambda s: "open")
    text = "\n".join(ln for ln in text.splitlines() if not ln.startswith("Layout: "))
    assert "pfd.area.ours" in failing(measured, text)


@pytest.mark.parametrize("key", ["width", "height"])
def test_planted_layout_size_fails(measured, key):
    m = re.search(r"^Layout: ([\d.]+) x ([\d.]+) um\.", REPORT_TEXT, re.M)
    i = 1 if key == "width" else 2
    text = REPORT_TEXT[:m.start(i)] + scaled(m.group(i), 2.0) + REPORT_TEXT[m.end(i):]
    assert f"pfd.layout.{key}" in failing(measured, text)


def test_area_source_lef_first_then_signoff_record(measured, monkeypatch, tmp_path):
    """Ours from the cell's LEF once it is written (a LEF of another size fails), else from the
    sign-off record; with neither, a printed area fails and 'no layout yet' passes."""
    so = json.loads((CELL_BUILD / "signoff.json").read_text())
    monkeypatch.setattr(P, "ROOT", tmp_path)
    monkeypatch.setattr(P, "FRESH", tmp_path / "build" / "fresh")
    ids = ("pfd.area.ours", "pfd.layout.width")
    lef = tmp_path / "build" / "fresh" / "cells" / CELL / f"{CELL}.lef"
    lef.parent.mkdir(parents=True)
    for w, ok in ((so["width_um"], True), (2 * so["width_um"], False)):
        lef.write_text(f"MACRO {CELL}\n  CLASS CORE ;\n  SIZE {w:.3f} BY {so['height_um']:.3f} ;\nEND {CELL}\n")
        checks = {c["id"]: c for c in P.compare(measured, REPORT_TEXT)}
        assert all(checks[i]["ok"] is ok for i in ids), [checks[i] for i in ids]
        assert checks[ids[0]]["how"].endswith(f"cells/{CELL}/{CELL}.lef")
    lef.unlink()
    record = tmp_path / "build" / CELL / "signoff.json"
    record.parent.mkdir(parents=True)
    record.write_text(json.dumps({"width_um": so["width_um"], "height_um": so["height_um"]}))
    checks = {c["id"]: c for c in P.compare(measured, REPORT_TEXT)}
    assert all(checks[i]["ok"] for i in ids) and checks[ids[0]]["how"].endswith(f"build/{CELL}/signoff.json")
    record.write_text(json.dumps({"width_um": "15.84"}))
    with pytest.raises(ValueError, match=r"signoff\.json: field width_um"):
        P.compare(measured, REPORT_TEXT)
    record.unlink()
    assert "pfd.area.ours" in failing(measured, REPORT_TEXT)
    text = plant_area(plant_area(REPORT_TEXT, 2, lambda s: "no layout yet"), 8, lambda s: "open")
    text = "\n".join(ln for ln in text.splitlines() if not ln.startswith("Layout: "))
    assert not {"pfd.area.ours", "pfd.area.met"} & failing(measured, text)


# the layout line's sign-off sentence, read to its end
SIGNOFF_LINE = re.compile(r"^(Layout: [\d.]+ x [\d.]+ um\. Sign-off: )(.*)$", re.M)


def test_sign_off_sentence_must_be_there():
    """A report with a layout must carry the layout line and its sign-off sentence."""
    with pytest.raises(ValueError, match="no layout line"):
        P.parse_report(re.sub(r"^Layout: [\d.]+ x [\d.]+ um\. ", "", REPORT_TEXT, flags=re.M))
    with pytest.raises(ValueError, match="is not of the form"):
        P.parse_report(SIGNOFF_LINE.sub(r"\1DRC alone clean.", REPORT_TEXT, count=1))


def test_sign_off_sentence_of_another_form_is_refused():
    """The sign-off sentence with a clause past its LVS verdict (the planted fault's LVS and
    bench claim the sentence once carried) is refused, not passed over."""
    old = ("DRC alone clean, DRC abutted clean, LVS match, planted fault (swap_ref_fb: REF clocks the DN flip-flop, "
           "FB the UP one) LVS mismatch, as it must; the same fault extracted and benched at mos_tt: right sign no, "
           "gain -0.9990 (caught, as it must be).")
    m = SIGNOFF_LINE.search(REPORT_TEXT)
    for tail in (old, m.group(2)[:-1] + ", planted fault (swap_ref_fb) LVS mismatch, as it must."):
        with pytest.raises(ValueError, match="is not of the form"):
            P.parse_report(REPORT_TEXT[:m.start(2)] + tail + REPORT_TEXT[m.end(2):])


def test_unplanted_passes_through_the_planting_path(measured):
    text = plant(REPORT_TEXT, CORNERS[0], LABELS["energy_fj"], 2, lambda s: s)
    assert not failing(measured, text)
    assert not failing(measured, plant_area(REPORT_TEXT, 2, lambda s: s))


@pytest.mark.parametrize("side", [+1, -1], ids=["above", "below"])
def test_independent_tolerances_past_the_limit(side):
    """Each tolerance of pfd_check.py: just past it fails, just inside passes."""
    for tol in P.TOL.values():
        assert not P.F.agrees(100.0 * (1 + side * tol * (1 + 1e-6)), 100.0, tol)
        assert P.F.agrees(100.0 * (1 + side * tol * (1 - 1e-6)), 100.0, tol)
    for tol in P.TOL_ABS.values():
        assert not P.within(10.0 + side * tol * (1 + 1e-6), 10.0, tol)
        assert P.within(10.0 + side * tol * (1 - 1e-6), 10.0, tol)
