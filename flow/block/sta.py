"""Timing of the routed block thr_chain: OpenRCX parasitics, OpenSTA at every corner of the
block's timing spec, and the SDF in an iverilog gate-level simulation.

    python3 flow/block/sta.py --block build/block --out build/block_sta --report reports/block_timing.md

Reads block/thr_chain.spec.tcl (the timing conditions, checked by flow/block/block_spec.tcl),
the routed block of `make block` (BLOCK/thr_chain.odb, thr_chain.v, block.json, and the Magic
extraction BLOCK/extract/thr_chain.spice), each corner's Liberty (lib/*.lib) and
lib/thrumline.v. Steps:
  1. the RC data of the kit and the flow platform, checked (not assumed);
  2. per RC set of the spec: OpenRCX (flow/block/rcx.tcl) with a run-time copy of its rules
     -> OUT/rc/SET/thr_chain.spef;
  3. the SDC from the spec -> OUT/thr_chain.sdc;
  4. per corner: OpenSTA (flow/block/sta.tcl) with the corner's Liberty and its RC set's SPEF
     -> OUT/CORNER/sta.rpt (what STA applied, the in -> out paths, the PFD's set paths from its
     port clocks with report_dcalc of each arc, the clock pins' pulse widths), the SDF at the
     compare corner;
  5. the SDF check: iverilog -gspecify -ginterconnect on the block netlist and our Verilog
     views with $sdf_annotate (the chain's edge, then the PFD's set edges), the same without
     SDF (the views' own specify delays), and with SDF but without -ginterconnect;
  6. diagnostics at the compare corner that split the STA-vs-SPICE error: STA with no
     parasitics (against the ngspice chain of the cells' own netlists, no routing); STA with
     the Magic extraction's net capacitances (the post-route ngspice's own wires); the
     post-route ngspice deck once more with its coupling capacitors grounded (as STA counts
     them); and, for the record, OpenRCX and STA with the kit's other rules (not used).
Writes OUT/block_sta.json and the report. The parsers and the comparison with the spec are
functions here that the tests call on STA's own report text."""
import argparse
import hashlib
import json
import os
import re
import shutil
import struct
import subprocess
import sys
from pathlib import Path

sys.dont_write_bytecode = True  # no flow/block/__pycache__: the Makefile lists flow/block/* as prerequisites
HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))
import settings as S  # noqa: E402
import gates  # noqa: E402
import kit  # noqa: E402
import spice  # noqa: E402
from run import run  # noqa: E402  (the block flow's: runs a tool, keeps its log, stops on failure)

DIGITS = 6              # report, SDC and SDF digits: 1e-6 ns = 1 fs, 1e-6 pF = 1 aF
PLATFORM = "platforms/ihp-sg13g2"   # under $FLOW_HOME
KIT_RCX = "libs.tech/librelane/openrcx"  # under the kit
T_EDGE_NS = 5.0         # the input edge in the SDF simulation (after the chain settles from time 0)
T_CLK_NS = 8.0          # the PFD's first set edge in the SDF simulation (after the chain's edge)
T_STOP_NS = 20.0
# The simulation without $sdf_annotate: the views' specify delays stand, each the typical
# Liberty's arc at the point its file's header states; no wire has a delay.
NO_SDF_ROW = "without SDF (the views' specify delays, typical Liberty at each header's point)"
VIEWS_V = kit.fresh("lib/thrumline.v")   # the cells' Verilog views (--verilog: a provisional one)


def fail(msg):
    raise SystemExit(f"block_sta: {msg}")




def rel(p: Path) -> str:
    """A path for the report and the JSON: repository-relative, else named by its root."""
    p = Path(os.path.abspath(p))  # a symbolic link keeps its own name
    for name, root in (("", ROOT), ("$FLOW_HOME/", flow_home()), ("$PDK_ROOT/", kit.kit_dir().parent)):
        if p.is_relative_to(root):
            return name + str(p.relative_to(root))
    return str(p)


def flow_home() -> Path:
    fh = os.environ.get("FLOW_HOME")
    if not fh:
        fail("FLOW_HOME is not set (the OpenROAD-flow-scripts flow folder that holds platforms/ihp-sg13g2)")
    return Path(fh).resolve()


def md5(p: Path) -> str:
    return hashlib.md5(p.read_bytes()).hexdigest()


def tcl_cfg(cfg: dict) -> str:
    return "".join(f"set cfg({k}) {{{v}}}\n" for k, v in cfg.items())


# ---------------------------------------------------------------- 1. RC data
def density_models(rules: Path) -> list:
    """The process models (DensityModel N) an OpenRCX rules file holds."""
    return sorted({int(m) for m in re.findall(r"^DensityModel\s+(\d+)\s*$", rules.read_text(), re.M)})


def rc_data() -> dict:
    """What RC data exists, read from the files: the platform's rules, setRC.tcl, and the kit's
    OpenRCX folder."""
    plat = flow_home() / PLATFORM
    if not plat.is_dir():
        fail(f"{plat} is missing (FLOW_HOME must hold {PLATFORM})")
    rules = sorted(plat.glob("*rcx*.rules"))
    kit_dir = kit.kit_dir() / KIT_RCX
    kit_rules = sorted(kit_dir.glob("*.rules")) if kit_dir.is_dir() else []
    setrc = plat / "setRC.tcl"
    return {
        "platform_rules": [{"file": rel(r), "md5": md5(r), "models": density_models(r),
                            "link_to": os.readlink(r) if r.is_symlink() else None} for r in rules],
        "platform_rules_identical": len({md5(r) for r in rules}) == 1,
        "setrc": {"file": rel(setrc), "layers": len(re.findall(r"^set_layer_rc -layer", setrc.read_text(), re.M)),
                  "vias": len(re.findall(r"^set_layer_rc -via", setrc.read_text(), re.M)),
                  "wire_rc": len(re.findall(r"^set_wire_rc", setrc.read_text(), re.M))} if setrc.is_file() else None,
        "kit_rules": [{"file": rel(r), "md5": md5(r), "models": density_models(r),
                       "same_as_platform": md5(r) in {md5(p) for p in rules},
                       "librelane": librelane_use(r.name)} for r in kit_rules],
        "librelane_config": rel(kit.kit_dir() / LIBRELANE_CONFIG),
    }


LIBRELANE_CONFIG = "libs.tech/librelane/config.tcl"


def librelane_use(rules_name: str) -> str:
    """How the kit's LibreLane config names a rules file: "used" (a live line), "commented out"
    (only on comment lines) or "not named"."""
    cfg = kit.kit_dir() / LIBRELANE_CONFIG
    lines = [ln.strip() for ln in cfg.read_text().splitlines() if rules_name in ln] if cfg.is_file() else []
    if any(not ln.startswith("#") for ln in lines):
        return "used"
    return "commented out" if lines else "not named"


# ---------------------------------------------------------------- 2. SPEF
def spef_totals(spef: Path) -> dict:
    """Total capacitance (pF) of every *D_NET, by net name (through the *NAME_MAP)."""
    text = spef.read_text()
    names = dict(re.findall(r"^(\*\d+)\s+(\S+)\s*$", text[text.index("*NAME_MAP"):text.index("*PORTS")]
                            if "*NAME_MAP" in text else "", re.M))
    unit = re.search(r"^\*C_UNIT\s+([\d.]+)\s+(\w+)", text, re.M)
    scale = float(unit.group(1)) * {"PF": 1.0, "FF": 1e-3}[unit.group(2).upper()]
    return {names.get(n, n): float(c) * scale for n, c in re.findall(r"^\*D_NET\s+(\S+)\s+([\d.eE+-]+)", text, re.M)}


def rc_source(rc_name: str, rc: dict) -> Path:
    """The rules file of an RC set of the spec, checked to hold its model."""
    root = flow_home() if rc["root"] == "FLOW_HOME" else kit.kit_dir().parent
    src = root / rc["file"]
    if not src.is_file():
        fail(f"{S.TIMING_SPEC}: field rc.{rc_name}: {src} is missing")
    models = density_models(src)
    if rc["model_index"] not in models:
        fail(f"{S.TIMING_SPEC}: field rc.{rc_name}.model_index = {rc['model_index']}: {src} holds models {models}")
    return src


def extract_rc(rc_name: str, src: Path, model_index: int, odb: Path, d: Path) -> dict:
    """OpenRCX of the routed block with a run-time copy of src into d/."""
    d.mkdir(parents=True)
    rules = d / src.name  # run-time copy under build/ (never the platform's file in place)
    shutil.copy(src, rules)
    spef = d / f"{S.TOP}.spef"
    cfg = d / "rcx_settings.tcl"
    cfg.write_text(tcl_cfg({"odb": odb, "rules": rules, "model_index": model_index,
                                "rc_name": rc_name, "spef": spef}))
    run([kit.tool("OPENROAD"), "-exit", "-no_init", "-no_splash", HERE / "rcx.tcl"], d / "rcx.log",
        env=dict(os.environ, THR_RCX_SETTINGS=str(cfg), OMP_NUM_THREADS="1"), cwd=d)
    return {"rules": rel(src), "rules_md5": md5(src), "model_index": model_index, "spef": spef,
            "net_c_pf": spef_totals(spef)}


