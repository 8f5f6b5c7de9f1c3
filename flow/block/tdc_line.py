"""The TDC delay line (make tdc_line): block/thr_tdc_line.v built twice, of our stage cell and
of the kit's, by the block flow's own steps (flow/block/run.py: route_and_signoff with
pnr.tcl and stream.py, the kit's DRC with density off and the block LVS), extracted with
Magic (flow/extract.py), each tap loaded with the capture-flop load in the deck
flow/block/tdc_line_tran.sp, one rising and one falling edge through it at every corner of
block/thr_tdc_line.spec.tcl; beside them the physical floor, the FO1 stage delay of the
kit's inverter post-layout.

    python3 flow/block/tdc_line.py line --which ours --out build/tdc_line/ours
    python3 flow/block/tdc_line.py line --which kit --out build/tdc_line/kit
    python3 flow/block/tdc_line.py floor --out build/tdc_line/floor
    python3 flow/block/tdc_line.py report --ours build/tdc_line/ours --kit build/tdc_line/kit \\
        --floor build/tdc_line/floor --out build/tdc_line/tdc_line.json --report reports/tdc_line.md

Stage k's delay is tap k's 50 % crossing after tap k-1's (tap 0 is in). Over the middle
stages (spec measure.first..last) and both input edges: tpLH = the stage delays whose output
rises, tpHL = those whose output falls, LSB = the mean of all of them (as many of each),
rise/fall mismatch = |mean tpLH - mean tpHL| / LSB."""
import argparse
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.dont_write_bytecode = True  # no flow/block/__pycache__: the Makefile lists flow/block files as prerequisites
HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))
import gates  # noqa: E402
import kit  # noqa: E402
import settings as S  # noqa: E402
import spice  # noqa: E402
from extract import extract  # noqa: E402
from run import fail, instance, route_and_signoff, subckt_pins, wire_caps  # noqa: E402

DECK = HERE / "tdc_line_tran.sp"
STAGE_MACRO = "TDC_STAGE"  # the stage cell's name in block/thr_tdc_line.v


def line_spec() -> dict:
    """block/thr_tdc_line.spec.tcl as checked by flow/block/line_spec.tcl."""
    proc = subprocess.run([kit.tool("TCLSH"), str(HERE / "line_spec.tcl"), S.LINE_SPEC], cwd=ROOT,
                          capture_output=True, text=True)
    if proc.returncode != 0:
        fail(proc.stderr.strip())
    return json.loads(proc.stdout)


def rel(p: Path) -> str:
    """A path as the report names it: under the repository, or under the kit."""
    p = Path(p)
    if p.is_relative_to(ROOT):
        return str(p.relative_to(ROOT))
    if p.is_relative_to(kit.kit_dir()):
        return "$PDK_ROOT/ihp-sg13g2/" + str(p.relative_to(kit.kit_dir()))
    return str(p)


# ---------------------------------------------------------------- the deck
def deck_taps() -> int:
    """The number of taps the deck loads (its Ct lines): the stages it measures."""
    return len(re.findall(r"^Ct\d+ t\d+ 0 \{ctap\}$", DECK.read_text(), re.M))


def deck(spec: dict, corner: str, includes: list, line: str, tap_load_ff: float) -> str:
    n = spec["stages"]
    stop = spec["input"]["gap_ps"] * 2 + 100
    subs = {"@INCLUDES@": "\n".join(f".include {p}" for p in includes), "@LINE@": line,
            "@CORNER@": corner, "@TEMP@": f"{spec['conditions']['temp_c']:g}",
            "@VDD@": f"{spec['conditions']['vdd_v']:g}", "@SLEW@": f"{spec['input']['transition_ps']:g}",
            "@GAP@": f"{spec['input']['gap_ps']:g}", "@TAPLOAD@": f"{tap_load_ff:g}", "@STOP@": f"{stop:g}"}
    if deck_taps() != n:
        fail(f"{DECK} loads {deck_taps()} taps; {S.LINE_SPEC} field stages is {n}")
    out = []
    for ln in DECK.read_text().splitlines():
        if not ln.startswith("*"):  # the header names the placeholders: leave it alone
            for k, v in subs.items():
                ln = ln.replace(k, v)
        out.append(ln)
    return "\n".join(out) + "\n"


