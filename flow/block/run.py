"""The routed block: thr_chain (block/thr_chain.v) placed and routed with plain OpenROAD from
the views alone, signed off with the kit's KLayout DRC and LVS, filled and density-checked,
extracted with Magic and simulated in ngspice beside the chain of the cells' own netlists.

    python3 flow/block/run.py --out build/block --report reports/block.md

Reads lib/thrumline.lef, lib/thrumline.cdl, build/lib/thrumline.gds and the cells'
extracted netlists build/CELL/extract/CELL.spice. --lef/--cdl/--gds/--cell-spice replace
them with provisional views (development only: the report then says so).
Writes OUT/block.json (every figure), OUT/* (runs) and the report. Settings:
flow/block/settings.py. Steps: flow/block/pnr.tcl (OpenROAD), stream.py, density.py (KLayout
Python), seal_fill.py (klayout binary, $KLAYOUT: the kit's filler macros), chain_tran.sp (ngspice).
route_and_signoff() (place and route, GDS, DRC, LVS) takes any block of
settings.py: the TDC line (flow/block/tdc_line.py) is built by it too, and so is a block another
flow describes in a JSON file (the synthesized block, flow/synth/synth_block.tcl):

    python3 flow/block/run.py signoff --block B.json --out DIR"""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.dont_write_bytecode = True  # no flow/block/__pycache__: the Makefile lists flow/block/* as prerequisites
HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))
import settings as S  # noqa: E402
import kit  # noqa: E402
import rules  # noqa: E402
import signoff  # noqa: E402
import spice  # noqa: E402
import logic  # noqa: E402
from extract import extract  # noqa: E402


def fail(msg):
    raise SystemExit(f"block: {msg}")


def run(cmd, log: Path, env=None, cwd=None):
    proc = subprocess.run([str(c) for c in cmd], capture_output=True, text=True, env=env, cwd=cwd,
                          stdin=subprocess.DEVNULL)
    log.write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        fail(f"{Path(str(cmd[0])).name} failed (exit {proc.returncode}); see {log}")
    return proc


# ---------------------------------------------------------------- netlist and views
def netlist_for_openroad(src: Path, dst: Path, defines: dict = None) -> Path:
    """The block netlist without its `ifdef USE_POWER_PINS blocks (power is connected by
    the PDN's global connections) and with each `NAME of defines replaced by its value (the
    TDC line's `TDC_STAGE: its stage cell); OpenROAD's Verilog reader has no preprocessor."""
    text = re.sub(r"^`ifdef USE_POWER_PINS\n.*?^`endif\n", "", src.read_text(), flags=re.S | re.M)
    for name, value in (defines or {}).items():
        if f"`{name}" not in text:
            fail(f"{src}: `{name} is defined for it but never used")
        text = re.sub(rf"`{name}\b", value, text)
    if "`" in text:
        fail(f"{src}: a compiler directive other than `ifdef USE_POWER_PINS (or an undefined macro) is left")
    dst.write_text(text)
    return dst


def kit_copies(out: Path) -> dict:
    """Run-time copies of the kit's .lyt (map-file made absolute) and .map."""
    tech = kit.klayout_tech()
    lyt, mp = out / "sg13g2.lyt", out / "sg13g2.map"
    shutil.copy(tech / "sg13g2.map", mp)
    text = (tech / "sg13g2.lyt").read_text()
    if "<map-file>sg13g2.map</map-file>" not in text:
        fail(f"{tech / 'sg13g2.lyt'}: no <map-file>sg13g2.map</map-file> to make absolute")
    lyt.write_text(text.replace("<map-file>sg13g2.map</map-file>", f"<map-file>{mp.resolve()}</map-file>"))
    return {"lyt": lyt, "map": mp}


def instances(netlist_text: str, where) -> list:
    """The instances of a flat structural Verilog module (the block netlist after
    netlist_for_openroad): [{name, cell, conn {pin: net}}], named connections only."""
    out = []
    for cell, name, body in re.findall(r"^\s*(\w+)\s+(\w+)\s*\((.*?)\);", netlist_text, re.M | re.S):
        if cell in ("module", "input", "output", "inout", "wire"):
            continue
        conn = dict(re.findall(r"\.(\w+)\s*\(\s*(\w+)\s*\)", body))
        # an empty list: a cell of supply pins only (a tap), which the PDN's global
        # connections join to the rails
        if not conn and body.strip():
            fail(f"{where}: instance {name} of {cell} has no named connections")
        out.append({"name": name, "cell": cell, "conn": conn})
    return out


def ports(netlist_text: str) -> list:
    """The module's signal ports, in declaration order."""
    return re.findall(r"^\s*(?:input|output)\s+(\w+)\s*,?\s*$", netlist_text, re.M)


def port_directions(netlist_text: str) -> dict:
    """The module's signal ports: name -> input or output."""
    return {n: d for d, n in re.findall(r"^\s*(input|output)\s+(\w+)\s*,?\s*$", netlist_text, re.M)}


def cell_logic(cell: str) -> dict:
    """A cell's pins and arcs from its spec (flow/spec.tcl checks it; flow/logic.py its function).
    A PFD (bench kind pfd) has no Boolean function: clocked_logic."""
    proc = subprocess.run([kit.tool("TCLSH"), str(ROOT / "flow/spec.tcl"), str(ROOT / f"cells/{cell}/{cell}.spec.tcl")],
                          capture_output=True, text=True)
    if proc.returncode != 0:
        fail(proc.stderr.strip())
    spec = json.loads(proc.stdout)
    if spec.get("bench", {}).get("kind") == "pfd":
        return {**clocked_logic(spec), "cell": cell}
    return {**logic.cell_logic(spec), "cell": cell}


def clocked_logic(spec: dict) -> dict:
    """A PFD's pins: its two clocks and two outputs in the spec's pin order, each clock's rising
    edge setting the output of the same place (REF sets UP, FB sets DN: its Verilog view's and
    its Liberty's set arcs). No arcs a chain could run through: its outputs are no function of
    its inputs' levels."""
    sig = [p for p in spec["pins"] if p["use"] == "signal"]
    clocks = [p["name"] for p in sig if p["direction"] == "input"]
    outs = [p["name"] for p in sig if p["direction"] == "output"]
    if len(clocks) != 2 or len(outs) != 2:
        fail(f"cells/{spec['cell']}/{spec['cell']}.spec.tcl: field pins: a PFD has two clocks and two outputs "
             f"(has {clocks}, {outs})")
    return {"inputs": clocks, "outputs": outs, "arcs": [], "levels": {}, "clocked": True,
            "sets": dict(zip(clocks, outs))}


