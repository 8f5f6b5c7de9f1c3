"""The datasheet pages (cells/C/C.datasheet.md and their SVGs): every number on a page
equals its source, looked up by the route the page gives for it, with a Liberty reader and
a report reader of this test's own (none of flow/); planted wrong numbers and wrong routes
fail; the committed pages and pictures are what flow/datasheet.py writes now.

The page's rules (flow/datasheet.py): a number outside a code span stands only in a table
whose last column is `source`. There the source is either a Liberty route, `cell(C)/pin(A)/
capacitance * 1000`, looked up in the file of the column's corner (the page's corner table
names the files), `reports/C.md` row `k1 · k2`, the report row with those leading cells,
which the page row must repeat cell for cell, or (a PFD's size) `cells/C/C.lef`
`MACRO(C)/SIZE[k]`, the k-th number of that LEF statement, the row's one number. Values are
exact: page = source x scale. In the SVGs every plotted point and legend value has a <title>
`corner: route = value` (or, a point of a report's table, `reports/C.md, table HEADING, row
KEY, column NAME = value`), and every other number is an axis tick (class tick)."""
import json
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ET
from decimal import Decimal, InvalidOperation
from functools import lru_cache
from pathlib import Path

import pytest
from conftest import BUILD, CELLS, DECAP, FRESH, ROOT, spec

PICTURE_LIMIT = 100_000  # bytes: every picture on a page stays under 100 kB
NUMBER = re.compile(r"(?<![\w.])-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?(?!\w)(?!\.\d)")
SVG_NS = "{http://www.w3.org/2000/svg}"
TIP = re.compile(r"(\w+): (\S.*?) = (\S+)")
REPORT_TIP = re.compile(r"(reports/\S+\.md), table (.+?), row (.+?), column (.+) = (\S+)")
LEF_SOURCE = re.compile(r"`(cells/[^`]+\.lef)` `MACRO\((\w+)\)/(\w+)\[(\d+)\]`")


def page_path(cell) -> Path:
    return FRESH / "cells" / cell / f"{cell}.datasheet.md"


def numbers(text: str) -> list:
    """Numbers outside code spans and link targets, not parts of names (thr_inv_x1, sg13g2)."""
    text = re.sub(r"`[^`]*`", " ", text)
    text = re.sub(r"\]\([^)]*\)", "]", text)
    return NUMBER.findall(text)


# ------------------------------------------------------------ Liberty, by its own reading

@lru_cache(maxsize=None)
def liberty_text(path: str) -> str:
    text = Path(path).read_text()
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return text.replace("\\\n", " ")


@lru_cache(maxsize=None)
def level(body: str) -> tuple:
    """(text at depth 0 of body, [(kind, arg, child body)]) of a group body."""
    flat, kids, depth, start, head_from = [], [], 0, 0, 0
    for i, ch in enumerate(body):
        if ch == "{":
            if depth == 0:
                head = body[head_from:i]
                m = re.search(r"(\w+)\s*\(([^()]*)\)\s*$", head)
                kids.append([m.group(1), m.group(2).strip().strip('"'), i + 1] if m else ["?", "", i + 1])
                start = i + 1
            depth += 1
        elif ch == "}":
            depth -= 1
            if depth == 0:
                kids[-1][2] = body[start:i]
                head_from = i + 1
                flat.append(";")
                continue
        if depth == 0:
            flat.append(ch)
            if ch == ";":
                head_from = i + 1
    return "".join(flat), [tuple(k) for k in kids]


def simple_attr(body: str, name: str):
    m = re.findall(rf"(?:^|[;\s]){name}\s*:\s*\"?([^\";]*?)\"?\s*;", level(body)[0])
    return m[0] if len(m) == 1 else None


def complex_attr(body: str, name: str):
    m = re.findall(rf"(?:^|[;\s]){name}\s*\(([^()]*)\)\s*;", level(body)[0])
    return m[0] if len(m) == 1 else None