def simulate(spec: dict, corner: str, includes: list, line: str, tap_load_ff: float, run_dir: Path) -> dict:
    """One deck run; the stage delays (ps) by stage and input edge, and the figures."""
    v = spice.run(deck(spec, corner, includes, line, tap_load_ff), run_dir, "line")
    n = spec["stages"]
    vdd = spec["conditions"]["vdd_v"]
    stages = {k: {"r": round(v[f"d{k}_r"] * 1e12, 4), "f": round(v[f"d{k}_f"] * 1e12, 4)} for k in range(1, n + 1)}
    # the last tap (t8, the deck's levels) before, between and after the edges: with in low
    # it is low (an even count of inverting stages), high between the edges
    levels = {"before": v["v8_before"], "between": v["v8_between"], "end": v["v8_end"]}
    settled = {k: round(x, 4) for k, x in levels.items()}
    high_first = n % 2 == 1
    for k, x in levels.items():
        want_high = high_first if k != "between" else not high_first
        if not gates.settled(x, vdd if want_high else 0.0, vdd, 0.05):
            fail(f"{run_dir}/line.sp: t{n} at '{k}' is {x:.3f} V, not settled at {'VDD' if want_high else '0'}")
    return {"corner": corner, "tap_load_ff": tap_load_ff, "stage_ps": stages, "t_last_v": settled,
            **figures(stages, spec["measure"]["first"], spec["measure"]["last"])}


def figures(stages: dict, first: int, last: int) -> dict:
    """tpLH, tpHL (the middle stages' delays by output edge, both input edges), their means,
    the LSB (mean of both) and the rise/fall mismatch |mean tpLH - mean tpHL| / LSB.
    Stage k's output rises after the rising input edge when k is even (every stage inverts)."""
    tplh, tphl = [], []
    for k in range(first, last + 1):
        d = stages[k]
        (tplh if k % 2 == 0 else tphl).append(d["r"])
        (tphl if k % 2 == 0 else tplh).append(d["f"])
    mean_lh, mean_hl = sum(tplh) / len(tplh), sum(tphl) / len(tphl)
    lsb = (sum(tplh) + sum(tphl)) / (len(tplh) + len(tphl))
    return {"tplh_ps": tplh, "tphl_ps": tphl, "mean_tplh_ps": mean_lh, "mean_tphl_ps": mean_hl,
            "lsb_ps": lsb, "mismatch": abs(mean_lh - mean_hl) / lsb}


# ---------------------------------------------------------------- the extracted line
def top_instances(netlist: Path, top: str) -> list:
    """(instance, cell, {pin: net}) of every X line of .subckt top."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    m = re.search(rf"^\.subckt\s+{re.escape(top)}\b.*?^\.ends", text, re.M | re.S | re.I)
    if not m:
        fail(f"{netlist}: no .subckt {top}")
    out = []
    for ln in m.group(0).splitlines():
        w = [x for x in ln.split() if "=" not in x]
        if w and w[0][0] in "Xx":
            cell = w[-1]
            pins = subckt_pins(netlist, cell)
            if len(pins) != len(w) - 2:
                fail(f"{netlist}: {w[0]} has {len(w) - 2} nets, .subckt {cell} {len(pins)} pins")
            out.append((w[0], cell, dict(zip(pins, w[1:-1]))))
    return out


def trace_taps(netlist: Path, top: str, stage: str, n: int, in_port: str, out_port: str) -> list:
    """The nets of taps 1..n in the extracted line, by connectivity: from in_port, the one
    stage whose A is the net, its Y is the next tap. The last must be out_port. Every
    stage of the line on the path, each once, and nothing else driven from the taps."""
    insts = [i for i in top_instances(netlist, top) if i[1] == stage]
    if len(insts) != n:
        fail(f"{netlist}: {len(insts)} instances of {stage} in {top}, the line has {n}")
    taps, net, used = [], in_port, set()
    for k in range(1, n + 1):
        nxt = [i for i in insts if i[2]["A"] == net]
        if len(nxt) != 1:
            fail(f"{netlist}: {len(nxt)} stages of {stage} with A on {net} (tap {k - 1}), not 1")
        used.add(nxt[0][0])
        net = nxt[0][2]["Y"]
        taps.append(net)
    if taps[-1] != out_port or len(used) != n:
        fail(f"{netlist}: the line from {in_port} ends on {taps[-1]}, not on {out_port}")
    return taps


def tapped_netlist(netlist: Path, top: str, taps: list, dst: Path) -> list:
    """The extracted netlist with the internal tap nets added to .subckt top's pins (so the
    deck can load and probe them); returns the new pin list."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    m = re.search(rf"^(\.subckt\s+{re.escape(top)}\s+)(.*)$", text, re.M | re.I)
    pins = m.group(2).split()
    extra = [t for t in taps if t not in pins]
    dst.write_text(text[:m.start()] + m.group(1) + " ".join(pins + extra) + text[m.end():])
    return pins + extra


