"""The committed views, Liberty files, datasheets and reports against the fresh ones that make
wrote under build/fresh/ (specification, sections 7 and 8.6). make never writes into the
committed tree; `make views` copies build/fresh/ into it for a commit. A committed file that is
stale, missing, or left over from a cell that is gone fails here.

What "the same" means, by kind (specification, section 7):
  LEF         every token equal, geometry (SIZE, ORIGIN, RECT, POLYGON) to the nanometre;
              antenna areas within 1 %
  Verilog     every token equal but the specify delays, which are Liberty figures: within
              1 % or 0.5 ps
  CDL         equal, byte for byte
  Liberty     every token equal; every number within 1 %, a time (a delay or transition
              table, a transition limit or index) within 1 % or 0.5 ps
  datasheets, reports, loop tables, pictures
              every token equal; every number within 1 % or 0.5 in the unit it is printed
              in (ps, fF, fJ, uA, um, pixels); run times, which are not figures, are not
              compared (a report names them "... s" after "run time", "took" or "wall")
The tolerances are the specification's for the Liberty (another machine's ngspice may give the
last digits otherwise); every other file carries figures derived from the Liberty files or
from the same runs, printed at their own precision."""
import re
import subprocess

import pytest
from conftest import BUILD, ROOT

FRESH = BUILD / "fresh"
# The files make writes that the repository keeps (the rest of the tree is source).
KEPT = ["cells/*/*.lef", "cells/*/*.v", "cells/*/*.datasheet.md", "cells/*/*.svg", "lib/*", "reports/*",
        "reports/loop/*"]
REL, TIME_ABS_NS, PRINTED_ABS = 0.01, 0.0005, 0.5
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TOKEN = re.compile(rf"({NUM})|(\s+)|(\w+|[^\w\s])")


