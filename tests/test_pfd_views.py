"""The PFD's Verilog view (flow/views.py pfd_verilog, from cells/thr_pfd/thr_pfd.spec.tcl and
the typical Liberty): iverilog and Yosys (read_verilog, read_slang) read it with and without
power pins; its specify paths are the Liberty's arcs (each clock's rise sets its own output
and clears the other), each with one delay (tests/test_views.py holds them equal to the
Liberty's at the cell's point); in iverilog without specify, REF leading gives an UP pulse as
long as the lead and no DN pulse, FB leading the mirror, and both outputs clear; with specify,
each edge moves by its path's delay; with OpenSTA's SDF of the PFD's Liberty annotated, by
the table's delay at the SDF's slew and load."""
import re
import subprocess
import sys

import pytest
from conftest import FRESH, ROOT
from test_liberty_pfd import source  # noqa: F401  (the PFD's committed Liberty)

sys.path.insert(0, str(ROOT / "flow"))
import kit  # noqa: E402

CELL = "thr_pfd"
PINS = {"clocks": ("REF", "FB"), "outputs": ("UP", "DN")}
LIB_TT = FRESH / "lib" / "thrumline_tt_1p20V_27C.lib"


@pytest.fixture(scope="module")
def vfile(tmp_path_factory):
    d = tmp_path_factory.mktemp("pfd_v")
    script = ("import json, sys; sys.path.insert(0, 'flow'); import views; "
              f"spec = views.load_spec_file('cells/{CELL}/{CELL}.spec.tcl'); "
              "print('\\n'.join(views.cell_verilog(spec, sys.argv[1])))")
    p = subprocess.run([kit.tool("PY"), "-c", script, str(LIB_TT)], cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    f = d / f"{CELL}.v"
    f.write_text(p.stdout)
    return f


def test_parsers_read_it(vfile, tmp_path):
    for defs in ([], ["-DUSE_POWER_PINS"]):
        for cmd in ([kit.tool("IVERILOG"), "-gspecify", *defs, "-o", str(tmp_path / "a.out"), str(vfile)],
                    [kit.tool("YOSYS"), "-q", "-p", f"read_verilog {' '.join(defs)} {vfile}"],
                    [kit.tool("YOSYS"), "-q", "-p", f"read_slang {' '.join(defs)} {vfile}"]):
            p = subprocess.run(cmd, capture_output=True, text=True, cwd=tmp_path)
            assert p.returncode == 0 and not re.search(r"warning", p.stdout + p.stderr, re.I), (cmd, p.stdout + p.stderr)


def path_delays(vfile) -> dict:
    """{(clock, output, "1" set or "0" clear): delay in ns} of the view's specify paths."""
    body = re.search(r"specify(.*?)endspecify", vfile.read_text(), re.S).group(1)
    return {(c, q, v): float(d) for c, q, v, d in
            re.findall(r"\(posedge (\w+) => \((\w+) : 1'b([01])\)\) = (\d+\.\d{6});", body)}


def test_specify_paths_are_the_liberty_arcs(vfile):
    """One path per Liberty arc, each with one delay (the arc has one table: a set arc's
    cell_rise, a clear arc's cell_fall), a clear slower than a set (it goes through the other
    output and the reset)."""
    d = path_delays(vfile)
    assert sorted(d) == sorted([("REF", "UP", "1"), ("FB", "UP", "0"), ("FB", "DN", "1"), ("REF", "DN", "0")])
    assert d[("FB", "UP", "0")] > d[("REF", "UP", "1")] > 0 and d[("REF", "DN", "0")] > d[("FB", "DN", "1")] > 0
    body = re.search(r"specify(.*?)endspecify", vfile.read_text(), re.S).group(1)
    assert "$width" not in body and "function" not in vfile.read_text()


TB = """`timescale 1ns/1fs
module tb;
  reg REF = 0, FB = 0;
  wire UP, DN;
  thr_pfd dut (.REF(REF), .FB(FB), .UP(UP), .DN(DN));
  always @(UP or DN) $display("AT %0.6f UP=%b DN=%b", $realtime, UP, DN);
  initial begin
`ifdef SDF_FILE
    $sdf_annotate(`SDF_FILE, tb);
`endif
    // both clocks once: the flip-flops' state is unknown until then, as the cell's at power-up
    #1 REF = 1; FB = 1; #1 REF = 0; FB = 0;
    #2 $display("MARK ref_leads"); REF = 1; #0.3 FB = 1; #2 REF = 0; FB = 0;
    #2 $display("MARK fb_leads"); FB = 1; #0.5 REF = 1; #2 REF = 0; FB = 0;
    #2 $display("MARK end"); $finish;
  end
endmodule
"""


def simulate(vfile, tmp_path, sdf=None, specify=True) -> list:
    """(phase, time, UP, DN) of every output change; specify False: iverilog without
    -gspecify, which drops the specify block (the model's function alone)."""
    (tmp_path / "tb.v").write_text(TB)
    flags = (["-gspecify"] if specify else []) + ["-Tmax"] + ([f'-DSDF_FILE="{sdf}"'] if sdf else [])
    p = subprocess.run([kit.tool("IVERILOG"), *flags, "-o", str(tmp_path / "tb.vvp"), str(tmp_path / "tb.v"),
                        str(vfile)], capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    p = subprocess.run([kit.tool("VVP"), "-n", str(tmp_path / "tb.vvp")], capture_output=True, text=True)
    out = p.stdout + p.stderr
    assert p.returncode == 0 and not re.search(r"^SDF (ERROR|WARNING)", out, re.M), out
    events, phase = [], None
    for line in out.splitlines():
        if line.startswith("MARK "):
            phase = line.split()[1]
        m = re.match(r"AT ([\d.]+) UP=(\S) DN=(\S)", line)
        if m and phase:
            events.append((phase, float(m.group(1)), m.group(2), m.group(3)))
    return events


def pulses(events, phase, out):
    """(start, end) of each high pulse of out in phase, longer than zero (the lagging output
    is set and cleared in one time step: the model's reset)."""
    k = 2 if out == "UP" else 3
    seen, start, res = "0", None, []
    for e in [e for e in events if e[0] == phase]:
        if e[k] == "1" and seen != "1":
            start = e[1]
        if e[k] == "0" and seen == "1" and e[1] > start:
            res.append((start, e[1]))
        seen = e[k]
    return res


def test_behaviour_without_delays(vfile, tmp_path):
    """Without specify: REF leads FB by 0.3 ns: one UP pulse of 0.3 ns, no DN pulse; FB leads
    by 0.5 ns: one DN pulse of 0.5 ns, no UP pulse; both outputs end low."""
    ev = simulate(vfile, tmp_path, specify=False)
    assert [round(b - a, 6) for a, b in pulses(ev, "ref_leads", "UP")] == [0.3] and not pulses(ev, "ref_leads", "DN")
    assert [round(b - a, 6) for a, b in pulses(ev, "fb_leads", "DN")] == [0.5] and not pulses(ev, "fb_leads", "UP")
    last = [e for e in ev if e[0] != "end"][-1]
    assert last[2:] == ("0", "0"), ev


def test_behaviour_with_the_view_delays(vfile, tmp_path):
    """With specify and no SDF, the view's own delays: UP rises the REF => UP set delay after
    REF and falls the FB => UP clear delay after FB; the mirror for DN; the lagging output's
    set and clear in one time step give no pulse; both outputs end low."""
    d, ev = path_delays(vfile), simulate(vfile, tmp_path)
    t_ref = 4.0  # REF's rise in ref_leads: 1 + 1 + 2
    (up,) = pulses(ev, "ref_leads", "UP")
    assert up[0] - t_ref == pytest.approx(d[("REF", "UP", "1")], abs=1e-6)
    assert up[1] - (t_ref + 0.3) == pytest.approx(d[("FB", "UP", "0")], abs=1e-6)
    t_fb = t_ref + 0.3 + 2 + 2
    (dn,) = pulses(ev, "fb_leads", "DN")
    assert dn[0] - t_fb == pytest.approx(d[("FB", "DN", "1")], abs=1e-6)
    assert dn[1] - (t_fb + 0.5) == pytest.approx(d[("REF", "DN", "0")], abs=1e-6)
    assert not pulses(ev, "ref_leads", "DN") and not pulses(ev, "fb_leads", "UP")
    last = [e for e in ev if e[0] != "end"][-1]
    assert last[2:] == ("0", "0"), ev


def paren_end(text: str, start: int) -> int:
    """Index just past the ')' that closes the '(' at start."""
    depth = 0
    for j in range(start, len(text)):
        depth += {"(": 1, ")": -1}.get(text[j], 0)
        if depth == 0:
            return j + 1
    raise ValueError("unbalanced parentheses")


def test_behaviour_with_the_liberty_delays(vfile, tmp_path, source):  # noqa: F811
    """OpenSTA's SDF of the PFD's tt Liberty (slew 0.216 ns, load 0.01732 pF: table points)
    annotated by iverilog: UP rises the REF->UP delay after REF and falls the FB->UP reset
    delay after FB; the mirror for DN."""
    lib = source["lib"] / "thrumline_tt_1p20V_27C.lib"
    (tmp_path / "top.v").write_text("module tb (REF, FB, UP, DN);\n  input REF, FB; output UP, DN;\n"
                                    f"  {CELL} dut (.REF(REF), .FB(FB), .UP(UP), .DN(DN));\nendmodule\n")
    sdf = tmp_path / "pfd.sdf"
    script = (f"read_liberty {lib}\nread_verilog {tmp_path / 'top.v'}\nlink_design tb\n"
              "create_clock -name ref -period 10 [get_ports REF]\ncreate_clock -name fb -period 10 [get_ports FB]\n"
              "set_propagated_clock [all_clocks]\nset_input_transition 0.216 [get_ports {REF FB}]\n"
              "set_load 0.01732 [get_ports {UP DN}]\n"
              f"write_sdf -digits 6 {sdf}\nreport_edges -from [get_pins dut/REF]\nreport_edges -from [get_pins dut/FB]\n"
              "exit\n")
    p = subprocess.run([kit.tool("STA"), "-no_splash", "-no_init", "-exit"], input=script, capture_output=True,
                       text=True)
    assert p.returncode == 0 and sdf.is_file(), p.stdout + p.stderr
    text = sdf.read_text()
    iopath = {(a, b): [x for x in re.findall(r"\(([^()]*)\)", rest)]
              for a, b, rest in re.findall(r"\(IOPATH (\w+) (\w+) ((?:\s*\([^()]*\))+)\)", text)}
    d = {k: [float(x.split(":")[-1]) if x else None for x in v] for k, v in iopath.items()}
    set_up, clr_up, set_dn, clr_dn = d[("REF", "UP")][0], d[("FB", "UP")][1], d[("FB", "DN")][0], d[("REF", "DN")][1]
    # OpenSTA 3.1.0's WIDTH for a clock pin without setup or hold checks: 0 (the Liberty header says so)
    assert sorted(re.findall(r"\(WIDTH \((\w+) (\w+)\) \(([\d.]+)::", text)) == sorted(
        (e, c, "0.000000") for c in ("REF", "FB") for e in ("posedge", "negedge"))
    # the cell's DELAY alone: the top level's INTERCONNECTs name this netlist's ports (the
    # testbench drives regs), and iverilog runs no TIMINGCHECK
    c0 = text.rindex("(CELL", 0, text.index('(CELLTYPE "thr_pfd")'))
    cell = text[c0:paren_end(text, c0)]
    k0 = cell.index("(TIMINGCHECK")
    sdf.write_text(text[:text.index("(CELL")] + cell[:k0] + cell[paren_end(cell, k0):] + "\n)\n")
    ev = simulate(vfile, tmp_path, sdf)
    (up,) = pulses(ev, "ref_leads", "UP")
    t_ref = 4.0  # REF's rise in ref_leads: 1 + 1 + 2
    assert up[0] - t_ref == pytest.approx(set_up, abs=1e-6) and up[1] - (t_ref + 0.3) == pytest.approx(clr_up, abs=1e-6)
    (dn,) = pulses(ev, "fb_leads", "DN")
    t_fb = t_ref + 0.3 + 2 + 2
    assert dn[0] - t_fb == pytest.approx(set_dn, abs=1e-6) and dn[1] - (t_fb + 0.5) == pytest.approx(clr_dn, abs=1e-6)
    assert not pulses(ev, "ref_leads", "DN") and not pulses(ev, "fb_leads", "UP")