def liberty_value(path: Path, route: str) -> str:
    """The text at a route in a Liberty file; raises LookupError when the file does not hold it."""
    text = liberty_text(str(path))
    libs = [b for k, _, b in level(text)[1] if k == "library"]
    if len(libs) != 1:
        raise LookupError(f"{path}: not one library group")
    body = libs[0]
    *steps, last = route.split("/")
    for step in steps:
        m = re.fullmatch(r"(\w+)(?:\(([^()]*)\)|\[(\w+)=([^\]]*)\])?", step)
        if not m:
            raise LookupError(f"unreadable step {step!r}")
        kind, arg, a, v = m.groups()
        hits = [b for k, g, b in level(body)[1] if k == kind and (arg is None or g == arg)
                and (a is None or simple_attr(b, a) == v)]
        if len(hits) != 1:
            raise LookupError(f"{route}: {len(hits)} groups match {step!r}")
        body = hits[0]
    m = re.fullmatch(r"(\w+)(?:\[(\d+)(?:,(\d+))?\])?", last)
    if not m:
        raise LookupError(f"unreadable last step {last!r}")
    name, i, j = m.groups()
    if i is None:
        v = simple_attr(body, name)
        if v is None:
            raise LookupError(f"{route}: no attribute {name}")
        return v.strip()
    raw = complex_attr(body, name)
    if raw is None:
        raise LookupError(f"{route}: no {name}")
    rows = [[x.strip() for x in s.split(",")] for s in re.findall(r'"([^"]*)"', raw)] or [[x.strip() for x in raw.split(",")]]
    try:
        return rows[int(i)][int(j)] if j is not None else [x for r in rows for x in r][int(i)]
    except IndexError:
        raise LookupError(f"{route}: no entry [{i}{',' + j if j else ''}]") from None


def lef_value(path: Path, macro: str, keyword: str, k: int) -> str:
    """The k-th number of the statement `keyword ... ;` at the level of MACRO macro (not in a
    PIN or OBS block); raises LookupError when the file does not hold it."""
    if not path.is_file():
        raise LookupError(f"no file {path.name}")
    inside, block, hits = False, None, []
    for line in path.read_text().splitlines():
        words = line.split()
        if not inside:
            inside = words == ["MACRO", macro]
            continue
        if words == ["END", macro]:
            break
        if block:
            if words == ["END", block] or (block == "OBS" and words == ["END"]):
                block = None
            continue
        if words[:1] in (["PIN"], ["OBS"]):
            block = words[1] if words[0] == "PIN" else "OBS"
        elif words[:1] == [keyword]:
            hits.append([w for w in words[1:] if re.fullmatch(r"-?\d+(?:\.\d+)?", w)])
    if len(hits) != 1:
        raise LookupError(f"{path.name}: {len(hits)} {keyword} statements in MACRO {macro}")
    if k >= len(hits[0]):
        raise LookupError(f"{path.name}: MACRO {macro} {keyword} has {len(hits[0])} numbers")
    return hits[0][k]


def report_cell(path: Path, heading: str, key: list, column: str):
    """The cell in column of the row whose leading cells are key, in the first table under the
    heading `# ... heading` of a report; None when there is none."""
    if not path.is_file():
        return None
    chunks = tables(path.read_text())
    for n, (header, lines) in enumerate(chunks):
        if header is None and any(re.fullmatch(rf"#+ {re.escape(heading)}", ln.strip()) for ln in lines):
            after = [c for c in chunks[n + 1:] if c[0] is not None]
            if not after or column not in after[0][0]:
                return None
            hits = [r for r in after[0][1] if r[:len(key)] == key]
            return hits[0][after[0][0].index(column)] if len(hits) == 1 else None
    return None


def equal_scaled(page: str, source: str, scale: str) -> bool:
    try:
        return Decimal(page) == Decimal(source) * Decimal(scale)
    except InvalidOperation:
        return False


# ------------------------------------------------------------ page structure

def split_row(line: str) -> list:
    cells = re.split(r"(?<!\\)\|", line.strip()[1:-1])
    return [c.strip().replace("\\|", "|") for c in cells]


def tables(text: str) -> list:
    """[(header, [rows])] of a markdown text; the rest as (None, [lines])."""
    out, cur = [], None
    for line in text.splitlines():
        if line.startswith("|"):
            cells = split_row(line)
            if cur is None or cur[0] is None:
                cur = (cells, [])
                out.append(cur)
            elif not all(re.fullmatch(r":?-+:?", c) for c in cells):
                cur[1].append(cells)
        else:
            if cur is None or cur[0] is not None:
                cur = (None, [])
                out.append(cur)
            cur[1].append(line)
    return out


def corner_files(text: str) -> dict:
    """{corner: Liberty path} from the page's corner table."""
    for header, rows in tables(text):
        if header and header[:2] == ["corner", "Liberty file"]:
            return {r[0]: FRESH / r[1].strip("`") for r in rows}
    return {}