def committed_kept() -> list:
    out = subprocess.run(["git", "ls-files", *KEPT], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    return sorted(p for p in out.split() if not p.endswith((".spec.tcl", ".cdl", ".tcl")) or p.startswith("lib/"))


def fresh_kept() -> list:
    return sorted(str(p.relative_to(FRESH)) for pattern in KEPT for p in FRESH.glob(pattern) if p.is_file())


def tokens(text: str) -> list:
    """(kind, value, context) of every token but white space: kind "n" (a number) or "w";
    context: the last words before the token on its line, for a number's meaning."""
    out, line_words = [], []
    for m in TOKEN.finditer(text):
        num, space, word = m.groups()
        if space is not None:
            if "\n" in space:
                line_words = []
            continue
        if num is not None:
            out.append(("n", num, " ".join(line_words[-6:])))
        else:
            out.append(("w", word, ""))
            line_words.append(word)
    return out


class Differs(Exception):
    """The two files part at a word: their token counts, or a word or kind of token."""


def aligned(committed: str, fresh: str):
    """The two files' tokens side by side, (kind, committed value, fresh value, context); raises
    Differs where they part."""
    a_toks, b_toks = tokens(committed), tokens(fresh)
    if len(a_toks) != len(b_toks):
        raise Differs(f"{len(a_toks)} tokens against {len(b_toks)} fresh")
    for (ka, va, ca), (kb, vb, _) in zip(a_toks, b_toks):
        if ka != kb or (ka == "w" and va != vb):
            raise Differs(f"'{va}' where the fresh file has '{vb}' (after '{ca}')")
        yield ka, va, vb, ca


def close(a: float, b: float, rel: float, abs_: float) -> bool:
    return abs(a - b) <= max(rel * max(abs(a), abs(b)), abs_)


# Liberty groups whose values are times (ns), and attributes that are times wherever they stand;
# index_1 is the input transition in every table, index_2 a load (pF).
LIB_TIME_GROUPS = {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint",
                   "fall_constraint"}
LIB_TIME_ATTRS = {"max_transition", "default_max_transition", "index_1"}


def liberty_problems(committed: str, fresh: str) -> list:
    """Token by token; a number is a time by its group (the innermost one around it) and its
    statement's first word."""
    probs, stack, stmt = [], [], []
    try:
        for kind, va, vb, _ in aligned(committed, fresh):
            if kind == "w":
                if va == "{":
                    stack.append(stmt[0] if stmt else "")
                    stmt = []
                elif va == "}":
                    stack = stack[:-1]
                    stmt = []
                elif va == ";":
                    stmt = []
                elif va not in ("(", ")", ",", ":", '"', "\\"):
                    stmt.append(va)
                continue
            attr = stmt[0] if stmt else ""
            time = attr in LIB_TIME_ATTRS or (bool(stack) and stack[-1] in LIB_TIME_GROUPS and attr != "index_2")
            if not close(float(va), float(vb), REL, TIME_ABS_NS if time else 0.0):
                probs.append(f"{' / '.join(stack[-3:])} {attr}: {va} against {vb} fresh")
    except Differs as e:
        probs.append(f"{e} (in {' / '.join(stack[-3:])})")
    return probs


def text_problems(committed: str, fresh: str, abs_: float, geometry_exact=False) -> list:
    probs = []
    try:
        for kind, va, vb, ca in aligned(committed, fresh):
            if kind == "w" or re.search(r"\b(run time|took|wall|seconds)\b", ca):
                continue
            if geometry_exact and re.search(r"\b(SIZE|BY|ORIGIN|RECT|POLYGON)\b", ca.split(";")[-1]):
                if round(float(va) * 1000) != round(float(vb) * 1000):
                    probs.append(f"{ca}: {va} against {vb} fresh")
                continue
            if not close(float(va), float(vb), REL, abs_):
                probs.append(f"{ca}: {va} against {vb} fresh")
    except Differs as e:
        probs.append(str(e))
    return probs


def verilog_problems(committed: str, fresh: str) -> list:
    """Outside the specify blocks, equal; inside, the delays as Liberty figures (ns)."""
    def split(text):
        return re.split(r"(^\s*specify\b.*?^\s*endspecify\b)", text, flags=re.M | re.S)
    a, b = split(committed), split(fresh)
    if len(a) != len(b):
        return ["the specify blocks differ in number"]
    probs = []
    for i, (x, y) in enumerate(zip(a, b)):
        if i % 2 == 0:
            if x != y:
                probs.append("text outside the specify blocks differs")
        else:
            probs += text_problems(x, y, TIME_ABS_NS)
    return probs


def lef_problems(committed: str, fresh: str) -> list:
    return text_problems(committed, fresh, 0.0, geometry_exact=True)


def problems(rel: str, committed: str, fresh: str) -> list:
    if rel.endswith(".cdl"):
        return [] if committed == fresh else ["differs from the fresh CDL"]
    if rel.endswith(".lef"):
        return lef_problems(committed, fresh)
    if rel.endswith(".v"):
        return verilog_problems(committed, fresh)
    if rel.endswith(".lib"):
        return liberty_problems(committed, fresh)
    return text_problems(committed, fresh, PRINTED_ABS)


def need_fresh():
    if not (FRESH / "lib").is_dir():
        pytest.fail(f"{FRESH.relative_to(ROOT)} is missing: run `make` first")


def test_the_same_files():
    """Every kept file make wrote is committed, and every committed one was written."""
    need_fresh()
    c, f = committed_kept(), fresh_kept()
    assert [p for p in f if p not in c] == [], "written by make, not committed (make views)"
    assert [p for p in c if p not in f] == [], "committed, not written by make (stale: remove it)"


@pytest.mark.parametrize("rel", committed_kept())
def test_committed_equals_fresh(rel):
    need_fresh()
    fresh = FRESH / rel
    assert fresh.is_file(), f"{rel}: no fresh copy"
    assert problems(rel, (ROOT / rel).read_text(), fresh.read_text()) == []


# ---------------------------------------------------------------- each gate just past its limit
def first(pattern, text):
    m = re.search(pattern, text, re.M)
    assert m, pattern
    return m


def scaled(text, m, group, factor):
    v = float(m.group(group))
    return text[:m.start(group)] + f"{v * factor:.6g}" + text[m.end(group):]


@pytest.mark.parametrize("d", [0.005, -0.005])
def test_lef_pin_one_grid_off_fails(d):
    need_fresh()
    text = (FRESH / "lib/thrumline.lef").read_text()
    m = first(r"^\s*PIN A\n(?:.*\n)*?\s*RECT ([-\d.]+) ", text)
    bad = text[:m.start(1)] + f"{float(m.group(1)) + d:.3f}" + text[m.end(1):]
    assert lef_problems(bad, text)
    assert lef_problems(text, text) == []


@pytest.mark.parametrize("factor, fails", [(1.011, True), (0.989, True), (1.009, False), (0.991, False)])
def test_liberty_entry_past_one_percent(factor, fails):
    """One cell_rise value of the typical Liberty 1.1 % off (either way) fails; 0.9 % passes.
    The value is taken over 0.5 ps so that 1.1 % of it is past the absolute floor too."""
    need_fresh()
    text = (FRESH / "lib/thrumline_tt_1p20V_27C.lib").read_text()
    m = first(r"cell_rise \([^)]*\) \{\s*index_1[^;]*;\s*index_2[^;]*;\s*values \(\s*\\?\s*\"([\d.]+), ([\d.]+)", text)
    assert float(m.group(2)) * 0.011 > TIME_ABS_NS
    bad = scaled(text, m, 2, factor)
    assert bool(liberty_problems(bad, text)) == fails


@pytest.mark.parametrize("factor, fails", [(1.011, True), (1.009, False)])
def test_liberty_capacitance_past_one_percent(factor, fails):
    """A pin capacitance (pF, no absolute floor) 1.1 % off fails; 0.9 % passes."""
    need_fresh()
    text = (FRESH / "lib/thrumline_tt_1p20V_27C.lib").read_text()
    m = first(r"^\s*capacitance : ([\d.]+);", text)
    bad = scaled(text, m, 1, factor)
    assert bool(liberty_problems(bad, text)) == fails


def test_liberty_time_floor():
    """A delay under 50 ps 0.4 ps off passes (1 % of it is less than the 0.5 ps floor); 0.6 ps
    off fails."""
    need_fresh()
    text = (FRESH / "lib/thrumline_tt_1p20V_27C.lib").read_text()
    hit = None
    for g in re.finditer(r"cell_(?:rise|fall) \([^)]*\) \{", text):
        body = text[g.end():text.index("}", g.end())]
        for m in re.finditer(r"(?<=[\s\"])(0\.0[0-4]\d*)(?=[,\"])", body.split("values", 1)[1]):
            hit = g.end() + len(body.split("values", 1)[0]) + len("values") + m.start(1), m.group(1)
            break
        if hit:
            break
    assert hit, "no delay under 50 ps in the typical Liberty"
    at, value = hit
    v = float(value)
    assert 0.0006 > 0.01 * v
    for delta, fails in ((0.0004, False), (0.0006, True)):
        bad = text[:at] + f"{v + delta:.6g}" + text[at + len(value):]
        assert bad != text
        assert bool(liberty_problems(bad, text)) == fails, delta


def test_cdl_one_character_fails():
    need_fresh()
    text = (FRESH / "lib/thrumline.cdl").read_text()
    assert problems("lib/thrumline.cdl", text.replace(" VSS", " VSSX", 1), text)
    assert problems("lib/thrumline.cdl", text, text) == []


def test_verilog_outside_specify_fails_inside_within_tolerance():
    need_fresh()
    text = (FRESH / "lib/thrumline.v").read_text()
    assert verilog_problems(text.replace("module ", "module  x_", 1), text)
    m = re.search(r"^\s*specify\b.*?\(([\d.]+), ([\d.]+)\);", text, re.M | re.S)
    if m and float(m.group(1)) > 0.1:
        assert verilog_problems(scaled(text, m, 1, 1.011), text)
        assert verilog_problems(scaled(text, m, 1, 1.009), text) == []


@pytest.mark.parametrize("factor, fails", [(1.011, True), (1.009, False)])
def test_datasheet_number_past_one_percent(factor, fails):
    need_fresh()
    page = next(FRESH.glob("cells/thr_inv_x1/thr_inv_x1.datasheet.md")).read_text()
    m = first(r"\| ([1-9]\d{2,}\.\d+) \|", page)
    bad = scaled(page, m, 1, factor)
    assert bool(text_problems(bad, page, PRINTED_ABS)) == fails
