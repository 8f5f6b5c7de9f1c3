"""Independent re-measurement of the figures reports/thr_pfd.md prints, and the comparison
of the printed figures with it. Shares no code with flow/: its own deck (pfd_edges.sp beside
this file: every REF and FB edge written out as PWL points, the waveforms written with wrdata,
no .meas), its own reading of the waveforms (50 % crossings by linear interpolation, the
supply charge by the trapezoid rule), its own wiring of the kit-cell PFD from the kit cells'
extracted netlists the report names, its own parser of the report and of the LEF files. The
ngspice runner and the markdown helpers are figcheck.py's (also independent of flow/).

Simulated at PHASES_PS (zero, the dead-zone resolution and the next phase, and the points
REF->UP and FB->DN are read at), every corner the report prints, ours (the netlist the
report names) and the kit PFD's (wired here from the kit cells' netlists it names): UP, DN and
UP-DN at each, the minimum pulse (the larger of UP and DN at 0), REF->UP at the positive end,
FB->DN at the negative end, energy per cycle and peak I(VDD) at 0, stuck outputs, and the
gain as the least-squares slope over the phases simulated here. Recomputed from the printed
transfer table: gain, sign, monotonic, dead zone (with this file's own definitions). Every
ratio and met of the figures table is recomputed from the measured values and the printed
targets; the kit's area from the kit LEF; ours from the cell's LEF once it is written, until
then from the layout's size in the sign-off record (build/CELL/signoff.json), which the
report's layout line must state too. That line's sign-off sentence is read to its end (DRC
alone, DRC abutted, LVS and how LVS was run): a sentence of another form is refused, not
passed over.

    python3 tests/independent/figures/pfd_check.py --out build/pfd_check [--report reports/thr_pfd.md]

prints every comparison and exits non-zero when a printed figure disagrees. The runs go over
at most THR_JOBS (default 3) ngspice processes of one thread each. The test
tests/test_pfd_bench.py calls measure() and compare() directly."""
import argparse
import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from string import Template

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import figcheck as F  # noqa: E402

ROOT = F.ROOT
FRESH = ROOT / "build" / "fresh"  # what make wrote of the files the repository keeps
REPORT = FRESH / "reports/thr_pfd.md"
PHASES_PS = (-200.0, -10.0, -5.0, 0.0, 5.0, 10.0, 200.0)
# 2 ps, the flow's step too: on the committed report (thr_pfd extracted and the kit-cell PFD,
# mos_tt and mos_ss, the 7 phases) a 1 ps run of this deck moved a width by 0.05 ps at most
# from the flow's 2 ps figures, the peak current by 0.09 %, and took twice as long (1 min 53 s
# against 60 s on 3 processes); --tstep-ps 1 repeats it.
TSTEP_PS = 2.0
# Tolerances. Why each value (first run on the schematic, rerun on the extracted layout: the
# committed report, both corners, against this deck at 1 ps and at 2 ps):
#  - width_ps (UP, DN, UP-DN, minimum pulse, REF->UP, FB->DN), absolute: 0.2 ps. The printed
#    rounding is 0.005 ps; this deck's 1 ps step against the flow's 2 ps moved a width by
#    0.05 ps at most, at 2 ps by 0.006 ps (its own edges and crossings). The nearest wrong
#    figures are far beyond: UP and DN swapped at +-5 ps are 4.0 ps apart or more, UP-DN of
#    the wrong sense at +-5 ps is off by 7.9 ps or more, a delay to the other edge of the
#    output is off by a pulse width (> 240 ps).
#  - gain_table, absolute: 0.0003. The gain recomputed from the printed table, whose values
#    carry 0.005 ps of rounding each over a 400 ps span (1.3e-5 at most), against a gain
#    printed to 4 decimals (5e-5).
#  - gain_subset, absolute: 0.01. The slope over this file's 7 phases against the printed one
#    over every phase within +-200 ps: the curve bends by about 1 ps near 0 (0.0042 apart
#    between the two sets of points, ours at mos_ss). A factor of 2 or a flipped sense is off
#    by 0.5 or 2.
#  - energy, relative: 0.2 %. The printed rounding is 0.001 fJ of >= 100; the trapezoid rule on
#    this deck's points against ngspice's integral on the flow's: 0.007 % at most.
#  - ipeak, relative: 1 %: the max of a sampled current depends on where the time points
#    fall (0.09 % at 1 ps); the min of |I(VDD)| over the cycles is about 0.
#  - a ratio: the sum of its two figures' relative tolerances (a width's 0.2 ps over the
#    figure's own size), and the printed rounding.
TOL_ABS = {"width_ps": 0.2, "gain_table": 0.0003, "gain_subset": 0.01}
TOL = {"energy": 0.002, "ipeak": 0.01}


