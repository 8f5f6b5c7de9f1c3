"""The phase-frequency detector bench: flow/pfd/pfd_tran.sp at every phase of the spec's
sweep, one ngspice run per phase, the runs of a sweep over at most THR_JOBS (default 3)
processes of one thread each.

    python3 flow/pfd/bench.py run --cell thr_pfd --netlist N.spice [--subckt S] --out DIR [--corner C]
    python3 flow/pfd/bench.py reference --cell thr_pfd --out DIR

`run`: the netlist's PFD (pins REF FB UP DN VDD VSS by name) at the spec's corners (or one),
DIR/CORNER/bench.json. `reference`: the same PFD of kit cells (spec reference.cells: two
flip-flops with D tied high, CLK on REF / FB, Q on UP / DN, RESET_B from a NAND2 of UP and
DN), each cell extracted from the kit GDS by flow/extract.py as our cells are, wired in a
wrapper with our pins (DIR/extract/kit_pfd.spice) and run through the same bench:
DIR/CORNER/bench.json and DIR/reference.json (with the kit cells' LEF area).

Figures of one corner (bench.json), times in ps:
  transfer     per phase: up_ps, dn_ps (mean pulse widths over the measured cycles, 50 %
               rise to 50 % fall), net_ps = up_ps - dn_ps, ref_up_ps, fb_dn_ps, energy_fj,
               ipeak_ua, and each measured cycle's values
  gain         least-squares slope of net_ps against phase over |phase| <= GAIN_SPAN_PS (ideal 1)
  sign_ok      net_ps > 0 at every phase > 0 and < 0 at every phase < 0
  monotonic    net_ps never falls as the phase grows
  dead_zone_ps the smallest swept |phase| at which it and every larger swept |phase| (both
               signs) give the right sign and at least half the ideal magnitude; null when
               even the largest does not; its resolution is the smallest nonzero phase swept
  min_pulse_ps at phase 0, the larger of UP's and DN's mean widths (min_pulse_of says which)
  ref_up_ps    REF -> UP at phase +REF_UP_PHASE_PS (REF leads: UP rises alone)
  fb_dn_ps     FB -> DN at phase -REF_UP_PHASE_PS
  energy_fj    VDD supply energy per reference cycle at phase 0 (the loads' charge included)
  ipeak_ua     max |I(VDD)| over the measured cycles at phase 0
  stuck        an output high where a measured cycle begins or ends, or a pulse as long as
               a period: its reset does not clear it. The bench writes bench.json with the
               reasons and raises Stuck."""
import argparse
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
FLOW = HERE.parent
ROOT = FLOW.parent
sys.path.insert(0, str(FLOW))
import extract  # noqa: E402
import gates  # noqa: E402
import kit  # noqa: E402
import spice  # noqa: E402

DECK = HERE / "pfd_tran.sp"
PINS = ("REF", "FB", "UP", "DN", "VDD", "VSS")
VDD = 1.2
TEMP_C = 27
# 2 ps: pulse widths within 0.05 ps and peak current within 0.1 % of a 1 ps run (thr_pfd
# schematic, mos_tt, first run); a 5 ps step moved them by 0.25 ps and 1 %.
TSTEP_PS = 2
# The linear range the gain is fitted over, and the phase REF->UP and FB->DN are read at:
# far enough from zero that one output rises alone, well inside half a period.
GAIN_SPAN_PS = 200
REF_UP_PHASE_PS = 200
# The kit PFD: the wrapper's name and the kit cells' pins it wires.
KIT_PFD = "kit_pfd"
FLOP_PINS = ("CLK", "D", "RESET_B", "Q", "Q_N", "VDD", "VSS")
NAND_PINS = ("A", "B", "Y", "VDD", "VSS")
KIT_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
KIT_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"


class Stuck(RuntimeError):
    """A PFD output its reset does not clear (the reset path cut)."""


def jobs() -> int:
    v = os.environ.get("THR_JOBS") or "3"
    if not v.isdigit() or int(v) < 1:
        raise ValueError(f"THR_JOBS={v!r}: must be a whole number >= 1")
    return int(v)


def load_spec(cell: str) -> dict:
    """cells/CELL/CELL.spec.tcl through flow/spec.tcl (which checks every field)."""
    path = ROOT / "cells" / cell / f"{cell}.spec.tcl"
    if not path.is_file():
        raise FileNotFoundError(f"{path.relative_to(ROOT)} does not exist")
    proc = subprocess.run([kit.tool("TCLSH"), str(FLOW / "spec.tcl"), str(path)], capture_output=True, text=True)
    if proc.returncode != 0:
        raise ValueError(proc.stderr.strip())
    return json.loads(proc.stdout)