def chain_of(netlist: Path, in_port: str, out_port: str) -> dict:
    """The block as a chain: from in_port, stage by stage (the one instance with an input on
    the net, through its arc to its output) to out_port; every other input of a stage held by
    a tie cell at the state that lets the arc through (the arc's side state of flow/logic.py);
    every tie's output on a stage's side input or on a block port. Anything else (a fan-out,
    a loop, a cell off the chain, a side input held at the blocking state) stops the run: the
    chain delay would not be the delay of every stage.
    A clocked cell (the PFD) sits beside the chain, port to port: each clock on a block input
    and each output on a block output, neither the chain's own; its set pairs (clock port ->
    output port) are returned under "clocked". A cell of supply pins only (the tap) sits on no
    net: returned under "supply_only", not among "cells" (the cells simulated)."""
    text = re.sub(r"^`ifdef USE_POWER_PINS\n.*?^`endif\n", "", netlist.read_text(), flags=re.S | re.M)
    # the DCO ring and its observing buffer sit beside the chain, checked on their own
    ring = ring_of(netlist)
    insts = [i for i in instances(text, netlist) if not ring or i["name"] not in ring["instances"]]
    logic_of = {c: cell_logic(c) for c in sorted({i["cell"] for i in insts})}
    block_ports = ports(text)
    dirs = port_directions(text)
    ties = {}  # net -> (instance, cell, level)
    for i in insts:
        lg = logic_of[i["cell"]]
        if set(i["conn"]) - {"VDD", "VSS"} != set(lg["inputs"] + lg["outputs"]):
            fail(f"{netlist}: {i['name']} ({i['cell']}) connects {sorted(i['conn'])}; its signal pins are "
                 f"{sorted(lg['inputs'] + lg['outputs'])}")
        if not lg["inputs"]:
            for o, level in lg["levels"].items():
                ties[i["conn"][o]] = {"inst": i["name"], "cell": i["cell"], "pin": o, "net": i["conn"][o],
                                      "level": level}
    # cells of supply pins only (thr_tap): beside the chain, on no signal net
    supply_only = [{"inst": i["name"], "cell": i["cell"]} for i in insts
                   if not logic_of[i["cell"]]["inputs"] + logic_of[i["cell"]]["outputs"]]
    clocked = []
    for i in insts:
        lg = logic_of[i["cell"]]
        if not lg.get("clocked"):
            continue
        off = [f"{p} (net {i['conn'][p]})" for p in lg["inputs"]
               if dirs.get(i["conn"][p]) != "input" or i["conn"][p] == in_port] + \
              [f"{p} (net {i['conn'][p]})" for p in lg["outputs"]
               if dirs.get(i["conn"][p]) != "output" or i["conn"][p] == out_port]
        if off:
            fail(f"{netlist}: {i['name']} ({i['cell']}): {', '.join(off)} not on a block port of its direction "
                 f"(other than {in_port} and {out_port}): a clocked cell sits beside the chain, port to port")
        clocked.append({"inst": i["name"], "cell": i["cell"],
                        "sets": [{"clock_pin": c, "clock": i["conn"][c], "output_pin": o, "output": i["conn"][o]}
                                 for c, o in lg["sets"].items()]})
    stages, net, used, seen = [], in_port, set(), {in_port}
    while net != out_port:
        nxt = [(i, p) for i in insts for p in logic_of[i["cell"]]["inputs"] if i["conn"].get(p) == net]
        if len(nxt) != 1:
            fail(f"{netlist}: net {net} drives {len(nxt)} cell inputs; a chain stage drives one")
        i, pin = nxt[0]
        lg = logic_of[i["cell"]]
        arc = [a for a in lg["arcs"] if a["input"] == pin]
        if len(arc) != 1:
            fail(f"{netlist}: {i['name']} ({i['cell']}): {len(arc)} arcs from {pin}")
        arc = arc[0]
        side = {}
        for p, state in arc["side"].items():
            tie = ties.get(i["conn"].get(p))
            if not tie or tie["level"] != state:
                fail(f"{netlist}: {i['name']}.{p} (net {i['conn'].get(p)}) is not held at {state} by a tie cell: "
                     f"the arc {pin} -> {arc['output']} is not let through")
            side[p] = tie
            used.add(tie["net"])
        net = i["conn"][arc["output"]]
        if net in seen:
            fail(f"{netlist}: the chain loops at net {net}")
        seen.add(net)
        stages.append({"inst": i["name"], "cell": i["cell"], "input": pin, "output": arc["output"],
                       "in_net": i["conn"][pin], "out_net": net, "inverting": arc["sense"] == "negative_unate",
                       "side": {p: {"inst": t["inst"], "cell": t["cell"], "net": t["net"], "level": t["level"]}
                                for p, t in side.items()}})
    tie_ports = {n: t for n, t in ties.items() if n in block_ports}
    placed = {s["inst"] for s in stages} | {ties[n]["inst"] for n in used | set(tie_ports)} | \
        {c["inst"] for c in clocked} | {x["inst"] for x in supply_only}
    if set(ties) - used - set(tie_ports):
        fail(f"{netlist}: tie outputs {sorted(set(ties) - used - set(tie_ports))} drive nothing")
    off = sorted(i["name"] for i in insts if i["name"] not in placed)
    if off:
        fail(f"{netlist}: instances {off} are neither a chain stage nor a tie that holds one or drives a port")
    return {"in": in_port, "out": out_port, "ports": block_ports, "stages": stages,
            "ties": [ties[n] for n in sorted(ties)],
            "tie_ports": {n: {"inst": t["inst"], "cell": t["cell"], "level": t["level"]} for n, t in sorted(tie_ports.items())},
            "clocked": clocked, "supply_only": supply_only, "ring": ring,
            "cells": sorted({i["cell"] for i in insts} - {x["cell"] for x in supply_only})}


def ring_tcl(*args) -> str:
    """flow/block/dco_ring.tcl on the block's timing spec (the ring field); its output."""
    proc = subprocess.run([kit.tool("TCLSH"), str(HERE / "dco_ring.tcl"), args[0], S.TIMING_SPEC,
                           *[str(a) for a in args[1:]]], cwd=ROOT, capture_output=True, text=True)
    if proc.returncode != 0:
        fail(proc.stderr.strip())
    return proc.stdout