# ---------------------------------------------------------------- the report
def _cells(row: str) -> list:
    return [c.strip() for c in row.strip().strip("|").split("|")]


FIGURE_LABELS = {"gain, UP-DN per ps of phase": "gain", "right sign at every phase": "sign_ok",
                 "monotonic": "monotonic", "dead zone (ps)": "dead_zone_ps",
                 "minimum pulse at 0 ps (ps)": "min_pulse_ps", "energy per cycle at 0 ps (fJ)": "energy_fj",
                 "peak I(VDD) at 0 ps (uA)": "ipeak_ua", "stuck output": "stuck"}
DEFINITIONS = ("UP and DN widths: 50 % rise to 50 % fall, the mean over the measured cycles",
               "Gain: the least-squares slope of UP-DN against the phase over |phase| <= ",
               "Dead zone: the smallest swept |phase| from which on every swept phase gives UP-DN of the right "
               "sign and at least half the phase",
               "Minimum pulse: at 0 ps, the larger of UP's and DN's mean widths",
               "50 % to 50 %, rising edges",
               "Energy per cycle: VDD x the VDD source's charge over the measured cycles / their count, at 0 ps",
               "Peak I(VDD): the largest |I(VDD)| over the measured cycles at 0 ps",
               "Stuck: an output high where a measured cycle starts or ends, or a pulse as long as a period")


def parse_report(text: str) -> dict:
    """Conditions, netlists and every printed figure of the PFD report (figures as printed text)."""
    head = F._need(r"^# (\S+): tri-state PFD, ours and the kit-cell PFD$", text, "title", re.M)
    ours = F._need(r"^Ours: `([^`]+)` \(\.subckt (\S+)\), ", text, "our netlist", re.M)
    kit = F._need(r"The kit-cell PFD: two (\S+) \(D tied high, CLK on REF / FB, Q on UP / DN\) and one (\S+) "
                  r"driving both RESET_B from UP and DN, .*?\(`([^`]+)/\1\.spice`, `\3/\2\.spice`\)", text,
                  "kit PFD", re.S)
    b = F._need(r"at ([-\d.]+) C, VDD ([\d.]+) V\. REF and FB square waves of ([\d.]+) ps, ([\d.]+) ps ramps "
                r"\(20-80 %\); FB delayed by the phase \(positive: REF leads, UP wider\)\. Load: ([\d.]+) fF on each "
                r"of UP and DN\. (\d+) periods, the first (\d+) left out", text, "bench conditions")
    span = float(F._need(r"over \|phase\| <= ([\d.]+) ps", text, "gain span").group(1))
    at = float(F._need(r"REF->UP at \+([\d.]+) ps and FB->DN at -\1 ps", text, "REF->UP phase").group(1))
    for d in DEFINITIONS:
        if d not in text:
            raise ValueError(f"PFD report: a definition changed (expected {d!r}); re-read it before comparing")
    area = next(r for r in F._table_rows(text, "| | ours | kit PFD | ratio | target | met |") if r[0] == "area (um2)")
    figures = {}
    for corner, label, o, k, ratio, target, met in F._table_rows(text, "| corner | figure | ours | kit PFD |"):
        key = FIGURE_LABELS.get(label)
        if key is None:
            m = re.fullmatch(r"(REF->UP|FB->DN) at ([-+]\d+) ps \(ps\)", label)
            if not m:
                raise ValueError(f"PFD report: unknown figure {label!r}")
            key = "ref_up_ps" if m.group(1) == "REF->UP" else "fb_dn_ps"
            if abs(float(m.group(2))) != at:
                raise ValueError(f"PFD report: {label!r} is not at the stated +-{at:g} ps")
        figures[(corner, key)] = {"ours": o, "kit": k, "ratio": ratio, "target": target, "met": met}
    transfer = {}
    for sect in re.split(r"^## ", text, flags=re.M)[1:]:
        m = re.match(r"Transfer at (\S+)\n", sect)
        if not m:
            continue
        rows = F._table_rows(sect, "| phase (ps) | ours UP (ps) |")
        transfer[m.group(1)] = {float(r[0]): {"ours": dict(zip(("up", "dn", "net"), r[1:4])),
                                              "kit": dict(zip(("up", "dn", "net"), r[4:7]))} for r in rows}
    corners = sorted({c for c, _ in figures})
    if sorted(transfer) != corners:
        raise ValueError(f"PFD report: transfer tables for {sorted(transfer)}, figures for {corners}")
    return {"cell": head.group(1), "netlist": ours.group(1), "subckt": ours.group(2), "flop": kit.group(1),
            "nand": kit.group(2), "kit_dir": kit.group(3), "temp_c": float(b.group(1)), "vdd_v": float(b.group(2)),
            "period_ps": float(b.group(3)), "slew_ps": float(b.group(4)), "load_ff": float(b.group(5)),
            "cycles": int(b.group(6)), "settle": int(b.group(7)), "gain_span_ps": span, "at_ps": at,
            "area": {"ours": area[1], "kit": area[2], "ratio": area[3], "target": area[4], "met": area[5]},
            "figures": figures, "transfer": transfer, "corners": corners, **parse_signoff(text, area[1])}


