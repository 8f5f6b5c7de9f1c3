"""A missing kit stops every command with 'nokit:'; bad input names its file and field and
loses nothing already written."""
import os
import subprocess
import sys

import pytest
from conftest import FRESH, ROOT, SIZED

NOKIT_COMMANDS = (
    ["make", "--no-print-directory", "kitcheck"],
    ["make", "--no-print-directory", "cell", f"CELL={SIZED[0]}"],
    ["make", "--no-print-directory", "all"],
    ["python3", "flow/kitcheck.py", "--out", "build/nokit", "--report", "build/nokit/k.md"],
)


@pytest.mark.parametrize("cmd", NOKIT_COMMANDS, ids=lambda c: " ".join(c[:3]))
@pytest.mark.parametrize("kit", ["unset", "missing", "wrong"])
def test_missing_or_wrong_kit_stops_with_nokit(cmd, kit, tmp_path):
    """PDK_ROOT unset; PDK_ROOT a folder nokit that does not exist; PDK_ROOT a folder nokit whose
    ihp-sg13g2 holds no kit: every command stops with nokit: (naming the folder it was given)
    and writes no report."""
    nokit = tmp_path / "nokit"
    if kit == "wrong":
        (nokit / "ihp-sg13g2").mkdir(parents=True)
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    if kit != "unset":
        env["PDK_ROOT"] = str(nokit)
    before = sorted((FRESH / "reports").rglob("*")) + sorted((ROOT / "reports").rglob("*"))
    proc = subprocess.run(cmd, cwd=ROOT, env=env, capture_output=True, text=True)
    assert proc.returncode != 0
    said = [line for line in proc.stderr.splitlines() if line.startswith("nokit:")]
    assert said, proc.stderr
    assert ("PDK_ROOT is not set" if kit == "unset" else f"{nokit}/ihp-sg13g2/") in said[0], proc.stderr
    assert sorted((FRESH / "reports").rglob("*")) + sorted((ROOT / "reports").rglob("*")) == before


def broken_spec(tmp_path, cell, old, new):
    src = (ROOT / "cells" / cell / f"{cell}.spec.tcl").read_text()
    assert old in src
    path = tmp_path / f"{cell}.spec.tcl"
    path.write_text(src.replace(old, new))
    return path