def ring_of(netlist: Path):
    """The DCO ring of a netlist (flow/block/dco_ring.tcl check; None for a spec without a
    ring field): its stages, nets, ports, and the instances kept out of the chain."""
    if not re.search(r"^dict set spec ring\b", (ROOT / S.TIMING_SPEC).read_text(), re.M):
        return None
    return json.loads(ring_tcl("check", netlist))


def describe(chain: dict) -> str:
    """The chain in one line: runs of one cell counted, side inputs named by their tie."""
    parts, prev, count = [], None, 0
    words = []
    for s in chain["stages"]:
        side = ", ".join(f"{p} from {t['cell']}" for p, t in s["side"].items())
        words.append(s["cell"] + (f" ({side})" if side else ""))
    for w in words + [None]:
        if w == prev:
            count += 1
            continue
        if prev is not None:
            parts.append(f"{count} x {prev}" if count > 1 else prev)
        prev, count = w, 1
    line = f"`{chain['in']}` -> " + " -> ".join(parts) + f" -> `{chain['out']}`"
    for n, t in chain["tie_ports"].items():
        line += f"; {t['cell']} -> `{n}`"
    for c in chain.get("clocked", []):
        clocks = ", ".join(f"`{s['clock']}`" for s in c["sets"])
        outs = ", ".join(f"`{s['output']}`" for s in c["sets"])
        line += f"; {clocks} -> {c['cell']} -> {outs}"
    return line


# ---------------------------------------------------------------- DEF checks
def def_checks(def_path: Path, t: dict, lef: Path) -> dict:
    """Rows (site, grid), followpin widths, the gaps between placed cells, and the SITEs of
    each row no cell or filler covers."""
    text = def_path.read_text()
    dbu = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))
    rows = [{"site": m[1], "x": int(m[2]) / dbu, "y": int(m[3]) / dbu, "orient": m[4], "sites": int(m[5]),
             "step": int(m[6]) / dbu}
            for m in re.findall(r"^ROW (\S+) (\S+) (\d+) (\d+) (\S+) DO (\d+) BY 1 STEP (\d+) 0", text, re.M)]
    specials = text[text.index("SPECIALNETS"):text.index("END SPECIALNETS")]
    followpins = [(layer, int(w) / dbu) for layer, w in
                  re.findall(r"(?:ROUTED|NEW) (\S+) (\d+) \+ SHAPE FOLLOWPIN", specials)]
    # placed cells by row, widths from the LEF
    sizes = {m[0]: float(m[1]) for m in re.findall(r"^MACRO (\S+).*?^\s+SIZE ([\d.]+) BY", lef.read_text(),
                                                      re.M | re.S)}
    comps = re.findall(r"^\s+- (\S+) (\S+) (?:\+ SOURCE \S+ )?\+ (?:PLACED|FIXED) \( (-?\d+) (-?\d+) \) (\S+)",
                       text, re.M)
    if len(comps) != int(re.search(r"^COMPONENTS (\d+) ;", text, re.M).group(1)):
        fail(f"{def_path}: not every component parsed")
    site_w = t["site_w"]
    gaps = []
    by_row = {}
    for name, master, x, y, _ in comps:
        by_row.setdefault(int(y) / dbu, []).append((int(x) / dbu, int(x) / dbu + sizes[master], name))
    for y, cells in by_row.items():
        cells.sort()
        for (_, x1, a), (x2, _, b) in zip(cells, cells[1:]):
            if x2 - x1 > 1e-6:
                gaps.append({"y": y, "left": a, "right": b, "sites": round((x2 - x1) / site_w, 3)})
    # the SITEs of each row that no component covers (filler_placement leaves none: every
    # row filled to its ends, specification, section 8.5)
    unfilled = []
    for r in rows:
        x0, x1 = r["x"], r["x"] + r["sites"] * r["step"]
        covered = sum(max(0.0, min(b, x1) - max(a, x0)) for a, b, _ in by_row.get(r["y"], []))
        left = round((x1 - x0 - covered) / site_w, 3)
        if left > 1e-6:
            unfilled.append({"y": r["y"], "sites": left})

    def on(v, pitch):
        return abs(v / pitch - round(v / pitch)) < 1e-6
    return {
        "rows": rows,
        "rows_site": sorted({r["site"] for r in rows}),
        "rows_on_grid": all(on(r["x"], site_w) and on(r["y"], t["track_pitch"]) and abs(r["step"] - site_w) < 1e-9
                            for r in rows),
        "followpins": [{"layer": la, "width_um": w} for la, w in followpins],
        "gaps": gaps,
        "one_site_gaps": sum(1 for g in gaps if abs(g["sites"] - 1) < 1e-6),
        "unfilled": unfilled, "unfilled_sites": round(sum(u["sites"] for u in unfilled), 3),
    }


# ---------------------------------------------------------------- sign-off
def block_cdl(raw: Path, lib_cdl: Path, dst: Path, masters=None) -> str:
    """The block subcircuit first, then the cells' (KIT_NOTES: masters first gives an empty
    schematic): all of lib_cdl, or only the .SUBCKTs of masters (the kit's CDL holds every
    kit cell). Returns the block subcircuit text."""
    text = raw.read_text()
    m = re.search(r"^\.SUBCKT (\S+).*?^\.ENDS.*?$", text, re.M | re.S)
    if not m:
        fail(f"{raw}: no .SUBCKT")
    cells = lib_cdl.read_text()
    if masters is not None:
        subs = []
        for name in sorted(masters):
            sub = re.search(rf"^\.SUBCKT {re.escape(name)}\s.*?^\.ENDS.*?$", cells, re.M | re.S | re.I)
            if not sub:
                fail(f"{lib_cdl}: no .SUBCKT {name}")
            subs.append(sub.group(0))
        cells = "\n\n".join(subs) + "\n"
    dst.write_text(f"* {m.group(1)} block: OpenROAD write_cdl, then the cells' CDL ({lib_cdl.name})\n"
                   + m.group(0) + "\n\n" + cells)
    return m.group(0)


# ---------------------------------------------------------------- simulation
def subckt_pins(netlist: Path, cell: str) -> list:
    try:
        return spice.subckt_pins(netlist, cell)
    except (ValueError, FileNotFoundError) as e:
        fail(str(e))


def instance(name: str, cell: str, pins: list, conn: dict, where: Path) -> str:
    missing = [p for p in pins if p not in conn]
    if missing or set(conn) - set(pins):
        fail(f"{where}: .subckt {cell} pins {' '.join(pins)} do not match {' '.join(conn)}")
    return f"{name} {' '.join(conn[p] for p in pins)} {cell}"