SIGNOFF_FORM = "Layout: W x H um. Sign-off: DRC alone V, DRC abutted V, LVS match|MISMATCH (how it was run)."


def parse_signoff(text: str, area_ours: str) -> dict:
    """The layout line and its sign-off sentence, read to the line's end (the verdicts as
    printed): none before the layout exists, both once the report prints an area."""
    lay = re.search(r"^Layout: ([\d.]+) x ([\d.]+) um\. Sign-off: (.*)$", text, re.M)
    if area_ours == "no layout yet":
        if lay or re.search(r"Sign-off: ", text):
            raise ValueError("PFD report: no layout in the area row, but a layout line or sign-off sentence")
        return {"layout": None, "signoff": None}
    if not lay:
        raise ValueError(f"PFD report: an area ({area_ours}) but no layout line ({SIGNOFF_FORM})")
    so = re.fullmatch(r"DRC alone (.+?), DRC abutted (.+?), LVS (match|MISMATCH) \(([^()]+)\)\.", lay.group(3))
    if not so:
        raise ValueError(f"PFD report: the sign-off sentence {lay.group(3)!r} is not of the form {SIGNOFF_FORM!r}")
    return {"layout": {"width": lay.group(1), "height": lay.group(2)},
            "signoff": {"drc": so.group(1), "drc_abut": so.group(2), "lvs": so.group(3), "lvs_how": so.group(4)}}


def path_of(printed: str) -> Path:
    p = Path(printed)
    return p if p.is_absolute() else ROOT / p


# ---------------------------------------------------------------- the netlists
def kit_pfd(rep: dict) -> tuple:
    """The kit-cell PFD wired here: .include lines of the two extracted kit cells, and the
    three instances between the deck's nets."""
    d = path_of(rep["kit_dir"])
    flop_nl, nand_nl = d / f"{rep['flop']}.spice", d / f"{rep['nand']}.spice"
    lines = []
    for name, clk, q, qn in (("Xkit_up", "ref", "up", "kit_up_n"), ("Xkit_dn", "fb", "dn", "kit_dn_n")):
        lines.append(F.instance(name, flop_nl, rep["flop"], {"CLK": clk, "D": "vsupply", "RESET_B": "kit_rstb",
                                                             "Q": q, "Q_N": qn, "VDD": "vsupply", "VSS": "0"}))
    lines.append(F.instance("Xkit_nand", nand_nl, rep["nand"], {"A": "up", "B": "dn", "Y": "kit_rstb",
                                                               "VDD": "vsupply", "VSS": "0"}))
    return [flop_nl, nand_nl], "\n".join(lines)