def report_row(path: Path, header: list, key: list):
    """The cells of the one row of a table of the report with this header whose leading cells are key."""
    hits = []
    for h, rows in tables(path.read_text()):
        if h == header:
            hits += [r for r in rows if r[:len(key)] == key]
    return hits[0] if len(hits) == 1 else None


def check_page(text: str, svgs: dict) -> list:
    """Problems with a page (text) and its SVGs ({name: svg text}); [] when every number holds."""
    problems = []
    corners = corner_files(text)
    if not corners:
        return ["no corner table (corner | Liberty file | ...)"]
    for header, rows in tables(text):
        if header is None:
            for line in rows:
                for n in numbers(line):
                    problems.append(f"number {n} outside a table, with no source: {line[:80]!r}")
            continue
        sourced = header[-1] == "source"
        for row in rows:
            if len(row) != len(header):
                problems.append(f"row {row} does not fit header {header}")
                continue
            src = row[-1] if sourced else "-"
            where = f"row {row[0]!r}"
            if src.startswith("`reports/"):
                m = re.fullmatch(r"`(reports/[^`]+)` row `([^`]+)`", src)
                if not m:
                    problems.append(f"{where}: unreadable report source {src!r}")
                    continue
                rep = FRESH / m.group(1)
                got = report_row(rep, header[:-1], m.group(2).split(" · ")) if rep.is_file() else None
                if got is None:
                    problems.append(f"{where}: {m.group(1)} holds no row {m.group(2)!r} under {header[:-1]}")
                elif got != row[:-1]:
                    problems.append(f"{where}: {row[:-1]} but {m.group(1)} says {got}")
                continue
            lm = LEF_SOURCE.fullmatch(src)
            if lm:
                found = [c for c in row[:-1] if numbers(c)]
                try:
                    val = lef_value(FRESH / lm.group(1), lm.group(2), lm.group(3), int(lm.group(4)))
                except LookupError as e:
                    problems.append(f"{where}: names a source that does not hold it ({e})")
                    continue
                if len(found) != 1 or not NUMBER.fullmatch(found[0]) or Decimal(found[0]) != Decimal(val):
                    problems.append(f"{where}: {found} but {lm.group(1)} {lm.group(3)} holds {val}")
                continue
            route = None
            if src != "-":
                m = re.fullmatch(r"`([^`*]+?)(?: \* (\d+))?`", src)
                if not m:
                    problems.append(f"{where}: unreadable source {src!r}")
                    continue
                route, scale = m.group(1), m.group(2) or "1"
            for col, cell in zip(header[:-1] if sourced else header, row[:-1] if sourced else row):
                found = numbers(cell)
                if col in corners and sourced and cell != "-":
                    if route is None or not NUMBER.fullmatch(cell):
                        problems.append(f"{where}, {col}: {cell!r} is not one number with a source")
                        continue
                    try:
                        val = liberty_value(corners[col], route)
                    except LookupError as e:
                        problems.append(f"{where}, {col}: {cell} names a source that does not hold it ({e})")
                        continue
                    if not equal_scaled(cell, val, scale):
                        problems.append(f"{where}, {col}: page {cell}, {corners[col].name} {route} = {val} (x {scale})")
                elif found:
                    problems.append(f"{where}, column {col!r}: number(s) {found} with no source")
    for name, svg in sorted(svgs.items()):
        problems += [f"{name}: {p}" for p in check_svg(svg, corners)]
    return problems


