"""The Liberty views lib/thrumline_<corner>_<vdd>V_<temp>C.lib: what `make` writes, read by the
tools a block designer uses, on the kit's table indices and units. (Their values are proved
against independent simulation in tests/test_liberty_check.py.)"""
import json
import re
import subprocess
import sys

import pytest
from conftest import BUILD, CELLS, DECAP, FILLERS, FRESH, ROOT, SIZED, build_json, spec

sys.path.insert(0, str(ROOT / "flow"))
sys.path.insert(0, str(ROOT / "flow/liberty"))
import char  # noqa: E402
import kit  # noqa: E402

CORNERS = char.load_corners()
LIBS = {c: FRESH / "lib" / f"{d['lib']}.lib" for c, d in CORNERS["corners"].items()}
KIT_LIB = kit.kit_dir() / "libs.ref/sg13g2_stdcell/lib" / CORNERS["kit_lib"]


def inputs_of(cell) -> list:
    return [p["name"] for p in spec(cell)["pins"] if p["direction"] == "input" and p["use"] == "signal"]


# Sized cells with inputs have arcs and tables; sized cells without (ties) have neither. A
# PFD (bench kind pfd) has clocked arcs of its own: tests/test_liberty_pfd.py.
PFDS = [c for c in SIZED if spec(c).get("bench", {}).get("kind") == "pfd"]
# A DCO stage (bench kind dco) has an arc per trim code: tests/test_liberty_dco.py.
DCOS = [c for c in SIZED if spec(c).get("bench", {}).get("kind") == "dco"]
TIMED = [c for c in SIZED if inputs_of(c) and c not in PFDS + DCOS]
TIES = [c for c in SIZED if not inputs_of(c)]


def cell_block(text: str, cell: str) -> str:
    m = re.search(rf"^  cell \({cell}\) \{{\n(.*?)^  \}}\n", text, re.M | re.S)
    assert m, f"no cell {cell}"
    return m.group(1)


def test_one_file_per_corner():
    assert sorted(p.name for p in (FRESH / "lib").glob("*.lib")) == sorted(p.name for p in LIBS.values())
    assert set(CORNERS["corners"]) == {"tt", "ss"}
    assert {d["mos"] for d in CORNERS["corners"].values()} == {"mos_tt", "mos_ss"}
    assert all(d["vdd"] == 1.2 and d["temp"] == 27 for d in CORNERS["corners"].values())


def test_committed_liberty_is_what_make_writes(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "flow/liberty/char.py"), "merge", "--cells", " ".join(CELLS),
                    "--in", str(BUILD / "liberty"), "--lib-dir", str(tmp_path)], check=True, capture_output=True)
    for corner, lib in LIBS.items():
        assert (tmp_path / lib.name).read_text() == lib.read_text(), f"{lib.name} is stale: run make"


@pytest.mark.parametrize("corner", sorted(LIBS))
def test_every_cell_in_every_corner(corner):
    text = LIBS[corner].read_text()
    assert re.findall(r"^  cell \((\S+)\)", text, re.M) == CELLS


@pytest.mark.parametrize("corner", sorted(LIBS))
def test_units_and_thresholds_are_the_kits(corner):
    ours, theirs = LIBS[corner].read_text(), KIT_LIB.read_text()
    for attr in ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit",
                 "default_max_transition", "slew_derate_from_library",
                 *[f"{k}_{e}" for k in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct",
                                        "slew_upper_threshold_pct") for e in ("rise", "fall")]):
        a = re.search(rf"^\s*{attr} : (.*);", ours, re.M)
        b = re.search(rf"^\s*{attr} : (.*);", theirs, re.M)
        assert a and b and a.group(1) == b.group(1), f"{attr}: ours {a and a.group(1)}, kit {b and b.group(1)}"
    assert "capacitive_load_unit (1,pf);" in ours and "capacitive_load_unit (1,pf);" in theirs


def kit_index(text: str) -> list:
    return [float(x) for x in text.split(",")]


