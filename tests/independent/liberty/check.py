"""Independent Liberty checker: re-simulates a fixed-seed sample of every cell's tables with
its own decks and compares the Liberty against it.

    python3 tests/independent/liberty/check.py --lib lib/thrumline_tt_1p20V_27C.lib \\
        --corner mos_tt --out build/libcheck/tt

writes OUT/sims.json (every simulated value) and OUT/check.json (every comparison and its
verdict) and exits 1 on a miss. With --sims FILE it simulates nothing and judges the Liberty
against FILE (how a mutated Liberty is re-checked). Shares no code with flow/."""
import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(HERE))
import lc_compare  # noqa: E402
import lc_dco  # noqa: E402
import lc_liberty as liberty  # noqa: E402
import lc_pfd  # noqa: E402
import lc_sim  # noqa: E402


def table_blind(group) -> tuple:
    """A Liberty group (lc_liberty's) as a comparable value, its tables' template names left
    out: each table states its own indices, and two files number their templates apart."""
    is_table = any(n == "values" for n, _ in group.complex)
    return (group.kind, () if is_table else tuple(group.args), tuple(group.attrs),
            tuple((n, tuple(a)) for n, a in group.complex), tuple(table_blind(g) for g in group.groups))


def reusable(lib_text: str, corner: str, build: Path, reuse: dict) -> dict:
    """The cells of an earlier check (reuse: its lib text and sims) whose simulations hold for
    this Liberty: the same corner, the cell's group the same but its tables' template names,
    every table stating its indices; its netlist unchanged."""
    if not reuse or reuse["sims"]["corner"] != corner:
        return {}
    ours = {g.name: table_blind(g) for g in liberty.parse(lib_text).children("cell")}
    theirs = {g.name: table_blind(g) for g in liberty.parse(reuse["lib_text"]).children("cell")}
    out = {}
    for cell, entry in reuse["sims"]["cells"].items():
        netlist = build / cell / "extract" / f"{cell}.spice"
        if cell in ours and ours[cell] == theirs.get(cell) and netlist.is_file() \
                and entry.get("netlist_sha256") == lc_sim.sha256(netlist):
            out[cell] = entry
    return out


