"""The independent Liberty checker (tests/independent/liberty): its verdict on the committed
Liberty files, every gate fed a case just past its limit on each side, and mutated Liberty
texts judged against the same cached simulations (each must fail).

Needs `make` (build/libcheck/{tt,ss}/sims.json and check.json, written by check.py)."""
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest
from conftest import BUILD, FRESH, ROOT, kit_path

CHECKER = ROOT / "tests/independent/liberty"
sys.path.insert(0, str(CHECKER))
import lc_compare  # noqa: E402
import lc_gates  # noqa: E402
import lc_liberty  # noqa: E402
import lc_report  # noqa: E402

# THR_LIBCHECK_ROOT=D judges another library the same way (how the checker was proved on kit
# stand-ins before the cells existed): D/lib/thrumline_{tt,ss}_1p20V_27C.lib, the checker's
# runs in D/libcheck/{tt,ss}, the report D/liberty_check.md.
_OTHER = os.environ.get("THR_LIBCHECK_ROOT")
LIB_DIR = Path(_OTHER) / "lib" if _OTHER else FRESH / "lib"
LIBCHECK = Path(_OTHER) / "libcheck" if _OTHER else BUILD / "libcheck"
REPORT = Path(_OTHER) / "liberty_check.md" if _OTHER else FRESH / "reports/liberty_check.md"
CORNERS = {"tt": ("mos_tt", LIB_DIR / "thrumline_tt_1p20V_27C.lib"),
           "ss": ("mos_ss", LIB_DIR / "thrumline_ss_1p20V_27C.lib")}
KIT_LIB = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


def sims(corner: str) -> dict:
    path = LIBCHECK / corner / "sims.json"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run `make` first")
    return json.loads(path.read_text())


def lib_text(corner: str) -> str:
    path = CORNERS[corner][1]
    if not path.is_file():
        pytest.fail(f"{path} is missing: run `make` first")
    return path.read_text()


def timed_cells(text: str) -> list:
    """Cells with timing arcs."""
    lib = lc_liberty.parse(text)
    return sorted(c for c in lc_compare.plan(text) if lc_compare.arcs(lib.child("cell", c)))


def tie_cells(text: str) -> list:
    """Cells with a signal pin and no input (constant outputs)."""
    return sorted(c for c, p in lc_compare.plan(text).items() if not p["pins"]["inputs"])


def cell_arcs(text: str) -> list:
    """(cell, related input pin) of every timing arc of every cell."""
    lib = lc_liberty.parse(text)
    return [(c, r) for c in timed_cells(text) for _, _, _, r in lc_compare.arcs(lib.child("cell", c))]


# ---------------------------------------------------------------------------------------
# The real Liberty files pass.