@pytest.mark.parametrize("corner", sorted(LIBS))
@pytest.mark.parametrize("cell", TIMED)
def test_tables_span_the_kit_cells(corner, cell):
    """Every table's index_1 and index_2 span the kit reference cell's (its first and last
    entries exactly), with as many points, each the same ratio above the one before (to the
    4 significant digits they are written with)."""
    ref = spec(cell)["reference"]["cell"]
    kit_cell = re.search(rf"^\s*cell \({ref}\) \{{(.*?)^\s*cell \(", KIT_LIB.read_text(), re.M | re.S).group(1)
    k1 = {i for i in re.findall(r'index_1 \("([^"]+)"\)', kit_cell)}
    k2 = {i for i in re.findall(r'index_2 \("([^"]+)"\)', kit_cell)}
    assert len(k1) == 1 and len(k2) == 1, f"kit {ref}: tables on more than one index"
    ours = cell_block(LIBS[corner].read_text(), cell)
    tables = re.findall(r"(cell_rise|cell_fall|rise_transition|fall_transition|rise_power|fall_power) \(\w+\) \{\s*"
                        r'index_1 \("([^"]+)"\);\s*index_2 \("([^"]+)"\);\s*values \((.*?)\);', ours, re.S)
    arcs = len(re.findall(r"\btiming \(\) \{", ours))
    assert arcs >= 1 and sorted(t[0] for t in tables) == sorted(["cell_rise", "cell_fall", "rise_transition",
                                                                 "fall_transition", "rise_power", "fall_power"] * arcs)
    for kind, i1, i2, values in tables:
        for ours_i, kit_i in ((kit_index(i1), kit_index(next(iter(k1)))),
                              (kit_index(i2), kit_index(next(iter(k2))))):
            assert len(ours_i) == len(kit_i) == 7
            assert ours_i[0] == kit_i[0] and ours_i[-1] == kit_i[-1], f"{kind}: {ours_i} does not span {kit_i}"
            ratio = (kit_i[-1] / kit_i[0]) ** (1 / 6)
            for a, b in zip(ours_i, ours_i[1:]):
                assert b / a == pytest.approx(ratio, rel=1e-3), f"{kind}: {ours_i} not geometric"
        rows = re.findall(r'"([^"]+)"', values)
        assert len(rows) == 7 and all(len(r.split(",")) == 7 for r in rows), f"{kind}: not 7x7"


@pytest.mark.parametrize("corner", sorted(LIBS))
@pytest.mark.parametrize("cell", [c for c in SIZED if c not in PFDS + DCOS])
def test_cell_entries(corner, cell):
    s = spec(cell)
    block = cell_block(LIBS[corner].read_text(), cell)
    so = build_json(cell, "signoff.json")
    assert float(re.search(r"area : ([\d.]+);", block).group(1)) == pytest.approx(so["area_um2"], abs=1e-4)
    for p in s["pins"]:
        if p["use"] == "signal":
            pin = re.search(rf"pin \({p['name']}\) \{{(.*?)\n    \}}", block, re.S).group(1)
            assert f"direction : {p['direction']};" in pin
        else:
            assert re.search(rf"pg_pin \({p['name']}\) \{{\s*pg_type : primary_{p['use']};", block)
    timed = ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance", "max_transition",
             "timing_sense")
    for attr in ("cell_footprint", "cell_leakage_power", "function") + (timed if cell in TIMED else ()):
        assert re.search(rf"\b{attr} : ", block), f"{cell}: no {attr}"
    ins = inputs_of(cell)
    # leakage per input state; a cell without inputs has one state, cell_leakage_power alone
    assert len(re.findall(r"leakage_power \(\) \{", block)) == (2 ** len(ins) if ins else 0)
    # every input has an arc to the output, with its sense from the function
    logic = char.cell_logic(s)
    got = re.findall(r'timing \(\) \{\s*related_pin : "(\w+)";\s*timing_sense : (\w+);', block)
    assert got == [(a["input"], a["sense"]) for a in logic["arcs"]]
    assert sorted(re.findall(r'internal_power \(\) \{\s*related_pin : "(\w+)";', block)) == sorted(ins)


@pytest.mark.parametrize("corner", sorted(LIBS))
def test_tie_entries(corner):
    """Every tie: its output's constant function, leakage, area, pg_pins; no arc, table,
    max_capacitance or input pin."""
    for cell in TIES:
        tie_entry_problems(cell_block(LIBS[corner].read_text(), cell), spec(cell))


def tie_entry_problems(block: str, s: dict):
    out = [p["name"] for p in s["pins"] if p["direction"] == "output" and p["use"] == "signal"]
    const = s["function"].split("=")[1].strip()
    assert const in ("0", "1") and len(out) == 1, s["function"]
    assert re.findall(r"^\s*pin \((\w+)\) \{", block, re.M) == out
    assert re.search(rf'pin \({out[0]}\) \{{\s*direction : output;.*?function : "{const}";', block, re.S)
    assert re.search(r"cell_leakage_power : [\d.e+-]+;", block) and re.search(r"area : [\d.]+;", block)
    for absent in ("timing ()", "internal_power ()", "max_capacitance", "capacitance :", "leakage_power ()",
                   "driver_type"):
        assert absent not in block, absent