def check_svg(svg: str, corners: dict) -> list:
    problems = []
    root = ET.fromstring(svg)
    parent = {c: p for p in root.iter() for c in p}
    titled = {}
    for t in root.iter(f"{SVG_NS}title"):
        owner = parent[t]
        if owner is root:
            if numbers(t.text or ""):
                problems.append(f"numbers in the picture title {t.text!r}")
            continue
        rm = REPORT_TIP.fullmatch(t.text or "")
        if rm:
            path, heading, key, column, value = rm.groups()
            got = report_cell(FRESH / path, heading, key.split(" · "), column)
            if got is None:
                problems.append(f"tooltip {t.text!r} names a source that does not hold it")
            elif not NUMBER.fullmatch(value) or not NUMBER.fullmatch(got) or Decimal(got) != Decimal(value):
                problems.append(f"tooltip {t.text!r}: the source holds {got}")
            titled[owner] = value
            continue
        m = TIP.fullmatch(t.text or "")
        if not m:
            problems.append(f"unreadable tooltip {t.text!r}")
            continue
        corner, routes, value = m.groups()
        if corner not in corners:
            problems.append(f"tooltip {t.text!r}: corner {corner} is not on the page")
            continue
        # one route, or a sum of routes (energy of one cycle), each with its scale
        total, srcs = Decimal(0), []
        try:
            for term in routes.split(" + "):
                rm = re.fullmatch(r"(.+?)(?: \* (\d+))?", term)
                srcs.append(liberty_value(corners[corner], rm.group(1)))
                total += Decimal(srcs[-1]) * Decimal(rm.group(2) or "1")
        except LookupError as e:
            problems.append(f"tooltip {t.text!r} names a source that does not hold it ({e})")
            continue
        if Decimal(value) != total:
            problems.append(f"tooltip {t.text!r}: the source holds {' + '.join(srcs)}")
        titled[owner] = value
    for text in root.iter(f"{SVG_NS}text"):
        found = numbers(text.text or "")
        if not found or text.get("class") == "tick":
            continue
        value = titled.get(parent[text])
        if value is None or any(Decimal(n) != Decimal(value) for n in found):
            problems.append(f"text {text.text!r}: number(s) {found} with no source")
    # every plotted vertex is a checked point
    points = {(c.get("cx"), c.get("cy")) for c in root.iter(f"{SVG_NS}circle") if c in titled}
    for line in root.iter(f"{SVG_NS}polyline"):
        for xy in line.get("points").split():
            if tuple(xy.split(",")) not in points:
                problems.append(f"plotted vertex {xy} has no checked point")
    return problems


def small_enough(nbytes: int) -> bool:
    return nbytes < PICTURE_LIMIT


def test_picture_size_limit():
    """The size gate, just inside and just past its limit."""
    assert small_enough(PICTURE_LIMIT - 1)
    assert not small_enough(PICTURE_LIMIT)


def page_svgs(cell) -> dict:
    return {p.name: p.read_text() for p in sorted((FRESH / "cells" / cell).glob(f"{cell}.*.svg"))}


def liberty_cells(cell) -> bool:
    return page_path(cell).is_file() and "## Delay and transition" in page_path(cell).read_text()


# ------------------------------------------------------------ the committed pages

@pytest.mark.parametrize("cell", CELLS)
def test_every_number_equals_its_source(cell):
    assert page_path(cell).is_file(), f"{page_path(cell).relative_to(ROOT)} is missing"
    assert check_page(page_path(cell).read_text(), page_svgs(cell)) == []


@pytest.mark.parametrize("cell", CELLS)
def test_page_has_every_part(cell):
    """Function, pins, area, layout, delay/transition/energy plots, the kit cell's figures,
    leakage, every corner's Liberty file; every picture it shows exists and is small."""
    text = page_path(cell).read_text()
    sized = cell in SIZED_PAGES
    heads = ["## Corners characterized", "## Function and pins", "## Area and pin limits", "## Layout", "## Leakage"]
    if sized:
        heads += ["## Beside "]
    if cell in PFD_PAGES:
        heads += ["## Timing arcs", "## Set arcs against load"]
    elif cell in TIMED_PAGES:
        heads += ["## Delay and transition against load", "## Energy against load"]
    elif sized and cell not in DECAP:
        heads += ["## Output level"]  # a tie: devices, no inputs
    for h in heads:
        assert h in text, f"{cell}: no section {h!r}"
    libs = {str(p.relative_to(FRESH)) for p in (FRESH / "lib").glob("thrumline_*.lib")}
    assert libs and {str(p.relative_to(FRESH)) for p in corner_files(text).values()} == libs
    shown = re.findall(r"!\[[^\]]*\]\(([^)]+)\)", text)
    assert f"{cell}.layout.svg" in shown
    if cell in PFD_PAGES:
        (a, b), (qa, qb) = pfd_roles(cell)
        assert {f"{cell}.delay.{a}-{qa}.svg", f"{cell}.delay.{b}-{qb}.svg", f"{cell}.transfer.svg"} <= set(shown)
    elif cell in TIMED_PAGES:
        for tag in ("delay", "transition", "energy"):
            assert any(re.fullmatch(rf"{cell}\.{tag}\.\w+-\w+\.svg", s) for s in shown), (cell, tag)
    for s in shown:
        f = FRESH / "cells" / cell / s
        assert f.is_file() and small_enough(f.stat().st_size), f"{s}: {f.stat().st_size} bytes"
    assert sorted(shown) == sorted(page_svgs(cell)), "an SVG beside the page that the page does not show"


