"""The decap's report and the Liberty leakage of the decap and the fillers, re-measured by
independent decks (tests/independent/figures/spacer_check.py with rail_ramp.sp and
rail_dc.sp: the capacitance from a slow ramp of VDD, the leakage from a DC sweep; own
parsers of the report, the LEF files and the Liberty files; nothing shared with flow/) and
compared tightly enough to catch a factor of 2 and a swapped corner. Planted reports and
Liberty files prove each fails; every gate is fed a case just past its limit on each side.
Runs in build/spacer_check/ (about 10 s on 2 cores)."""
import re
import shutil
import sys

import pytest
from conftest import BUILD, DECAP, FILLERS, FRESH, ROOT

sys.path.insert(0, str(ROOT / "tests/independent/figures"))
import spacer_check as S  # noqa: E402

RUN = BUILD / "spacer_check"
CELL = DECAP[0]
REPORT = (FRESH / "reports" / f"{CELL}.md").read_text()
PARSED = S.parse_report(REPORT)


@pytest.fixture(scope="module")
def measured():
    need = [BUILD / c / "extract" / f"{c}.spice" for c in [CELL] + FILLERS] + \
        [BUILD / CELL / "ref" / k / "extract" / f"{k}.spice" for k in PARSED["cells"][1:]]
    missing = [str(p.relative_to(ROOT)) for p in need if not p.is_file()]
    if missing:
        pytest.fail(f"missing {', '.join(missing)}: run `make` first")
    shutil.rmtree(RUN, ignore_errors=True)
    return S.measure_all(RUN, CELL)


def failing(measured, report=None, libs=None) -> dict:
    return {c["id"]: c for c in S.compare(measured, report, libs) if not c["ok"]}


def test_committed_figures_agree(measured):
    bad = failing(measured)
    assert not bad, "\n".join(f"{k}: printed {c['printed']}, measured {c['measured']} ({c['how']})"
                              for k, c in bad.items())


def test_every_figure_is_compared(measured):
    """Every figure the report prints (5 a cell and corner), each cell's size and area, and
    cell_leakage_power of the decap and of every filler in every Liberty file."""
    ids = {c["id"] for c in S.compare(measured)}
    assert len(PARSED["figures"]) == 5 * len(PARSED["cells"]) * len(PARSED["corners"])
    for f in PARSED["figures"]:
        assert f"{CELL}.report.{f['corner']}.{f['cell']}.{f['key']}" in ids
    for c in PARSED["cells"]:
        assert {f"{CELL}.report.{c}.size", f"{CELL}.report.{c}.area"} <= ids
    assert sorted(S.liberty_fillers()) == sorted(FILLERS)
    for corner in S.liberty_files():
        for c in [CELL] + FILLERS:
            assert f"{c}.liberty.{corner}.cell_leakage_power" in ids


def planted(cell: str, corner: str, label: str, factor: float) -> str:
    """The report with one figure scaled (at the digits printed)."""
    col = PARSED["cells"].index(cell) + 2
    out = []
    for ln in REPORT.splitlines():
        c = [x.strip() for x in ln.strip().strip("|").split("|")] if ln.startswith("| mos_") else None
        if c and len(c) == len(PARSED["cells"]) + 2 and c[0] == corner and c[1] == label:
            digits = len(c[col].split(".")[1])
            c[col] = f"{float(c[col]) * factor:.{digits}f}"
            ln = "| " + " | ".join(c) + " |"
        out.append(ln)
    return "\n".join(out) + "\n"


@pytest.mark.parametrize("factor", [2.0, 0.5])
@pytest.mark.parametrize("label", sorted(S.REPORT_FIGURES))
@pytest.mark.parametrize("cell", PARSED["cells"])
def test_planted_scaled_report_figure_fails(measured, cell, label, factor):
    corner = PARSED["corners"][0]
    bad = failing(measured, planted(cell, corner, label, factor))
    assert set(bad) == {f"{CELL}.report.{corner}.{cell}.{S.REPORT_FIGURES[label]}"}, sorted(bad)


