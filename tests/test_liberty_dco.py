"""The Liberty of a DCO delay stage (spec bench kind dco, thr_dco_stage): its cell group as the
kit's conventions and the specification (sections 5.1 and 7) ask, the independent checker's
verdict on it (tests/independent/liberty/lc_dco.py), planted copies that must fail that
checker against the same cached simulations, every gate of the checker and of the
characterizer (flow/liberty/dco_char.tcl) just past its limit on each side, bad input, the
merge into a library that OpenSTA and OpenROAD read, and what OpenSTA makes of the per-code
arcs.

Needs `make` (lib/thrumline_{tt,ss}_*.lib, build/liberty/C/, build/libcheck/{tt,ss}/). With
THR_LIBCHECK_ROOT=D the Liberty files are D/lib/*.lib, the checker's runs D/libcheck/{tt,ss}
and the characterizer's D/liberty/C (how the checker is proved on another build)."""
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest
from conftest import BUILD, CELLS, FRESH, ROOT, spec

CHECKER = ROOT / "tests/independent/liberty"
sys.path.insert(0, str(CHECKER))
sys.path.insert(0, str(ROOT / "flow"))
sys.path.insert(0, str(ROOT / "flow/liberty"))
import char  # noqa: E402
import kit  # noqa: E402
import lc_dco  # noqa: E402
import lc_gates  # noqa: E402
import lc_liberty  # noqa: E402

_OTHER = os.environ.get("THR_LIBCHECK_ROOT")
LIB_DIR = Path(_OTHER) / "lib" if _OTHER else FRESH / "lib"
LIBCHECK = Path(_OTHER) / "libcheck" if _OTHER else BUILD / "libcheck"
CHAR = Path(_OTHER) / "liberty" if _OTHER else BUILD / "liberty"
CORNERS = {"tt": ("mos_tt", LIB_DIR / "thrumline_tt_1p20V_27C.lib"),
           "ss": ("mos_ss", LIB_DIR / "thrumline_ss_1p20V_27C.lib")}
DCOS = [c for c in CELLS if spec(c).get("bench", {}).get("kind") == "dco"]
TCLSH = os.environ.get("TCLSH") or "tclsh"
DCO_CHAR = ROOT / "flow/liberty/dco_char.tcl"
TRIMS = ["T0", "T1", "T2"]


def need(path: Path) -> Path:
    if not path.is_file():
        pytest.fail(f"{path} is missing: run `make` first")
    return path


def lib_text(corner: str) -> str:
    return need(CORNERS[corner][1]).read_text()


def sims(corner: str) -> dict:
    return json.loads(need(LIBCHECK / corner / "sims.json").read_text())


def dco_cell():
    assert DCOS, "no DCO stage (bench kind dco) in cells/: thr_dco_stage is a cell of the specification, section 5.1"
    return DCOS[0]


def parsed(text: str, cell: str):
    return lc_liberty.parse(text).child("cell", cell)


def when_of(code: int, trims=TRIMS) -> str:
    return "&".join(t if code >> int(t[1:]) & 1 else f"!{t}" for t in reversed(trims))


# ---------------------------------------------------------------------------------------
# The committed cell group

@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_cell_group_as_the_conventions_ask(corner):
    """Pins, pg_pins and their voltages; one timing and one internal_power group per code
    (`when` and the kit-style `sdf_cond` naming it, T2 the MSB) and one default group; no arc
    from a trim pin; leakage per state of IN and the code; the kit reference's table range."""
    cell = dco_cell()
    text = lib_text(corner)
    lib = lc_liberty.parse(text)
    c = lib.child("cell", cell)
    vmap = {a[0].strip(): float(a[1]) for n, a in lib.complex if n == "voltage_map"}
    assert vmap.get("VDDA") == float(lib.attr("nom_voltage")) == vmap.get("VDD")
    pg = {g.name: (g.attr("pg_type"), g.attr("voltage_name")) for g in c.children("pg_pin")}
    assert pg == {"VDDA": ("primary_power", "VDDA"), "VDD": ("primary_power", "VDD"), "VSS": ("primary_ground", "VSS")}
    assert c.attr("dont_use") == "true"  # never an inverter to synthesis or a resizer
    pins = {p.name: p for p in c.children("pin")}
    assert sorted(pins) == sorted(["IN", "OUT"] + TRIMS)
    assert pins["OUT"].attr("function") == "!IN" and pins["OUT"].attr("related_power_pin") == "VDDA"
    assert pins["IN"].attr("related_power_pin") == "VDDA"
    for t in TRIMS:
        assert pins[t].attr("direction") == "input" and pins[t].attr("related_power_pin") == "VDD"
        assert float(pins[t].attr("capacitance")) > 0 and not pins[t].children("timing")
    timing = pins["OUT"].children("timing")
    assert len(timing) == 9 and {t.attr("related_pin") for t in timing} == {"IN"}
    codes = [t.attr("when") for t in timing]
    assert codes == [when_of(k) for k in range(8)] + [None]
    for k, t in enumerate(timing[:8]):
        assert t.attr("sdf_cond") == " && ".join(f"{x} == 1'b{k >> int(x[1:]) & 1}" for x in reversed(TRIMS))
        assert t.attr("timing_sense") == "negative_unate" and t.attr("timing_type") == "combinational"
    assert timing[8].attr("sdf_cond") is None
    assert [g.attr("when") for g in pins["OUT"].children("internal_power")] == codes
    leaks = c.children("leakage_power")
    assert len(leaks) == 16 and len({lp.attr("when") for lp in leaks}) == 16
    kit_lib = kit.kit_dir() / "libs.ref/sg13g2_stdcell/lib" / char.load_corners()["kit_lib"]
    i1, i2 = char.table_indices(kit_lib.read_text(), spec(cell)["reference"]["cell"], "kit")
    tpls = lc_liberty.templates(lib)
    for t in timing + pins["OUT"].children("internal_power"):
        for g in t.groups:
            tab = lc_liberty.table(g, tpls)
            assert tab.index_1 == pytest.approx(i1, rel=1e-6) and tab.index_2 == pytest.approx(i2, rel=1e-6)


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_default_group_is_the_largest_over_the_codes(corner):
    cell = dco_cell()
    text = lib_text(corner)
    lib = lc_liberty.parse(text)
    tpls = lc_liberty.templates(lib)
    out = lib.child("cell", cell).child("pin", "OUT")
    for kind in ("timing", "internal_power"):
        groups = out.children(kind)
        default = [g for g in groups if g.attr("when") is None]
        assert len(default) == 1
        for table in default[0].groups:
            d = lc_liberty.table(table, tpls)
            per_code = [lc_liberty.table([x for x in g.groups if x.kind == table.kind][0], tpls)
                        for g in groups if g.attr("when") is not None]
            for i in range(len(d.index_1)):
                for j in range(len(d.index_2)):
                    assert d.at(i, j) == max(t.at(i, j) for t in per_code), (kind, table.kind, i, j)


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_codes_are_ordered(corner):
    """Higher code, more pull-down current: cell_fall strictly falls with the code at every
    table point (what the Liberty says; the checker holds it against simulation)."""
    cell = dco_cell()
    lib = lc_liberty.parse(lib_text(corner))
    tpls = lc_liberty.templates(lib)
    out = lib.child("cell", cell).child("pin", "OUT")
    falls = [lc_liberty.table([x for x in g.groups if x.kind == "cell_fall"][0], tpls)
             for g in out.children("timing") if g.attr("when") is not None]
    for i in range(len(falls[0].index_1)):
        for j in range(len(falls[0].index_2)):
            seq = [t.at(i, j) for t in falls]
            assert all(a > b for a, b in zip(seq, seq[1:])), (i, j, seq)