# ------------------------------------------------------------ planted faults must fail

SIZED_PAGES = [c for c in CELLS if "\ndict set spec devices" in (ROOT / "cells" / c / f"{c}.spec.tcl").read_text()]
# Sized cells with inputs: timing arcs, input capacitances, plots (a tie has devices and none of these).
TIMED_PAGES = [c for c in SIZED_PAGES
               if any(p["direction"] == "input" and p["use"] == "signal" for p in spec(c)["pins"])]
# Tri-state phase-frequency detectors (bench kind pfd): a page of their own.
PFD_PAGES = [c for c in SIZED_PAGES if spec(c).get("bench", {}).get("kind") == "pfd"]


def pfd_roles(cell) -> tuple:
    """((first clock, second clock), (first output, second output)) in the spec's pin order:
    clock k sets output k."""
    sig = [p for p in spec(cell)["pins"] if p["use"] == "signal"]
    return (tuple(p["name"] for p in sig if p["direction"] == "input"),
            tuple(p["name"] for p in sig if p["direction"] == "output"))


def first_liberty_number(text: str):
    """(line, cell text, route) of the first Liberty-sourced number on the page."""
    corners = corner_files(text)
    for line in text.splitlines():
        if line.startswith("|") and line.rstrip().endswith("` |") and "`reports/" not in line:
            cells = split_row(line)
            for c in cells[1:-1]:
                if NUMBER.fullmatch(c):
                    return line, c, cells[-1]
    raise AssertionError(f"no Liberty number on the page ({list(corners)})")


def bump_last_digit(n: str) -> str:
    return n[:-1] + str((int(n[-1]) + 1) % 10)


def planted_numbers(text: str):
    """Every number in a table cell of the page (not its source), each with the page as it
    would be with that number's last digit changed: (what, planted page)."""
    lines = text.splitlines()
    for n, line in enumerate(lines):
        if not line.startswith("|") or re.fullmatch(r"\|(\s*:?-+:?\s*\|)+", line.strip()):
            continue
        cells = split_row(line)
        for k, cell in enumerate(cells[:-1]):
            m = NUMBER.search(re.sub(r"`[^`]*`", lambda c: "#" * len(c.group(0)), cell))
            if m:
                changed = cells[:k] + [cell[:m.start()] + bump_last_digit(m.group(0)) + cell[m.end():]] + cells[k + 1:]
                row = "| " + " | ".join(c.replace("|", "\\|") for c in changed) + " |"
                yield f"line {n + 1} cell {k}: {cell!r}", "\n".join(lines[:n] + [row] + lines[n + 1:]) + "\n"


@pytest.mark.parametrize("cell", CELLS)
def test_planted_wrong_number_fails(cell):
    """Each number on the page, in turn, with its last digit changed: the check must fail
    every time (Liberty values, report rows and their keys alike)."""
    text = page_path(cell).read_text()
    planted = list(planted_numbers(text))
    assert len(planted) >= 10
    missed = [what for what, page in planted if not check_page(page, {})]
    assert missed == [], f"a wrong number passed: {missed}"


@pytest.mark.parametrize("cell", TIMED_PAGES)
def test_planted_wrong_liberty_number_fails(cell):
    text = page_path(cell).read_text()
    line, num, _ = first_liberty_number(text)
    planted = text.replace(line, line.replace(f"| {num} |", f"| {bump_last_digit(num)} |", 1), 1)
    assert planted != text
    problems = check_page(planted, {})
    assert problems and any(bump_last_digit(num) in p for p in problems), problems


@pytest.mark.parametrize("cell", TIMED_PAGES)
def test_planted_route_to_another_entry_fails(cell):
    """The capacitance row named as rise_capacitance: the file holds another number there."""
    text = page_path(cell).read_text()
    line = next(ln for ln in text.splitlines() if ln.startswith("|") and "/capacitance * " in ln)
    planted = text.replace(line, line.replace("/capacitance * ", "/rise_capacitance * "), 1)
    problems = check_page(planted, {})
    assert any("rise_capacitance" in p for p in problems), problems


