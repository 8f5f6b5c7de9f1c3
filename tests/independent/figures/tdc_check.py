"""Independent re-measurement of every figure reports/tdc_line.md prints, and the comparison
of the printed figures with it. Shares no code with flow/: its own deck (tdc_edges.sp beside
this file), its own parser of the report, of the Magic netlists and of the DEF; it flattens
the routed block's top level into the deck (the flow adds the taps to the block's ports
instead), finds the taps by its own walk along the line, times every tap from the input edge and
reads each edge's sense from the node's level before the edges (the flow asks ngspice for
stage delays of known senses). The ngspice runner and the markdown/compare helpers are
figcheck.py's (also independent of flow/).

    python3 tests/independent/figures/tdc_check.py --out build/tdc_check

prints every comparison and exits non-zero when a printed figure disagrees. The test
tests/test_tdc_line.py calls measure() and compare() directly."""
import argparse
import json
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
REPORT = FRESH / "reports/tdc_line.md"
BUILD = ROOT / "build/tdc_line"
TOP = "thr_tdc_line"
# 0.25 ps: half the flow's step; the crossing times move by < 0.02 ps between 1 ps and
# 0.1 ps steps on these lines (first run), 0.05 % of a 40 ps stage.
TSTEP_PS = 0.25

# Tolerances. Why each value:
#  - delay (stage delays, mean tpLH/tpHL, LSB, the floor), relative: 0.1 %. The printed
#    rounding is 0.005 ps of >= 30 ps (0.02 %); this deck's step and crossing method differ
#    from the flow's by < 0.05 %. A swapped edge moves a stage delay by its tpLH - tpHL,
#    0.7 % at the least on the lines of the first run (kit line, mos_tt, stage 3); the
#    planted swapped-edge case picks the largest and checks it is past this tolerance.
#  - ratio (LSB over the kit line's, LSB over the floor), relative: the sum of its two
#    figures' tolerances, 0.2 %.
#  - mismatch, absolute, as a fraction: 0.0005 (0.05 % of the LSB). The mismatch is a
#    difference of two means: each mean's error (0.05 % of the LSB at most) adds once. The
#    printed rounding is 0.005 %. The mismatch of the first run is >= 0.8 %: x2 or x0.5 is
#    far past it.
TOL = {"delay": 0.001, "ratio": 0.002}
TOL_ABS = {"mismatch": 0.0005}


# ---------------------------------------------------------------- the report
def _cells(row: str) -> list:
    return [c.strip() for c in row.strip().strip("|").split("|")]