def conditions(spec: dict) -> dict:
    """The bench fields of a PFD spec, with what this bench needs of the sweep."""
    b = spec.get("bench", {})
    if b.get("kind") != "pfd":
        raise ValueError(f"spec of {spec.get('cell')}: field bench.kind = {b.get('kind')!r}: must be pfd")
    phases = sorted(float(p) for p in b["phases_ps"])
    for need in (0.0, REF_UP_PHASE_PS, -REF_UP_PHASE_PS):
        if need not in phases:
            raise ValueError(f"spec of {spec.get('cell')}: field bench.phases_ps lacks {need:g} ps "
                             f"(min pulse at 0, REF->UP and FB->DN at +-{REF_UP_PHASE_PS} ps)")
    if len([p for p in phases if abs(p) <= GAIN_SPAN_PS]) < 3:
        raise ValueError(f"spec of {spec.get('cell')}: field bench.phases_ps: fewer than 3 phases within "
                         f"+-{GAIN_SPAN_PS} ps to fit the gain over")
    if any(abs(p) >= b["period_ps"] / 2 for p in phases):
        raise ValueError(f"spec of {spec.get('cell')}: field bench.phases_ps: every phase within half of "
                         f"bench.period_ps")
    return {"period_ps": float(b["period_ps"]), "slew_ps": float(b["slew_ps"]), "load_ff": float(b["load_ff"]),
            "cycles": int(b["cycles"]), "settle": int(b["settle"]), "phases_ps": phases,
            "corners": list(b["corners"])}


def instance(netlist: Path, subckt: str, pin_map: dict) -> str:
    """The DUT's X line: our pins on the deck's nets, in the netlist .subckt's port order."""
    nets = {"REF": "ref", "FB": "fb", "UP": "up", "DN": "dn", "VDD": "vdd", "VSS": "0"}
    theirs = {pin_map.get(p, p): n for p, n in nets.items()}
    pins = spice.subckt_pins(netlist, subckt)
    if sorted(pins) != sorted(theirs):
        raise ValueError(f"{netlist}: .subckt {subckt} pins {' '.join(pins)}, the bench wires "
                         f"{' '.join(sorted(theirs))}")
    return f"Xdut {' '.join(theirs[p] for p in pins)} {subckt}"


def measured_cycles(c: dict) -> range:
    return range(c["settle"], c["cycles"])


def fill(netlist: Path, subckt: str, corner: str, phase_ps: float, c: dict, pin_map: dict) -> str:
    """The deck at one phase: @NAME@ replaced, each @K@ line once per measured cycle; the
    header comment stays as written."""
    subs = {"NETLIST": f".include {Path(netlist).resolve()}", "CORNER": corner,
            "DUT": instance(Path(netlist), subckt, pin_map), "PERIOD": f"{c['period_ps']:g}",
            "PHASE": f"{phase_ps:g}", "SLEW": f"{c['slew_ps']:g}", "LOAD": f"{c['load_ff']:g}",
            "CYCLES": str(c["cycles"]), "SETTLE": str(c["settle"]), "TSTEP": f"{TSTEP_PS:g}",
            "TSTOP": f"{c['period_ps'] / 2 + min(0.0, phase_ps) + c['cycles'] * c['period_ps'] + TSTEP_PS:g}"}
    out = []
    for line in DECK.read_text().splitlines():
        if line.startswith("*"):
            out.append(line)
            continue
        for k, v in subs.items():
            line = line.replace(f"@{k}@", v)
        out += [line.replace("@K@", str(k)) for k in measured_cycles(c)] if "@K@" in line else [line]
    return "\n".join(out) + "\n"


CYCLE_MEAS = ("up_w", "dn_w", "ref_up", "fb_dn", "up_start", "dn_start", "up_end", "dn_end")


def mean(xs):
    return sum(xs) / len(xs)