@pytest.mark.parametrize("corner", sorted(LIBS))
def test_tap_is_a_well_tap_with_area_and_pg_pins_only(corner):
    for cell in set(CELLS) - set(SIZED) - set(FILLERS) - set(DECAP):
        block = cell_block(LIBS[corner].read_text(), cell)
        assert "is_well_tap : true;" in block
        assert not re.search(r"^\s*pin \(", block, re.M)
        assert sorted(re.findall(r"pg_pin \((\w+)\)", block)) == sorted(p["name"] for p in spec(cell)["pins"])
        assert float(re.search(r"area : ([\d.]+);", block).group(1)) == \
            pytest.approx(build_json(cell, "signoff.json")["area_um2"], abs=1e-4)


@pytest.mark.parametrize("corner", sorted(LIBS))
def test_opensta_reads_without_warnings(corner):
    lib = LIBS[corner]
    script = f"read_liberty {lib}\nputs CELLS=[llength [get_lib_cells */*]]\nexit\n"
    p = subprocess.run([kit.tool("STA"), "-no_splash", "-no_init", "-exit"], input=script, capture_output=True, text=True)
    out = p.stdout + p.stderr
    assert p.returncode == 0, out
    assert not re.search(r"warning|error", out, re.I), out
    assert f"CELLS={len(CELLS)}" in out


@pytest.mark.parametrize("corner", sorted(LIBS))
def test_openroad_reads_without_warnings(corner):
    script = f"read_liberty {LIBS[corner]}\nputs CELLS=[llength [get_lib_cells */*]]\nexit\n"
    p = subprocess.run([kit.tool("OPENROAD"), "-no_splash", "-no_init", "-exit"], input=script,
                       capture_output=True, text=True)
    out = p.stdout + p.stderr
    assert p.returncode == 0, out
    assert not re.search(r"warning|error", out, re.I), out
    assert f"CELLS={len(CELLS)}" in out


def test_yosys_reads_and_gives_the_block_area(tmp_path):
    """read_liberty -lib without a warning; stat -liberty of the block netlist gives the
    placed cells' area but for the taps tapcell inserts (not in the netlist) and the fillers
    (counted apart from the cell area)."""
    lib = LIBS["tt"]
    netlist = ROOT / "block/thr_chain.v"
    p = subprocess.run([kit.tool("YOSYS"), "-p", f"read_liberty -lib {lib}; read_verilog {netlist}; "
                        f"hierarchy -top thr_chain; stat -liberty {lib}"], capture_output=True, text=True, cwd=tmp_path)
    out = p.stdout + p.stderr
    assert p.returncode == 0, out
    assert not re.search(r"^warning", out, re.I | re.M), out
    area = float(re.search(r"Chip area for (?:top )?module '\\?thr_chain':\s*([\d.]+)", out).group(1))
    blk = build_json("block", "block.json")
    taps = blk["pnr"]["taps_inserted"] * build_json("thr_tap", "signoff.json")["area_um2"]
    assert area == pytest.approx(blk["pnr"]["cell_area_um2"] - taps, abs=0.01)


def test_liberty_spec_errors_name_file_and_field(tmp_path):
    good = (ROOT / "flow/liberty/corners.tcl").read_text()
    cases = {"unknown corner": (good.replace("mos mos_ss", "mos mos_xx"), "field corners.ss.mos"),
             "missing vdd": (good.replace("tt {mos mos_tt vdd 1.2 temp 27}", "tt {mos mos_tt temp 27}"),
                             "field corners.tt.vdd is missing"),
             "bad number": (good.replace("temp 27}\n    ss", "temp hot}\n    ss"), "field corners.tt.temp = 'hot'"),
             "no name": (good.replace("dict set liberty name    thrumline\n", ""), "field name is missing")}
    for what, (text, msg) in cases.items():
        bad = tmp_path / "corners.tcl"
        bad.write_text(text)
        with pytest.raises(SystemExit) as e:
            char.load_corners(bad)
        assert str(bad) in str(e.value) and msg in str(e.value), f"{what}: {e.value}"


@pytest.mark.parametrize("cell", CELLS)
def test_characterization_run_is_recorded(cell):
    t = build_json("liberty", cell, "char_time.json")
    assert t["wall_s"] >= 0 and sorted(t["corners"]) == sorted(LIBS)
    for corner in LIBS:
        d = json.loads((BUILD / "liberty" / cell / f"{corner}.json").read_text())
        assert d["lib"]["mos"] == CORNERS["corners"][corner]["mos"]