# The PFD's windows in chain_tran.sp (its .param tclk, tlag): the clocks' levels from the start
# of each window on, the first clock's and the second's (1 high, 0 low); the first clock's set
# edge is measured from window 2 on, the second's from window 5 on; the run ends a window after
# the last edge.
PFD_WINDOWS = [(1, 1), (0, 0), (1, 0), (1, 1), (0, 0), (0, 1), (1, 1)]
PFD_SET_WINDOW = (2, 5)


def pfd_timing() -> tuple:
    """(tclk, tlag) in ps: chain_tran.sp's .param line, the one place they are set."""
    m = re.search(r"^\.param tclk=([\d.]+)p tlag=([\d.]+)p\s*$", (HERE / "chain_tran.sp").read_text(), re.M)
    if not m:
        fail(f"{HERE / 'chain_tran.sp'}: no line .param tclk=...p tlag=...p")
    return float(m.group(1)), float(m.group(2))


def pfd_stimulus(chain: dict) -> dict:
    """Sources on the clocked cells' clock ports (PFD_WINDOWS, each ramp its port clock's
    transition / 0.6) and loads on their outputs, from the timing spec; the .meas lines of each
    set edge (clock port rises -> its output rises, 50 %-50 %) and of the outputs' levels before
    each measured edge and at the end of the run."""
    spec = S.timing_spec()
    lines, meas = [], []
    for c in chain.get("clocked", []):
        for k, s in enumerate(c["sets"]):
            clk, out = s["clock"], s["output"]
            if clk not in spec["port_clocks"] or out not in spec["clocked_outputs"]:
                fail(f"{S.TIMING_SPEC}: {c['inst']} ({c['cell']}) is clocked by port {clk} and drives port {out}: "
                     f"fields port_clocks.{clk} and clocked_outputs.{out} must time them")
            if spec["clocked_outputs"][out]["clock"] != clk:
                fail(f"{S.TIMING_SPEC}: field clocked_outputs.{out}.clock = '{spec['clocked_outputs'][out]['clock']}': "
                     f"{c['inst']} ({c['cell']}) sets {out} on the edges of {clk}")
            ramp = spec["port_clocks"][clk]["transition_ps"] / 0.6
            pts, level = ["0 0"], 0
            for w, levels in enumerate(PFD_WINDOWS):
                if levels[k] != level:
                    pts.append(f"{{tclk+{w}*tlag}} {{{level}*vdd}} {{tclk+{w}*tlag+{ramp:g}p}} {{{levels[k]}*vdd}}")
                    level = levels[k]
            lines += [f"V{clk} {clk} 0 PWL({' '.join(pts)})",
                      f"Cload_{out} {out} 0 {spec['clocked_outputs'][out]['load_ff']:g}f"]
            w = PFD_SET_WINDOW[k]
            meas += [f".meas tran pfd_{clk}_{out} TRIG v({clk}) VAL={{vdd/2}} RISE=1 TD={{tclk+{w}*tlag}} "
                     f"TARG v({out}) VAL={{vdd/2}} RISE=1 TD={{tclk+{w}*tlag}}"]
        for s in c["sets"]:
            for w in PFD_SET_WINDOW:
                meas.append(f".meas tran vpfd_{s['output']}_w{w} FIND v({s['output']}) AT={{tclk+{w}*tlag}}")
            meas.append(f".meas tran vpfd_{s['output']}_end FIND v({s['output']}) AT={{tclk+{len(PFD_WINDOWS)}*tlag}}")
    return {"lines": "\n".join(lines), "meas": "\n".join(meas)}


def pfd_figures(v: dict, chain: dict) -> dict:
    """The PFD's measured edges (ps) and output levels (V) of one run, by instance."""
    out = {}
    for c in chain.get("clocked", []):
        out[c["inst"]] = {
            "edges_ps": {f"{s['clock']}->{s['output']}": round(v[f"pfd_{s['clock']}_{s['output']}".lower()] * 1e12, 3)
                         for s in c["sets"]},
            "levels_before_v": {s["output"]: [round(v[f"vpfd_{s['output']}_w{w}".lower()], 4) for w in PFD_SET_WINDOW]
                                for s in c["sets"]},
            "levels_end_v": {s["output"]: round(v[f"vpfd_{s['output']}_end".lower()], 4) for s in c["sets"]}}
    return out


def deck(includes, chain, meas, slew_ps, stop_ps, clocks="") -> str:
    lines = (HERE / "chain_tran.sp").read_text().splitlines()
    subs = {"@INCLUDES@": "\n".join(f".include {p}" for p in includes), "@CHAIN@": chain,
            "@MEAS@": meas, "@CORNER@": S.CORNER, "@SLEW@": f"{slew_ps:g}",
            "@LOAD@": f"{S.bench()['load_ff']:g}", "@STOP@": f"{stop_ps:g}", "@CLOCKS@": clocks}
    out = []
    for ln in lines:
        if not ln.startswith("*"):  # the header names the placeholders: leave it alone
            for k, v in subs.items():
                ln = ln.replace(k, v)
        out.append(ln)
    return "\n".join(out) + "\n"


def polarity(v: dict) -> dict:
    vdd = 1.2
    start, end = v["vout_start"], v["vout_end"]
    rises = start < 0.1 * vdd and end > 0.9 * vdd
    return {"vout_start_v": round(start, 4), "vout_end_v": round(end, 4), "out_rises": rises}