def parse_report(text: str) -> dict:
    """Conditions and every printed figure of reports/tdc_line.md (figures as printed text)."""
    F._need(rf"^# TDC delay line: {TOP}$", text, "title", re.M)
    line = F._need(r"^`in` -> (\d+) x (\S+)(?: \([^)]*\))? -> `out` \(block/thr_tdc_line\.v\), beside the same "
                   r"netlist of (\d+) x (\S+)\.", text, "lines", re.M)
    tap = F._need(r"carries a ([\d.]+) fF capacitor to ground", text, "tap load")
    edges = F._need(r"^Edges: one rising and, ([\d.]+) ps later, one falling edge on `in`, 20-80 % ([\d.]+) ps; "
                    r"([-\d.]+) C, VDD ([\d.]+) V\.", text, "edges", re.M)
    middle = F._need(r"over the middle \w+ stages \((\d+)\.\.(\d+);", text, "middle stages")
    target = F._need(r"^Target: LSB <= ([\d.]+) x the kit line's, rise/fall mismatch <= ([\d.]+) %, at every "
                     r"corner\.$", text, "targets", re.M)
    floor_cell = F._need(r"the FO1 stage delay of (\S+) post-layout", text, "floor cell").group(1)
    placement = {r[0]: {"ours": r[1], "kit": r[2]} for r in F._table_rows(text, "| figure | ours (")}
    figures = {}
    for r in F._table_rows(text, "| corner | line | mean tpLH |"):
        side = "ours" if r[1].startswith("ours") else "kit"
        figures[(r[0], side)] = {"tplh": r[2].removesuffix(" ps"), "tphl": r[3].removesuffix(" ps"),
                                 "lsb": r[4].removesuffix(" ps"), "ratio": r[5], "mismatch_pct": r[6].removesuffix(" %"),
                                 "over_floor": r[7], "met": r[8]}
    stage_rows = F._table_rows(text, "| corner | line | edge |")
    header = _cells(next(ln for ln in text.splitlines() if ln.startswith("| corner | line | edge |")))
    stage_numbers = [int(h.split()[1]) for h in header[3:]]
    stages = {}
    for r in stage_rows:
        side = "ours" if r[1].startswith("ours") else "kit"
        stages[(r[0], side, r[2])] = dict(zip(stage_numbers, r[3:]))
    floor = {r[0]: {"tplh": r[1].removesuffix(" ps"), "tphl": r[2].removesuffix(" ps"), "lsb": r[3].removesuffix(" ps")}
             for r in F._table_rows(text, "| corner | mean tpLH | mean tpHL | FO1")}
    return {"stages": int(line.group(1)), "cell": {"ours": line.group(2), "kit": line.group(4)},
            "tap_load_ff": float(tap.group(1)), "gap_ps": float(edges.group(1)), "slew_ps": float(edges.group(2)),
            "temp_c": float(edges.group(3)), "vdd_v": float(edges.group(4)),
            "first": int(middle.group(1)), "last": int(middle.group(2)),
            "target_lsb_ratio": float(target.group(1)), "target_mismatch": float(target.group(2)) / 100,
            "floor_cell": floor_cell, "placement": placement, "figures": figures, "stage_ps": stages,
            "stage_numbers": stage_numbers, "floor": floor, "corners": sorted(floor)}


# ---------------------------------------------------------------- the netlists
def subckt(text: str, name: str) -> str:
    return F._need(rf"^\.subckt\s+{re.escape(name)}\b.*?^\.ends\b.*?$", text, f".subckt {name}", re.M | re.S | re.I).group(0)


def walk_line(netlist: Path, cell: str, n: int) -> list:
    """The nets of taps 1..n: from in, the one instance of cell with A on the net; its Y is
    the next tap. The top-level X lines, read here; ports from the cell's .subckt."""
    text = netlist.read_text().replace("\n+", " ")
    body = subckt(text, TOP)
    pins = F.ports(netlist, cell)
    stages = []
    for ln in body.splitlines():
        w = ln.split()
        if w and w[0][0] in "Xx" and w[-1] == cell:
            stages.append(dict(zip(pins, w[1:-1])))
    if len(stages) != n:
        raise ValueError(f"{netlist}: {len(stages)} x {cell} at the top level, not {n}")
    taps, net = [], "in"
    for k in range(n):
        nxt = [s for s in stages if s["A"] == net]
        if len(nxt) != 1:
            raise ValueError(f"{netlist}: {len(nxt)} stages driven from {net}")
        net = nxt[0]["Y"]
        taps.append(net)
    return taps


def flatten_top(netlist: Path, taps: list, dst: Path) -> str:
    """The block's top-level body as deck lines (X and C only), nets renamed: in -> in, the
    taps -> t1..tN (the last is out), VDD -> vdd, VSS -> 0, others prefixed; the cells'
    subcircuits written to dst for .include. Returns the deck lines."""
    text = netlist.read_text().replace("\n+", " ")
    top = subckt(text, TOP)
    dst.write_text(text.replace(top, "") + "\n")
    rename = {"in": "in", "VDD": "vdd", "VSS": "0", **{t: f"t{k}" for k, t in enumerate(taps, 1)}}

    def node(n):
        return rename.get(n, f"blk_{n}")
    out = []
    for ln in top.splitlines()[1:-1]:
        w = ln.split()
        if not w or w[0].startswith("*"):
            continue
        if w[0][0] in "Xx":
            nets = [x for x in w[1:-1] if "=" not in x]
            out.append(" ".join([f"Xblk_{w[0][1:]}", *map(node, nets), w[-1]]))
        elif w[0][0] in "Cc" and len(w) == 4:
            out.append(f"Cblk_{w[0][1:]} {node(w[1])} {node(w[2])} {w[3]}")
        else:
            raise ValueError(f"{netlist}: top-level line not read here: {ln}")
    return "\n".join(out)


