"""The cell bench: every timing arc of a single-output cell (flow/bench/arc_tran.sp, one
ngspice run per arc and load), or a tie cell's output (flow/bench/tie_dc.sp).

    python3 flow/bench.py --netlist DIR/C.spice --cell C --function "Y = !(A & B)" --inputs "A B" \\
        --corner mos_tt --slew-ps 84 --load-ff 4 --out RUN_DIR [--load target|fo4] [--load-cells N] [--pin-map "Y X"]

Arcs come from the function (flow/logic.py): each input to the output, the other inputs held
at the first state that lets it through (tied high to their own source, low to ground).
Figures are named by the OUTPUT edge: tplh_ps = delay to the output's rise, tphl_ps = to its
fall, whichever input edge causes it (a negative-unate arc's output falls on the input's
rise). pin_map: our pin -> the netlist's pin where the names differ (the kit's buffers call
their output X); arcs keep our names.

Writes RUN_DIR/<arc>/<load>/bench.sp (+ .out) and RUN_DIR/bench.json:
    {"cell", "corner", "temp_c", "vdd_v", "slew_ps", "load_ff", "load_cells", "netlist", "pin_map",
     "arcs": {"A->Y": {"input": "A", "output": "Y", "side": {"B": 1}, "sense": "negative_unate",
                       "target": FIGURES, "fo4": FIGURES}, ...},
     "worst": {"target": FIGURES, "fo4": FIGURES},         each figure the max over the arcs
     "worst_arc": {"target": {figure: arc}, "fo4": {...}}}  the arc each max comes from
    FIGURES = {tplh_ps, tphl_ps, energy_fj, ipeak_ua, cin_ff, tr_out_ps, tf_out_ps, run_s}
A tie cell (no inputs): RUN_DIR/tie/bench.sp and RUN_DIR/bench.json:
    {"cell", "corner", "temp_c", "vdd_v", "netlist", "pin_map",
     "tie": {"output", "level", "v_out_v", "r_out_kohm", "i_test_ua", "leak_pw", "run_s"}}
    v_out_v: the output with no load; r_out_kohm: its change per unit of a DC test current
    (i_test_ua, drawn out of a tie-high, pushed into a tie-low); leak_pw: VDD x supply
    current with no load."""
import argparse
import json
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import logic  # noqa: E402
import spice  # noqa: E402

DECK = Path(__file__).resolve().parent / "bench/arc_tran.sp"
TIE_DECK = Path(__file__).resolve().parent / "bench/tie_dc.sp"
LOADS = ("target", "fo4")
FO4 = 4
# The tie bench's DC test current (uA): small against what a tie's device carries, so the
# output's change over it is its small-signal resistance.
TIE_TEST_UA = 10.0
FIGURES = {"tplh_ps": 1e12, "tphl_ps": 1e12, "energy_fj": 1e15, "ipeak_ua": 1e6, "cin_ff": 1e15,
           "tr_out_ps": 1e12, "tf_out_ps": 1e12}


def instance(name: str, netlist: Path, cell: str, conn: dict, pin_map: dict) -> str:
    """An X line, nets by our pin names (conn) put in the netlist .subckt's port order; our
    names go through pin_map to the netlist's."""
    pins = spice.subckt_pins(netlist, cell)
    theirs = {pin_map.get(p, p): n for p, n in conn.items()}
    missing = [p for p in theirs if p not in pins]
    if missing:
        raise ValueError(f"{netlist}: .subckt {cell} lacks pin(s) {', '.join(missing)} (has {' '.join(pins)})")
    extra = [p for p in pins if p not in theirs]
    if extra:
        # Pins the bench does not know (e.g. a separate body pin) would be left open.
        raise ValueError(f"{netlist}: .subckt {cell} pin(s) {', '.join(extra)} unknown to {DECK.name}")
    return f"{name} {' '.join(theirs[p] for p in pins)} {cell}"


def arc_conn(arc: dict, inp: str, out: str, vdd: str) -> dict:
    """The cell's pins for one arc: its input on inp, its output on out, side inputs at
    their sensitizing levels, VDD on vdd."""
    return {arc["input"]: inp, arc["output"]: out, **{p: ("hi" if b else "0") for p, b in arc["side"].items()},
            "VDD": vdd, "VSS": "0"}