@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_committed_liberty_passes(corner):
    """check.json of `make` says pass, every entry ok, for the committed Liberty as it is now."""
    path = LIBCHECK / corner / "check.json"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run `make` first")
    check = json.loads(path.read_text())
    misses = [e for e in check["entries"] if not e["ok"]]
    assert check["verdict"] == "pass" and not misses, misses[:10]
    assert check["lib"] == CORNERS[corner][1].name and check["corner"] == CORNERS[corner][0]
    # the committed text, judged again against the same simulations, gives the same entries
    again = lc_compare.compare(lib_text(corner), sims(corner))
    assert again["entries"] == check["entries"]


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_every_table_type_and_entry_compared(corner):
    """Every arc of every cell: all six table types at the four corners and at sampled
    interior points, sense; every input: capacitances, max_transition; every output with
    arcs: max_capacitance; every input state: function and leakage; a cell without inputs
    (a tie): function, cell_leakage_power, and no arc."""
    text = lib_text(corner)
    check = lc_compare.compare(text, sims(corner))
    plan = lc_compare.plan(text)
    arcs = cell_arcs(text)
    for cell, p in plan.items():
        got = {}
        for e in check["entries"]:
            if e["cell"] == cell:
                got.setdefault(e["type"], []).append(e)
        ins = p["pins"]["inputs"]
        assert len(got.get("function", [])) == 2 ** len(ins), (cell, got.get("function"))
        assert got.get("cell_leakage_power"), cell
        assert all(e["ok"] for e in got.get("timing_arc", [])), cell
        if not ins:
            assert not [r for c, r in arcs if c == cell] and not got.get("max_capacitance"), cell
            continue
        assert len(got["leakage_power"]) == 2 ** len(ins), got["leakage_power"]
        for related in [r for c, r in arcs if c == cell]:
            arc = f"{related}->{p['pins']['output']}"
            for kind in lc_compare.TABLES:
                points = [e["where"].split()[-1] for e in got.get(kind, []) if e["where"].startswith(arc + " ")]
                assert len(points) >= 4 + lc_compare.SAMPLE_PER_TABLE, (cell, arc, kind, points)
            for kind in ("timing_sense", "timing_arc", "step_halving"):
                assert [e for e in got.get(kind, []) if e["where"].startswith(arc)], (cell, arc, kind)
        for kind in ("capacitance", "rise_capacitance", "fall_capacitance", "max_transition"):
            assert sorted(e["where"].split()[1] for e in got.get(kind, [])) == sorted(ins), (cell, kind)
        assert got.get("max_capacitance"), cell


def test_step_halving_within_one_percent():
    """The checker's own accuracy: halving its time step moves no result by more than 1 %."""
    for corner in CORNERS:
        check = json.loads((LIBCHECK / corner / "check.json").read_text())
        steps = [e for e in check["entries"] if e["type"] == "step_halving"]
        assert steps and all(e["ok"] for e in steps)
        assert max(abs(e["ratio"] - 1) for e in steps) <= lc_gates.STEP_TOL


def test_report_reproducible_and_current():
    folders = [LIBCHECK / c for c in sorted(CORNERS, key=lambda c: c != "tt")]
    text, ok = lc_report.render(folders)
    assert lc_report.render(folders)[0] == text
    assert ok
    assert not re.search(r"/(work|opt|tmp|home|root|usr)/", text), "machine path in the report"
    assert not re.search(r"\b20\d\d-\d\d-\d\d\b|\d\d:\d\d:\d\d", text), "a date or time in the report"
    assert REPORT.is_file() and REPORT.read_text() == text, f"{REPORT.name} is not current"


def test_plan_reads_indices_only():
    """The simulated points do not depend on the Liberty's values: every value scaled, the plan is equal."""
    text = lib_text("tt")
    changed = re.sub(r'(values \(.*?\);)', lambda m: re.sub(r"-?\d+\.?\d*(e-?\d+)?",
                                                             lambda n: str(float(n.group(0)) * 3), m.group(1)),
                     text, flags=re.S)
    changed = re.sub(r"(max_capacitance|capacitance|value|cell_leakage_power) : [-0-9.e]+", r"\1 : 7", changed)
    assert changed != text
    assert lc_compare.plan(changed) == lc_compare.plan(text)


def test_nokit(tmp_path):
    """PDK_ROOT unset, and PDK_ROOT a folder nokit whose ihp-sg13g2 holds no kit: check.py stops
    before simulating, with nokit: and the kit file it misses."""
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    nokit = tmp_path / "nokit"
    (nokit / "ihp-sg13g2").mkdir(parents=True)
    for e, names in ((env, "PDK_ROOT is not set"), ({**env, "PDK_ROOT": str(nokit)}, f"{nokit}/ihp-sg13g2/")):
        proc = subprocess.run([sys.executable, str(CHECKER / "check.py"), "--lib", str(CORNERS["tt"][1]), "--corner",
                               "mos_tt", "--out", str(tmp_path / "out")], env=e, capture_output=True, text=True)
        assert proc.returncode != 0 and proc.stderr.startswith("nokit:") and names in proc.stderr, proc.stderr
        assert not (tmp_path / "out" / "check.json").exists()