# ---------------------------------------------------------------- 4. OpenSTA
def first_arc(netlist: Path, in_port: str) -> tuple:
    """(A pin, Y pin) of the instance whose A is the block input: the arc report_dcalc shows."""
    m = re.search(rf"^\s*\w+\s+(\w+)\s*\(\s*\.A\({re.escape(in_port)}\)", netlist.read_text(), re.M)
    if not m:
        fail(f"{netlist}: no instance with .A({in_port})")
    return f"{m.group(1)}/A", f"{m.group(1)}/Y"


def clocked_arcs(netlist: Path, spec: dict) -> list:
    """Per clocked output of the spec (the PFD's): its port clock, its port, and the pins of the
    one instance with a pin on the clock's net and one on the output's (the set arc STA times),
    from the routed netlist."""
    insts = re.findall(r"^\s*(\w+)\s+(\S+)\s*\((.*?)\);", netlist.read_text(), re.M | re.S)
    out = []
    for port, d in spec["clocked_outputs"].items():
        hits = []
        for cell, name, body in insts:
            if cell == "module":
                continue
            conn = dict(re.findall(r"\.(\w+)\s*\(\s*(\w+)\s*\)", body))
            cp = [q for q, n in conn.items() if n == d["clock"]]
            op = [q for q, n in conn.items() if n == port]
            if cp and op:
                hits.append((name, cell, cp[0], op[0]))
        if len(hits) != 1:
            fail(f"{netlist}: {len(hits)} instances with a pin on clock {d['clock']} and one on output {port} "
                 f"({S.TIMING_SPEC}: field clocked_outputs.{port}); the set arc is one instance's")
        name, cell, cp, op = hits[0]
        out.append({"clock": d["clock"], "port": port, "inst": name, "cell": cell, "from": f"{name}/{cp}",
                    "to": f"{name}/{op}", "arc": f"{cp}->{op}"})
    return out


def ring_path() -> str:
    """The DCO ring's STA path (flow/block/dco_ring.tcl check on the block netlist): its break's
    output pin and its port, "INST/PIN PORT"; "" for a spec without a ring."""
    if not re.search(r"^dict set spec ring\b", (ROOT / S.TIMING_SPEC).read_text(), re.M):
        return ""
    p = subprocess.run([kit.tool("TCLSH"), str(HERE / "dco_ring.tcl"), "check", S.TIMING_SPEC, str(S.NETLIST)],
                       cwd=ROOT, capture_output=True, text=True)
    if p.returncode:
        fail(p.stderr.strip())
    r = json.loads(p.stdout)
    return f"{r['sta_break']['inst']}/{r['sta_break']['to']} {r['observe']['port']}"


def run_sta(out: Path, liberty: Path, spef, sdc: Path, netlist: Path, scene: str, rc_name: str,
            spec: dict, sdf=None, extra_sdc=None) -> Path:
    """One OpenSTA run into out/ (sta.rpt, applied.sdc, sta.log); returns the report path.
    spef None: no parasitics. extra_sdc: more constraints read after the SDC (diagnostics)."""
    out.mkdir(parents=True, exist_ok=True)
    a, y = first_arc(netlist, spec["input"]["port"])
    clocked = " ".join(f"{c['clock']} {c['port']} {c['from']} {c['to']}" for c in clocked_arcs(netlist, spec))
    cfg = {"liberty": liberty, "netlist": netlist, "top": S.TOP, "spef": spef or "", "rc_name": rc_name,
           "scene": scene, "sdc": sdc, "extra_sdc": extra_sdc or "", "in_port": spec["input"]["port"],
           "out_port": spec["output"]["port"], "digits": DIGITS, "report": out / "sta.rpt",
           "sdc_out": out / "applied.sdc", "sdf": sdf or "", "dcalc_from": a, "dcalc_to": y, "clocked": clocked,
           "ring": ring_path()}
    (out / "sta_settings.tcl").write_text(tcl_cfg(cfg))
    proc = run([kit.tool("STA"), "-no_init", "-no_splash", "-exit", HERE / "sta.tcl"], out / "sta.log",
               env=dict(os.environ, THR_STA_SETTINGS=str(out / "sta_settings.tcl")), cwd=out)
    # OpenSTA reports many input errors as messages and goes on: any is a failure here
    bad = [ln for ln in (proc.stdout + proc.stderr).splitlines() if re.match(r"\s*(Error|Warning)\b", ln)]
    if bad:
        fail(f"OpenSTA: {bad[0]} (see {out / 'sta.log'})")
    return out / "sta.rpt"


# ---------------------------------------------------------------- parsers of STA's report
def sections(text: str) -> dict:
    """The report's sections, by the name on their `### NAME` line."""
    out, name = {}, None
    for ln in text.splitlines():
        m = re.match(r"^### (\S+)$", ln)
        if m:
            name = m.group(1)
            out[name] = []
        elif name:
            out[name].append(ln)
    return {k: "\n".join(v) for k, v in out.items()}


NUM = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


def scan_path(text: str) -> tuple:
    """The lines of one report_checks path: its points (pin, cell, edge, cap, slew, incr,
    time), the clock edges (clock, edge, time), the external delays by kind, the arrival."""
    points, clock_edges, ext = [], [], {}
    arrival = None
    for ln in text.splitlines():
        m = re.match(rf"^\s*({NUM})?\s+({NUM})\s+({NUM})\s+({NUM})\s+([\^v])\s+(\S+)\s+\((\S+)\)\s*$", ln)
        if m:  # cap slew incr time edge pin (cell or port)
            cap, slew, incr, time, edge, pin, cell = m.groups()
            points.append({"pin": pin, "cell": cell, "edge": "rise" if edge == "^" else "fall",
                           "cap": float(cap) if cap else None, "slew": float(slew), "incr": float(incr),
                           "time": float(time)})
            continue
        m = re.match(rf"^\s*({NUM})\s+({NUM})\s+(?:[\^v]\s+)?(input|output) external delay\s*$", ln)
        if m:
            ext[m.group(3)] = float(m.group(1))
            continue
        m = re.match(rf"^\s*(?:{NUM}\s+)?({NUM})\s+({NUM})\s+clock (\S+) \((rise|fall) edge\)\s*$", ln)
        if m:
            clock_edges.append({"clock": m.group(3), "edge": m.group(4), "time": float(m.group(2))})
            continue
        m = re.match(rf"^\s*({NUM})\s+data arrival time\s*$", ln)
        if m and arrival is None:
            arrival = float(m.group(1))
    return points, clock_edges, ext, arrival


def parse_path(text: str) -> dict:
    """A report_checks -format full_clock_expanded -fields {slew cap input_pin} path: the
    points (pin, edge, cap, slew, incr, time), the external delays, the clock edges, arrival."""
    if "No paths found" in text or "Startpoint" not in text:
        raise ValueError("no path in the report")
    points, clock_edges, ext, arrival = scan_path(text)
    if arrival is None or "input" not in ext or "output" not in ext or len(clock_edges) != 2:
        raise ValueError("path report without arrival, external delays or both clock edges")
    launch, capture = clock_edges
    return {"points": points, "input_delay": ext["input"], "output_delay": -ext["output"],
            "clock": capture["clock"], "period": capture["time"] - launch["time"], "arrival": arrival,
            # the block's own in -> out delay: the arrival less the launch edge and input delay
            "delay": arrival - launch["time"] - ext["input"],
            "in_slew": points[0]["slew"] if points else None,
            "stages": [p["incr"] for p in points if p["pin"].endswith("/Y")],
            "wires": [p["incr"] for p in points[1:] if not p["pin"].endswith("/Y")]}


def parse_clocked_path(text: str) -> dict:
    """A report_checks path launched by a port clock (the PFD's set arc): the points, the
    launch and capture clocks and edges, the output's external delay, the arrival; the port's
    slew, the wire to the clock pin, the cell's arc, the wire to the output port (ns)."""
    if "No paths found" in text or "Startpoint" not in text:
        raise ValueError("no path in the report")
    # the capture edge's network delay: "(propagated)" for a propagated clock, "(ideal)" if not
    propagated = "clock network delay (propagated)" in text
    points, clock_edges, ext, arrival = scan_path(text)
    # port (in), clock pin, output pin, output port (out); an ideal clock starts at the clock pin
    # (no port point: neither the port's wire nor its transition is timed)
    if arrival is None or "output" not in ext or "input" in ext or len(clock_edges) != 2 or \
            len(points) != 3 + (bool(points) and points[0]["cell"] == "in") or points[-1]["cell"] != "out":
        raise ValueError("clocked path report without arrival, output delay, both clock edges or its points "
                         "(clock port, clock pin, output pin, output port)")
    launch, capture = clock_edges
    port, ck, q, outp = points if len(points) == 4 else [{"pin": None, "slew": points[0]["slew"],
                                                          "time": points[0]["time"]}] + points
    return {"points": points, "launch_clock": launch["clock"], "clock": capture["clock"],
            "period": capture["time"] - launch["time"], "output_delay": -ext["output"], "arrival": arrival,
            "propagated": propagated, "in_slew": port["slew"], "clock_port": port["pin"], "port": outp["pin"],
            "delay": arrival - launch["time"], "wire_in": ck["time"] - port["time"], "cell": q["incr"],
            "wire_out": outp["time"] - q["time"], "out_slew": outp["slew"], "edge": q["edge"]}