def simulate(block_spice: Path, cell_spice: dict, chain: dict, out: Path, top: str) -> dict:
    slew = S.bench()["slew_ps"]  # the block's timing spec, as the SDC's set_input_transition
    # the chain's edge settles well before tclk; with a clocked cell the run ends a window after
    # its last edge
    tclk, tlag = pfd_timing()
    stop = tclk + len(PFD_WINDOWS) * tlag + 20.0 if chain.get("clocked") else 1500.0
    pfd = pfd_stimulus(chain)
    # post-route: the extracted block as one instance; every port on the node of its name,
    # and each tie port's level at the end of the run
    pins = subckt_pins(block_spice, top)
    conn = {**{p: p for p in chain["ports"]}, "VDD": "vdd", "VSS": "0"}
    # the DCO ring held still: its supply and trim ports at 0 V (its own runs: dco_ring.tcl sim)
    ring = chain.get("ring")
    held = ring["held_in_chain_runs_v"] if ring else {}
    if ring:
        conn[ring["supply"]] = ring["supply"]
    line = instance("Xblock", top, pins, conn, block_spice)
    tie_meas = "\n".join(f".meas tran vtie_{n} FIND v({n}) AT={stop:g}p" for n in chain["tie_ports"])
    holds = "".join(f"\nVhold_{n} {n} 0 {v:g}" for n, v in held.items())
    v = spice.run(deck([block_spice], line, tie_meas + "\n" + pfd["meas"], slew, stop, pfd["lines"] + holds),
                  out / "post_route", "chain")
    if chain.get("clocked") and v["tchain"] * 1e12 + 100.0 + slew / 0.6 >= tclk:
        fail(f"the chain's edge (in at 100 ps, out {v['tchain'] * 1e12:.1f} ps later) runs into the PFD's windows "
             f"from {tclk:g} ps on ({HERE / 'chain_tran.sp'}: .param tclk)")
    post = {"tchain_ps": round(v["tchain"] * 1e12, 3), **polarity(v),
            "tie_ports_v": {n: round(v[f"vtie_{n}".lower()], 4) for n in chain["tie_ports"]},
            "clocked": pfd_figures(v, chain)}

    # cell level: the cells' own extracted netlists, no routing, on the netlist's own nets;
    # each stage's delay from its input's edge to its output's (the arc's sense sets the edges)
    lines, meas = [], []
    for i, s in enumerate(chain["stages"]):
        conn = {s["input"]: s["in_net"], s["output"]: s["out_net"], "VDD": "vdd", "VSS": "0",
                **{p: t["net"] for p, t in s["side"].items()}}
        lines.append(instance(f"X{s['inst']}", s["cell"], subckt_pins(cell_spice[s["cell"]], s["cell"]), conn,
                              cell_spice[s["cell"]]))
    for t in chain["ties"]:
        lines.append(instance(f"X{t['inst']}", t["cell"], subckt_pins(cell_spice[t["cell"]], t["cell"]),
                              {t["pin"]: t["net"], "VDD": "vdd", "VSS": "0"}, cell_spice[t["cell"]]))
    for c in chain.get("clocked", []):
        conn = {"VDD": "vdd", "VSS": "0", **{s["clock_pin"]: s["clock"] for s in c["sets"]},
                **{s["output_pin"]: s["output"] for s in c["sets"]}}
        lines.append(instance(f"X{c['inst']}", c["cell"], subckt_pins(cell_spice[c["cell"]], c["cell"]), conn,
                              cell_spice[c["cell"]]))
    edge = "RISE"
    for i, s in enumerate(chain["stages"]):
        out_edge = {"RISE": "FALL", "FALL": "RISE"}[edge] if s["inverting"] else edge
        meas.append(f".meas tran td{i} TRIG v({s['in_net']}) VAL={{vdd/2}} {edge}=1 "
                    f"TARG v({s['out_net']}) VAL={{vdd/2}} {out_edge}=1")
        edge = out_edge
    includes = sorted(set(str(cell_spice[c]) for c in chain["cells"]))
    v = spice.run(deck(includes, "\n".join(lines), "\n".join(meas + [pfd["meas"]]), slew, stop, pfd["lines"]),
                  out / "cell_level", "chain")
    stages = [round(v[f"td{i}"] * 1e12, 3) for i in range(len(chain["stages"]))]
    cell = {"stage_ps": stages, "sum_ps": round(sum(stages), 3), "tchain_ps": round(v["tchain"] * 1e12, 3),
            **polarity(v), "clocked": pfd_figures(v, chain)}
    spec = S.timing_spec()
    clocked = {c["inst"]: {
        "cell": c["cell"], "tclk_ps": tclk, "tlag_ps": tlag,
        "transition_ps": {s["clock"]: spec["port_clocks"][s["clock"]]["transition_ps"] for s in c["sets"]},
        "load_ff": {s["output"]: spec["clocked_outputs"][s["output"]]["load_ff"] for s in c["sets"]},
        "ratio": {e: round(d / cell["clocked"][c["inst"]]["edges_ps"][e], 4)
                  for e, d in post["clocked"][c["inst"]]["edges_ps"].items()}} for c in chain.get("clocked", [])}
    return {"corner": S.CORNER, "temp_c": 27, "vdd_v": 1.2, "load_ff": S.bench()["load_ff"], "slew_ps": slew,
            "timing_spec": S.TIMING_SPEC, "ring_held_v": held,
            "post_route": post, "cell_level": cell,
            "ratio": round(post["tchain_ps"] / cell["sum_ps"], 4), "clocked": clocked}


# The block's supply nets: the rails' and the DCO ring's analog supply (no signal's wire C).
SUPPLIES = ("VDD", "VSS", "VDDA")


def wire_caps(block_spice: Path, top: str) -> dict:
    """Capacitance the block level adds per signal net (sum of its top-level C lines, coupling
    included; Magic's hierarchical corrections can be negative)."""
    text = block_spice.read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(top)}\b.*?^\.ends", text, re.M | re.S | re.I)
    caps = {}
    for a, b, c in re.findall(r"^C\d+\s+(\S+)\s+(\S+)\s+([-\d.eE+]+)f?\s*$", m.group(0), re.M):
        for n in (a, b):
            if n not in SUPPLIES:
                caps.setdefault(n, []).append(float(c))
    # sorted before summing: Magic's line order varies from run to run
    return {n: round(sum(sorted(c)), 3) for n, c in sorted(caps.items())}


