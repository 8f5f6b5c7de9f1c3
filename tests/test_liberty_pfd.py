"""The tri-state PFD's Liberty (a spec whose bench kind is pfd; flow/liberty/char_pfd.py): its
entry, the tools that read it, and its proof against the independent checker
(tests/independent/liberty/lc_pfd.py), mutated copies of it that must fail the checker,
and every gate of both fed a case just past its limit.

The Liberty and the checker's runs are `make`'s: the committed Liberty files and
build/libcheck/CORNER/."""
import json
import re
import subprocess
import sys

import pytest
from conftest import BUILD, FRESH, ROOT
from test_liberty_check import block_span  # noqa: E402

sys.path.insert(0, str(ROOT / "flow"))
sys.path.insert(0, str(ROOT / "flow/liberty"))
sys.path.insert(0, str(ROOT / "tests/independent/liberty"))
import char  # noqa: E402
import char_pfd  # noqa: E402
import gates  # noqa: E402
import kit  # noqa: E402
import lc_compare  # noqa: E402
import lc_gates  # noqa: E402
import lc_liberty  # noqa: E402
import lc_pfd  # noqa: E402

CELL = "thr_pfd"
CORNERS = {"tt": "mos_tt", "ss": "mos_ss"}
SPEC = char.load_spec_file(ROOT / "cells" / CELL / f"{CELL}.spec.tcl")
ROLES = char_pfd.roles(SPEC)
(REF, FB), (UP, DN) = ROLES["clocks"], ROLES["outputs"]
KIT_LIB = kit.kit_dir() / "libs.ref/sg13g2_stdcell/lib" / char.load_corners()["kit_lib"]


@pytest.fixture(scope="module")
def source():
    committed = FRESH / "lib" / "thrumline_tt_1p20V_27C.lib"
    assert f"cell ({CELL})" in committed.read_text(), f"{committed} holds no {CELL}: run make"
    return {"lib": FRESH / "lib", "libcheck": BUILD / "libcheck", "liberty": BUILD / "liberty"}


def lib_path(source, corner):
    return source["lib"] / f"thrumline_{corner}_1p20V_27C.lib"


def lib_text(source, corner):
    return lib_path(source, corner).read_text()


def sims(source, corner):
    return json.loads((source["libcheck"] / corner / "sims.json").read_text())


def span(text, pattern, start=0, end=None):
    m = re.compile(pattern).search(text, start, len(text) if end is None else end)
    assert m, pattern
    return m.start(), block_span(text, m.start())


def cell_span(text):
    return span(text, rf"\bcell \({CELL}\) \{{")


def pin_span(text, pin):
    c0, c1 = cell_span(text)
    return span(text, rf"\bpin \({pin}\) \{{", c0, c1)


def group_span(text, pin, group, related=None, timing_type=None):
    """The timing/internal_power group of pin related to related (and of timing_type)."""
    p0, p1 = pin_span(text, pin)
    for m in re.compile(rf"\b{group} \(\) \{{").finditer(text, p0, p1):
        g = text[m.start():block_span(text, m.start())]
        if (related is None or re.search(rf'related_pin : "{related}";', g)) and \
                (timing_type is None or f"timing_type : {timing_type};" in g):
            return m.start(), block_span(text, m.start())
    raise AssertionError(f"no {group} of {pin} related to {related}")


def cell_block(text):
    return text[slice(*cell_span(text))]


# ---------------------------------------------------------------------------------------
# The entry

