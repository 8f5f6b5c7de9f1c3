"""The Verilog view of a DCO delay stage (spec bench kind dco, thr_dco_stage; specification,
section 7): `OUT = !IN` with one state-dependent specify path per trim code, conditions as the
Liberty's sdf_cond, and an `ifnone` path for the Liberty's default group, each with its
group's delays (tests/test_views.py holds them equal to the Liberty's at the stage's point);
its function against ngspice on the extracted netlist (VDDA supplied) at mos_tt and mos_ss for
every state of IN and the trim pins; an SDF from OpenSTA on it, annotated by iverilog.

This file reads the views, netlists and SDF with its own code (none of flow/views.py), but
for the writer's own unit test. Needs `make` (cells/C/C.v, lib/thrumline*.lib and .v,
build/C/extract/C.spice; THR_DCO_BUILD=D takes the netlist from D/extract/C.spice)."""
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from conftest import BUILD, CELLS, FRESH, ROOT, kit_path, spec

KIT = kit_path()
DCOS = [c for c in CELLS if spec(c).get("bench", {}).get("kind") == "dco"]
VDD = 1.2
TRIMS = ["T0", "T1", "T2"]
# A DC output is a logic level within this fraction of VDD of a rail (tests/test_views.py's).
LEVEL = 0.1
LIB_TT = FRESH / "lib/thrumline_tt_1p20V_27C.lib"


def tool(var, default):
    return os.environ.get(var) or default


def need(path: Path) -> Path:
    if not path.is_file():
        pytest.fail(f"{path} is missing: run `make` first")
    return path


def dco_cell():
    assert DCOS, "no DCO stage (bench kind dco) under cells/"
    return DCOS[0]


def netlist(cell) -> Path:
    d = Path(os.environ["THR_DCO_BUILD"]) if os.environ.get("THR_DCO_BUILD") else BUILD / cell
    return need(d / "extract" / f"{cell}.spice")


def module(text, cell) -> str:
    m = re.search(rf"module {cell}\b.*?endmodule", text, re.S)
    assert m, f"no module {cell}"
    return m.group(0)


def specify_paths(text, cell) -> list:
    """[(condition or 'ifnone' or None, input, output)] of the module's specify block."""
    body = re.search(r"specify(.*?)endspecify", module(text, cell), re.S).group(1)
    out = []
    for m in re.finditer(r"(?:if\s*\((.*?)\)\s*|(ifnone)\s+)?\(\s*(\w+)\s*=>\s*(\w+)\s*\)\s*=", body):
        out.append((m.group(1) or m.group(2), m.group(3), m.group(4)))
    return out


def liberty_conds(cell) -> list:
    """sdf_cond of each of OUT's timing groups (None for the default), in file order."""
    text = need(LIB_TT).read_text()
    c0 = re.search(rf"\bcell \({cell}\) \{{", text).start()
    c1 = text.find("\n  cell (", c0 + 1)
    body = text[c0:c1 if c1 > 0 else len(text)]
    out = []
    for m in re.finditer(r"\btiming \(\) \{(.*?)\n      \}", body, re.S):
        sc = re.search(r'sdf_cond : "([^"]*)";', m.group(1))
        out.append(sc.group(1) if sc else None)
    return out


# ---------------------------------------------------------------- the committed view
def test_module_and_paths_follow_the_liberty():
    cell = dco_cell()
    text = need(FRESH / "cells" / cell / f"{cell}.v").read_text()
    mod = module(text, cell)
    assert f"module {cell} (IN, OUT, T0, T1, T2, VDDA, VDD, VSS);" in mod
    assert f"module {cell} (IN, OUT, T0, T1, T2);" in mod
    power = re.search(r"`ifdef USE_POWER_PINS\n((?:  inout \w+;\n)+)`endif", mod).group(1)
    assert power.split() == ["inout", "VDDA;", "inout", "VDD;", "inout", "VSS;"]
    assert re.search(r"assign OUT = ~IN;", mod)
    paths = specify_paths(text, cell)
    assert all((i, o) == ("IN", "OUT") for _, i, o in paths), paths
    conds = [c for c, _, _ in paths]
    assert conds.count("ifnone") == 1 and conds[-1] == "ifnone" and None not in conds
    lib = liberty_conds(cell)
    assert lib.count(None) == 1 and sorted(conds[:-1]) == sorted(c for c in lib if c is not None)
    assert len(set(conds[:-1])) == 8
    for pin in TRIMS:
        assert not re.search(rf"\(\s*{pin}\s*=>", mod)
    # the same module in the library's view
    assert module(need(FRESH / "lib/thrumline.v").read_text(), cell) == mod


