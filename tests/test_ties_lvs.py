"""The tie LVS of the cells without devices (the tap, the fillers): flow/signoff.py lvs_ties,
the kit's LVS on a copy of the cell's GDS that carries the kit's tap marks (flow/lvs_ties.py),
against the cell's ties view (cells/NAME/NAME.ties.cdl), the first run of the sign-off's LVS
step for such a cell (flow/cellflow.py lvs_step). The true cell passes (its sign-off); damaged
copies fail the LVS step: a tie's only contact deleted, the NWell tie's strap to VDD cut, the
pin labels deleted (each of which the row-context check alone, the cell beside its
lvs_context cell, let through when it was the only LVS of these cells). The rails joined is
tests/faults/tie_rail_short.patch (tests/test_faults.py). The ties views' A and P are computed here from
the template and the drawing procs, not from an extraction. Every test id carries the cell's
name."""
import re
import subprocess
import sys

import pytest
from conftest import BUILD, ROOT, TIE_CELLS, build_json, klayout_python, spec

sys.path.insert(0, str(ROOT / "flow"))
import cellflow  # noqa: E402
import signoff  # noqa: E402

DAMAGE = ROOT / "tests" / "faults" / "tie_damage.py"
if not TIE_CELLS:
    raise RuntimeError("no cell under cells/ without devices: the tie LVS has nothing to check")

# A point (um) of a contact each of these cells has only one of, its lower-left corner: the
# NWell tie's, at (ntap_cnt_x, ntap_y + (ntap_w - Cnt.a) / 2) of the template; the one-site
# filler's substrate-tie contact, under the VSS rail.
NTIE_CONT = "0.14,2.67"
PTIE_CONT_FILL_1 = "0.16,-0.08"
# Damaged copies, (cell, what, tie_damage.py options).
DAMAGED = [(c, "ntie_contact", ["--delete-cont", NTIE_CONT]) for c in TIE_CELLS] + \
          [("thr_fill_1", "ptie_contact", ["--delete-cont", PTIE_CONT_FILL_1])] + \
          [(c, "strap_cut", ["--cut-strap"]) for c in TIE_CELLS] + \
          [(c, "labels", ["--delete-labels"]) for c in TIE_CELLS]


def gds(cell):
    path = BUILD / cell / f"{cell}.gds"
    if not path.is_file():
        pytest.fail(f"build/{cell}/{cell}.gds is missing: run `make` first")
    return path


def view(cell):
    path = ROOT / "cells" / cell / f"{cell}.ties.cdl"
    if not path.is_file():
        pytest.fail(f"cells/{cell}/{cell}.ties.cdl does not exist")
    return path