@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_entry(source, corner):
    """Clocks with capacitance and min_pulse_width; per output a set and a reset arc, both
    rising_edge, each with its own edge's tables and internal power; no function, no ff;
    leakage in the 12 states; pg_pins, footprint, max_capacitance."""
    text = lib_text(source, corner)
    block = cell_block(text)
    assert "ff (" not in block and "function" not in block and "statetable" not in block
    assert re.search(rf'cell_footprint : "{CELL}";', block) and re.search(r"area : [\d.]+;", block)
    assert sorted(re.findall(r"pg_pin \((\w+)\) \{\s*pg_type : (\w+);", block)) == [("VDD", "primary_power"),
                                                                                  ("VSS", "primary_ground")]
    whens = re.findall(r'leakage_power \(\) \{\s*value : [-\d.e+]+;\s*when : "([^"]+)";', block)
    assert len(whens) == 12 == len(set(whens))
    assert re.search(r"cell_leakage_power : [\d.e+]+;", block)
    for clock in (REF, FB):
        pin = text[slice(*pin_span(text, clock))]
        for attr in ("direction : input;", "clock : true;", "capacitance :", "rise_capacitance :",
                     "fall_capacitance :", "max_transition :"):
            assert attr in pin, (clock, attr)
        g = text[slice(*group_span(text, clock, "timing", clock, "min_pulse_width"))]
        assert "rise_constraint (" in g and "fall_constraint (" in g
        assert re.search(r"internal_power \(\) \{\s*fall_power \(", pin)
    for out, own, other in ((UP, REF, FB), (DN, FB, REF)):
        pin = text[slice(*pin_span(text, out))]
        assert "direction : output;" in pin and "max_capacitance :" in pin
        assert re.findall(r'timing \(\) \{\s*related_pin : "(\w+)";\s*timing_sense : (\w+);\s*timing_type : (\w+);',
                          pin) == [(own, "non_unate", "rising_edge"), (other, "non_unate", "rising_edge")]
        s = text[slice(*group_span(text, out, "timing", own))]
        r = text[slice(*group_span(text, out, "timing", other))]
        assert re.findall(r"\b(cell_\w+|\w+_transition) \(", s) == ["cell_rise", "rise_transition"]
        assert re.findall(r"\b(cell_\w+|\w+_transition) \(", r) == ["cell_fall", "fall_transition"]
        assert re.findall(r"\b((?:rise|fall)_power) \(", text[slice(*group_span(text, out, "internal_power", own))]) == ["rise_power"]
        assert re.findall(r"\b((?:rise|fall)_power) \(", text[slice(*group_span(text, out, "internal_power", other))]) == ["fall_power"]


def test_indices_are_the_kit_reference_cells():
    """The tables' index_1/index_2 span the kit sg13g2_dfrbp_1's CLK->Q tables (spec's
    reference.cell) as every cell's do; min_pulse_width at 4 of index_1 (0, 2, 4, 6)."""
    text = KIT_LIB.read_text()
    i1, i2 = char.table_indices(text, SPEC["reference"]["cell"], "kit")
    k1, k2 = char.kit_indices(text, "sg13g2_dfrbp_1", "kit")
    assert SPEC["reference"]["cell"] == "sg13g2_dfrbp_1"
    assert (i1[0], i1[-1], len(i1)) == (k1[0], k1[-1], len(k1)) and (i2[0], i2[-1], len(i2)) == (k2[0], k2[-1], len(k2))
    assert char_pfd.mpw_slews(i1) == [i1[0], i1[2], i1[4], i1[6]]


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_tables_on_those_indices(source, corner):
    text = lib_text(source, corner)
    i1, i2 = char.table_indices(KIT_LIB.read_text(), "sg13g2_dfrbp_1", "kit")
    block = cell_block(text)
    fmt = ", ".join(char.num(x) for x in i1), ", ".join(char.num(x) for x in i2)
    two_d = re.findall(r'(?:cell_\w+|\w+_transition|rise_power|fall_power) \(\w+\) \{\s*index_1 \("([^"]+)"\);'
                       r'\s*index_2 \("([^"]+)"\);', block)
    assert len(two_d) == 12 and set(two_d) == {fmt}
    mpw = re.findall(r'\w+_constraint \(\w+\) \{\s*index_1 \("([^"]+)"\);', block)
    assert len(mpw) == 4 and set(mpw) == {", ".join(char.num(x) for x in char_pfd.mpw_slews(i1))}


# ---------------------------------------------------------------------------------------
# The tools that read it

