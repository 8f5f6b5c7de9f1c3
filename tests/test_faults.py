"""The planted faults of the cells (specification, sections 5.1 and 8.7): each a patch under
tests/faults/ applied to a copy of the repository (tests/planted.py). The copy's own sign-off,
`python3 flow/cellflow.py signoff` as make runs it, must stop on LVS before any view is
written; where the specification names a bench, the copy's damaged layout, extracted and
benched by the copy's flow, must fail it too. The true twin of each is the cell's own
sign-off (build/CELL/signoff.json, written by make). Each test id carries the cell's name, so
the CI stage of the cell runs it (Makefile, PERCELL_TESTS)."""
import subprocess
import sys

import pytest
from conftest import BUILD, CELLS, DECAP, ROOT, TIE_CELLS, build_json, spec
from planted import flow_call, patched_copy

ROW_CELLS = [c for c in CELLS if "row::cell" in (ROOT / "cells" / c / f"{c}.tcl").read_text()]
KIND = {c: spec(c).get("bench", {}).get("kind") for c in CELLS}
PFDS = [c for c in ROW_CELLS if KIND[c] == "pfd"]
DCOS = [c for c in ROW_CELLS if KIND[c] == "dco"]

# The fixed list: every fault on every cell it applies to.
CASES = ([("row_open_drain", c) for c in ROW_CELLS]
         + [("tie_rail_short", c) for c in TIE_CELLS] + [("decap_gate_vss", c) for c in DECAP]
         + [("pfd_swap_ref_fb", c) for c in PFDS] + [("dco_trim_cut", c) for c in DCOS])


def test_every_kind_of_cell_has_its_faults():
    """No list above is empty: a cell kind that lost its fault (a renamed generator, a spec
    without its bench kind) fails here rather than running nothing."""
    for name, cells in (("row", ROW_CELLS), ("tie", TIE_CELLS), ("decap", DECAP), ("pfd", PFDS), ("dco", DCOS)):
        assert cells, f"no {name} cell found among {CELLS}"
    assert sorted(set(ROW_CELLS) | set(TIE_CELLS) | set(DECAP)) == sorted(CELLS)


@pytest.fixture(scope="module")
def damaged(tmp_path_factory):
    """The copy's sign-off of a cell with a fault, as make runs it, made once a (fault, cell):
    (the patched copy, the sign-off's folder, its exit code, its error). One patched copy of
    the repository a fault."""
    copies, runs = {}, {}

    def get(fault, cell):
        if fault not in copies:
            parts = [p.relative_to(BUILD) for p in (BUILD / "plans").iterdir()] if (BUILD / "plans").is_dir() else []
            parts += [f"{c}/{c}.gds" for c in sorted({spec(t)["lvs_context"] for t in TIE_CELLS})]
            copies[fault] = patched_copy(fault, tmp_path_factory.mktemp(fault), *parts)
        if (fault, cell) not in runs:
            out = tmp_path_factory.mktemp(f"{fault}-{cell}")
            proc = subprocess.run([sys.executable, "flow/cellflow.py", "signoff", "--cell", cell, "--out", str(out)],
                                  cwd=copies[fault], capture_output=True, text=True, stdin=subprocess.DEVNULL)
            runs[(fault, cell)] = (copies[fault], out, proc.returncode, proc.stderr.strip())
        return runs[(fault, cell)]
    return get


@pytest.mark.parametrize("fault, cell", CASES, ids=[f"{f}-{c}" for f, c in CASES])
def test_fault_stops_the_signoff_at_lvs(damaged, fault, cell):
    true = build_json(cell, "signoff.json")
    assert true["lvs"]["match"] is True, f"{cell}: the true cell's LVS does not match, so nothing is judged"
    copy, out, rc, err = damaged(fault, cell)
    assert rc != 0 and f"cellflow signoff: {cell}: LVS does not match cells/{cell}/{cell}.cdl" in err, (rc, err)
    assert (out / f"{cell}.gds").is_file() and not (out / "signoff.json").exists()


def damaged_gds(damaged, fault, cell):
    """The copy's layout of the cell (its sign-off stops at LVS, leaving the GDS)."""
    copy, out, rc, err = damaged(fault, cell)
    assert rc != 0 and "LVS does not match" in err, (rc, err)
    return copy, out / f"{cell}.gds"


@pytest.mark.parametrize("cell", PFDS)
def test_pfd_swap_flips_the_transfer_curve(damaged, tmp_path, cell):
    """REF and FB swapped (tests/faults/pfd_swap_ref_fb.patch), the layout extracted and benched
    by the copy's flow at mos_tt: UP - DN takes the wrong sign; the true layout's curve has the
    right sign at the same corner."""
    copy, gds = damaged_gds(damaged, "pfd_swap_ref_fb", cell)
    b = flow_call(copy, f"""import cellflow, extract, json
from pathlib import Path
nl = extract.extract({str(gds)!r}, {cell!r}, Path({str(tmp_path / 'extract')!r}))
b = cellflow.pfd_bench().bench(nl, {cell!r}, 'mos_tt', Path({str(tmp_path / 'bench')!r}), cellflow.load_spec({cell!r}),
                               transfer_only=True)
print(json.dumps({{k: b[k] for k in ('sign_ok', 'gain', 'monotonic')}}))""")
    assert b["sign_ok"] is False and b["gain"] < 0, b
    true = build_json(cell, "signoff.json")["bench"]["mos_tt"]
    assert true["sign_ok"] is True and true["gain"] > 0, true


def equal_pairs(f: dict) -> list:
    """Code pairs whose frequencies lie within 0.5 % of each other (the lower's)."""
    return [(a, b) for a in f for b in f if a < b and abs(f[a] - f[b]) <= 0.005 * min(f[a], f[b])]


@pytest.mark.parametrize("cell", DCOS)
def test_dco_trim_cut_gives_two_codes_one_frequency(damaged, tmp_path, cell):
    """MNT1's drain off the starved node (tests/faults/dco_trim_cut.patch), the layout extracted
    and benched in its ring by the copy's flow at mos_tt: codes differing in T1 alone run within
    0.5 % of each other, so the frequency is no longer strictly monotonic in code; the true
    layout has no such pair."""
    copy, gds = damaged_gds(damaged, "dco_trim_cut", cell)
    b = flow_call(copy, f"""import cellflow, extract, json
from pathlib import Path
nl = extract.extract({str(gds)!r}, {cell!r}, Path({str(tmp_path / 'extract')!r}))
b = cellflow.dco_bench(nl, {cell!r}, 'mos_tt', Path({str(tmp_path / 'bench')!r}))
print(json.dumps({{'monotonic': b['monotonic'], 'f_ghz': {{c: v['f_ghz'] for c, v in b['codes'].items()}}}}))""")
    assert b["monotonic"] is False, b
    same = equal_pairs({int(c): f for c, f in b["f_ghz"].items()})
    assert (0, 2) in same and all(y == x + 2 for x, y in same), same
    true = build_json(cell, "signoff.json")["bench"]["mos_tt"]
    assert not equal_pairs({int(c): v["f_ghz"] for c, v in true["codes"].items()}) and true["monotonic"] is True