def damaged_copy(cell, opts, tmp_path):
    """tests/faults/tie_damage.py on a copy of the built cell; a copy it could not damage
    (nothing at the point, no strap) fails the test."""
    src = tmp_path / "src" / f"{cell}.gds"
    src.parent.mkdir(parents=True)
    src.write_bytes(gds(cell).read_bytes())
    out = tmp_path / "damaged" / f"{cell}.gds"
    out.parent.mkdir(parents=True)
    proc = subprocess.run([klayout_python(), str(DAMAGE), "--gds", str(src), "--cell", cell, "--out", str(out)] + opts,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if proc.returncode != 0 or not out.is_file():
        pytest.fail(f"tie_damage.py {' '.join(opts)} on {cell}: {(proc.stderr or proc.stdout).strip()}")
    return out, "; ".join(proc.stdout.split("\n")).strip("; ")


@pytest.mark.parametrize("cell", TIE_CELLS)
def test_ties_view_pins_are_the_specs(cell):
    text = view(cell).read_text()
    m = re.search(rf"^\.SUBCKT\s+{cell}\s+(.*)$", text, re.M)
    assert m and m.group(1).split() == [p["name"] for p in spec(cell)["pins"]], m and m.group(0)


@pytest.mark.parametrize("cell", TIE_CELLS)
def test_true_cell_passes(cell):
    """The sign-off's LVS step on the true cell: its ties and the row beside its context match."""
    r = build_json(cell, "signoff.json")["lvs"]
    assert r["match"] is True and r["ties"]["match"] is True and r["in_row"]["match"] is True, r
    # one NWell tie and one substrate tie marked (the ptap ring is one polygon)
    assert [len(r["ties"]["ties"]["ntap1"]), len(r["ties"]["ties"]["ptap1"])] == [1, 1], r["ties"]


@pytest.mark.parametrize("cell,what,opts", DAMAGED, ids=[f"{c}-{w}" for c, w, _ in DAMAGED])
def test_damaged_copy_fails(cell, what, opts, tmp_path):
    """A damaged copy fails the sign-off's LVS step, at its tie LVS."""
    damaged, did = damaged_copy(cell, opts, tmp_path)
    r = cellflow.lvs_step(cell, damaged, cellflow.cdl_view(cell), tmp_path / "lvs")
    assert r["match"] is False and r["ties"]["match"] is False, f"{cell} {what} ({did}): {r}"


@pytest.mark.parametrize("side", [1, -1], ids=["wider", "narrower"])
@pytest.mark.parametrize("cell", ["thr_tap"])
def test_area_one_grid_step_off_fails(cell, side, tmp_path):
    """The deck compares the ties' A (measured: an ntap1 A of 0.288p in the view, against the
    layout's 0.288p, fails at 0.2880003p and matches at 0.28800003p): a view whose NWell tie
    is one grid step (5 nm) wider, or narrower, fails; the true view passes
    (test_true_cell_passes)."""
    text = view(cell).read_text()
    ties = template_ties(cell)
    a = ties["ntap1"][0][0]
    grid = ties["grid"]
    wider = a + side * grid * ntap_w()
    m = re.search(r"^(R\S*\s+VDD\s+\S+\s+ntap1\s+A=)(\S+)p", text, re.M)
    assert m and abs(float(m.group(2)) - a) < 1e-9, f"{cell}: the view's ntap1 A is not the template's {a}"
    bad = tmp_path / f"{cell}.ties.cdl"
    bad.write_text(text.replace(m.group(0), f"{m.group(1)}{wider:.6g}p"))
    assert build_json(cell, "signoff.json")["lvs"]["ties"]["match"] is True
    r = signoff.lvs_ties(gds(cell), bad, cell, tmp_path / "ties")
    assert r["match"] is False, f"{cell}: the tie LVS matches an ntap1 A of {wider:.6g}p (layout {a}p)"


@pytest.mark.parametrize("opts,why", [(["--delete-cont", "0.5,1.0"], "0 Cont shapes"),
                                      (["--cut-strap", "--delete-cont", NTIE_CONT], "no contact on the NWell tie")],
                         ids=["thr_tap-no_contact_there", "thr_tap-strap_without_contact"])
def test_damage_that_finds_nothing_fails(opts, why, tmp_path):
    """The damage script stops on a copy it cannot damage (no contact at the point; a strap cut
    asked for after the NWell tie's contact is gone), rather than hand back an undamaged copy."""
    src = tmp_path / "thr_tap.gds"
    src.write_bytes(gds("thr_tap").read_bytes())
    proc = subprocess.run([klayout_python(), str(DAMAGE), "--gds", str(src), "--cell", "thr_tap",
                           "--out", str(tmp_path / "out.gds")] + opts, capture_output=True, text=True)
    assert proc.returncode != 0 and why in proc.stderr, proc.stderr
    assert not (tmp_path / "out.gds").exists()


# ---- The ties views against the template ----

# The cell's drawing proc run in tclsh with Magic's commands stubbed: every box it paints,
# by Magic layer. The template (template/thr_template.tcl) and the drawing procs
# (flow/gen/layout.tcl, flow/gen/spacer.tcl) are the ones the layout is drawn by.
DRAW_TCL = r"""
source [file join $root flow rules.tcl]
source [file join $root template thr_template.tcl]
source [file join $root flow gen layout.tcl]
source [file join $root flow gen spacer.tcl]
set ::cur {}
proc box {args} { set ::cur [lrange $args 1 4] }
proc paint {layer} { puts "paint $layer $::cur" }
proc label {args} {}
proc port {args} {}
set spec {}
source [file join $root cells $cell $cell.spec.tcl]
namespace eval ::$cell {}
source [file join $root cells $cell $cell.tcl]
puts "grid [rules::um grid]"
puts "width [${cell}::draw $spec {}]"
"""
# Magic's tie diffusions (with their contacts), by the tap device they make.
TIE_LAYERS = {"ntap1": ("nsd", "nsc"), "ptap1": ("psd", "psc")}


def ntap_w():
    out = subprocess.run(["tclsh"], input=f"source {ROOT / 'template/thr_template.tcl'}; puts $tpl::ntap_w",
                         capture_output=True, text=True, check=True).stdout
    return float(out)


def union_area_perimeter(rects, grid):
    """Each connected piece of the union of rectangles (um) as (area um2, perimeter um), on
    the kit's grid."""
    q = [tuple(round(v / grid) for v in r) for r in rects]
    xs = sorted({v for r in q for v in (r[0], r[2])})
    ys = sorted({v for r in q for v in (r[1], r[3])})
    inside = {(i, j) for i in range(len(xs) - 1) for j in range(len(ys) - 1)
              if any(r[0] <= xs[i] and xs[i + 1] <= r[2] and r[1] <= ys[j] and ys[j + 1] <= r[3] for r in q)}
    pieces, seen = [], set()
    for start in sorted(inside):
        if start in seen:
            continue
        stack, comp = [start], set()
        seen.add(start)
        while stack:
            i, j = stack.pop()
            comp.add((i, j))
            for n in ((i + 1, j), (i - 1, j), (i, j + 1), (i, j - 1)):
                if n in inside and n not in seen:
                    seen.add(n)
                    stack.append(n)
        area = sum((xs[i + 1] - xs[i]) * (ys[j + 1] - ys[j]) for i, j in comp)
        perim = 0
        for i, j in comp:
            perim += (ys[j + 1] - ys[j]) * (((i - 1, j) not in comp) + ((i + 1, j) not in comp))
            perim += (xs[i + 1] - xs[i]) * (((i, j - 1) not in comp) + ((i, j + 1) not in comp))
        pieces.append((round(area * grid * grid, 6), round(perim * grid, 4)))
    return sorted(pieces)


def template_ties(cell) -> dict:
    """{"ntap1": [(A um2, P um), ..], "ptap1": [..], "grid": um} of the cell as its drawing proc
    paints it from the template."""
    script = f"set root {{{ROOT}}}\nset cell {cell}\n" + DRAW_TCL
    proc = subprocess.run(["tclsh"], input=script, capture_output=True, text=True)
    assert proc.returncode == 0, f"{cell}: drawing from the template failed: {proc.stderr}"
    grid = float(re.search(r"^grid (\S+)", proc.stdout, re.M).group(1))
    painted = [ln.split() for ln in proc.stdout.splitlines() if ln.startswith("paint ")]
    out = {"grid": grid}
    for dev, layers in TIE_LAYERS.items():
        out[dev] = union_area_perimeter([tuple(map(float, p[2:6])) for p in painted if p[1] in layers], grid)
    return out


UNIT = {"p": 1e-12, "u": 1e-6, "n": 1e-9, "": 1.0}


def view_ties(text) -> dict:
    """{"ntap1": [(tie net, well net, A um2, P um)], "ptap1": [..]} of a ties view."""
    out = {"ntap1": [], "ptap1": []}
    for line in text.splitlines():
        if not line.strip() or line.startswith("*") or re.match(r"\.(SUBCKT|ENDS)\b", line, re.I):
            continue
        m = re.fullmatch(r"R\S*\s+(\S+)\s+(\S+)\s+(ntap1|ptap1)\s+A=([\d.]+)([pun]?)\s+P=([\d.]+)([pun]?)\s*",
                         line, re.I)
        if not m:
            pytest.fail(f"a ties view line this test does not read: {line!r}")
        tie, well, dev, a, au, p, pu = m.groups()
        out[dev.lower()].append((tie, well, round(float(a) * UNIT[au] * 1e12, 6), round(float(p) * UNIT[pu] * 1e6, 4)))
    return out


def view_vs_template(cell, text) -> list:
    """What differs between a ties view and the cell's ties drawn from the template: each
    device's A and P, its tie on the rail (ntap1 on VDD, ptap1 on VSS), its well or
    substrate net its own."""
    tpl, got = template_ties(cell), view_ties(text)
    rail = {"ntap1": "VDD", "ptap1": "VSS"}
    diffs = []
    for dev in ("ntap1", "ptap1"):
        if sorted((a, p) for _, _, a, p in got[dev]) != tpl[dev]:
            diffs.append(f"{dev} A, P {[(a, p) for _, _, a, p in got[dev]]} != the template's {tpl[dev]}")
        for tie, well, _, _ in got[dev]:
            if tie != rail[dev] or well in ("VDD", "VSS"):
                diffs.append(f"{dev} on {tie} {well}: its tie on {rail[dev]}, its {dev[0]}-side net its own")
    return diffs


@pytest.mark.parametrize("cell", TIE_CELLS)
def test_ties_view_is_the_templates(cell):
    """Each ties view's ntap1 and ptap1 (A, P) equal the ties the template draws; a view with
    one A a grid step off is told apart."""
    text = view(cell).read_text()
    assert view_vs_template(cell, text) == []
    tpl = template_ties(cell)
    a = tpl["ptap1"][0][0]
    off = re.sub(r"(\sptap1\s+A=)([\d.]+)p", lambda m: f"{m.group(1)}{float(m.group(2)) + tpl['grid'] ** 2:.8g}p", text)
    assert off != text and view_vs_template(cell, off), f"{cell}: a ptap1 A of {a} + grid^2 is not told apart"