def parse_dcalc(text: str) -> dict:
    """report_dcalc of one arc: the library, the arc (from edge -> to edge), and per table the
    slew and load it was looked up at and the value it gave (the delay table first)."""
    arc = re.search(r"^(\w+) ([\^v]) -> (\w+) ([\^v])\s*$", text, re.M)
    tables = re.findall(rf"input_net_transition = ({NUM})\s*\n\|\s*\S+ = ({NUM}).*?^Table value = ({NUM})",
                        text, re.M | re.S)
    lib = re.search(r"^Library: (\S+)", text, re.M)
    delay = re.search(rf"^Delay = ({NUM})", text, re.M)
    if not arc or not tables or not delay:
        raise ValueError("report_dcalc without arc, table or delay")
    return {"library": lib.group(1) if lib else None, "from": arc.group(1), "to": arc.group(3),
            "to_edge": "rise" if arc.group(4) == "^" else "fall",
            "slew": float(tables[0][0]), "load": float(tables[0][1]), "table": float(tables[0][2]),
            "delay": float(delay.group(1))}


def parse_pulse_widths(text: str) -> dict:
    """report_check_types -min_pulse_width -format end: {(pin, high|low): (required, actual, slack)}."""
    return {(pin, edge): (float(req), float(act), float(sl)) for pin, edge, req, act, sl in
            re.findall(rf"^(\S+) \((high|low)\)\s+({NUM})\s+({NUM})\s+({NUM})\b", text, re.M)}


def parse_nets(text: str) -> dict:
    """report_net per net: pin and wire capacitance (pF, (min, max)), load pins with their C."""
    nets = {}
    for block in re.split(r"^(?=Net \S+$)", text, flags=re.M):
        m = re.match(r"^Net (\S+)$", block, re.M)
        if not m:
            continue

        def rng(label):
            r = re.search(rf"^\s*{label} capacitance:\s*({NUM})(?:-({NUM}))?", block, re.M)
            return (float(r.group(1)), float(r.group(2) or r.group(1))) if r else None

        loads = {}
        if "Load pins" in block:
            for ln in block.split("Load pins", 1)[1].splitlines()[1:]:
                f = ln.split()
                if len(f) >= 2:
                    caps = re.findall(rf"({NUM})(?:-({NUM}))?\s*$", ln)
                    loads[f[0]] = {"kind": " ".join(f[1:-1]), "cap": float(caps[0][0]) if caps else None}
        nets[m.group(1)] = {"pin": rng("Pin"), "wire": rng("Wire"), "total": rng("Total"), "loads": loads}
    return nets


def parse_limits(text: str) -> dict:
    """report_check_types -verbose: the limit STA applied per check (max slew, max capacitance)
    and the worst pin's slack."""
    out = {}
    for kind, key in (("max slew", "max_transition"), ("max capacitance", "max_capacitance")):
        m = re.search(rf"^{kind}\s+({NUM})\s*$.*?^Slack\s+({NUM})", text, re.M | re.S)
        if m:
            out[key], out[f"{key}_slack"] = float(m.group(1)), float(m.group(2))
    return out


def parse_write_sdc(text: str) -> dict:
    """OpenSTA's write_sdc: clocks, external delays, input transition, loads, derates
    (a line without a type sets cell and net delays; a factor not written is 1.0), limits."""
    d = {"clocks": {}, "clock_ports": {}, "propagated": set(), "input_delay": {}, "output_delay": {},
         "output_delay_clock": {}, "input_transition": {}, "load": {}, "net_load": {},
         "min_pulse_width": {"high": {}, "low": {}}, "case_analysis": {}, "disable_timing": set(),
         "derate": {w: {k: set() for k in ("cell", "net")} for w in ("early", "late")}}
    written = {w: {k: [] for k in ("cell", "net")} for w in ("early", "late")}
    for ln in text.splitlines():
        f = ln.split()
        if not f or f[0].startswith("#"):
            continue
        value = next((float(x) for x in f[1:] if re.fullmatch(NUM, x)), None)
        ports = re.findall(r"get_ports \{?(\w+)\}?", ln)
        nets = re.findall(r"get_nets \{?([\w/]+)\}?", ln)
        clocks = re.findall(r"get_clocks \{?(\w+)\}?", ln)
        if f[0] == "create_clock":
            d["clocks"][f[f.index("-name") + 1]] = float(f[f.index("-period") + 1])
            if ports:
                d["clock_ports"][f[f.index("-name") + 1]] = ports[0]
        elif f[0] == "set_propagated_clock":
            d["propagated"] |= set(clocks)
        elif f[0] == "set_min_pulse_width":
            for edge in [e for e in ("high", "low") if f"-{e}" in f] or ["high", "low"]:
                for c in clocks:
                    d["min_pulse_width"][edge][c] = value
        elif f[0] in ("set_input_delay", "set_output_delay", "set_input_transition"):
            d[f[0][4:]][ports[0]] = value
            if f[0] == "set_output_delay":
                d["output_delay_clock"][ports[0]] = clocks[0] if clocks else (f[f.index("-clock") + 1]
                                                                             if "-clock" in f else None)
        elif f[0] == "set_load":
            d["load" if ports else "net_load"][(ports or nets)[0]] = value
        elif f[0] == "set_timing_derate":
            when = "early" if "-early" in f else "late"
            kinds = [k for k, flag in (("cell", "-cell_delay"), ("net", "-net_delay")) if flag in f] or \
                (["cell", "net"] if "-cell_check" not in f else [])
            # a factor for one edge or one path kind only is not the spec's single factor: NaN
            # never compares equal
            split = any(x in f for x in ("-rise", "-fall", "-clock", "-data"))
            for k in kinds:
                written[when][k].append(float("nan") if split else float(f[-1]))
        elif f[0] in ("set_max_transition", "set_max_capacitance"):
            d[f[0][4:]] = value
        elif f[0] == "set_case_analysis":
            for p in ports:
                d["case_analysis"][p] = f[1]
        elif f[0] == "set_disable_timing":
            cells = re.findall(r"get_cells \{?([\w/]+)\}?", ln)
            frm = f[f.index("-from") + 1].strip("{}") if "-from" in f else ""
            to = f[f.index("-to") + 1].strip("{}") if "-to" in f else ""
            d["disable_timing"] |= {f"{c} {frm} -> {to}" for c in cells}
    for w in written:
        for k in written[w]:
            d["derate"][w][k] = set(written[w][k]) or {1.0}
    return d


def parse_report(text: str) -> dict:
    """Everything the tests compare, from STA's own report text (flow/block/sta.tcl)."""
    s = sections(text)
    lib = re.search(r"^Library: (\S+)", s.get("dcalc", ""), re.M)
    unannotated = s.get("parasitic_annotation", "")
    m = re.search(r"Found (\d+) unannotated drivers\.\n((?:\s+\S+\n?)*)", unannotated)
    return {
        "scene": (re.findall(r"^scene (\S+)", s.get("scene", ""), re.M) or [None])[0],
        "liberty": [{"name": n, "file": f} for n, f in re.findall(r"^liberty (\S+) (\S+)", s.get("liberty", ""), re.M)],
        "dcalc_library": lib.group(1) if lib else None,
        "unannotated": m.group(2).split() if m else [],
        "nets": parse_nets(s.get("nets", "")),
        "path_rise": parse_path(s["path_rise"]),
        "path_fall": parse_path(s["path_fall"]),
        "limits": parse_limits(s.get("limits", "")),
        "limit_violations": len(re.findall(r"\(VIOLATED\)", s.get("limit_violations", ""))),
        "write_sdc": parse_write_sdc(s.get("write_sdc", "")),
        "clocked": {k.split(":", 1)[1]: {"path": parse_clocked_path(v), "dcalc": parse_dcalc(s[f"clocked_dcalc:{k.split(':', 1)[1]}"])}
                    for k, v in s.items() if k.startswith("clocked_path:")},
        "pulse_width": parse_pulse_widths(s.get("pulse_width", "")),
    }


# ---------------------------------------------------------------- comparison with the spec
def port_load(rep: dict, port: str):
    """The load STA put on an output port (report_net's load pin capacitance, pF)."""
    return rep["nets"].get(port, {}).get("loads", {}).get(port, {}).get("cap")