def fill_arc(netlist: Path, cell: str, corner: str, arc: dict, load: str, slew_ps: float, load_ff: float,
             load_cells: int, pin_map: dict) -> str:
    netlist = Path(netlist)
    dut = instance("Xdut", netlist, cell, arc_conn(arc, "in", "out", "vdd"), pin_map)
    copies = FO4 if load == "fo4" else load_cells
    lines = [f"Cl out 0 {load_ff:g}f"] if load == "target" else []
    lines += [instance(f"Xl{k}", netlist, cell, arc_conn(arc, "out", f"outl{k}", "vddl"), pin_map)
              for k in range(1, copies + 1)]
    neg = arc["sense"] == "negative_unate"
    subs = {"NETLIST": str(netlist.resolve()), "CORNER": corner, "SLEW": f"{slew_ps:g}", "DUT": dut,
            "LOAD": "\n".join(lines), "OUT_AFTER_RISE": "FALL" if neg else "RISE",
            "OUT_AFTER_FALL": "RISE" if neg else "FALL"}
    return fill(DECK, subs)


def fill(template: Path, subs: dict) -> str:
    """The deck with its @NAME@ placeholders replaced; the header comment names them and stays."""
    out = []
    for line in template.read_text().splitlines():
        if not line.startswith("*"):
            for k, v in subs.items():
                line = line.replace(f"@{k}@", v)
        out.append(line)
    return "\n".join(out) + "\n"


def run_arc(netlist, cell, corner, arc, load, run_dir, slew_ps, load_ff, load_cells=0, pin_map=None) -> dict:
    spice.check_corner(corner, where="--corner")
    if load not in LOADS:
        raise ValueError(f"--load: unknown load '{load}' (known: {', '.join(LOADS)})")
    t = time.monotonic()
    v = spice.run(fill_arc(Path(netlist), cell, corner, arc, load, slew_ps, load_ff, load_cells, pin_map or {}),
                  Path(run_dir), "bench")
    neg = arc["sense"] == "negative_unate"
    raw = {"tplh_ps": v["t_in_fall" if neg else "t_in_rise"], "tphl_ps": v["t_in_rise" if neg else "t_in_fall"],
           "energy_fj": v["energy"], "ipeak_ua": v["ipeak"], "cin_ff": v["cin"],
           "tr_out_ps": v["tr_out"], "tf_out_ps": v["tf_out"]}
    res = {k: round(raw[k] * f, 3) for k, f in FIGURES.items()}
    res["run_s"] = round(time.monotonic() - t, 2)
    return res


def arc_dir(name: str) -> str:
    return name.replace("->", "_")


def bench(netlist, cell, corner, out_dir, slew_ps, load_ff, cell_logic, loads=LOADS, load_cells=0,
          pin_map=None) -> dict:
    """One corner, every arc of cell_logic (flow/logic.py), each load: RUN_DIR/<arc>/<load>/,
    RUN_DIR/bench.json. A cell without arcs (a tie) goes to bench_tie."""
    if not cell_logic["arcs"]:
        return bench_tie(netlist, cell, corner, out_dir, cell_logic, pin_map)
    if len(cell_logic["outputs"]) != 1:
        raise ValueError(f"{cell}: the bench handles single-output cells (outputs {', '.join(cell_logic['outputs'])})")
    out_dir = Path(out_dir)
    pin_map = dict(pin_map or {})
    res = {"cell": cell, "corner": corner, "temp_c": 27, "vdd_v": 1.2, "slew_ps": slew_ps, "load_ff": load_ff,
           "load_cells": load_cells, "netlist": str(Path(netlist).resolve()), "pin_map": pin_map, "arcs": {}}
    for arc in cell_logic["arcs"]:
        name = logic.arc_name(arc)
        res["arcs"][name] = {**arc, **{ld: run_arc(netlist, cell, corner, arc, ld, out_dir / arc_dir(name) / ld,
                                                   slew_ps, load_ff, load_cells, pin_map) for ld in loads}}
    res["worst"], res["worst_arc"] = worst(res["arcs"], loads)
    out_dir.mkdir(parents=True, exist_ok=True)
    (out_dir / "bench.json").write_text(json.dumps(res, indent=1) + "\n")
    return res


def worst(arcs: dict, loads=LOADS) -> tuple:
    """Each figure's max over the arcs (every figure is worse when larger), and which arc."""
    figs, which = {}, {}
    for ld in loads:
        figs[ld], which[ld] = {}, {}
        for k in FIGURES:
            name = max(arcs, key=lambda a: arcs[a][ld][k])  # the first arc on a tie
            figs[ld][k], which[ld][k] = arcs[name][ld][k], name
    return figs, which


