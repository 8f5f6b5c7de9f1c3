"""Independent re-measurement of every figure that reports/*.md prints (the fresh copies make
wrote under build/fresh/), and the comparison of the printed figures with it. Shares no code
with flow/: its own decks (arc_cycle.sp: one timing arc of a cell, its arcs derived here from
the spec's function; tie_level.sp: a tie's output; chain_edges.sp, block_pfd_edges.sp,
kitcheck_vth.sp, rppd_r.sp beside this file), its own ngspice runner, its own parsers of the
reports, LEF, DEF, SPEF, SDF, the Verilog views' specify delays and the Liberty tables it
checks a printed lookup against, its own OpenSTA, OpenRCX and iverilog scripts
(sta_check.tcl, rcx_check.tcl, sdf_edge_tb.v).

    python3 tests/independent/figures/figcheck.py --out build/figcheck [--corners mos_tt,mos_ss]

writes OUT/measured.json (every measurement) and prints the comparison. The test
tests/test_figures_independent.py calls measure_all() and compare_*() directly."""
import argparse
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from string import Template

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
FRESH = ROOT / "build" / "fresh"  # what make wrote of the files the repository keeps
VIEWS_V = FRESH / "lib/thrumline.v"  # the cells' Verilog views the SDF simulations read
VDD = 1.2
MAX_NGSPICE = 2  # at most two ngspice processes at once

# Tolerances, relative, |printed / measured - 1| <= tol. Why each value:
#  - delay (cell reports): the inverters' tpLH and tpHL differ by 4.6 % at the least
#    (thr_inv_x4, 16 fF), so a swapped pair is off by more than 4 %; 1 % is below that with
#    room, and well above the printed rounding (0.01 ps of >= 50 ps) plus the time-step
#    difference between this deck and the flow's (0.15 % at most, first run).
#  - chain (block report: post-route delay, stage delays, their sum): the routed chain's
#    falling-edge delay is only 0.9 % below its rising-edge one, and single x1 stages differ
#    by 0.8 % between the edges (first run), so a swapped edge needs less than 0.8 %; the
#    printed rounding (0.1 ps of 33 ps) is 0.15 %: 0.4 %.
#  - energy, Cin: 1 %; the printed rounding is 0.01 fJ/fF of >= 4 (0.13 %), first run 0.25 %.
#  - peak I(VDD): 2 %; the max of a sampled waveform depends on where the time points fall
#    (the flow's 5 ps step reads 0.6 % low against this deck's 1 ps). The min of |I(VDD)|
#    over the cycle is about 0, the largest reverse current about an eighth of the peak.
#  - a ratio of two figures: the sum of the two figures' tolerances.
#  - rppd (kit check): 0.1 %; the printed rounding is 1 Ohm of 9941 (0.005 %), and the kit's
#    other resistor corners (res_bcs, res_wcs) are 10 % away.
#  - rout, leak (a tie's output resistance and leakage, DC): 1 %; the printed rounding is
#    0.0001 kOhm of >= 0.5 and 0.01 pW of >= 10; a DC point has no time step to differ by.
TOL = {"delay": 0.01, "chain": 0.004, "energy": 0.01, "cin": 0.01, "ipeak": 0.02, "rppd": 0.001,
       "rout": 0.01, "leak": 0.01}
# Tolerances, absolute, |printed - measured| <= tol. Why each value:
#  - vth_v (kit check, V): 0.2 mV; the printed rounding is 0.05 mV, this deck's finer sweep
#    moves Vth by < 1 uV (V0 is stationary at the gm maximum); the nearest wrong figures
#    (VDS/2 not taken off: 25 mV; another corner: 52 mV) are far beyond.
#  - spice_error (block timing, STA / ngspice - 1, as a fraction): the ngspice figure's own
#    tolerance, TOL["chain"] (0.4 %), moves the ratio by at most that much.
#  - sdf_vs_sta_ps: 1 ps, the block timing spec's limit for the SDF simulation against the STA arrival.
# Figures that come from a tool run here the same way (OpenSTA, OpenRCX, iverilog, the
# SPEF and Magic netlists) are compared with rounds_to: the printed digits, no more.
#  - v_out_v (a tie's output level with no load, V): 1 mV; the printed rounding is 0.1 mV; a
#    tie's output sits at its rail (a wrong level, the other rail, is 1.2 V away).
#  - mismatch_pct (|tpLH - tpHL| / mean, in %-points): 0.3; both delays within 0.15 % of
#    this deck's (the flow's 5 ps step), which moves the mismatch by at most 0.3 %-points; a
#    swapped or doubled delay moves it by tens.
TOL_ABS = {"vth_v": 0.0002, "spice_error": TOL["chain"], "sdf_vs_sta_ps": 1.0, "v_out_v": 0.001,
           "mismatch_pct": 0.3}
# The block timing report takes its STA figures from OpenSTA's text at 1 fs (6 digits in ns)
# and subtracts them; this check reads the path's arrivals unrounded. So a printed STA
# figure may sit up to 2 fs further from this run's value than its own rounding: two 1 fs
# roundings (an arrival and the one it is taken from). A tenth of a percent of the
# smallest printed step (0.1 ps).
STA_FS_PS = 0.002


# ---------------------------------------------------------------- gates
def agrees(printed: float, measured: float, tol: float) -> bool:
    """A printed figure against its independent measurement: |printed / measured - 1| <= tol."""
    return abs(printed / measured - 1.0) <= tol


def rounds_to(printed: str, exact: float, extra: float = 0.0) -> bool:
    """A printed figure against an exact value from another source (LEF, DEF): the printed
    text is the exact value rounded to the digits printed (half a unit of the last digit).
    extra: a rounding the report's own source made before printing (STA_FS_PS)."""
    decimals = len(printed.split(".")[1]) if "." in printed else 0
    return abs(float(printed) - exact) <= 0.5 * 10 ** -decimals + extra + 1e-12


def same_sign(a: float, b: float) -> bool:
    """tpLH - tpHL printed against measured: the same sign (a swapped pair flips it)."""
    return (a > 0) == (b > 0) and a != 0 and b != 0


# ---------------------------------------------------------------- kit and ngspice
def kit() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("nokit: PDK_ROOT is not set (the folder holding ihp-sg13g2)")
    k = Path(root) / "ihp-sg13g2"
    if not (k / "libs.tech/ngspice/.spiceinit").is_file():
        raise SystemExit(f"nokit: {k}/libs.tech/ngspice/.spiceinit is missing")
    return k


_MEAS_LINE = re.compile(r"^(\w+)\s+=\s+([-+]?\d[\d.]*(?:[eE][-+]?\d+)?)", re.M)


def ngspice(deck: str, run_dir: Path, name: str) -> dict:
    """Run one deck in its own folder (kit .spiceinit beside it, PDK set); .meas values by name.
    A measurement ngspice could not make is an error, never a missing key."""
    if "set num_threads=1" not in deck:
        raise ValueError(f"{name}: deck does not set num_threads=1")
    run_dir.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit() / "libs.tech/ngspice/.spiceinit", run_dir / ".spiceinit")
    (run_dir / f"{name}.sp").write_text(deck)
    proc = subprocess.run([os.environ.get("NGSPICE") or "ngspice", "-b", f"{name}.sp"], cwd=run_dir,
                          env=dict(os.environ, PDK="ihp-sg13g2"), capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    log = proc.stdout + proc.stderr
    (run_dir / f"{name}.log").write_text(log)
    if proc.returncode != 0:
        raise RuntimeError(f"ngspice exit {proc.returncode} on {run_dir / name}.sp")
    bad = re.findall(r"^(\w+)\s*=?\s*failed", log, re.M | re.I)
    if bad:
        raise RuntimeError(f"{run_dir / name}.sp: .meas failed: {bad}")
    wanted = re.findall(r"^\.meas\s+(?:tran|dc)\s+(\w+)", deck, re.M | re.I)
    got = {k.lower(): float(v) for k, v in _MEAS_LINE.findall(log)}
    missing = [w for w in wanted if w.lower() not in got]
    if missing:
        raise RuntimeError(f"{run_dir / name}.sp: no value for {missing}; see {name}.log")
    return {w.lower(): got[w.lower()] for w in wanted}


def ports(netlist: Path, cell: str) -> list:
    """Port names of .subckt cell, in the netlist's order (+ continuation lines joined)."""
    if not netlist.is_file():
        raise FileNotFoundError(f"{netlist} is missing (run make / make block first)")
    text = netlist.read_text().replace("\n+", " ")
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)", text, re.M | re.I)
    if not m:
        raise ValueError(f"{netlist}: no .subckt {cell}")
    return [p for p in m.group(1).split() if "=" not in p]


def instance(name: str, netlist: Path, cell: str, conn: dict) -> str:
    """An X line with the nets put in the subckt's port order, by port name."""
    p = ports(netlist, cell)
    if sorted(p) != sorted(conn):
        raise ValueError(f"{netlist}: .subckt {cell} ports {p}, connections given for {sorted(conn)}")
    return f"{name} {' '.join(conn[x] for x in p)} {cell}"


# ---------------------------------------------------------------- the reports make wrote
def cell_reports() -> dict:
    """The fresh reports/*.md that put one cell beside its kit cell ("# CELL beside KITCELL"),
    by cell."""
    out = {}
    for p in sorted((FRESH / "reports").glob("*.md")):
        m = re.match(r"# (\S+) beside (\S+)\n", p.read_text())
        if m:
            out[m.group(1)] = p
    return out


def _table_rows(text: str, header_start: str) -> list:
    """Rows (lists of cell texts) of the markdown table whose header line starts with header_start."""
    lines = text.splitlines()
    for i, ln in enumerate(lines):
        if ln.startswith(header_start):
            rows = []
            for row in lines[i + 2:]:
                if not row.startswith("|"):
                    break
                rows.append([c.strip() for c in row.strip().strip("|").split("|")])
            return rows
    raise ValueError(f"no table starting {header_start!r}")


def _need(pattern: str, text: str, what: str, flags=0):
    m = re.search(pattern, text, flags)
    if not m:
        raise ValueError(f"report: cannot read {what} (pattern {pattern!r})")
    return m


FIGURE_KEYS = {"tpLH (ps)": "tplh_ps", "tpHL (ps)": "tphl_ps", "energy/transition (fJ)": "energy_fj",
               "peak I(VDD) (uA)": "ipeak_ua", "Cin (charge, Miller incl.) (fF)": "cin_ff"}
TIE_KEYS = {"output level, no load (V)": "v_out_v", "output resistance (kOhm)": "r_out_kohm",
            "leakage (pW)": "leak_pw"}
FIGURE_TOL = {"tplh_ps": "delay", "tphl_ps": "delay", "energy_fj": "energy", "ipeak_ua": "ipeak", "cin_ff": "cin",
              "r_out_kohm": "rout", "leak_pw": "leak"}


def parse_cell_report(text: str) -> dict:
    """The conditions the report states and every figure it prints (as printed text). Three
    forms: one arc (corner | load | figure ...), several arcs (corner | load | arc | figure ...,
    then the worst arc of each figure), a tie (corner | figure | ours | kit | ratio)."""
    head = _need(r"^# (\S+) beside (\S+)$", text, "title", re.M)
    cell, kit_cell = head.group(1), head.group(2)
    sizes = {m[0]: m[1] for m in re.findall(r"(M[NP]\d+) W=([\d.]+) um", _need(r"^Sizes .*$", text, "sizes", re.M).group(0))}
    area_row = [r for r in _table_rows(text, f"| | {cell} | {kit_cell} | ratio |") if r[0] == "area (um2)"]
    if not area_row:
        raise ValueError(f"report of {cell}: no area row")
    a = area_row[0]
    ma, mk = re.fullmatch(r"([\d.]+) \(([\d.]+) x ([\d.]+)\)", a[1]), re.fullmatch(r"([\d.]+) \(([\d.]+) x ([\d.]+)\)", a[2])
    rep = {"cell": cell, "kit_cell": kit_cell, "sizes": sizes, "area": {"ours": ma.groups(), "kit": mk.groups(),
                                                                          "ratio": a[3]}, "worst": [], "mismatch": []}
    tie = re.search(r"flow/bench/tie_dc\.sp at (\d+) C, VDD ([\d.]+) V\. .*?under a ([\d.]+) uA DC load current "
                    r"\((drawn out of|pushed into) (\w+)\)", text)
    if tie:
        if "No delay or energy targets: a tie cell has no inputs, hence no timing arcs." not in text:
            raise ValueError(f"report of {cell}: a tie report must say it has no targets")
        figures = []
        for r in _table_rows(text, f"| corner | figure | {cell} | {kit_cell} | ratio |"):
            corner, fig, ours, kit_v, ratio = r
            if fig not in TIE_KEYS:
                raise ValueError(f"report of {cell}: unknown tie figure {fig!r}")
            figures.append({"corner": corner, "load": "tie", "arc": None, "key": TIE_KEYS[fig], "ours": ours,
                            "kit": kit_v, "ratio": None if ratio == "-" else ratio, "target": None, "met": None})
        return {**rep, "kind": "tie", "temp_c": float(tie.group(1)), "vdd": float(tie.group(2)),
                "itest_ua": float(tie.group(3)), "draws": tie.group(4) == "drawn out of", "output": tie.group(5),
                "figures": figures}
    cond = _need(r"at (\d+) C, VDD ([\d.]+) V, ([\d.]+) ps input slew \(20-80 %\)\. "
                 r"Loads: ([\d.]+) fF(?: plus (\d+) x \S+ \(each its own supply\))?, and FO4",
                 text, "bench conditions")
    defs = {"energy": "Energy per transition = VDD charge over one rise+fall cycle x VDD / 2.",
            "cin": "Cin by charge, Miller included.",
            "edges": "Figures are named by the output edge (tpLH: the output rises)"}
    for k, d in defs.items():
        if d not in text:
            raise ValueError(f"report of {cell}: the {k} definition changed (expected {d!r}); "
                             "re-read it before comparing")
    figures = []
    multi = f"| corner | load | arc | figure | {cell} | {kit_cell} | ratio | target | met |"
    rows = _table_rows(text, multi) if multi in text else \
        [r[:2] + [None] + r[2:] for r in _table_rows(text, f"| corner | load | figure | {cell} | {kit_cell} | ratio | target | met |")]
    for r in rows:
        corner, load, arc, fig, ours, kit_v, ratio, target, met = r
        if fig not in FIGURE_KEYS:
            raise ValueError(f"report of {cell}: unknown figure {fig!r}")
        figures.append({"corner": corner, "load": load, "arc": arc, "key": FIGURE_KEYS[fig], "ours": ours,
                        "kit": kit_v, "ratio": ratio, "target": None if target == "-" else target.removeprefix("<= "),
                        "met": None if met == "-" else met})
    worst_head = f"| corner | load | figure | {cell} | arc | {kit_cell} | arc | ratio |"
    if worst_head in text:
        for corner, load, fig, ours, arc, kit_v, kit_arc, ratio in _table_rows(text, worst_head):
            rep["worst"].append({"corner": corner, "load": load, "key": FIGURE_KEYS[fig], "ours": ours, "arc": arc,
                                 "kit": kit_v, "kit_arc": kit_arc, "ratio": ratio})
    mm_head = f"| corner | arc | {cell} (%) | {kit_cell} (%) | target (%) | met |"
    if mm_head in text:
        for corner, arc, ours, kit_v, target, met in _table_rows(text, mm_head):
            rep["mismatch"].append({"corner": corner, "arc": arc, "ours": ours, "kit": kit_v,
                                    "target": target.removeprefix("<= "), "met": met})
    return {**rep, "kind": "arcs", "multi": multi in text, "temp_c": float(cond.group(1)),
            "vdd": float(cond.group(2)), "slew_ps": float(cond.group(3)), "target_load_ff": float(cond.group(4)),
            "load_cells": int(cond.group(5) or 0), "figures": figures}


# ---------------------------------------------------------------- a cell's logic, read here
def spec_text(cell: str) -> str:
    return (ROOT / "cells" / cell / f"{cell}.spec.tcl").read_text()


def truth(rhs: str, state: dict) -> int:
    """A spec function's value: ! & ^ | bind as Python's ~ & ^ | do (tightest first); bit 0."""
    if not re.fullmatch(r"[\w\s!&|^()]+", rhs):
        raise ValueError(f"function {rhs!r}: unknown operator")
    return eval(rhs.replace("!", "~"), {"__builtins__": {}}, dict(state)) & 1  # noqa: S307 (own spec text)


def cell_arcs(cell: str) -> list:
    """The cell's arcs, derived here from its spec file: each input to the output, the other
    inputs at the first state (0 before 1, pin order) that lets it through, and the sense."""
    text = spec_text(cell)
    rhs_all = _need(r'^dict set spec function\s+"([^"]*)"', text, f"{cell} function", re.M).group(1)
    out, rhs = (x.strip() for x in rhs_all.split("=", 1))
    pins = re.findall(r"(\w+) \{(input|output|inout) (signal|power|ground)\}",
                      _need(r"^dict set spec pins\s+\{(.*)\}\s*$", text, f"{cell} pins", re.M).group(1))
    ins = [p for p, d, u in pins if d == "input" and u == "signal"]
    arcs = []
    for i in ins:
        others = [x for x in ins if x != i]
        for n in range(2 ** len(others)):
            side = {p: (n >> (len(others) - 1 - k)) & 1 for k, p in enumerate(others)}
            lo, hi = truth(rhs, {**side, i: 0}), truth(rhs, {**side, i: 1})
            if lo != hi:
                arcs.append({"name": f"{i}->{out}", "input": i, "output": out, "side": side,
                             "inverting": lo == 1})
                break
    return arcs


def spec_pin_map(cell: str) -> dict:
    m = re.search(r"^dict set spec reference \{.*?\bpin_map \{([^}]*)\}", spec_text(cell), re.M)
    f = m.group(1).split() if m else []
    return dict(zip(f[::2], f[1::2]))


def parse_chain_line(line: str) -> dict:
    """The block report's chain line: `in` -> STAGE -> ... -> `out`[; TIE -> `port`]..., a
    STAGE being [N x ]CELL[ (PIN from TIECELL, ...)]: the stages in order (runs expanded), each
    with its side inputs' tie cells, and the tie cells on ports."""
    head, *tails = line.split("; ")
    parts = head.split(" -> ")
    if parts[0] != "`in`" or parts[-1] != "`out`":
        raise ValueError(f"block report: chain line {line!r} does not run from `in` to `out`")
    stages = []
    for part in parts[1:-1]:
        m = _need(r"^(?:(\d+) x )?(\w+)(?: \((.*)\))?$", part, f"chain stage {part!r}")
        side = dict(re.findall(r"(\w+) from (\w+)", m.group(3) or ""))
        stages += [{"cell": m.group(2), "side": side}] * int(m.group(1) or 1)
    tie_ports, clocked = {}, []
    for tail in tails:
        pfd = re.fullmatch(r"((?:`\w+`, )*`\w+`) -> (\w+) -> ((?:`\w+`, )*`\w+`)", tail)
        if pfd:  # a cell beside the chain, port to port: its clocks, the cell, its outputs
            clocked.append({"clocks": re.findall(r"`(\w+)`", pfd.group(1)), "cell": pfd.group(2),
                            "outputs": re.findall(r"`(\w+)`", pfd.group(3))})
            continue
        m = _need(r"^(\w+) -> `(\w+)`$", tail, f"chain tie {tail!r}")
        tie_ports[m.group(2)] = m.group(1)
    return {"stages": stages, "tie_ports": tie_ports, "clocked": clocked}