# ---------------------------------------------------------------------------------------
# The independent checker's verdict

@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_checker_passes_the_committed_liberty(corner):
    """check.json of `make`: every DCO entry ok; codes 0, 3 and 7 compared at the table's
    corners and sampled points in every table, every code at three points; the committed
    text judged again against the same simulations gives the same entries."""
    cell = dco_cell()
    check = json.loads(need(LIBCHECK / corner / "check.json").read_text())
    mine = [e for e in check["entries"] if e["cell"] == cell]
    assert mine and all(e["ok"] for e in mine), [e for e in mine if not e["ok"]][:10]
    again = lc_dco.compare(lib_text(corner), sims(corner))
    assert again["entries"] == mine and again["verdict"] == "pass"
    for code in (0, 3, 7):
        for kind in lc_dco.TIMING + lc_dco.POWER:
            pts = [e for e in mine if e["type"] == kind and e["where"].startswith(f"code {code} ")]
            assert len(pts) >= 4 + lc_dco.SAMPLE, (code, kind, len(pts))
    for code in range(8):
        assert len([e for e in mine if e["type"] == "cell_fall" and e["where"].startswith(f"code {code} ")]) >= 3
    types = {e["type"] for e in mine}
    assert {"function", "trim_no_arc", "leakage_power", "cell_leakage_power", "capacitance", "max_capacitance",
            "dco_default", "dco_groups", "code order cell_fall", "related_power_pin", "voltage_map",
            "step_halving"} <= types
    assert len([e for e in mine if e["type"] == "function"]) == 16


def test_step_halving_within_one_percent():
    cell = dco_cell()
    for corner in CORNERS:
        steps = [e for e in json.loads(need(LIBCHECK / corner / "check.json").read_text())["entries"]
                 if e["cell"] == cell and e["type"] == "step_halving"]
        assert steps and max(abs(e["ratio"] - 1) for e in steps) <= lc_gates.STEP_TOL


def test_plan_reads_indices_and_names_only():
    text = lib_text("tt")
    changed = re.sub(r"(values \(.*?\);)", lambda m: re.sub(r"-?\d+\.?\d*(e-?\d+)?",
                                                             lambda n: str(float(n.group(0)) * 3), m.group(1)),
                     text, flags=re.S)
    changed = re.sub(r"(max_capacitance|capacitance|value|cell_leakage_power) : [-0-9.e]+", r"\1 : 7", changed)
    assert changed != text and lc_dco.plan(changed) == lc_dco.plan(text)


# ---------------------------------------------------------------------------------------
# Planted copies: each must fail, judged against the cached simulations

def block_end(text: str, start: int) -> int:
    i = text.index("{", start)
    depth = 0
    for j in range(i, len(text)):
        depth += {"{": 1, "}": -1}.get(text[j], 0)
        if depth == 0:
            return j + 1
    raise ValueError("unbalanced braces")


def cell_span(text, cell):
    m = re.search(rf"\bcell \({cell}\) \{{", text)
    return m.start(), block_end(text, m.start())


def groups(text, cell, kind):
    """[(start, end, when or None)] of OUT's timing or internal_power groups."""
    c0, c1 = cell_span(text, cell)
    out = []
    for m in re.compile(rf"\b{kind} \(\) \{{").finditer(text, c0, c1):
        end = block_end(text, m.start())
        w = re.search(r'\bwhen : "([^"]*)";', text[m.start():end])
        out.append((m.start(), end, w.group(1) if w else None))
    return out


def group_span(text, cell, kind, code):
    """The group of a code (an int) or the default (None)."""
    want = None if code is None else when_of(code)
    hits = [(a, b) for a, b, w in groups(text, cell, kind) if w == want]
    assert len(hits) == 1, (kind, code)
    return hits[0]


def table_values(text, span, table):
    g0, g1 = span
    m = re.compile(rf"\b{table} \([^)]*\) \{{").search(text, g0, g1)
    v = re.compile(r"values \(.*?\);", re.S).search(text, m.start(), block_end(text, m.start()))
    return v.start(), v.end()


def kind_of(table):
    return "internal_power" if table.endswith("_power") else "timing"