def parsers(vfile: Path, tmp: Path) -> list:
    probs = []
    for defs in ([], ["-DUSE_POWER_PINS"]):
        for cmd in ([tool("IVERILOG", "iverilog"), "-gspecify", *defs, "-o", str(tmp / "a.out"), str(vfile)],
                    [tool("YOSYS", "yosys"), "-q", "-p", f"read_verilog {' '.join(defs)} {vfile}"],
                    [tool("YOSYS", "yosys"), "-q", "-p", f"read_slang {' '.join(defs)} {vfile}"]):
            p = subprocess.run(cmd, capture_output=True, text=True, cwd=tmp)
            if p.returncode or re.search(r"warning|sorry", p.stdout + p.stderr, re.I):
                probs.append(f"{cmd[0]} {' '.join(defs)}: exit {p.returncode}: {(p.stdout + p.stderr).strip()[-300:]}")
    return probs


def test_tools_read_the_view(tmp_path):
    cell = dco_cell()
    assert parsers(need(FRESH / "cells" / cell / f"{cell}.v"), tmp_path) == []


def test_a_broken_view_is_refused(tmp_path):
    cell = dco_cell()
    bad = tmp_path / "bad.v"
    bad.write_text(need(FRESH / "cells" / cell / f"{cell}.v").read_text().replace("ifnone", "ifnot", 1))
    assert len(parsers(bad, tmp_path)) >= 2


# ---------------------------------------------------------------- function against ngspice
def verilog_states(vfile: Path, cell, tmp: Path) -> list:
    """OUT (0/1/x) for state i of (IN, T0, T1, T2) = bits 0..3 of i, by iverilog."""
    ins = ["IN"] + TRIMS
    tb = tmp / "tb.v"
    tb.write_text("`timescale 1ns/1ps\nmodule tb;\n  reg [3:0] s;\n  wire y;\n  integer i;\n"
                  f"  {cell} dut ({', '.join(f'.{p}(s[{k}])' for k, p in enumerate(ins))}, .OUT(y));\n"
                  "  initial for (i = 0; i < 16; i = i + 1) begin\n    s = i; #1 $display(\"STATE %0d %b\", i, y);\n"
                  "  end\nendmodule\n")
    subprocess.run([tool("IVERILOG", "iverilog"), "-o", str(tmp / "tb.vvp"), str(tb), str(vfile)], check=True,
                   capture_output=True)
    out = subprocess.run([tool("VVP", "vvp"), "-n", str(tmp / "tb.vvp")], check=True, capture_output=True,
                         text=True).stdout
    return [s for _, s in sorted((int(i), s) for i, s in re.findall(r"^STATE (\d+) (\S+)", out, re.M))]


def level(v: float) -> str:
    return "1" if v >= (1 - LEVEL) * VDD else "0" if v <= LEVEL * VDD else "X"