@pytest.mark.parametrize("cell", TIMED_PAGES)
def test_planted_route_the_file_does_not_hold_fails(cell):
    """A number naming the input pin's max_capacitance, which the Liberty does not have."""
    text = page_path(cell).read_text()
    line = next(ln for ln in text.splitlines() if ln.startswith("|") and "/capacitance * " in ln)
    planted = text.replace(line, line.replace("/capacitance * ", "/max_capacitance * "), 1)
    problems = check_page(planted, {})
    assert any("does not hold it" in p for p in problems), problems


@pytest.mark.parametrize("cell", SIZED_PAGES)
def test_planted_report_row_the_report_does_not_hold_fails(cell):
    text = page_path(cell).read_text()
    line = next(ln for ln in text.splitlines() if "`reports/" in ln and "mos_tt · " in ln)
    planted = text.replace(line, line.replace("mos_tt · ", "mos_ff · ").replace("| mos_tt |", "| mos_ff |"), 1)
    problems = check_page(planted, {})
    assert any("holds no row" in p for p in problems), problems


@pytest.mark.parametrize("cell", TIMED_PAGES)
def test_planted_number_without_source_fails(cell):
    text = page_path(cell).read_text()
    assert check_page(text + "\nThe delay is 42.5 ps.\n", {})
    line, num, src = first_liberty_number(text)
    # a number in a table row whose source is removed
    assert check_page(text.replace(line, line.replace(src, "-")), {})


@pytest.mark.parametrize("cell", TIMED_PAGES)
def test_planted_wrong_svg_point_fails(cell):
    text, svgs = page_path(cell).read_text(), page_svgs(cell)
    name = next(n for n in svgs if ".delay." in n)
    m = re.search(r"<title>(\w+: [^<]* = )([-\d.]+)</title>", svgs[name])
    planted = dict(svgs)
    planted[name] = svgs[name].replace(m.group(0), f"<title>{m.group(1)}{bump_last_digit(m.group(2))}</title>", 1)
    problems = check_page(text, {name: planted[name]})
    assert any("the source holds" in p for p in problems), problems
    # a legend value changed in the text but not in its tooltip
    m = re.search(r"(input slew )([\d.]+)( ps</text>)", svgs[name])
    planted = svgs[name].replace(m.group(0), m.group(1) + bump_last_digit(m.group(2)) + m.group(3), 1)
    assert check_page(text, {name: planted})


# ------------------------------------------------------------ a PFD's page

def page_table(text: str, first: list) -> tuple:
    """(header, rows) of the one table of a page whose header starts with the cells first."""
    hits = [(h, rows) for h, rows in tables(text) if h and h[:len(first)] == first]
    assert len(hits) == 1, f"{len(hits)} tables starting {first}"
    return hits[0]


def transfer_rows(report: Path) -> set:
    """{(heading, phase)} of every row of the report's transfer tables (a heading `Transfer at ...`)."""
    out, heading = set(), None
    for header, lines in tables(report.read_text()):
        if header is None:
            heads = [ln.lstrip("#").strip() for ln in lines if ln.startswith("#")]
            heading = heads[-1] if heads else heading
        elif heading and heading.startswith("Transfer at "):
            out |= {(heading, r[0]) for r in lines}
            heading = None
    return out