def clocked_values(rep: dict, spec: dict) -> dict:
    """What STA applied to the port clocks and the outputs they launch, keyed as the spec's
    fields: each clock from the set paths it launches (period, the port's slew, propagated),
    the SDC's pulse-width limits from report_check_types on the clock pins of the paths it
    launches; each output from its path (capture clock, external delay) and report_net; and
    every one from write_sdc."""
    w, cl, pw = rep["write_sdc"], rep["clocked"], rep["pulse_width"]
    out = {}
    for c in spec["port_clocks"]:
        paths = [x["path"] for x in cl.values() if x["path"]["launch_clock"] == c]
        pins = {x["path"]["points"][-3]["pin"] for x in cl.values() if x["path"]["launch_clock"] == c}
        out[f"port_clocks.{c}.period_ns"] = [p["period"] for p in paths] + [w["clocks"].get(c)]
        out[f"port_clocks.{c}.source"] = [p["clock_port"] for p in paths] + [w["clock_ports"].get(c)]
        out[f"port_clocks.{c}.propagated"] = [p["propagated"] for p in paths] + [c in w["propagated"]]
        out[f"port_clocks.{c}.transition_ps"] = [p["in_slew"] * 1e3 for p in paths] + \
            [w["input_transition"].get(c, 0) * 1e3]
        for edge in ("high", "low"):
            out[f"port_clocks.{c}.min_pulse_{edge}_ns"] = [pw.get((q, edge), (None,))[0] for q in sorted(pins)] + \
                [w["min_pulse_width"][edge].get(c)]
    for o in spec["clocked_outputs"]:
        path = cl.get(o, {}).get("path")
        load = port_load(rep, o)
        out[f"clocked_outputs.{o}.clock"] = [path["clock"] if path else None, w["output_delay_clock"].get(o)]
        out[f"clocked_outputs.{o}.delay_ns"] = [path["output_delay"] if path else None, w["output_delay"].get(o)]
        out[f"clocked_outputs.{o}.load_ff"] = [load * 1e3 if load is not None else None, w["load"].get(o, 0) * 1e3]
    return out


def applied_values(rep: dict, spec: dict) -> dict:
    """What STA applied, keyed as the spec's fields (ns, pF; the spec's ps and fF converted),
    each from STA's report and from its write_sdc dump."""
    pin, pout = spec["input"]["port"], spec["output"]["port"]
    w = rep["write_sdc"]
    paths = (rep["path_rise"], rep["path_fall"])
    load_pin = port_load(rep, pout)
    return {
        **clocked_values(rep, spec),
        "clock.period_ns": [p["period"] for p in paths] + [w["clocks"].get(spec["clock"]["name"])],
        "input.delay_ns": [p["input_delay"] for p in paths] + [w["input_delay"].get(pin)],
        "output.delay_ns": [p["output_delay"] for p in paths] + [w["output_delay"].get(pout)],
        "input.transition_ps": [p["in_slew"] * 1e3 for p in paths] + [w["input_transition"].get(pin, 0) * 1e3],
        "output.load_ff": [load_pin * 1e3 if load_pin is not None else None, w["load"].get(pout, 0) * 1e3],
        **{f"derate.{wh}.{k}": sorted(w["derate"][wh][k]) for wh in ("early", "late") for k in ("cell", "net")},
        "limits.max_transition_ns": [rep["limits"].get("max_transition"), w.get("max_transition")],
        "limits.max_capacitance_pf": [rep["limits"].get("max_capacitance"), w.get("max_capacitance")],
        **ring_applied(w, spec),
    }


def ring_applied(w: dict, spec: dict) -> dict:
    """The DCO ring's STA settings as write_sdc dumps them: the trim code its set_case_analysis
    lines hold (each trim port's bit, T0 the LSB; None where a port has none or a value not 0/1)
    and the arcs set_disable_timing drops, "INST FROM -> TO"."""
    if "ring" not in spec:
        return {}
    code = 0
    for i, port in enumerate(spec["ring"]["trim"].values()):
        bit = w["case_analysis"].get(port)
        if bit not in ("0", "1"):
            code = None
            break
        code |= int(bit) << i
    return {"ring.sta_code": [code], "ring.sta_break": [" ".join(sorted(w["disable_timing"]))]}


def spec_values(spec: dict) -> dict:
    clocked = {}
    for c, d in spec["port_clocks"].items():
        clocked.update({f"port_clocks.{c}.period_ns": d["period_ns"], f"port_clocks.{c}.source": c,
                        f"port_clocks.{c}.propagated": True, f"port_clocks.{c}.transition_ps": d["transition_ps"],
                        f"port_clocks.{c}.min_pulse_high_ns": d["min_pulse_high_ns"],
                        f"port_clocks.{c}.min_pulse_low_ns": d["min_pulse_low_ns"]})
    for o, d in spec["clocked_outputs"].items():
        clocked.update({f"clocked_outputs.{o}.clock": d["clock"], f"clocked_outputs.{o}.delay_ns": d["delay_ns"],
                        f"clocked_outputs.{o}.load_ff": d["load_ff"]})
    return {
        **clocked,
        "clock.period_ns": spec["clock"]["period_ns"], "input.delay_ns": spec["input"]["delay_ns"],
        "output.delay_ns": spec["output"]["delay_ns"], "input.transition_ps": spec["input"]["transition_ps"],
        "output.load_ff": spec["output"]["load_ff"],
        **{f"derate.{wh}.{k}": spec["derate"][wh][k] for wh in ("early", "late") for k in ("cell", "net")},
        "limits.max_transition_ns": spec["limits"]["max_transition_ns"],
        "limits.max_capacitance_pf": spec["limits"]["max_capacitance_pf"],
        **({"ring.sta_code": spec["ring"]["sta_code"],
            "ring.sta_break": "{inst} {from} -> {to}".format(**spec["ring"]["sta_break"])} if "ring" in spec else {}),
    }


# the last digit STA prints, in the unit of each field (ps and fF fields are ns and pF x 1e3)
def field_resolution(field: str) -> float:
    return 10.0 ** -DIGITS * (1e3 if field.endswith(("_ps", "_ff")) else 1.0)


def as_sta_prints(v: float) -> float:
    """A SPEF capacitance as OpenSTA holds it (single precision) and prints it (DIGITS decimals):
    a value half-way between two printed ones (0.0022575 pF) is rounded by its single-precision
    value, which the double read from the SPEF text may put on the other side (seen on fb_clk)."""
    return round(struct.unpack("f", struct.pack("f", v))[0], DIGITS)


def compare(rep: dict, spec: dict, corner: str, liberty: Path, spef_c: dict) -> list:
    """Every field where what STA applied differs from the spec: [(field, spec value, applied)].
    Also the corner pairs: the scene, the one Liberty read (its file) and the library the
    delay calculator used, and each net's wire capacitance against the corner's RC set's SPEF."""
    bad = []
    want = spec_values(spec)
    for field, got in applied_values(rep, spec).items():
        if isinstance(want[field], (str, bool)) or field == "ring.sta_code":  # a name, a flag, a code: exactly
            same = [g == want[field] for g in got]
        else:
            same = [g is not None and not isinstance(g, (str, bool))
                    and gates.same_value(g, want[field], field_resolution(field)) for g in got]
        if not got or not all(same):
            bad.append((field, want[field], got))
    if rep["scene"] != corner:
        bad.append(("corners (scene)", corner, rep["scene"]))
    files = [Path(x["file"]).resolve() for x in rep["liberty"]]
    if files != [Path(liberty).resolve()]:
        bad.append((f"corners.{corner}.liberty", rel(liberty), [x["file"] for x in rep["liberty"]]))
    if [x["name"] for x in rep["liberty"]] != [rep["dcalc_library"]]:
        bad.append((f"corners.{corner}.liberty (delay calculation)", [x["name"] for x in rep["liberty"]],
                    rep["dcalc_library"]))
    got_c = {n: v["wire"][1] for n, v in rep["nets"].items() if v["wire"] is not None}
    # each printed figure is the SPEF's, rounded as STA rounds it: the same number
    if set(got_c) != set(spef_c) or any(abs(got_c[n] - as_sta_prints(spef_c[n])) > 1e-12 for n in spef_c):
        bad.append((f"corners.{corner}.rc (wire C per net, pF)", spef_c, got_c))
    if set(rep["unannotated"]) - {"VDD", "VSS"}:
        bad.append((f"corners.{corner}.rc (unannotated drivers)", [], rep["unannotated"]))
    return bad


# ---------------------------------------------------------------- 5. SDF simulation
def sdf_numbers(sdf: Path) -> dict:
    """Decimals of the delays in the SDF's IOPATH and INTERCONNECT entries, and the entries."""
    text = sdf.read_text()
    entries = re.findall(r"^\s*\((IOPATH|INTERCONNECT) .*$", text, re.M)
    lines = [ln for ln in text.splitlines() if re.match(r"\s*\((IOPATH|INTERCONNECT) ", ln)]
    decimals = sorted({len(x) for ln in lines for x in re.findall(r"\d\.(\d+)", ln)})
    return {"decimals": decimals, "timescale": (re.findall(r"\(TIMESCALE\s+(\S+)\)", text) or [None])[0],
            "iopath": entries.count("IOPATH"), "interconnect": entries.count("INTERCONNECT")}


def sdf_iopaths(sdf: Path, instance: str) -> list:
    """The IOPATH entries of one instance's CELL: [{from, to, values}], values the max of each
    (min::max) triple written, None for an empty one ()."""
    text = sdf.read_text()
    cells = re.findall(r"\(CELL\s*\(CELLTYPE \"[^\"]*\"\)\s*\(INSTANCE (\S+)\)(.*?)\n \)", text, re.S)
    body = [b for i, b in cells if i == instance]
    if len(body) != 1:
        fail(f"{sdf}: {len(body)} CELL entries of instance {instance}")
    out = []
    for frm, to, vals in re.findall(r"\(IOPATH (\S+) (\S+) ((?:\s*\([^()]*\))+)\)", body[0]):
        out.append({"from": frm, "to": to,
                    "values": [float(v.split(":")[-1]) if v else None for v in re.findall(r"\(([^()]*)\)", vals)]})
    return out