def scale_table(text, cell, code, table, factor):
    a, b = table_values(text, group_span(text, cell, kind_of(table), code), table)
    new = re.sub(r"-?\d+\.?\d*(?:e-?\d+)?", lambda n: f"{float(n.group(0)) * factor:.6g}", text[a:b])
    return text[:a] + new + text[b:]


def swap_ranges(text, r1, r2):
    (a, b), (c, d) = sorted([r1, r2])
    return text[:a] + text[c:d] + text[b:c] + text[a:b] + text[d:]


def swap_tables_between_codes(text, cell, table, k, m):
    return swap_ranges(text, table_values(text, group_span(text, cell, kind_of(table), k), table),
                       table_values(text, group_span(text, cell, kind_of(table), m), table))


def swap_codes(text, cell, k, m):
    """Every table of code k for code m's and back: the `when` and `sdf_cond` lines of their
    timing groups and the `when` of their internal_power groups exchanged."""
    for kind in ("timing", "internal_power"):
        spans = [group_span(text, cell, kind, k), group_span(text, cell, kind, m)]
        labels = []
        for a, b in spans:
            body = text[a:b]
            labels.append([x.group(0) for x in re.finditer(r'\b(?:when|sdf_cond) : "[^"]*";', body)])
        new = {}
        for (a, b), mine, other in zip(spans, labels, labels[::-1]):
            body = text[a:b]
            for x, y in zip(mine, other):
                body = body.replace(x, "@@" + y[::-1] + "@@", 1)
            new[(a, b)] = re.sub(r"@@(.*?)@@", lambda z: z.group(1)[::-1], body)
        for (a, b) in sorted(new, reverse=True):
            text = text[:a] + new[(a, b)] + text[b:]
    return text


def swap_rise_fall(text, cell, code, a, b):
    span = group_span(text, cell, kind_of(a), code)
    return swap_ranges(text, table_values(text, span, a), table_values(text, span, b))


def in_cell(text, cell, pattern, repl, count=1):
    c0, c1 = cell_span(text, cell)
    new, n = re.subn(pattern, repl, text[c0:c1], count=count)
    assert n >= 1, pattern
    return text[:c0] + new + text[c1:]


def judge(text, corner):
    return lc_dco.compare(text, sims(corner))


def codes_named(where: str) -> set:
    """The codes an entry's place names: `code 3 ...` or `codes 3/4 ...`; none otherwise."""
    m = re.match(r"codes? (\d+)(?:/(\d+))?\b", where)
    return {int(x) for x in m.groups() if x} if m else set()


def failing(result, cell):
    return [e for e in result["entries"] if not e["ok"] and e["cell"] == cell]


CODES = (0, 3, 7)
DELAYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@pytest.mark.parametrize("corner", sorted(CORNERS))
@pytest.mark.parametrize("code", CODES)
def test_code_swapped_with_every_other_fails(corner, code):
    """Every table of code k given to another code and back (each of the seven others, the
    neighbours whose cell_fall lies a few % apart included): the checker fails, and only at the
    two codes (their tables, their order among the codes)."""
    cell = dco_cell()
    text = lib_text(corner)
    for other in range(8):
        if other == code:
            continue
        bad = swap_codes(text, cell, code, other)
        assert bad != text
        fails = failing(judge(bad, corner), cell)
        assert fails, f"codes {code} and {other} swapped passed at {corner}"
        for e in fails:
            assert codes_named(e["where"]) & {code, other}, (code, other, e)


@pytest.mark.parametrize("corner", sorted(CORNERS))
@pytest.mark.parametrize("code", CODES)
def test_one_table_swapped_between_codes_fails(corner, code):
    """Only the cell_fall table (then only fall_transition) of code k and a neighbour swapped."""
    cell = dco_cell()
    text = lib_text(corner)
    other = code + 1 if code < 7 else code - 1
    for table in ("cell_fall", "fall_transition"):
        result = judge(swap_tables_between_codes(text, cell, table, code, other), corner)
        assert result["verdict"] == "fail", (code, other, table)
        assert {e["type"] for e in failing(result, cell)} & {table, f"code order {table}"}


@pytest.mark.parametrize("corner", sorted(CORNERS))
@pytest.mark.parametrize("code", CODES)
@pytest.mark.parametrize("table", DELAYS)
def test_delay_halved_in_one_code_fails(corner, code, table):
    """One code's table halved, the other seven as characterized: that code fails alone (its
    entries, its order among the codes, and the default when the halved code set it)."""
    cell = dco_cell()
    text = lib_text(corner)
    bad = scale_table(text, cell, code, table, 0.5)
    fails = failing(judge(bad, corner), cell)
    assert any(e["type"] == table and e["where"].startswith(f"code {code} ") for e in fails), (code, table)
    for e in fails:
        assert e["type"] == "dco_default" or code in codes_named(e["where"]), e


@pytest.mark.parametrize("corner", sorted(CORNERS))
@pytest.mark.parametrize("code", CODES)
def test_rise_and_fall_swapped_fails(corner, code):
    cell = dco_cell()
    text = lib_text(corner)
    for a, b in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition"), ("rise_power", "fall_power")):
        result = judge(swap_rise_fall(text, cell, code, a, b), corner)
        assert result["verdict"] == "fail", (code, a, b)
        assert {e["type"] for e in failing(result, cell)} & {a, b, f"order {a}/{b}"}, (code, a, b)


@pytest.mark.parametrize("corner", sorted(CORNERS))
@pytest.mark.parametrize("code", CODES)
@pytest.mark.parametrize("table", ["rise_power", "fall_power"])
def test_energy_doubled_in_one_code_fails(corner, code, table):
    cell = dco_cell()
    result = judge(scale_table(lib_text(corner), cell, code, table, 2), corner)
    assert any(e["type"] == table for e in failing(result, cell))