@pytest.mark.parametrize("cell", PFD_PAGES)
def test_pfd_page_has_what_a_pll_designer_needs(cell):
    """Each output's set arc from its own clock and reset arc from the other, rising_edge in
    every Liberty file, with delay, transition and energy; the table point; each clock's
    falling-edge energy, capacitances and min_pulse_width high and low at a stated slew, with
    OpenSTA's gap said; the LEF size; the report's figures at every bench corner beside the
    kit-cell PFD; leakage; the transfer curve with every row of the report's transfer tables."""
    text = page_path(cell).read_text()
    corners = corner_files(text)
    (a, b), (qa, qb) = pfd_roles(cell)
    _, rows = page_table(text, ["arc", "kind", "quantity"])
    want = {(f"{a}->{qa}", "set"), (f"{b}->{qa}", "reset"), (f"{b}->{qb}", "set"), (f"{a}->{qb}", "reset")}
    assert {(r[0], r[1].split()[0]) for r in rows if "->" in r[0]} == want
    for arc, kind in want:
        clock, out = arc.split("->")
        edge = "rise" if kind == "set" else "fall"
        srcs = {r[2]: r[-1] for r in rows if r[0] == arc}
        assert srcs == {
            "delay": f"`cell({cell})/pin({out})/timing[related_pin={clock}]/cell_{edge}/values[3,3] * 1000`",
            "transition": f"`cell({cell})/pin({out})/timing[related_pin={clock}]/{edge}_transition/values[3,3] * 1000`",
            "energy": f"`cell({cell})/pin({out})/internal_power[related_pin={clock}]/{edge}_power/values[3,3] * 1000`"}
        for path in corners.values():
            assert liberty_value(path, f"cell({cell})/pin({out})/timing[related_pin={clock}]/timing_type") == "rising_edge"
    assert [r[2] for r in rows if r[0] == "table point"] == ["input slew", "load on each output"]
    assert {r[0] for r in rows if r[1] == "precharge"} == {f"{a} falls", f"{b} falls"}
    _, rows = page_table(text, ["clock", "pulse", "quantity"])
    assert {(r[0], r[1]) for r in rows if r[2] == "min_pulse_width"} == {(c, w) for c in (a, b) for w in ("high", "low")}
    assert {r[0] for r in rows if r[2] == "clock transition"} == {a, b}
    assert all(f"timing[timing_type=min_pulse_width]/{k}_constraint/" in r[-1]
               for r in rows if r[2] == "min_pulse_width" for k in ["rise" if r[1] == "high" else "fall"])
    assert "`OpenSTA 3.1.0`" in text and "`set_min_pulse_width`" in text
    for c in (a, b):
        for attr in ("capacitance", "rise_capacitance", "fall_capacitance"):
            assert f"`cell({cell})/pin({c})/{attr} * 1000`" in text, (c, attr)
    for k in (0, 1):
        assert f"`cells/{cell}/{cell}.lef` `MACRO({cell})/SIZE[{k}]`" in text
    _, rows = page_table(text, ["corner", "figure", "ours"])
    for corner in spec(cell)["bench"]["corners"]:
        for fig in ("gain", "dead zone", "minimum pulse", f"{a}->{qa}", "energy per cycle", "peak I(VDD)"):
            assert any(r[0] == corner and r[1].startswith(fig) for r in rows), (corner, fig)
    _, rows = page_table(text, ["", "ours", "kit PFD"])
    assert [r[0] for r in rows] == ["area (um2)"]
    _, rows = page_table(text, ["state"])
    assert len([r for r in rows if r[0].startswith("when ")]) == 12 and rows[-1][0] == "cell_leakage_power"
    svg = (FRESH / "cells" / cell / f"{cell}.transfer.svg").read_text()
    tips = [REPORT_TIP.fullmatch(t.text) for t in ET.fromstring(svg).iter(f"{SVG_NS}title") if t.text]
    tips = [m for m in tips if m]
    report = FRESH / "reports" / f"{cell}.md"
    rows = transfer_rows(report)
    assert {h for h, _ in rows} == {f"Transfer at {c}" for c in spec(cell)["bench"]["corners"]}
    for column in ("ours UP-DN (ps)", "kit UP-DN (ps)"):
        assert sorted((m.group(2), m.group(3)) for m in tips if m.group(4) == column) == sorted(rows), column


@pytest.mark.parametrize("cell", PFD_PAGES)
def test_planted_wrong_lef_number_fails(cell):
    """The size rows against the LEF: a wrong width, the height's route on the width row, and a
    number the statement does not have must each fail."""
    text = page_path(cell).read_text()
    line = next(ln for ln in text.splitlines() if ln.startswith("| width |"))
    width = split_row(line)[1]
    assert check_page(text, {}) == []
    planted = text.replace(line, line.replace(f"| {width} |", f"| {bump_last_digit(width)} |"), 1)
    assert any(".lef SIZE holds" in p for p in check_page(planted, {}))
    planted = text.replace(line, line.replace("/SIZE[0]`", "/SIZE[1]`"), 1)
    assert any(".lef SIZE holds" in p for p in check_page(planted, {}))
    planted = text.replace(line, line.replace("/SIZE[0]`", "/SIZE[2]`"), 1)
    assert any("does not hold it" in p for p in check_page(planted, {}))
    planted = text.replace(line, line.replace(f"`MACRO({cell})", "`MACRO(thr_inv_x1)"), 1)
    assert any("does not hold it" in p for p in check_page(planted, {}))