def simulate_sdf(out: Path, netlist: Path, sdf, spec: dict, interconnect=True) -> dict:
    """iverilog -gspecify (and -ginterconnect) on the block with lib/thrumline.v, $sdf_annotate
    when sdf is given; the out rise after the in rise at T_EDGE_NS, in ps."""
    out.mkdir(parents=True, exist_ok=True)
    tb = (HERE / "sdf_tb.v").read_text()
    arcs = clocked_arcs(netlist, spec)
    if len(arcs) != 2:
        fail(f"{S.TIMING_SPEC}: field clocked_outputs: {len(arcs)} outputs; sdf_tb.v simulates a PFD's two")
    (ca, qa), (cb, qb) = [(x["clock"], x["port"]) for x in arcs]
    others = [q for q in re.findall(r"^\s*(?:input|output)\s+(?:wire\s+)?(\w+)\s*;", netlist.read_text(), re.M)
              if q not in (spec["input"]["port"], spec["output"]["port"], ca, qa, cb, qb)]
    for k, v in {"@TOP@": S.TOP, "@IN@": spec["input"]["port"], "@OUT@": spec["output"]["port"],
                 "@T_EDGE@": f"{T_EDGE_NS:g}", "@T_STOP@": f"{T_STOP_NS:g}", "@T_CLK@": f"{T_CLK_NS:g}",
                 "@CLK_A@": ca, "@Q_A@": qa, "@CLK_B@": cb, "@Q_B@": qb,
                 "@OTHER_WIRES@": "".join(f"wire other_{q};" for q in others) or "// no other ports",
                 "@OTHER@": "".join(f", .{q}(other_{q})" for q in others)}.items():
        tb = tb.replace(k, v)
    (out / "tb.v").write_text(tb)
    # -gspecify: the views' specify paths exist to be annotated; -ginterconnect: without it
    # iverilog drops every INTERCONNECT entry; -Tmax: $sdf_annotate takes the max of OpenSTA's
    # (min::max) triples; with iverilog's default (typ) it finds the typ slot empty, says
    # "Chosen value not defined" and annotates nothing (seen with iverilog 13)
    flags = ["-gspecify"] + (["-ginterconnect"] if interconnect else []) + ["-Tmax"]
    if sdf:
        flags.append(f'-DSDF_FILE="{sdf}"')
    views = VIEWS_V
    run([kit.tool("IVERILOG"), *flags, "-o", out / "tb.vvp", out / "tb.v", views, netlist], out / "iverilog.log")
    proc = run([kit.tool("VVP"), "-n", out / "tb.vvp"], out / "vvp.log")
    log = proc.stdout + proc.stderr
    m = re.search(rf"^EDGE in_rise_ns=({NUM}) out_rise_ns=({NUM}) out_before=(\S) out_after=(\S)", log, re.M)
    if not m:
        fail(f"no EDGE line in {out / 'vvp.log'}")
    t_in, t_out = round(float(m.group(1)) * 1e6), round(float(m.group(2)) * 1e6)  # fs
    sdf_msgs = [ln for ln in log.splitlines() if ln.startswith("SDF ")]
    pm = re.search(rf"^PFD a_rise_ns=({NUM}) qa_rise_ns=({NUM}) b_rise_ns=({NUM}) qb_rise_ns=({NUM}) "
                   r"qa_end=(\S) qb_end=(\S)", log, re.M)
    if not pm:
        fail(f"no PFD line in {out / 'vvp.log'}")
    clocked = {}
    for (c, q), (tc, tq) in zip(((ca, qa), (cb, qb)), ((pm.group(1), pm.group(2)), (pm.group(3), pm.group(4)))):
        tc, tq = round(float(tc) * 1e6), round(float(tq) * 1e6)
        clocked[q] = {"clock": c, "clock_rise_ps": tc / 1e3, "rise_ps": tq / 1e3 if tq >= 0 else None,
                      "delay_ps": (tq - tc) / 1e3 if tq >= 0 else None}
    clocked_end = {qa: pm.group(5), qb: pm.group(6)}
    return {"flags": [f for f in flags if not f.startswith("-D")], "sdf": rel(sdf) if sdf else None,
            "clocked": clocked, "clocked_end": clocked_end, "in_rise_ps": t_in / 1e3,
            "out_rise_ps": t_out / 1e3 if t_out >= 0 else None,
            "delay_ps": (t_out - t_in) / 1e3 if t_out >= 0 else None,
            "out_before": m.group(3), "out_after": m.group(4),
            "sdf_errors": sum(1 for x in sdf_msgs if x.startswith("SDF ERROR")),
            "sdf_warnings": sum(1 for x in sdf_msgs if x.startswith("SDF WARNING")),
            # what each warning says, without the file and line
            "sdf_warning_texts": sorted({m.group(1) for x in sdf_msgs
                                         for m in [re.match(r"SDF WARNING: .*?:\d+: (.*)$", x)] if m}),
            "sdf_first_message": sdf_msgs[0] if sdf_msgs else None}


# ---------------------------------------------------------------- 6. diagnostics
def magic_net_c(block_spice: Path, netlist: Path, chain: dict) -> dict:
    """The Magic extraction's top-level capacitance per net (fF, coupling counted to ground as
    STA counts it), the nets renamed to the routed netlist's by walking the chain of `make block`
    (block.json "chain") from the input: each stage's output, and the tie net on each of its
    side inputs; a tie on a port is named by the port."""
    text = block_spice.read_text()
    sub = re.search(rf"^\.subckt\s+{S.TOP}\b.*?^\.ends", text, re.M | re.S | re.I).group(0)
    pins = {m[0]: m[1].split() for m in re.findall(r"^\.subckt\s+(\S+)\s+(.*)$", text, re.M | re.I)}
    inst = [ln.split() for ln in sub.splitlines() if ln.startswith("X")]
    conn = [(f[-1], dict(zip(pins[f[-1]], f[1:-1]))) for f in inst]
    names, net = {chain["in"]: chain["in"]}, chain["in"]
    for s in chain["stages"]:
        nxt = [c for cell, c in conn if cell == s["cell"] and c.get(s["input"]) == net]
        if len(nxt) != 1:
            fail(f"{block_spice}: {len(nxt)} instances of {s['cell']} with {s['input']} on net {net} "
                 f"(stage {s['inst']} of the chain)")
        for p, tie in s["side"].items():
            names[nxt[0][p]] = tie["net"]
        net = nxt[0][s["output"]]
        names[net] = s["out_net"]
    for port in chain["tie_ports"]:
        names[port] = port
    # the clocked cells beside the chain (the PFD): their pins' nets are ports
    for c in chain.get("clocked", []):
        hits = [k for cell, k in conn if cell == c["cell"]]
        if len(hits) != 1:
            fail(f"{block_spice}: {len(hits)} instances of {c['cell']} ({c['inst']} of block/thr_chain.v)")
        for s in c["sets"]:
            names[hits[0][s["clock_pin"]]] = s["clock"]
            names[hits[0][s["output_pin"]]] = s["output"]
    # the DCO ring beside the chain: its ports by name; its nets by walking it from the net its
    # observing buffer reads (the buffer's output on the ring's port), stage by stage
    ring = chain.get("ring")
    if ring:
        for p in ring["ports"]:
            names[p] = p
        ob = ring["observe"]
        hits = [k for cell, k in conn if cell == ob["cell"] and k.get(ob["output"]) == ob["port"]]
        if len(hits) != 1:
            fail(f"{block_spice}: {len(hits)} instances of {ob['cell']} driving {ob['port']} ({ob['inst']})")
        net = hits[0][ob["input"]]
        k0 = [s["in"] for s in ring["stages"]].index(ob["net"])
        for s in ring["stages"][k0:] + ring["stages"][:k0]:
            names[net] = s["in"]
            nxt = [c for cell, c in conn if cell == ring["cell"] and c.get("IN") == net]
            if len(nxt) != 1:
                fail(f"{block_spice}: {len(nxt)} instances of {ring['cell']} with IN on net {net} "
                     f"(stage {s['inst']} of the ring)")
            net = nxt[0]["OUT"]
    v = netlist.read_text()
    nets = set(re.findall(r"\.(?!VDD|VSS)\w+\((\w+)\)", v))
    if set(names.values()) != nets:
        fail(f"{block_spice}: the chain walk from {chain['in']} named {sorted(names.values())}, "
             f"the netlist has {sorted(nets)}")
    caps = {}
    for a, b, c in re.findall(r"^C\d+\s+(\S+)\s+(\S+)\s+([-\d.eE+]+)f?\s*$", sub, re.M):
        for n in (a, b):
            if n in names:
                caps.setdefault(names[n], []).append(float(c))
    return {n: round(sum(sorted(c)), 6) for n, c in sorted(caps.items())}


SUPPLIES = ("VDD", "VSS", "0")