@pytest.mark.parametrize("old,new,field", [
    ("corners {mos_tt mos_ss}", "corners {mos_tt mos_hot}", "bench.corners"),
    ("kind pmos", "kind pfet", "devices.MP0.kind"),
    ("w_min 0.50", "w_min 0.80", "devices.MN0.w"),
    ("candidates 3", "candidates three", "loop.candidates"),
    ("slew_ps 84", "slew_ps -1", "bench.slew_ps"),
])
def test_broken_spec_names_file_line_and_field(tmp_path, old, new, field):
    path = broken_spec(tmp_path, "thr_inv_x1", old, new)
    line = next(i for i, ln in enumerate(path.read_text().splitlines(), 1) if new in ln)
    proc = subprocess.run(["tclsh", "flow/spec.tcl", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert proc.returncode != 0
    assert f"{path}:{line}:" in proc.stderr and field in proc.stderr, proc.stderr


@pytest.mark.parametrize("old,new,field", [
    ("dict set spec chosen    {MN0 0.70 MP0 1.06}", "dict set spec chosen    {MN0 0.70}", "chosen.MP0"),
    ("dict set spec chosen    {MN0 0.70 MP0 1.06}", "dict set spec chosen    {MN0 0.70 MP0 1.06 MX9 1}", "chosen.MX9"),
    ("nf 1 w 0.74", "nf 0 w 0.74", "devices.MN0.nf"),
])
def test_broken_chosen_or_fingers_names_the_field(tmp_path, old, new, field):
    path = broken_spec(tmp_path, "thr_inv_x1", old, new)
    proc = subprocess.run(["tclsh", "flow/spec.tcl", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert proc.returncode != 0 and str(path) in proc.stderr and field in proc.stderr, proc.stderr


def test_cdl_view_off_the_spec_is_refused(tmp_path, monkeypatch):
    """A CDL view whose widths are not the spec's chosen is a broken input, named."""
    sys.path.insert(0, str(ROOT / "flow"))
    import cellflow
    cell = SIZED[0]
    fake = tmp_path / "cells" / cell
    fake.mkdir(parents=True)
    for f in (ROOT / "cells" / cell).iterdir():
        (fake / f.name).write_text(f.read_text())
    cdl = fake / f"{cell}.cdl"
    chosen = cellflow.load_spec(cell)["chosen"]
    dev, w = next(iter(chosen.items()))
    cdl.write_text(cdl.read_text().replace(f"w={w:.2f}u", f"w={w + 0.02:.2f}u"))
    monkeypatch.setattr(cellflow, "ROOT", tmp_path)
    with pytest.raises(SystemExit, match=rf"{cell}\.cdl: device {dev}"):
        cellflow.cdl_view(cell)


def test_unknown_corner_names_the_flag():
    proc = subprocess.run(["python3", "flow/bench.py", "--netlist", "x.spice", "--cell", "x", "--function", "Y = !A",
                           "--inputs", "A", "--corner", "mos_hot", "--slew-ps", "84", "--load-ff", "4",
                           "--out", "build/nowhere"],
                          cwd=ROOT, capture_output=True, text=True)
    assert proc.returncode != 0 and "--corner" in proc.stderr and "mos_hot" in proc.stderr


def test_size_outside_the_template_names_the_device(tmp_path):
    proc = subprocess.run(["python3", "flow/cellflow.py", "candidate", "--cell", SIZED[0], "--sizes",
                           "MN0 2.5 MP0 1.12", "--run-dir", str(tmp_path)], cwd=ROOT,
                          capture_output=True, text=True)
    assert proc.returncode != 0 and "MN0" in proc.stderr and "template" in proc.stderr, proc.stderr


def test_failed_loop_keeps_the_table(tmp_path):
    table = FRESH / "reports/loop" / f"{SIZED[0]}.tsv"
    before = table.read_text()
    proc = subprocess.run(["tclsh", "flow/loop.tcl", SIZED[0], str(table), str(tmp_path),
                           str(tmp_path / "no-reference.json")], cwd=ROOT, capture_output=True, text=True)
    assert proc.returncode != 0 and "no-reference.json" in proc.stderr
    assert table.read_text() == before


# The optional fields of a spec for cells of several inputs, buffers and the TDC cell:
# reference pin_map (our pin -> the kit cell's), reference max_mismatch, bench load_cells.
@pytest.mark.parametrize("old,new,field", [
    ("penalty 20.0}", "penalty 20.0 pin_map {Q X}}", "reference.pin_map"),
    ("penalty 20.0}", "penalty 20.0 pin_map {Y}}", "reference.pin_map"),
    ("penalty 20.0}", "penalty 20.0 pin_map {Y 9x}}", "reference.pin_map"),
    ("penalty 20.0}", "penalty 20.0 max_mismatch 0}", "reference.max_mismatch"),
    ("penalty 20.0}", "penalty 20.0 max_mismatch 1.5}", "reference.max_mismatch"),
    ("penalty 20.0}", "penalty 20.0 max_mismatch two}", "reference.max_mismatch"),
    ("slew_ps 84 corners", "slew_ps 84 load_cells -1 corners", "bench.load_cells"),
    ("slew_ps 84 corners", "slew_ps 84 load_cells 1.5 corners", "bench.load_cells"),
])
def test_broken_optional_field_names_file_line_and_field(tmp_path, old, new, field):
    path = broken_spec(tmp_path, "thr_inv_x1", old, new)
    line = next(i for i, ln in enumerate(path.read_text().splitlines(), 1) if new in ln)
    proc = subprocess.run(["tclsh", "flow/spec.tcl", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert proc.returncode != 0
    assert f"{path}:{line}:" in proc.stderr and f"field {field}" in proc.stderr, proc.stderr


def test_optional_fields_read():
    import json
    path = ROOT / "build/test_bad_input" / "thr_inv_x1.spec.tcl"
    path.parent.mkdir(parents=True, exist_ok=True)
    src = (ROOT / "cells/thr_inv_x1/thr_inv_x1.spec.tcl").read_text()
    path.write_text(src.replace("penalty 20.0}", "penalty 20.0 pin_map {Y X} max_mismatch 0.02}")
                       .replace("slew_ps 84 corners", "slew_ps 84 load_cells 1 corners"))
    s = json.loads(subprocess.run(["tclsh", "flow/spec.tcl", str(path)], cwd=ROOT, capture_output=True, text=True,
                                  check=True).stdout)
    assert s["reference"]["pin_map"] == {"Y": "X"} and s["reference"]["max_mismatch"] == 0.02
    assert s["bench"]["load_cells"] == 1


TIE_SPEC = """dict set spec cell      thr_tiex
dict set spec function  "L_HI = 1"
dict set spec pins      {L_HI {output signal} VDD {inout power} VSS {inout ground}}
dict set spec devices   {MP0 {kind pmos l 0.13 nf 1 w 1.0 w_min 0.5 w_max 2.0 w_step 0.02}}
dict set spec chosen    {MP0 1.0}
dict set spec bench     {corners {mos_tt mos_ss}}
dict set spec loop      {candidates 2 seed 1 scale 0.05 skew 0.03 weights {area 1.0 leakage 1.0}}
dict set spec reference {cell sg13g2_tiehi penalty 0}
"""


@pytest.mark.parametrize("old,new,field", [
    ("", "", None),
    ("{corners {mos_tt mos_ss}}", "{load_cells 1 corners {mos_tt mos_ss}}", "bench.load_cells"),
    ("penalty 0}", "penalty 0 max_mismatch 0.02}", "reference.max_mismatch"),
    ("weights {area 1.0 leakage 1.0}", "weights {leakage 1.0}", "loop.weights.area"),
    ("leakage 1.0}", "leakage -1}", "loop.weights.leakage"),
])
def test_tie_spec_has_no_arc_fields(tmp_path, old, new, field):
    """A tie (no inputs): no load, slew or max_ratio needed; load copies and a mismatch limit
    are refused (no arcs), naming the field."""
    path = tmp_path / "thr_tiex.spec.tcl"
    path.write_text(TIE_SPEC.replace(old, new) if old else TIE_SPEC)
    proc = subprocess.run(["tclsh", "flow/spec.tcl", str(path)], cwd=ROOT, capture_output=True, text=True)
    if field is None:
        assert proc.returncode == 0, proc.stderr
        return
    line = next(i for i, ln in enumerate(path.read_text().splitlines(), 1) if new in ln)
    assert proc.returncode != 0 and f"{path}:{line}:" in proc.stderr and f"field {field}" in proc.stderr, proc.stderr


# A phase detector's bench and reference fields (bench kind pfd), each broken alone.
@pytest.mark.parametrize("old,new,field", [
    ("period_ps 2000", "period_ps 0", "bench.period_ps"),
    ("cycles 4 settle 2", "cycles 4 settle 4", "bench.settle"),
    ("cycles 4", "cycles 1", "bench.cycles"),
    ("phases_ps {-400", "phases_ps {-1400", "bench.phases_ps"),
    ("0 5 10 20", "1 5 10 20", "bench.phases_ps"),
    ("corners {mos_tt mos_ss}}", "corners {mos_tt mos_hot}}", "bench.corners"),
    ("kind pfd cells", "kind arcs cells", "reference.kind"),
    ("sg13g2_dfrbp_1 sg13g2_dfrbp_1 sg13g2_nand2_1}", "sg13g2_dfrbp_1 dfrbp sg13g2_nand2_1}", "reference.cells"),
    ("ref_up 1.0", "ref_up -1", "reference.max_ratio.ref_up"),
    ("area 0.8}", "}", "reference.max_ratio.area"),
    ("gain_max 1.1", "gain_max 0.8", "reference.gain_max"),
    ("dead_zone_ps 5", "dead_zone_ps -5", "reference.dead_zone_ps"),
])
def test_broken_pfd_spec_names_file_line_and_field(tmp_path, old, new, field):
    path = broken_spec(tmp_path, "thr_pfd", old, new)
    proc = subprocess.run(["tclsh", "flow/spec.tcl", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert proc.returncode != 0
    assert str(path) in proc.stderr and f"field {field}" in proc.stderr, proc.stderr


@pytest.mark.parametrize("old,new,message", [
    ("match {MPD_RI MPU_RI", "match {MPD_RI MPX_RI", "MPX_RI is not a device"),
    ("match {MPD_RI MPU_RI", "match {MPD_RI MNU_RI", "MPD_RI and MNU_RI differ in kind"),
    ("MPR_DN MPR_UP MNR_DN MNR_UP}", "MPR_DN MPR_UP MNR_DN MNR_UP MPU_RI MPD_RI}", "is itself matched"),
    ("MPR_DN MPR_UP MNR_DN MNR_UP}", "MPR_DN MPR_UP MNR_DN}", "must be pairs"),
])
def test_broken_loop_match_names_the_field(tmp_path, old, new, message):
    path = broken_spec(tmp_path, "thr_pfd", old, new)
    proc = subprocess.run(["tclsh", "flow/spec.tcl", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert proc.returncode != 0
    assert str(path) in proc.stderr and "loop.match" in proc.stderr and message in proc.stderr, proc.stderr


@pytest.mark.parametrize("new", ["0", "1.5", "one", "-2"])
def test_broken_filler_width_names_file_line_and_field(tmp_path, new):
    """A filler's width in SITEs (its spec's sites) must be a whole number > 0."""
    path = broken_spec(tmp_path, "thr_fill_2", "dict set spec sites     2", f"dict set spec sites     {new}")
    line = next(i for i, ln in enumerate(path.read_text().splitlines(), 1) if ln.startswith("dict set spec sites"))
    proc = subprocess.run(["tclsh", "flow/spec.tcl", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert proc.returncode != 0
    assert f"{path}:{line}:" in proc.stderr and "sites" in proc.stderr, proc.stderr


def test_deck_without_the_nbulay_generation_is_named(tmp_path):
    """The template's NWell height is proven against the kit deck's nBuLay generation, read
    from the deck: a deck without that line stops the check, naming the file."""
    deck = tmp_path / "ihp-sg13g2/libs.tech/klayout/tech/drc/ihp-sg13g2.drc"
    deck.parent.mkdir(parents=True)
    deck.write_text("# a deck without the nBuLay derivation\n")
    script = "source flow/rules.tcl; if {[catch {puts [rules::nbl_gen_shrink]} m]} { puts stderr $m; exit 1 }"
    proc = subprocess.run(["tclsh"], input=script, cwd=ROOT, env=dict(os.environ, PDK_ROOT=str(tmp_path)),
                          capture_output=True, text=True)
    assert proc.returncode != 0
    assert f"{deck}: no line nbulay_gen_sized" in proc.stderr, proc.stderr
    real = subprocess.run(["tclsh"], input=script, cwd=ROOT, capture_output=True, text=True)
    assert float(real.stdout) > 0, real.stderr


# A DCO stage's spec (bench kind dco; specification, section 5.1): each bench, loop and
# reference field broken names its file and field.
@pytest.mark.parametrize("old,new,field", [
    ("stages 5", "stages 4", "bench.stages"),
    ("stages 5", "stages 1", "bench.stages"),
    ("vdda_lo_v 1.14", "vdda_lo_v 1.25", "bench.vdda_lo_v"),
    ("vdda_hi_v 1.26", "vdda_hi_v 1.15", "bench.vdda_hi_v"),
    ("mid_code 3", "mid_code 8", "bench.mid_code"),
    ("settle 4", "settle 0", "bench.settle"),
    ("periods 4", "periods two", "bench.periods"),
    ("corners {mos_tt mos_ss}}", "corners {mos_tt mos_hot}}", "bench.corners"),
    ("kind dco pin_map", "kind pfd pin_map", "reference.kind"),
    ("pin_map {IN A OUT Y VDDA VDD}", "pin_map {IN A OUT Y}", "reference.pin_map"),
    ("min_range 1.5", "min_range 0.9", "reference.min_range"),
    ("step_min 0.5", "step_min 1.5", "reference.step_min"),
    ("step_max 2.0", "step_max 0.9", "reference.step_max"),
    ("max_ratio {sens 1.0}", "max_ratio {sens -1}", "reference.max_ratio.sens"),
    ("weights {energy 1.0", "weights {energy -1.0", "loop.weights.energy"),
])
def test_broken_dco_spec_names_file_line_and_field(tmp_path, old, new, field):
    path = broken_spec(tmp_path, "thr_dco_stage", old, new)
    proc = subprocess.run(["tclsh", "flow/spec.tcl", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert proc.returncode != 0
    assert str(path) in proc.stderr and f"field {field}" in proc.stderr, proc.stderr


@pytest.mark.parametrize("old,new,message", [
    ("ratio {MNT1 {MNT0 2}", "ratio {MNT1 {MNX 2}", "MNX is not a device"),
    ("ratio {MNT1 {MNT0 2}", "ratio {MNT1 {MNT0 3}", "is not 3 x MNT0's"),
    ("ratio {MNT1 {MNT0 2}", "ratio {MNT1 {MP0 2}", "MNT1 and MP0 differ in kind"),
    ("ratio {MNT1 {MNT0 2}", "ratio {MNT1 {MNT0 0}", "FACTOR > 0"),
    ("MNT2 {MNT0 4}}", "MNT2 {MNT0 4} MNT0 {MNT1 0.5}}", "itself follows another"),
])
def test_broken_loop_ratio_names_the_field(tmp_path, old, new, message):
    path = broken_spec(tmp_path, "thr_dco_stage", old, new)
    proc = subprocess.run(["tclsh", "flow/spec.tcl", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert proc.returncode != 0
    assert str(path) in proc.stderr and "loop.ratio" in proc.stderr and message in proc.stderr, proc.stderr


@pytest.mark.parametrize("old,new", [
    ("T2 {input signal}", "T3 {input signal}"),
    ("VDDA {inout power}", "VDDA {inout signal}"),
])
def test_broken_dco_pins_name_the_field(tmp_path, old, new):
    path = broken_spec(tmp_path, "thr_dco_stage", old, new)
    proc = subprocess.run(["tclsh", "flow/spec.tcl", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert proc.returncode != 0
    assert str(path) in proc.stderr and "field pins" in proc.stderr, proc.stderr