MUTATIONS = {
    "default cell_fall halved": (lambda t, cell: scale_table(t, cell, None, "cell_fall", 0.5), {"dco_default"}),
    "default rise_power halved": (lambda t, cell: scale_table(t, cell, None, "rise_power", 0.5), {"dco_default"}),
    "default timing group deleted": (lambda t, cell: (lambda s: t[:s[0]] + t[s[1]:])(group_span(t, cell, "timing", None)),
                                     {"dco_groups"}),
    "code 3's timing group deleted": (lambda t, cell: (lambda s: t[:s[0]] + t[s[1]:])(group_span(t, cell, "timing", 3)),
                                      {"dco_groups", "cell_fall"}),
    "sdf_cond of code 3 names code 2": (lambda t, cell: in_cell(t, cell, r"T1 == 1'b1 && T0 == 1'b1\"",
                                                                "T1 == 1'b1 && T0 == 1'b0\""), {"dco_groups"}),
    "when of code 0 names every code": (lambda t, cell: in_cell(t, cell, r'when : "!T2&!T1&!T0";\n(\s*cell_rise)',
                                                                r'when : "T0|!T0";\n\1'), {"dco_groups"}),
    "a timing arc from T0": (lambda t, cell: in_cell(t, cell, r"(      timing \(\) \{\n        related_pin : \"IN\";)",
                                                     r'      timing () {\n        related_pin : "T0";\n'
                                                     r'        timing_type : combinational;\n      }\n\1'),
                             {"timing_arc"}),
    "function depends on T0": (lambda t, cell: in_cell(t, cell, r'function : "!IN"', 'function : "!IN&T0"'),
                               {"function"}),
    "timing_sense positive_unate": (lambda t, cell: in_cell(t, cell, r"timing_sense : negative_unate",
                                                            "timing_sense : positive_unate"), {"timing_sense"}),
    "one leakage_power x2": (lambda t, cell: in_cell(t, cell, r"(leakage_power \(\) \{\s*value : )([-0-9.e]+)",
                                                     lambda m: f"{m.group(1)}{float(m.group(2)) * 2:.6g}"),
                             {"leakage_power"}),
    "leakage without the inputs' gate current": (
        lambda t, cell: in_cell(t, cell, r'(leakage_power \(\) \{\s*value : )([-0-9.e]+)(;\s*when : "!IN&T2&T1&T0")',
                                lambda m: f"{m.group(1)}{float(m.group(2)) * 0.1:.6g}{m.group(3)}"),
        {"leakage_power"}),
    "IN capacitance halved": (lambda t, cell: in_cell(t, cell, r"(pin \(IN\) \{[^}]*?\n\s*capacitance : )([-0-9.e]+)",
                                                      lambda m: f"{m.group(1)}{float(m.group(2)) / 2:.6g}"),
                              {"capacitance"}),
    "T2 capacitance doubled": (lambda t, cell: in_cell(t, cell, r"(pin \(T2\) \{[^}]*?\n\s*fall_capacitance : )([-0-9.e]+)",
                                                       lambda m: f"{m.group(1)}{float(m.group(2)) * 2:.6g}"),
                               {"fall_capacitance"}),
    "max_capacitance doubled": (lambda t, cell: in_cell(t, cell, r"(max_capacitance : )([-0-9.e]+)",
                                                        lambda m: f"{m.group(1)}{float(m.group(2)) * 2:.6g}"),
                                {"max_capacitance"}),
    "OUT powered by VDD": (lambda t, cell: in_cell(t, cell, r"(pin \(OUT\) \{\s*direction : output;\s*related_power_pin : )VDDA",
                                                   r"\1VDD"), {"related_power_pin"}),
    "VDDA at no voltage": (lambda t, cell: re.sub(r"  voltage_map \(VDDA, [-0-9.e]+\);\n", "", t), {"voltage_map"}),
    "a max_transition of the smallest slew": (lambda t, cell: in_cell(t, cell, r"max_transition : [-0-9.e]+",
                                                                      "max_transition : 0.0186"), {"max_transition"}),
}


@pytest.mark.parametrize("corner", sorted(CORNERS))
@pytest.mark.parametrize("name", list(MUTATIONS))
def test_mutation_fails(corner, name):
    cell = dco_cell()
    mutate, expect = MUTATIONS[name]
    text = lib_text(corner)
    bad = mutate(text, cell)
    assert bad != text
    result = judge(bad, corner)
    assert result["verdict"] == "fail", f"{name} passed the checker at {corner}"
    assert {e["type"] for e in failing(result, cell)} & expect, (name, {e["type"] for e in failing(result, cell)})


def test_ss_cell_in_tt_file_fails():
    cell = dco_cell()
    tt, ss = lib_text("tt"), lib_text("ss")
    t0, t1 = cell_span(tt, cell)
    s0, s1 = cell_span(ss, cell)
    assert judge(tt[:t0] + ss[s0:s1] + tt[t1:], "tt")["verdict"] == "fail"


def test_true_liberty_passes():
    for corner in CORNERS:
        assert judge(lib_text(corner), corner)["verdict"] == "pass", corner


# ---------------------------------------------------------------------------------------
# Gates, each just past its limit on each side

@pytest.mark.parametrize("sim_ns", [0.2, -0.2, 1.5], ids=["200ps", "negative", "1.5ns"])
@pytest.mark.parametrize("side", [+1, -1], ids=["above", "below"])
def test_delay_gate_five_percent(sim_ns, side):
    """Above 40 ps the 5 % governs: 5.1 % off fails, 4.9 % passes."""
    assert not lc_dco.delay_within(sim_ns * (1 + side * 0.051), sim_ns)
    assert lc_dco.delay_within(sim_ns * (1 + side * 0.049), sim_ns)


@pytest.mark.parametrize("sim_ns", [0.01, -0.005, 0.0], ids=["10ps", "negative", "zero"])
@pytest.mark.parametrize("side", [+1, -1], ids=["above", "below"])
def test_delay_gate_two_picoseconds(sim_ns, side):
    """Below 40 ps the 2 ps governs: 2.1 ps off fails, 1.9 ps passes."""
    assert not lc_dco.delay_within(sim_ns + side * 0.0021, sim_ns)
    assert lc_dco.delay_within(sim_ns + side * 0.0019, sim_ns)