def spice_coupling_grounded(block: Path, out: Path) -> dict:
    """The post-route ngspice deck of `make block` once more, with every capacitor between two
    signal nets of the extracted block split into one from each net to VSS, as STA counts
    coupling (read_spef grounds it): what the coupling's Miller effect is worth."""
    src = block / "extract" / f"{S.TOP}.spice"
    deck = (block / "sim" / "post_route" / "chain.sp").read_text()
    if f".include {src}" not in deck:
        fail(f"{block / 'sim/post_route/chain.sp'}: no .include {src}")
    text = src.read_text()
    sub = re.search(rf"^\.subckt\s+{S.TOP}\b.*?^\.ends", text, re.M | re.S | re.I).group(0)
    coupling = []

    def ground(m):
        name, a, b, c = m.groups()
        if a in SUPPLIES or b in SUPPLIES:
            return m.group(0)
        coupling.append(float(c))
        return f"{name}a {a} VSS {c}f\n{name}b {b} VSS {c}f"
    out.mkdir(parents=True)
    grounded = out / f"{S.TOP}.grounded.spice"
    grounded.write_text(text.replace(sub, re.sub(r"^(C\d+)\s+(\S+)\s+(\S+)\s+([-\d.eE+]+)f\s*$", ground, sub,
                                                 flags=re.M)))
    v = spice.run(deck.replace(f".include {src}", f".include {grounded}"), out, "chain")
    return {"tchain_ps": round(v["tchain"] * 1e12, 3), "coupling_ff": round(sum(sorted(coupling)), 3),
            "coupling_caps": len(coupling)}


# ---------------------------------------------------------------- main
def clocked_result(rep: dict, arcs: list) -> dict:
    """Per PFD output (arcs: clocked_arcs): its set path's parts (ps; report_checks), the arc's
    delay calculation (report_dcalc), the path's slack; and the clock pins' pulse-width checks."""
    out = {}
    for a in arcs:
        x = rep["clocked"][a["port"]]
        p, dc = x["path"], x["dcalc"]
        out[a["port"]] = {"clock": a["clock"], "inst": a["inst"], "cell": a["cell"], "arc": a["arc"],
                          "delay_ps": round(p["delay"] * 1e3, 3), "wire_in_ps": round(p["wire_in"] * 1e3, 3),
                          "cell_ps": round(p["cell"] * 1e3, 3), "wire_out_ps": round(p["wire_out"] * 1e3, 3),
                          "out_slew_ps": round(p["out_slew"] * 1e3, 3), "edge": p["edge"],
                          "dcalc": {"library": dc["library"], "arc": f"{dc['from']}->{dc['to']}",
                                    "to_edge": dc["to_edge"], "slew_ps": round(dc["slew"] * 1e3, 3),
                                    "load_ff": round(dc["load"] * 1e3, 3), "table_ps": round(dc["table"] * 1e3, 3),
                                    "delay_ps": round(dc["delay"] * 1e3, 3)},
                          "pulse_width": {e: rep["pulse_width"].get((a["from"], e)) for e in ("high", "low")}}
    return out


def corner_result(rep: dict, arcs: list) -> dict:
    pr, pf = rep["path_rise"], rep["path_fall"]
    return {"clocked": clocked_result(rep, arcs),
            "delay_rise_ps": round(pr["delay"] * 1e3, 3), "delay_fall_ps": round(pf["delay"] * 1e3, 3),
            "arrival_rise_ns": pr["arrival"], "out_slew_rise_ps": round(pr["points"][-1]["slew"] * 1e3, 3),
            "stages_rise_ps": [round(x * 1e3, 3) for x in pr["stages"]],
            "wires_rise_ps": [round(x * 1e3, 3) for x in pr["wires"]],
            "limit_violations": rep["limit_violations"],
            "limit_slack": {k: rep["limits"].get(f"{k}_slack") for k in ("max_transition", "max_capacitance")}}


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--block", required=True, help="the routed block's run folder (make block)")
    ap.add_argument("--out", required=True)
    ap.add_argument("--report", required=True)
    ap.add_argument("--liberty", action="append", default=[], metavar="CORNER=PATH",
                    help="a provisional Liberty for a corner (development only: the report then says so)")
    ap.add_argument("--verilog", help="a provisional library Verilog in place of lib/thrumline.v (development only: "
                                      "the report then says so)")
    a = ap.parse_args()

    kit.kit_dir()
    spec = S.timing_spec()
    block, out = Path(a.block).resolve(), Path(a.out).resolve()
    odb, netlist = block / f"{S.TOP}.odb", block / f"{S.TOP}.v"
    block_json, block_spice = block / "block.json", block / "extract" / f"{S.TOP}.spice"
    # the spec names each Liberty by its repository path; the flow reads its fresh copy
    libs = {c: kit.fresh(d["liberty"]) for c, d in spec["corners"].items()}
    provisional = []
    for kv in a.liberty:
        c, p = kv.split("=", 1)
        if c not in libs:
            fail(f"--liberty {kv}: no corner {c} in {S.TIMING_SPEC}")
        libs[c] = Path(p).resolve()
        provisional.append(c)
    global VIEWS_V
    if a.verilog:
        VIEWS_V = Path(a.verilog).resolve()
        provisional.append("verilog")
    for p in [odb, netlist, block_json, block_spice, VIEWS_V, *libs.values()]:
        if not p.is_file():
            fail(f"{p} is missing (make block writes the block, the characterization the Liberty)")
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    blk = json.loads(block_json.read_text())
    res = {"spec": S.TIMING_SPEC, "block": rel(block), "provisional_liberty": provisional, "rc_data": rc_data()}

    # 2. SPEF per RC set used by a corner
    used = sorted({d["rc"] for d in spec["corners"].values()})
    rcs = {n: extract_rc(n, rc_source(n, spec["rc"][n]), spec["rc"][n]["model_index"], odb, out / "rc" / n)
           for n in used}
    res["rc"] = {n: {**{k: v for k, v in r.items() if k != "spef"}, "spef": rel(r["spef"])} for n, r in rcs.items()}

    # 3. SDC from the spec
    sdc = out / f"{S.TOP}.sdc"
    p = subprocess.run([kit.tool("TCLSH"), str(HERE / "block_spec.tcl"), S.TIMING_SPEC, "sdc"], cwd=ROOT,
                       capture_output=True, text=True)
    if p.returncode:
        fail(p.stderr.strip())
    sdc.write_text(p.stdout)

    # 4. STA per corner; the SDF at the compare corner
    cmp_corner = spec["compare"]["corner"]
    res["corners"] = {}
    for c, d in spec["corners"].items():
        sdf = out / c / f"{S.TOP}_{c}.sdf" if c == cmp_corner else None
        rpt = run_sta(out / c, libs[c], rcs[d["rc"]]["spef"], sdc, netlist, c, d["rc"], spec, sdf=sdf)
        rep = parse_report(rpt.read_text())
        mism = compare(rep, spec, c, libs[c], rcs[d["rc"]]["net_c_pf"])
        if mism:
            fail(f"corner {c}: STA applied other values than {S.TIMING_SPEC}: {mism}")
        res["corners"][c] = {"liberty": rel(libs[c]), "liberty_name": rep["liberty"][0]["name"], "rc": d["rc"],
                             "spef": rel(rcs[d["rc"]]["spef"]), "report": rel(rpt),
                             **corner_result(rep, clocked_arcs(netlist, spec)),
                             "applied": {k: v for k, v in applied_values(rep, spec).items()}}

    # STA against ngspice at the compare corner (the same edge and load: the spec)
    sim = blk["sim"]
    like = {"corner": spec["corners"][cmp_corner]["spice"], "slew_ps": spec["input"]["transition_ps"],
            "load_ff": spec["output"]["load_ff"]}
    if any(sim.get(k) != v for k, v in like.items()):
        fail(f"{block_json}: the post-route ngspice run had {({k: sim.get(k) for k in like})}, the spec says {like}: "
             "run make block again")
    sta_ps = res["corners"][cmp_corner]["delay_rise_ps"]
    spice_ps = sim["post_route"]["tchain_ps"]
    res["vs_spice"] = {"corner": cmp_corner, "spice_corner": sim["corner"], "spice_slew_ps": sim["slew_ps"],
                       "spice_load_ff": sim["load_ff"], "sta_ps": sta_ps, "spice_ps": spice_ps,
                       "error": round(sta_ps / spice_ps - 1, 5)}

    # 5. SDF
    sdf = out / cmp_corner / f"{S.TOP}_{cmp_corner}.sdf"
    res["sdf"] = {"file": rel(sdf), **sdf_numbers(sdf), "sta_delay_ps": sta_ps,
                  "annotated": simulate_sdf(out / "sdf" / "annotated", netlist, sdf, spec),
                  "no_sdf": simulate_sdf(out / "sdf" / "no_sdf", netlist, None, spec),
                  "no_interconnect": simulate_sdf(out / "sdf" / "no_interconnect", netlist, sdf, spec,
                                                  interconnect=False)}
    res["sdf"]["interconnect_sum_ps"] = round(sum(res["corners"][cmp_corner]["wires_rise_ps"]), 3)
    res["sdf"]["clocked_iopaths"] = {i: sdf_iopaths(sdf, i) for i in
                                     sorted({a["inst"] for a in clocked_arcs(netlist, spec)})}

    # 6. diagnostics at the compare corner
    d = spec["corners"][cmp_corner]
    bare = parse_report(run_sta(out / "diag_no_parasitics", libs[cmp_corner], None, sdc, netlist, cmp_corner,
                                "none", spec).read_text())
    cl = sim["cell_level"]
    magic_c = magic_net_c(block_spice, netlist, blk["chain"])
    extra = out / "diag_magic_c" / "magic_net_c.sdc"
    extra.parent.mkdir(parents=True)
    extra.write_text("# the Magic extraction's top-level C per net (block/extract), as lumped wire load\n"
                     + "".join(f"set_load {c * 1e-3:.9f} [get_nets {n}]\n" for n, c in magic_c.items()))
    mag = parse_report(run_sta(out / "diag_magic_c", libs[cmp_corner], None, sdc, netlist, cmp_corner, "none",
                               spec, extra_sdc=extra).read_text())
    res["diagnostics"] = {
        "no_parasitics": {"sta_ps": round(bare["path_rise"]["delay"] * 1e3, 3),
                          "stages_ps": [round(x * 1e3, 3) for x in bare["path_rise"]["stages"]],
                          "spice_cell_level_ps": cl["sum_ps"], "spice_stages_ps": cl["stage_ps"],
                          "error": round(bare["path_rise"]["delay"] * 1e3 / cl["sum_ps"] - 1, 5)},
        "magic_c": {"net_c_ff": magic_c, "sta_ps": round(mag["path_rise"]["delay"] * 1e3, 3),
                    "spice_ps": spice_ps, "error": round(mag["path_rise"]["delay"] * 1e3 / spice_ps - 1, 5)},
        "rcx_net_c_ff": {n: round(c * 1e3, 6) for n, c in sorted(rcs[d["rc"]]["net_c_pf"].items())},
        "spice_coupling_grounded": spice_coupling_grounded(block, out / "diag_spice_coupling_grounded"),
        "kit_rules_not_used": {},
    }
    for x in res["rc_data"]["kit_rules"]:
        if x["same_as_platform"]:
            continue
        src = kit.kit_dir() / KIT_RCX / Path(x["file"]).name
        name = src.name.replace(".rules", "")
        e = extract_rc(name, src, x["models"][0], odb, out / "diag_kit_rules" / name)
        rep = parse_report(run_sta(out / "diag_kit_rules" / name / "sta", libs[cmp_corner], e["spef"], sdc, netlist,
                                   cmp_corner, name, spec).read_text())
        res["diagnostics"]["kit_rules_not_used"][src.name] = {
            "wire_c_ff": round(sum(e["net_c_pf"].values()) * 1e3, 3), "sta_ps": round(rep["path_rise"]["delay"] * 1e3, 3)}
    (out / "block_sta.json").write_text(json.dumps(res, indent=1, default=str) + "\n")
    report(res, spec, Path(a.report))