def test_parser_reads_kit_liberty():
    """The checker's parser on the kit's own Liberty: every cell, inv_1's tables and attributes."""
    lib = lc_liberty.parse(kit_path(KIT_LIB).read_text())
    assert lib.attr("default_max_transition") == "2.5074"
    assert len(lib.children("cell")) > 50
    inv = lib.child("cell", "sg13g2_inv_1")
    y = inv.child("pin", "Y")
    assert y.attr("function") == "!(A)" and y.attr("max_capacitance") == "0.3"
    t = lc_liberty.table([g for g in y.child("timing").groups if g.kind == "cell_rise"][0], lc_liberty.templates(lib))
    assert t.index_1[0] == 0.0186 and t.index_2[-1] == 0.3 and t.at(6, 6) == 2.05537 and t.at(0, 0) == 0.0205647
    assert [(lp.attr("when"), lp.attr("value")) for lp in inv.children("leakage_power")] == \
        [("A&!Y", "82.469"), ("!A&Y", "43.5374")]
    assert lc_liberty.evaluate("A&!Y", {"A": True, "Y": False}) and not lc_liberty.evaluate("!(A)", {"A": True})
    assert lc_liberty.evaluate("A B' + C", {"A": True, "B": False, "C": False})
    assert not lc_liberty.evaluate("(A^B)", {"A": True, "B": True})


# ---------------------------------------------------------------------------------------
# Every gate, just past its limit on each side.

TOL_KINDS = sorted(lc_gates.TOL)