def test_delay_gate_takes_the_larger():
    """At 40 ps both limits are 2 ps; at 100 ps the 5 % (5 ps) is the limit, not 2 ps."""
    assert lc_dco.delay_within(0.1049, 0.1) and not lc_dco.delay_within(0.1051, 0.1)
    assert lc_dco.DELAY_TOL == 0.05 and lc_dco.DELAY_FLOOR_NS == 0.002


@pytest.mark.parametrize("kind", ["rise_power", "leakage_power", "capacitance", "max_capacitance"])
@pytest.mark.parametrize("side", [+1, -1], ids=["above", "below"])
def test_other_quantities_gate(kind, side):
    assert not lc_dco.within(kind, 0.5 * (1 + side * 0.101), 0.5)
    assert lc_dco.within(kind, 0.5 * (1 + side * 0.099), 0.5)


def test_conditions_name_one_code():
    assert lc_dco.code_of("!T2&T1&T0", TRIMS) == 3 and lc_dco.code_of("T2&T1&T0", TRIMS) == 7
    assert lc_dco.code_of("T1&T0", TRIMS) is None and lc_dco.code_of("T0&!T0", TRIMS) is None
    assert lc_dco.sdf_code("T2 == 1'b0 && T1 == 1'b1 && T0 == 1'b1", TRIMS) == 3
    assert lc_dco.sdf_code("(T2 == 1'b1 && T1 == 1'b1 && T0 == 1'b1)", TRIMS) == 7  # the kit's parentheses
    assert lc_dco.sdf_code("T2 == 1'b1 && T1 == 1'b1 && T0 == 1'b2", TRIMS) is None
    assert lc_dco.sdf_code("T2 == 1'b0 && T1 == 1'b1", TRIMS) is None
    assert lc_dco.sdf_code("T2 == 1'b0 && T1 == 1'b1 && T1 == 1'b1", TRIMS) is None


def tcl(script: str, env=None) -> subprocess.CompletedProcess:
    """The characterizer's procs on a script; an error exits 1 with its message on stderr."""
    wrapped = f"source {DCO_CHAR}\nif {{[catch {{\n{script}\n}} msg]}} {{ puts stderr $msg; exit 1 }}\n"
    return subprocess.run([TCLSH], input=wrapped, capture_output=True, text=True, cwd=ROOT, env=env)


ARC_V = ("cell_rise 1e-10 cell_fall 2e-10 rise_transition 1e-10 fall_transition 1e-10 qa1 1e-15 qa2 -1e-14 "
         "qn1 0 qn2 0 qg1 1e-14 qg2 0 ql1 -1e-15 ql2 1e-15 qin1 -4e-15 qin2 4e-15")


@pytest.mark.parametrize("which,rail", [("vend1", 0.0), ("vend2", 1.2)])
@pytest.mark.parametrize("side", [+1, -1], ids=["toward", "past"])
def test_characterizer_settle_gate(which, rail, side):
    """OUT 1.01 % of VDD from its rail at the end of a half period stops the characterizer;
    0.99 % passes (dco_char.tcl's SETTLE_FRAC)."""
    toward = 1 if rail == 0 else -1
    res = {}
    for frac in (0.0101, 0.0099):
        off = rail + side * toward * frac * 1.2
        other = {"vend1": 0.0, "vend2": 1.2}
        other[which] = off
        p = tcl(f"set ctx [dict create corner {{vdd 1.2}}]\n"
                f"puts [dcochar::arc_result $ctx d {{{ARC_V} vend1 {other['vend1']} vend2 {other['vend2']}}}]\n")
        res[frac] = p.returncode
        if frac == 0.0101:
            assert "not settled" in p.stderr, p.stderr
    assert res[0.0101] != 0 and res[0.0099] == 0


@pytest.mark.parametrize("level", [0, 1])
def test_characterizer_trim_pin_gate(level):
    """A trim pin's ramp that takes OUT across VDD/2 stops the characterizer (an arc the
    Liberty would not have); a glitch that stays 1 mV short of it passes."""
    def run(vmin, vmax):
        return tcl("set ::ctx [dict create corner {vdd 1.2} roles {trims {T0 T1 T2}}]\n"
                   f"dcochar::tcap_done ::ctx {level} d {{q_t0_rise -1e-15 q_t0_fall 1e-15 q_t1_rise -1e-15 "
                   f"q_t1_fall 1e-15 q_t2_rise -1e-15 q_t2_fall 1e-15 vout_min {vmin} vout_max {vmax}}}\nputs ok\n")
    if level:
        bad, good = run(-0.1, 0.601), run(-0.1, 0.599)
    else:
        bad, good = run(0.599, 1.3), run(0.601, 1.3)
    assert bad.returncode != 0 and "crossed VDD/2" in bad.stderr and good.returncode == 0, (bad.stderr, good.stderr)


@pytest.mark.parametrize("in_level", [0, 1])
def test_characterizer_leakage_state_gate(in_level):
    """A leakage run whose OUT is 10.1 % of VDD off !IN stops; 9.9 % passes."""
    want = 0.0 if in_level else 1.2
    toward = 1 if in_level else -1
    codes = []
    for frac in (0.101, 0.099):
        p = tcl("set ::ctx [dict create corner {vdd 1.2} leakage {}]\n"
                f"dcochar::leak_done ::ctx {{IN {in_level} T0 0 T1 0 T2 0}} d {{p_vdda 1e-11 p_vnw 0 p_in 0 p_t0 0 "
                f"p_t1 0 p_t2 0 vout {want + toward * frac * 1.2}}}\nputs ok\n")
        codes.append(p.returncode)
    assert codes[0] != 0 and codes[1] == 0


# ---------------------------------------------------------------------------------------
# Bad input

def test_characterizer_refuses_a_cell_that_is_not_a_dco(tmp_path):
    p = subprocess.run([TCLSH, str(DCO_CHAR), "run", "--cell", "thr_inv_x1", "--out", str(tmp_path)],
                       capture_output=True, text=True, cwd=ROOT)
    assert p.returncode != 0 and "cells/thr_inv_x1/thr_inv_x1.spec.tcl: field bench.kind" in p.stderr, p.stderr


