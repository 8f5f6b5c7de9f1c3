"""The cells without signal pins that a placer's filler placement puts in a row (LEF class
CORE SPACER; specification, section 5.2): the fillers (no devices) and the decap (bench kind
decap). Their Liberty entries as the kit's sg13g2_fill_1 and sg13g2_decap_4 (area,
cell_footprint, leakage, dont_use, dont_touch, is_filler_cell / is_decap_cell, pg_pins and no
signal pin); a filler's leakage under its limit (no DC path from VDD to VSS, flow/gates.py),
fed cases just past it on both sides; the decap's Liberty leakage is its bench's; its report
is what flow/decap.tcl writes now; a broken decap spec names its file, line and field; the
generator refuses a decap it cannot draw clean."""
import json
import re
import subprocess
import sys

import pytest
from conftest import BUILD, DECAP, FILLERS, FRESH, ROOT, build_json, spec

sys.path.insert(0, str(ROOT / "flow"))
import gates  # noqa: E402

LIBS = {p.name.split("_")[1]: p for p in sorted((FRESH / "lib").glob("thrumline_*.lib"))}
SECTION = {"tt": "mos_tt", "ss": "mos_ss"}


def cell_block(text: str, cell: str) -> str:
    m = re.search(rf"^  cell \({cell}\) \{{\n(.*?)^  \}}\n", text, re.M | re.S)
    assert m, f"no cell {cell}"
    return m.group(1)


def attr(block: str, name: str):
    m = re.findall(rf"^    {name} : \"?([^\";]*)\"?;", block, re.M)
    return m[0] if len(m) == 1 else None


@pytest.mark.parametrize("corner", sorted(LIBS))
@pytest.mark.parametrize("cell", FILLERS + DECAP)
def test_spacer_entry_as_the_kits(corner, cell):
    s = spec(cell)
    block = cell_block(LIBS[corner].read_text(), cell)
    decap = cell in DECAP
    assert float(attr(block, "area")) == pytest.approx(build_json(cell, "signoff.json")["area_um2"], abs=1e-4)
    # the kit: "fill" for sg13g2_fill_1/2/4, "decap" for sg13g2_decap_4/8
    assert attr(block, "cell_footprint") == (cell if decap else re.sub(r"_\d+$", "", cell))
    assert attr(block, "dont_use") == "true" and attr(block, "dont_touch") == "true"
    assert attr(block, "is_decap_cell" if decap else "is_filler_cell") == "true"
    assert attr(block, "is_filler_cell" if decap else "is_decap_cell") is None
    assert attr(block, "is_well_tap") is None
    assert float(attr(block, "cell_leakage_power")) >= 0
    assert not re.search(r"^\s*pin \(", block, re.M) and "leakage_power ()" not in block
    assert sorted(re.findall(r"pg_pin \((\w+)\)", block)) == sorted(p["name"] for p in s["pins"])


# ---------------------------------------------------------------- a filler: no DC path
@pytest.mark.parametrize("corner", sorted(LIBS))
@pytest.mark.parametrize("cell", FILLERS)
def test_filler_has_no_dc_path(corner, cell):
    """Its leakage (a DC run of its extracted layout at 1.2 V, as characterized) under
    flow/gates.py's FILLER_LEAK_MAX_PW; the same figure as the run recorded."""
    leak = float(attr(cell_block(LIBS[corner].read_text(), cell), "cell_leakage_power"))
    assert gates.filler_no_dc_path(leak), f"{cell} {corner}: {leak} pW > {gates.FILLER_LEAK_MAX_PW} pW"
    run = build_json("liberty", cell, f"{corner}.json")["cell"]["leakage"]
    assert len(run) == 1 and run[0]["state"] == {} and float(f"{run[0]['pw']:.6g}") == leak


def test_filler_dc_gate_just_past_its_limit():
    lim = gates.FILLER_LEAK_MAX_PW
    assert not gates.filler_no_dc_path(lim * 1.0001)
    assert gates.filler_no_dc_path(lim * 0.9999)
    assert gates.filler_no_dc_path(lim)