def parse_block_report(text: str) -> dict:
    chain = parse_chain_line(_need(r"^(`in` -> .*?) \(block/thr_chain\.v\)", text, "chain", re.M).group(1))
    cells = [s["cell"] for s in chain["stages"]]
    cond = _need(r"^(mos_\w+), (\d+) C, VDD ([\d.]+) V, input 20-80 % ([\d.]+) ps, ([\d.]+) fF on out, "
                 r"rising edge on in \(50 %-50 %\)\.$", text, "chain conditions", re.M)
    post = _need(r"^\| post-route .*? \| (rises|DOES NOT RISE) \(([\d.]+) -> ([\d.]+) V\) \| ([\d.]+) ps \|$",
                 text, "post-route delay", re.M)
    cl = _need(r"^\| cell level .*?sum of stage delays \| (rises|DOES NOT RISE) \| ([\d.]+) ps \|$", text,
               "cell-level sum", re.M)
    ratio = _need(r"^\| ratio post-route / cell-level sum \| \| ([\d.]+) \|$", text, "ratio", re.M)
    stages = _need(r"^Stage delays, cell level \(ps\): (.*)\.$", text, "stage delays", re.M).group(1).split(", ")
    wire = _need(r"^Capacitance the routing adds per signal net .*?: (.*)\.$", text, "wire C", re.M).group(1)
    ties = re.search(r"^Tie outputs on ports, post-route, at the end of the run: (.*)\.$", text, re.M)
    tie_levels = {m[0]: {"cell": m[1], "level": int(m[2]), "v": m[3]} for m in
                  re.findall(r"`(\w+)` \((\S+), logic ([01])\) ([\d.-]+) V", ties.group(1))} if ties else {}
    pr = dict(_table_rows(text, "| figure | value |"))
    density = {r[0]: {"layer": r[1], "required": r[2], "measured": r[3], "met": r[4]}
               for r in _table_rows(text, "| rule | layer | required | measured | met |")}
    pfd = parse_block_pfd(text, chain["clocked"]) if chain["clocked"] else None
    # the DCO ring's line: its stages, and its observer's instance (its cell from the block's
    # own Verilog)
    ring = re.search(r"^`[^\n]*? -> (\d+) x (\w+) \(.*? through (\w+) \(block/thr_chain\.v\)", text, re.M)
    ring_cells = []
    if ring:
        v = (ROOT / "block" / "thr_chain.v").read_text()
        obs = _need(rf"^\s*(\w+)\s+{re.escape(ring.group(3))}\s*\(", v, f"instance {ring.group(3)} in block/thr_chain.v", re.M)
        ring_cells = [ring.group(2)] * int(ring.group(1)) + [obs.group(1)]
    fills = _need(r"^Fill: .*? Fill shapes (.*)\.$", text, "fill shapes", re.M).group(1)
    chip = _need(r"^Chip area for density: layout extent, ([\d.]+) um2\.", text, "chip area", re.M).group(1)
    return {"density": density, "fill_shapes": dict(f.rsplit(" ", 1) for f in fills.split(", ")),
            "density_chip_um2": chip, "cells": cells, "stages": chain["stages"], "tie_ports": chain["tie_ports"],
            "clocked": chain["clocked"], "pfd": pfd, "ring_cells": ring_cells,
            "all_cells": sorted(set(cells) | {t for s in chain["stages"] for t in s["side"].values()}
                                | set(chain["tie_ports"].values()) | {c["cell"] for c in chain["clocked"]}),
            "tie_levels": tie_levels, "corner": cond.group(1), "temp_c": float(cond.group(2)), "vdd": float(cond.group(3)),
            "slew_ps": float(cond.group(4)), "load_ff": float(cond.group(5)),
            "post_route": {"rises": post.group(1) == "rises", "v_before": post.group(2), "v_after": post.group(3),
                           "delay_ps": post.group(4)},
            "cell_level": {"rises": cl.group(1) == "rises", "sum_ps": cl.group(2)},
            "ratio": ratio.group(1), "stages_ps": stages,
            "wire_c_ff": dict(w.rsplit(" ", 1) for w in wire.split(", ")),
            "pnr": pr}


def parse_block_pfd(text: str, clocked: list) -> dict:
    """The block report's PFD section: the conditions it states (corner, clock edges, loads, the
    windows), each edge's post-route and cell-level delay and their ratio (as printed), and the
    outputs' levels before each measured edge and at the end."""
    if len(clocked) != 1 or len(clocked[0]["clocks"]) != 2 or len(clocked[0]["outputs"]) != 2:
        raise ValueError(f"block report: {clocked}: one PFD of two clocks and two outputs is known")
    (a, b), (qa, qb), cell = clocked[0]["clocks"], clocked[0]["outputs"], clocked[0]["cell"]
    cond = _need(rf"^`{a}`, `{b}` -> {cell} \((\w+)\) -> `{qa}`, `{qb}`, in the chain's runs: (mos_\w+), (\d+) C, "
                 rf"VDD ([\d.]+) V, clocks 20-80 % {a} ([\d.]+) ps, {b} ([\d.]+) ps, ([\d.]+) fF on {qa}, ([\d.]+) fF "
                 rf"on {qb} \(block/thr_chain\.spec\.tcl\)\. From ([\d.]+) ps on \(the chain settled\), windows of "
                 rf"([\d.]+) ps: both clocks rise \(.*?\), fall; {a} rises with {b} low, then {b} \(the reset\); both "
                 rf"fall; {b} rises with {a} low, then {a}\. Rising edges, 50 %-50 %\.$", text, "PFD conditions", re.M)
    rows = {r[0]: r[1:] for r in _table_rows(text, "| edge | post-route | cell level")}
    edges = {}
    for clk, q in ((a, qa), (b, qb)):
        r = next((v for k, v in rows.items() if re.fullmatch(rf"`{clk}` -> `{q}` \(\w+->\w+\)", k)), None)
        if r is None:
            raise ValueError(f"block report: no PFD row for {clk} -> {q}")
        edges[f"{clk}->{q}"] = {"post_ps": _need(r"^([\d.]+) ps$", r[0], "PFD post-route").group(1),
                                "cell_ps": _need(r"^([\d.]+) ps$", r[1], "PFD cell level").group(1), "ratio": r[2]}
    if len(rows) != 2:
        raise ValueError(f"block report: the PFD table has rows {sorted(rows)}: compare a new row first")
    lv = _need(r"^Outputs before each measured edge and at the end of the run \(the reset clears both\), post-route: "
               r"(.*)\.$", text, "PFD levels", re.M).group(1)
    levels = {}
    for part in lv.split("; "):
        m = _need(r"^`(\w+)` ([-\d., ]+) V$", part, f"PFD level {part!r}")
        levels[m.group(1)] = m.group(2).split(", ")
    return {"inst": cond.group(1), "cell": cell, "clocks": [a, b], "outputs": [qa, qb], "corner": cond.group(2),
            "temp_c": float(cond.group(3)), "vdd": float(cond.group(4)),
            "slew_ps": {a: float(cond.group(5)), b: float(cond.group(6))},
            "load_ff": {qa: float(cond.group(7)), qb: float(cond.group(8))},
            "t_start_ps": float(cond.group(9)), "window_ps": float(cond.group(10)), "edges": edges, "levels": levels}


# ---------------------------------------------------------------- LEF / DEF / netlists
def lef_sizes(lef: Path) -> dict:
    """MACRO and SITE name -> (width, height) from SIZE lines."""
    text = lef.read_text()
    out = {}
    for m in re.finditer(r"^\s*(?:MACRO|SITE) (\S+)\s*$(.*?)^\s*END \1\s*$", text, re.M | re.S):
        s = re.search(r"^\s*SIZE ([\d.]+) BY ([\d.]+) ;", m.group(2), re.M)
        if s:
            out[m.group(1)] = (float(s.group(1)), float(s.group(2)))
    return out


def lef_spacers(lef: Path) -> set:
    """MACROs of CLASS CORE SPACER (fill cells and decaps: filler_placement's)."""
    text = lef.read_text()
    return {m.group(1) for m in re.finditer(r"^\s*MACRO (\S+)\s*$(.*?)^\s*END \1\s*$", text, re.M | re.S)
            if re.search(r"^\s*CLASS CORE SPACER\s*;", m.group(2), re.M)}


def device_widths(netlist: Path, cell: str) -> dict:
    """Total W (um) per device model in .subckt cell (every finger / device line summed)."""
    text = netlist.read_text().replace("\n+", " ")
    body = _need(rf"^\.subckt\s+{re.escape(cell)}\b.*?^\.ends", text, f"{netlist} .subckt {cell}",
                 re.M | re.S | re.I).group(0)
    out = {}
    for model, w in re.findall(r"^X\S*\s+(?:\S+\s+){4}(sg13_\w+)\s.*?\bw=([\d.]+)u", body, re.M):
        out[model] = round(out.get(model, 0.0) + float(w), 6)
    return out


def def_figures(def_path: Path, lef_by_macro: dict, spacers: set = frozenset()) -> dict:
    """Placement figures from the DEF alone (+ cell sizes from the LEF); the cell area without
    the spacers (fillers), their area apart."""
    text = def_path.read_text()
    dbu = int(_need(r"UNITS DISTANCE MICRONS (\d+) ;", text, "DEF units").group(1))
    x0, y0, x1, y1 = (int(v) / dbu for v in _need(r"DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;",
                                                      text, "DIEAREA").groups())
    comps_sec = _need(r"^COMPONENTS (\d+) ;(.*?)^END COMPONENTS", text, "COMPONENTS", re.M | re.S)
    comps = re.findall(r"^\s*- (\S+) (\S+)\b.*?\+ (?:PLACED|FIXED) \( (-?\d+) (-?\d+) \) (\w+)", comps_sec.group(2),
                       re.M)
    if len(comps) != int(comps_sec.group(1)):
        raise ValueError(f"{def_path}: {len(comps)} components read of {comps_sec.group(1)}")
    masters = {}
    for _, master, _, _, _ in comps:
        masters[master] = masters.get(master, 0) + 1
    rows = [(m[0], int(m[1]) / dbu, int(m[2]) / dbu, int(m[3]), int(m[4]) / dbu)
            for m in re.findall(r"^ROW \S+ (\S+) (-?\d+) (-?\d+) \S+ DO (\d+) BY 1 STEP (\d+) 0 ;", text, re.M)]
    site_w, site_h = lef_by_macro[rows[0][0]]
    core = (min(r[1] for r in rows), min(r[2] for r in rows),
            max(r[1] + r[3] * r[4] for r in rows), max(r[2] for r in rows) + site_h)
    cell_area = sum(lef_by_macro[m][0] * lef_by_macro[m][1] for _, m, _, _, _ in comps if m not in spacers)
    filler_area = sum(lef_by_macro[m][0] * lef_by_macro[m][1] for _, m, _, _, _ in comps if m in spacers)
    special = _need(r"^SPECIALNETS.*?^END SPECIALNETS", text, "SPECIALNETS", re.M | re.S).group(0)
    followpins = [(layer, int(w) / dbu) for layer, w in re.findall(r"(\w+) (\d+) \+ SHAPE FOLLOWPIN", special)]
    # gaps of exactly one site between neighbours in a row
    by_row = {}
    for _, master, x, y, _ in comps:
        by_row.setdefault(int(y), []).append((int(x) / dbu, lef_by_macro[master][0]))
    one_site_gaps = 0
    for cells in by_row.values():
        cells.sort()
        for (xa, wa), (xb, _) in zip(cells, cells[1:]):
            one_site_gaps += abs((xb - (xa + wa)) - site_w) < 1e-6
    on_grid = all(abs(r[1] / site_w - round(r[1] / site_w)) < 1e-6 and abs(r[4] - site_w) < 1e-9 for r in rows)
    # what the components leave of each row's length, in SITEs
    spans = {}
    for _, master, x, y, _ in comps:
        spans.setdefault(int(y) / dbu, []).append((int(x) / dbu, int(x) / dbu + lef_by_macro[master][0]))
    unfilled = 0.0
    for _, rx, ry, n, step in rows:
        covered = sum(max(0.0, min(b, rx + n * step) - max(a, rx)) for a, b in spans.get(ry, []))
        unfilled += (n * step - covered) / site_w
    return {"masters": masters, "die": (x1 - x0, y1 - y0), "core": (core[2] - core[0], core[3] - core[1]),
            "cell_area": cell_area, "filler_area": filler_area, "rows": len(rows), "row_sites": sorted({r[0] for r in rows}),
            "rows_x_on_site_grid": on_grid, "row_y": sorted(r[2] for r in rows),
            "followpins": followpins, "one_site_gaps": one_site_gaps, "unfilled_sites": unfilled}


# The block's supply nets: the rails' and the DCO ring's analog supply.
SUPPLIES = ("VDD", "VSS", "VDDA", "0")


def top_level_caps(netlist: Path, top: str) -> dict:
    """Sum of the C lines of the top .subckt per signal net (a line between two nets counts
    for both; supply nets left out)."""
    body = _need(rf"^\.subckt\s+{re.escape(top)}\b.*?^\.ends", netlist.read_text(), f"{netlist} .subckt {top}",
                 re.M | re.S | re.I).group(0)
    caps = {}
    for a, b, val in re.findall(r"^C\S*\s+(\S+)\s+(\S+)\s+([-+\d.eE]+)f\s*$", body, re.M):
        for n in (a, b):
            if n not in SUPPLIES:
                caps.setdefault(n, []).append(float(val))
    return {n: sum(sorted(v)) for n, v in caps.items()}


# ---------------------------------------------------------------- simulation
TSTEP_PS = 1.0  # 1 ps: delays within 0.05 %, peak current within 0.1 % of a 0.5 ps run


def arc_pins(arc: dict, inp: str, out: str, vdd: str, pin_map: dict) -> dict:
    conn = {arc["input"]: inp, arc["output"]: out, "VDD": vdd, "VSS": "0",
            **{p: ("vside_hi" if b else "0") for p, b in arc["side"].items()}}
    return {pin_map.get(p, p): n for p, n in conn.items()}


def measure_arc(netlist: Path, cell: str, corner: str, slew_ps: float, load: str, arc: dict, pin_map: dict,
                run_dir: Path) -> dict:
    """One arc of a cell, one corner, one load ("4 fF", "2 fF + 1 x cell" or "FO4"): every
    figure the cell report prints, plus the min of |I(VDD)| and the largest reverse I(VDD)
    (for the planted cases). pin_map: the report's pin names -> the netlist's."""
    dut = instance("Xdut", netlist, cell, arc_pins(arc, "a", "y", "vdd_dut", pin_map))
    copies = lambda n: [instance(f"Xload_{i}", netlist, cell, arc_pins(arc, "y", f"y_load_{i}", "vdd_load", pin_map))  # noqa: E731
                        for i in range(n)]
    if load == "FO4":
        ld = "\n".join(copies(4))
    else:
        m = _need(r"^([\d.]+) fF(?: \+ (\d+) x cell)?$", load, "load")
        ld = "\n".join([f"Cload y 0 {float(m.group(1)):g}f"] + copies(int(m.group(2) or 0)))
    deck = Template((HERE / "arc_cycle.sp").read_text()).substitute(
        corner=corner, netlist=netlist.resolve(), slew_ps=f"{slew_ps:g}", dut=dut, load=ld,
        tstep_ps=f"{TSTEP_PS:g}", tstop_ps="2700")
    v = ngspice(deck, run_dir, "cycle")
    # the output edge each input edge causes: opposite for an inverting arc
    after_up, after_down = ("t_y_down", "t_y_up") if arc["inverting"] else ("t_y_up", "t_y_down")
    lh = v[after_down] - v["t_a_down"] if arc["inverting"] else v[after_up] - v["t_a_up"]
    hl = v[after_up] - v["t_a_up"] if arc["inverting"] else v[after_down] - v["t_a_down"]
    return {"tplh_ps": lh * 1e12, "tphl_ps": hl * 1e12,
            "energy_fj": v["q_vdd_cycle"] * VDD / 2 * 1e15,
            "ipeak_ua": max(v["isq_max"], 0.0) ** 0.5 * 1e3,
            "iabs_min_ua": max(v["isq_min"], 0.0) ** 0.5 * 1e3,
            "i_reverse_max_ua": max(-v["i_min"], 0.0) * 1e6,
            "cin_ff": (v["q_a_up"] - v["q_a_down"]) / (2 * VDD) * 1e15}


def measure_tie(netlist: Path, cell: str, corner: str, output: str, draws: bool, itest_ua: float, pin_map: dict,
                run_dir: Path) -> dict:
    """A tie's output level, output resistance at the report's test current and leakage."""
    conn = {pin_map.get(p, p): n for p, n in {output: "o", "VDD": "vdd_dut", "VSS": "0"}.items()}
    deck = Template((HERE / "tie_level.sp").read_text()).substitute(
        corner=corner, netlist=netlist.resolve(), dut=instance("Xdut", netlist, cell, conn),
        isrc="o 0" if draws else "0 o", itest_ua=f"{itest_ua:g}", istep_ua=f"{itest_ua / 2:g}")
    v = ngspice(deck, run_dir, "tie")
    return {"v_out_v": v["v_unloaded"], "r_out_kohm": abs(v["v_unloaded"] - v["v_at_itest"]) / (itest_ua * 1e-6) / 1e3,
            "leak_pw": v["i_vdd_unloaded"] * VDD * 1e12}


def measure_chain(includes: list, chain: str, nodes: list, corner: str, slew_ps: float, load_ff: float,
                  run_dir: Path, levels=(), hold=()) -> dict:
    """50 % crossing times of every node in nodes, for the rising (first crossing) and falling
    (second crossing) edge on in; out before the edge and settled after it; each node of
    levels (a tie's port) where out is read settled."""
    cross = "\n".join(f".meas tran t_{n}_{k} WHEN v({n})={{supply/2}} CROSS={k}" for n in nodes for k in (1, 2))
    cross += "".join(f"\n.meas tran v_level_{n} FIND v({n}) AT={{tedge+half-1p}}" for n in levels)
    # every other input node of the circuit held low (the block's PFD clocks: a gate left
    # floating has no DC level)
    holds = "\n".join(f"Vhold_{n} {n} 0 0" for n in hold)
    deck = Template((HERE / "chain_edges.sp").read_text()).substitute(
        corner=corner, includes="\n".join(f".include {Path(p).resolve()}" for p in includes),
        slew_ps=f"{slew_ps:g}", load_ff=f"{load_ff:g}", chain=chain, crossings=cross, holds=holds,
        tstep_ps=f"{TSTEP_PS:g}", tstop_ps="2800")
    v = ngspice(deck, run_dir, "chain")
    return {"rise": [v[f"t_{n}_1".lower()] * 1e12 for n in nodes], "fall": [v[f"t_{n}_2".lower()] * 1e12 for n in nodes],
            "v_out_before": v["v_out_before"], "v_out_settled": v["v_out_settled"],
            "levels": {n: v[f"v_level_{n}".lower()] for n in levels}}


def clock_pwl(edges: list, ramp_ps: float) -> str:
    """PWL points of a clock from [(start ps, level 0/1)], each change a linear ramp from its start."""
    pts, level = ["0 0"], 0
    for start, new in edges:
        if new != level:
            pts.append(f"{start:g}p {level * VDD:g} {start + ramp_ps:g}p {new * VDD:g}")
            level = new
    return " ".join(pts)