def test_characterizer_names_the_corners_file_and_field(tmp_path):
    good = (ROOT / "flow/liberty/corners.tcl").read_text()
    for text, msg in ((good.replace("mos mos_ss", "mos mos_xx"), "field corners.ss.mos"),
                      (good.replace("temp 27}\n    ss", "temp hot}\n    ss"), "field corners.tt.temp = 'hot'"),
                      (good.replace("dict set liberty kit_lib sg13g2_stdcell_typ_1p20V_25C.lib\n", ""),
                       "field kit_lib is missing")):
        bad = tmp_path / "corners.tcl"
        bad.write_text(text)
        p = tcl(f"dcochar::corners {bad}\n")
        assert p.returncode != 0 and str(bad) in p.stderr and msg in p.stderr, p.stderr


def test_characterizer_names_a_netlist_without_the_cell(tmp_path):
    cell = dco_cell()
    net = tmp_path / "other.spice"
    net.write_text(".subckt other A Y VDD VSS\n.ends\n")
    p = tcl(f"dcochar::subckt_pins {net} {cell}\n")
    assert p.returncode != 0 and f"{net}: no .subckt {cell}" in p.stderr
    net.write_text(f".subckt {cell} IN OUT T0 T1 VDDA VDD VSS\n.ends\n")
    p = tcl(f"dcochar::instance {net} {cell} [dcochar::subckt_pins {net} {cell}] "
            "{IN in OUT out T0 hi T1 hi T2 hi VDDA vdda VDD vnw VSS vss}\n")
    assert p.returncode != 0 and f"{net}: .subckt {cell} has no pin T2" in p.stderr, p.stderr


def test_nokit(tmp_path):
    """PDK_ROOT unset, and PDK_ROOT a folder nokit whose ihp-sg13g2 holds no kit: the
    characterizer stops with nokit: and what it misses."""
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    nokit = tmp_path / "nokit"
    (nokit / "ihp-sg13g2").mkdir(parents=True)
    for e, names in ((env, "PDK_ROOT is not set"), ({**env, "PDK_ROOT": str(nokit)}, f"{nokit}/ihp-sg13g2/")):
        p = subprocess.run([TCLSH, str(DCO_CHAR), "run", "--cell", dco_cell(), "--out", str(tmp_path / "o")], env=e,
                           capture_output=True, text=True, cwd=ROOT)
        assert p.returncode != 0 and p.stderr.startswith("nokit:") and names in p.stderr, p.stderr


# ---------------------------------------------------------------------------------------
# The characterizer's output, merged

def entry(corner):
    return json.loads(need(CHAR / dco_cell() / f"{corner}.json").read_text())


def test_characterization_recorded():
    cell = dco_cell()
    t = json.loads(need(CHAR / cell / "char_time.json").read_text())
    assert t["wall_s"] > 0 and sorted(t["corners"]) == sorted(CORNERS)
    # per corner one run per table point (every code in it), one per leakage state (16) and two
    # trim-capacitance runs; one per max_capacitance search step; one per retry
    n = len(entry("tt")["cell"]["index_1"]) * len(entry("tt")["cell"]["index_2"])
    searches = sum(entry(c)["cell"]["max_capacitance"]["runs"] for c in CORNERS)
    assert t["runs"] == len(CORNERS) * (n + 16 + 2) + searches + t["retries"]


def test_merged_with_another_cell_reads_in_opensta_and_openroad(tmp_path):
    """The DCO entry beside an inverter's, written by char.py's merge: one table template for
    both (the same kit reference indices), voltage_map VDDA and the DCO header paragraph only
    where the DCO is; OpenSTA and OpenROAD read both files without a warning."""
    dco = entry("tt")
    # a cell whose kit reference is the DCO's (the same table indices)
    others = [c for c in CELLS if c not in DCOS and (CHAR / c / "tt.json").is_file()
              and spec(c).get("reference", {}).get("cell") == spec(dco_cell())["reference"]["cell"]
              and "index_1" in json.loads((CHAR / c / "tt.json").read_text())["cell"]
              and json.loads((CHAR / c / "tt.json").read_text())["cell"].get("kind") is None]
    if not others:
        pytest.fail("no other characterized cell with tables under build/liberty: run `make` first")
    inv = json.loads((CHAR / others[0] / "tt.json").read_text())
    both = tmp_path / "both.lib"
    alone = tmp_path / "alone.lib"
    char.write_liberty({**dco["lib"], "cells": {others[0]: inv["cell"], dco_cell(): dco["cell"]}}, both)
    char.write_liberty({**inv["lib"], "cells": {others[0]: inv["cell"]}}, alone)
    t = both.read_text()
    assert "voltage_map (VDDA, 1.2);" in t and "A DCO delay stage" in t
    assert "VDDA" not in alone.read_text() and "A DCO delay stage" not in alone.read_text()
    assert len(re.findall(r"^  lu_table_template", t, re.M)) == 1
    for path, n in ((both, 2), (alone, 1)):
        for tool in ("STA", "OPENROAD"):
            p = subprocess.run([kit.tool(tool), "-no_splash", "-no_init", "-exit"], capture_output=True, text=True,
                               input=f"read_liberty {path}\nputs CELLS=[llength [get_lib_cells */*]]\nexit\n")
            out = p.stdout + p.stderr
            assert p.returncode == 0 and not re.search(r"warning|error", out, re.I) and f"CELLS={n}" in out, out


# ---------------------------------------------------------------------------------------
# OpenSTA on the per-code arcs

STA_NETLIST = """module one (a, y, t0, t1, t2);
  input a, t0, t1, t2; output y;
  {cell} s (.IN(a), .OUT(y), .T0(t0), .T1(t1), .T2(t2));
endmodule
"""