def test_filler_dc_limit_is_below_every_device():
    """The limit lies below the least leakage of any state of any cell with devices, at every
    corner (what a device in a filler would draw at the least)."""
    least = min(float(v) for p in LIBS.values()
                for v in re.findall(r"^\s*(?:cell_leakage_power|value) : ([\d.e+-]+);", p.read_text(), re.M)
                if float(v) > gates.FILLER_LEAK_MAX_PW)
    for p in LIBS.values():
        for c in re.findall(r"^  cell \((\w+)\)", p.read_text(), re.M):
            if c in FILLERS or "\ndict set spec devices" not in (ROOT / "cells" / c / f"{c}.spec.tcl").read_text():
                continue
            block = cell_block(p.read_text(), c)
            vals = [float(v) for v in re.findall(r"(?:cell_leakage_power|value) : ([\d.e+-]+);", block)]
            assert min(vals) > gates.FILLER_LEAK_MAX_PW, (p.name, c, min(vals))
    assert least > gates.FILLER_LEAK_MAX_PW


# ---------------------------------------------------------------- the decap
@pytest.mark.parametrize("corner", sorted(LIBS))
@pytest.mark.parametrize("cell", DECAP)
def test_decap_liberty_leakage_is_its_bench(corner, cell):
    """cell_leakage_power (flow/liberty/leak.sp) and the bench's leakage (flow/bench/decap_ac.sp)
    are one DC figure, apart by the leakage run's shunt: 1.44 fW at every node at VDD, the
    device models' inner nodes included (4 fW in all at mos_ss, 1e-5 of the figure)."""
    leak = float(attr(cell_block(LIBS[corner].read_text(), cell), "cell_leakage_power"))
    b = build_json(cell, "signoff.json")["bench"][SECTION[corner]]
    assert leak == pytest.approx(b["leak_pw"], rel=1e-4)


@pytest.mark.parametrize("cell", DECAP)
def test_decap_report_is_what_make_writes(cell, tmp_path):
    out = tmp_path / f"{cell}.md"
    subprocess.run(["tclsh", "flow/decap.tcl", "report", "--cell", cell, "--build", str(BUILD / cell), "--out", str(out)],
                   cwd=ROOT, check=True, capture_output=True, text=True)
    assert out.read_text() == (FRESH / "reports" / f"{cell}.md").read_text()


@pytest.mark.parametrize("cell", DECAP)
def test_decap_bench_recorded_every_corner(cell):
    so = build_json(cell, "signoff.json")
    ref = build_json(cell, "ref", "reference.json")
    s = spec(cell)
    assert sorted(so["bench"]) == sorted(s["bench"]["corners"])
    assert sorted(ref["cells"]) == sorted(s["reference"]["cells"])
    for k, r in ref["cells"].items():
        assert sorted(r["bench"]) == sorted(s["bench"]["corners"]) and r["area_um2"] > 0, k
        for b in r["bench"].values():
            assert b["cell"] == k and b["cap_ff"] > 0 and b["leak_pw"] > 0
    # a decap carries no sizing loop
    assert "loop" not in s and not (BUILD / cell / "loop").exists()


DECAP_SPEC = (ROOT / "cells/thr_decap/thr_decap.spec.tcl")