def spice_states(net: Path, cell, corner: str, tmp: Path, vdda: float = VDD) -> list:
    """OUT of the extracted netlist in the same 16 states, by ngspice operating points, every
    supply on a source of its own: VDDA at vdda, VDD at 1.2 V, VSS at 0."""
    ports = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", re.sub(r"\n\+", " ", net.read_text()), re.M | re.I).group(1).split()
    ports = [p for p in ports if "=" not in p]
    lines = [f"* {cell} states at {corner}", f".lib cornerMOSlv.lib {corner}", f".include {net}",
             f"XDUT {' '.join(ports)} {cell}",  # every node named as its port: wired by name
             f"VVDDA VDDA 0 {vdda}", f"VVDD VDD 0 {VDD}", "VVSS VSS 0 0"]
    lines += [f"V{p} {p} 0 0" for p in ["IN"] + TRIMS]
    lines += [".control", "set num_threads=1"]
    for i in range(16):
        lines += [f"alter V{p} dc={VDD if i >> k & 1 else 0}" for k, p in enumerate(["IN"] + TRIMS)]
        lines += ["op", f"echo STATE {i} $&v(OUT)"]
    lines += [".endc", ".end"]
    run = tmp / corner
    run.mkdir(parents=True, exist_ok=True)
    (run / "deck.sp").write_text("\n".join(lines) + "\n")
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", run / ".spiceinit")
    p = subprocess.run([tool("NGSPICE", "ngspice"), "-b", "deck.sp"], cwd=run, capture_output=True, text=True,
                       env=dict(os.environ, PDK="ihp-sg13g2"))
    states = {int(i): level(float(v)) for i, v in re.findall(r"^STATE (\d+) (\S+)", p.stdout, re.M)}
    assert len(states) == 16, p.stdout[-500:] + p.stderr[-500:]
    return [states[i] for i in range(16)]


def mismatches(v: list, s: list) -> list:
    return [f"state {i:04b} (T2 T1 T0 IN): Verilog {a}, ngspice {b}" for i, (a, b) in enumerate(zip(v, s))
            if a != b or b == "X"]


@pytest.mark.parametrize("corner", ["mos_tt", "mos_ss"])
def test_function_matches_ngspice_in_every_state(corner, tmp_path):
    """OUT = !IN for IN and every trim code, in the view and on the extracted netlist."""
    cell = dco_cell()
    v = verilog_states(need(FRESH / "cells" / cell / f"{cell}.v"), cell, tmp_path)
    assert v == ["1" if i % 2 == 0 else "0" for i in range(16)]
    assert mismatches(v, spice_states(netlist(cell), cell, corner, tmp_path)) == []


def test_planted_function_on_a_trim_pin_fails(tmp_path):
    """A view whose OUT also follows T0 disagrees with the netlist (the trim pins set a delay)."""
    cell = dco_cell()
    bad = tmp_path / "bad.v"
    bad.write_text(need(FRESH / "cells" / cell / f"{cell}.v").read_text().replace("assign OUT = ~IN;",
                                                                                  "assign OUT = ~IN & T0;"))
    s = spice_states(netlist(cell), cell, "mos_tt", tmp_path)
    assert len(mismatches(verilog_states(bad, cell, tmp_path), s)) == 4  # IN low, T0 low: four codes


def test_planted_vdda_unsupplied_fails(tmp_path):
    """The netlist run with VDDA at 0 V: OUT cannot rise, every IN-low state differs."""
    cell = dco_cell()
    v = verilog_states(need(FRESH / "cells" / cell / f"{cell}.v"), cell, tmp_path)
    assert len(mismatches(v, spice_states(netlist(cell), cell, "mos_tt", tmp_path, vdda=0.0))) == 8


@pytest.mark.parametrize("rail,want", [(VDD, "1"), (0.0, "0")])
def test_level_gate(rail, want):
    """A logic level within 10 % of VDD of its rail: 9.9 % off is the level, 10.1 % is X."""
    toward = -1 if rail else 1
    assert level(rail + toward * 0.099 * VDD) == want
    assert level(rail + toward * 0.101 * VDD) == "X"


# ---------------------------------------------------------------- SDF through OpenSTA and iverilog
CHAIN = """module chain (a, y, t0, t1, t2);
  input a, t0, t1, t2; output y;
  wire n1;
  {cell} s1 (.IN(a), .OUT(n1), .T0(t0), .T1(t1), .T2(t2));
  {cell} s2 (.IN(n1), .OUT(y), .T0(t0), .T1(t1), .T2(t2));
endmodule
"""
TB = """`timescale 1ns/1fs
module tb;
  reg a = 1'b0; reg [2:0] t = 3'b{code:03b}; wire y; realtime ta;
  chain dut (.a(a), .y(y), .t0(t[0]), .t1(t[1]), .t2(t[2]));
  initial begin
    $sdf_annotate("{sdf}", dut);
    #5 a = 1'b1; ta = $realtime;
    @(y); $display("EDGE %0.6f", $realtime - ta);
    $finish;
  end
endmodule
"""