# ---------------------------------------------------------------- report
def clocked_report(r: dict, spec: dict) -> list:
    """The PFD paths section: each set path's parts per corner, the arc against its Liberty
    table (report_dcalc), and the clock pins' pulse-width checks."""
    L = ["", "## PFD paths", "",
         "Each port clock's rising edge (time 0 at its port; propagated: the wire to the clock pin is timed) "
         "through the PFD's set arc to the output it sets; max paths (late derate). Arc: report_checks' "
         "increment at the output pin. Liberty: report_dcalc of the same arc, the corner's table at the clock "
         "pin's slew and the load the delay calculator put on the output (the effective load of the output net: "
         "its wire's resistance shields a little of its capacitance).", "",
         "| corner | path | port -> clock pin | arc | Liberty table (slew, load) | output pin -> port | at the port "
         "| output transition |", "|---|---|---|---|---|---|---|---|"]
    for c, d in r["corners"].items():
        for port, x in d["clocked"].items():
            dc = x["dcalc"]
            L.append(f"| {c} | `{x['clock']}` -> {x['inst']} {x['arc']} -> `{port}` | {x['wire_in_ps']:.3f} ps | "
                     f"{x['cell_ps']:.3f} ps | {dc['table_ps']:.3f} ps ({dc['slew_ps']:.3f} ps, {dc['load_ff']:.3f} fF) "
                     f"| {x['wire_out_ps']:.3f} ps | {x['delay_ps']:.3f} ps | {x['out_slew_ps']:.3f} ps |")
    L += ["", "Minimum pulse width on the clock pins: the SDC's set_min_pulse_width (`port_clocks` of the spec: the "
          "pins' min_pulse_width tables at the clock's transition, the larger corner, rounded up to 10 ps; OpenSTA "
          "3.1.0 derives no width check on a clock pin that clocks no setup or hold check) against the clocks' own "
          "pulses (report_check_types -min_pulse_width).", "",
          "| corner | pin | high: required, actual, slack | low: required, actual, slack |", "|---|---|---|---|"]
    for c, d in r["corners"].items():
        for port, x in d["clocked"].items():
            pin = f"{x['inst']}/{x['arc'].split('->')[0]}"
            L.append(f"| {c} | {pin} | " + " | ".join(
                "{:.3f}, {:.3f}, {:.3f} ns".format(*x["pulse_width"][e]) for e in ("high", "low")) + " |")
    return L