def simulate(lib_text: str, corner: str, runs: Path, build: Path, jobs: int, reuse: dict = None) -> dict:
    """Every run the plan asks for; depends on the Liberty's indices and names only. First the
    DC states of every cell, which say (from the simulated cell alone) which inputs move the
    output and at which state of the other inputs; then every such arc at every planned point,
    the points of one input slew in one ngspice process (lc_sim.table_points).
    A cell an earlier check simulated on the same netlist for the same Liberty group (reuse:
    {"lib_text", "sims"}) keeps those simulations."""
    lc_sim.set_jobs(jobs)
    kit = lc_compare.kit_values(lc_sim.kit_liberty().read_text())
    target = float(kit["default_max_transition"])
    kept = reusable(lib_text, corner, build, reuse)
    plan = {c: p for c, p in lc_compare.plan(lib_text).items() if c not in kept}
    pfds = {c: p for c, p in lc_pfd.plan(lib_text).items() if c not in kept}
    dcos = {c: p for c, p in lc_dco.plan(lib_text).items() if c not in kept}
    sims = {"corner": corner, "vdd": lc_sim.VDD, "temp": lc_sim.TEMP, "kit": kit, "cells": dict(kept)}
    if kept:
        sims["reused"] = sorted(kept)
    netlists = {}
    for cell in list(plan) + list(pfds) + list(dcos):
        netlist = build / cell / "extract" / f"{cell}.spice"
        if not netlist.is_file():
            raise SystemExit(f"{netlist.relative_to(ROOT) if netlist.is_relative_to(ROOT) else netlist} is missing: "
                             f"run `make` first")
        netlists[cell] = netlist
        sims["cells"][cell] = {"netlist": str(netlist.relative_to(ROOT)) if netlist.is_relative_to(ROOT) else netlist.name,
                               "netlist_sha256": lc_sim.sha256(netlist)}
        if cell in plan:
            sims["cells"][cell]["arcs"] = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        dcs = {cell: pool.submit(lc_sim.dc_states, runs / cell / "dc", netlists[cell], cell, corner, p["pins"])
               for cell, p in plan.items()}
        for cell, fut in dcs.items():
            sims["cells"][cell]["dc"] = fut.result()
    tasks = []
    for cell, p in plan.items():
        entry = sims["cells"][cell]
        netlist = netlists[cell]
        for related, found in lc_compare.dc_arcs(entry["dc"]["states"], p["pins"]["inputs"], lc_sim.VDD).items():
            arc = entry["arcs"][related] = {**found, "points": {}, "halving": []}
            dut = (cell, lc_sim.arc_nets(p["pins"], related, found["side"]))
            # the first arc's runs where a one-input cell has always had them
            base = runs / cell if related == p["pins"]["inputs"][0] else runs / cell / f"arc_{related}"
            # the points of one input slew in one ngspice process (a second for their fine runs),
            # the step-halving points among them
            by_slew = {}
            for k, (slew, load) in sorted(p["points"].items()):
                by_slew.setdefault(slew, {})[("points", k)] = (load, 1.0)
            for k in p["halving"]:
                slew, load = p["points"][k]
                by_slew.setdefault(slew, {})[("halving", k)] = (load, 0.5)
            for slew, pts in sorted(by_slew.items()):
                tasks.append((arc, "slew", lc_sim.table_points,
                              (base / "points" / f"{lc_sim.fmt(slew)}ns", netlist, dut, corner, slew, pts)))
            tasks.append((arc, "max_capacitance", lc_sim.max_capacitance,
                          (base / "maxcap", netlist, dut, corner, p["maxcap_slew"], target, p["maxcap_start_load"])))
    # The max_capacitance searches are sequential chains: start them first.
    tasks.sort(key=lambda t: t[1] != "max_capacitance")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [(t, pool.submit(t[2], *t[3])) for t in tasks]
        for (arc, what, _, _), fut in futures:
            result = fut.result()
            if what == "max_capacitance":
                arc[what] = result
                continue
            for (kind, k), r in result.items():
                if kind == "halving":
                    arc["halving"].append({"key": k, "result": r})
                else:
                    arc["points"][k] = r
    for entry in sims["cells"].values():
        for arc in entry.get("arcs", {}).values():
            arc["halving"].sort(key=lambda h: h["key"])
    # PFD cells (lc_pfd): their runs are chains (bisections, secant searches) handed to a
    # wider pool; lc_sim's own limit keeps ngspice to `jobs` processes at once
    if pfds:
        with ThreadPoolExecutor(max_workers=8) as pool:
            for cell, entry in lc_pfd.simulate(pool, runs, netlists, lib_text, corner, target, skip=kept).items():
                sims["cells"][cell].update(entry)
    # DCO stages (lc_dco): every code's arc, DC states, pin capacitances, max_capacitance
    for cell, entry in lc_dco.simulate(runs, netlists, lib_text, corner, target, skip=kept).items():
        sims["cells"][cell].update(entry)
    return sims


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--lib", required=True, type=Path)
    ap.add_argument("--corner", required=True, help="cornerMOSlv.lib section, e.g. mos_tt")
    ap.add_argument("--out", required=True, type=Path)
    ap.add_argument("--sims", type=Path, help="judge against this sims.json, simulate nothing")
    ap.add_argument("--build", type=Path, default=ROOT / "build", help="folder of build/CELL/extract/CELL.spice")
    ap.add_argument("--jobs", type=int, default=2, help="ngspice processes at once (at most 2)")
    ap.add_argument("--reuse", type=Path, metavar="DIR", help="an earlier check's folder (its sims.json and the "
                    "Liberty it checked, --reuse-lib): its cells whose group and netlist are unchanged are not "
                    "simulated again")
    ap.add_argument("--reuse-lib", type=Path, help="the Liberty file the --reuse check judged")
    args = ap.parse_args(argv)
    lc_sim.kit_dir()
    lib_text = args.lib.read_text()
    args.out.mkdir(parents=True, exist_ok=True)
    if args.sims:
        sims = json.loads(args.sims.read_text())
        if sims["corner"] != args.corner:
            raise SystemExit(f"{args.sims} was simulated at {sims['corner']}, not {args.corner}")
    else:
        reuse = None
        if args.reuse:
            if not args.reuse_lib:
                raise SystemExit("--reuse needs --reuse-lib (the Liberty that check judged)")
            reuse = {"sims": json.loads((args.reuse / "sims.json").read_text()), "lib_text": args.reuse_lib.read_text()}
        sims = simulate(lib_text, args.corner, args.out / "runs", args.build.resolve(), min(args.jobs, 2), reuse)
        (args.out / "sims.json").write_text(json.dumps(sims, indent=1, sort_keys=True) + "\n")
    result = lc_compare.compare(lib_text, sims)
    result["lib"] = args.lib.name
    result["corner"] = args.corner
    (args.out / "check.json").write_text(json.dumps(result, indent=1, sort_keys=True) + "\n")
    bad = [e for e in result["entries"] if not e["ok"]]
    for e in bad:
        print(f"MISS {e['type']} {e['cell']} {e['where']}: lib {e.get('lib')} sim {e.get('sim')}"
              f"{' ' + e['note'] if e.get('note') else ''}", file=sys.stderr)
    print(f"{args.lib.name} at {args.corner}: {len(result['entries'])} comparisons, {len(bad)} misses, "
          f"verdict {result['verdict']}")
    return 0 if result["verdict"] == "pass" else 1


if __name__ == "__main__":
    sys.exit(main())
