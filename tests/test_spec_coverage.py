"""What the specification asks for that the library has not built yet: each item is a row of
OPEN_FIGURES.md, and its test here a strict expected failure naming the row, which fails the
run the day the item exists and the row still stands. The specification's cells are listed
in tests/cases/spec_cells.txt (the repository does not read the specification itself): each
has its folder under cells/ or its row spec.cell.NAME."""
import re
import shutil

import pytest

from conftest import ROOT, mark_open, open_figures

SPEC_CELLS_LIST = ROOT / "tests/cases/spec_cells.txt"
# "(specification, section 5.2)", or the specification's limit "..., section 8.8"
CITES_SECTION = re.compile(r"specification\b[^|]{0,40}?\bsection (\d+(?:\.\d+)*)")


def spec_cells(path=SPEC_CELLS_LIST) -> dict:
    """{cell: section of the specification that asks for it}, from the hand-written list."""
    out = {}
    for n, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        m = re.fullmatch(r"(thr_\w+)\s+(5\.\d+)", line)
        assert m, f"{path}:{n}: not 'CELL SECTION' (a section of the specification's section 5): {line}"
        assert m.group(1) not in out, f"{path}:{n}: {m.group(1)} is listed twice"
        out[m.group(1)] = m.group(2)
    return out


SPEC_CELLS = spec_cells()


def cited_section(row: dict):
    """The section of the specification an OPEN_FIGURES.md row cites (target, then measured), or None."""
    for column in ("target", "measured"):
        m = CITES_SECTION.search(row[column])
        if m:
            return m.group(1)
    return None


def has_folder(cell, cells_dir=ROOT / "cells") -> bool:
    return (cells_dir / cell / f"{cell}.spec.tcl").is_file()


def unaccounted(cells: dict, rows: dict, cells_dir=ROOT / "cells") -> dict:
    """{cell: why} for each cell of the specification with neither its folder under cells/ nor a
    row spec.cell.NAME of OPEN_FIGURES.md citing the section that asks for it."""
    out = {}
    for cell, section in cells.items():
        if has_folder(cell, cells_dir):
            continue
        row = rows.get(f"spec.cell.{cell}")
        if row is None:
            out[cell] = f"no folder cells/{cell} and no OPEN_FIGURES.md row spec.cell.{cell}"
        elif cited_section(row) != section:
            out[cell] = (f"OPEN_FIGURES.md row spec.cell.{cell} cites section {cited_section(row)} of the "
                         f"specification, not {section}")
    return out


def cell_built(cell):
    assert (ROOT / "cells" / cell / f"{cell}.spec.tcl").is_file(), f"cells/{cell} does not exist"
    assert (ROOT / "lib/thrumline.lef").read_text().count(f"MACRO {cell}\n") == 1, f"{cell} is not in lib/thrumline.lef"


def make_target(name):
    assert re.search(rf"^{re.escape(name)}:", (ROOT / "Makefile").read_text(), re.M), f"no make target {name}"


def block_has_pfd_dco_tdc():
    """One routed block holds the PFD, the DCO ring and an 8-stage TDC line."""
    v = (ROOT / "block/thr_chain.v").read_text()
    assert "thr_pfd " in v and "thr_dco_stage " in v, "block/thr_chain.v lacks the PFD or the DCO"
    stages = len(re.findall(r"^\s*thr_tdc_dly\s", v, re.M))
    assert stages >= 8, f"block/thr_chain.v holds {stages} TDC stages, not 8"


def supply_noise_report():
    text = (ROOT / "reports/supply_noise.md").read_text()
    assert "RMS" in text and "sg13g2_inv_1" in text


def ci_stages():
    """make test runs the stages' runner, and the Makefile has a target per stage."""
    mk = (ROOT / "Makefile").read_text()
    assert re.search(r"^test:\n\t\+\$\(TCLSH\) flow/stages\.tcl run\b", mk, re.M), "make test runs no stages"
    for n in (1, 2, 3):
        assert re.search(rf"^stage-{n}: stage-{n}-build$", mk, re.M), f"no make target stage-{n}"


def ci_time():
    """The README states make test's time from a fresh clone held to two cores."""
    m = re.search(r"\((\d+) s measured with `\.ci/run` held to two cores", (ROOT / "README.md").read_text())
    assert m, "README states no time of make test on two cores"
    assert int(m.group(1)) <= 45 * 60, f"make test took {m.group(1)} s on two cores"