@pytest.mark.parametrize("function", ["Y = !B", "Y = !(A &"])
def test_bad_function_names_the_spec_field(function):
    """A function the characterizer cannot evaluate stops it with the spec file and field."""
    bad = {"cell": "thr_x", "function": function,
           "pins": [{"name": "A", "direction": "input", "use": "signal"},
                    {"name": "Y", "direction": "output", "use": "signal"}]}
    with pytest.raises(SystemExit) as e:
        char.cell_logic(bad)
    assert "cells/thr_x/thr_x.spec.tcl: field function" in str(e.value)


def test_arcs_and_senses_from_the_function():
    pins = [{"name": n, "direction": d, "use": "signal"} for n, d in (("A", "input"), ("B", "input"), ("Y", "output"))]
    arcs = char.cell_logic({"cell": "t", "function": "Y = !(A & B)", "pins": pins})["arcs"]
    assert [(a["input"], a["side"], a["sense"]) for a in arcs] == [("A", {"B": 1}, "negative_unate"),
                                                                   ("B", {"A": 1}, "negative_unate")]
    arcs = char.cell_logic({"cell": "t", "function": "Y = A | B", "pins": pins})["arcs"]
    assert [(a["input"], a["side"], a["sense"]) for a in arcs] == [("A", {"B": 0}, "positive_unate"),
                                                                   ("B", {"A": 0}, "positive_unate")]


@pytest.mark.parametrize("rail", [0.0, 1.2])
def test_settled_gate_just_past_its_limit(rail):
    """An output 1.01 % of VDD off its rail at the end of a half period fails; 0.99 % passes."""
    import gates
    toward = -1 if rail else 1  # the side the output comes from
    assert not gates.settled(rail + toward * 0.0101 * 1.2, rail, 1.2, char.SETTLE_FRAC)
    assert gates.settled(rail + toward * 0.0099 * 1.2, rail, 1.2, char.SETTLE_FRAC)
    assert not gates.settled(rail - toward * 0.0101 * 1.2, rail, 1.2, char.SETTLE_FRAC)


def test_a_tie_entry_as_written(tmp_path):
    """The characterizer's entry of a tie (devices, one output, no input), written beside a
    real cell: the entry test above holds, and OpenSTA and OpenROAD read it without a
    warning. (Runs before any tie cell exists; the committed ties are held by test_tie_entries.)"""
    real = json.loads((BUILD / "liberty" / TIMED[0] / "tt.json").read_text())
    pins = [{"name": "L_HI", "direction": "output", "use": "signal"},
            {"name": "VDD", "direction": "inout", "use": "power"}, {"name": "VSS", "direction": "inout", "use": "ground"}]
    tie = {"cell": "thr_tiehi", "class": "CORE", "function": "L_HI = 1", "pins": pins, "devices": {"MN0": {}}}
    entry = {"spec": tie, "area": 7.2576, "reference": "sg13g2_tiehi", "logic": char.cell_logic(tie), "arcs": [],
             "leakage": [{"state": {}, "pw": 57.8}]}
    lib = {**real["lib"], "cells": {TIMED[0]: real["cell"], "thr_tiehi": entry}}
    path = tmp_path / f"{real['lib']['name']}.lib"
    char.write_liberty(lib, path)
    block = cell_block(path.read_text(), "thr_tiehi")
    tie_entry_problems(block, tie)
    assert "cell_leakage_power : 57.8;" in block and 'function : "1";' in block
    for tool in ("STA", "OPENROAD"):
        p = subprocess.run([kit.tool(tool), "-no_splash", "-no_init", "-exit"], capture_output=True, text=True,
                           input=f"read_liberty {path}\nputs CELLS=[llength [get_lib_cells */*]]\nexit\n")
        out = p.stdout + p.stderr
        assert p.returncode == 0 and not re.search(r"warning|error", out, re.I) and "CELLS=2" in out, out


# ---------------------------------------------------------------- make corners (section 5.3)
def test_make_corners_holds_every_mos_corner_at_three_temperatures():
    """flow/liberty/corners_all.tcl, read as char.py and dco_char.tcl read it: the five MOS
    corners of the specification (section 5.3) at -40, 27 and 125 C, 1.2 V, each its own file."""
    c = char.load_corners(ROOT / "flow/liberty/corners_all.tcl")["corners"]
    got = sorted((d["mos"], d["temp"]) for d in c.values())
    want = sorted((f"mos_{m}", float(t)) for m in ("tt", "ff", "ss", "fs", "sf") for t in (-40, 27, 125))
    assert got == want and all(d["vdd"] == 1.2 for d in c.values())
    assert len({d["lib"] for d in c.values()}) == 15
    assert c["ssm40"]["lib"] == "thrumline_ssm40_1p20V_m40C"
    dco = subprocess.run(["tclsh"], input="source flow/liberty/dco_char.tcl; puts [dict keys [dict get "
                         "[dcochar::corners flow/liberty/corners_all.tcl] corners]]", cwd=ROOT, text=True,
                         capture_output=True, check=True).stdout.split()
    assert sorted(dco) == sorted(c)