def test_planted_swapped_corners_fail(measured):
    """The decap's figures of two corners swapped: its capacitance and leakage fail at both."""
    a, b = PARSED["corners"][:2]
    lines = REPORT.splitlines()
    rows = {(c[0], c[1]): i for i, ln in enumerate(lines) if ln.startswith("| mos_")
            for c in [[x.strip() for x in ln.strip().strip("|").split("|")]] if len(c) == len(PARSED["cells"]) + 2}
    for label in S.REPORT_FIGURES:
        ia, ib = rows[(a, label)], rows[(b, label)]
        ca, cb = lines[ia].split("|"), lines[ib].split("|")
        ca[3], cb[3] = cb[3], ca[3]
        lines[ia], lines[ib] = "|".join(ca), "|".join(cb)
    bad = failing(measured, "\n".join(lines) + "\n")
    for corner in (a, b):
        for key in ("cap_ff", "leak_pa", "leak_pw"):
            assert f"{CELL}.report.{corner}.{CELL}.{key}" in bad


def test_planted_area_fails(measured):
    text = REPORT.replace(f"| {PARSED['sizes'][CELL]['area']} |",
                          f"| {float(PARSED['sizes'][CELL]['area']) * 2:.3f} |")
    assert f"{CELL}.report.{CELL}.area" in failing(measured, text)


def lib_planted(cell: str, corner: str, factor: float) -> dict:
    libs = {c: p.read_text() for c, p in S.liberty_files().items()}
    text = libs[corner]
    m = re.search(rf"^  cell \({cell}\) \{{\n(?:.*\n)*?    cell_leakage_power : ([\d.e+-]+);", text, re.M)
    libs[corner] = text[:m.start(1)] + f"{float(m.group(1)) * factor:.6g}" + text[m.end(1):]
    return libs


@pytest.mark.parametrize("factor", [2.0, 0.5])
@pytest.mark.parametrize("cell", [CELL] + FILLERS)
def test_planted_liberty_leakage_fails(measured, cell, factor):
    for corner in S.liberty_files():
        bad = failing(measured, libs=lib_planted(cell, corner, factor))
        assert set(bad) == {f"{cell}.liberty.{corner}.cell_leakage_power"}, sorted(bad)


def test_planted_liberty_corners_swapped_fail(measured):
    """The tt file holding the ss leakage of the decap."""
    libs = {c: p.read_text() for c, p in S.liberty_files().items()}
    tt, ss = "mos_tt", "mos_ss"
    v_ss = S.liberty_attr(S.liberty_cell(libs[ss], CELL), "cell_leakage_power")
    v_tt = S.liberty_attr(S.liberty_cell(libs[tt], CELL), "cell_leakage_power")
    libs[tt] = libs[tt].replace(f"cell_leakage_power : {v_tt};", f"cell_leakage_power : {v_ss};", 1)
    assert f"{CELL}.liberty.{tt}.cell_leakage_power" in failing(measured, libs=libs)


@pytest.mark.parametrize("kind", sorted(S.TOL))
@pytest.mark.parametrize("side", [+1, -1], ids=["above", "below"])
def test_agrees_gate_just_past_its_limit(kind, side):
    tol, m = S.TOL[kind], 68.07
    assert not S.agrees(m * (1 + side * (tol + 1e-4)), m, tol)
    assert S.agrees(m * (1 + side * (tol - 1e-4)), m, tol)


@pytest.mark.parametrize("printed,exact,ok", [("24.192", 24.1924, True), ("24.192", 24.1925, True),
                                              ("24.192", 24.19251, False), ("4.80", 4.8049, True),
                                              ("4.80", 4.8051, False)])
def test_rounds_to_gate(printed, exact, ok):
    assert S.rounds_to(printed, exact) is ok


@pytest.mark.parametrize("kit", ["unset", "wrong"])
def test_nokit(monkeypatch, tmp_path, kit):
    """PDK_ROOT unset, or a folder nokit whose ihp-sg13g2 holds no kit: the measurement stops
    with nokit: before it runs anything."""
    nokit = tmp_path / "nokit"
    if kit == "unset":
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        (nokit / "ihp-sg13g2").mkdir(parents=True)
        monkeypatch.setenv("PDK_ROOT", str(nokit))
    names = "PDK_ROOT is not set" if kit == "unset" else f"{nokit}/ihp-sg13g2/"
    with pytest.raises(SystemExit, match="^nokit:") as stop:
        S.measure_all(tmp_path / "run", CELL)
    assert names in str(stop.value)
    assert not (tmp_path / "run").exists()