# ---------------------------------------------------------------- place, route, sign off
def route_and_signoff(block: dict, t: dict, views: dict, out: Path, defines: dict = None,
                      placed_cdl_only: bool = False) -> dict:
    """Steps shared by every block (block: a dict of flow/block/settings.py, CHAIN or LINE;
    t: its grid, S.template() or S.kit_grid()): place and route with pnr.tcl, the placed rows
    checked, the GDS streamed with the cells' GDS merged in, DRC (full deck, density off),
    LVS (deep, top ports checked) against the block CDL.
    Writes OUT/TOP.{def,odb,v,gds,cdl}; returns {pnr, def, drc, lvs}."""
    top = block["top"]
    res = {}
    # 1. place and route
    netlist = netlist_for_openroad(block["netlist"], out / f"{top}.v.in", defines)
    copies = kit_copies(out)
    settings_tcl = out / "settings.tcl"
    settings_tcl.write_text(S.tcl_settings(t, views, netlist, out, block))
    env = dict(os.environ, THR_BLOCK_SETTINGS=str(settings_tcl), OMP_WAIT_POLICY="passive",
               OMP_NUM_THREADS=str(S.THREADS))
    run([kit.tool("OPENROAD"), "-exit", "-no_init", HERE / "pnr.tcl"], out / "pnr.log", env=env, cwd=out)
    pnr = json.loads((out / "pnr.json").read_text())
    log = (out / "pnr.log").read_text()
    taps = 0
    if block["tap_master"]:
        m = re.search(r"Inserted (\d+) tapcells", log)
        if not m:
            fail(f"no tapcell count in {out / 'pnr.log'}")
        taps = int(m.group(1))
    die, core = pnr["die_um"], pnr["core_um"]
    core_area = (core[2] - core[0]) * (core[3] - core[1])
    fillers = {m: n for m, n in pnr["masters"].items() if m in pnr["spacer_masters"]}
    if set(fillers) - set(block.get("fillers", [])):
        fail(f"placed CORE SPACER cells {sorted(fillers)} that the block's fillers {block.get('fillers', [])} "
             "do not name")
    res["pnr"] = {"drvs": pnr["drvs"], "masters": pnr["masters"], "taps_inserted": taps,
                  "fillers": fillers, "filler_area_um2": pnr["filler_area_um2"],
                  "die_um": die, "core_um": core,
                  "die_area_um2": round((die[2] - die[0]) * (die[3] - die[1]), 4),
                  "core_area_um2": round(core_area, 4), "cell_area_um2": pnr["cell_area_um2"],
                  "utilisation": round(pnr["cell_area_um2"] / core_area, 4)}
    if "ring" in pnr:
        res["pnr"]["ring"] = pnr["ring"]
    res["def"] = def_checks(out / f"{top}.def", t, views["lef"])

    # 2. GDS of the routed block, cells merged in
    lefs = ["--lef", views["tech_lef"], "--lef", views["lef"]]
    gds = out / f"{top}.gds"
    run([kit.klayout_python(), HERE / "stream.py", "--lyt", copies["lyt"], "--def", out / f"{top}.def", *lefs,
         "--gds", views["gds"], "--top", top, "--out", gds], out / "stream.log")

    # 3. DRC (full deck, extra rules on, density off) on the routed GDS
    res["drc"] = signoff.drc(gds, top, out / "drc", threads=block.get("drc_threads", 1))

    # 4. LVS against the block CDL
    cdl = out / f"{top}.cdl"
    # placed_cdl_only: the cells' CDL holds many more cells than the block places (the kit's)
    block_cdl(out / f"{top}.raw.cdl", views["cdl"], cdl, pnr["masters"] if placed_cdl_only else None)
    res["lvs"] = signoff.lvs(gds, cdl, top, out / "lvs", deep=True)
    return res


# ---------------------------------------------------------------- a block of another flow
def signoff_main(argv):
    """route_and_signoff for a block a driver of another flow describes in a JSON file
    (flow/synth/synth_block.tcl: the synthesized block), with the library's views:

        python3 flow/block/run.py signoff --block B.json --out DIR

    B.json: a block dict as settings.py's (its netlist a path, pin_sides and fillers as
    there; place_density and drc_threads when not the defaults). Writes DIR/signoff.json.
    --lef/--cdl/--gds: provisional views, as for the chain (development only: signoff.json
    names them)."""
    ap = argparse.ArgumentParser(prog="run.py signoff")
    ap.add_argument("--block", required=True)
    ap.add_argument("--out", required=True)
    for k in ("lef", "cdl", "gds"):
        ap.add_argument(f"--{k}", help=f"provisional library {k.upper()} (development only)")
    a = ap.parse_args(argv)
    kit.kit_dir()
    block = json.loads(Path(a.block).read_text())
    block["netlist"] = Path(block["netlist"]).resolve()
    out = Path(a.out).resolve()
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    views = {k: Path(f()).resolve() for k, f in S.VIEWS.items()}
    provisional = [k for k in ("lef", "cdl", "gds") if getattr(a, k)]
    views.update({k: Path(getattr(a, k)).resolve() for k in provisional})
    for k, p in views.items():
        if not p.is_file():
            fail(f"{k}: {p} is missing (make builds the library views first)")
    res = {"top": block["top"], "provisional_views": provisional,
           "views": {k: str(p.relative_to(ROOT)) if p.is_relative_to(ROOT) else str(p) for k, p in views.items()}}
    res.update(route_and_signoff(block, S.template(), views, out))
    (out / "signoff.json").write_text(json.dumps(res, indent=1) + "\n")