def report(r: dict, spec: dict, path: Path):
    rd = r["rc_data"]
    cmp_corner = spec["compare"]["corner"]
    L = ["# Timing of the routed block: thr_chain", "",
         "OpenSTA on the routed netlist of `make block` with our Liberty and OpenRCX parasitics; the SDF in an",
         f"iverilog gate-level simulation. Conditions: `{r['spec']}` (the post-route ngspice bench reads the same",
         "file). Written by flow/block/sta.py; figures in build/block_sta/block_sta.json.", ""]
    if r["provisional_liberty"]:
        L += [f"**Provisional Liberty** ({', '.join(r['provisional_liberty'])}): these figures are not the library's.", ""]
    L += [
         "## Conditions STA applied", "",
         "Each value is read back from OpenSTA's own output (report_checks, report_net, report_check_types,",
         "write_sdc) and equals the spec's; tests/test_block_timing.py checks it again, and runs STA on copies of",
         "the SDC with one value changed, which its comparison must flag.", "",
         "| field | spec | SDC command |", "|---|---|---|",
         f"| clock | {spec['clock']['name']}, period {spec['clock']['period_ns']:g} ns (virtual: no source pin) | create_clock |",
         f"| input delay on {spec['input']['port']} | {spec['input']['delay_ns']:g} ns | set_input_delay |",
         f"| output delay on {spec['output']['port']} | {spec['output']['delay_ns']:g} ns | set_output_delay |",
         f"| input transition (20-80 %) | {spec['input']['transition_ps']:g} ps | set_input_transition |",
         f"| load on {spec['output']['port']} | {spec['output']['load_ff']:g} fF | set_load |"]
    for c, d in spec["port_clocks"].items():
        L += [f"| clock {c} | period {d['period_ns']:g} ns on port {c} | create_clock |",
              f"| propagated clock {c} | yes | set_propagated_clock |",
              f"| input transition on {c} (20-80 %) | {d['transition_ps']:g} ps | set_input_transition |",
              f"| min pulse width high on {c} | {d['min_pulse_high_ns']:g} ns | set_min_pulse_width -high |",
              f"| min pulse width low on {c} | {d['min_pulse_low_ns']:g} ns | set_min_pulse_width -low |"]
    for o, d in spec["clocked_outputs"].items():
        L += [f"| output delay on {o} (clock {d['clock']}) | {d['delay_ns']:g} ns | set_output_delay |",
              f"| load on {o} | {d['load_ff']:g} fF | set_load |"]
    for wh in ("early", "late"):
        for k in ("cell", "net"):
            L.append(f"| derate, {wh}, {k} delays | {spec['derate'][wh][k]:g} | set_timing_derate -{wh} -{k}_delay |")
    L += [f"| max transition | {spec['limits']['max_transition_ns']:g} ns | set_max_transition |",
          f"| max capacitance | {spec['limits']['max_capacitance_pf']:g} pF | set_max_capacitance |"]
    if "ring" in spec:
        # the DCO ring: its loop opened at one arc, its trim ports held at the code STA times
        b = spec["ring"]["sta_break"]
        L.append(f"| timing disabled | {b['inst']} {b['from']} -> {b['to']} | set_disable_timing |")
        for i, port in enumerate(spec["ring"]["trim"].values()):
            L.append(f"| case analysis on {port} | {spec['ring']['sta_code'] >> i & 1} | set_case_analysis |")
    L += ["",
          "## Corners and RC data", "",
          "| corner | Liberty (library read by STA) | RC set | rules | SPEF |", "|---|---|---|---|---|"]
    for c, d in r["corners"].items():
        rc = r["rc"][d["rc"]]
        L.append(f"| {c} | {d['liberty']} ({d['liberty_name']}) | {d['rc']} | {rc['rules']} (model {rc['model_index']}) "
                 f"| {d['spef']} |")
    pr = rd["platform_rules"]
    L += ["", "RC data that exists for this kit (read from the files by flow/block/sta.py):", ""]
    L += [f"- {x['file']}: " + (f"a symbolic link to {x['link_to']}" if x["link_to"] else
                                  f"OpenRCX rules, {len(x['models'])} process model(s) ({', '.join(map(str, x['models']))})")
          + "." for x in pr]
    L += [f"- The platform's rules files are {'byte-identical' if rd['platform_rules_identical'] else 'NOT identical'}"
          f" (md5 {', '.join(sorted({x['md5'] for x in pr}))})."]
    if rd["setrc"]:
        s = rd["setrc"]
        L.append(f"- {s['file']}: {s['layers']} layers, {s['vias']} vias, {s['wire_rc']} set_wire_rc: per-unit-length "
                 "R and C for estimates before routing, not an extraction of routed wires.")
    for x in rd["kit_rules"]:
        same = ", the same file as the platform's" if x["same_as_platform"] else ""
        L.append(f"- {x['file']}: OpenRCX rules, {len(x['models'])} process model(s){same}; "
                 f"{x['librelane']} in the kit's LibreLane config ({rd['librelane_config']}).")
    g = r["diagnostics"]
    L += ["- **No min/max RC corner exists in the platform**: one rules file with one model, and both Liberty",
          "  corners are timed with that one RC set. The kit's own folder holds min/nom/max rules",
          "  (`ihp-sg13g2.{min,nom,max}.magic.rules`, above), which its LibreLane config does not use; they are",
          "  not used here either.",
          "  What they would give on this block, for the record (wire C summed over the nets, STA in -> out at "
          f"{cmp_corner}):", "",
          "| rules | wire C | STA |", "|---|---|---|",
          f"| the platform's (used) | {sum(g['rcx_net_c_ff'].values()):.2f} fF | {r['corners'][cmp_corner]['delay_rise_ps']:.1f} ps |"]
    L += [f"| kit {k} | {x['wire_c_ff']:.2f} fF | {x['sta_ps']:.1f} ps |" for k, x in g["kit_rules_not_used"].items()]
    L += [f"| (Magic's C extraction, the ngspice reference) | {sum(g['magic_c']['net_c_ff'].values()):.2f} fF | "
          f"{g['magic_c']['sta_ps']:.1f} ps |", "",
          "## Path delay in -> out", "",
          "50 % in to 50 % out, the input delay taken off the arrival; max paths (late derate).", "",
          "| corner | in rises (out rises) | in falls (out falls) | out transition (rise) | worst slack: max transition, "
          "max capacitance | pins violating a limit |",
          "|---|---|---|---|---|---|"]
    for c, d in r["corners"].items():
        sl = d["limit_slack"]
        L.append(f"| {c} | {d['delay_rise_ps']:.1f} ps | {d['delay_fall_ps']:.1f} ps | {d['out_slew_rise_ps']:.1f} ps "
                 f"| {1e3 * sl['max_transition']:.1f} ps, {1e3 * sl['max_capacitance']:.2f} fF | {d['limit_violations']} |")
    L += clocked_report(r, spec)
    v = r["vs_spice"]
    L += ["", "## STA against ngspice", "",
          f"The post-route ngspice run of `make block` (Magic C extraction of the routed GDS, {v['spice_corner']}, "
          f"input {v['spice_slew_ps']:g} ps, {v['spice_load_ff']:g} fF on out, rising edge on in) against STA at "
          f"{v['corner']}, the same edge and load.", "",
          "| figure | value |", "|---|---|",
          f"| STA ({v['corner']}, OpenRCX SPEF) | {v['sta_ps']:.1f} ps |",
          f"| ngspice post-route | {v['spice_ps']:.1f} ps |",
          f"| error STA / ngspice - 1 | {100 * v['error']:+.2f} % (limit 5 %, target 3 %) |", ""]
    g = r["diagnostics"]
    n, m = g["no_parasitics"], g["magic_c"]
    gc = g["spice_coupling_grounded"]
    L += ["Where the difference comes from, step by step from the ngspice figure to the STA figure (same corner,",
          "edge and load):", "",
          "| run | in -> out | step |", "|---|---|---|",
          f"| ngspice, post-route (Magic C extraction as extracted) | {v['spice_ps']:.1f} ps | |",
          f"| ngspice, the same with the {gc['coupling_caps']} capacitors between signal nets ({gc['coupling_ff']:.2f} fF) "
          f"each split into two to VSS, as STA grounds coupling | {gc['tchain_ps']:.1f} ps | "
          f"{gc['tchain_ps'] - v['spice_ps']:+.1f} ps: the coupling's Miller effect, which STA does not see |",
          f"| STA, Magic's capacitance per net (coupling counted to ground) as wire load | {m['sta_ps']:.1f} ps | "
          f"{m['sta_ps'] - gc['tchain_ps']:+.1f} ps: the cells' timing model (Liberty NLDM tables) |",
          f"| STA, OpenRCX SPEF (the figure above) | {v['sta_ps']:.1f} ps | {v['sta_ps'] - m['sta_ps']:+.1f} ps: "
          "OpenRCX's wire capacitance against Magic's on the same routing |", "",
          "The cells' timing model without any wire: STA with no parasitics against the ngspice chain of the cells' "
          f"own netlists (no routing), {n['sta_ps']:.1f} ps against {n['spice_cell_level_ps']:.1f} ps "
          f"({100 * n['error']:+.2f} %).", "",
          "Stage delays, no parasitics, STA / ngspice (ps): "
          + ", ".join(f"{a:.1f}/{b:.1f}" for a, b in zip(n["stages_ps"], n["spice_stages_ps"])) + ".", "",
          "Wire capacitance per net (fF), OpenRCX / Magic: "
          + ", ".join(f"{k} {g['rcx_net_c_ff'][k]:.2f}/{m['net_c_ff'].get(k, 0):.2f}" for k in g["rcx_net_c_ff"])
          + f"; total {sum(g['rcx_net_c_ff'].values()):.2f}/{sum(m['net_c_ff'].values()):.2f}.", ""]
    s = r["sdf"]
    an, no, ni = s["annotated"], s["no_sdf"], s["no_interconnect"]
    L += ["## SDF", "",
          f"OpenSTA `write_sdf` at {cmp_corner}: {s['iopath']} IOPATH and {s['interconnect']} INTERCONNECT entries, "
          f"TIMESCALE {s['timescale']}, {', '.join(map(str, s['decimals']))} decimals (1 fs). iverilog "
          f"`{' '.join(an['flags'])}` simulates the block netlist with lib/thrumline.v (`timescale 1ns/1fs) and "
          "`$sdf_annotate`; one rising edge on in.", "",
          "| simulation | in -> out | against STA |", "|---|---|---|",
          f"| with SDF | {an['delay_ps']:.3f} ps | {an['delay_ps'] - s['sta_delay_ps']:+.3f} ps (limit 1 ps) |",
          f"| {NO_SDF_ROW} | {no['delay_ps']:.3f} ps | {no['delay_ps'] - s['sta_delay_ps']:+.3f} ps: "
          "each cell's specify delay, no wire delay |",
          f"| with SDF, without -ginterconnect | {ni['delay_ps']:.3f} ps | {ni['delay_ps'] - s['sta_delay_ps']:+.3f} ps: "
          f"the INTERCONNECT entries ({s['interconnect_sum_ps']:.3f} ps on this path) are dropped, "
          f"{ni['sdf_errors']} SDF errors |", "",
          f"SDF messages with -ginterconnect: {an['sdf_errors']} errors, {an['sdf_warnings']} warnings"
          + (" (" + ", ".join(f'"{x}"' for x in an["sdf_warning_texts"]) + ": iverilog runs no timing checks; the "
             "SDF's only ones are the PFD's WIDTH entries, which OpenSTA 3.1.0 writes as 0)"
             if an["sdf_warning_texts"] else "") + ".", ""]
    cmp_clocked = r["corners"][cmp_corner]["clocked"]
    for inst, paths in s["clocked_iopaths"].items():
        cell = next(x["cell"] for x in cmp_clocked.values() if x["inst"] == inst)
        L += [f"The SDF's IOPATH entries of {inst} ({cell}), as written (ps; one value: every edge, (): none): "
              + ", ".join(f"{x['from']} -> {x['to']} "
                          + " ".join("()" if v is None else f"({1e3 * v:.3f})" for v in x["values"]) for x in paths)
              + ".", ""]
    L += ["The PFD's set edges in the same simulations: its first clock rises with the second low, later the second "
          "with the first low (the model's state is unknown until both clocks have risen once: both rise and fall "
          "first).", "",
          "| simulation | " + " | ".join(f"`{x['clock']}` -> `{o}` | against STA" for o, x in cmp_clocked.items())
          + " |", "|---|" + "---|---|" * len(cmp_clocked)]
    for label, sim in (("with SDF", an), (NO_SDF_ROW, no)):
        cells = []
        for o, x in cmp_clocked.items():
            dly = sim["clocked"][o]["delay_ps"]
            cells += [f"{dly:.3f} ps", f"{dly - x['delay_ps']:+.3f} ps " + ("(limit 1 ps)" if sim is an else
                                                                          "(the set path's specify delay, no wire delay)")]
        L.append(f"| {label} | " + " | ".join(cells) + " |")
    L.append("")
    path.write_text("\n".join(L))


if __name__ == "__main__":
    main()