def line_views(which: str, spec: dict):
    """Views, grid, stage cell and block settings, for our line or the kit's."""
    if which == "ours":
        views = {k: Path(f()).resolve() for k, f in S.VIEWS.items()}
        cell, grid, line = spec["stage"], S.template(), S.LINE
    else:
        k = kit.kit_dir()
        views = {name: k / p for name, p in S.KIT_VIEWS.items()}
        cell = spec["reference"]["stage"]
        grid, line = S.kit_grid(views["tech_lef"], views["lef"], cell), S.KIT_LINE
    if not views["lef"].is_file():
        fail(f"lef: {views['lef']} is missing (make builds the library views first)")
    m = re.search(rf"^MACRO {re.escape(cell)}$.*?^\s*SIZE ([\d.]+) BY", views["lef"].read_text(), re.M | re.S)
    if not m:
        fail(f"{views['lef']}: no MACRO {cell} (is the stage cell in the library?)")
    sites = round(float(m.group(1)) / grid["site_w"])
    return views, grid, cell, S.line_block(line, sites, spec["stages"])


def run_line(which: str, out: Path):
    spec = line_spec()
    views, grid, stage, block = line_views(which, spec)
    for name, p in views.items():
        if not p.is_file():
            fail(f"{name}: {p} is missing (make builds the library views first)")
    top = block["top"]
    res = {"which": which, "top": top, "stage": stage, "spec": S.LINE_SPEC,
           "views": {name: rel(p) for name, p in views.items()}, "grid": grid,
           "settings": {"core_sites": block["core_sites"], "core_rows": block["core_rows"],
                        "tap_master": block["tap_master"], "fillers": block.get("fillers", [])}}
    res.update(route_and_signoff(block, grid, views, out, defines={STAGE_MACRO: stage},
                                 placed_cdl_only=which == "kit"))
    masters = res["pnr"]["masters"]
    if masters.get(stage) != spec["stages"] or set(masters) - {stage, block["tap_master"], *block.get("fillers", [])}:
        fail(f"placed cells {masters}: the line is {spec['stages']} x {stage} (and taps or fillers)")

    block_spice = extract(out / f"{top}.gds", top, out / "extract")
    taps = trace_taps(block_spice, top, stage, spec["stages"], spec["input"]["port"], spec["output"]["port"])
    tapped = out / "extract" / f"{top}.tapped.spice"
    pins = tapped_netlist(block_spice, top, taps, tapped)
    caps = wire_caps(block_spice, top)
    res["taps"] = taps
    res["tap_wire_c_ff"] = [caps.get(t, 0.0) for t in taps]
    conn = {spec["input"]["port"]: "in", "VDD": "vdd", "VSS": "0",
            **{t: f"t{k}" for k, t in enumerate(taps, 1)}}
    line = instance("Xline", top, pins, conn, tapped)
    res["sim"] = {c: simulate(spec, sect, [tapped], line, spec["tap"]["load_ff"], out / "sim" / c)
                  for c, sect in spec["corners"].items()}
    (out / "line.json").write_text(json.dumps(res, indent=1) + "\n")