# ---------------------------------------------------------------- main
def main():
    if sys.argv[1:2] == ["signoff"]:
        return signoff_main(sys.argv[2:])
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--out", required=True)
    ap.add_argument("--report", required=True)
    ap.add_argument("--lef", help="provisional library LEF (development only)")
    ap.add_argument("--cdl", help="provisional library CDL (development only)")
    ap.add_argument("--gds", help="provisional library GDS (development only)")
    ap.add_argument("--cell-spice", action="append", default=[], metavar="CELL=PATH",
                    help="provisional extracted netlist of a cell (development only)")
    a = ap.parse_args()

    kit.kit_dir()
    out = Path(a.out).resolve()
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    views = {k: Path(f()).resolve() for k, f in S.VIEWS.items()}
    provisional = []
    for k in ("lef", "cdl", "gds"):
        if getattr(a, k):
            views[k] = Path(getattr(a, k)).resolve()
            provisional.append(k)
    spec = S.timing_spec()
    chain = chain_of(S.NETLIST, spec["input"]["port"], spec["output"]["port"])
    cell_spice = {c: (ROOT / S.CELL_SPICE.format(cell=c)).resolve() for c in chain["cells"]}
    for kv in a.cell_spice:
        c, p = kv.split("=", 1)
        cell_spice[c] = Path(p).resolve()
        provisional.append(f"spice:{c}")
    for k, p in list(views.items()) + list(cell_spice.items()):
        if not p.is_file():
            fail(f"{k}: {p} is missing (make builds the library views and the cells first)")

    top = S.TOP
    t = S.template()
    res = {"top": top, "provisional_views": provisional, "chain": chain, "chain_line": describe(chain),
           "views": {k: str(p.relative_to(ROOT)) if p.is_relative_to(ROOT) else str(p) for k, p in views.items()},
           "template": t, "settings": {"core_sites": S.CORE_SITES, "core_rows": S.CORE_ROWS,
                                       "signal_layers": S.SIGNAL_LAYERS, "strap_layer": S.STRAP_LAYER,
                                       "strap_w_um": S.STRAP_W, "seed": S.SEED}}

    # 1-4. place and route, GDS, DRC, LVS
    res.update(route_and_signoff(S.CHAIN, t, views, out))
    die = res["pnr"]["die_um"]
    gds, cdl = out / f"{top}.gds", out / f"{top}.cdl"

    # 5. fill (the kit's filler macros inside a temporary EdgeSeal ring around the die), then
    #    DRC with density on and every density figure measured
    filled = out / f"{top}.filled.gds"
    run([kit.tool("KLAYOUT"), "-zz", "-r", HERE / "seal_fill.py", "-rd", f"macros={kit.klayout_tech() / 'macros'}",
         "-rd", "die=" + " ".join(f"{v:g}" for v in die), "-rd", f"out={filled}",
         "-rd", f"counts={out / 'fill.json'}", gds], out / "fill.log")
    res["fill"] = {"tool": "the kit's filler macros (libs.tech/klayout/tech/macros/sg13g2_filler_ActGatP, "
                           "_Metal, _TopMetal.lym)",
                   "region": "the die, marked by an EdgeSeal (39/0) ring drawn around it for the fill and "
                             "removed after",
                   "shapes": json.loads((out / "fill.json").read_text())}
    res["drc_density"] = signoff.drc(filled, top, out / "drc_density", density=True, threads=S.DRC_MP)
    # fill must not join what LVS keeps apart
    res["lvs_filled"] = signoff.lvs(filled, cdl, top, out / "lvs_filled", deep=True)
    run([kit.klayout_python(), HERE / "density.py", "--gds", filled, "--top", top, "--rules", rules.source(),
         "--out", out / "density.json"], out / "density.log")
    dens = json.loads((out / "density.json").read_text())
    # the deck's own figure for every rule it flagged must be ours
    for rule, ratios in res["drc_density"]["marker_ratio_pct"].items():
        if rule in dens["rules"] and any(abs(r - dens["rules"][rule]["measured_pct"]) > 0.01 for r in ratios):
            fail(f"density {rule}: the deck says {ratios} %, density.py {dens['rules'][rule]['measured_pct']} %")
        if rule in dens["rules"] and dens["rules"][rule]["met"]:
            fail(f"density {rule}: flagged by the deck but measured as met")
    for rule, d in dens["rules"].items():
        d["flagged_by_deck"] = rule in res["drc_density"]["violations"]
        if d.get("window_fits_chip") is False:
            continue  # the deck cannot flag a window larger than the block (density.py)
        if d["flagged_by_deck"] == d["met"]:
            fail(f"density {rule}: deck flagged={d['flagged_by_deck']} but measured met={d['met']}")
    res["density"] = dens
    res["drc_filled_non_density"] = {r: n for r, n in res["drc_density"]["violations"].items()
                                     if r not in dens["rules"]}

    # 6. post-route simulation beside the cell-level chain
    block_spice = extract(gds, top, out / "extract")
    res["wire_c_ff"] = wire_caps(block_spice, top)
    res["sim"] = simulate(block_spice, cell_spice, chain, out / "sim", top)

    # 7. the DCO ring (flow/block/dco_ring.tcl): its supply apart from VDD in the netlist the
    #    block LVS extracted from the layout; its post-route runs at each code of the spec; its
    #    report section, beside the cell bench (required but with provisional views)
    if chain["ring"]:
        apart = out / "ring_apart.json"
        apart.write_text(ring_tcl("apart", out / "lvs", top))
        ring_tcl("sim", S.NETLIST, block_spice, top, out / "ring_sim")
        res["ring"] = {"apart": json.loads(apart.read_text()),
                       "sim": json.loads((out / "ring_sim" / "ring_sim.json").read_text()),
                       "placed": res["pnr"]["ring"],
                       "section": ring_tcl("report", out / "ring_sim" / "ring_sim.json", apart,
                                           *(["provisional"] if provisional else []))}

    (out / "block.json").write_text(json.dumps(res, indent=1) + "\n")
    report(res, Path(a.report))


# ---------------------------------------------------------------- report
def volts(v: float) -> str:
    """A level to the mV, a rounded -0 printed as 0."""
    return f"{round(v, 3) + 0.0:.3f}"