ITEMS = {
    **{f"spec.cell.{c}": (lambda c=c: cell_built(c)) for c in SPEC_CELLS},
    "spec.block.pfd_dco_tdc": block_has_pfd_dco_tdc,
    "spec.supply_noise": supply_noise_report,
    "spec.part3.vernier": lambda: make_target("vernier"),
    "spec.part3.monte_carlo": lambda: make_target("monte_carlo"),
    "spec.part3.mim_decap": lambda: cell_built("thr_decap_mim"),
    "spec.part3.corners": lambda: make_target("corners"),
    "spec.ci.stages": ci_stages,
    "spec.ci.time": ci_time,
}


@pytest.mark.parametrize("item", sorted(ITEMS))
def test_specified_item_is_built(request, item):
    mark_open(request, item)
    ITEMS[item]()


def test_every_specified_cell_is_built_or_open():
    """Each cell of the specification's section 5 has its folder under cells/ or its
    OPEN_FIGURES.md row (a strict expected failure above until the cell exists)."""
    assert len(SPEC_CELLS) >= 19, f"{SPEC_CELLS_LIST.name} lists {len(SPEC_CELLS)} cells"
    missing = unaccounted(SPEC_CELLS, open_figures())
    assert not missing, missing


def test_unlisted_unbuilt_cell_fails(tmp_path):
    """Planted in copies: an unbuilt cell without a row fails, with its row passes, its row citing
    another section fails; an unbuilt cell of the real list with its row taken away fails; a built
    cell without a row passes."""
    rows = open_figures()
    planted = tmp_path / "spec_cells.txt"
    shutil.copy(SPEC_CELLS_LIST, planted)
    with planted.open("a") as f:
        f.write("thr_unbuilt_probe 5.2\n")
    cells = spec_cells(planted)
    assert unaccounted(cells, rows) == {
        "thr_unbuilt_probe": "no folder cells/thr_unbuilt_probe and no OPEN_FIGURES.md row spec.cell.thr_unbuilt_probe"}
    row = {"figure": "spec.cell.thr_unbuilt_probe", "target": "a probe (specification, section 5.2)",
           "measured": "not built", "blocks": "not drawn"}
    assert unaccounted(cells, {**rows, row["figure"]: row}) == {}
    wrong = {**row, "target": "a probe (specification, section 5.1)"}
    assert list(unaccounted(cells, {**rows, row["figure"]: wrong})) == ["thr_unbuilt_probe"]
    unbuilt = [c for c in SPEC_CELLS if not has_folder(c)]
    built = [c for c in SPEC_CELLS if has_folder(c)]
    assert unbuilt and built
    for cell in unbuilt:
        without = {k: v for k, v in rows.items() if k != f"spec.cell.{cell}"}
        assert list(unaccounted(SPEC_CELLS, without)) == [cell]
    cells_copy = tmp_path / "cells"
    cells_copy.mkdir()
    for cell in built:
        (cells_copy / cell).mkdir()
        (cells_copy / cell / f"{cell}.spec.tcl").touch()
    assert unaccounted({built[0]: SPEC_CELLS[built[0]]}, {}, cells_copy) == {}
    (cells_copy / built[0] / f"{built[0]}.spec.tcl").unlink()
    assert list(unaccounted({built[0]: SPEC_CELLS[built[0]]}, {}, cells_copy)) == [built[0]]


def fixtures_without_source(fixtures) -> list:
    """Files under tests/fixtures/ (but its README) that the README's list does not name."""
    readme = (fixtures / "README.md").read_text() if (fixtures / "README.md").is_file() else ""
    listed = readme.split("## Files", 1)[1] if "## Files" in readme else ""
    return sorted(str(p.relative_to(fixtures)) for p in fixtures.rglob("*")
                  if p.is_file() and p.name != "README.md" and f"`{p.relative_to(fixtures)}`" not in listed)


def test_fixtures_name_their_source(tmp_path):
    """Every file under tests/fixtures/ is one taken from elsewhere, named with its source in
    the folder's README (specification, section 8.9); a file the README does not name fails."""
    fixtures = ROOT / "tests" / "fixtures"
    assert fixtures_without_source(fixtures) == []
    shutil.copytree(fixtures, tmp_path / "fixtures")
    (tmp_path / "fixtures" / "probe.json").write_text("{}")
    assert fixtures_without_source(tmp_path / "fixtures") == ["probe.json"]
    with (tmp_path / "fixtures" / "README.md").open("a") as f:
        f.write("- `probe.json`: from nowhere, a planted entry\n")
    assert fixtures_without_source(tmp_path / "fixtures") == []