def simulate(rep: dict, corner: str, includes: list, line: str, tap_load_ff: float, run_dir: Path) -> dict:
    """Stage delays (ps) of stages 1..N, each with its output edge's sense, for both input edges."""
    n = rep["stages"]
    nodes = ["in"] + [f"t{k}" for k in range(1, n + 1)]
    # each node's crossing timed from in's crossing of the same edge: ngspice prints 6
    # digits, 0.01 ps of an absolute time past 1 ns but 0.001 ps of a latency below 1 ns
    meas = [f".meas tran x_{nd}_{c} TRIG v(in) VAL={{supply/2}} CROSS={c} TARG v({nd}) VAL={{supply/2}} CROSS={c}"
            for nd in nodes[1:] for c in (1, 2)]
    meas += [f".meas tran lv_{nd} FIND v({nd}) AT={{tedge/2}}" for nd in nodes[1:]]
    loads = "\n".join(f"Cflop{k} t{k} 0 {tap_load_ff:g}f" for k in range(1, n + 1)) if tap_load_ff else ""
    deck = Template((HERE / "tdc_edges.sp").read_text()).substitute(
        corner=corner, includes="\n".join(f".include {Path(p).resolve()}" for p in includes),
        temp_c=f"{rep['temp_c']:g}", vdd_v=f"{rep['vdd_v']:g}", slew_ps=f"{rep['slew_ps']:g}",
        gap_ps=f"{rep['gap_ps']:g}", taploads=loads, line=line, crossings="\n".join(meas),
        tstep_ps=f"{TSTEP_PS:g}", tstop_ps=f"{2 * rep['gap_ps'] + 300:g}")
    v = F.ngspice(deck, run_dir, "tdc")
    out = []
    for k in range(1, n + 1):
        prev, this = nodes[k - 1], nodes[k]
        low_before = v[f"lv_{this}"] < rep["vdd_v"] / 2
        for c in (1, 2):
            d = (v[f"x_{this}_{c}"] - (v[f"x_{prev}_{c}"] if prev != "in" else 0.0)) * 1e12
            rises = low_before if c == 1 else not low_before
            out.append({"stage": k, "edge_in": c, "rises": rises, "delay_ps": d})
    return {"stages": out}


def summary(sim: dict, first: int, last: int) -> dict:
    mid = [s for s in sim["stages"] if first <= s["stage"] <= last]
    lh = [s["delay_ps"] for s in mid if s["rises"]]
    hl = [s["delay_ps"] for s in mid if not s["rises"]]
    lsb = sum(lh + hl) / len(lh + hl)
    return {"tplh": sum(lh) / len(lh), "tphl": sum(hl) / len(hl), "lsb": lsb,
            "mismatch": abs(sum(lh) / len(lh) - sum(hl) / len(hl)) / lsb, "n_lh": len(lh), "n_hl": len(hl),
            "by_stage": {(s["stage"], "rise" if s["rises"] else "fall"): s["delay_ps"] for s in mid}}


def def_facts(def_path: Path) -> dict:
    text = def_path.read_text()
    dbu = int(F._need(r"UNITS DISTANCE MICRONS (\d+)", text, "DEF units").group(1))
    x0, y0, x1, y1 = (int(v) / dbu for v in F._need(r"DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)", text,
                                                      "DIEAREA").groups())
    comps = re.findall(r"^\s+- \S+ (\S+) .*?\+ (?:PLACED|FIXED)", text, re.M)
    counts = {}
    for m in comps:
        counts[m] = counts.get(m, 0) + 1
    pins = re.findall(r"^\s+- (\S+) \+ NET", text[text.index("\nPINS"):], re.M)
    return {"die": (x1 - x0, y1 - y0), "masters": counts, "pins": pins}