def our_pfd(rep: dict) -> tuple:
    """Ours (the netlist the report names)."""
    nl = path_of(rep["netlist"])
    return [nl], F.instance("Xours", nl, rep["subckt"], {"REF": "ref", "FB": "fb", "UP": "up", "DN": "dn",
                                                        "VDD": "vsupply", "VSS": "0"})


def jobs() -> int:
    """THR_JOBS (default 3): at most that many ngspice runs at once."""
    v = os.environ.get("THR_JOBS") or "3"
    if not v.isdigit() or int(v) < 1:
        raise ValueError(f"THR_JOBS={v!r}: a whole number of processes, at least 1")
    return int(v)


# ---------------------------------------------------------------- one run
def pwl(first_ps: float, n: int, rep: dict) -> str:
    """n rising edges from first_ps on, one a period, 50 % duty at the 50 % points."""
    ramp, half, vdd = rep["slew_ps"] / 0.6, rep["period_ps"] / 2, rep["vdd_v"]
    pts = ["0 0"]
    for k in range(n):
        t = first_ps + k * rep["period_ps"]
        pts += [f"{t:.4f}p 0", f"{t + ramp:.4f}p {vdd:g}", f"{t + half:.4f}p {vdd:g}", f"{t + half + ramp:.4f}p 0"]
    return " ".join(pts)


def read_wave(path: Path) -> dict:
    lines = path.read_text().splitlines()
    names = lines[0].split()
    cols = {n: [] for n in names}
    for ln in lines[1:]:
        for n, v in zip(names, ln.split()):
            cols[n].append(float(v))
    return {"t": cols[names[0]], "ref": cols["v(ref)"], "fb": cols["v(fb)"], "up": cols["v(up)"],
            "dn": cols["v(dn)"], "i": cols[next(n for n in names if n.lower().startswith("i(vsupply") or
                                                 n.lower() == "vsupply#branch")]}


def crossings(t: list, v: list, level: float, rising: bool) -> list:
    out = []
    for i in range(len(t) - 1):
        a, b = v[i] - level, v[i + 1] - level
        if (a < 0 <= b) if rising else (a > 0 >= b):
            out.append(t[i] + (t[i + 1] - t[i]) * (-a) / (b - a))
    return out


def value_at(t: list, v: list, x: float) -> float:
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= x:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return v[lo]
    return v[lo] + (v[hi] - v[lo]) * (x - t[lo]) / (t[hi] - t[lo])


def integral(t: list, v: list, a: float, b: float) -> float:
    pts = [(a, value_at(t, v, a))] + [(x, y) for x, y in zip(t, v) if a < x < b] + [(b, value_at(t, v, b))]
    return sum((x1 - x0) * (y0 + y1) / 2 for (x0, y0), (x1, y1) in zip(pts, pts[1:]))