def test_make_corners_characterizes_every_cell_outside_make_test():
    """`make corners` runs the characterizer on every cell with corners_all.tcl and merges
    them; `make test`'s stages build no file of it."""
    env = {k: v for k, v in __import__("os").environ.items() if not k.startswith("MAKE") and k != "MFLAGS"}
    p = subprocess.run(["make", "--no-print-directory", "-n", "-B", "corners"], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    runs = re.findall(r"char\.py run --cell (\S+) --out build/corners/\S+ --corners flow/liberty/corners_all\.tcl", p.stdout)
    assert sorted(runs) == CELLS
    assert re.search(r"char\.py merge --cells .* --in build/corners --lib-dir build/corners/lib "
                     r"--corners flow/liberty/corners_all\.tcl", p.stdout)
    for stage in ("stage-1-build", "stage-2-build", "stage-3-build"):
        q = subprocess.run(["make", "--no-print-directory", "-n", "-B", stage], cwd=ROOT, env=env,
                           capture_output=True, text=True)
        assert q.returncode == 0, q.stderr
        assert "build/corners" not in q.stdout and "corners_all" not in q.stdout, stage


# ---------------------------------------------------------------- runs in turn in one process
RUNS_DECK = """* test deck
.param a=1
.meas tran d1 FIND v(x) AT=1n
.meas tran d2 FIND v(y) AT=1n
.control
* for each run
alterparam a=@A@
echo "run @K@"
* end of each run
echo "runs done"
.endc
.end
"""


def runs_in_turn_with(tmp_path, monkeypatch, out_text):
    """char.run_in_turn over three runs, ngspice replaced by an output holding out_text."""
    template = tmp_path / "t.sp"
    template.write_text(RUNS_DECK)

    def fake_run(deck, run_dir, name, expect_meas=True):
        (run_dir / f"{name}.sp").write_text(deck)
        (run_dir / f"{name}.out").write_text(out_text)
        return {}
    monkeypatch.setattr(char.spice, "run", fake_run)
    return char.run_in_turn(template, {}, [{"A": "1"}, {"A": "2"}, {"A": "3"}], tmp_path, "t")


def test_runs_in_turn_read_each_runs_values(tmp_path, monkeypatch):
    """Each run's values come from its own part of the output, in the order of the runs."""
    out = "run 0\nd1 = 1.0e-1\nd2 = 2.0e-1\nrun 1\nd1 = 1.1\nd2 = 2.1\nrun 2\nd1 = 1.2\nd2 = 2.2\nruns done\n"
    got = runs_in_turn_with(tmp_path, monkeypatch, out)
    assert [(v["d1"], v["d2"]) for v in got] == [(0.1, 0.2), (1.1, 2.1), (1.2, 2.2)]


@pytest.mark.parametrize("out, run, value", [
    # one run prints one value short
    ("run 0\nd1 = 1\nd2 = 2\nrun 1\nd1 = 1\nrun 2\nd1 = 1\nd2 = 2\nruns done\n", 1, "d2"),
    # the last run's values after the closing line belong to no run
    ("run 0\nd1 = 1\nd2 = 2\nrun 1\nd1 = 1\nd2 = 2\nrun 2\nruns done\nd1 = 1\nd2 = 2\n", 2, "d1, d2"),
    # a garbled value line is no value
    ("run 0\nd1 = 1\nd2 = 2\nrun 1\nd1 = 1\nd2 = 2\nrun 2\nd1 = 1\nd2 = failed\nruns done\n", 2, "d2"),
    # a run's mark missing
    ("run 0\nd1 = 1\nd2 = 2\nrun 2\nd1 = 1\nd2 = 2\nruns done\n", 1, "d1, d2"),
])
def test_a_run_that_prints_a_value_short_stops_the_characterizer(tmp_path, monkeypatch, out, run, value):
    with pytest.raises(RuntimeError, match=rf"\(run {run}\): ngspice printed no value {value}"):
        runs_in_turn_with(tmp_path, monkeypatch, out)