def sta_fall_arrival(tmp_path, lib, slew, load, code=None, path="max"):
    (tmp_path / "one.v").write_text(STA_NETLIST.format(cell=dco_cell()))
    case = "".join(f"set_case_analysis {code >> k & 1} [get_ports t{k}]\n" for k in range(3)) if code is not None else ""
    script = (f"read_liberty {lib}\nread_verilog {tmp_path / 'one.v'}\nlink_design one\n"
              f"set_input_transition {slew} [get_ports a]\nset_load {load} [get_ports y]\n{case}"
              f"report_checks -rise_from [get_ports a] -to [get_ports y] -path_delay {path} -digits 6 "
              "-unconstrained\nexit\n")
    p = subprocess.run([kit.tool("STA"), "-no_splash", "-no_init", "-exit"], input=script, capture_output=True, text=True)
    assert p.returncode == 0 and not re.search(r"warning|error", p.stdout + p.stderr, re.I), p.stdout + p.stderr
    m = re.search(r"^\s*(-?[\d.]+)\s+data arrival time", p.stdout, re.M)
    assert m and " v s/OUT" in p.stdout, p.stdout
    return float(m.group(1))


def test_opensta_times_each_code_and_bounds_without_a_case(tmp_path):
    """At a table point, with the code set by case analysis, the arrival of OUT's fall is that
    code's cell_fall; with no case, the max path gives the default (the largest) and the min
    path the fastest code's."""
    lib_path = CORNERS["tt"][1]
    lib = lc_liberty.parse(lib_text("tt"))
    tpls = lc_liberty.templates(lib)
    out = lib.child("cell", dco_cell()).child("pin", "OUT")
    tabs = {g.attr("when"): lc_liberty.table([x for x in g.groups if x.kind == "cell_fall"][0], tpls)
            for g in out.children("timing")}
    i, j = 3, 3
    slew, load = tabs[None].index_1[i], tabs[None].index_2[j]
    for code in (0, 3, 7):
        assert sta_fall_arrival(tmp_path, lib_path, slew, load, code) == pytest.approx(tabs[when_of(code)].at(i, j),
                                                                                       abs=2e-6)
    assert sta_fall_arrival(tmp_path, lib_path, slew, load) == pytest.approx(tabs[None].at(i, j), abs=2e-6)
    assert sta_fall_arrival(tmp_path, lib_path, slew, load, path="min") == pytest.approx(tabs[when_of(7)].at(i, j),
                                                                                          abs=2e-6)


# ---------------------------------------------------------------------------------------
# The datasheet page (flow/datasheet.py's dco_page; tests/test_datasheet.py checks every number)

def test_page_shows_every_code():
    """The committed page: a row of each of the four delay tables per code (its `when` and
    bits), the three plots, the report's section when the report exists."""
    cell = dco_cell()
    page = need(FRESH / "cells" / cell / f"{cell}.datasheet.md").read_text()
    for code in range(8):
        w = when_of(code)
        bits = " ".join(str(code >> k & 1) for k in (2, 1, 0))
        for q in DELAYS:
            assert re.search(rf"^\| `{re.escape(w)}` \| `{bits}` \| {q} \|.*`cell\({cell}\)/pin\(OUT\)/timing\[when="
                             rf"{re.escape(w)}\]/{q}/values\[\d+,\d+\] \* 1000` \|$", page, re.M), (code, q)
    for tag in ("delay", "transition", "energy"):
        assert f"]({cell}.{tag}.IN-OUT.svg)" in page
    if (FRESH / "reports" / f"{cell}.md").is_file():
        assert "## Beside sg13g2_inv_1" in page


def report_tables(text, tmp_path):
    import datasheet
    path = tmp_path / "r.md"
    path.write_text(text)
    return datasheet.dco_report_tables(path)


def test_report_tables_the_page_can_name(tmp_path):
    """Per-corner tables with one header: keyed by as many leading cells as tell every row of
    both apart; a table whose rows no key tells apart is left out, by name, not an error."""
    text = ("# r\n\n## Frequency at mos_tt\n\n| code | f (GHz) |\n|---|---|\n| 0 | 1.5 |\n| 7 | 3.1 |\n\n"
            "## Frequency at mos_ss\n\n| code | f (GHz) |\n|---|---|\n| 0 | 1.2 |\n| 7 | 2.6 |\n\n"
            "## Twice\n\n| a | b |\n|---|---|\n| x | 1 |\n| x | 1 |\n")
    kept, skipped = report_tables(text, tmp_path)
    assert [(h, [k for k, _ in rows]) for h, _, rows in kept] == [
        ("Frequency at mos_tt", [("0", "1.5"), ("7", "3.1")]), ("Frequency at mos_ss", [("0", "1.2"), ("7", "2.6")])]
    assert skipped == ["Twice"]
    # one row the same in both: no key names it alone, both tables are left out
    kept, skipped = report_tables(text.replace("| 7 | 2.6 |", "| 7 | 3.1 |"), tmp_path)
    assert kept == [] and skipped == ["Frequency at mos_tt", "Frequency at mos_ss", "Twice"]


# A stand-in for ngspice on the arc deck: each code of its `foreach code` line prints its
# `code = K` line, then either "Timestep too small" (the codes of STOP, at the steps of
# STOP_AT) or its values with the step it ran at.
FAKE_NGSPICE = """import re, sys
deck = open(sys.argv[-1]).read()
step = re.search(r"^  tran (\\S+)n ", deck, re.M).group(1)
for code in re.search(r"^foreach code (.*)$", deck, re.M).group(1).split():
    print(f"code = {code}")
    if int(code) in STOP and step in STOP_AT:
        print("doAnalyses: TRAN:  Timestep too small; time = 1e-10, timestep = 1e-23")
        print("tran simulation(s) aborted")
    else:
        print(f"cell_rise = 1e-10\\nstep = {step}")
"""


def subdir(tmp_path, name) -> Path:
    d = tmp_path / name
    d.mkdir()
    return d