@pytest.mark.parametrize("kind", TOL_KINDS)
@pytest.mark.parametrize("sim", [0.25, -0.0006], ids=["positive", "negative"])
@pytest.mark.parametrize("side", [+1, -1], ids=["above", "below"])
def test_tolerance_gate(kind, sim, side):
    """5 % kinds: 5.1 % off fails, 4.9 % passes; 10 % kinds: 10.1 % fails, 9.9 % passes."""
    tol = lc_gates.TOL[kind]
    assert tol == (0.05 if kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition") else 0.10)
    assert not lc_gates.within(sim * (1 + side * (tol + 0.001)), sim, tol)
    assert lc_gates.within(sim * (1 + side * (tol - 0.001)), sim, tol)


@pytest.mark.parametrize("rise_first", [True, False], ids=["rise>fall", "fall>rise"])
@pytest.mark.parametrize("sign", [+1, -1], ids=["positive", "negative"])
def test_order_gate(rise_first, sign):
    """Simulated gap 2.1 %: the Liberty's order reversed fails, kept passes; gap 1.9 %: not judged."""
    gap = lc_gates.ORDER_MIN_GAP
    for past, judged in ((gap + 0.001, True), (gap - 0.001, False)):
        big, small = sign * 1.0, sign * (1.0 - past)
        sim_r, sim_f = (big, small) if rise_first else (small, big)
        assert lc_gates.order_judged(sim_r, sim_f) == judged
        # Liberty values each within 1 % of the simulation, order reversed
        lib_r, lib_f = sim_f, sim_r
        assert lc_gates.order_agrees(lib_r, lib_f, sim_r, sim_f) == (not judged)
        assert lc_gates.order_agrees(sim_r, sim_f, sim_r, sim_f)


@pytest.mark.parametrize("side", [+1, -1], ids=["above", "below"])
def test_step_halving_gate(side):
    assert not lc_gates.step_stable(0.5, 0.5 * (1 + side * 0.0101))
    assert lc_gates.step_stable(0.5, 0.5 * (1 + side * 0.0099))
    assert not lc_gates.step_stable(-0.001, -0.001 * (1 + side * 0.0101))


@pytest.mark.parametrize("rail", [0.0, 1.2])
@pytest.mark.parametrize("side", [+1, -1], ids=["above", "below"])
def test_settled_gate(rail, side):
    assert not lc_gates.settled(rail + side * 0.0011, 1.2)
    assert lc_gates.settled(rail + side * 0.0009, 1.2)


@pytest.mark.parametrize("side", [+1, -1], ids=["above", "below"])
def test_same_value_gate(side):
    """max_transition must equal the kit's default_max_transition (to 1e-9)."""
    assert not lc_gates.same_value(2.5074 * (1 + side * 2e-9), 2.5074)
    assert lc_gates.same_value(2.5074 * (1 + side * 0.5e-9), 2.5074)


def test_logic_level_gate():
    assert lc_gates.logic_level(0.09 * 1.2, 1.2) is False and lc_gates.logic_level(0.11 * 1.2, 1.2) is None
    assert lc_gates.logic_level(0.91 * 1.2, 1.2) is True and lc_gates.logic_level(0.89 * 1.2, 1.2) is None


@pytest.mark.parametrize("side", [+1, -1], ids=["above", "below"])
def test_maxcap_converged_gate(side):
    assert not lc_gates.converged(2.5074 * (1 + side * 0.0011), 2.5074)
    assert lc_gates.converged(2.5074 * (1 + side * 0.0009), 2.5074)


# ---------------------------------------------------------------------------------------
# Mutations: each must make the checker fail, judged against the cached simulations.

def block_span(text: str, start: int) -> int:
    """Index just past the '}' that closes the first '{' at or after start."""
    i = text.index("{", start)
    depth = 0
    for j in range(i, len(text)):
        depth += {"{": 1, "}": -1}.get(text[j], 0)
        if depth == 0:
            return j + 1
    raise ValueError("unbalanced braces")


def cell_span(text: str, cell: str) -> tuple:
    m = re.search(rf"\bcell \(\s*\"?{cell}\"?\s*\) \{{", text)
    return m.start(), block_span(text, m.start())


def arc_span(text: str, cell: str, related: str, group: str) -> tuple:
    """The timing or internal_power group of cell whose related_pin is related."""
    c0, c1 = cell_span(text, cell)
    for m in re.compile(rf"\b{group} \(\s*\) \{{").finditer(text, c0, c1):
        end = block_span(text, m.start())
        if re.search(rf'related_pin : "?{related}"?\s*;', text[m.start():end]):
            return m.start(), end
    raise AssertionError(f"{cell}: no {group} group related to {related}")


def group_span(text: str, cell: str, kind: str, related: str) -> tuple:
    """The table group kind of the arc related -> output of cell."""
    a0, a1 = arc_span(text, cell, related, "timing" if kind in lc_compare.TIMING_TABLES else "internal_power")
    m = re.compile(rf"\b{kind} \([^)]*\) \{{").search(text, a0, a1)
    return m.start(), block_span(text, m.start())


def values_of(text: str, cell: str, kind: str, related: str) -> str:
    g0, g1 = group_span(text, cell, kind, related)
    m = re.compile(r"values \(.*?\);", re.S).search(text, g0, g1)
    return m.group(0)


def set_values(text: str, cell: str, kind: str, new: str, related: str) -> str:
    g0, g1 = group_span(text, cell, kind, related)
    m = re.compile(r"values \(.*?\);", re.S).search(text, g0, g1)
    return text[:m.start()] + new + text[m.end():]


def scale(text, cell, kind, factor, related):
    vals = values_of(text, cell, kind, related)
    new = re.sub(r"-?\d+\.?\d*(?:e-?\d+)?", lambda n: f"{float(n.group(0)) * factor:.6g}", vals)
    return set_values(text, cell, kind, new, related)


def swap(text, cell, a, b, related):
    va, vb = values_of(text, cell, a, related), values_of(text, cell, b, related)
    return set_values(set_values(text, cell, a, "@SWAP@", related), cell, b, va, related).replace("@SWAP@", vb)


def in_span(text, span, pattern, repl):
    c0, c1 = span
    new, n = re.subn(pattern, repl, text[c0:c1])
    assert n >= 1, pattern
    return text[:c0] + new + text[c1:]


def in_cell(text, cell, pattern, repl):
    return in_span(text, cell_span(text, cell), pattern, repl)


def smallest_index(text, cell, which):
    return lc_liberty.numbers(re.search(rf'{which} \("([^"]*)"\)', text[slice(*cell_span(text, cell))]).group(1))[0]


def flip_sense(text, cell, related):
    other = {"negative_unate": "positive_unate", "positive_unate": "negative_unate"}
    return in_span(text, arc_span(text, cell, related, "timing"), r"timing_sense : (\w+)",
                   lambda m: f"timing_sense : {other[m.group(1)]}")


# name: (mutate(text, cell, related input of one arc), entry types of which one must fail)
MUTATIONS = {
    "cell_rise<->cell_fall": (lambda t, c, r: swap(t, c, "cell_rise", "cell_fall", r), {"cell_rise", "cell_fall"}),
    "rise_transition<->fall_transition": (lambda t, c, r: swap(t, c, "rise_transition", "fall_transition", r),
                                          {"rise_transition", "fall_transition"}),
    "rise_power<->fall_power": (lambda t, c, r: swap(t, c, "rise_power", "fall_power", r), {"rise_power", "fall_power"}),
    "timing_sense flipped": (flip_sense, {"timing_sense"}),
    "max_capacitance renamed min_capacitance": (lambda t, c, r: in_cell(t, c, r"\bmax_capacitance :", "min_capacitance :"),
                                                {"max_capacitance"}),
    "max_capacitance = smallest index_2": (
        lambda t, c, r: in_cell(t, c, r"max_capacitance : [-0-9.e]+",
                                f"max_capacitance : {smallest_index(t, c, 'index_2')}"),
        {"max_capacitance"}),
    "max_transition = smallest index_1": (
        lambda t, c, r: in_cell(t, c, r"max_transition : [-0-9.e]+",
                                f"max_transition : {smallest_index(t, c, 'index_1')}"),
        {"max_transition"}),
    "max_transition renamed min_transition": (lambda t, c, r: in_cell(t, c, r"\bmax_transition :", "min_transition :"),
                                              {"max_transition"}),
    "capacitance doubled": (lambda t, c, r: in_span(t, cell_span(t, c), rf"(pin \({r}\) \{{[^}}]*?\n\s*capacitance : )([-0-9.e]+)",
                                                   lambda m: f"{m.group(1)}{float(m.group(2)) * 2:.6g}"), {"capacitance"}),
    "function negated": (lambda t, c, r: in_cell(t, c, r'function : "([^"]*)"', r'function : "!(\1)"'), {"function"}),
    "one leakage_power x2": (lambda t, c, r: in_cell(t, c, r"(leakage_power \(\) \{\s*value : )([-0-9.e]+)",
                                                      lambda m: f"{m.group(1)}{float(m.group(2)) * 2:.6g}"),
                             {"leakage_power"}),
    "arc deleted": (lambda t, c, r: t[:arc_span(t, c, r, "timing")[0]] + t[arc_span(t, c, r, "timing")[1]:],
                    {"timing_arc"}),
}
for _kind in lc_compare.TABLES:
    for _f in (2, 0.5):
        MUTATIONS[f"{_kind} x{_f}"] = (lambda t, c, r, k=_kind, f=_f: scale(t, c, k, f, r), {_kind})


def judge(text, corner):
    return lc_compare.compare(text, sims(corner))


@pytest.mark.parametrize("corner", sorted(CORNERS))
@pytest.mark.parametrize("name", list(MUTATIONS))
def test_mutation_fails(corner, name):
    """Each mutation, on each arc of each cell in turn (the second arc of a two-input cell,
    a positive-unate arc of a buffer alike), makes the checker fail that cell."""
    mutate, expect = MUTATIONS[name]
    text = lib_text(corner)
    arcs = cell_arcs(text)
    assert arcs, "no timing arc in the Liberty"
    for cell, related in arcs:
        bad = mutate(text, cell, related)
        assert bad != text
        result = judge(bad, corner)
        failed = {e["type"] for e in result["entries"] if not e["ok"] and e["cell"] == cell}
        assert result["verdict"] == "fail", f"{name} on {cell} arc {related} at {corner} passed the checker"
        assert failed & (expect | {f"order {a}/{b}" for a, b in lc_compare.ORDER_PAIRS}), (cell, related, failed)


# A cell without inputs (a tie): its output level and its leakage.
TIE_MUTATIONS = {
    "function 1<->0": (lambda t, c: in_cell(t, c, r'function : "([01])"',
                                            lambda m: f'function : "{1 - int(m.group(1))}"'), {"function"}),
    "cell_leakage_power x2": (lambda t, c: in_cell(t, c, r"cell_leakage_power : ([-0-9.e]+)",
                                                   lambda m: f"cell_leakage_power : {float(m.group(1)) * 2:.6g}"),
                              {"cell_leakage_power"}),
    "cell_leakage_power x0.5": (lambda t, c: in_cell(t, c, r"cell_leakage_power : ([-0-9.e]+)",
                                                     lambda m: f"cell_leakage_power : {float(m.group(1)) * 0.5:.6g}"),
                                {"cell_leakage_power"}),
    "a timing arc added": (lambda t, c: in_cell(t, c, r"(function : \"[01]\";)",
                                                r'\1\n      timing () {\n        related_pin : "VDD";\n'
                                                r'        timing_type : combinational;\n      }'), {"timing_arc"}),
    "a max_capacitance added": (lambda t, c: in_cell(t, c, r"(function : \"[01]\";)", r"\1\n      max_capacitance : 0.3;"),
                                {"max_capacitance"}),
}


@pytest.mark.parametrize("corner", sorted(CORNERS))
@pytest.mark.parametrize("name", list(TIE_MUTATIONS))
def test_tie_mutation_fails(corner, name):
    mutate, expect = TIE_MUTATIONS[name]
    text = lib_text(corner)
    for cell in tie_cells(text):
        bad = mutate(text, cell)
        assert bad != text
        failed = {e["type"] for e in judge(bad, corner)["entries"] if not e["ok"] and e["cell"] == cell}
        assert failed & expect, (cell, name, failed)


def test_library_max_transition_mutation_fails():
    """The library's default_max_transition replaced by the smallest index_1 value."""
    text = lib_text("tt")
    cell = timed_cells(text)[0]
    bad = re.sub(r"default_max_transition : [-0-9.e]+",
                 f"default_max_transition : {smallest_index(text, cell, 'index_1')}", text)
    assert bad != text
    assert judge(bad, "tt")["verdict"] == "fail"


@pytest.mark.parametrize("kind", lc_compare.TABLES)
def test_ss_table_in_tt_file_fails(kind):
    """The real ss Liberty's table of one type, of one arc, written into the tt file."""
    tt, ss = lib_text("tt"), lib_text("ss")
    for cell, related in cell_arcs(tt):
        bad = set_values(tt, cell, kind, values_of(ss, cell, kind, related), related)
        assert bad != tt
        result = judge(bad, "tt")
        assert result["verdict"] == "fail", f"ss {kind} of {cell} arc {related} in the tt file passed the checker"
        assert kind in {e["type"] for e in result["entries"] if not e["ok"]}


def test_ss_cell_in_tt_file_fails():
    tt, ss = lib_text("tt"), lib_text("ss")
    for cell in timed_cells(tt) + tie_cells(tt):
        t0, t1 = cell_span(tt, cell)
        s0, s1 = cell_span(ss, cell)
        assert judge(tt[:t0] + ss[s0:s1] + tt[t1:], "tt")["verdict"] == "fail", cell


def test_swap_caught_by_tolerance_or_order_gate():
    """cell_rise/cell_fall swapped: which gates catch it (the order gate must, where the
    simulated rise and fall differ by more than ORDER_MIN_GAP)."""
    text = lib_text("tt")
    for cell, related in cell_arcs(text):
        result = judge(swap(text, cell, "cell_rise", "cell_fall", related), "tt")
        assert "order cell_rise/cell_fall" in {e["type"] for e in result["entries"] if not e["ok"]}, (cell, related)


def set_entry(text, cell, kind, related, i, j, value):
    """The kind table of the arc related -> output of cell with its entry (i, j) set to value."""
    vals = values_of(text, cell, kind, related)
    row = list(re.finditer(r'"([^"]*)"', vals))[i]
    entries = row.group(1).split(",")
    entries[j] = f" {value!r}" if j else repr(value)
    return set_values(text, cell, kind, vals[:row.start(1)] + ",".join(entries) + vals[row.end(1):], related)


def simulated_point(text, corner, kind):
    """A point of the kind table of the first arc that the checker simulates: the one whose
    simulated rise and fall delays stand furthest apart, so that one of them moved by up to its
    limit leaves the verdict of the rise/fall order gate as it was. {cell, related, i, j,
    where (as the checker's entries name it), sim (the simulated values there), lib (the
    Liberty's delays there)}."""
    cell, related = cell_arcs(text)[0]
    lib = lc_liberty.parse(text)
    out, timing = [(o.name, t) for o, t, _, r in lc_compare.arcs(lib.child("cell", cell)) if r == related][0]
    tables = {k: lc_liberty.table(g, lc_liberty.templates(lib)) for k, g in lc_compare.table_groups(timing, None).items()}
    points = sims(corner)["cells"][cell]["arcs"][related]["points"]
    t = tables[kind]
    found = [(i, j, k, points[k]) for i, slew in enumerate(t.index_1) for j, load in enumerate(t.index_2)
             if (k := lc_compare.key(slew, load)) in points]
    assert found, f"{cell} {related}->{out}: no point of its {kind} table simulated"
    i, j, k, p = max(found, key=lambda f: abs(f[3]["cell_rise"] - f[3]["cell_fall"])
                     / max(f[3]["cell_rise"], f[3]["cell_fall"]))
    return {"cell": cell, "related": related, "i": i, "j": j, "where": f"{related}->{out} {k}", "sim": p,
            "lib": {d: tables[d].at(i, j) for d in ("cell_rise", "cell_fall")}}


@pytest.mark.parametrize("kind", ["cell_rise", "cell_fall"])
@pytest.mark.parametrize("side", [+1, -1], ids=["up", "down"])
def test_one_delay_entry_just_past_its_limit(kind, side, tmp_path):
    """The delay gate on the real Liberty (specification, section 8.7: a Liberty delay
    halved; section 7: within its tolerance of the independent simulation): in a copy of
    the committed typical Liberty one simulated entry of a cell_rise or a cell_fall table
    moved just past the checker's limit (5 % of the simulated delay, and 0.01 % more) fails
    that cell at that entry alone; moved just inside (0.01 % less) the copy passes."""
    tol = lc_gates.TOL[kind]
    assert tol == lc_gates.DELAY_TOL == 0.05
    text = lib_text("tt")
    pt = simulated_point(text, "tt", kind)
    cell, where, sim = pt["cell"], pt["where"], pt["sim"]
    copy = tmp_path / CORNERS["tt"][1].name
    for off, verdict in ((tol + 1e-4, "fail"), (tol - 1e-4, "pass")):
        moved = sim[kind] * (1 + side * off)
        # the order gate keeps its verdict at this point with the entry moved this far
        delays = {**pt["lib"], kind: moved}
        assert lc_gates.order_agrees(delays["cell_rise"], delays["cell_fall"], sim["cell_rise"], sim["cell_fall"])
        copy.write_text(set_entry(text, cell, kind, pt["related"], pt["i"], pt["j"], moved))
        result = judge(copy.read_text(), "tt")
        mine = [e for e in result["entries"] if e["type"] == kind and e["cell"] == cell and e["where"] == where]
        assert len(mine) == 1 and mine[0]["lib"] == moved and mine[0]["sim"] == sim[kind], mine
        failed = [(e["type"], e["cell"], e["where"]) for e in result["entries"] if not e["ok"]]
        assert result["verdict"] == verdict, (where, moved, failed)
        assert failed == ([(kind, cell, where)] if verdict == "fail" else []), failed


def test_cli_judges_cached_sims(tmp_path):
    """check.py --sims: a mutated Liberty against the cached simulations exits 1, the real one 0."""
    bad = tmp_path / "thrumline_tt_1p20V_27C.lib"
    cell, related = cell_arcs(lib_text("tt"))[0]
    bad.write_text(scale(lib_text("tt"), cell, "cell_rise", 2, related))
    for lib, rc in ((bad, 1), (CORNERS["tt"][1], 0)):
        proc = subprocess.run([sys.executable, str(CHECKER / "check.py"), "--lib", str(lib), "--corner", "mos_tt",
                               "--out", str(tmp_path / "out"), "--sims", str(LIBCHECK / "tt/sims.json")],
                              capture_output=True, text=True)
        assert proc.returncode == rc, proc.stdout + proc.stderr


# ---------------------------------------------------------------- runs of a batch (lc_sim.run_batch)
def batch_with(tmp_path, monkeypatch, stdout, log):
    """lc_sim.run_batch over three transient runs (each to 1 ns), ngspice replaced by the given
    output and log."""
    import lc_sim
    decks = tmp_path / "decks"
    decks.mkdir()
    (decks / "t.sp").write_text("* t\n.control\n$runs\n.endc\n.end\n")
    (decks / "t.run.sp").write_text("alter c1 $load\ntran 1p 1n\nmeas tran d1 find v(y) at=0.5n\n")
    monkeypatch.setattr(lc_sim, "DECKS", decks)
    monkeypatch.setattr(lc_sim, "kit_dir", lambda: kit_path())

    def fake(cmd, cwd=None, **kw):
        (Path(cwd) / "t.log").write_text(log)
        return subprocess.CompletedProcess(cmd, 0, stdout, "")
    monkeypatch.setattr(lc_sim.subprocess, "run", fake)
    return lc_sim.run_batch(tmp_path / "run", "t", "t.sp", {}, [({"load": f"{k}p"}, 1.0) for k in range(3)], ["d1"])


GOOD_LOG = "@@run 0\n@@run 1\n@@run 2\n"


def good_out(skip=None, end=1e-9):
    lines = []
    for k in range(3):
        lines += [f"@@run {k}"] + ([] if k == skip else [f"d1 = {k}.5"]) + [f"@@end {k} {end if k == 1 else 1e-9}"]
    return "\n".join(lines) + "\n"


def test_batch_runs_read_each_runs_values(tmp_path, monkeypatch):
    assert batch_with(tmp_path, monkeypatch, good_out(), GOOD_LOG) == [{"d1": 0.5}, {"d1": 1.5}, {"d1": 2.5}]


@pytest.mark.parametrize("stdout, log, said", [
    (good_out(skip=1), GOOD_LOG, "measurements missing: ['d1']"),
    (good_out(), "@@run 0\n@@run 1\ndoAnalyses: TRAN:  Timestep too small\nsimulation(s) aborted\n@@run 2\n", "aborted"),
    (good_out(end=0.9e-9), GOOD_LOG, "the run stopped at 9e-10 s"),
    (good_out().replace("@@end 1 1e-09\n", ""), GOOD_LOG, "the run did not end"),
    (good_out(), "@@run 0\n@@run 2\n", "the run did not end"),
])
def test_a_batch_run_that_did_not_finish_is_named_and_no_value(tmp_path, monkeypatch, stdout, log, said):
    """One of three runs short of a value, given up on by ngspice, ended early, without its end
    mark or without its log: that run alone comes back as what ngspice said, the others' values
    stand."""
    out = batch_with(tmp_path, monkeypatch, stdout, log)
    assert isinstance(out[1], str) and said in out[1], out
    assert out[0] == {"d1": 0.5} and out[2] == {"d1": 2.5}