@pytest.mark.parametrize("cell", PFD_PAGES)
def test_planted_wrong_transfer_point_fails(cell):
    """A transfer point's value, its row and its column, each changed in its tooltip, must fail."""
    text, svgs = page_path(cell).read_text(), page_svgs(cell)
    name = f"{cell}.transfer.svg"
    assert check_page(text, {name: svgs[name]}) == []
    m = re.search(r"<title>(reports/[^<]*, row )([-\d.]+)(, column ours UP-DN \(ps\) = )([-\d.]+)</title>", svgs[name])
    for planted, says in ((m.group(1) + m.group(2) + m.group(3) + bump_last_digit(m.group(4)), "the source holds"),
                          (m.group(1) + "401" + m.group(3) + m.group(4), "does not hold it"),
                          (m.group(1) + m.group(2) + m.group(3).replace("UP-DN", "UP") + m.group(4), "the source holds")):
        svg = svgs[name].replace(m.group(0), f"<title>{planted}</title>", 1)
        assert svg != svgs[name]
        assert any(says in p for p in check_page(text, {name: svg})), planted


# ------------------------------------------------------------ no stale page

@pytest.mark.parametrize("cell", CELLS)
def test_fresh_page_is_what_the_generator_writes(cell, tmp_path):
    gds = BUILD / cell / f"{cell}.gds"
    if not gds.is_file():
        pytest.fail(f"{gds.relative_to(ROOT)} is missing: run `make` first")
    py = os.environ.get("PY") or sys.executable
    proc = subprocess.run([py, "flow/datasheet.py", "--cell", cell, "--out", str(tmp_path)], cwd=ROOT,
                          capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr
    fresh = {p.name: p.read_bytes() for p in tmp_path.iterdir()}
    committed = {p.name: p.read_bytes() for p in (FRESH / "cells" / cell).iterdir()
                 if p.name == f"{cell}.datasheet.md" or (p.name.startswith(f"{cell}.") and p.suffix == ".svg")}
    assert sorted(fresh) == sorted(committed)
    for name in fresh:
        assert fresh[name] == committed[name], f"build/fresh/cells/{cell}/{name} is stale: run make"


def test_a_tie_page_as_written(tmp_path):
    """The page of a tie (devices, one constant output, no input), from Liberty files the
    characterizer writes with such an entry beside a real cell: every number holds, each
    planted wrong number fails, and it has the output level and leakage but no timing.
    (Runs before any tie cell exists; the committed ties' pages are held by the tests above.)"""
    sys.path.insert(0, str(ROOT / "flow"))
    sys.path.insert(0, str(ROOT / "flow/liberty"))
    import char
    import datasheet
    real_cell = next(c for c in CELLS if (BUILD / "liberty" / c / "tt.json").is_file()
                     and json.loads((BUILD / "liberty" / c / "tt.json").read_text())["cell"].get("arcs"))
    pins = [{"name": "L_LO", "direction": "output", "use": "signal"},
            {"name": "VDD", "direction": "inout", "use": "power"}, {"name": "VSS", "direction": "inout", "use": "ground"}]
    tie = {"cell": "thr_tielo", "class": "CORE", "function": "L_LO = 0", "pins": pins, "devices": {"MN0": {}}}
    paths = []
    for corner, pw in (("tt", 57.848), ("ss", 15.25)):
        real = json.loads((BUILD / "liberty" / real_cell / f"{corner}.json").read_text())
        entry = {"spec": tie, "area": 7.2576, "reference": "sg13g2_tielo", "logic": char.cell_logic(tie),
                 "arcs": [], "leakage": [{"state": {}, "pw": pw}]}
        path = tmp_path / f"{real['lib']['name']}.lib"
        char.write_liberty({**real["lib"], "cells": {real_cell: real["cell"], "thr_tielo": entry}}, path)
        paths.append(path)
    text = datasheet.page("thr_tielo", tie, datasheet.corner_libs(paths), None)
    assert check_page(text, {}) == []
    for h in ("## Function and pins", "## Area and pin limits", "## Output level", "## Leakage"):
        assert h in text, h
    assert "## Delay" not in text and "## Energy" not in text
    assert "| cell_leakage_power | 57.848 | 15.25 | pW |" in text
    planted = list(planted_numbers(text))
    assert len(planted) >= 4 and [w for w, p in planted if not check_page(p, {})] == []