def bench_tie(netlist, cell, corner, out_dir, cell_logic, pin_map=None) -> dict:
    """A tie cell at one corner: RUN_DIR/tie/, RUN_DIR/bench.json."""
    spice.check_corner(corner, where="--corner")
    if cell_logic["inputs"] or len(cell_logic["outputs"]) != 1:
        raise ValueError(f"{cell}: the tie bench takes a cell with no inputs and one output")
    out_dir = Path(out_dir)
    pin_map = dict(pin_map or {})
    (o, level), = cell_logic["levels"].items()
    netlist = Path(netlist)
    t = time.monotonic()
    deck = fill(TIE_DECK, {"NETLIST": str(netlist.resolve()), "CORNER": corner, "ITEST": f"{TIE_TEST_UA:g}",
                           "IFROM": "out" if level else "0", "ITO": "0" if level else "out",
                           "DUT": instance("Xdut", netlist, cell, {o: "out", "VDD": "vdd", "VSS": "0"}, pin_map)})
    v = spice.run(deck, out_dir / "tie", "bench")
    tie = {"output": o, "level": level, "v_out_v": round(v["v_open"], 6),
           "r_out_kohm": round(abs(v["v_open"] - v["v_loaded"]) / (TIE_TEST_UA * 1e-6) / 1e3, 4),
           "i_test_ua": TIE_TEST_UA, "leak_pw": round(-v["idd"] * 1.2 * 1e12, 3),
           "run_s": round(time.monotonic() - t, 2)}
    res = {"cell": cell, "corner": corner, "temp_c": 27, "vdd_v": 1.2, "netlist": str(netlist.resolve()),
           "pin_map": pin_map, "tie": tie}
    out_dir.mkdir(parents=True, exist_ok=True)
    (out_dir / "bench.json").write_text(json.dumps(res, indent=1) + "\n")
    return res


def bench_cell(netlist, cell, corners, out_dir, slew_ps, load_ff, cell_logic, load_cells=0, pin_map=None) -> dict:
    """All corners, both loads: out_dir/<corner>/bench.json; returns {corner: result}."""
    for c in corners:
        spice.check_corner(c, where="corners")
    return {c: bench(netlist, cell, c, Path(out_dir) / c, slew_ps, load_ff, cell_logic, load_cells=load_cells,
                     pin_map=pin_map) for c in corners}


def bench_spec(spec: dict) -> dict:
    """The bench arguments a cell spec sets: slew, target load, load copies, the logic."""
    b = spec.get("bench", {})
    return {"slew_ps": b.get("slew_ps"), "load_ff": b.get("load_ff"), "load_cells": b.get("load_cells", 0),
            "cell_logic": logic.cell_logic(spec)}


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--function", required=True, help="the cell spec's function, e.g. 'Y = !(A & B)'")
    ap.add_argument("--inputs", default="", help="input pins in pin order, space separated (none for a tie)")
    ap.add_argument("--corner", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--slew-ps", type=float, help="input 20-80%% time (the cell spec's slew_ps)")
    ap.add_argument("--load-ff", type=float, help="the target load (the cell spec's load_ff)")
    ap.add_argument("--load-cells", type=int, default=0, help="copies of the cell added to the target load")
    ap.add_argument("--load", choices=LOADS, help="one load only (default: both)")
    ap.add_argument("--pin-map", default="", help="our pin -> netlist pin pairs, e.g. 'Y X'")
    a = ap.parse_args()
    try:
        outs = [p.split("=")[0].strip() for p in a.function.split(";") if p.strip()]
        pins = [{"name": p, "direction": "input", "use": "signal"} for p in a.inputs.split()] + \
               [{"name": p, "direction": "output", "use": "signal"} for p in outs]
        cl = logic.cell_logic({"cell": a.cell, "function": a.function, "pins": pins})
        pm = a.pin_map.split()
        if len(pm) % 2:
            raise ValueError("--pin-map: pairs 'OURS THEIRS ...'")
        if cl["arcs"] and (a.slew_ps is None or a.load_ff is None):
            raise ValueError("--slew-ps and --load-ff are needed for a cell with inputs")
        spice.check_corner(a.corner, where="--corner")
        res = bench(a.netlist, a.cell, a.corner, a.out, a.slew_ps, a.load_ff, cl, [a.load] if a.load else LOADS,
                    a.load_cells, dict(zip(pm[::2], pm[1::2])))
    except (ValueError, FileNotFoundError, RuntimeError) as e:
        sys.exit(f"bench: {e}")
    print(json.dumps(res, indent=1))


if __name__ == "__main__":
    main()