def measure_pfd(includes: list, dut: str, pfd: dict, run_dir: Path) -> dict:
    """The PFD's two set edges (ps) and its outputs' levels (V) as the block report states the
    run: from its start on, windows of its length: both clocks up, both down, the first up
    alone, the second up, both down, the second up alone, the first up."""
    (a, b), (qa, qb) = pfd["clocks"], pfd["outputs"]
    t0, w = pfd["t_start_ps"], pfd["window_ps"]
    a_lv, b_lv = [1, 0, 1, 1, 0, 0, 1], [1, 0, 0, 1, 0, 1, 1]
    deck = Template((HERE / "block_pfd_edges.sp").read_text()).substitute(
        corner=pfd["corner"], includes="\n".join(f".include {Path(x).resolve()}" for x in includes), dut=dut,
        clk_a=a, clk_b=b, out_a=qa, out_b=qb,
        a_pwl=clock_pwl([(t0 + k * w, v) for k, v in enumerate(a_lv)], pfd["slew_ps"][a] / 0.6),
        b_pwl=clock_pwl([(t0 + k * w, v) for k, v in enumerate(b_lv)], pfd["slew_ps"][b] / 0.6),
        load_a_ff=f"{pfd['load_ff'][qa]:g}", load_b_ff=f"{pfd['load_ff'][qb]:g}",
        t_a=f"{t0 + 2 * w:g}", t_b=f"{t0 + 5 * w:g}", t_end=f"{t0 + 7 * w:g}",
        tstep_ps=f"{TSTEP_PS:g}", tstop_ps=f"{t0 + 7 * w + 50:g}")
    v = ngspice(deck, run_dir, "pfd")
    return {"edges_ps": {f"{a}->{qa}": v["d_a"] * 1e12, f"{b}->{qb}": v["d_b"] * 1e12},
            "levels": {qa: [v["va_at_a"], v["va_at_b"], v["va_end"]], qb: [v["vb_at_a"], v["vb_at_b"], v["vb_end"]]}}