def report(r: dict, path: Path):
    p, d, s = r["pnr"], r["def"], r["sim"]
    L = ["# Routed block: thr_chain", ""]
    if r["provisional_views"]:
        L += [f"**Provisional views** ({', '.join(r['provisional_views'])}): these figures are not the library's.", ""]
    L += [r["chain_line"] + " (block/thr_chain.v), placed and routed with plain",
          "OpenROAD from the kit's tech LEF and lib/thrumline.lef; GDS by KLayout from the DEF with",
          "build/lib/thrumline.gds merged in. Written by flow/block/run.py; figures in build/block/block.json.", "",
          "## Placement and routing", "",
          "| figure | value |", "|---|---|"]
    L += [f"| cells: {m} | {n} |" for m, n in sorted(p["masters"].items()) if m not in p["fillers"]]
    L += [f"| fillers: {m} | {n} |" for m, n in sorted(p["fillers"].items())]
    fp_w = ", ".join(sorted({f"{f['width_um']:g}" for f in d["followpins"]}))
    L += [f"| taps inserted (tapcell, thr_tap, at most LU.b apart) | {p['taps_inserted']} |",
          f"| taps of the netlist (supply pins only) | {len(r['chain']['supply_only'])} |",
          f"| filler area (filler_placement, CORE SPACER) | {p['filler_area_um2']:g} um2 |",
          f"| die | {p['die_um'][2] - p['die_um'][0]:g} x {p['die_um'][3] - p['die_um'][1]:g} um = {p['die_area_um2']:g} um2 |",
          f"| core | {p['core_um'][2] - p['core_um'][0]:g} x {p['core_um'][3] - p['core_um'][1]:g} um = {p['core_area_um2']:g} um2 |",
          f"| cell area | {p['cell_area_um2']:g} um2 |",
          f"| utilisation (cell area / core area) | {100 * p['utilisation']:.1f} % |",
          f"| rows | {len(d['rows'])} on SITE {', '.join(d['rows_site'])}, on the 0.48 x 0.42 grid: {'yes' if d['rows_on_grid'] else 'NO'} |",
          f"| Metal1 followpins | {len(d['followpins'])}, width {fp_w} um (template rail_w {r['template']['rail_w']:g}) |",
          f"| one-site gaps between cells | {d['one_site_gaps']} |",
          f"| SITEs of the rows left unfilled | {d['unfilled_sites']:g} |",
          f"| detailed-route violations | {p['drvs']} |", "",
          "## Sign-off (the kit's KLayout decks)", "",
          "| check | verdict |", "|---|---|",
          f"| DRC, full deck with extra rules, routed GDS | {'clean' if r['drc']['clean'] else 'FAIL ' + json.dumps(r['drc']['violations'])} |",
          f"| LVS (deep, top ports checked) against the block CDL | {'match' if r['lvs']['match'] else 'MISMATCH'} |",
          f"| LVS of the filled GDS | {'match' if r['lvs_filled']['match'] else 'MISMATCH'} |",
          f"| DRC of the filled GDS, non-density rules | {'clean' if not r['drc_filled_non_density'] else 'FAIL ' + json.dumps(r['drc_filled_non_density'])} |",
          "", "## Density after fill", "",
          f"Fill: {r['fill']['tool']}, run in KLayout on the routed GDS; fill region {r['fill']['region']} "
          "(the block carries no EdgeSeal). Fill shapes "
          + ", ".join(f"{k} {v}" for k, v in r["fill"]["shapes"].items()) + ".",
          f"Chip area for density: {r['density']['chip_source']}, {r['density']['chip_area_um2']:g} um2. "
          "Window rules (AFil.g2/g3, MnFil.h/k): measured over the worst window of the deck's grid clipped to "
          "the block; a block smaller than one window is its own window. The kit deck keeps only failing "
          "windows that lie inside the chip, so it cannot flag a window rule on a block smaller than the window: "
          "its silence there is not a pass, and the measured figure is the one judged.", "",
          "| rule | layer | required | measured | met | flagged by the kit deck |", "|---|---|---|---|---|---|"]
    for rule, x in r["density"]["rules"].items():
        req = f"{'>=' if x['kind'] == 'min' else '<='} {x['required_pct']:g} %"
        flag = "yes" if x["flagged_by_deck"] else "no"
        if x.get("window_fits_chip") is False:
            flag += " (window larger than the block)"
        L.append(f"| {rule} | {x['layer']} | {req} | {x['measured_pct']:.3f} % | {'yes' if x['met'] else 'no'} | {flag} |")
    pr, cl = s["post_route"], s["cell_level"]
    L += ["", "## Chain delay", "",
          f"{s['corner']}, {s['temp_c']} C, VDD {s['vdd_v']:g} V, input 20-80 % {s['slew_ps']:g} ps, "
          f"{s['load_ff']:g} fF on out, rising edge on in (50 %-50 %).", "",
          "| chain | out | delay |", "|---|---|---|",
          f"| post-route (Magic C extraction of the routed GDS) | {'rises' if pr['out_rises'] else 'DOES NOT RISE'} "
          f"({pr['vout_start_v']:.3f} -> {pr['vout_end_v']:.3f} V) | {pr['tchain_ps']:.1f} ps |",
          f"| cell level (cells' own extracted netlists, no routing): sum of stage delays | "
          f"{'rises' if cl['out_rises'] else 'DOES NOT RISE'} | {cl['sum_ps']:.1f} ps |",
          f"| ratio post-route / cell-level sum | | {s['ratio']:.3f} |", "",
          "Stage delays, cell level (ps): " + ", ".join(f"{x:.1f}" for x in cl["stage_ps"]) + ".", ""]
    if pr["tie_ports_v"]:
        L += ["Tie outputs on ports, post-route, at the end of the run: "
              + ", ".join(f"`{n}` ({r['chain']['tie_ports'][n]['cell']}, logic {r['chain']['tie_ports'][n]['level']}) "
                          f"{volts(vv)} V" for n, vv in pr["tie_ports_v"].items()) + ".", ""]
    L += [
          "Capacitance the routing adds per signal net (top-level C of the extracted block, fF; a name "
          "INST/a_X_Y# is a cell's internal node, coupled to the routing that passes over the cell): "
          + ", ".join(f"{n} {c:.3f}" for n, c in r["wire_c_ff"].items()) + ".", ""]
    for inst, c in s.get("clocked", {}).items():
        po, ce = pr["clocked"][inst], cl["clocked"][inst]
        sets = next(x["sets"] for x in r["chain"]["clocked"] if x["inst"] == inst)
        clocks, outs = [x["clock"] for x in sets], [x["output"] for x in sets]
        L += ["## Phase-frequency detector", "",
              f"{', '.join(f'`{k}`' for k in clocks)} -> {c['cell']} ({inst}) -> "
              f"{', '.join(f'`{o}`' for o in outs)}, "
              f"in the chain's runs: {s['corner']}, {s['temp_c']} C, VDD {s['vdd_v']:g} V, clocks 20-80 % "
              + ", ".join(f"{k} {c['transition_ps'][k]:g} ps" for k in clocks) + ", "
              + ", ".join(f"{c['load_ff'][x['output']]:g} fF on {x['output']}" for x in sets)
              + f" ({s['timing_spec']}). From {c['tclk_ps']:g} ps on (the chain settled), windows of "
              f"{c['tlag_ps']:g} ps: both clocks rise (a PFD's state is unknown until both flip-flops have fired), "
              f"fall; {clocks[0]} rises with {clocks[1]} low, then {clocks[1]} (the reset); both fall; {clocks[1]} "
              f"rises with {clocks[0]} low, then {clocks[0]}. Rising edges, 50 %-50 %.", "",
              "| edge | post-route | cell level (its own extracted netlist, no routing) | ratio post-route / cell level |",
              "|---|---|---|---|"]
        for x in sets:
            e = f"{x['clock']}->{x['output']}"
            L.append(f"| `{x['clock']}` -> `{x['output']}` ({x['clock_pin']}->{x['output_pin']}) | "
                     f"{po['edges_ps'][e]:.1f} ps | {ce['edges_ps'][e]:.1f} ps | {c['ratio'][e]:.3f} |")
        L += ["", "Outputs before each measured edge and at the end of the run (the reset clears both), post-route: "
              + "; ".join(f"`{o}` " + ", ".join(volts(vv) for vv in po["levels_before_v"][o])
                          + f", {volts(po['levels_end_v'][o])} V" for o in po["levels_end_v"]) + ".", ""]
    if r.get("ring"):
        L += [r["ring"]["section"].rstrip("\n"), ""]
    path.write_text("\n".join(L))


if __name__ == "__main__":
    main()