def simulate(rep: dict, corner: str, includes: list, dut: str, phase: float, run_dir: Path) -> dict:
    """One phase: the pulses of each measured cycle, energy and peak supply current over them."""
    P, vdd, n = rep["period_ps"], rep["vdd_v"], rep["cycles"]
    t0 = P  # this deck's own start: a period of both inputs low first
    ref_first, fb_first = t0, t0 + phase
    # one edge more than the measured cycles: the last cycle ends where the next one's first
    # edge crosses 50 %, as every other cycle does
    tstop = max(ref_first, fb_first) + n * P + rep["slew_ps"] / 0.6 + 10 * TSTEP_PS
    run_dir = Path(run_dir)
    wave = "wave.txt"
    deck = Template((HERE / "pfd_edges.sp").read_text()).substitute(
        corner=corner, temp_c=f"{rep['temp_c']:g}", vdd_v=f"{vdd:g}",
        includes="\n".join(f".include {Path(p).resolve()}" for p in includes), dut=dut,
        load_ff=f"{rep['load_ff']:g}", ref_pwl=pwl(ref_first, n + 1, rep), fb_pwl=pwl(fb_first, n + 1, rep),
        tstep_ps=f"{TSTEP_PS:g}", tstop_ps=f"{tstop:g}", wave=wave)
    F.ngspice(deck, run_dir, "pfd")
    w = read_wave(run_dir / wave)
    t, half = w["t"], vdd / 2
    ref_r, fb_r = crossings(t, w["ref"], half, True), crossings(t, w["fb"], half, True)
    if len(ref_r) != n + 1 or len(fb_r) != n + 1:
        raise RuntimeError(f"{run_dir}: {len(ref_r)} REF and {len(fb_r)} FB edges, not {n + 1}")
    starts = [min(a, b) for a, b in zip(ref_r, fb_r)]
    edges = {o: (crossings(t, w[o], half, True), crossings(t, w[o], half, False)) for o in ("up", "dn")}
    cycles, stuck = [], []
    for k in range(rep["settle"], n):
        s, e = starts[k], starts[k + 1]
        c = {"k": k}
        for o, inp in (("up", ref_r), ("dn", fb_r)):
            lo_s, lo_e = value_at(t, w[o], s), value_at(t, w[o], e)
            rises = [x for x in edges[o][0] if s <= x < e]
            falls = [x for x in edges[o][1] if rises and x > rises[0]]
            width = (falls[0] - rises[0]) * 1e12 if rises and falls else None
            if lo_s > half or lo_e > half or width is None or width >= P or (falls and falls[0] >= e):
                stuck.append(f"{o} cycle {k}: {lo_s:.3f} V at its start, {lo_e:.3f} V at its end, pulse {width}")
            c[o] = width
            c[f"{o}_delay"] = (rises[0] - inp[k]) * 1e12 if rises else None
        cycles.append(c)
    a, b = starts[rep["settle"]], starts[n]
    charge = -integral(t, w["i"], a, b)
    window = [abs(i) for x, i in zip(t, w["i"]) if a <= x <= b]
    out = {"phase": phase, "stuck": stuck, "cycles": cycles,
           "energy_fj": charge * vdd / (n - rep["settle"]) * 1e15, "ipeak_ua": max(window) * 1e6,
           "iabs_min_ua": min(window) * 1e6}
    if not stuck:
        for o in ("up", "dn"):
            out[o] = sum(c[o] for c in cycles) / len(cycles)
            out[f"{o}_delay"] = sum(c[f"{o}_delay"] for c in cycles) / len(cycles)
        out["net"] = out["up"] - out["dn"]
    return out


def measure(run_root: Path, text: str = None, phases=PHASES_PS) -> dict:
    """Every side, corner and phase the check re-measures: {side: {corner: {phase: run}}},
    sides ours and kit. The kit PFD's runs, the longest, go first."""
    F.kit()
    rep = parse_report(text or REPORT.read_text())
    run_root = Path(run_root)
    run_root.mkdir(parents=True, exist_ok=True)
    sides = {"kit": kit_pfd(rep), "ours": our_pfd(rep)}
    for s, (inc, _) in sides.items():
        for p in inc:
            if not Path(p).is_file():
                raise FileNotFoundError(f"{p} is missing (the report's {s} netlist)")
    runs = {(s, c, ph): (rep, c, inc, dut, ph, run_root / s / c / f"p{ph:g}")
            for s, (inc, dut) in sides.items() for c in rep["corners"] for ph in phases}
    with ThreadPoolExecutor(jobs()) as pool:
        futs = {k: pool.submit(simulate, *j) for k, j in runs.items()}
        done = {k: f.result() for k, f in futs.items()}
    out = {}
    for (s, c, ph), r in done.items():
        out.setdefault(s, {}).setdefault(c, {})[ph] = r
    (run_root / "measured.json").write_text(json.dumps({s: {c: {f"{p:g}": r for p, r in d.items()}
                                                            for c, d in x.items()} for s, x in out.items()},
                                                       indent=1) + "\n")
    return out


# ---------------------------------------------------------------- own definitions
def slope(xs, ys) -> float:
    mx, my = sum(xs) / len(xs), sum(ys) / len(ys)
    return sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sum((x - mx) ** 2 for x in xs)


def right_sign(p: float, net: float) -> bool:
    return net > 0 if p > 0 else net < 0


def dead_zone_of(table: dict):
    """The smallest |phase| (nonzero) from which on every point has the right sign and at
    least half the phase's magnitude; None when the largest fails."""
    best = None
    for a in sorted({abs(p) for p in table if p}, reverse=True):
        if all(right_sign(p, n) and abs(n) >= abs(p) / 2 for p, n in table.items() if abs(p) == a):
            best = a
        else:
            break
    return best