def test_sdf_conditions_and_annotation(tmp_path):
    """OpenSTA's SDF for the stage: a COND entry per code whose condition is one of the view's
    `if` conditions (so an annotator can match it) and one IOPATH for the default. iverilog 13
    annotates it without an error or a warning; it ignores COND entries, so every code runs
    at the default's delays, the largest: the annotated delay of two stages equals OpenSTA's
    max path without a case."""
    cell = dco_cell()
    (tmp_path / "chain.v").write_text(CHAIN.format(cell=cell))
    sdf = tmp_path / "chain.sdf"
    script = (f"read_liberty {need(LIB_TT)}\nread_verilog {tmp_path / 'chain.v'}\nlink_design chain\n"
              "set_input_transition 0.05 [get_ports a]\nset_load 0.005 [get_ports y]\n"
              "report_checks -rise_from [get_ports a] -to [get_ports y] -path_delay max -digits 6 -unconstrained\n"
              f"write_sdf -digits 6 -no_timestamp -no_version {sdf}\nexit\n")
    p = subprocess.run([tool("STA", "sta"), "-no_splash", "-no_init", "-exit"], input=script, capture_output=True,
                       text=True)
    assert p.returncode == 0 and not re.search(r"warning|error", p.stdout + p.stderr, re.I), p.stdout + p.stderr
    sta_ns = float(re.search(r"^\s*(-?[\d.]+)\s+data arrival time", p.stdout, re.M).group(1))
    text = sdf.read_text()
    view_conds = {re.sub(r"\s+", " ", c) for c, _, _ in specify_paths(need(FRESH / "cells" / cell / f"{cell}.v").read_text(),
                                                                       cell) if c != "ifnone"}
    for inst in ("s1", "s2"):
        body = re.search(rf"\(INSTANCE {inst}\)(.*?)\n \)", text, re.S).group(1)
        conds = re.findall(r"\(COND (.*?)\n\s*\(IOPATH IN OUT", body)
        assert {re.sub(r"\s+", " ", c.strip()) for c in conds} == view_conds and len(conds) == 8, conds
        assert len(re.findall(r"^\s*\(IOPATH IN OUT", body, re.M)) == 9
    views = need(FRESH / "lib/thrumline.v")
    for code in (0, 7):
        (tmp_path / "tb.v").write_text(TB.format(code=code, sdf=sdf))
        c = subprocess.run([tool("IVERILOG", "iverilog"), "-gspecify", "-ginterconnect", "-Tmax", "-o",
                            str(tmp_path / "tb.vvp"), str(tmp_path / "tb.v"), str(tmp_path / "chain.v"), str(views)],
                           capture_output=True, text=True)
        assert c.returncode == 0, c.stderr
        r = subprocess.run([tool("VVP", "vvp"), "-n", str(tmp_path / "tb.vvp")], capture_output=True, text=True)
        assert not re.search(r"^SDF (ERROR|WARNING)", r.stdout + r.stderr, re.M), r.stdout + r.stderr
        got = float(re.search(r"^EDGE (\S+)", r.stdout, re.M).group(1))
        assert got == pytest.approx(sta_ns, abs=2e-6), (code, got, sta_ns)


# ---------------------------------------------------------------- the writer
WRITE = ("import json, sys; sys.path.insert(0, 'flow'); import views; "
         "s = json.loads(sys.argv[1])\ntry:\n    print('\\n'.join(views.cell_verilog(s, sys.argv[2])))\n"
         "except ValueError as e:\n    print(e, file=sys.stderr); sys.exit(3)\n")
# The test stage's Liberty: IN's capacitance the ring's load, and per code k (and the default,
# k = 2 ** n) 2 x 2 tables with the stage's point (84 ps, that load) at their middle, so each
# delay is the mean of its entries: rise 0.05 + k/100 ns, fall 0.1 + k/100 ns.
IN_CAP_PF = 0.004