def fake_arc_run(tmp_path, stop, stop_at):
    """One arc job of codes 0-7 at step 0.01 ns through the pool, ngspice the stand-in: (the
    Tcl's exit, stdout, stderr)."""
    fake = tmp_path / "ngspice"
    fake.write_text(f"#!{sys.executable}\nSTOP = {stop!r}\nSTOP_AT = {stop_at!r}\n" + FAKE_NGSPICE)
    fake.chmod(0o755)
    run = tmp_path / "run"
    p = tcl("proc got {code v} { puts \"GOT $code [dict get $v step]\" }\n"
            f"dcochar::submit {run} arc $dcochar::arc_deck {{}} 0.01 got {{0 1 2 3 4 5 6 7}}\n"
            "dcochar::wait\nputs \"RUNS $dcochar::runs RETRIES $dcochar::retries\"\n",
            env=dict(os.environ, NGSPICE=str(fake)))
    return p, run


def test_characterizer_retries_only_the_stopped_codes(tmp_path):
    """Code 3's transient stops with "Timestep too small" at the first step: the other seven
    codes keep their values of that run, code 3 alone runs again at 0.8 x the step; the
    stopped run's deck and output are kept."""
    p, run = fake_arc_run(tmp_path, {3}, {"0.01"})
    assert p.returncode == 0, p.stderr
    got = dict(re.findall(r"^GOT (\d) (\S+)$", p.stdout, re.M))
    assert len(re.findall(r"^GOT", p.stdout, re.M)) == 8
    assert got == {**{str(k): "0.01" for k in range(8)}, "3": "0.008"}
    assert "RUNS 2 RETRIES 1" in p.stdout
    assert re.search(r"^foreach code 3$", (run / "arc.sp").read_text(), re.M)
    assert re.search(r"^foreach code 0 1 2 3 4 5 6 7$", (run / "arc.try0.sp").read_text(), re.M)
    assert "Timestep too small" in (run / "arc.try0.out").read_text()


def test_characterizer_stops_after_the_last_retry(tmp_path):
    """Code 5 stops at every step of STEP_RETRIES (1, 0.8, 0.64): the run fails naming code 5
    after three runs; code 2 stopping at the first two steps only goes through at the third."""
    p, run = fake_arc_run(subdir(tmp_path, "always"), {5}, {"0.01", "0.008", "0.0064"})
    assert p.returncode != 0 and "(code 5): ngspice stopped with \"Timestep too small\"" in p.stderr, p.stderr
    assert str(run / "arc.sp") in p.stderr
    p, run = fake_arc_run(subdir(tmp_path, "twice"), {2}, {"0.01", "0.008"})
    assert p.returncode == 0 and "RUNS 3 RETRIES 2" in p.stdout, p.stderr
    assert re.findall(r"^GOT 2 (\S+)$", p.stdout, re.M) == ["0.0064"]


def test_characterizer_names_a_missing_value():
    p = tcl("set ctx [dict create corner {vdd 1.2}]\ndcochar::arc_result $ctx RUN {vend1 0 vend2 1.2}\n")
    assert p.returncode != 0 and "RUN/arc.sp: ngspice printed no value cell_rise; see arc.out" in p.stderr, p.stderr


@pytest.mark.parametrize("side", [+1, -1], ids=["above", "below"])
def test_characterizer_maxcap_stop(side):
    """The max_capacitance search stops with the worse transition 0.19 % from max_transition,
    not at 0.21 % (MAXCAP_TOL 0.2 %)."""
    p = tcl(f"puts [dcochar::maxcap_found [expr {{2.5074 * (1 + {side} * 0.0019)}}] 2.5074]\n"
            f"puts [dcochar::maxcap_found [expr {{2.5074 * (1 + {side} * 0.0021)}}] 2.5074]\n")
    assert p.returncode == 0 and p.stdout.split() == ["1", "0"], p.stdout + p.stderr


def test_characterizer_maxcap_run_limit():
    """The search makes its eighth run (MAXCAP_RUNS) and stops with an error before a ninth."""
    base = ("proc dcochar::submit {args} { puts SUBMITTED }\n"
            "set ::ctx [dict create cell C index_1 {0.0186 2.5074} out O "
            "maxcap [dict create code 0 xs {0.1 0.2} ys {-0.5 0.1} runs RUNS]]\n"
            "proc dcochar::arc_subs {args} { return {} }\ndcochar::maxcap_next ::ctx\n")
    seven, eight = tcl(base.replace("RUNS", "7")), tcl(base.replace("RUNS", "8"))
    assert seven.returncode == 0 and "SUBMITTED" in seven.stdout, seven.stderr
    assert eight.returncode != 0 and "max_capacitance not found in 8 runs" in eight.stderr, eight.stderr


@pytest.mark.parametrize("level", ["IN0", "IN1"])
def test_checker_trim_pin_gate(level):
    """The checker's own trim-pin runs: OUT 1 mV past VDD/2 as the pin moves fails that pin
    alone; 1 mV short of it passes."""
    cell = dco_cell()
    text = lib_text("tt")
    s = sims("tt")
    out = {}
    for past in (True, False):
        bad = json.loads(json.dumps(s))
        r = bad["cells"][cell]["trim_cap"]["T1"][level]
        edge = 0.6 + (0.001 if past else -0.001) * (1 if level == "IN1" else -1)
        r["y_max" if level == "IN1" else "y_min"] = edge
        fails = failing(lc_dco.compare(text, bad), cell)
        out[past] = [(e["type"], e["where"]) for e in fails]
    assert out[True] == [("trim_no_arc", f"T1 ramps with IN={level[-1]}")] and out[False] == []


def test_kit_cells_with_state_dependent_arcs_are_not_dco_stages():
    """The kit's a21oi (B1's arcs per state of A1 and A2) goes to the checker's logic-cell
    part, not to lc_dco; our stage does."""
    kit_lib = lc_liberty.parse((kit.kit_dir() / "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib").read_text())
    assert not lc_dco.is_dco(kit_lib.child("cell", "sg13g2_a21oi_1"))
    assert not [c.name for c in kit_lib.children("cell") if lc_dco.is_dco(c)]
    assert lc_dco.is_dco(parsed(lib_text("tt"), dco_cell()))