def lef_area(lef: Path, macro: str) -> float:
    w, h = lef_size(lef, macro)
    return w * h


def lef_size(lef: Path, macro: str) -> tuple:
    text = lef.read_text()
    m = re.search(rf"^MACRO {re.escape(macro)}\s*$(.*?)^END {re.escape(macro)}\s*$", text, re.M | re.S)
    if not m:
        raise ValueError(f"{lef}: no MACRO {macro}")
    s = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", m.group(1), re.M)
    if not s:
        raise ValueError(f"{lef}: MACRO {macro} has no SIZE")
    return float(s.group(1)), float(s.group(2))


def within(printed: float, measured: float, tol: float) -> bool:
    return abs(printed - measured) <= tol


def _num(s: str) -> float:
    return float(re.match(r"[-+]?[\d.]+", s).group(0))


# ---------------------------------------------------------------- comparisons
def compare(meas: dict, text: str = None) -> list:
    rep = parse_report(text or REPORT.read_text())
    out, tw = [], TOL_ABS["width_ps"]
    at = rep["at_ps"]
    for c in rep["corners"]:
        for side in ("ours", "kit"):
            if not {at, -at, 0.0} <= set(meas[side].get(c, {})):
                raise ValueError(f"PFD report: REF->UP at +{at:g} ps, FB->DN at -{at:g} ps and the pulse at 0 ps, "
                                 f"but this check simulated {sorted(meas[side].get(c, {}))} at {c}")
        got = {}
        for side in ("ours", "kit"):
            m = meas[side][c]
            table = {p: _num(r[side]["net"]) for p, r in rep["transfer"][c].items()}
            base = f"pfd.{c}.{side}"
            for ph, r in m.items():
                printed = rep["transfer"][c].get(ph)
                F.check(out, f"{base}.transfer.{ph:g}.row", printed is not None, None, ph, "the phase is printed")
                if printed is None or r["stuck"]:
                    continue
                for key in ("up", "dn", "net"):
                    F.check(out, f"{base}.transfer.{ph:g}.{key}", within(_num(printed[side][key]), r[key], tw),
                            printed[side][key], r[key], f"within {tw:g} ps")
            stuck = [s for r in m.values() for s in r["stuck"]]
            fig = {k: rep["figures"][(c, k)][side] for k in ("gain", "sign_ok", "monotonic", "dead_zone_ps",
                                                             "min_pulse_ps", "ref_up_ps", "fb_dn_ps", "energy_fj",
                                                             "ipeak_ua", "stuck")}
            F.check(out, f"{base}.stuck", fig["stuck"] == ("yes" if stuck else "no"), fig["stuck"],
                    stuck[:1] or "no", "outputs low at every cycle's ends, every pulse shorter than a period")
            if stuck:
                continue
            # from the printed table, with this file's definitions
            span = {p: n for p, n in table.items() if abs(p) <= rep["gain_span_ps"]}
            g_table = slope(list(span), list(span.values()))
            F.check(out, f"{base}.gain.table", within(float(fig["gain"]), g_table, TOL_ABS["gain_table"]),
                     fig["gain"], g_table, "the printed table's least-squares slope")
            inside = {p: r["net"] for p, r in m.items() if abs(p) <= rep["gain_span_ps"]}
            g_meas = slope(list(inside), list(inside.values()))
            F.check(out, f"{base}.gain", within(float(fig["gain"]), g_meas, TOL_ABS["gain_subset"]), fig["gain"],
                    g_meas, f"slope over {len(inside)} phases simulated here, within {TOL_ABS['gain_subset']:g}")
            sign = all(right_sign(p, n) for p, n in table.items() if p) and \
                all(right_sign(p, r["net"]) for p, r in m.items() if p)
            F.check(out, f"{base}.sign_ok", fig["sign_ok"] == ("yes" if sign else "no"), fig["sign_ok"], sign,
                    "the printed table and the phases simulated here")
            order = sorted(table)
            mono = all(table[b] >= table[a] for a, b in zip(order, order[1:]))
            F.check(out, f"{base}.monotonic", fig["monotonic"] == ("yes" if mono else "no"), fig["monotonic"], mono,
                    "the printed table")
            dz = dead_zone_of(table)
            dz_ok = fig["dead_zone_ps"].startswith(">") if dz is None else F.rounds_to(fig["dead_zone_ps"], dz)
            F.check(out, f"{base}.dead_zone_ps", dz_ok, fig["dead_zone_ps"], dz, "the printed table")
            z = m[0.0]
            big, which = (z["up"], "UP") if z["up"] >= z["dn"] else (z["dn"], "DN")
            mp = re.fullmatch(r"([\d.]+) \((UP|DN)\)", fig["min_pulse_ps"])
            F.check(out, f"{base}.min_pulse_ps", bool(mp) and within(float(mp.group(1)), big, tw), fig["min_pulse_ps"],
                    big, f"the larger of UP and DN at 0 ps, within {tw:g} ps")
            if abs(z["up"] - z["dn"]) > 2 * tw:  # where they stand apart the printed one must be the larger
                F.check(out, f"{base}.min_pulse_of", bool(mp) and mp.group(2) == which, fig["min_pulse_ps"], which,
                        "the larger of the two")
            F.check(out, f"{base}.ref_up_ps", within(float(fig["ref_up_ps"]), m[at]["up_delay"], tw),
                    fig["ref_up_ps"], m[at]["up_delay"], f"REF->UP at +{at:g} ps, within {tw:g} ps")
            F.check(out, f"{base}.fb_dn_ps", within(float(fig["fb_dn_ps"]), m[-at]["dn_delay"], tw),
                    fig["fb_dn_ps"], m[-at]["dn_delay"], f"FB->DN at -{at:g} ps, within {tw:g} ps")
            F.check(out, f"{base}.energy_fj", F.agrees(float(fig["energy_fj"]), z["energy_fj"], TOL["energy"]),
                    fig["energy_fj"], z["energy_fj"], f"within {TOL['energy']:.1%}")
            F.check(out, f"{base}.ipeak_ua", F.agrees(float(fig["ipeak_ua"]), z["ipeak_ua"], TOL["ipeak"]),
                    fig["ipeak_ua"], z["ipeak_ua"], f"within {TOL['ipeak']:.1%}")
            got[side] = {"min_pulse_ps": big, "ref_up_ps": m[at]["up_delay"], "fb_dn_ps": m[-at]["dn_delay"],
                         "energy_fj": z["energy_fj"], "ipeak_ua": z["ipeak_ua"], "gain": g_meas, "gain_table": g_table,
                         "dead_zone_ps": dz, "sign_ok": sign, "monotonic": mono, "stuck": bool(stuck)}
        if len(got) < 2:
            continue
        o, k = got["ours"], got["kit"]
        for key, tol in (("min_pulse_ps", None), ("ref_up_ps", None), ("fb_dn_ps", None), ("energy_fj", "energy"),
                         ("ipeak_ua", "ipeak"), ("gain", None), ("dead_zone_ps", None)):
            f = rep["figures"][(c, key)]
            if o[key] is None or k[key] is None:
                F.check(out, f"pfd.{c}.ratio.{key}", f["ratio"] == "-", f["ratio"], "-", "no ratio of a missing figure")
                continue
            r = o[key] / k[key]
            if key == "gain":
                rt = TOL_ABS["gain_subset"] * (1 / o[key] + 1 / k[key])
            elif key == "dead_zone_ps":
                rt = 0.0005
            elif tol:
                rt = 2 * TOL[tol]
            else:
                rt = tw / o[key] + tw / k[key]
            F.check(out, f"pfd.{c}.ratio.{key}", F.agrees(float(f["ratio"]), r, rt + 0.0005 / r), f["ratio"], r,
                    f"ours / kit within {rt:.2%} and the printed rounding")
        for key in ("gain", "sign_ok", "monotonic", "dead_zone_ps", "min_pulse_ps", "ref_up_ps", "energy_fj", "stuck"):
            f = rep["figures"][(c, key)]
            tgt = f["target"]
            if key == "gain":
                lo, hi = (float(x) for x in tgt.split(".."))
                ok = lo <= o["gain_table"] <= hi
            elif key in ("sign_ok", "monotonic"):
                ok = tgt == "yes" and o[key]
            elif key == "stuck":
                ok = tgt == "no" and not o[key]
            elif key == "dead_zone_ps":
                ok = o[key] is not None and o[key] <= float(re.fullmatch(r"<= ([\d.]+) ps", tgt).group(1))
            else:
                lim = float(re.fullmatch(r"<= ([\d.]+) x kit", tgt).group(1))
                ok = o[key] / k[key] <= lim
            F.check(out, f"pfd.{c}.met.{key}", f["met"] == ("yes" if ok else "no"), f["met"], ok,
                    "the measured figures against the printed target")
    compare_area(out, rep)
    return out