def dco_liberty(trims) -> str:
    def group(k, cond):
        head = "" if cond is None else (f'        sdf_cond : "{" && ".join(f"{t} == 1{chr(39)}b{c}" for t, c in cond)}";\n'
                                        f'        when : "{"&".join(("" if c else "!") + t for t, c in cond)}";\n')
        tables = "".join(f"""        {t} (tbl) {{
          index_1 ("0.042, 0.126");
          index_2 ("{IN_CAP_PF / 2:g}, {IN_CAP_PF * 1.5:g}");
          values ("{a + k / 100 - 0.01:g}, {a + k / 100 - 0.005:g}", "{a + k / 100 + 0.005:g}, {a + k / 100 + 0.01:g}");
        }}
""" for t, a in (("cell_rise", 0.05), ("cell_fall", 0.1)))
        return f'      timing () {{\n        related_pin : "IN";\n{head}{tables}      }}\n'
    order = sorted(trims, key=lambda t: -int(t[1:]))
    groups = [group(k, [(t, k >> int(t[1:]) & 1) for t in order]) for k in range(1 << len(trims))]
    groups.append(group(1 << len(trims), None))
    return (f"library (dco_test) {{\n  cell (thr_test_dco) {{\n    pin (IN) {{\n      direction : input;\n"
            f"      capacitance : {IN_CAP_PF};\n    }}\n    pin (OUT) {{\n      direction : output;\n"
            + "".join(groups) + "    }\n  }\n}\n")


def write(s: dict, tmp: Path, trims=("T0", "T1")) -> subprocess.CompletedProcess:
    lib = tmp / "dco_test.lib"
    lib.write_text(dco_liberty(trims))
    return subprocess.run([tool("PY", "python3"), "-c", WRITE, json.dumps(s), str(lib)], cwd=ROOT, capture_output=True,
                          text=True)


def dco_spec(trims=("T0", "T1"), function="OUT = !IN") -> dict:
    pins = [{"name": "IN", "direction": "input", "use": "signal"}, {"name": "OUT", "direction": "output", "use": "signal"}]
    pins += [{"name": t, "direction": "input", "use": "signal"} for t in trims]
    pins += [{"name": n, "direction": "inout", "use": u} for n, u in (("VDDA", "power"), ("VDD", "power"), ("VSS", "ground"))]
    return {"cell": "thr_test_dco", "function": function, "pins": pins, "bench": {"kind": "dco"}}


def test_writer_gives_one_path_per_code(tmp_path):
    """Two trim pins: four `if` paths, MSB first in each condition, each with its code's
    delays (the Liberty group whose sdf_cond is its condition), and the `ifnone` with the
    default group's; the header states the point: 84 ps, one IN as the load."""
    p = write(dco_spec(), tmp_path)
    assert p.returncode == 0, p.stderr
    v = tmp_path / "thr_test_dco.v"
    v.write_text(p.stdout)
    assert parsers(v, tmp_path) == []
    paths = specify_paths(v.read_text(), "thr_test_dco")
    assert [c for c, _, _ in paths] == [f"T1 == 1'b{k >> 1 & 1} && T0 == 1'b{k & 1}" for k in range(4)] + ["ifnone"]
    delays = re.findall(r"\(IN => OUT\) = \(([\d.]+), ([\d.]+)\);", v.read_text())
    assert delays == [(f"{0.05 + k / 100:.6f}", f"{0.1 + k / 100:.6f}") for k in range(5)]
    head = v.read_text().split("`timescale")[0]
    assert "Liberty dco_test " in head and "input transition 84 ps" in head and "load 1 x IN's capacitance" in head


@pytest.mark.parametrize("bad", [dco_spec(trims=("T0", "T2")), dco_spec(trims=("X0",)), dco_spec(function="OUT = IN"),
                                 dco_spec(trims=())])
def test_writer_refuses_what_is_not_a_dco_stage(bad, tmp_path):
    """With a Liberty to read, the writer still refuses a spec that is no DCO stage."""
    p = write(bad, tmp_path)
    assert p.returncode == 3 and p.stderr.startswith(("thr_test_dco: a DCO stage", "thr_test_dco: function")), p.stderr


def test_writer_refuses_a_liberty_without_the_code(tmp_path):
    """A Liberty whose groups do not name one of the view's codes: no delays to write."""
    p = write(dco_spec(trims=("T0", "T1")), tmp_path, trims=("T0",))
    assert p.returncode == 3 and "sdf_cond" in p.stderr, p.stderr