@pytest.mark.parametrize("old,new,field", [
    ("dict set spec class     {CORE SPACER}", "dict set spec class     CORE", "class"),
    ("MN0 {kind nmos l 1.46 nf 2}", "MN0 {kind nmos l 1.46 nf 0}", "devices.MN0.nf"),
    ("MP0 {kind pmos l 1.46 nf 2}", "MP0 {kind pfet l 1.46 nf 2}", "devices.MP0.kind"),
    ("dict set spec chosen    {MN0 1.00 MP0 2.48}", "dict set spec chosen    {MN0 1.00}", "chosen.MP0"),
    ("dict set spec chosen    {MN0 1.00 MP0 2.48}", "dict set spec chosen    {MN0 1.00 MP0 2.60 MX9 1}", "chosen.MX9"),
    ("corners {mos_tt mos_ss}", "corners {mos_tt mos_hot}", "bench.corners"),
    ("cells {sg13g2_decap_4 sg13g2_decap_8}", "cells {sg13g2_decap_8}", "reference.cell"),
    ("min_ratio {c_per_um2 1.0}", "min_ratio {c_per_um2 -1}", "reference.min_ratio.c_per_um2"),
    ("max_ratio {leak_per_ff 1.0}", "max_ratio {leak_fF 1.0}", "reference.max_ratio.leak_per_ff"),
    ("{VDD {inout power} VSS {inout ground}}", "{A {input signal} VDD {inout power} VSS {inout ground}}", "pins"),
])
def test_broken_decap_spec_names_file_line_and_field(tmp_path, old, new, field):
    src = DECAP_SPEC.read_text()
    assert old in src
    path = tmp_path / DECAP_SPEC.name
    path.write_text(src.replace(old, new))
    line = next(i for i, ln in enumerate(path.read_text().splitlines(), 1) if new in ln)
    proc = subprocess.run(["tclsh", "flow/spec.tcl", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert proc.returncode != 0
    assert f"{path}:{line}:" in proc.stderr and f"field {field}" in proc.stderr, proc.stderr


def test_devices_without_signal_pins_need_the_decap_kind(tmp_path):
    src = DECAP_SPEC.read_text().replace("{kind decap corners", "{corners")
    path = tmp_path / DECAP_SPEC.name
    path.write_text(src)
    proc = subprocess.run(["tclsh", "flow/spec.tcl", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert proc.returncode != 0 and "field devices" in proc.stderr and "decap" in proc.stderr, proc.stderr


def drawn(tmp_path, chosen=None, devices=None):
    """Build the decap from a copy of its spec (its chosen widths or devices replaced)."""
    d = tmp_path / "thr_decap"
    d.mkdir()
    src = DECAP_SPEC.read_text()
    if chosen:
        src = re.sub(r"^dict set spec chosen .*$", f"dict set spec chosen    {{{chosen}}}", src, flags=re.M)
    if devices:
        for old, new in devices:
            src = src.replace(old, new)
    (d / "thr_decap.spec.tcl").write_text(src)
    (d / "thr_decap.tcl").write_text((ROOT / "cells/thr_decap/thr_decap.tcl").read_text())
    import cellflow
    return cellflow.build_layout("thr_decap", json.loads(subprocess.run(
        ["tclsh", "flow/spec.tcl", str(d / "thr_decap.spec.tcl")], cwd=ROOT, capture_output=True, text=True,
        check=True).stdout)["chosen"], tmp_path / "out" / "thr_decap.gds", celldir=d)


def test_generator_refuses_a_pmos_past_its_gates_psd(tmp_path):
    """A PMOS finger wider than tpl::pmos_gate_w_max (whose gate's pSD.i would cross the PMOS
    region's pSD edge, pSD.b from a row flipped about VDD) stops the build, named."""
    with pytest.raises(RuntimeError, match=r"device MP0 w = 2\.5 over 2 finger\(s\) exceeds the template's pmos window \(1\.245 um a finger\)"):
        drawn(tmp_path, chosen="MN0 1.00 MP0 2.50")


def test_generator_refuses_straps_in_one_column(tmp_path):
    """One finger a device puts both gate contacts over one channel: refused, named."""
    with pytest.raises(RuntimeError, match=r"closer than two pads and M1\.b"):
        drawn(tmp_path, chosen="MN0 0.50 MP0 0.60",
              devices=[("MN0 {kind nmos l 1.46 nf 2}", "MN0 {kind nmos l 0.5 nf 1}"),
                       ("MP0 {kind pmos l 1.46 nf 2}", "MP0 {kind pmos l 0.5 nf 1}")])


def test_openroad_fills_a_row_with_them(tmp_path):
    """OpenROAD's filler_placement takes the library's spacers from lib/thrumline.lef alone: a
    row of 47 SITEs gets, widest first, four decaps and one filler of each width, legal."""
    import os
    masters = sorted(DECAP + FILLERS, key=lambda c: -spec(c).get("sites", 0) if c in FILLERS else -100)
    (tmp_path / "t.v").write_text("module top ();\nendmodule\n")
    tech = f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
    (tmp_path / "t.tcl").write_text(
        f"read_lef {tech}\nread_lef {FRESH / 'lib/thrumline.lef'}\nread_verilog t.v\nlink_design top\n"
        "initialize_floorplan -die_area {0 0 22.56 5.04} -core_area {0 0 22.56 5.04} -site ThrumSite\n"
        f"filler_placement {{{' '.join(masters)}}}\ncheck_placement -verbose\n"
        "foreach i [[ord::get_db_block] getInsts] { puts \"INST [[$i getMaster] getName]\" }\n")
    p = subprocess.run([os.environ.get("OPENROAD", "openroad"), "-exit", "-no_init", "t.tcl"], cwd=tmp_path,
                       capture_output=True, text=True)
    out = p.stdout + p.stderr
    assert p.returncode == 0 and not re.search(r"\[(ERROR|WARNING)", out), out
    got = sorted(re.findall(r"^INST (\w+)$", out, re.M))
    assert got == sorted(DECAP * 4 + FILLERS), out