def run_phase(netlist, subckt, corner, phase_ps, run_dir, c, pin_map, delays=True) -> dict:
    """One phase: each measured cycle's widths, delays and window-end levels (a crossing
    ngspice did not find is None), their means, energy and peak current. delays=False (a
    PFD whose inputs may drive the other output, e.g. one with REF and FB swapped): the widths alone
    are checked and averaged, REF->UP and FB->DN left out."""
    t = time.monotonic()
    v = spice.run(fill(netlist, subckt, corner, phase_ps, c, pin_map), Path(run_dir), "pfd")
    for k in ("energy", "ipeak"):
        if k not in v:
            raise RuntimeError(f"{run_dir}/pfd.sp: no {k} measured; see pfd.out")
    cyc = []
    for k in measured_cycles(c):
        g = {m: v.get(f"{m}{k}") for m in CYCLE_MEAS}
        for m in ("up_start", "dn_start", "up_end", "dn_end"):
            if g[m] is None:
                raise RuntimeError(f"{run_dir}/pfd.sp: no {m}{k} measured; see pfd.out")
        cyc.append({"k": k, "up_ps": ps(g["up_w"]), "dn_ps": ps(g["dn_w"]), "ref_up_ps": ps(g["ref_up"]),
                    "fb_dn_ps": ps(g["fb_dn"]), "up_start_v": g["up_start"], "dn_start_v": g["dn_start"],
                    "up_end_v": g["up_end"], "dn_end_v": g["dn_end"]})
    point = {"phase_ps": phase_ps, "cycles": cyc, "energy_fj": round(v["energy"] * 1e15, 4),
             "ipeak_ua": round(v["ipeak"] * 1e6, 3), "run_s": round(time.monotonic() - t, 2)}
    point["stuck"] = stuck_reasons(point, c["period_ps"])
    kept = ("up_ps", "dn_ps", "ref_up_ps", "fb_dn_ps") if delays else ("up_ps", "dn_ps")
    if not point["stuck"]:
        for x in cyc:
            missing = [m for m in kept if x[m] is None]
            if missing:
                raise RuntimeError(f"{run_dir}/pfd.sp: cycle {x['k']}: no {', '.join(missing)} (an output that "
                                   f"never rose); see pfd.out")
            for m in kept[2:]:
                # the rising edge found after the cycle's start belongs to this cycle
                if not 0 < x[m] < c["period_ps"] / 2:
                    raise RuntimeError(f"{run_dir}/pfd.sp: cycle {x['k']}: {m} = {x[m]} ps, not within half a "
                                       f"period of its input's edge (a pulse missing from this cycle)")
        for m in kept:
            point[m] = round(mean([x[m] for x in cyc]), 3)
        point["net_ps"] = round(point["up_ps"] - point["dn_ps"], 3)
    return point


def ps(seconds):
    return None if seconds is None else round(seconds * 1e12, 3)


def stuck_reasons(point: dict, period_ps: float) -> list:
    """Each measured cycle whose output the reset does not clear (flow/gates.py output_stuck)."""
    out = []
    for x in point["cycles"]:
        for o, w in (("UP", x["up_ps"]), ("DN", x["dn_ps"])):
            lo = o.lower()
            for where in ("start", "end"):
                if gates.output_stuck(x[f"{lo}_{where}_v"], VDD, w, period_ps):
                    out.append(f"{o} at phase {point['phase_ps']:g} ps, cycle {x['k']}: "
                               f"{x[f'{lo}_{where}_v']:.3f} V at the cycle's {where}, pulse "
                               f"{'not ended' if w is None else f'{w:g} ps'} (period {period_ps:g} ps)")
                    break
    return out


def least_squares_slope(xs, ys) -> float:
    mx, my = mean(xs), mean(ys)
    return sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sum((x - mx) ** 2 for x in xs)


def dead_zone(phases, nets):
    """The smallest nonzero swept |phase| from which on every point passes gates.pfd_point_ok;
    None when the largest does not."""
    mags = sorted({abs(p) for p in phases if p != 0}, reverse=True)
    found = None
    for a in mags:
        if not all(gates.pfd_point_ok(p, n) for p, n in zip(phases, nets) if abs(p) == a):
            break
        found = a
    return found


def figures(transfer: list) -> dict:
    """The corner's figures from its transfer points (sorted by phase; see the module doc)."""
    by = {p["phase_ps"]: p for p in transfer}
    zero = by[0.0]
    which = "UP" if zero["up_ps"] >= zero["dn_ps"] else "DN"
    return {**transfer_figures(transfer),
            "min_pulse_ps": max(zero["up_ps"], zero["dn_ps"]), "min_pulse_of": which,
            "ref_up_ps": by[float(REF_UP_PHASE_PS)]["ref_up_ps"], "fb_dn_ps": by[float(-REF_UP_PHASE_PS)]["fb_dn_ps"],
            "ref_up_phase_ps": REF_UP_PHASE_PS, "energy_fj": zero["energy_fj"], "ipeak_ua": zero["ipeak_ua"]}