def others_with_the_pfd(source, tmp_path) -> list:
    """The PFD's entries merged with every other cell's that `make` has characterized."""
    cells = [p.name for p in sorted((BUILD / "liberty").glob("*")) if (p / "tt.json").is_file() and p.name != CELL]
    d = tmp_path / "in"
    for c in cells + [CELL]:
        src = (source["liberty"] if c == CELL else BUILD / "liberty") / c
        (d / c).mkdir(parents=True)
        for corner in CORNERS:
            (d / c / f"{corner}.json").write_text((src / f"{corner}.json").read_text())
    char.merge(cells + [CELL], d, tmp_path / "lib")
    return [tmp_path / "lib" / f"thrumline_{c}_1p20V_27C.lib" for c in sorted(CORNERS)]


def read_cleanly(path, n):
    for tool in ("STA", "OPENROAD"):
        p = subprocess.run([kit.tool(tool), "-no_splash", "-no_init", "-exit"], capture_output=True, text=True,
                           input=f"read_liberty {path}\nputs CELLS=[llength [get_lib_cells */*]]\nexit\n")
        out = p.stdout + p.stderr
        assert p.returncode == 0 and not re.search(r"warning|error", out, re.I) and f"CELLS={n}" in out, (tool, out)
    p = subprocess.run([kit.tool("YOSYS"), "-p", f"read_liberty -lib {path}"], capture_output=True, text=True)
    out = p.stdout + p.stderr
    assert p.returncode == 0 and not re.search(r"^warning|error", out, re.I | re.M), out


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_tools_read_it_without_warnings(source, corner, tmp_path):
    """OpenSTA, OpenROAD and Yosys (read_liberty -lib) read the PFD's file, and the PFD
    merged with every other cell, without a warning."""
    read_cleanly(lib_path(source, corner), 1)
    merged = others_with_the_pfd(source, tmp_path)
    n = len(re.findall(r"^  cell \(", merged[0].read_text(), re.M))
    read_cleanly(merged[sorted(CORNERS).index(corner)], n)


STA_TOP = """module top (ref, fb, up, dn);
  input ref, fb; output up, dn;
  thr_pfd u0 (.REF(ref), .FB(fb), .UP(up), .DN(dn));
endmodule
"""