def layout_size(cell: str):
    """(width, height, source) of our layout: the cell's LEF SIZE once it is written, until
    then the sign-off record's; None when neither exists."""
    lef = FRESH / "cells" / cell / f"{cell}.lef"
    if lef.is_file():
        w, h = lef_size(lef, cell)
        return w, h, str(lef.relative_to(ROOT))
    record = ROOT / "build" / cell / "signoff.json"
    if record.is_file():
        so = json.loads(record.read_text())
        for k in ("width_um", "height_um"):
            if not isinstance(so.get(k), (int, float)):
                raise ValueError(f"{record}: field {k} = {so.get(k)!r}: must be a number (um)")
        return so["width_um"], so["height_um"], str(record.relative_to(ROOT))
    return None


def compare_area(out: list, rep: dict):
    """The kit's area from the kit LEF; ours and the layout line from layout_size()."""
    a = rep["area"]
    kit_lef = F.kit() / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
    kit_sum = sum(lef_area(kit_lef, x) for x in (rep["flop"], rep["flop"], rep["nand"]))
    F.check(out, "pfd.area.kit", F.rounds_to(a["kit"].split()[0], kit_sum), a["kit"], kit_sum, "the kit LEF's SIZEs")
    size = layout_size(rep["cell"])
    if a["ours"] == "no layout yet":
        F.check(out, "pfd.area.ours", size is None, a["ours"], size and size[2],
                "no layout: no LEF, no sign-off record")
        F.check(out, "pfd.area.met", a["met"] == "open", a["met"], "open", "no layout: open")
        return
    if size is None:
        F.check(out, "pfd.area.ours", False, a["ours"], None, "an area printed, but no LEF and no sign-off record")
        return
    w, h, src = size
    ours = w * h
    F.check(out, "pfd.area.ours", F.rounds_to(a["ours"], ours), a["ours"], ours, f"width x height of {src}")
    F.check(out, "pfd.area.ratio", F.rounds_to(a["ratio"], ours / kit_sum), a["ratio"], ours / kit_sum, "rounded")
    lim = float(re.fullmatch(r"<= ([\d.]+) x kit", a["target"]).group(1))
    F.check(out, "pfd.area.met", a["met"] == ("yes" if ours / kit_sum <= lim else "no"), a["met"], ours / kit_sum,
            "against the printed target")
    for key, v in (("width", w), ("height", h)):
        F.check(out, f"pfd.layout.{key}", F.rounds_to(rep["layout"][key], v), rep["layout"][key], v, src)


def main():
    global TSTEP_PS
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--out", required=True)
    ap.add_argument("--report", default=str(REPORT))
    ap.add_argument("--tstep-ps", type=float, default=TSTEP_PS, help=f"the transient's step (default {TSTEP_PS:g})")
    a = ap.parse_args()
    TSTEP_PS = a.tstep_ps
    text = Path(a.report).read_text()
    checks = compare(measure(Path(a.out), text), text)
    for c in checks:
        m = c["measured"]
        m = f"{m:.4f}" if isinstance(m, float) else m
        print(f"{'ok  ' if c['ok'] else 'FAIL'} {c['id']}: printed {c['printed']}, measured {m} ({c['how']})")
    bad = [c["id"] for c in checks if not c["ok"]]
    if bad:
        sys.exit(f"pfd_check: {len(bad)} figure(s) disagree: {', '.join(bad)}")


if __name__ == "__main__":
    main()