def measure_density(gds: Path, top: str) -> dict:
    """Layer densities of the filled block (layer_density.py, under $PYTHON_EXE: KLayout)."""
    py = os.environ.get("PYTHON_EXE")
    if not py:
        raise SystemExit("nokit: PYTHON_EXE is not set (a Python with the klayout module)")
    if not gds.is_file():
        raise FileNotFoundError(f"{gds} is missing (run make block first)")
    proc = subprocess.run([py, str(HERE / "layer_density.py"), str(gds), top], capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    if proc.returncode != 0:
        raise RuntimeError(f"layer_density.py on {gds}: {proc.stderr.strip()}")
    return json.loads(proc.stdout)


def kit_density_rule(rule: str) -> tuple:
    """(kind "min"/"max", required %) of a density rule, from the kit's density deck (its
    "# Rule X: Min./Max." comment) and its rule table sg13g2_tech_default.json. The deck
    comments the metal rules once for every metal (Mn.j, MFil.h)."""
    decks = kit() / "libs.tech/klayout/tech/drc/rule_decks"
    generic = re.sub(r"^M\d\.", "Mn.", re.sub(r"^M\dFil\.", "MFil.", rule))
    m = _need(rf"# Rule {re.escape(generic)}: (Min|Max)\.", (decks / "density.drc").read_text(), f"rule {rule}")
    table = json.loads((decks / "sg13g2_tech_default.json").read_text())["drc_rules"]
    # the table has M1_j/M1_k beside Mn_j/Mn_k (the deck reads M1_* for Metal1)
    value = table.get(rule.replace(".", "_"), table[generic.replace(".", "_")])
    return m.group(1).lower(), 100.0 * float(value)


def kit_density_window(rule: str):
    """Window size (um) of a windowed density rule (AFil.g2/g3, MnFil.h/k), None for a global one."""
    table = json.loads((kit() / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json").read_text())["drc_rules"]
    if re.fullmatch(r"AFil\.g[23]", rule):
        return float(table["AFil_g_w"])
    if re.fullmatch(r"M\dFil\.[hk]", rule):
        return float(table["MFil_h_w"])
    return None


def spec_pins(cell: str) -> dict:
    """Signal pins of a cell's spec by direction: {"input": [...], "output": [...]}."""
    pins = re.findall(r"(\w+) \{(input|output|inout) (signal|power|ground)\}",
                      _need(r"^dict set spec pins\s+\{(.*)\}\s*$", spec_text(cell), f"{cell} pins", re.M).group(1))
    return {d: [p for p, dd, u in pins if dd == d and u == "signal"] for d in ("input", "output")}


def block_instance(netlist: Path, top: str) -> str:
    """The extracted block as one instance: every signal port on the node of its name."""
    return instance("Xblock", netlist, top, {p: {"VDD": "vdd", "VSS": "0"}.get(p, p) for p in ports(netlist, top)})


def other_inputs(rep: dict) -> list:
    """The block's inputs besides in, as the report's chain line names them (the PFD's clocks)."""
    return sorted(c for x in rep["clocked"] for c in x["clocks"])


def block_jobs(rep: dict, run_root: Path) -> dict:
    top = "thr_chain"
    block_spice = ROOT / "build/block/extract" / f"{top}.spice"
    post = (measure_chain, [block_spice], block_instance(block_spice, top), ["in", "out"], rep["corner"],
            rep["slew_ps"], rep["load_ff"], run_root / "block_post_route", sorted(rep["tie_ports"]),
            other_inputs(rep))
    # the cells in a row as the report's chain line names them: each stage enters on its input
    # that no tie holds; each side input on a tie cell of its own; the tie cells on ports
    # drive a node of the port's name
    nodes = ["in"] + [f"s{i}" for i in range(1, len(rep["stages"]))] + ["out"]
    lines, includes = [], []

    def netlist(c):
        nl = ROOT / "build" / c / "extract" / f"{c}.spice"
        if nl not in includes:
            includes.append(nl)
        return nl
    for i, st in enumerate(rep["stages"]):
        c = st["cell"]
        pins = spec_pins(c)
        free = [p for p in pins["input"] if p not in st["side"]]
        if len(free) != 1 or len(pins["output"]) != 1:
            raise ValueError(f"block report: stage {i} {c}: inputs {pins['input']} with {sorted(st['side'])} tied")
        conn = {free[0]: nodes[i], pins["output"][0]: nodes[i + 1], "VDD": "vdd", "VSS": "0"}
        for p, tie in st["side"].items():
            conn[p] = f"tie{i}_{p}"
            lines.append(instance(f"Xtie{i}_{p}", netlist(tie), tie,
                                  {spec_pins(tie)["output"][0]: conn[p], "VDD": "vdd", "VSS": "0"}))
        lines.append(instance(f"Xstage{i}", netlist(c), c, conn))
    for port, tie in rep["tie_ports"].items():
        lines.append(instance(f"Xtie_{port}", netlist(tie), tie,
                              {spec_pins(tie)["output"][0]: port, "VDD": "vdd", "VSS": "0"}))
    cell = (measure_chain, includes, "\n".join(lines), nodes, rep["corner"], rep["slew_ps"], rep["load_ff"],
            run_root / "block_cell_level")
    density = (measure_density, ROOT / "build/block" / f"{top}.filled.gds", top)
    jobs = {"post_route": post, "cell_level": cell, "density": density}
    pfd = rep["pfd"]
    if pfd:
        # the block as one instance; the PFD alone on its own extracted netlist, its pins by the
        # spec's order (clocks, then outputs) on the nodes the report names
        pins = spec_pins(pfd["cell"])
        conn = {**dict(zip(pins["input"], pfd["clocks"])), **dict(zip(pins["output"], pfd["outputs"])),
                "VDD": "vdd", "VSS": "0"}
        jobs["pfd_post_route"] = (measure_pfd, [block_spice], block_instance(block_spice, top), pfd,
                                  run_root / "block_pfd_post_route")
        own = ROOT / "build" / pfd["cell"] / "extract" / f"{pfd['cell']}.spice"
        jobs["pfd_cell_level"] = (measure_pfd, [own], instance("Xpfd", own, pfd["cell"], conn), pfd,
                                  run_root / "block_pfd_cell_level")
    return jobs


# ---------------------------------------------------------------- reports/kitcheck.md
def parse_kitcheck_report(text: str) -> dict:
    """The Vth conditions the report states and every row of its table (as printed text).
    A row this parser does not know is an error: a new figure must be compared too."""
    cond = _need(r"Vth by Eq\. 3\.1 from a ([\d.]+) mV sweep at VDS = ([\d.]+) mV, W = ([\d.]+) um, "
                 r"L = ([\d.]+) um\.", text, "Vth conditions")
    out = {"sweep_mv": float(cond.group(1)), "vds_v": float(cond.group(2)) / 1e3, "w_um": float(cond.group(3)),
           "l_um": float(cond.group(4)), "vth": {}, "rppd": {}}
    for quantity, corner, target, tol, value, passed in _table_rows(
            text, "| quantity | corner | target | tolerance | measured | pass |"):
        row = {"target": target, "tolerance": tol, "measured": value, "pass": passed}
        if quantity == "NMOS Vth (Eq. 3.1)":
            row.update(target=_need(r"^(-?[\d.]+) V$", target, "Vth target").group(1),
                       measured=_need(r"^(-?[\d.]+) V$", value, "Vth").group(1))
            out["vth"][corner] = row
        elif re.fullmatch(r"rppd R W=([\d.]+)u L=([\d.]+)u", quantity):
            w, l = re.fullmatch(r"rppd R W=([\d.]+)u L=([\d.]+)u", quantity).groups()
            row.update(target=_need(r"^(-?[\d.]+) kOhm$", target, "rppd target").group(1),
                       measured=_need(r"^(-?[\d.]+) kOhm$", value, "rppd R").group(1), w_um=float(w), l_um=float(l))
            out["rppd"][corner] = row
        else:
            raise ValueError(f"reports/kitcheck.md: unknown quantity {quantity!r}: compare it before reading it")
    return out


def eq31(vgs: list, ids: list, vds: float, pick=max) -> dict:
    """Eq. 3.1: V0 where the tangent to ID(VGS) at its steepest point (largest gm, central
    difference) crosses ID = 0, and Vth = V0 - VDS/2. pick=min takes the flattest point
    instead: the planted "min taken for the max" case."""
    gm = {k: (ids[k + 1] - ids[k - 1]) / (vgs[k + 1] - vgs[k - 1]) for k in range(1, len(vgs) - 1)}
    k = pick(gm, key=gm.get)
    v0 = vgs[k] - ids[k] / gm[k]
    return {"vth_v": v0 - vds / 2, "v0_v": v0, "vgs_at_v": vgs[k], "gm_s": gm[k]}


VTH_STEP_MV = 0.5   # half the flow's step: V0 is stationary at the gm maximum, so the step
                    # hardly matters (0.5 and 1 mV agree within 1 uV, first run)


def measure_vth(corner: str, vds_v: float, w_um: float, l_um: float, run_dir: Path) -> dict:
    """Vth by Eq. 3.1 from this deck's own sweep (kitcheck_vth.sp), and the planted variants."""
    deck = Template((HERE / "kitcheck_vth.sp").read_text()).substitute(
        corner=corner, vds=f"{vds_v:g}", w_um=f"{w_um:g}", l_um=f"{l_um:g}", vgs_max=f"{VDD:g}",
        step_mv=f"{VTH_STEP_MV:g}")
    ngspice(deck, run_dir, "idvg")
    rows = [ln.split() for ln in (run_dir / "idvg.dat").read_text().splitlines() if ln.strip()]
    vgs, ids = [float(r[0]) for r in rows], [float(r[1]) for r in rows]
    want = round(VDD / (VTH_STEP_MV * 1e-3)) + 1
    if len(vgs) != want:
        raise RuntimeError(f"{run_dir}/idvg.dat: {len(vgs)} points, expected {want}")
    steep, flat = eq31(vgs, ids, vds_v), eq31(vgs, ids, vds_v, pick=min)
    return {**steep, "vth_at_min_gm_v": flat["vth_v"]}


# Volts across the resistor. The report states none; it does not matter: R of this rppd is
# the same within 3 ppm from 0.1 to 1 V (first run).
RPPD_V = 1.0


def measure_rppd(corner: str, w_um: float, l_um: float, run_dir: Path) -> float:
    """R = V / I of one rppd at the given cornerRES.lib section (ohm)."""
    deck = Template((HERE / "rppd_r.sp").read_text()).substitute(
        corner=corner, w_um=f"{w_um:g}", l_um=f"{l_um:g}", v_bias=f"{RPPD_V:g}", v_step=f"{RPPD_V / 2:g}")
    i = ngspice(deck, run_dir, "rppd")["i_bias"]
    return RPPD_V / -i  # the source's current is negative when it delivers


def kitcheck_jobs(rep: dict, run_root: Path) -> dict:
    jobs = {f"vth.{c}": (measure_vth, c, rep["vds_v"], rep["w_um"], rep["l_um"], run_root / f"vth_{c}")
            for c in rep["vth"]}
    for c, row in rep["rppd"].items():
        # the printed corner, and the two other resistor corners for the planted "swapped corner"
        for rc in dict.fromkeys([c, "res_wcs", "res_bcs"]):
            jobs[f"rppd.{c}.{rc}"] = (measure_rppd, rc, row["w_um"], row["l_um"], run_root / f"rppd_{c}_{rc}")
    return jobs


# ---------------------------------------------------------------- reports/block_timing.md
# The SDF tables' row of the simulation without $sdf_annotate: the views' own specify delays.
NO_SDF_ROW = "without SDF (the views' specify delays, typical Liberty at each header's point)"


def _row_dict(text: str, header_start: str) -> dict:
    return {r[0]: r[1:] for r in _table_rows(text, header_start)}


def parse_block_timing_report(text: str) -> dict:
    """The conditions reports/block_timing.md states and every figure it prints (as text)."""
    cond = {k: v[0] for k, v in _row_dict(text, "| field | spec | SDC command |").items()}
    corners = {}
    for c, lib, rc, rules, spef in _table_rows(text, "| corner | Liberty (library read by STA) | RC set | rules | SPEF |"):
        m = _need(r"^(\S+) \((\S+)\)$", lib, f"corner {c} Liberty")
        r = _need(r"^(\$\w+/\S+) \(model (\d+)\)$", rules, f"corner {c} rules")
        corners[c] = {"liberty": m.group(1), "library": m.group(2), "rc": rc, "spef": spef, "rules": r.group(1),
                      "model": int(r.group(2))}
    rules = {}
    for label, wc, sta in _table_rows(text, "| rules | wire C | STA |"):
        rules[label] = {"wire_c_ff": _need(r"^([\d.]+) fF$", wc, f"{label} wire C").group(1),
                        "sta_ps": _need(r"^([\d.]+) ps$", sta, f"{label} STA").group(1)}
    paths = {}
    for c, rise, fall, slew, slack, viol in _table_rows(text, "| corner | in rises (out rises) | in falls (out falls) |"):
        s = _need(r"^([\d.]+) ps, ([\d.]+) fF$", slack, f"{c} slack")
        paths[c] = {"rise": _need(r"^([\d.]+) ps$", rise, f"{c} rise").group(1),
                    "fall": _need(r"^([\d.]+) ps$", fall, f"{c} fall").group(1),
                    "out_slew_rise": _need(r"^([\d.]+) ps$", slew, f"{c} out transition").group(1),
                    "slack_max_transition_ps": s.group(1), "slack_max_capacitance_ff": s.group(2), "violations": viol}
    vs = _row_dict(text, "| figure | value |")
    sta_label = _need(r"^STA \((\w+), OpenRCX SPEF\)$", "\n".join(vs), "STA row", re.M)
    err = _need(r"^([-+][\d.]+) % \(limit ([\d.]+) %, target ([\d.]+) %\)$", vs["error STA / ngspice - 1"][0], "error")
    spice_cond = _need(r"^The post-route ngspice run of `make block` \(Magic C extraction of the routed GDS, (mos_\w+), "
                       r"input ([\d.]+) ps, ([\d.]+) fF on out, rising edge on in\) against STA at (\w+), the same edge "
                       r"and load\.$", text, "STA against ngspice conditions", re.M)
    steps = _table_rows(text, "| run | in -> out | step |")
    if len(steps) != 4:
        raise ValueError(f"block_timing: {len(steps)} rows in the step table, 4 known")
    grounded = _need(r"the (\d+) capacitors between signal nets \(([\d.]+) fF\)", steps[1][0], "grounded row")

    def ps(s, what):
        return _need(r"^(-?[\d.]+) ps$", s, what).group(1)

    def step(s, what):
        return _need(r"^([-+][\d.]+) ps: ", s, what).group(1)

    nopar = _need(r"^The cells' timing model without any wire: .*?, ([\d.]+) ps against ([\d.]+) ps \(([-+][\d.]+) %\)\.$",
                  text, "no-parasitics sentence", re.M)
    stages = _need(r"^Stage delays, no parasitics, STA / ngspice \(ps\): (.*)\.$", text, "stage delays", re.M).group(1)
    wire = _need(r"^Wire capacitance per net \(fF\), OpenRCX / Magic: (.*); total ([\d.]+)/([\d.]+)\.$", text,
                 "wire capacitance", re.M)
    sdf = _need(r"^OpenSTA `write_sdf` at (\w+): (\d+) IOPATH and (\d+) INTERCONNECT entries, TIMESCALE (\S+), "
                r"(\d+) decimals \(1 fs\)\. iverilog `([^`]*)`", text, "SDF header", re.M)
    sims = _row_dict(text, "| simulation | in -> out | against STA |")
    for table, rows, known in (("STA against ngspice", vs, {"ngspice post-route", "error STA / ngspice - 1"}),
                               ("SDF", sims, {"with SDF", NO_SDF_ROW, "with SDF, without -ginterconnect"})):
        if set(rows) - {sta_label.group(0)} != known:
            raise ValueError(f"block_timing: the {table} table has rows {sorted(rows)}: compare a new row first")
    an = sims["with SDF"]
    no = sims[NO_SDF_ROW]
    ni = sims["with SDF, without -ginterconnect"]
    ni_m = _need(r"^([-+][\d.]+) ps: the INTERCONNECT entries \(([\d.]+) ps on this path\) are dropped, (\d+) SDF errors$",
                 ni[1], "no-interconnect row")
    msgs = _need(r"^SDF messages with -ginterconnect: (\d+) errors, (\d+) warnings(?: \((.*?): iverilog runs no "
                 r"timing checks; the SDF's only ones are the PFD's WIDTH entries, which OpenSTA 3\.1\.0 writes as 0\))?\.$",
                 text, "SDF messages", re.M)
    return {
        "conditions": cond, "corners": corners, "rules": rules, "paths": paths, "rc_files": parse_rc_files(text),
        "vs_spice": {"sta_corner": sta_label.group(1), "sta": ps(vs[sta_label.group(0)][0], "STA"),
                     "spice": ps(vs["ngspice post-route"][0], "ngspice"), "error_pct": err.group(1),
                     "limit_pct": err.group(2), "target_pct": err.group(3),
                     "spice_corner": spice_cond.group(1), "slew_ps": float(spice_cond.group(2)),
                     "load_ff": float(spice_cond.group(3)), "corner": spice_cond.group(4)},
        "steps": {"post_route": ps(steps[0][1], "step 1"),
                  "grounded": ps(steps[1][1], "step 2"), "grounded_step": step(steps[1][2], "step 2"),
                  "coupling_caps": grounded.group(1), "coupling_ff": grounded.group(2),
                  "magic_c": ps(steps[2][1], "step 3"), "magic_c_step": step(steps[2][2], "step 3"),
                  "rcx": ps(steps[3][1], "step 4"), "rcx_step": step(steps[3][2], "step 4")},
        "no_parasitics": {"sta": nopar.group(1), "spice": nopar.group(2), "error_pct": nopar.group(3)},
        "stages": [s.split("/") for s in stages.split(", ")],
        "wire_c": {n: c.split("/") for n, c in (w.rsplit(" ", 1) for w in wire.group(1).split(", "))},
        "wire_c_total": [wire.group(2), wire.group(3)],
        "sdf": {"corner": sdf.group(1), "iopath": sdf.group(2), "interconnect": sdf.group(3), "timescale": sdf.group(4),
                "decimals": sdf.group(5), "flags": sdf.group(6).split(),
                "with_sdf": ps(an[0], "with SDF"), "with_sdf_vs_sta": _need(r"^([-+][\d.]+) ps \(limit ([\d.]+) ps\)$",
                                                                          an[1], "with SDF against STA").groups(),
                "no_sdf": ps(no[0], "without SDF"),
                "no_sdf_vs_sta": _need(r"^([-+][\d.]+) ps: each cell's specify delay, no wire delay$", no[1],
                                       "without SDF against STA").group(1),
                "no_interconnect": ps(ni[0], "without -ginterconnect"), "no_interconnect_vs_sta": ni_m.group(1),
                "interconnect_ps": ni_m.group(2), "no_interconnect_errors": ni_m.group(3),
                "errors": msgs.group(1), "warnings": msgs.group(2),
                "warning_texts": re.findall(r'"([^"]*)"', msgs.group(3) or "")},
        "pfd": parse_timing_pfd(text),
    }


def parse_timing_pfd(text: str) -> dict:
    """The block timing report's PFD paths (per corner and output port: the path's parts as
    printed), the clock pins' pulse widths, the SDF's IOPATH entries of the PFD and its set
    edges in the SDF simulations. None when the report has no PFD section."""
    if "\n## PFD paths\n" not in text:
        return None
    paths = {}
    for c, path, win, arc, lib, wout, at, slew in _table_rows(
            text, "| corner | path | port -> clock pin | arc | Liberty table (slew, load) |"):
        m = _need(r"^`(\w+)` -> (\w+) (\w+)->(\w+) -> `(\w+)`$", path, f"PFD path {path!r}")
        lb = _need(r"^([\d.]+) ps \(([\d.]+) ps, ([\d.]+) fF\)$", lib, f"PFD Liberty {lib!r}")
        paths[(c, m.group(5))] = {
            "clock": m.group(1), "inst": m.group(2), "pin": m.group(3), "out_pin": m.group(4),
            "wire_in": _need(r"^([\d.]+) ps$", win, "wire in").group(1), "arc": _need(r"^([\d.]+) ps$", arc, "arc").group(1),
            "table": lb.group(1), "table_slew": lb.group(2), "table_load": lb.group(3),
            "wire_out": _need(r"^([\d.]+) ps$", wout, "wire out").group(1),
            "at_port": _need(r"^([\d.]+) ps$", at, "at the port").group(1),
            "out_slew": _need(r"^([\d.]+) ps$", slew, "output transition").group(1)}
    pulses = {}
    for c, pin, high, low in _table_rows(text, "| corner | pin | high: required, actual, slack |"):
        for edge, cell in (("high", high), ("low", low)):
            pulses[(c, pin, edge)] = _need(r"^([\d.]+), ([\d.]+), (-?[\d.]+) ns$", cell, f"pulse {cell!r}").groups()
    iop = _need(r"^The SDF's IOPATH entries of (\w+) \((\w+)\), as written \(ps; one value: every edge, \(\): none\): "
                r"(.*)\.$", text, "PFD IOPATH", re.M)
    iopaths = {}
    for part in iop.group(3).split(", "):
        m = _need(r"^(\w+) -> (\w+) ((?:\((?:[\d.]+)?\) ?)+)$", part, f"IOPATH {part!r}")
        iopaths[(m.group(1), m.group(2))] = [v or None for v in re.findall(r"\(([\d.]*)\)", m.group(3))]
    head = _need(r"^\| simulation \| `(\w+)` -> `(\w+)` \| against STA \| `(\w+)` -> `(\w+)` \| against STA \|$", text,
                 "PFD SDF table", re.M)
    sims = {r[0]: r[1:] for r in _table_rows(text, head.group(0))}
    if set(sims) != {"with SDF", NO_SDF_ROW}:
        raise ValueError(f"block_timing: the PFD SDF table has rows {sorted(sims)}: compare a new row first")
    sdf = {}
    for k, (clk, port) in enumerate(((head.group(1), head.group(2)), (head.group(3), head.group(4)))):
        w, n = sims["with SDF"][2 * k:2 * k + 2], sims[NO_SDF_ROW][2 * k:2 * k + 2]
        sdf[port] = {"clock": clk, "with": _need(r"^([\d.]+) ps$", w[0], "PFD with SDF").group(1),
                     "against": _need(r"^([-+][\d.]+) ps \(limit ([\d.]+) ps\)$", w[1], "PFD against STA").groups(),
                     "without": _need(r"^([\d.]+) ps$", n[0], "PFD without SDF").group(1),
                     "without_against": _need(r"^([-+][\d.]+) ps \(the set path's specify delay, no wire delay\)$",
                                              n[1], "PFD without SDF against STA").group(1)}
    return {"paths": paths, "pulses": pulses, "iopath_inst": iop.group(1), "iopath_cell": iop.group(2),
            "iopaths": iopaths, "sdf": sdf}


def parse_rc_files(text: str) -> dict:
    """The list of RC data files the report says exist: per file (as named, $ROOT/...) what
    it states; "md5" the platform rules' md5 statement. An unknown bullet is an error."""
    part = _need(r"^RC data that exists for this kit .*?\n\n(.*?)\n\n", text, "RC data list", re.M | re.S).group(1)
    out = {"files": {}, "md5": None}
    for b in re.split(r"\n(?=- )", part):
        b = " ".join(b.split())
        rules = re.fullmatch(r"- (\$\w+/\S+): OpenRCX rules, (\d+) process model\(s\)(?: \(([\d, ]+)\))?"
                             r"(, the same file as the platform's)?(?:; (used|commented out|not named) in the kit's "
                             r"LibreLane config \((\$\w+/\S+)\))?\.", b)
        link = re.fullmatch(r"- (\$\w+/\S+): a symbolic link to (\S+)\.", b)
        md5 = re.fullmatch(r"- The platform's rules files are (byte-identical|NOT identical) \(md5 ([0-9a-f, ]+)\)\.", b)
        setrc = re.fullmatch(r"- (\$\w+/\S+/setRC\.tcl): (\d+) layers, (\d+) vias, (\d+) set_wire_rc: .*", b)
        if rules:
            out["files"][rules.group(1)] = {"kind": "rules", "models": int(rules.group(2)),
                                            "model_list": rules.group(3), "same_as_platform": bool(rules.group(4)),
                                            "librelane": rules.group(5), "librelane_config": rules.group(6)}
        elif link:
            out["files"][link.group(1)] = {"kind": "link", "to": link.group(2)}
        elif md5:
            out["md5"] = {"identical": md5.group(1) == "byte-identical", "md5": md5.group(2).split(", ")}
        elif setrc:
            out["files"][setrc.group(1)] = {"kind": "setrc", "counts": [int(x) for x in setrc.groups()[1:]]}
        elif b.startswith("- **No min/max RC corner exists in the platform**"):
            out["no_corner_statement"] = True
        else:
            raise ValueError(f"block_timing: unknown RC data bullet {b[:80]!r}")
    return out


def resolve_root(named: str) -> Path:
    """$FLOW_HOME/... or $PDK_ROOT/... as a path; an unset root is nokit."""
    root, rest = _need(r"^\$(FLOW_HOME|PDK_ROOT)/(.*)$", named, f"root of {named}").groups()
    if not os.environ.get(root):
        raise SystemExit(f"nokit: {root} is not set (the report names {named})")
    return Path(os.environ[root]) / rest


def rc_file_facts(rep: dict) -> dict:
    """What each RC file the report names is: md5, process models, symbolic link target,
    setRC.tcl's counts, how the kit's LibreLane config names it."""
    named = set(rep["rc_files"]["files"]) | {c["rules"] for c in rep["corners"].values()}
    # every rules file that exists where the report looks (the platform, the kit's OpenRCX folder)
    out = {"_rules_files_present": sorted(
        [f"$FLOW_HOME/platforms/ihp-sg13g2/{p.name}"
         for p in resolve_root("$FLOW_HOME/platforms/ihp-sg13g2").glob("*.rules")]
        + [f"$PDK_ROOT/ihp-sg13g2/libs.tech/librelane/openrcx/{p.name}"
           for p in resolve_root("$PDK_ROOT/ihp-sg13g2/libs.tech/librelane/openrcx").glob("*.rules")])}
    for n in sorted(named):
        p = resolve_root(n)
        if not p.is_file():
            out[n] = {"exists": False}
            continue
        text = p.read_text()
        f = {"exists": True, "md5": hashlib.md5(p.read_bytes()).hexdigest(),
             "models": [int(m) for m in re.findall(r"^DensityModel\s+(\d+)\s*$", text, re.M)],
             "link_to": os.readlink(p) if p.is_symlink() else None,
             "setrc": [len(re.findall(rf"^\s*{k}\b", text, re.M))
                       for k in (r"set_layer_rc\s+-layer", r"set_layer_rc\s+-via", "set_wire_rc")]}
        cfg = rep["rc_files"]["files"].get(n, {}).get("librelane_config")
        if cfg:
            lines = [ln.strip() for ln in resolve_root(cfg).read_text().splitlines() if p.name in ln]
            f["librelane"] = "used" if any(not ln.startswith("#") for ln in lines) else \
                ("commented out" if lines else "not named")
        out[n] = f
    return out


def _amount(text: str, unit: str, what: str) -> float:
    return float(_need(rf"^([\d.]+) {unit}$", text, what).group(1))


def sdc_from_conditions(cond: dict) -> str:
    """The SDC, written from the conditions table the report prints (its "spec" column).
    A field this function does not know is an error: it would be a condition not applied."""
    clock = _need(r"^(\w+), period ([\d.]+) ns \(virtual: no source pin\)$", cond["clock"], "clock")
    lines = [f"create_clock -name {clock.group(1)} -period {clock.group(2)}"]
    ports = {}
    for field, value in cond.items():
        m = re.fullmatch(r"(input|output) delay on (\w+)", field)
        if m:
            ports[m.group(1)] = m.group(2)
            lines.append(f"set_{m.group(1)}_delay {_amount(value, 'ns', field):g} -clock {clock.group(1)} "
                         f"[get_ports {m.group(2)}]")
    for field, value in cond.items():
        d = re.fullmatch(r"derate, (early|late), (cell|net) delays", field)
        pclk = re.fullmatch(r"clock (\w+)", field) if value.startswith("period ") else None
        prop = re.fullmatch(r"propagated clock (\w+)", field)
        ptran = re.fullmatch(r"input transition on (\w+) \(20-80 %\)", field)
        mpw = re.fullmatch(r"min pulse width (high|low) on (\w+)", field)
        cout = re.fullmatch(r"output delay on (\w+) \(clock (\w+)\)", field)
        if field == "clock" or re.fullmatch(r"(input|output) delay on (\w+)", field):
            continue
        elif pclk:
            m = _need(rf"^period ([\d.]+) ns on port {pclk.group(1)}$", value, field)
            lines.append(f"create_clock -name {pclk.group(1)} -period {m.group(1)} [get_ports {pclk.group(1)}]")
        elif prop:
            if value != "yes":
                raise ValueError(f"block_timing: condition {field!r} = {value!r}: yes is known")
            lines.append(f"set_propagated_clock [get_clocks {prop.group(1)}]")
        elif ptran:
            lines.append(f"set_input_transition {_amount(value, 'ps', field) / 1e3:g} [get_ports {ptran.group(1)}]")
        elif mpw:
            lines.append(f"set_min_pulse_width -{mpw.group(1)} {_amount(value, 'ns', field):g} "
                         f"[get_clocks {mpw.group(2)}]")
        elif cout:
            lines.append(f"set_output_delay {_amount(value, 'ns', field):g} -clock {cout.group(2)} "
                         f"[get_ports {cout.group(1)}]")
        elif field == "input transition (20-80 %)":
            lines.append(f"set_input_transition {_amount(value, 'ps', field) / 1e3:g} [get_ports {ports['input']}]")
        elif field.startswith("load on "):
            lines.append(f"set_load -pin_load {_amount(value, 'fF', field) / 1e3:g} "
                         f"[get_ports {field.removeprefix('load on ')}]")
        elif d:
            lines.append(f"set_timing_derate -{d.group(1)} -{d.group(2)}_delay {float(value):g}")
        elif field == "max transition":
            lines.append(f"set_max_transition {_amount(value, 'ns', field):g} [current_design]")
        elif field == "max capacitance":
            lines.append(f"set_max_capacitance {_amount(value, 'pF', field):g} [current_design]")
        elif field == "timing disabled":
            m = _need(r"^(\w+) (\w+) -> (\w+)$", value, field)
            lines.append(f"set_disable_timing -from {m.group(2)} -to {m.group(3)} [get_cells {m.group(1)}]")
        elif field.startswith("case analysis on "):
            if value not in ("0", "1"):
                raise ValueError(f"block_timing: condition {field!r} = {value!r}: 0 or 1 is known")
            lines.append(f"set_case_analysis {value} [get_ports {field.removeprefix('case analysis on ')}]")
        else:
            raise ValueError(f"block_timing: condition {field!r} unknown to sdc_from_conditions")
    return "\n".join(lines) + "\n"


def run_sta(liberty: Path, spef, sdc: str, run_dir: Path, write_sdf=False) -> dict:
    """One OpenSTA run of sta_check.tcl; the in -> out paths (ps, 50 % to 50 %, the input
    port's arrival taken off), every pin's slews (ps), every net's total C (fF)."""
    run_dir = Path(run_dir).resolve()  # the tool runs in run_dir: every path absolute
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "check.sdc").write_text(sdc)
    sdf = run_dir / "block.sdf" if write_sdf else ""
    # each clocked output (set_output_delay -clock C) with its clock
    clocked = [(c, port) for c, port in re.findall(r"^set_output_delay \S+ -clock (\w+) \[get_ports (\w+)\]", sdc,
                                                    re.M) if c != "vclk"]
    ck = {"liberty": liberty, "netlist": ROOT / "build/block/thr_chain.v", "top": "thr_chain", "spef": spef or "",
          "sdc": run_dir / "check.sdc", "in": "in", "out": "out", "sdf": sdf,
          "clocked": " ".join(f"{c} {port}" for c, port in clocked)}
    (run_dir / "run.tcl").write_text("".join(f"set ck({k}) {{{v}}}\n" for k, v in ck.items())
                                     + f"source {{{HERE / 'sta_check.tcl'}}}\n")
    proc = subprocess.run([os.environ.get("STA") or "sta", "-no_splash", "-exit", "run.tcl"], cwd=run_dir,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = proc.stdout + proc.stderr
    (run_dir / "sta.log").write_text(log)
    # OpenSTA reports bad input as a message and goes on: any error or warning fails the run
    bad = [ln for ln in log.splitlines() if re.match(r"\s*(Error|Warning)\b", ln)]
    if proc.returncode != 0 or bad:
        raise RuntimeError(f"sta on {run_dir}/run.tcl: exit {proc.returncode}, {bad[:1]}")
    points, slews, caps, cpoints, pulses = {}, {}, {}, {}, {}
    for f in (ln.split() for ln in proc.stdout.splitlines() if ln.startswith("FIG ")):
        if f[1] == "point":
            points.setdefault(f"{f[2]}_{f[3]}", []).append((f[4], float(f[6]) * 1e12, f[5]))
        elif f[1] == "cpoint":
            cpoints.setdefault(f[3], []).append((f[4], float(f[6]) * 1e12, f[5]))
        elif f[1] == "pulse":
            pulses[(f[2], f[3])] = (float(f[4]), float(f[5]))
        elif f[1] == "slew":
            slews[f[2]] = (float(f[3]) * 1e3, float(f[4]) * 1e3)
        elif f[1] == "netcap" and f[3] != "none":
            caps[f[2]] = float(f[3]) * 1e3
    if sorted(points) != ["fall_max", "fall_min", "rise_max", "rise_min"]:
        raise RuntimeError(f"{run_dir}/sta.log: paths {sorted(points)}")
    out = {"delay_ps": {}, "slews_ps": slews, "net_c_ff": caps, "pulse_ns": {f"{k[0]}:{k[1]}": v for k, v in pulses.items()},
           "clocked": {}}
    for port, pts in cpoints.items():
        # port clock (in) -> clock pin -> output pin -> port (out); arrivals from the clock edge
        if len(pts) != 4 or pts[-1][0] != port:
            raise RuntimeError(f"{run_dir}: clocked path to {port}: {pts}")
        out["clocked"][port] = {"pins": [x[0] for x in pts], "edges": [x[2] for x in pts],
                                "wire_in_ps": pts[1][1] - pts[0][1], "cell_ps": pts[2][1] - pts[1][1],
                                "wire_out_ps": pts[3][1] - pts[2][1], "delay_ps": pts[3][1] - pts[0][1]}
    for k, pts in points.items():
        if pts[0][0] != "in" or pts[-1][0] != "out":
            raise RuntimeError(f"{run_dir}: path {k} runs {pts[0][0]} -> {pts[-1][0]}")
        out["delay_ps"][k] = pts[-1][1] - pts[0][1]
    rise = points["rise_max"]
    # the cells' delays (A -> Y of one instance) and the wires' (everything else)
    out["stages_ps"] = [b[1] - a[1] for a, b in zip(rise, rise[1:]) if b[0].endswith("/Y")]
    out["wires"] = [(a[0], b[0], {"^": "rise", "v": "fall"}[b[2]]) for a, b in zip(rise, rise[1:])
                    if not b[0].endswith("/Y")]
    out["rise_pins"] = [p[0] for p in rise]
    out["sdf"] = str(sdf)
    return out


def simulate_sdf(sdf, flags: list, run_dir: Path, pfd: dict) -> dict:
    """sdf_edge_tb.v with the block netlist and lib/thrumline.v (its fresh copy): in -> out (ps)
    of one rising edge, the PFD's set edges (pfd: {output port: its clock}, the first output's
    clock rising first), and the SDF errors and warnings iverilog prints (the warnings' texts
    too)."""
    run_dir = Path(run_dir).resolve()
    sdf = Path(sdf).resolve() if sdf else None
    run_dir.mkdir(parents=True, exist_ok=True)
    (qa, ca), (qb, cb) = pfd.items()
    # every other port of the block on a net of its own (an output left unconnected has no
    # net for its INTERCONNECT entry to end on: iverilog says "Could not find intermodpath")
    block_v = (ROOT / "build/block/thr_chain.v").read_text()
    others = [q for q in re.findall(r"^\s*(?:input|output)\s+(?:wire\s+)?(\w+)\s*;", block_v, re.M)
              if q not in ("in", "out", qa, ca, qb, cb)]
    defs = ["-DDUT_TOP=thr_chain", "-DIN_PORT=in", "-DOUT_PORT=out", "-DEDGE_AT=5",
            f"-DCLK_A={ca}", f"-DQ_A={qa}", f"-DCLK_B={cb}", f"-DQ_B={qb}",
            "-DOTHER_PORTS=" + "".join(f", .{q}(tb_{q})" for q in others)]
    if sdf:
        defs.append(f'-DSDF_PATH="{sdf}"')
    for cmd in ([os.environ.get("IVERILOG") or "iverilog", *flags, *defs, "-o", "tb.vvp", str(HERE / "sdf_edge_tb.v"),
                 str(VIEWS_V), str(ROOT / "build/block/thr_chain.v")],
                [os.environ.get("VVP") or "vvp", "-n", "tb.vvp"]):
        proc = subprocess.run(cmd, cwd=run_dir, capture_output=True, text=True, stdin=subprocess.DEVNULL)
        (run_dir / f"{Path(cmd[0]).name}.log").write_text(proc.stdout + proc.stderr)
        if proc.returncode != 0:
            raise RuntimeError(f"{cmd[0]} in {run_dir}: exit {proc.returncode}")
    log = proc.stdout + proc.stderr
    m = _need(r"^RESULT t_in_fs=(\d+) t_out_fs=(-?\d+)$", log, f"{run_dir}/vvp.log RESULT", re.M)
    t_in, t_out = int(m.group(1)), int(m.group(2))
    pm = _need(r"^PFD ta_fs=(\d+) tqa_fs=(-?\d+) tb_fs=(\d+) tqb_fs=(-?\d+)$", log, f"{run_dir}/vvp.log PFD", re.M)
    ta, tqa, tb, tqb = (int(x) for x in pm.groups())
    return {"delay_ps": (t_out - t_in) / 1e3 if t_out >= 0 else None,
            "pfd_ps": {qa: (tqa - ta) / 1e3 if tqa >= 0 else None, qb: (tqb - tb) / 1e3 if tqb >= 0 else None},
            "errors": len(re.findall(r"^SDF ERROR", log, re.M)), "warnings": len(re.findall(r"^SDF WARNING", log, re.M)),
            "warning_texts": sorted(set(re.findall(r"^SDF WARNING: .*?:\d+: (.*)$", log, re.M)))}


def sdf_entries(sdf: Path, wires: list) -> dict:
    """The SDF's entry counts, TIMESCALE, decimals, and the sum (ps) of the INTERCONNECT
    delays along wires [(from pin, to pin, edge at the to pin)]: the max of the rise
    (first) or fall (second) (min::max) triple."""
    text = sdf.read_text()
    delays = re.findall(r"\((?:IOPATH|INTERCONNECT)\b[^\n]*", text)
    scale = {"1ns": 1e3, "1ps": 1.0}[_need(r"\(TIMESCALE (\S+)\)", text, "SDF TIMESCALE").group(1)]
    ic = {(a, b): (float(r), float(f)) for a, b, r, f in
          re.findall(r"\(INTERCONNECT (\S+) (\S+) \([\d.]*:[\d.]*:([\d.]+)\) \([\d.]*:[\d.]*:([\d.]+)\)\)", text)}
    missing = [w[:2] for w in wires if w[:2] not in ic]
    if missing:
        raise ValueError(f"{sdf}: no INTERCONNECT for {missing}")
    return {"iopath": len(re.findall(r"\(IOPATH ", text)), "interconnect": len(re.findall(r"\(INTERCONNECT ", text)),
            "timescale": _need(r"\(TIMESCALE (\S+)\)", text, "SDF TIMESCALE").group(1),
            "decimals": sorted({len(d) for ln in delays for d in re.findall(r"\d\.(\d+)", ln)}),
            "path_interconnect_ps": sum(ic[(a, b)][0 if e == "rise" else 1] * scale for a, b, e in wires)}


def measure_sta_and_sdf(liberty: Path, spef: Path, sdc: str, flags: list, run_dir: Path, pfd: dict) -> dict:
    """STA at the SDF corner, its SDF, and the three simulations the report prints: with the
    SDF (the report's iverilog flags), without any SDF, with the SDF but without -ginterconnect;
    and what the one without SDF must give, from the views' specify delays."""
    sta = run_sta(liberty, spef, sdc, run_dir / "sta", write_sdf=True)
    sdf = Path(sta["sdf"])
    sims = {"with_sdf": simulate_sdf(sdf, flags, run_dir / "with_sdf", pfd),
            "no_sdf": simulate_sdf(None, flags, run_dir / "no_sdf", pfd),
            "no_interconnect": simulate_sdf(sdf, [f for f in flags if f != "-ginterconnect"],
                                            run_dir / "no_interconnect", pfd)}
    return {**sta, "sdf_entries": sdf_entries(sdf, sta["wires"]), "sims": sims,
            "specify": specify_arrivals(sta, VIEWS_V, ROOT / "build/block/thr_chain.v")}


# ---------------------------------------------------------------- the views' specify delays, read here
_PS_PER = {"s": 1e12, "ms": 1e9, "us": 1e6, "ns": 1e3, "ps": 1.0, "fs": 1e-3}


def view_delays(views: Path) -> tuple:
    """({cell: {(from pin, to pin): (rise ps, fall ps)}}, resolution ps): every unconditional
    specify path of the Verilog views (one delay: both edges; an edge path (posedge C => (Q :
    v)) keyed by C and Q), in the unit of the file's `timescale, and its precision. A
    state-dependent path (if, ifnone) is left out: no timed path here passes one."""
    text = views.read_text()
    ts = _need(r"^`timescale\s+(\d+)\s*([munpf]?s)\s*/\s*(\d+)\s*([munpf]?s)\s*$", text, f"{views} `timescale", re.M)
    unit_ps = int(ts.group(1)) * _PS_PER[ts.group(2)]
    cells = {}
    for chunk in text.split("endmodule")[:-1]:
        names = set(re.findall(r"^module\s+(\w+)", chunk, re.M))
        if len(names) != 1:
            raise ValueError(f"{views}: a module block names {sorted(names)}")
        block = re.search(r"^\s*specify\s*$(.*?)^\s*endspecify\s*$", chunk, re.M | re.S)
        paths = {}
        for ln in (block.group(1).splitlines() if block else []):
            ln = ln.strip()
            if not ln or re.match(r"if\s*\(|ifnone\b", ln):
                continue
            m = re.fullmatch(r"\((?:posedge\s+)?(\w+)\s*=>\s*(?:\((\w+)\s*:\s*1'b[01]\)|(\w+))\)\s*=\s*"
                             r"(?:\(\s*([\d.]+)\s*,\s*([\d.]+)\s*\)|\(?\s*([\d.]+)\s*\)?)\s*;", ln)
            if not m:
                raise ValueError(f"{views}: module {names.pop()}: specify line {ln!r} not read here")
            src, q, dst, rise, fall, one = m.groups()
            paths[(src, q or dst)] = tuple(float(v) * unit_ps for v in ((rise, fall) if rise else (one, one)))
        cells[names.pop()] = paths
    return cells, int(ts.group(3)) * _PS_PER[ts.group(4)]


def specify_arrivals(sta: dict, views: Path, netlist: Path) -> dict:
    """Where the simulation without SDF must put each edge: no wire has a delay, so the sum of
    the specify delays of the cells on own STA's path, each the rise or fall of the edge it
    drives (from the cell's function in its spec, read here, starting from in's rise); and each
    PFD output's set path's delay. In ps, with the views' time resolution."""
    delays, resolution = view_delays(views)
    cell_of = {i: c for c, i in re.findall(r"^\s*(\w+)\s+\\?([^\s(]+)\s*\(", netlist.read_text(), re.M)
               if c != "module"}
    edge, total, stages = "rise", 0.0, []
    for a, b in zip(sta["rise_pins"], sta["rise_pins"][1:]):
        if "/" not in a or "/" not in b or a.split("/")[0] != b.split("/")[0]:
            continue  # a wire
        inst, pin, out = a.split("/")[0], a.split("/")[1], b.split("/")[1]
        arc = [x for x in cell_arcs(cell_of[inst]) if (x["input"], x["output"]) == (pin, out)]
        if len(arc) != 1:
            raise ValueError(f"{inst} ({cell_of[inst]}): {len(arc)} arcs {pin}->{out} in its spec")
        edge = {"rise": "fall", "fall": "rise"}[edge] if arc[0]["inverting"] else edge
        d = delays[cell_of[inst]][(pin, out)][0 if edge == "rise" else 1]
        stages.append((inst, f"{pin}->{out}", edge, d))
        total += d
    if edge != "rise":
        raise ValueError(f"own STA's rising path ends on a {edge} edge by the cells' functions: {stages}")
    pfd = {}
    for port, x in sta["clocked"].items():
        inst, pin = x["pins"][1].split("/")
        pfd[port] = delays[cell_of[inst]][(pin, x["pins"][2].split("/")[1])][0]  # the set path: its output rises
    return {"chain_ps": total, "stages": stages, "pfd_ps": pfd, "resolution_ps": resolution}


def spef_net_caps(spef: Path) -> dict:
    """Capacitance per net (fF) from the *CAP entries of each *D_NET (ground and coupling
    entries of the net's own section, as the D_NET header totals them), names through *NAME_MAP."""
    text = spef.read_text()
    unit = _need(r"^\*C_UNIT\s+([\d.]+)\s+(PF|FF)\s*$", text, "SPEF C unit", re.M)
    to_ff = float(unit.group(1)) * {"PF": 1e3, "FF": 1.0}[unit.group(2)]
    names = dict(re.findall(r"^(\*\d+)\s+(\S+)\s*$", text.split("*NAME_MAP", 1)[1].split("*PORTS", 1)[0], re.M)) \
        if "*NAME_MAP" in text else {}
    caps = {}
    for net, body in re.findall(r"^\*D_NET\s+(\S+)\s+\S+\s*$(.*?)^\*END\s*$", text, re.M | re.S):
        cap = body.split("*CAP", 1)[1].split("*RES", 1)[0] if "*CAP" in body else ""
        vals = [float(ln.split()[-1]) for ln in cap.strip().splitlines() if ln.strip()]
        caps[names.get(net, net)] = sum(sorted(vals)) * to_ff
    return caps


def magic_chain_caps(netlist: Path, top: str, verilog: Path, in_port: str) -> dict:
    """The Magic extraction's top-level C per signal net (fF, top_level_caps: a capacitor
    between two nets counts for both), named as the routed Verilog names them: both chains
    are walked from the input, instance by instance from A to Y, and every signal pin of
    each pair of instances met (a side input's tie net too) names its Magic net; a net that
    carries a port's name is that port."""
    caps = top_level_caps(netlist, top)
    text = netlist.read_text().replace("\n+", " ")
    body = _need(rf"^\.subckt\s+{re.escape(top)}\b.*?^\.ends", text, f"{netlist} .subckt {top}",
                 re.M | re.S | re.I).group(0)
    magic = []
    for ln in body.splitlines():
        f = ln.split()
        if f and f[0].upper().startswith("X"):
            magic.append((f[-1], dict(zip(ports(netlist, f[-1]), f[1:-1]))))
    v = verilog.read_text()
    ver = [(cell, dict(re.findall(r"\.(\w+)\s*\(\s*(\w+)\s*\)", conns)))
           for cell, conns in re.findall(r"^\s*(\w+)\s+\\?\S+\s*\((.*?)\);", v, re.M | re.S) if cell != "module"]
    port_names = set(re.findall(r"^\s*(?:input|output)\s+(?:wire\s+)?(\w+)", v, re.M))
    names = {p: p for p in port_names}
    # a cell's internal node that routing passes over comes out as a port of the cell's
    # subcircuit that its spec does not have (Magic's INST/a_X_Y#): its coupling is no net's
    at_pin, internal = set(), set()
    for c, k in magic:
        own = set(re.findall(r"(\w+) \{(?:input|output|inout) (?:signal|power|ground)\}", spec_text(c)))
        for port, net in k.items():
            (at_pin if port in own else internal).add(net)
    internal -= at_pin
    # a cell without devices (a filler) has no instance line, but its GatPoly pieces under the
    # routing come out as nodes INST/a_X_Y# of the top level: no net's either
    placed = {ln.split()[0][1:] for ln in body.splitlines() if ln.split() and ln.split()[0].upper().startswith("X")}
    internal |= {n for n in caps if "/" in n and n.split("/")[0] not in placed}
    m_net, v_net = in_port, in_port
    while True:
        m_next = [(c, k) for c, k in magic if k.get("A") == m_net]
        v_next = [(c, k) for c, k in ver if k.get("A") == v_net]
        if not m_next and not v_next:
            break
        if len(m_next) != 1 or len(v_next) != 1 or m_next[0][0] != v_next[0][0]:
            raise ValueError(f"{netlist} and {verilog}: the chains part at {m_net} / {v_net}")
        (_, mk), (_, vk) = m_next[0], v_next[0]
        for pin, net in vk.items():
            if pin not in ("VDD", "VSS"):
                names[mk[pin]] = net
        m_net, v_net = mk["Y"], vk["Y"]
    # Off the chain (the DCO ring and its observer): an instance is known by the net its
    # output drives, which no other instance drives; from the block's output ports back,
    # each instance found names the nets on its other pins.
    outputs = {"Y", "OUT", "UP", "DN", "Q"}
    done = set()
    while True:
        found = False
        for i, (c, mk) in enumerate(magic):
            if i in done:
                continue
            for pin in outputs & set(mk):
                if mk[pin] not in names:
                    continue
                hits = [vk for vc, vk in ver if vc == c and vk.get(pin) == names[mk[pin]]]
                if len(hits) == 1:
                    for p2, net in hits[0].items():
                        if p2 in mk and p2 not in ("VDD", "VSS"):
                            names.setdefault(mk[p2], net)
                    done.add(i)
                    found = True
                    break
        if not found:
            break
    if set(caps) - set(names) - internal:
        raise ValueError(f"{netlist}: nets {sorted(set(caps) - set(names) - internal)} off the chain")
    return {names[n]: c for n, c in caps.items() if n in names}


def magic_coupling(netlist: Path, top: str) -> list:
    """Values (fF) of the top-level capacitors between two signal nets (neither a supply)."""
    body = _need(rf"^\.subckt\s+{re.escape(top)}\b.*?^\.ends", netlist.read_text(), f"{netlist} .subckt {top}",
                 re.M | re.S | re.I).group(0)
    return [float(c) for a, b, c in re.findall(r"^C\S*\s+(\S+)\s+(\S+)\s+([-+\d.eE]+)f\s*$", body, re.M)
            if not {a, b} & {"VDD", "VSS", "0"}]


def measure_grounded_chain(netlist: Path, top: str, corner: str, slew_ps: float, load_ff: float, run_dir: Path) -> dict:
    """The routed block's chain delay (chain_edges.sp) with every capacitor between two signal
    nets replaced by one from each net to ground, each of the full value."""
    run_dir.mkdir(parents=True, exist_ok=True)
    text = netlist.read_text()
    sub = _need(rf"^\.subckt\s+{re.escape(top)}\b.*?^\.ends", text, f"{netlist} .subckt {top}",
                re.M | re.S | re.I).group(0)

    def split(m):
        name, a, b, c = m.groups()
        if {a, b} & {"VDD", "VSS", "0"}:
            return m.group(0)
        return f"{name}_ga {a} 0 {c}f\n{name}_gb {b} 0 {c}f"
    grounded = run_dir / f"{top}.grounded.spice"
    grounded.write_text(text.replace(sub, re.sub(r"^(C\S*)\s+(\S+)\s+(\S+)\s+([-+\d.eE]+)f\s*$", split, sub,
                                                 flags=re.M)))
    v = measure_chain([grounded], block_instance(grounded, top), ["in", "out"], corner, slew_ps, load_ff, run_dir,
                      hold=other_inputs(parse_block_report((FRESH / "reports/block.md").read_text())))
    return {"delay_ps": v["rise"][1] - v["rise"][0], "v_out_before": v["v_out_before"],
            "v_out_settled": v["v_out_settled"]}


def density_model(rules: Path) -> int:
    models = re.findall(r"^DensityModel\s+(\d+)\s*$", rules.read_text(), re.M)
    if len(models) != 1:
        raise ValueError(f"{rules}: process models {models}, expected one")
    return int(models[0])


def measure_kit_rules(rules_name: str, liberty: Path, sdc: str, run_dir: Path) -> dict:
    """OpenRCX of the routed block with one of the kit's rules files (a copy in run_dir),
    then STA at the given Liberty: wire C summed over the nets (fF) and the in -> out delay."""
    src = kit() / "libs.tech/librelane/openrcx" / rules_name
    if not src.is_file():
        raise FileNotFoundError(f"{src} is missing")
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    rules = run_dir / rules_name
    shutil.copy(src, rules)
    spef = run_dir / "block.spef"
    rc = {"odb": ROOT / "build/block/thr_chain.odb", "rules": rules, "model": density_model(rules), "spef": spef}
    (run_dir / "run.tcl").write_text("".join(f"set rc({k}) {{{v}}}\n" for k, v in rc.items())
                                     + f"source {{{HERE / 'rcx_check.tcl'}}}\n")
    proc = subprocess.run([os.environ.get("OPENROAD") or "openroad", "-exit", "-no_init", "-no_splash", "run.tcl"],
                          cwd=run_dir, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    (run_dir / "openroad.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0 or not spef.is_file() or re.search(r"^\[ERROR", proc.stdout, re.M):
        raise RuntimeError(f"openroad on {run_dir}/run.tcl: exit {proc.returncode}")
    sta = run_sta(liberty, spef, sdc, run_dir / "sta")
    return {"wire_c_ff": sum(sorted(spef_net_caps(spef).values())), "delay_ps": sta["delay_ps"]["rise_max"]}


BLOCK_SPEF = ROOT / "build/block_sta/rc/typ/thr_chain.spef"


def block_wire_caps() -> dict:
    """Wire C per net (fF): OpenRCX's (BLOCK_SPEF) and Magic's (top level of the extracted
    block); the Magic capacitors between two signal nets."""
    spice = ROOT / "build/block/extract/thr_chain.spice"
    for p in (BLOCK_SPEF, spice, ROOT / "build/block/thr_chain.v"):
        if not p.is_file():
            raise FileNotFoundError(f"{p} is missing (run make first)")
    return {"rcx_c_ff": spef_net_caps(BLOCK_SPEF),
            "magic_c_ff": magic_chain_caps(spice, "thr_chain", ROOT / "build/block/thr_chain.v", "in"),
            "coupling_ff": magic_coupling(spice, "thr_chain")}


def block_timing_jobs(rep: dict, run_root: Path) -> dict:
    """Every run for reports/block_timing.md. The Liberty of corner C is
    lib/thrumline_C_1p20V_27C.lib (the library's naming; its fresh copy); the SPEF, the one
    OpenRCX set."""
    sdc = sdc_from_conditions(rep["conditions"])
    lib = {c: FRESH / f"lib/thrumline_{c}_1p20V_27C.lib" for c in rep["paths"]}
    cmp_c = rep["vs_spice"]["corner"]
    jobs = {f"sta.{c}": (run_sta, lib[c], BLOCK_SPEF, sdc, run_root / f"sta_{c}")
            for c in rep["paths"] if c != rep["sdf"]["corner"]}
    pfd = {port: x["clock"] for port, x in rep["pfd"]["sdf"].items()} if rep["pfd"] else {}
    jobs[f"sta.{rep['sdf']['corner']}"] = (measure_sta_and_sdf, lib[rep["sdf"]["corner"]], BLOCK_SPEF, sdc,
                                           rep["sdf"]["flags"], run_root / f"sta_{rep['sdf']['corner']}", pfd)
    jobs["sta_no_parasitics"] = (run_sta, lib[cmp_c], None, sdc, run_root / "sta_no_parasitics")
    spice = ROOT / "build/block/extract/thr_chain.spice"
    magic = block_wire_caps()["magic_c_ff"]
    wire_load = "".join(f"set_load {c / 1e3:.9f} [get_nets {n}]\n" for n, c in sorted(magic.items()))
    jobs["sta_magic_c"] = (run_sta, lib[cmp_c], None, sdc + wire_load, run_root / "sta_magic_c")
    vs = rep["vs_spice"]
    jobs["spice_grounded"] = (measure_grounded_chain, spice, "thr_chain", vs["spice_corner"], vs["slew_ps"],
                              vs["load_ff"], run_root / "spice_grounded")
    for label in rep["rules"]:
        m = re.fullmatch(r"kit (\S+\.rules)", label)
        if m:
            jobs[f"kit_rules.{m.group(1)}"] = (measure_kit_rules, m.group(1), lib[cmp_c], sdc,
                                               run_root / "kit_rules" / m.group(1))
    return jobs


def cell_jobs(run_root: Path, corners) -> dict:
    """The ngspice runs of every cell report: (cell, corner, load, side, arc) -> (function, args)."""
    jobs = {}
    for cell, path in cell_reports().items():
        rep = parse_cell_report(path.read_text())
        nets = {"ours": (ROOT / "build" / cell / "extract" / f"{cell}.spice", cell, {}),
                "kit": (ROOT / "build" / cell / "ref/extract" / f"{rep['kit_cell']}.spice", rep["kit_cell"],
                        spec_pin_map(cell))}
        arcs = cell_arcs(cell) if rep["kind"] == "arcs" else [{"name": "tie"}]
        for f in rep["figures"]:
            if f["corner"] not in corners:
                continue
            for side, (nl, sub, pmap) in nets.items():
                for arc in arcs:
                    key = (cell, f["corner"], f["load"], side, arc["name"])
                    if key in jobs:
                        continue
                    tag = re.sub(r"\W+", "", f["load"].replace(" ", "").replace("+", "p")).lower()
                    rd = run_root / cell / f"{side}_{f['corner']}_{tag}_{arc['name'].replace('->', '_')}"
                    if rep["kind"] == "tie":
                        jobs[key] = (measure_tie, nl, sub, f["corner"], rep["output"], rep["draws"], rep["itest_ua"],
                                     pmap, rd)
                    else:
                        jobs[key] = (measure_arc, nl, sub, f["corner"], rep["slew_ps"], f["load"], arc, pmap, rd)
    return jobs


def run_jobs(jobs: dict) -> dict:
    with ThreadPoolExecutor(MAX_NGSPICE) as pool:
        futures = {k: pool.submit(j[0], *j[1:]) for k, j in jobs.items()}
        return {k: f.result() for k, f in futures.items()}


def cells_measured(results: dict) -> dict:
    """Cell results by cell -> corner -> load -> side -> arc."""
    out = {}
    for k, v in results.items():
        if len(k) == 5:
            out.setdefault(k[0], {}).setdefault(k[1], {}).setdefault(k[2], {}).setdefault(k[3], {})[k[4]] = v
    return out


def measure_all(run_root: Path, corners=("mos_tt", "mos_ss")) -> dict:
    """Every cell report's figures (ours and the kit cell's, every load printed, the given
    corners), the block's chain delays and its layer densities, the kit check's Vth and
    rppd (every row printed), the block timing's STA, SDF and diagnostic runs; two
    processes at a time."""
    kit()
    if not os.environ.get("PYTHON_EXE"):
        raise SystemExit("nokit: PYTHON_EXE is not set (a Python with the klayout module)")
    if not os.environ.get("FLOW_HOME"):
        raise SystemExit("nokit: FLOW_HOME is not set (the flow folder whose platforms/ihp-sg13g2 the timing "
                         "report names)")
    run_root = Path(run_root)
    jobs = cell_jobs(run_root, corners)
    block = parse_block_report((FRESH / "reports/block.md").read_text())
    for k, job in block_jobs(block, run_root).items():
        jobs[("block", k)] = job
    for k, job in kitcheck_jobs(parse_kitcheck_report((FRESH / "reports/kitcheck.md").read_text()),
                                run_root / "kitcheck").items():
        jobs[("kitcheck", k)] = job
    timing = parse_block_timing_report((FRESH / "reports/block_timing.md").read_text())
    for k, job in block_timing_jobs(timing, run_root / "block_timing").items():
        jobs[("block_timing", k)] = job
    results = run_jobs(jobs)
    out = {"cells": cells_measured(results), "block": {}, "kitcheck": {},
           "block_timing": {**block_wire_caps(), "rc_files": rc_file_facts(timing)}}
    for k, v in results.items():
        if k[0] in ("block", "kitcheck", "block_timing"):
            out[k[0]][k[1]] = v
    (run_root / "measured.json").write_text(json.dumps(out, indent=1) + "\n")
    return out


# ---------------------------------------------------------------- comparisons
def check(checks: list, cid: str, ok: bool, printed, measured, how: str):
    checks.append({"id": cid, "ok": bool(ok), "printed": printed, "measured": measured, "how": how})


def rel_diff(printed: str, measured: float) -> float:
    return float(printed) / measured - 1.0


def spec_max_ratio(cell: str) -> dict:
    m = re.search(r"^dict set spec reference \{.*?\bmax_ratio \{([^}]*)\}", spec_text(cell), re.M)
    f = m.group(1).split() if m else []  # a tie sets none
    return {f[i]: float(f[i + 1]) for i in range(0, len(f), 2)}


def spec_max_mismatch(cell: str):
    m = re.search(r"^dict set spec reference \{.*?\bmax_mismatch ([\d.]+)", spec_text(cell), re.M)
    return float(m.group(1)) if m else None


def mismatch_of(f: dict) -> float:
    return abs(f["tplh_ps"] - f["tphl_ps"]) / ((f["tplh_ps"] + f["tphl_ps"]) / 2)


def compare_cell(rep: dict, meas: dict) -> list:
    """Every figure of one parsed cell report against the measurements (meas: corner -> load
    -> side -> arc -> figures; a tie's load and arc are "tie") and the LEF / extracted netlist;
    one entry per check."""
    cell, kit_cell, out = rep["cell"], rep["kit_cell"], []
    max_ratio = spec_max_ratio(cell)
    rows = {}
    only_arc = None if rep["kind"] == "tie" else [a["name"] for a in cell_arcs(cell)]
    for f in rep["figures"]:
        m = meas.get(f["corner"], {}).get(f["load"])
        if m is None:
            continue
        if rep["kind"] == "tie":
            arc, base = "tie", f"{cell}.{f['corner']}.tie.{f['key']}"
        elif f["arc"] is None:
            if len(only_arc) != 1:
                check(out, f"{cell}.arcs", False, "one arc printed", only_arc, "the spec's arcs")
                continue
            arc, base = only_arc[0], f"{cell}.{f['corner']}.{f['load']}.{f['key']}"
        else:
            arc, base = f["arc"], f"{cell}.{f['corner']}.{f['load']}.{f['arc']}.{f['key']}"
            if arc not in m["ours"]:
                check(out, base, False, arc, sorted(m["ours"]), "an arc of the spec")
                continue
        got = {side: m[side][arc][f["key"]] for side in ("ours", "kit")}
        for side in ("ours", "kit"):
            if f["key"] == "v_out_v":
                tol = TOL_ABS["v_out_v"]
                check(out, f"{base}.{side}", within(float(f[side]), got[side], tol), f[side], got[side],
                      f"within {tol * 1e3:g} mV")
            else:
                tol = TOL[FIGURE_TOL[f["key"]]]
                check(out, f"{base}.{side}", agrees(float(f[side]), got[side], tol), f[side], got[side],
                      f"within {tol:.1%}")
        if f["key"] == "v_out_v" and abs(got["kit"]) <= TOL_ABS["v_out_v"]:
            # a tie-low's level: 0 V beside 0 V has no ratio, and none may be printed
            check(out, f"{base}.ratio", f["ratio"] is None, f["ratio"], None, "no ratio to a 0 V level")
        else:
            tol = 2 * TOL[FIGURE_TOL.get(f["key"], "rout")]
            ratio = got["ours"] / got["kit"] if got["kit"] else None
            check(out, f"{base}.ratio", f["ratio"] is not None and ratio is not None and
                  agrees(float(f["ratio"]), ratio, tol), f["ratio"], ratio, f"within {tol:.1%}")
        if rep["kind"] == "tie":
            continue
        ratio = got["ours"] / got["kit"]
        want = max_ratio.get(f["key"].split("_")[0])  # the spec's target, None where it sets none
        if f["target"] is not None or want is not None:
            check(out, f"{base}.target", f["target"] is not None and want is not None and rounds_to(f["target"], want),
                  f["target"], want, "the spec's max_ratio")
            met = None if want is None else ("yes" if ratio <= want else "no")
            check(out, f"{base}.met", f["met"] == met, f["met"], ratio, f"measured ratio <= {want}")
        rows.setdefault((f["corner"], f["load"], arc, f["arc"] is not None), {})[f["key"]] = f
    # the sign of tpLH - tpHL, printed against measured (a swapped pair flips it), per arc
    for (corner, load, arc, named), figs in rows.items():
        if "tplh_ps" in figs and "tphl_ps" in figs:
            for side in ("ours", "kit"):
                p = float(figs["tplh_ps"][side]) - float(figs["tphl_ps"][side])
                q = meas[corner][load][side][arc]["tplh_ps"] - meas[corner][load][side][arc]["tphl_ps"]
                cid = f"{cell}.{corner}.{load}.{arc + '.' if named else ''}tplh-tphl.{side}"
                check(out, cid, same_sign(p, q), f"{p:+.2f}", q, "same sign")
    # the worst arc of each figure: the largest over the measured arcs, and the arc it is
    # (unless another arc is within the figure's tolerance of it)
    for w in rep["worst"]:
        m = meas.get(w["corner"], {}).get(w["load"])
        if m is None:
            continue
        tol = TOL[FIGURE_TOL[w["key"]]]
        base = f"{cell}.{w['corner']}.{w['load']}.worst.{w['key']}"
        best = {}
        for side, arc_col in (("ours", "arc"), ("kit", "kit_arc")):
            vals = {a: f[w["key"]] for a, f in m[side].items()}
            top = max(vals.values())
            best[side] = top
            check(out, f"{base}.{side}", agrees(float(w[side]), top, tol), w[side], top, f"within {tol:.1%} of the max")
            near = {a for a, v in vals.items() if v >= top * (1 - tol)}
            check(out, f"{base}.{side}.arc", w[arc_col] in near, w[arc_col], sorted(near), "the arc of the max")
        check(out, f"{base}.ratio", agrees(float(w["ratio"]), best["ours"] / best["kit"], 2 * tol), w["ratio"],
              best["ours"] / best["kit"], f"within {2 * tol:.1%}")
    # the rise/fall mismatch at the target load, per arc
    limit = spec_max_mismatch(cell)
    target_load = next((f["load"] for f in rep["figures"] if f["load"] != "FO4"), None)
    for mm in rep["mismatch"]:
        m = meas.get(mm["corner"], {}).get(target_load)
        if m is None:
            continue
        base = f"{cell}.{mm['corner']}.target.{mm['arc']}.mismatch"
        tol = TOL_ABS["mismatch_pct"]
        for side in ("ours", "kit"):
            got = 100 * mismatch_of(m[side][mm["arc"]])
            check(out, f"{base}.{side}", within(float(mm[side]), got, tol), mm[side], got, f"within {tol} %-points")
        check(out, f"{base}.target", limit is not None and rounds_to(mm["target"], 100 * limit), mm["target"],
              limit, "the spec's max_mismatch")
        got = mismatch_of(m["ours"][mm["arc"]])
        check(out, f"{base}.met", mm["met"] == ("yes" if limit is not None and got <= limit else "no"), mm["met"],
              got, f"measured mismatch <= {limit}")
    if limit is not None and rep["kind"] == "arcs":
        check(out, f"{cell}.mismatch.printed", bool(rep["mismatch"]), len(rep["mismatch"]), limit,
              "a mismatch row per corner and arc when the spec sets max_mismatch")
    # areas: ours from cells/CELL/CELL.lef (its fresh copy), the kit's from the kit LEF
    ours_lef = lef_sizes(FRESH / "cells" / cell / f"{cell}.lef")[cell]
    kit_lef = lef_sizes(kit() / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")[kit_cell]
    for side, size in (("ours", ours_lef), ("kit", kit_lef)):
        area, w, h = rep["area"][side]
        check(out, f"{cell}.area.{side}", rounds_to(area, size[0] * size[1]), area, size[0] * size[1], "LEF SIZE")
        check(out, f"{cell}.area.{side}.w", rounds_to(w, size[0]), w, size[0], "LEF SIZE")
        check(out, f"{cell}.area.{side}.h", rounds_to(h, size[1]), h, size[1], "LEF SIZE")
    r = ours_lef[0] * ours_lef[1] / (kit_lef[0] * kit_lef[1])
    check(out, f"{cell}.area.ratio", rounds_to(rep["area"]["ratio"], r), rep["area"]["ratio"], r, "LEF SIZE ratio")
    # sizes: the printed widths of each device kind summed, against the total width of that
    # kind in the extracted netlist of the signed-off cell (Magic does not keep device names)
    widths = device_widths(ROOT / "build" / cell / "extract" / f"{cell}.spice", cell)
    model = {"MN": "sg13_lv_nmos", "MP": "sg13_lv_pmos"}
    printed = {}
    for dev, w in rep["sizes"].items():
        printed[model[dev[:2]]] = printed.get(model[dev[:2]], 0.0) + float(w)
    for dev, w in rep["sizes"].items():
        k = model[dev[:2]]
        same_kind = [d for d in rep["sizes"] if model[d[:2]] == k]
        if len(same_kind) == 1:
            check(out, f"{cell}.size.{dev}", rounds_to(w, widths.get(k, 0.0)), w, widths.get(k), "extracted W")
        else:
            check(out, f"{cell}.size.{dev}", within(printed[k], widths.get(k, 0.0), 0.005 * len(same_kind) + 1e-9),
                  w, widths.get(k), f"extracted W of every {k} (the printed {', '.join(same_kind)} summed)")
    return out


def compare_block(rep: dict, meas: dict) -> list:
    out = []
    tol = TOL["chain"]
    post, cl = meas["post_route"], meas["cell_level"]
    post_ps = post["rise"][1] - post["rise"][0]
    check(out, "block.post_route.delay", agrees(float(rep["post_route"]["delay_ps"]), post_ps, tol),
          rep["post_route"]["delay_ps"], post_ps, f"within {tol:.1%}")
    rises = post["v_out_before"] < 0.1 * VDD and post["v_out_settled"] > 0.9 * VDD
    check(out, "block.post_route.rises", rep["post_route"]["rises"] == rises, rep["post_route"]["rises"], rises, "")
    check(out, "block.post_route.v_before", rounds_to(rep["post_route"]["v_before"], post["v_out_before"]),
          rep["post_route"]["v_before"], post["v_out_before"], "rounded")
    check(out, "block.post_route.v_after", rounds_to(rep["post_route"]["v_after"], post["v_out_settled"]),
          rep["post_route"]["v_after"], post["v_out_settled"], "rounded")
    stages = [b - a for a, b in zip(cl["rise"], cl["rise"][1:])]
    if len(stages) != len(rep["stages_ps"]):
        check(out, "block.stages.count", False, len(rep["stages_ps"]), len(stages), "one per cell")
    for i, (p, m) in enumerate(zip(rep["stages_ps"], stages)):
        check(out, f"block.stage{i}", agrees(float(p), m, tol), p, m, f"within {tol:.1%}")
    check(out, "block.cell_level.sum", agrees(float(rep["cell_level"]["sum_ps"]), sum(stages), tol),
          rep["cell_level"]["sum_ps"], sum(stages), f"within {tol:.1%}")
    for port, tl in rep["tie_levels"].items():
        lv = post["levels"].get(port)
        check(out, f"block.tie.{port}", lv is not None and rounds_to(tl["v"], lv), tl["v"], lv, "rounded")
        want = VDD if tl["level"] else 0.0
        check(out, f"block.tie.{port}.level", lv is not None and abs(lv - want) < 0.1 * VDD, tl["level"], lv,
              "within 10 % of VDD of its rail")
    check(out, "block.tie.ports", sorted(rep["tie_levels"]) == sorted(rep["tie_ports"]), sorted(rep["tie_levels"]),
          sorted(rep["tie_ports"]), "chain line")
    cl_rises = cl["v_out_before"] < 0.1 * VDD and cl["v_out_settled"] > 0.9 * VDD
    check(out, "block.cell_level.rises", rep["cell_level"]["rises"] == cl_rises, rep["cell_level"]["rises"], cl_rises, "")
    ratio = post_ps / sum(stages)
    check(out, "block.ratio", agrees(float(rep["ratio"]), ratio, 2 * tol), rep["ratio"], ratio, f"within {2 * tol:.1%}")

    # placement figures against the DEF and the cells' LEF
    sizes, spacers = {}, set()
    for p in sorted((FRESH / "cells").glob("*/*.lef")):
        sizes.update(lef_sizes(p))
        spacers |= lef_spacers(p)
    d = def_figures(ROOT / "build/block/thr_chain.def", sizes, spacers)
    pr = rep["pnr"]
    for k, v in pr.items():
        m = re.fullmatch(r"(cells|fillers): (\S+)", k)
        if m:
            check(out, f"block.{m.group(1)}.{m.group(2)}", int(v) == d["masters"].get(m.group(2), 0)
                  and (m.group(2) in spacers) == (m.group(1) == "fillers"), v,
                  d["masters"].get(m.group(2), 0), "DEF COMPONENTS, LEF CLASS")
    placed = {k: n for k, n in d["masters"].items() if n}
    printed = {re.fullmatch(r"(?:cells|fillers): (\S+)", k).group(1) for k in pr
               if k.startswith(("cells: ", "fillers: "))}
    check(out, "block.cells.every_master_printed", set(placed) <= printed, sorted(printed),
          sorted(placed), "DEF COMPONENTS")
    fa = _need(r"^([\d.]+) um2$", pr["filler area (filler_placement, CORE SPACER)"], "filler area").group(1)
    check(out, "block.filler_area", rounds_to(fa, d["filler_area"]), fa, d["filler_area"], "DEF x LEF SIZE")
    # the chain line names every placed cell but the taps and the fillers, as many times as the
    # DEF places it
    named = {}
    for c in rep["cells"] + [x for s in rep["stages"] for x in s["side"].values()] + list(rep["tie_ports"].values()) \
            + [x["cell"] for x in rep["clocked"]] + rep["ring_cells"]:
        named[c] = named.get(c, 0) + 1
    check(out, "block.chain.cells", named == {k: n for k, n in placed.items() if k != "thr_tap" and k not in spacers},
          named, placed, "DEF COMPONENTS")
    taps = int(pr["taps inserted (tapcell, thr_tap, at most LU.b apart)"]) + \
        int(pr["taps of the netlist (supply pins only)"])
    check(out, "block.taps", taps == d["masters"].get("thr_tap", 0), taps, d["masters"].get("thr_tap", 0),
          "DEF COMPONENTS")
    for what in ("die", "core"):
        m = _need(r"^([\d.]+) x ([\d.]+) um = ([\d.]+) um2$", pr[what], what)
        w, h = d[what]
        check(out, f"block.{what}.w", rounds_to(m.group(1), w), m.group(1), w, "DEF")
        check(out, f"block.{what}.h", rounds_to(m.group(2), h), m.group(2), h, "DEF")
        check(out, f"block.{what}.area", rounds_to(m.group(3), w * h), m.group(3), w * h, "DEF")
    ca = _need(r"^([\d.]+) um2$", pr["cell area"], "cell area").group(1)
    check(out, "block.cell_area", rounds_to(ca, d["cell_area"]), ca, d["cell_area"], "DEF x LEF SIZE")
    util = _need(r"^([\d.]+) %$", pr["utilisation (cell area / core area)"], "utilisation").group(1)
    u = 100 * d["cell_area"] / (d["core"][0] * d["core"][1])
    check(out, "block.utilisation", rounds_to(util, u), util, u, "DEF x LEF SIZE")
    rows = _need(r"^(\d+) on SITE (\S+), on the ([\d.]+) x ([\d.]+) grid: (yes|NO)$", pr["rows"], "rows")
    check(out, "block.rows", int(rows.group(1)) == d["rows"], rows.group(1), d["rows"], "DEF ROW")
    check(out, "block.rows.site", [rows.group(2)] == d["row_sites"], rows.group(2), d["row_sites"], "DEF ROW")
    pitch_y = float(rows.group(4))
    on = d["rows_x_on_site_grid"] and abs(float(rows.group(3)) - sizes[d["row_sites"][0]][0]) < 1e-9 and \
        all(abs(y / pitch_y - round(y / pitch_y)) < 1e-6 for y in d["row_y"])
    check(out, "block.rows.grid", (rows.group(5) == "yes") == on, rows.group(5), on, "DEF ROW")
    fp = _need(r"^(\d+), width ([\d.]+) um \(template rail_w ([\d.]+)\)$", pr["Metal1 followpins"], "followpins")
    m1 = [w for layer, w in d["followpins"] if layer == "Metal1"]
    check(out, "block.followpins", int(fp.group(1)) == len(m1) == len(d["followpins"]), fp.group(1),
          len(m1), "DEF SPECIALNETS")
    check(out, "block.followpins.width", all(rounds_to(fp.group(2), w) for w in m1) and bool(m1), fp.group(2), m1,
          "DEF SPECIALNETS")
    rail = float(_need(r"^\s*variable rail_w\s+([\d.]+)", (ROOT / "template/thr_template.tcl").read_text(),
                       "template rail_w", re.M).group(1))
    check(out, "block.followpins.rail_w", rounds_to(fp.group(3), rail), fp.group(3), rail, "template")
    gaps = pr["one-site gaps between cells"]
    check(out, "block.one_site_gaps", int(gaps) == d["one_site_gaps"], gaps, d["one_site_gaps"], "DEF")
    left = pr["SITEs of the rows left unfilled"]
    check(out, "block.unfilled_sites", rounds_to(left, d["unfilled_sites"]), left, d["unfilled_sites"], "DEF ROW x LEF SIZE")
    drc_rpt = ROOT / "build/block/route_drc.rpt"
    n_drv = len(re.findall(r"^\s*violation type", drc_rpt.read_text(), re.M)) if drc_rpt.is_file() else None
    drv = pr["detailed-route violations"]
    check(out, "block.route_violations", n_drv is not None and int(drv) == n_drv, drv, n_drv,
          "entries of the router's DRC report")
    dens = meas["density"]
    check(out, "block.density.chip_area", rounds_to(rep["density_chip_um2"], dens["chip_area_um2"]),
          rep["density_chip_um2"], dens["chip_area_um2"], "GDS extent")
    check(out, "block.fill_shapes", {k: int(v) for k, v in rep["fill_shapes"].items()} == dens["fill_shapes"],
          rep["fill_shapes"], dens["fill_shapes"], "xx/22 shapes in the filled GDS")
    for rule, row in rep["density"].items():
        kind, required = kit_density_rule(rule)
        req = _need(r"^(>=|<=) ([\d.]+) %$", row["required"], f"{rule} required")
        check(out, f"block.density.{rule}.required",
              req.group(1) == {"min": ">=", "max": "<="}[kind] and rounds_to(req.group(2), required),
              row["required"], f"{kind} {required:g}", "kit density deck + rule table")
        window = kit_density_window(rule)
        if window is not None:
            # a window rule: the whole-block density is the window's only while the block
            # fits inside one window (the report's statement); otherwise it is not re-measured
            check(out, f"block.density.{rule}.block_within_window",
                  max(dens["chip_w_um"], dens["chip_h_um"]) <= window, f"window {window:g} um",
                  (dens["chip_w_um"], dens["chip_h_um"]), "block extent")
        mine = dens["density_pct"][row["layer"]]
        check(out, f"block.density.{rule}.measured",
              rounds_to(_need(r"^([\d.]+) %$", row["measured"], f"{rule} measured").group(1), mine),
              row["measured"], mine, "filled GDS, layer make-up of the kit deck")
        met = mine >= required if kind == "min" else mine <= required
        check(out, f"block.density.{rule}.met", row["met"] == ("yes" if met else "no"), row["met"], mine,
              f"{kind} {required:g} %")
    out += compare_block_pfd(rep, meas)
    caps = top_level_caps(ROOT / "build/block/extract/thr_chain.spice", "thr_chain")
    check(out, "block.wire_c.nets", sorted(caps) == sorted(rep["wire_c_ff"]), sorted(rep["wire_c_ff"]),
          sorted(caps), "extracted block")
    for n, c in rep["wire_c_ff"].items():
        check(out, f"block.wire_c.{n}", n in caps and rounds_to(c, caps[n]), c, caps.get(n), "extracted block")
    return out


def compare_block_pfd(rep: dict, meas: dict) -> list:
    """The block report's PFD section: each set edge post-route and on the PFD's own netlist,
    their ratio, the outputs' levels; the conditions as the chain's and the spec's."""
    out, pfd = [], rep["pfd"]
    if not pfd:
        check(out, "block.pfd.section", not rep["clocked"], rep["clocked"], None, "a PFD section for a PFD")
        return out
    tol = TOL["chain"]
    post, cell = meas["pfd_post_route"], meas["pfd_cell_level"]
    check(out, "block.pfd.conditions", (pfd["corner"], pfd["temp_c"], pfd["vdd"]) == (rep["corner"], rep["temp_c"],
                                                                                    rep["vdd"]),
          (pfd["corner"], pfd["temp_c"], pfd["vdd"]), (rep["corner"], rep["temp_c"], rep["vdd"]), "the chain's")
    for e, row in pfd["edges"].items():
        p_ps, c_ps = post["edges_ps"][e], cell["edges_ps"][e]
        check(out, f"block.pfd.{e}.post_route", agrees(float(row["post_ps"]), p_ps, tol), row["post_ps"], p_ps,
              f"within {tol:.1%}")
        check(out, f"block.pfd.{e}.cell_level", agrees(float(row["cell_ps"]), c_ps, tol), row["cell_ps"], c_ps,
              f"within {tol:.1%}")
        check(out, f"block.pfd.{e}.ratio", agrees(float(row["ratio"]), p_ps / c_ps, 2 * tol), row["ratio"],
              p_ps / c_ps, f"within {2 * tol:.1%}")
    for o, printed in pfd["levels"].items():
        mine = post["levels"].get(o, [])
        check(out, f"block.pfd.{o}.levels", len(printed) == len(mine) and all(
            within(float(a), b, TOL_ABS["v_out_v"]) for a, b in zip(printed, mine)), printed, mine,
            f"within {TOL_ABS['v_out_v'] * 1e3:g} mV")
        check(out, f"block.pfd.{o}.low", all(abs(b) < 0.1 * VDD for b in mine) and bool(mine), printed, mine,
              "within 10 % of VDD of 0 V: cleared by the reset")
    return out


# ---------------------------------------------------------------- kitcheck and block timing
def within(printed: float, measured: float, tol_abs: float) -> bool:
    """A printed figure against its independent measurement: |printed - measured| <= tol_abs."""
    return abs(printed - measured) <= tol_abs


def step_tol(*spice_ps: float) -> float:
    """Tolerance (ps) of a printed difference between figures of which some are ngspice
    chain delays: the printed rounding (0.05 ps) plus each chain delay's own tolerance."""
    return 0.05 + TOL["chain"] * sum(spice_ps)


def kit_targets() -> dict:
    """The kit check's targets (a data file of the flow, no code): (corner, kind) -> entry."""
    t = json.loads((ROOT / "flow/kitcheck/targets.json").read_text())
    return {(e["corner"], "vth" if e["unit"] == "V" else "rppd"): e for e in t.values()}


def compare_kitcheck(rep: dict, meas: dict) -> list:
    out = []
    targets = kit_targets()
    for kind, rows in (("vth", rep["vth"]), ("rppd", rep["rppd"])):
        for corner, row in rows.items():
            base = f"kitcheck.{kind}.{corner}"
            if kind == "vth":
                mine = meas[f"vth.{corner}"]["vth_v"]
                check(out, f"{base}.measured", within(float(row["measured"]), mine, TOL_ABS["vth_v"]), row["measured"],
                      mine, f"within {TOL_ABS['vth_v'] * 1e3:g} mV")
                printed_target = float(row["target"])
            else:
                mine = meas[f"rppd.{corner}.{corner}"]
                check(out, f"{base}.measured", agrees(float(row["measured"]) * 1e3, mine, TOL["rppd"]),
                      row["measured"], mine / 1e3, f"within {TOL['rppd']:.1%}")
                printed_target = float(row["target"]) * 1e3
            t = targets.get((corner, kind))
            if t is None:
                check(out, f"{base}.target", False, row["target"], None, "flow/kitcheck/targets.json")
                continue
            unit = 1.0 if kind == "vth" else 1e3  # the report prints V and kOhm, the targets V and Ohm
            check(out, f"{base}.target", abs(printed_target - t["target"]) <= 1e-9 * max(1.0, t["target"]),
                  row["target"], t["target"] / unit, "flow/kitcheck/targets.json")
            tol_text = f"± {t['tol_abs'] * 1e3:g} mV" if "tol_abs" in t else f"± {t['tol_rel'] * 100:g} %"
            check(out, f"{base}.tolerance", row["tolerance"] == tol_text, row["tolerance"], tol_text,
                  "flow/kitcheck/targets.json")
            ok = abs(mine - t["target"]) <= t["tol_abs"] if "tol_abs" in t else abs(mine / t["target"] - 1) <= t["tol_rel"]
            check(out, f"{base}.pass", row["pass"] == ("yes" if ok else "NO"), row["pass"], mine, "measured vs target")
    return out


def compare_rc_files(rep: dict, facts: dict) -> list:
    """The RC data list and the corners' rules column against the files themselves."""
    out = []
    files = rep["rc_files"]["files"]
    for c, d in rep["corners"].items():
        f = facts.get(d["rules"], {})
        check(out, f"block_timing.{c}.rules", f.get("exists") and d["model"] in f["models"], d["rules"],
              f.get("models"), "the rules file holds the model")
    platform = [n for n, x in files.items() if n.startswith("$FLOW_HOME/") and x["kind"] in ("rules", "link")]
    for n, x in files.items():
        f = facts.get(n, {})
        if not f.get("exists"):
            check(out, f"block_timing.rc_files.{n}", False, n, None, "the file exists")
            continue
        if x["kind"] == "rules":
            listed = None if x["model_list"] is None else [int(m) for m in x["model_list"].split(", ")]
            check(out, f"block_timing.rc_files.{n}.models",
                  x["models"] == len(f["models"]) and listed in (None, f["models"]), (x["models"], x["model_list"]),
                  f["models"], "DensityModel lines")
            if n.startswith("$PDK_ROOT/"):
                same = f["md5"] in {facts[p]["md5"] for p in platform if facts.get(p, {}).get("exists")}
                check(out, f"block_timing.rc_files.{n}.same_as_platform", x["same_as_platform"] == same,
                      x["same_as_platform"], same, "md5")
            if x["librelane"]:
                check(out, f"block_timing.rc_files.{n}.librelane", x["librelane"] == f.get("librelane"), x["librelane"],
                      f.get("librelane"), "the kit's LibreLane config")
        elif x["kind"] == "link":
            check(out, f"block_timing.rc_files.{n}.link", x["to"] == f["link_to"], x["to"], f["link_to"], "readlink")
        elif x["kind"] == "setrc":
            check(out, f"block_timing.rc_files.{n}.counts", x["counts"] == f["setrc"], x["counts"], f["setrc"],
                  "set_layer_rc -layer / -via, set_wire_rc lines")
    md5s = sorted({facts[p]["md5"] for p in platform if facts.get(p, {}).get("exists")})
    m = rep["rc_files"]["md5"] or {}
    check(out, "block_timing.rc_files.md5", m.get("identical") == (len(md5s) == 1) and sorted(m.get("md5", [])) == md5s,
          m, md5s, "md5 of the platform's rules files")
    models = [facts[p]["models"] for p in platform if facts.get(p, {}).get("exists")]
    one = len(md5s) == 1 and all(len(m) == 1 for m in models)
    check(out, "block_timing.rc_files.no_platform_corner", rep["rc_files"].get("no_corner_statement", False) == one,
          rep["rc_files"].get("no_corner_statement", False), (md5s, models), "one platform rules content, one model")
    listed = sorted(n for n, x in files.items() if x["kind"] in ("rules", "link"))
    check(out, "block_timing.rc_files.complete", listed == facts["_rules_files_present"], listed,
          facts["_rules_files_present"], "every .rules file of the platform and of the kit's openrcx folder")
    return out


def compare_block_timing(rep: dict, meas: dict, block: dict) -> list:
    """Every figure of reports/block_timing.md: meas = measured["block_timing"], block =
    measured["block"] (the ngspice chains of reports/block.md, the same conditions)."""
    out = []
    cond = rep["conditions"]
    lim_tran_ps = _amount(cond["max transition"], "ns", "max transition") * 1e3
    lim_cap_ff = _amount(cond["max capacitance"], "pF", "max capacitance") * 1e3
    for c, row in rep["paths"].items():
        sta = meas.get(f"sta.{c}")
        if sta is None:
            check(out, f"block_timing.{c}.measured", False, c, None, "a corner measured")
            continue
        base = f"block_timing.{c}"
        # the fresh copy of lib/thrumline_C_1p20V_27C.lib (the library's naming), the one make wrote
        want_lib = str((FRESH / f"lib/thrumline_{c}_1p20V_27C.lib").relative_to(ROOT))
        got = rep["corners"].get(c, {})
        check(out, f"{base}.liberty", got.get("liberty") == want_lib and got.get("library") == Path(want_lib).stem,
              got.get("liberty"), want_lib, "the library's naming, its fresh copy")
        check(out, f"{base}.spef", got.get("spef") == str(BLOCK_SPEF.relative_to(ROOT)), got.get("spef"),
              str(BLOCK_SPEF.relative_to(ROOT)), "the SPEF STA read here")
        for edge in ("rise", "fall"):
            v = sta["delay_ps"][f"{edge}_max"]
            check(out, f"{base}.delay_{edge}", rounds_to(row[edge], v, STA_FS_PS), row[edge], v, "own STA, rounded")
        slew = sta["slews_ps"]["out"][0]
        check(out, f"{base}.out_slew_rise", rounds_to(row["out_slew_rise"], slew), row["out_slew_rise"], slew,
              "own STA, rounded")
        worst_slew = max(max(s) for s in sta["slews_ps"].values())
        check(out, f"{base}.slack_max_transition", rounds_to(row["slack_max_transition_ps"], lim_tran_ps - worst_slew),
              row["slack_max_transition_ps"], lim_tran_ps - worst_slew, "limit - largest pin slew, rounded")
        # a net held constant (a port under set_case_analysis: the DCO ring's trim code) has no
        # edge whose load a limit could bound; OpenSTA checks none there
        constant = {f.removeprefix("case analysis on ") for f in cond if f.startswith("case analysis on ")}
        net_c = {n: c for n, c in sta["net_c_ff"].items() if n not in constant}
        worst_c = max(net_c.values())
        check(out, f"{base}.slack_max_capacitance", rounds_to(row["slack_max_capacitance_ff"], lim_cap_ff - worst_c),
              row["slack_max_capacitance_ff"], lim_cap_ff - worst_c, "limit - largest net C but constant nets, rounded")
        n_viol = sum(max(s) > lim_tran_ps for s in sta["slews_ps"].values()) + \
            sum(x > lim_cap_ff for x in net_c.values())
        check(out, f"{base}.violations", row["violations"] == str(n_viol), row["violations"], n_viol,
              "pins over a limit")
    check(out, "block_timing.corners", set(rep["corners"]) == set(rep["paths"]), sorted(rep["paths"]),
          sorted(rep["corners"]), "every corner has a path row")
    out += compare_rc_files(rep, meas["rc_files"])

    # STA against ngspice: the same conditions as reports/block.md's chain (block)
    vs = rep["vs_spice"]
    blk = parse_block_report((FRESH / "reports/block.md").read_text())
    cmp_sta = meas[f"sta.{vs['corner']}"]["delay_ps"]["rise_max"]
    post = block["post_route"]["rise"][1] - block["post_route"]["rise"][0]
    cl = block["cell_level"]["rise"]
    cl_stages = [b - a for a, b in zip(cl, cl[1:])]
    same = (vs["spice_corner"], vs["slew_ps"], vs["load_ff"]) == (blk["corner"], blk["slew_ps"], blk["load_ff"])
    check(out, "block_timing.vs_spice.conditions", same and vs["sta_corner"] == vs["corner"] and
          vs["slew_ps"] == _amount(cond["input transition (20-80 %)"], "ps", "") and
          vs["load_ff"] == _amount(cond[next(k for k in cond if k.startswith("load on "))], "fF", ""),
          (vs["spice_corner"], vs["slew_ps"], vs["load_ff"], vs["sta_corner"]),
          (blk["corner"], blk["slew_ps"], blk["load_ff"], vs["corner"]), "reports/block.md's chain and the SDC")
    check(out, "block_timing.vs_spice.sta", rounds_to(vs["sta"], cmp_sta, STA_FS_PS), vs["sta"], cmp_sta,
          "own STA, rounded")
    check(out, "block_timing.vs_spice.spice", agrees(float(vs["spice"]), post, TOL["chain"]), vs["spice"], post,
          f"within {TOL['chain']:.1%}")
    err = cmp_sta / post - 1
    check(out, "block_timing.vs_spice.error", within(float(vs["error_pct"]) / 100, err, TOL_ABS["spice_error"]),
          vs["error_pct"], 100 * err, f"within {100 * TOL_ABS['spice_error']:g} %-points")
    check(out, "block_timing.vs_spice.limit", (float(vs["limit_pct"]), float(vs["target_pct"])) == (5.0, 3.0),
          (vs["limit_pct"], vs["target_pct"]), (5.0, 3.0), "the block timing spec's limit and target")

    # the step table, from ngspice to STA
    st = rep["steps"]
    g = meas["spice_grounded"]["delay_ps"]
    mag = meas["sta_magic_c"]["delay_ps"]["rise_max"]
    coupling = meas["coupling_ff"]
    check(out, "block_timing.steps.post_route", agrees(float(st["post_route"]), post, TOL["chain"]), st["post_route"],
          post, f"within {TOL['chain']:.1%}")
    check(out, "block_timing.steps.grounded", agrees(float(st["grounded"]), g, TOL["chain"]), st["grounded"], g,
          f"within {TOL['chain']:.1%}")
    check(out, "block_timing.steps.grounded_step", within(float(st["grounded_step"]), g - post, step_tol(g, post)),
          st["grounded_step"], g - post, f"within {step_tol(g, post):.2f} ps")
    check(out, "block_timing.steps.coupling_caps", int(st["coupling_caps"]) == len(coupling), st["coupling_caps"],
          len(coupling), "Magic capacitors between signal nets")
    check(out, "block_timing.steps.coupling_ff", rounds_to(st["coupling_ff"], sum(sorted(coupling))), st["coupling_ff"],
          sum(sorted(coupling)), "Magic capacitors between signal nets")
    check(out, "block_timing.steps.magic_c", rounds_to(st["magic_c"], mag, STA_FS_PS), st["magic_c"], mag,
          "own STA, rounded")
    check(out, "block_timing.steps.magic_c_step", within(float(st["magic_c_step"]), mag - g, step_tol(g)),
          st["magic_c_step"], mag - g, f"within {step_tol(g):.2f} ps")
    check(out, "block_timing.steps.rcx", rounds_to(st["rcx"], cmp_sta, STA_FS_PS), st["rcx"], cmp_sta,
          "own STA, rounded")
    check(out, "block_timing.steps.rcx_step", rounds_to(st["rcx_step"], cmp_sta - mag, STA_FS_PS), st["rcx_step"],
          cmp_sta - mag,
          "own STA, rounded")

    # no parasitics: STA against the cells' own ngspice chain
    bare = meas["sta_no_parasitics"]
    npr = rep["no_parasitics"]
    bare_ps = bare["delay_ps"]["rise_max"]
    check(out, "block_timing.no_parasitics.sta", rounds_to(npr["sta"], bare_ps, STA_FS_PS), npr["sta"], bare_ps,
          "own STA, rounded")
    check(out, "block_timing.no_parasitics.spice", agrees(float(npr["spice"]), sum(cl_stages), TOL["chain"]),
          npr["spice"], sum(cl_stages), f"within {TOL['chain']:.1%}")
    e = bare_ps / sum(cl_stages) - 1
    check(out, "block_timing.no_parasitics.error", within(float(npr["error_pct"]) / 100, e, TOL_ABS["spice_error"]),
          npr["error_pct"], 100 * e, f"within {100 * TOL_ABS['spice_error']:g} %-points")
    check(out, "block_timing.stages.count", len(rep["stages"]) == len(bare["stages_ps"]) == len(cl_stages),
          len(rep["stages"]), (len(bare["stages_ps"]), len(cl_stages)), "one per cell")
    for i, ((s, p), a, b) in enumerate(zip(rep["stages"], bare["stages_ps"], cl_stages)):
        check(out, f"block_timing.stage{i}.sta", rounds_to(s, a, STA_FS_PS), s, a, "own STA, rounded")
        check(out, f"block_timing.stage{i}.spice", agrees(float(p), b, TOL["chain"]), p, b, f"within {TOL['chain']:.1%}")

    # wire capacitance per net, and the totals (also in the rules table)
    rcx, magic = meas["rcx_c_ff"], meas["magic_c_ff"]
    check(out, "block_timing.wire_c.nets", set(rep["wire_c"]) == set(rcx) == set(magic), sorted(rep["wire_c"]),
          (sorted(rcx), sorted(magic)), "SPEF and Magic nets")
    for n, (r, m) in rep["wire_c"].items():
        check(out, f"block_timing.wire_c.{n}.rcx", n in rcx and rounds_to(r, rcx[n]), r, rcx.get(n), "SPEF *CAP, rounded")
        check(out, f"block_timing.wire_c.{n}.magic", n in magic and rounds_to(m, magic[n]), m, magic.get(n),
              "Magic top-level C, rounded")
    tot_r, tot_m = sum(sorted(rcx.values())), sum(sorted(magic.values()))
    check(out, "block_timing.wire_c.total.rcx", rounds_to(rep["wire_c_total"][0], tot_r), rep["wire_c_total"][0], tot_r,
          "SPEF *CAP, rounded")
    check(out, "block_timing.wire_c.total.magic", rounds_to(rep["wire_c_total"][1], tot_m), rep["wire_c_total"][1],
          tot_m, "Magic top-level C, rounded")
    for label, row in rep["rules"].items():
        m = re.fullmatch(r"kit (\S+\.rules)", label)
        if label == "the platform's (used)":
            c_ff, d_ps = tot_r, cmp_sta
        elif label == "(Magic's C extraction, the ngspice reference)":
            c_ff, d_ps = tot_m, mag
        elif m and f"kit_rules.{m.group(1)}" in meas:
            c_ff, d_ps = meas[f"kit_rules.{m.group(1)}"]["wire_c_ff"], meas[f"kit_rules.{m.group(1)}"]["delay_ps"]
        else:
            check(out, f"block_timing.rules.{label}", False, label, None, "a known RC row")
            continue
        check(out, f"block_timing.rules.{label}.wire_c", rounds_to(row["wire_c_ff"], c_ff), row["wire_c_ff"], c_ff,
              "own extraction, rounded")
        check(out, f"block_timing.rules.{label}.sta", rounds_to(row["sta_ps"], d_ps, STA_FS_PS), row["sta_ps"], d_ps,
              "own STA, rounded")

    # SDF
    sd = rep["sdf"]
    s = meas.get(f"sta.{sd['corner']}", {})
    if "sims" not in s:
        check(out, "block_timing.sdf.measured", False, sd["corner"], None, "the SDF corner's run")
        return out
    ent = s["sdf_entries"]
    check(out, "block_timing.sdf.entries",
          (int(sd["iopath"]), int(sd["interconnect"])) == (ent["iopath"], ent["interconnect"]),
          (sd["iopath"], sd["interconnect"]), (ent["iopath"], ent["interconnect"]), "own SDF")
    check(out, "block_timing.sdf.format", (sd["timescale"], [int(sd["decimals"])]) == (ent["timescale"], ent["decimals"]),
          (sd["timescale"], sd["decimals"]), (ent["timescale"], ent["decimals"]), "own SDF")
    sims, sta_ps = s["sims"], s["delay_ps"]["rise_max"]
    an, no, ni = sims["with_sdf"], sims["no_sdf"], sims["no_interconnect"]
    check(out, "block_timing.sdf.with_sdf", an["delay_ps"] is not None and rounds_to(sd["with_sdf"], an["delay_ps"]),
          sd["with_sdf"], an["delay_ps"], "own simulation, rounded")
    check(out, "block_timing.sdf.with_sdf_vs_sta", within(float(sd["with_sdf"]), sta_ps, TOL_ABS["sdf_vs_sta_ps"]),
          sd["with_sdf"], sta_ps, f"within {TOL_ABS['sdf_vs_sta_ps']:g} ps of own STA")
    printed_sta = rep["paths"][sd["corner"]]["rise"]
    check(out, "block_timing.sdf.with_sdf_vs_printed_sta",
          within(float(sd["with_sdf"]), float(printed_sta), TOL_ABS["sdf_vs_sta_ps"]), sd["with_sdf"], float(printed_sta),
          f"within {TOL_ABS['sdf_vs_sta_ps']:g} ps of the printed STA")
    diff, limit = sd["with_sdf_vs_sta"]
    check(out, "block_timing.sdf.with_sdf_against",
          an["delay_ps"] is not None and rounds_to(diff, an["delay_ps"] - sta_ps, STA_FS_PS),
          diff, None if an["delay_ps"] is None else an["delay_ps"] - sta_ps, "own simulation - own STA, rounded")
    check(out, "block_timing.sdf.limit", float(limit) == TOL_ABS["sdf_vs_sta_ps"], limit, TOL_ABS["sdf_vs_sta_ps"],
          "the block timing spec's limit")
    spec_ps, res_ps = s["specify"]["chain_ps"], s["specify"]["resolution_ps"]
    check(out, "block_timing.sdf.no_sdf", no["delay_ps"] is not None and rounds_to(sd["no_sdf"], no["delay_ps"])
          and within(no["delay_ps"], spec_ps, res_ps), sd["no_sdf"], no["delay_ps"],
          f"own simulation, rounded; it within {res_ps:g} ps of own sum of the views' specify delays, {spec_ps:.3f} ps")
    check(out, "block_timing.sdf.no_sdf_against",
          no["delay_ps"] is not None and rounds_to(sd["no_sdf_vs_sta"], no["delay_ps"] - sta_ps, STA_FS_PS),
          sd["no_sdf_vs_sta"], None if no["delay_ps"] is None else no["delay_ps"] - sta_ps,
          "own simulation - own STA, rounded")
    check(out, "block_timing.sdf.no_interconnect",
          ni["delay_ps"] is not None and rounds_to(sd["no_interconnect"], ni["delay_ps"]), sd["no_interconnect"],
          ni["delay_ps"], "own simulation, rounded")
    check(out, "block_timing.sdf.no_interconnect_against",
          ni["delay_ps"] is not None and rounds_to(sd["no_interconnect_vs_sta"], ni["delay_ps"] - sta_ps, STA_FS_PS),
          sd["no_interconnect_vs_sta"], None if ni["delay_ps"] is None else ni["delay_ps"] - sta_ps,
          "own simulation - own STA, rounded")
    ic = ent["path_interconnect_ps"]
    check(out, "block_timing.sdf.interconnect_ps", rounds_to(sd["interconnect_ps"], ic), sd["interconnect_ps"], ic,
          "own SDF's INTERCONNECT entries on own STA path, rounded")
    check(out, "block_timing.sdf.no_interconnect_errors", int(sd["no_interconnect_errors"]) == ni["errors"],
          sd["no_interconnect_errors"], ni["errors"], "own simulation")
    check(out, "block_timing.sdf.messages", (int(sd["errors"]), int(sd["warnings"])) == (an["errors"], an["warnings"]),
          (sd["errors"], sd["warnings"]), (an["errors"], an["warnings"]), "own simulation")
    check(out, "block_timing.sdf.warning_texts", sd["warning_texts"] == an["warning_texts"], sd["warning_texts"],
          an["warning_texts"], "own simulation")
    out += compare_timing_pfd(rep, meas)
    return out


def liberty_table(lib: Path, cell: str, pin: str, related: str, kind: str) -> tuple:
    """(index_1, index_2, rows) of one timing table, read here: the cell's group, its pin's,
    the timing group of that related pin, the table of that kind."""
    def group(text, head, start=0):
        i = text.index(head, start)
        depth, j = 0, text.index("{", i)
        for k in range(j, len(text)):
            depth += {"{": 1, "}": -1}.get(text[k], 0)
            if depth == 0:
                return text[j + 1:k]
        raise ValueError(f"{lib}: {head} does not close")
    text = re.sub(r"\\\n", " ", lib.read_text())
    pin_text = group(group(text, f"cell ({cell})"), f"pin ({pin})")
    timing = [g for g in (group(pin_text, "timing ()", m.start()) for m in re.finditer(r"\btiming \(\)", pin_text))
              if re.search(rf'^\s*related_pin : "{related}";', g, re.M)]
    if len(timing) != 1:
        raise ValueError(f"{lib}: {len(timing)} timing groups of {cell}/{pin} from {related}")
    table = group("timing () " + timing[0], f"{kind} (")
    nums = lambda s: [float(x) for x in re.findall(r"-?[\d.]+(?:[eE][-+]?\d+)?", s)]  # noqa: E731
    i1 = nums(re.search(r"index_1 \(([^)]*)\)", table).group(1))
    i2 = nums(re.search(r"index_2 \(([^)]*)\)", table).group(1))
    vals = nums(re.search(r"values \((.*?)\);", table, re.S).group(1))
    return i1, i2, [vals[k * len(i2):(k + 1) * len(i2)] for k in range(len(i1))]


def interpolate(i1: list, i2: list, rows: list, x: float, y: float) -> float:
    """The table at (x, y): bilinear between the two neighbouring points of each index, the end
    pair's slope past either end."""
    def at(ix, v):
        k = 0
        while k < len(ix) - 2 and v > ix[k + 1]:
            k += 1
        return k, (v - ix[k]) / (ix[k + 1] - ix[k])
    (a, fa), (b, fb) = at(i1, x), at(i2, y)
    row = [rows[a][b] + fb * (rows[a][b + 1] - rows[a][b]), rows[a + 1][b] + fb * (rows[a + 1][b + 1] - rows[a + 1][b])]
    return row[0] + fa * (row[1] - row[0])


def printed_table_tol(table: tuple, slew_ps: float, load_ff: float) -> float:
    """How far a table value printed to 1 fs, read at a slew and a load printed to 1 fs and
    1 aF, may sit from the table at the printed inputs (ps): half a step of each input through
    the table's local slope, and half a step of the value."""
    f = lambda s, c: interpolate(*table, s / 1e3, c / 1e3) * 1e3  # noqa: E731
    h = 0.0005
    return abs(f(slew_ps + h, load_ff) - f(slew_ps - h, load_ff)) / 2 + \
        abs(f(slew_ps, load_ff + h) - f(slew_ps, load_ff - h)) / 2 + h


def compare_timing_pfd(rep: dict, meas: dict) -> list:
    """The PFD paths section and the PFD's SDF rows: each path's parts against own STA, the
    Liberty column against own interpolation of the corner's Liberty at the printed slew and
    load (which are own STA's clock-pin slew and output net capacitance), the pulse widths,
    the SDF's IOPATH entries and the SDF simulation's set edges."""
    out, pfd = [], rep["pfd"]
    if pfd is None:
        return out
    for (c, port), x in pfd["paths"].items():
        base = f"block_timing.pfd.{c}.{port}"
        sta = meas.get(f"sta.{c}", {}).get("clocked", {}).get(port)
        if sta is None:
            check(out, base, False, port, None, "own STA's path")
            continue
        pins = [sta["pins"][1], sta["pins"][2]]
        check(out, f"{base}.pins", pins == [f"{x['inst']}/{x['pin']}", f"{x['inst']}/{x['out_pin']}"] and
              sta["pins"][0] == x["clock"] and sta["edges"][2:] == ["^", "^"], (x["inst"], x["pin"], x["out_pin"]),
              sta["pins"], "own STA's path")
        for k, key in (("wire_in", "wire_in_ps"), ("arc", "cell_ps"), ("wire_out", "wire_out_ps"),
                       ("at_port", "delay_ps")):
            check(out, f"{base}.{k}", rounds_to(x[k], sta[key], STA_FS_PS), x[k], sta[key], "own STA, rounded")
        slew = meas[f"sta.{c}"]["slews_ps"][port][0]
        check(out, f"{base}.out_slew", rounds_to(x["out_slew"], slew), x["out_slew"], slew, "own STA, rounded")
        pin_slew = meas[f"sta.{c}"]["slews_ps"][pins[0]][0]
        net_c = meas[f"sta.{c}"]["net_c_ff"][port]
        check(out, f"{base}.table_slew", rounds_to(x["table_slew"], pin_slew), x["table_slew"], pin_slew,
              "own STA's slew at the clock pin, rounded")
        # the delay calculator's load: the port's load at least, the net's total C at most (its
        # wire's resistance shields a little of it)
        port_load = _amount(rep["conditions"][f"load on {port}"], "fF", f"load on {port}")
        check(out, f"{base}.table_load", port_load <= float(x["table_load"]) <= net_c + 0.0005,
              x["table_load"], (port_load, net_c), "between the port's load and own STA's net capacitance")
        lib = FRESH / f"lib/thrumline_{c}_1p20V_27C.lib"  # the library's naming (block_timing.C.liberty)
        table = liberty_table(lib, "thr_pfd", x["out_pin"], x["pin"], "cell_rise")
        mine = interpolate(*table, float(x["table_slew"]) / 1e3, float(x["table_load"]) / 1e3) * 1e3
        tol = printed_table_tol(table, float(x["table_slew"]), float(x["table_load"]))
        check(out, f"{base}.table", within(float(x["table"]), mine, tol), x["table"], mine,
              f"own interpolation of the Liberty's cell_rise at the printed slew and load, within {tol * 1e3:.2f} fs")
        check(out, f"{base}.arc_is_table", x["arc"] == x["table"], x["arc"], x["table"],
              "the arc's increment is the Liberty's table value")
    for (c, pin, edge), (req, act, slack) in pfd["pulses"].items():
        mine = meas.get(f"sta.{c}", {}).get("pulse_ns", {}).get(f"{pin}:{edge}")
        ok = mine is not None and rounds_to(req, mine[0]) and rounds_to(act, mine[1]) and \
            rounds_to(slack, mine[1] - mine[0], 1e-6)
        check(out, f"block_timing.pfd.{c}.{pin}.{edge}", ok, (req, act, slack), mine, "own STA, rounded")
    sd = rep["sdf"]
    s = meas.get(f"sta.{sd['corner']}", {})
    if "sims" not in s:
        return out
    sdf_text = Path(s["sdf"]).read_text()
    body = re.search(rf"\(INSTANCE {pfd['iopath_inst']}\)(.*?)\(TIMINGCHECK", sdf_text, re.S)
    own = {(a, b): [str(round(float(v.split(":")[-1]) * 1e3, 3)) if v else None for v in re.findall(r"\(([^()]*)\)", r)]
           for a, b, r in re.findall(r"\(IOPATH (\w+) (\w+) ((?:\s*\([^()]*\))+)\)", body.group(1) if body else "")}
    printed = {k: [v if v is None else str(round(float(v), 3)) for v in vs] for k, vs in pfd["iopaths"].items()}
    check(out, "block_timing.pfd.sdf.iopaths", printed == own and len(own) == 4, pfd["iopaths"], own, "own SDF")
    for port, x in pfd["sdf"].items():
        mine = s["sims"]["with_sdf"]["pfd_ps"].get(port)
        sta_ps = s["clocked"][port]["delay_ps"]
        check(out, f"block_timing.pfd.sdf.{port}.with_sdf", mine is not None and rounds_to(x["with"], mine),
              x["with"], mine, "own simulation, rounded")
        check(out, f"block_timing.pfd.sdf.{port}.with_sdf_vs_sta", within(float(x["with"]), sta_ps,
                                                                          TOL_ABS["sdf_vs_sta_ps"]),
              x["with"], sta_ps, f"within {TOL_ABS['sdf_vs_sta_ps']:g} ps of own STA")
        check(out, f"block_timing.pfd.sdf.{port}.against", mine is not None and
              rounds_to(x["against"][0], mine - sta_ps, STA_FS_PS) and float(x["against"][1]) == TOL_ABS["sdf_vs_sta_ps"],
              x["against"], None if mine is None else mine - sta_ps, "own simulation - own STA, rounded; the limit")
        no = s["sims"]["no_sdf"]["pfd_ps"].get(port)
        spec_ps, res_ps = s["specify"]["pfd_ps"][port], s["specify"]["resolution_ps"]
        check(out, f"block_timing.pfd.sdf.{port}.without", no is not None and rounds_to(x["without"], no)
              and within(no, spec_ps, res_ps), x["without"], no,
              f"own simulation, rounded; it within {res_ps:g} ps of the view's set delay, {spec_ps:.3f} ps")
        check(out, f"block_timing.pfd.sdf.{port}.without_against",
              no is not None and rounds_to(x["without_against"], no - sta_ps, STA_FS_PS), x["without_against"],
              None if no is None else no - sta_ps, "own simulation - own STA, rounded")
    return out


def compare_all(measured: dict, texts: dict = None) -> list:
    """Every check; texts: {report name: text} replaces the fresh reports (planted cases)."""
    texts = texts or {}
    out = []
    for cell, path in cell_reports().items():
        rep = parse_cell_report(texts.get(cell, path.read_text()))
        out += compare_cell(rep, measured["cells"][cell])
    out += compare_block(parse_block_report(texts.get("block", (FRESH / "reports/block.md").read_text())),
                         measured["block"])
    out += compare_kitcheck(parse_kitcheck_report(texts.get("kitcheck", (FRESH / "reports/kitcheck.md").read_text())),
                            measured["kitcheck"])
    out += compare_block_timing(
        parse_block_timing_report(texts.get("block_timing", (FRESH / "reports/block_timing.md").read_text())),
        measured["block_timing"], measured["block"])
    return out


def worst(checks: list) -> dict:
    """Worst relative difference per figure kind (simulated figures only)."""
    w = {}
    for c in checks:
        if not isinstance(c["measured"], float) or not c["how"].startswith("within"):
            continue
        kind = re.sub(r"^(thr_\w+)\.\w+\.[^.]+\.", "", c["id"])
        kind = re.sub(r"stage\d+", "stage", kind)
        d = rel_diff(c["printed"], c["measured"])
        if abs(d) > abs(w.get(kind, (0, ""))[0]):
            w[kind] = (d, c["id"])
        w.setdefault(kind, (d, c["id"]))
    return w


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--out", required=True)
    ap.add_argument("--corners", default="mos_tt,mos_ss")
    a = ap.parse_args()
    measured = measure_all(Path(a.out), tuple(a.corners.split(",")))
    checks = compare_all(measured)
    for c in checks:
        m = c["measured"]
        m = f"{m:.4f}" if isinstance(m, float) else m
        print(f"{'ok  ' if c['ok'] else 'FAIL'} {c['id']}: printed {c['printed']}, measured {m} ({c['how']})")
    print("worst relative difference per figure:")
    for k, (d, cid) in sorted(worst(checks).items()):
        print(f"  {k}: {d:+.3%} ({cid})")
    bad = [c["id"] for c in checks if not c["ok"]]
    if bad:
        sys.exit(f"figcheck: {len(bad)} figure(s) disagree: {', '.join(bad)}")


if __name__ == "__main__":
    main()