def run_floor(out: Path):
    """The FO1 chain of the kit's inverter, its GDS extracted with the same Magic recipe: the
    same deck, the stages' own netlists (no routing), no tap load: each stage drives the
    next one alone."""
    spec = line_spec()
    cell = spec["floor"]["cell"]
    gds = kit.kit_dir() / S.KIT_VIEWS["gds"]
    netlist = extract(gds, cell, out / "extract")
    pins = subckt_pins(netlist, cell)
    nodes = ["in"] + [f"t{k}" for k in range(1, spec["stages"] + 1)]
    line = "\n".join(instance(f"Xs{k}", cell, pins, {"A": nodes[k - 1], "Y": nodes[k], "VDD": "vdd", "VSS": "0"},
                              netlist) for k in range(1, spec["stages"] + 1))
    res = {"cell": cell, "gds": rel(gds), "stages": spec["stages"],
           "sim": {c: simulate(spec, sect, [netlist], line, 0.0, out / "sim" / c)
                   for c, sect in spec["corners"].items()}}
    (out / "floor.json").write_text(json.dumps(res, indent=1) + "\n")


# ---------------------------------------------------------------- report
def judge(ours: dict, kit_line: dict, floor: dict, spec: dict) -> dict:
    """Per corner: the LSB ratio and the mismatch against the spec's targets (flow/gates.py)."""
    t = spec["targets"]
    out = {}
    for c in spec["corners"]:
        o, k, f = ours["sim"][c], kit_line["sim"][c], floor["sim"][c]
        out[c] = {"lsb_ratio": round(o["lsb_ps"] / k["lsb_ps"], 4),
                  "lsb_ok": gates.ratio_ok(o["lsb_ps"], k["lsb_ps"], t["lsb_ratio"]),
                  # the LSB is the mean of mean tpLH and mean tpHL (as many of each): the line's
                  # mismatch is the cells' gate applied to the two means
                  "mismatch_ok": gates.mismatch_ok(o["mean_tplh_ps"], o["mean_tphl_ps"], t["mismatch"]),
                  "kit_mismatch_ok": gates.mismatch_ok(k["mean_tplh_ps"], k["mean_tphl_ps"], t["mismatch"]),
                  "lsb_over_floor": round(o["lsb_ps"] / f["lsb_ps"], 4),
                  "kit_lsb_over_floor": round(k["lsb_ps"] / f["lsb_ps"], 4)}
    return out


def run_report(a):
    spec = line_spec()
    ours = json.loads((Path(a.ours) / "line.json").read_text())
    kit_line = json.loads((Path(a.kit) / "line.json").read_text())
    floor = json.loads((Path(a.floor) / "floor.json").read_text())
    if ours["stage"] != spec["stage"] or kit_line["stage"] != spec["reference"]["stage"]:
        fail(f"the runs are of {ours['stage']} and {kit_line['stage']}, the spec's lines of {spec['stage']} "
             f"and {spec['reference']['stage']}: run the lines again")
    res = {"spec": spec, "ours": ours, "kit": kit_line, "floor": floor,
           "judged": judge(ours, kit_line, floor, spec)}
    Path(a.out).write_text(json.dumps(res, indent=1) + "\n")
    report(res, Path(a.report))