def measure(run_root: Path, text: str = None) -> dict:
    """Everything the report prints, measured here (the report read only for its conditions)."""
    F.kit()
    rep = parse_report(text or REPORT.read_text())
    run_root = Path(run_root)
    run_root.mkdir(parents=True, exist_ok=True)
    corners = {c: c for c in rep["corners"]}
    jobs, facts = {}, {}
    for side in ("ours", "kit"):
        netlist = BUILD / side / "extract" / f"{TOP}.spice"
        if not netlist.is_file():
            raise FileNotFoundError(f"{netlist} is missing (run make tdc_line first)")
        taps = walk_line(netlist, rep["cell"][side], rep["stages"])
        cells = run_root / f"{side}_cells.spice"
        line = flatten_top(netlist, taps, cells)
        caps = F.top_level_caps(netlist, TOP)
        facts[side] = {"taps": taps, "tap_c": [caps.get(t, 0.0) for t in taps],
                       **def_facts(BUILD / side / f"{TOP}.def")}
        for c in corners:
            jobs[(side, c)] = (simulate, rep, c, [cells], line, rep["tap_load_ff"], run_root / f"{side}_{c}")
    floor_nl = BUILD / "floor" / "extract" / f"{rep['floor_cell']}.spice"
    if not floor_nl.is_file():
        raise FileNotFoundError(f"{floor_nl} is missing (run make tdc_line first)")
    nodes = ["in"] + [f"t{k}" for k in range(1, rep["stages"] + 1)]
    chain = "\n".join(F.instance(f"Xfo1_{k}", floor_nl, rep["floor_cell"],
                                 {"A": nodes[k - 1], "Y": nodes[k], "VDD": "vdd", "VSS": "0"})
                      for k in range(1, rep["stages"] + 1))
    for c in corners:
        jobs[("floor", c)] = (simulate, rep, c, [floor_nl], chain, 0.0, run_root / f"floor_{c}")
    with ThreadPoolExecutor(F.MAX_NGSPICE) as pool:
        futures = {k: pool.submit(j[0], *j[1:]) for k, j in jobs.items()}
        sims = {k: f.result() for k, f in futures.items()}
    out = {"facts": facts, "sims": {}}
    for (side, c), sim in sims.items():
        out["sims"].setdefault(side, {})[c] = summary(sim, rep["first"], rep["last"])
    (run_root / "measured.json").write_text(json.dumps(
        {"facts": facts, "sims": {s: {c: {k: v for k, v in x.items() if k != "by_stage"} for c, x in d.items()}
                                  for s, d in out["sims"].items()}}, indent=1) + "\n")
    return out


# ---------------------------------------------------------------- comparisons
def within(printed: float, measured: float, tol_abs: float) -> bool:
    """A printed figure against its independent measurement: |printed - measured| <= tol_abs."""
    return abs(printed - measured) <= tol_abs