def transfer_figures(transfer: list) -> dict:
    """The transfer curve's figures alone: gain, sign, monotonic, dead zone."""
    phases = [p["phase_ps"] for p in transfer]
    nets = [p["net_ps"] for p in transfer]
    span = [(p, n) for p, n in zip(phases, nets) if abs(p) <= GAIN_SPAN_PS]
    return {"gain": round(least_squares_slope(*zip(*span)), 5), "gain_span_ps": GAIN_SPAN_PS,
            "sign_ok": gates.pfd_sign_ok(phases, nets), "monotonic": gates.pfd_monotonic(phases, nets),
            "dead_zone_ps": dead_zone(phases, nets)}


def bench(netlist, subckt, corner, out_dir, spec, pin_map=None, transfer_only=False) -> dict:
    """One corner, every phase of the spec's sweep: out_dir/p<phase>/pfd.sp (+ .out) and
    out_dir/bench.json; the figures (module doc). Raises Stuck after writing bench.json
    when an output is stuck. transfer_only: the transfer curve and its figures alone (no
    delays, pulse, energy or current: for a PFD that may be wired wrong)."""
    spice.check_corner(corner, where="corner")
    c = conditions(spec)
    netlist, out_dir, pin_map = Path(netlist).resolve(), Path(out_dir), dict(pin_map or {})
    instance(netlist, subckt, pin_map)  # a netlist the bench cannot wire fails before any run
    t = time.monotonic()
    with ThreadPoolExecutor(max_workers=jobs()) as pool:
        futs = [pool.submit(run_phase, netlist, subckt, corner, p, out_dir / f"p{p:g}", c, pin_map,
                            not transfer_only) for p in c["phases_ps"]]
        transfer = [f.result() for f in futs]
    res = {"cell": spec["cell"], "subckt": subckt, "corner": corner, "temp_c": TEMP_C, "vdd_v": VDD,
           "netlist": str(netlist), "pin_map": pin_map, **{k: c[k] for k in ("period_ps", "slew_ps", "load_ff",
                                                                             "cycles", "settle")},
           "tstep_ps": TSTEP_PS, "transfer": transfer}
    stuck = [r for p in transfer for r in p["stuck"]]
    res["stuck"] = bool(stuck)
    if not stuck:
        res.update(transfer_figures(transfer) if transfer_only else figures(transfer))
    res["run_s"] = round(time.monotonic() - t, 2)
    out_dir.mkdir(parents=True, exist_ok=True)
    (out_dir / "bench.json").write_text(json.dumps(res, indent=1) + "\n")
    if stuck:
        raise Stuck(f"{subckt} at {corner}: stuck output, the reset does not clear it: {stuck[0]}"
                    + (f" (and {len(stuck) - 1} more; see {out_dir / 'bench.json'})" if len(stuck) > 1 else ""))
    return res


def bench_cell(netlist, subckt, corners, out_dir, spec, pin_map=None) -> dict:
    """Every corner: out_dir/CORNER/bench.json; {corner: result}."""
    for corner in corners:
        spice.check_corner(corner, where="corners")
    return {corner: bench(netlist, subckt, corner, Path(out_dir) / corner, spec, pin_map) for corner in corners}


# ---------------------------------------------------------------- the kit PFD
def kit_cells(spec: dict) -> tuple:
    """(flip-flop, nand) of reference.cells, which must read FLOP FLOP NAND."""
    cells = list(spec["reference"]["cells"])
    if len(cells) != 3 or cells[0] != cells[1]:
        raise ValueError(f"spec of {spec.get('cell')}: field reference.cells = {' '.join(cells)}: must be two "
                         f"of one flip-flop, then a NAND2 (FLOP FLOP NAND)")
    return cells[0], cells[2]


def kit_lef_area(cell: str) -> float:
    lef = kit.kit_dir() / KIT_LEF
    m = re.search(rf"^MACRO {re.escape(cell)}\n(?:(?!^END {re.escape(cell)}\b).*\n)*?\s*SIZE ([\d.]+) BY ([\d.]+)",
                  lef.read_text(), re.M)
    if not m:
        raise ValueError(f"{lef}: no SIZE for MACRO {cell}")
    return float(m.group(1)) * float(m.group(2))