def report(r: dict, path: Path):
    spec, ours, kl, fl, j = r["spec"], r["ours"], r["kit"], r["floor"], r["judged"]
    first, last, n = spec["measure"]["first"], spec["measure"]["last"], spec["stages"]
    t = spec["targets"]
    cond = spec["conditions"]
    stand_in = " (stand-in for thr_tdc_dly until it is in the library)" if ours["stage"] != "thr_tdc_dly" else ""
    L = ["# TDC delay line: thr_tdc_line", "",
         f"`in` -> {n} x {ours['stage']}{stand_in} -> `out` (block/thr_tdc_line.v), beside the same netlist of "
         f"{n} x {kl['stage']}. Conditions and targets: {r['ours']['spec']}. Written by flow/block/tdc_line.py; "
         "figures in build/tdc_line/tdc_line.json.", "",
         "Both lines are placed and routed by the same OpenROAD script (flow/block/pnr.tcl), ours from "
         "lib/thrumline.lef, the kit's from its own LEF (libs.ref/sg13g2_stdcell/lef); their GDS merged "
         "from build/lib/thrumline.gds and from the kit's GDS; both extracted by the same Magic recipe "
         "(flow/extract.py, C only) and run through the same deck (flow/block/tdc_line_tran.sp).", "",
         "Placement: one row, `in` held to the die's left edge and `out` to its right so that the stages are "
         "placed in their order, Metal2 power straps at the two ends of the row only (placement keeps cells "
         "from under a strap: a strap inside the row would split the line). No tap cells: every stage carries "
         "its own ties. The kit line's gaps hold the kit's filler cells ("
         + ", ".join(kl["settings"]["fillers"]) + "): the kit cells' NWell reaches past their edges, and a "
         "two-site gap violates NW.b. Our line's gaps hold ours ("
         + ", ".join(ours["settings"]["fillers"]) + ") for the same reason: our cells' NWell reaches half a "
         "SITE past their edges too.", "",
         f"Tap load: the taps t1..t{n - 1} are internal nets of the block and tap {n} is `out`. They are not "
         "block ports: a port would run a wire from every tap to the die edge, a load that no capture flop "
         "beside the line puts on it, and unequal from tap to tap. In the ngspice deck of the extracted routed "
         f"block, each tap net (found by following the line from `in`, stage by stage) is brought out and "
         f"carries a {spec['tap']['load_ff']:g} fF capacitor to ground: the capture-flop input, "
         f"{spec['tap']['load_ff']:g} fF until the capture flop exists. The next stage's input is on it besides, "
         "in the extracted netlist.", "",
         f"Edges: one rising and, {spec['input']['gap_ps']:g} ps later, one falling edge on `in`, 20-80 % "
         f"{spec['input']['transition_ps']:g} ps; {cond['temp_c']:g} C, VDD {cond['vdd_v']:g} V. Stage k's "
         "delay = t50(tap k) - t50(tap k-1) (tap 0 is `in`). The figures are taken over the middle six "
         f"stages ({first}..{last}; stage 1 is driven by the ideal ramp, stage {n} drives `out`'s wire to "
         "the die edge) and both edges: tpLH = the stage delays whose output rises, tpHL = those whose "
         "output falls (six of each), LSB = the mean of all twelve, rise/fall mismatch = "
         "|mean tpLH - mean tpHL| / LSB.", "",
         "## Sign-off (the kit's KLayout decks)", "",
         f"| check | ours ({ours['stage']}) | kit ({kl['stage']}) |", "|---|---|---|"]

    def both(f):
        return f"| {f(ours)} | {f(kl)} |"
    L += ["| DRC, full deck with extra rules, density off, routed GDS " +
          both(lambda x: "clean" if x["drc"]["clean"] else "FAIL " + json.dumps(x["drc"]["violations"])),
          "| LVS (deep, top ports checked) against the block CDL " +
          both(lambda x: "match" if x["lvs"]["match"] else "MISMATCH"),
          "", "## Placement and routing", "",
          f"| figure | ours ({ours['stage']}) | kit ({kl['stage']}) |", "|---|---|---|",
          "| cells " + both(lambda x: ", ".join(f"{m} {c}" for m, c in sorted(x["pnr"]["masters"].items()))),
          "| die " + both(lambda x: f"{x['pnr']['die_um'][2] - x['pnr']['die_um'][0]:g} x "
                                    f"{x['pnr']['die_um'][3] - x['pnr']['die_um'][1]:g} um"),
          "| rows " + both(lambda x: f"{len(x['def']['rows'])} on SITE {', '.join(x['def']['rows_site'])}"),
          "| detailed-route violations " + both(lambda x: str(x["pnr"]["drvs"])),
          "| tap nets " + both(lambda x: ", ".join(x["taps"])),
          "| capacitance the routing adds per tap, t1..t" + str(n) + " (top-level C of the extracted block, fF) " +
          both(lambda x: ", ".join(f"{c:.3f}" for c in x["tap_wire_c_ff"])),
          "", "## Figures", "",
          f"Target: LSB <= {t['lsb_ratio']:g} x the kit line's, rise/fall mismatch <= {100 * t['mismatch']:g} %, "
          "at every corner.", "",
          "| corner | line | mean tpLH | mean tpHL | LSB | LSB / kit line's | mismatch | LSB / floor | met |",
          "|---|---|---|---|---|---|---|---|---|"]
    for c, sect in spec["corners"].items():
        o, k, jc = ours["sim"][c], kl["sim"][c], j[c]
        met = "yes" if jc["lsb_ok"] and jc["mismatch_ok"] else \
            "no (" + ", ".join(x for x, ok in (("LSB", jc["lsb_ok"]), ("mismatch", jc["mismatch_ok"])) if not ok) + ")"
        L.append(f"| {sect} | ours ({ours['stage']}) | {o['mean_tplh_ps']:.2f} ps | {o['mean_tphl_ps']:.2f} ps | "
                 f"{o['lsb_ps']:.2f} ps | {jc['lsb_ratio']:.3f} | {100 * o['mismatch']:.2f} % | "
                 f"{jc['lsb_over_floor']:.3f} | {met} |")
        L.append(f"| {sect} | kit ({kl['stage']}) | {k['mean_tplh_ps']:.2f} ps | {k['mean_tphl_ps']:.2f} ps | "
                 f"{k['lsb_ps']:.2f} ps | 1 | {100 * k['mismatch']:.2f} % | {jc['kit_lsb_over_floor']:.3f} | - |")
    L += ["", "## Stage delays (ps)", "",
          "Stage k, output edge: after the rising input edge even stages' outputs rise; after the falling "
          "edge odd stages' outputs rise.", "",
          "| corner | line | edge | " + " | ".join(f"stage {k}" for k in range(first, last + 1)) + " |",
          "|---|---|---|" + "---|" * (last - first + 1)]
    for c, sect in spec["corners"].items():
        for name, x in ((f"ours ({ours['stage']})", ours), (f"kit ({kl['stage']})", kl)):
            st = x["sim"][c]["stage_ps"]
            for edge, label in (("rise", "tpLH"), ("fall", "tpHL")):
                vals = []
                for k in range(first, last + 1):
                    d = st[str(k)] if str(k) in st else st[k]
                    out_rises_on_r = k % 2 == 0
                    vals.append(d["r"] if out_rises_on_r == (edge == "rise") else d["f"])
                L.append(f"| {sect} | {name} | {label} | " + " | ".join(f"{v:.2f}" for v in vals) + " |")
    f = fl["sim"]
    L += ["", "## The floor", "",
          f"The physical floor of a single-line TDC's LSB: the FO1 stage delay of {fl['cell']} post-layout (its "
          "GDS in the kit extracted with the same Magic recipe), in the same deck: "
          f"{fl['stages']} stages, each driving the next one alone (no routing, no tap load), the mean over "
          f"stages {first}..{last} and both edges.", "",
          "| corner | mean tpLH | mean tpHL | FO1 stage delay (floor) |", "|---|---|---|---|"]
    for c, sect in spec["corners"].items():
        L.append(f"| {sect} | {f[c]['mean_tplh_ps']:.2f} ps | {f[c]['mean_tphl_ps']:.2f} ps | {f[c]['lsb_ps']:.2f} ps |")
    L.append("")
    path.write_text("\n".join(L))


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = ap.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("line")
    p.add_argument("--which", choices=("ours", "kit"), required=True)
    p.add_argument("--out", required=True)
    p = sub.add_parser("floor")
    p.add_argument("--out", required=True)
    p = sub.add_parser("report")
    for k in ("ours", "kit", "floor", "out", "report"):
        p.add_argument(f"--{k}", required=True)
    a = ap.parse_args()
    kit.kit_dir()
    if a.cmd == "report":
        return run_report(a)
    out = Path(a.out).resolve()
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    if a.cmd == "line":
        run_line(a.which, out)
    else:
        run_floor(out)


if __name__ == "__main__":
    main()