def compare(meas: dict, text: str = None) -> list:
    rep = parse_report(text or REPORT.read_text())
    out = []
    td, tr, tm = TOL["delay"], TOL["ratio"], TOL_ABS["mismatch"]
    sims, facts = meas["sims"], meas["facts"]
    for c in rep["corners"]:
        for side in ("ours", "kit"):
            p, m = rep["figures"][(c, side)], sims[side][c]
            base = f"tdc_line.{c}.{side}"
            F.check(out, f"{base}.count", (m["n_lh"], m["n_hl"]) == ((rep["last"] - rep["first"] + 1),) * 2,
                    (rep["last"] - rep["first"] + 1,) * 2, (m["n_lh"], m["n_hl"]), "as many of each edge")
            for key in ("tplh", "tphl", "lsb"):
                F.check(out, f"{base}.{key}", F.agrees(float(p[key]), m[key], td), p[key], m[key], f"within {td:.1%}")
            F.check(out, f"{base}.mismatch", within(float(p["mismatch_pct"]) / 100, m["mismatch"], tm),
                    p["mismatch_pct"], 100 * m["mismatch"], f"within {100 * tm:g} % of the LSB")
            ratio = m["lsb"] / sims["kit"][c]["lsb"]
            F.check(out, f"{base}.ratio", F.agrees(float(p["ratio"]), ratio, tr), p["ratio"], ratio, f"within {tr:.1%}")
            over = m["lsb"] / sims["floor"][c]["lsb"]
            F.check(out, f"{base}.over_floor", F.agrees(float(p["over_floor"]), over, tr), p["over_floor"], over,
                    f"within {tr:.1%}")
            if side == "ours":
                bad = [n for n, ok in (("LSB", ratio <= rep["target_lsb_ratio"]),
                                       ("mismatch", m["mismatch"] <= rep["target_mismatch"])) if not ok]
                want = "yes" if not bad else f"no ({', '.join(bad)})"
                F.check(out, f"{base}.met", p["met"] == want, p["met"], want, "against the printed targets")
            for edge, label in (("rise", "tpLH"), ("fall", "tpHL")):
                row = rep["stage_ps"][(c, side, label)]
                for k, printed in row.items():
                    got = m["by_stage"][(k, edge)]
                    F.check(out, f"{base}.stage{k}.{label}", F.agrees(float(printed), got, td), printed, got,
                            f"within {td:.1%}")
        pf, mf = rep["floor"][c], sims["floor"][c]
        for key in ("tplh", "tphl", "lsb"):
            F.check(out, f"tdc_line.{c}.floor.{key}", F.agrees(float(pf[key]), mf[key], td), pf[key], mf[key],
                    f"within {td:.1%}")
    for side in ("ours", "kit"):
        f, pl = facts[side], rep["placement"]
        w, h = (x.strip() for x in pl["die"][side].removesuffix(" um").split(" x "))
        F.check(out, f"tdc_line.{side}.die", F.rounds_to(w, f["die"][0]) and F.rounds_to(h, f["die"][1]),
                pl["die"][side], f["die"], "rounded")
        printed = dict(x.rsplit(" ", 1) for x in pl["cells"][side].split(", "))
        F.check(out, f"tdc_line.{side}.cells", {k: int(v) for k, v in printed.items()} == f["masters"],
                pl["cells"][side], f["masters"], "DEF components")
        F.check(out, f"tdc_line.{side}.tap_nets", pl["tap nets"][side].split(", ") == f["taps"],
                pl["tap nets"][side], f["taps"], "own walk along the line")
        row = next(v for k, v in pl.items() if k.startswith("capacitance the routing adds per tap"))[side].split(", ")
        F.check(out, f"tdc_line.{side}.tap_c", len(row) == len(f["tap_c"]) and
                all(F.rounds_to(a, b) for a, b in zip(row, f["tap_c"])), row, f["tap_c"], "rounded")
        F.check(out, f"tdc_line.{side}.ports", sorted(f["pins"]) == ["VDD", "VSS", "in", "out"],
                "in, out, VDD, VSS", f["pins"], "the taps are no ports")
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    checks = compare(measure(Path(a.out)))
    for c in checks:
        m = c["measured"]
        m = f"{m:.4f}" if isinstance(m, float) else m
        print(f"{'ok  ' if c['ok'] else 'FAIL'} {c['id']}: printed {c['printed']}, measured {m} ({c['how']})")
    bad = [c["id"] for c in checks if not c["ok"]]
    if bad:
        sys.exit(f"tdc_check: {len(bad)} figure(s) disagree: {', '.join(bad)}")


if __name__ == "__main__":
    main()