def sta(tmp_path, lib: str, body: str) -> str:
    (tmp_path / "pfd.lib").write_text(lib)
    (tmp_path / "top.v").write_text(STA_TOP)
    script = (f"read_liberty {tmp_path / 'pfd.lib'}\nread_verilog {tmp_path / 'top.v'}\nlink_design top\n"
              "create_clock -name ref -period 2 [get_ports ref]\ncreate_clock -name fb -period 2 [get_ports fb]\n"
              "set_propagated_clock [all_clocks]\nset_input_transition 0.216 [get_ports {ref fb}]\n"
              "set_load 0.01732 [get_ports {up dn}]\n" + body + "exit\n")
    p = subprocess.run([kit.tool("STA"), "-no_splash", "-no_init", "-exit"], input=script, capture_output=True,
                       text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    return p.stdout + p.stderr


def table_at(text, pin, related, kind, i, j):
    g0, g1 = group_span(text, pin, "timing" if kind.startswith(("cell", "rise_t", "fall_t")) else "internal_power",
                        related)
    v = re.search(rf"{kind} \(\w+\) \{{.*?values \((.*?)\);", text[g0:g1], re.S).group(1)
    rows = [[float(x) for x in r.split(",")] for r in re.findall(r'"([^"]+)"', v)]
    return rows[i][j]


def test_opensta_times_the_arcs(source, tmp_path):
    """OpenSTA makes REF->UP and FB->DN rising-edge clock-to-output arcs that set, FB->UP and
    REF->DN ones that clear, at the table values (slew and load on table points, index 3)."""
    text = lib_text(source, "tt")
    out = sta(tmp_path, text, "report_edges -from [get_pins u0/REF]\nreport_edges -from [get_pins u0/FB]\n")
    for clock, q, edge, kind in ((REF, UP, r"\^ -> \^", "cell_rise"), (FB, UP, r"\^ -> v", "cell_fall"),
                                 (FB, DN, r"\^ -> \^", "cell_rise"), (REF, DN, r"\^ -> v", "cell_fall")):
        m = re.search(rf"{clock} -> {q} Reg Clk to Q\n\s*{edge} ([\d.]+):", out)
        assert m, (clock, q, out)
        assert float(m.group(1)) == pytest.approx(table_at(text, q, clock, kind, 3, 3), abs=0.006), (clock, q)


def test_opensta_reads_the_min_pulse_width_tables(source, tmp_path):
    """OpenSTA 3.1.0 computes a width check only on a clock pin that also clocks a setup or
    hold check: on the PFD as written it reports a required width of 0 (the Liberty header
    says so). With a setup check of zero planted on FB, it reads our tables at the pin's
    slew: the widths equal the tables at slew 0.216 (between two of their points)."""
    text = lib_text(source, "tt")
    out = sta(tmp_path, text, "report_edges -from [get_pins u0/REF]\n")
    assert re.search(rf"{REF} -> {REF} width\n\s*\^ -> v 0\.00:0\.00\n\s*v -> \^ 0\.00:0\.00", out), out
    p0, p1 = pin_span(text, FB)
    planted = text[:p1 - 1] + (f'  timing () {{\n        related_pin : "{REF}";\n        timing_type : setup_rising;\n'
                               '        rise_constraint (scalar) { values ("0"); }\n'
                               '        fall_constraint (scalar) { values ("0"); }\n      }\n    ') + text[p1 - 1:]
    out = sta(tmp_path, planted, "report_edges -from [get_pins u0/REF]\n")
    m = re.search(rf"{REF} -> {REF} width\n\s*\^ -> v ([\d.]+):[\d.]+\n\s*v -> \^ ([\d.]+):", out)
    assert m, out
    g = text[slice(*group_span(text, REF, "timing", REF, "min_pulse_width"))]
    for kind, got in (("rise_constraint", float(m.group(1))), ("fall_constraint", float(m.group(2)))):
        idx, vals = (lc_liberty.numbers(x) for x in re.search(
            rf'{kind} \(\w+\) \{{\s*index_1 \("([^"]+)"\);\s*values \("([^"]+)"\);', g).groups())
        k = next(n for n in range(len(idx) - 1) if idx[n] <= 0.216 <= idx[n + 1])
        want = vals[k] + (vals[k + 1] - vals[k]) * (0.216 - idx[k]) / (idx[k + 1] - idx[k])
        assert got == pytest.approx(want, abs=0.006), (kind, got, want)


# ---------------------------------------------------------------------------------------
# Against the independent checker

@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_checker_passes(source, corner):
    """check.json says pass, every entry ok; the same text judged again gives the same entries;
    every kind of the PFD's entries was compared."""
    check = json.loads((source["libcheck"] / corner / "check.json").read_text())
    bad = [e for e in check["entries"] if not e["ok"]]
    assert check["verdict"] == "pass" and not bad, bad[:10]
    again = lc_compare.compare(lib_text(source, corner), sims(source, corner))
    assert again["entries"] == check["entries"]
    kinds = {e["type"] for e in check["entries"] if e["cell"] == CELL}
    assert {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power",
            "capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance", "max_transition",
            "leakage_power", "cell_leakage_power", "rise_constraint", "fall_constraint", "pin_fall_power",
            "timing_arc", "timing_type", "timing_sense", "clock", "settled", "step_halving"} <= kinds, kinds


def test_plan_reads_indices_only(source):
    text = lib_text(source, "tt")
    changed = re.sub(r'(values \(.*?\);)', lambda m: re.sub(r"-?\d+\.?\d*(e-?\d+)?",
                                                             lambda n: str(float(n.group(0)) * 3), m.group(1)),
                     text, flags=re.S)
    changed = re.sub(r"(max_capacitance|capacitance|value|cell_leakage_power) : [-0-9.e]+", r"\1 : 7", changed)
    assert changed != text and lc_pfd.plan(changed) == lc_pfd.plan(text)


def scale_group(text, g0, g1, kind, factor):
    m = re.compile(rf"\b{kind} \([^)]*\) \{{").search(text, g0, g1)
    b0, b1 = m.start(), block_span(text, m.start())
    v = re.compile(r"values \(.*?\);", re.S).search(text, b0, b1)
    new = re.sub(r"-?\d+\.?\d*(?:e-?\d+)?", lambda n: f"{float(n.group(0)) * factor:.6g}", v.group(0))
    return text[:v.start()] + new + text[v.end():]


def in_span(text, s, pattern, repl, count=0):
    new, n = re.subn(pattern, repl, text[s[0]:s[1]], count=count)
    assert n >= 1, pattern
    return text[:s[0]] + new + text[s[1]:]


def table_of(text, pin, related, timing_type, kind):
    g = group_span(text, pin, "timing" if kind.endswith("constraint") or kind.startswith(("cell", "rise_t", "fall_t"))
                   else "internal_power", related, timing_type)
    return g


def mutate_scale(pin, related, kind, factor, timing_type=None):
    return lambda t: scale_group(t, *table_of(t, pin, related, timing_type, kind), kind, factor)


def swap_constraints(t):
    g = group_span(t, REF, "timing", REF, "min_pulse_width")
    return in_span(t, g, r"\b(rise|fall)_constraint \(", lambda m: f"{'fall' if m.group(1) == 'rise' else 'rise'}_constraint (")


def constraint_to_its_min(t):
    g = group_span(t, REF, "timing", REF, "min_pulse_width")
    v = re.compile(r'rise_constraint \(\w+\) \{\s*index_1 \("[^"]+"\);\s*values \("([^"]+)"\);').search(t, *g)
    low = min(lc_liberty.numbers(v.group(1)))
    return t[:v.start(1)] + ", ".join(f"{low:g}" for _ in lc_liberty.numbers(v.group(1))) + t[v.end(1):]


def rename_tables(pin, related, pairs):
    def f(t):
        for a, b in pairs:
            t = in_span(t, group_span(t, pin, "timing", related), rf"\b{a} \(", f"{b} (")
        return t
    return f


def set_attr(pin, attr, value):
    return lambda t: in_span(t, pin_span(t, pin), rf"\b{attr} : [-\w.]+;", f"{attr} : {value};", count=1)


def scale_attr(pin, attr, factor):
    return lambda t: in_span(t, pin_span(t, pin), rf"(\n\s*{attr} : )([-0-9.e]+);",
                             lambda m: f"{m.group(1)}{float(m.group(2)) * factor:.6g};", count=1)


def first_leakage(factor):
    return lambda t: in_span(t, cell_span(t), r"(leakage_power \(\) \{\s*value : )([-0-9.e]+)",
                             lambda m: f"{m.group(1)}{float(m.group(2)) * factor:.6g}", count=1)


def swap_first_whens(t):
    whens = re.findall(r'when : "([^"]+)";', cell_block(t))
    return in_span(t, cell_span(t), r'when : "([^"]+)";',
                   lambda m: f'when : "{ {whens[0]: whens[1], whens[1]: whens[0]}.get(m.group(1), m.group(1)) }";')


def smallest(t, which):
    return lc_liberty.numbers(re.search(rf'{which} \("([^"]*)"\)', cell_block(t)).group(1))[0]


def swap_related(t):
    return in_span(t, pin_span(t, UP), rf'related_pin : "({REF}|{FB})";',
                   lambda m: f'related_pin : "{FB if m.group(1) == REF else REF}";')


def delete_group(pin, group, related, timing_type=None):
    def f(t):
        g0, g1 = group_span(t, pin, group, related, timing_type)
        return t[:g0] + t[g1:]
    return f


# name: (mutate(text), entry types of which one must fail)
MUTATIONS = {
    "set arc timing_type falling_edge": (lambda t: in_span(t, group_span(t, UP, "timing", REF), r"timing_type : rising_edge",
                                                            "timing_type : falling_edge"), {"timing_type"}),
    "reset arc timing_type combinational": (lambda t: in_span(t, group_span(t, UP, "timing", FB),
                                                               r"timing_type : rising_edge", "timing_type : combinational"),
                                            {"timing_type"}),
    "set arc sense positive_unate": (lambda t: in_span(t, group_span(t, UP, "timing", REF), r"timing_sense : non_unate",
                                                       "timing_sense : positive_unate"), {"timing_sense"}),
    "reset arc sense negative_unate": (lambda t: in_span(t, group_span(t, DN, "timing", REF), r"timing_sense : non_unate",
                                                         "timing_sense : negative_unate"), {"timing_sense"}),
    "set arc's edge swapped (rise tables named fall)": (
        rename_tables(UP, REF, [("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")]),
        {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}),
    "reset arc's edge swapped (fall tables named rise)": (
        rename_tables(DN, REF, [("cell_fall", "cell_rise"), ("fall_transition", "rise_transition")]),
        {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}),
    "UP's arcs related to the other clock": (swap_related, {"timing_arc", "cell_rise", "cell_fall",
                                                            "rise_transition", "fall_transition"}),
    "set arc deleted": (delete_group(DN, "timing", FB), {"timing_arc"}),
    "min_pulse_width deleted": (delete_group(FB, "timing", FB, "min_pulse_width"), {"min_pulse_width"}),
    "rise_constraint <-> fall_constraint": (swap_constraints, {"rise_constraint", "fall_constraint"}),
    "rise_constraint its minimum at every slew": (constraint_to_its_min, {"rise_constraint"}),
    "clock : true removed": (lambda t: in_span(t, pin_span(t, REF), r"\n\s*clock : true;", ""), {"clock"}),
    "capacitance x2": (scale_attr(FB, "capacitance", 2), {"capacitance"}),
    "rise_capacitance x2": (scale_attr(REF, "rise_capacitance", 2), {"rise_capacitance"}),
    "fall_capacitance x0.5": (scale_attr(REF, "fall_capacitance", 0.5), {"fall_capacitance"}),
    "max_capacitance = smallest index_2": (lambda t: set_attr(UP, "max_capacitance", smallest(t, "index_2"))(t),
                                           {"max_capacitance"}),
    "max_transition = smallest index_1": (lambda t: set_attr(FB, "max_transition", smallest(t, "index_1"))(t),
                                          {"max_transition"}),
    "one leakage_power x2": (first_leakage(2), {"leakage_power"}),
    "two leakage states swapped": (swap_first_whens, {"leakage_power"}),
    "cell_leakage_power x0.5": (lambda t: in_span(t, cell_span(t), r"cell_leakage_power : ([-0-9.e]+)",
                                                  lambda m: f"cell_leakage_power : {float(m.group(1)) / 2:.6g}"),
                                {"cell_leakage_power"}),
    "a function on UP": (lambda t: in_span(t, pin_span(t, UP), r"(direction : output;)", rf'\1\n      function : "{REF}";'),
                         {"function"}),
}
for _f in (2, 0.5):
    for _pin, _rel, _kinds in ((UP, REF, ("cell_rise", "rise_transition", "rise_power")),
                               (UP, FB, ("cell_fall", "fall_transition", "fall_power")),
                               (DN, FB, ("cell_rise", "rise_transition", "rise_power")),
                               (DN, REF, ("cell_fall", "fall_transition", "fall_power"))):
        for _k in _kinds:
            MUTATIONS[f"{_rel}->{_pin} {_k} x{_f}"] = (mutate_scale(_pin, _rel, _k, _f), {_k})
    for _pin in (REF, FB):
        for _k in ("rise_constraint", "fall_constraint"):
            MUTATIONS[f"{_pin} {_k} x{_f}"] = (mutate_scale(_pin, _pin, _k, _f, "min_pulse_width"), {_k})
        MUTATIONS[f"{_pin} falling-edge power x{_f}"] = (
            (lambda t, p=_pin, f=_f: scale_group(t, *group_span(t, p, "internal_power"), "fall_power", f)),
            {"pin_fall_power"})


@pytest.mark.parametrize("corner", sorted(CORNERS))
@pytest.mark.parametrize("name", list(MUTATIONS))
def test_mutation_fails(source, corner, name):
    """Each mutation of the PFD's entry, judged against the same simulations, fails the
    checker on an entry of the kind it broke."""
    mutate, expect = MUTATIONS[name]
    text = lib_text(source, corner)
    bad = mutate(text)
    assert bad != text
    result = lc_compare.compare(bad, sims(source, corner))
    failed = {e["type"] for e in result["entries"] if not e["ok"] and e["cell"] == CELL}
    assert result["verdict"] == "fail", f"{name} at {corner} passed the checker"
    assert failed & expect, (name, failed)


@pytest.mark.parametrize("kind", ["cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power",
                                  "fall_power"])
def test_ss_table_in_tt_file_fails(source, kind):
    """The ss file's table of one type, of one arc, written into the tt file fails the checker
    wherever the two corners differ by more than the tolerance at a simulated point (delays
    and transitions do by some 20 %; a reset arc's energy, mostly the charge of its nodes,
    by 2 %: within the 10 % no power check can tell)."""
    tt, ss = lib_text(source, "tt"), lib_text(source, "ss")
    s_tt = sims(source, "tt")["cells"][CELL]["points"]
    tpls = lc_liberty.templates(lc_liberty.parse(ss))
    tested = 0
    for pin, related in ((UP, REF), (UP, FB), (DN, FB), (DN, REF)):
        g = table_of(tt, pin, related, None, kind)
        if not re.search(rf"\b{kind} \(", tt[g[0]:g[1]]):
            continue
        gs = table_of(ss, pin, related, None, kind)
        vs = re.compile(r"values \(.*?\);", re.S)
        ms = vs.search(ss, re.compile(rf"\b{kind} \(").search(ss, *gs).start(), gs[1])
        mt = vs.search(tt, re.compile(rf"\b{kind} \(").search(tt, *g).start(), g[1])
        ss_tab = lc_liberty.table(_table(ss, pin, related, kind), tpls)
        arc = f"{related}->{pin}"
        detectable = any(not lc_gates.within(ss_tab.at(i, j), s_tt[lc_pfd.key(a, b)]["arcs"][arc][kind],
                                             lc_gates.TOL[kind])
                         for i, a in enumerate(ss_tab.index_1) for j, b in enumerate(ss_tab.index_2)
                         if lc_pfd.key(a, b) in s_tt)
        if not detectable:
            continue
        tested += 1
        bad = tt[:mt.start()] + ms.group(0) + tt[mt.end():]
        result = lc_compare.compare(bad, sims(source, "tt"))
        assert kind in {e["type"] for e in result["entries"] if not e["ok"]}, (kind, pin, related)
    if kind.startswith(("cell_", "rise_t", "fall_t")):
        assert tested == 2, f"{kind}: the corners' tables should differ beyond 5 % on every arc"


def _table(text, pin, related, kind):
    """The table group kind of pin's group related to related, from the checker's parser."""
    lib = lc_liberty.parse(text)
    p = lib.child("cell", CELL).child("pin", pin)
    for g in p.children("timing") + p.children("internal_power"):
        if g.attr("related_pin") == related:
            for x in g.groups:
                if x.kind == kind:
                    return x
    raise AssertionError((pin, related, kind))


# ---------------------------------------------------------------------------------------
# Gates, just past their limits

@pytest.mark.parametrize("side", [+1, -1], ids=["above", "below"])
def test_mpw_gate(side):
    """The checker's min_pulse_width: within 5 % of its width plus the allowance passes,
    just outside fails; the allowance is 2 % of the ramp plus the bisection's interval."""
    sim_w, slew, res = 0.1, 0.216, 0.0005
    allow = lc_gates.mpw_allowance(slew, res)
    assert allow == pytest.approx(0.02 * slew / 0.6 + res)
    limit = lc_gates.DELAY_TOL * sim_w + allow
    assert lc_gates.mpw_within(sim_w + side * (limit * 0.99), sim_w, allow)
    assert not lc_gates.mpw_within(sim_w + side * (limit * 1.01), sim_w, allow)


@pytest.mark.parametrize("rail", [0.0, 1.2])
@pytest.mark.parametrize("side", [+1, -1], ids=["toward", "beyond"])
def test_pulse_trial_gate(rail, side):
    """A pulse trial's output within 9.9 % of VDD of its rail passes, 10.1 % off fails, on
    either side of the rail: char's (gates.settled at PULSE_FRAC) and the checker's own
    (lc_gates.pulse_level)."""
    d = side * (-1 if rail else 1) * 1.2
    assert gates.settled(rail + 0.099 * d, rail, 1.2, char_pfd.PULSE_FRAC)
    assert not gates.settled(rail + 0.101 * d, rail, 1.2, char_pfd.PULSE_FRAC)
    assert lc_gates.pulse_level(rail + 0.099 * d, rail, 1.2)
    assert not lc_gates.pulse_level(rail + 0.101 * d, rail, 1.2)
    assert char_pfd.PULSE_FRAC == lc_gates.PULSE_MARGIN == 0.1


def test_falling_edge_gate():
    """An output on a falling clock edge: 0.1 % of VDD below half of it stays clear, 0.1 % above
    was set."""
    assert lc_gates.stays_clear(0.6 - 0.0012, 1.2)
    assert not lc_gates.stays_clear(0.6 + 0.0012, 1.2)


def test_pulse_shapes():
    """The pulse a trial applies has its 50 % crossings exactly width apart, a trapezoid from
    the ramp's length up and a triangle below it."""
    vdd, tramp = 1.2, 0.4
    for width, high in ((0.1, True), (0.4, True), (0.9, False), (0.05, False)):
        pts = [(float(a[:-1]), float(b)) for a, b in re.findall(r"(\S+n) (\S+)", char_pfd.pulse_pwl(
            [(0.5, vdd, 0.02)] if not high else [], (2.0, width, high), tramp, vdd))]
        crossings = [t0 + (t1 - t0) * (vdd / 2 - v0) / (v1 - v0) for (t0, v0), (t1, v1) in zip(pts, pts[1:])
                     if (v0 - vdd / 2) * (v1 - vdd / 2) < 0 and t0 >= 2.0]
        assert len(crossings) == 2 and crossings[1] - crossings[0] == pytest.approx(width), (width, high, pts)


def test_a_pfd_spec_without_two_clocks_and_two_outputs_names_the_field():
    bad = {**SPEC, "pins": [p for p in SPEC["pins"] if p["name"] != DN]}
    with pytest.raises(ValueError) as e:
        char_pfd.roles(bad)
    assert f"cells/{CELL}/{CELL}.spec.tcl: field pins" in str(e.value)


def test_leakage_states_are_reached_by_their_edges():
    """Each state's edges: from both clocks low and both outputs clear, the flip-flops set
    and clear as the PFD does, ending in the state (a model of the cell's logic)."""
    for st in char_pfd.states(SPEC):
        edges, _ = char_pfd.leak_edges(st, [REF, FB], [UP, DN], 0.0)
        level, q = {REF: 0, FB: 0}, {UP: 0, DN: 0}
        for t, c, v in sorted((t, c, v) for c in edges for t, v in edges[c]):
            if v and not level[c]:
                q[UP if c == REF else DN] = 1
                if q[UP] and q[DN]:
                    q = {UP: 0, DN: 0}
            level[c] = v
        assert {**level, **q} == st, st