def kit_pin(netlist: Path, cell: str, conn: dict) -> str:
    pins = spice.subckt_pins(netlist, cell)
    if sorted(pins) != sorted(conn):
        raise ValueError(f"{netlist}: .subckt {cell} pins {' '.join(pins)}, the kit PFD wires {' '.join(sorted(conn))}")
    return " ".join(conn[p] for p in pins)


def kit_pfd_netlist(flop_nl: Path, nand_nl: Path, flop: str, nand: str, out: Path) -> Path:
    """The two extracted kit cells and the wrapper .subckt kit_pfd REF FB UP DN VDD VSS."""
    up = {"CLK": "REF", "D": "VDD", "RESET_B": "rstb", "Q": "UP", "Q_N": "up_n", "VDD": "VDD", "VSS": "VSS"}
    dn = {**up, "CLK": "FB", "Q": "DN", "Q_N": "dn_n"}
    rst = {"A": "UP", "B": "DN", "Y": "rstb", "VDD": "VDD", "VSS": "VSS"}
    body = [f"* the kit-cell PFD: two {flop} (D high), RESET_B = !(UP & DN) from one {nand}",
            f".subckt {KIT_PFD} {' '.join(PINS)}",
            f"Xup {kit_pin(flop_nl, flop, up)} {flop}", f"Xdn {kit_pin(flop_nl, flop, dn)} {flop}",
            f"Xrst {kit_pin(nand_nl, nand, rst)} {nand}", ".ends"]
    out.write_text(flop_nl.read_text() + "\n" + nand_nl.read_text() + "\n" + "\n".join(body) + "\n")
    return out


def reference(spec: dict, out_dir) -> dict:
    """The kit-cell PFD at every corner of the spec: out_dir/extract/ (each kit cell and the
    wrapper), out_dir/CORNER/bench.json, out_dir/reference.json."""
    out_dir = Path(out_dir)
    flop, nand = kit_cells(spec)
    gds = kit.kit_dir() / KIT_GDS
    ex = out_dir / "extract"
    nl = {cell: extract.extract(gds, cell, ex) for cell in (flop, nand)}
    wrapper = kit_pfd_netlist(nl[flop], nl[nand], flop, nand, ex / f"{KIT_PFD}.spice")
    cells = list(spec["reference"]["cells"])
    res = {"cells": cells, "area_um2": round(sum(kit_lef_area(x) for x in cells), 4),
           "area_of": {x: kit_lef_area(x) for x in dict.fromkeys(cells)}, "netlist": str(wrapper),
           "extract_dir": str(ex.resolve()),
           "corners": bench_cell(wrapper, KIT_PFD, conditions(spec)["corners"], out_dir, spec)}
    (out_dir / "reference.json").write_text(json.dumps(res, indent=1) + "\n")
    return res


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = ap.add_subparsers(dest="cmd", required=True)
    r = sub.add_parser("run", help="a PFD netlist at the spec's corners")
    r.add_argument("--cell", required=True)
    r.add_argument("--netlist", required=True)
    r.add_argument("--subckt", help="default: the cell's name")
    r.add_argument("--corner", help="one corner (default: the spec's)")
    r.add_argument("--out", required=True)
    r.add_argument("--pin-map", default="", help="our pin -> netlist pin pairs")
    k = sub.add_parser("reference", help="the kit-cell PFD of the spec's reference")
    k.add_argument("--cell", required=True)
    k.add_argument("--out", required=True)
    a = ap.parse_args()
    try:
        spec = load_spec(a.cell)
        if a.cmd == "reference":
            res = reference(spec, a.out)
            print(json.dumps({"area_um2": res["area_um2"], **{c: summary(x) for c, x in res["corners"].items()}},
                             indent=1))
            return
        pm = a.pin_map.split()
        if len(pm) % 2:
            raise ValueError("--pin-map: pairs 'OURS THEIRS ...'")
        corners = [a.corner] if a.corner else conditions(spec)["corners"]
        res = bench_cell(a.netlist, a.subckt or a.cell, corners, a.out, spec, dict(zip(pm[::2], pm[1::2])))
        print(json.dumps({c: summary(x) for c, x in res.items()}, indent=1))
    except (ValueError, FileNotFoundError, RuntimeError) as e:
        sys.exit(f"pfd bench: {e}")


def summary(res: dict) -> dict:
    return {k: v for k, v in res.items() if k not in ("transfer", "netlist", "pin_map")}


if __name__ == "__main__":
    main()
