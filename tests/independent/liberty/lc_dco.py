"""The independent checker's part for a DCO delay stage: one input (IN) whose arc to the one
output (OUT) the Liberty gives per state of the other inputs, the trim pins (a timing group
per code, `when` and `sdf_cond` naming it, and one default group without `when`). Shares no
code with flow/ (its own decks decks/dco_edges.sp, dco_states.sp, dco_trim_cap.sp, this code,
lc_liberty's parser, lc_sim's deck runner).

What it simulates is fixed by the Liberty's pin names and table indices alone (plan): the trim
pins are the inputs other than the arc's related pin, T<k> weighing 2^k; the deck puts every
power pg_pin on a source of its own at VDD, ground on another, so each one's charge is read
apart, and each trim pin on a source of its own, so that one ngspice process runs the points
of one input slew at every code (`alter` sets the code). The conditions are those the Liberty
states for a DCO stage, re-derived here:
  - codes 0, the middle one and the last: every table's four corners, SAMPLE interior points
    and the capacitance point (index_1[1], index_2[0]); every code: the capacitance point,
    the middle point and the fastest slew at the largest load (where the codes lie furthest
    apart), so a code's tables are held against their own simulation and the codes' order;
  - per point: delays, transitions, internal energy per output edge as the kit's (the supply
    charge of the power pins plus the charge into ground, halved, less half the load's);
  - DC states (IN and every code): OUT = the Liberty's function; no trim pin moves OUT;
    leakage = the power every source delivers (supplies and inputs held high);
  - IN's capacitances: the largest over the codes; each trim pin's: its own ramp at
    index_1[1], IN low and high, the larger; max_capacitance on the code whose output is the
    slowest at the largest slew and load; the power pin that charges the rising OUT is
    OUT's related_power_pin.
Judged (compare_cell, a pure function of the Liberty text and the simulations): the per-code
tables within 5 % or 2 ps, whichever is larger (specification, section 7; energies,
capacitances and leakage within lc_gates' 10 %), the default group entry by entry the largest
over the codes, the order of the codes and of rise and fall where the simulation tells them
apart by more than lc_gates.ORDER_MIN_GAP."""
import itertools
import random
import re
from concurrent.futures import ThreadPoolExecutor

import lc_gates as gates
import lc_liberty as liberty
import lc_sim as sim

SEED = "thrumline-libcheck-dco-1"
SAMPLE = 3                 # interior points per fully checked code, beyond the table's corners
TIMING = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
POWER = ["rise_power", "fall_power"]
# Specification, section 7: a re-simulated arc within 5 % or 2 ps of its table, whichever is larger.
DELAY_TOL = gates.DELAY_TOL
DELAY_FLOOR_NS = 0.002
# This checker's numerics (its own): a coarse run finds the output edges, then the fine run's
# largest step is the fastest 20-80 % edge over STEPS_PER_EDGE; each half is held for the
# slower delay plus SETTLE_EDGES of the slowest edge. The step-halving entries bound them.
COARSE_SETTLE_NS = 40.0
COARSE_RELTOL = 1e-3
FINE_RELTOL = 1e-4
STEPS_PER_EDGE = 40
SETTLE_EDGES = 25
MIN_TMAX_NS = 5e-5
TIMESTEP_RETRY = (1.0, 0.9, 0.81)
# The trim-capacitance run: each level held this long (ns), at this largest step (ramp fraction).
TRIM_HOLD_NS = 2.0
TRIM_STEPS_PER_RAMP = 100
MAXCAP_RUNS = 8


def delay_within(lib: float, sim_value: float, tol: float = DELAY_TOL, floor: float = DELAY_FLOOR_NS) -> bool:
    """|lib - sim| <= max(tol x |sim|, floor): a delay or transition (ns) against its simulation."""
    return abs(lib - sim_value) <= max(tol * abs(sim_value), floor)


def within(kind: str, lib: float, sim_value: float) -> bool:
    return delay_within(lib, sim_value) if kind in TIMING else gates.within(lib, sim_value, gates.TOL[kind])


# ---------------------------------------------------------------------------------------
# Which cells, and the plan (names and indices only)
def is_dco(cell) -> bool:
    """One output, two or more of whose timing groups carry a `when`, all from one related pin
    (the arc per code), every other input a trim pin T<k> (a kit cell's state-dependent arcs,
    over its logic inputs, are not this); any other timing group of the cell is judged, not a
    reason to skip it."""
    outs = [p for p in cell.children("pin") if p.attr("direction") == "output"]
    if len(outs) != 1:
        return False
    conds = [t for t in outs[0].children("timing") if t.attr("when") is not None]
    related = {t.attr("related_pin") for t in conds}
    others = [p.name for p in cell.children("pin") if p.attr("direction") == "input" and p.name not in related]
    return len(conds) >= 2 and len(related) == 1 and bool(others) and all(re.fullmatch(r"T\d+", o) for o in others)


def roles(cell) -> dict:
    """{"input", "output", "trims" (T0 first), "power" (every primary_power pg_pin), "ground"}."""
    out = [p for p in cell.children("pin") if p.attr("direction") == "output"][0]
    related = [t for t in out.children("timing") if t.attr("when") is not None][0].attr("related_pin")
    ins = [p.name for p in cell.children("pin") if p.attr("direction") == "input"]
    trims = [p for p in ins if p != related]
    if any(not re.fullmatch(r"T\d+", t) for t in trims) or sorted(int(t[1:]) for t in trims) != list(range(len(trims))):
        raise SystemExit(f"{cell.name}: the trim pins (inputs beside {related}) are T0..T<n-1>; found {trims}")
    pg = {t: [g.name for g in cell.children("pg_pin") if g.attr("pg_type") == t]
          for t in ("primary_power", "primary_ground")}
    if not pg["primary_power"] or len(pg["primary_ground"]) != 1:
        raise SystemExit(f"{cell.name}: the DCO decks need power pg_pins and one ground pg_pin; pg_pins {pg}")
    return {"input": related, "output": out.name, "trims": sorted(trims, key=lambda t: int(t[1:])),
            "power": pg["primary_power"], "ground": pg["primary_ground"][0]}


def key(slew, load) -> str:
    return f"{slew:.6g}ns@{load:.6g}pF"


def code_of(expr: str, trims: list):
    """The one code a condition over the trim pins holds for, or None (none or several)."""
    hits = [c for c in range(1 << len(trims))
            if liberty.evaluate(expr, {t: bool(c >> k & 1) for k, t in enumerate(trims)})]
    return hits[0] if len(hits) == 1 else None


def sdf_code(cond: str, trims: list):
    """The code an sdf_cond `T2 == 1'b0 && T1 == 1'b1 && ...` names (every trim pin once), or None."""
    parts = [p.strip() for p in cond.split("&&")]
    found = {}
    for p in parts:
        m = re.fullmatch(r"\(?\s*(\w+)\s*==\s*1'b([01])\s*\)?", p)
        if not m or m.group(1) not in trims or m.group(1) in found:
            return None
        found[m.group(1)] = int(m.group(2))
    if sorted(found) != sorted(trims):
        return None
    return sum(v << int(t[1:]) for t, v in found.items())


def plan(lib_text: str) -> dict:
    """Per DCO cell: its pins, its codes, the points of the fully checked codes and of every
    code, the capacitance point, the max_capacitance search's slew and first load, the
    step-halving points, the trim pins' ramp. Indices and names only."""
    lib = liberty.parse(lib_text)
    tpls = liberty.templates(lib)
    out = {}
    for cell in lib.children("cell"):
        if not is_dco(cell):
            continue
        r = roles(cell)
        ncodes = 1 << len(r["trims"])
        opin = cell.child("pin", r["output"])
        first = [g for t in opin.children("timing") if t.attr("when") is not None for g in t.groups
                 if g.kind == "cell_fall"]
        if not first:
            raise SystemExit(f"{cell.name}: pin {r['output']}'s per-code timing groups have no cell_fall table")
        t = liberty.table(first[0], tpls)
        i1, i2 = t.index_1, t.index_2
        n1, n2 = len(i1), len(i2)
        corners = [(0, 0), (0, n2 - 1), (n1 - 1, 0), (n1 - 1, n2 - 1)]
        rest = [(i, j) for i in range(n1) for j in range(n2) if (i, j) not in corners]
        rng = random.Random(f"{SEED}:{cell.name}:{n1}x{n2}")
        full = corners + sorted(rng.sample(rest, min(SAMPLE, len(rest)))) + [(1, 0)]
        every = [(1, 0), (n1 // 2, n2 // 2), (0, n2 - 1)]
        full_codes = sorted({0, (ncodes - 1) // 2, ncodes - 1})
        points = {}
        for c in range(ncodes):
            for i, j in (full if c in full_codes else []) + every:
                points.setdefault(str(c), {})[key(i1[i], i2[j])] = (i1[i], i2[j])
        out[cell.name] = {"pins": r, "codes": ncodes, "full_codes": full_codes, "points": points,
                          "every_code": [key(i1[i], i2[j]) for i, j in every],
                          "cap_point": key(i1[1], i2[0]), "trim_slew": i1[1], "maxcap_slew": i1[-1],
                          "maxcap_start_load": i2[-1], "last_point": key(i1[-1], i2[-1]),
                          "halving": [key(i1[0], i2[0]), key(i1[-1], i2[-1])]}
    return out


# ---------------------------------------------------------------------------------------
# Simulation
def node(pin: str) -> str:
    return pin.lower()


def arc_nets(p: dict) -> dict:
    nets = {p["input"]: "a", p["output"]: "y", p["ground"]: "g"}
    nets.update({pw: f"s_{node(pw)}" for pw in p["power"]})
    nets.update({t: f"t_{node(t)}" for t in p["trims"]})
    return nets


def trims(p: dict, code: int) -> str:
    """Each trim pin's source at its level at code."""
    return "\n".join(f"Vt_{node(t)} t_{node(t)} 0 {'{vdd}' if code >> k & 1 else 0}"
                     for k, t in enumerate(p["trims"]))


def trim_levels(p: dict, code: int) -> str:
    """The `alter` lines that set each trim pin's source to its level at code (the value a
    line's {vdd} gives: lc_sim.exact)."""
    high = sim.exact(sim.param_text(float(sim.fmt(sim.VDD))))
    return "\n".join(f"alter vt_{node(t)} = {high if code >> k & 1 else 0}" for k, t in enumerate(p["trims"]))


def supplies(p: dict) -> tuple:
    """Each power pin's source and charge integrator, ground's, and the names of their
    integrators' values at t0, t1 and t2 (a run's meas lines: supply_meas)."""
    lines, names, ic = [], [], []
    for pw in p["power"]:
        n = node(pw)
        lines += [f"Vs_{n} s_{n} 0 {{vdd}}", f"Fq_{n} q_{n} 0 Vs_{n} 1", f"Cq_{n} q_{n} 0 1p"]
        ic.append(f"v(q_{n})=0")
    lines += ["Vg g 0 0", "Fq_g 0 q_g Vg 1", "Cq_g q_g 0 1p"]
    ic.append("v(q_g)=0")
    lines.append(".ic " + " ".join(ic))
    for n in [node(pw) for pw in p["power"]] + ["g"]:
        names += [f"q_{n}_{k}" for k in range(3)]
    return "\n".join(lines), names


def supply_meas(p: dict, times: list) -> str:
    """A run's meas lines of the supplies' integrators at times (s: t0, t1, t2)."""
    return "\n".join(f"meas tran q_{n}_{k} FIND v(q_{n}) AT={sim.plain(at, 'n')}"
                     for n in [node(pw) for pw in p["power"]] + ["g"] for k, at in enumerate(times))


EDGE_MEAS = ["delay_h1", "delay_h2", "slope_h1", "slope_h2", "y_start", "y_end_h1", "y_end_h2",
             "qload_0", "qload_1", "qload_2", "qin_0", "qin_rise_end", "qin_1", "qin_fall_end"]


def edge_runs(run_dir, deck, netlist, cell, p, corner, slew, runs, reltol) -> list:
    """Runs of dco_edges.sp at one input slew, in one ngspice process. runs: [(code, load pF,
    thalf ns, largest step ns)]. Per run the .meas values, and tmax_ns: the largest time step
    it was made with (see TIMESTEP_RETRY)."""
    sup, sup_names = supplies(p)
    # the values a deck's {expressions} of .param slew=..n, span, t0=0.1n, thalf=..n would have
    vdd, t0 = float(sim.fmt(sim.VDD)), float("0.1") * 1e-9
    tramp = float(sim.fmt(slew)) * 1e-9 / float(sim.fmt(sim.SLEW_SPAN))
    param_text, exact = sim.param_text, sim.exact

    def one(code, load, thalf, t):
        tstop = 0.1 + 2.02 * thalf
        th = float(sim.fmt(thalf)) * 1e-9
        at = {"t0": t0, "t1": t0 + th, "t2": t0 + 2 * th, "t_rise_end": t0 + tramp, "t_fall_end": t0 + th + tramp,
              "v50": vdd / 2, "v20": 0.2 * vdd, "v80": 0.8 * vdd}
        pwl = [0, 0, t0, 0, t0 + tramp, vdd, t0 + th, vdd, t0 + th + tramp, 0]
        return dict({k: sim.plain(v, "n" if k[0] == "t" else "") for k, v in at.items()},
                    load=exact(param_text(float(sim.fmt(load)) * 1e-12)),
                    pwl=" ".join(exact(param_text(x)) if x else "0" for x in pwl),
                    tstep=sim.fmt(min(t, tstop / 1000)) + "n", tstop=sim.fmt(tstop) + "n", tmax=sim.fmt(t) + "n",
                    trim_levels=trim_levels(p, code), supply_meas=supply_meas(p, [t0, t0 + th, t0 + 2 * th]),
                    code=code, load_pf=load, thalf_ns=thalf, tmax_ns=t), tstop

    def shrunk(own, shrink):
        t = own["tmax_ns"] if shrink == 1.0 else float(f"{own['tmax_ns'] * shrink:.3g}")
        return one(own["code"], own["load_pf"], own["thalf_ns"], t)[0]

    todo = [one(*r) for r in runs]
    first = todo[0][0]
    fields = dict(vdd=sim.fmt(vdd), temp=sim.fmt(sim.TEMP), reltol=sim.fmt(reltol), corner=corner,
                  netlist=str(netlist), instance=sim.instance(netlist, cell, arc_nets(p)), supplies=sup,
                  trims=trims(p, first["code"]), load=sim.fmt(runs[0][1]), pwl=first["pwl"])
    names = EDGE_MEAS + sup_names
    out = sim.transients(run_dir, deck, "dco_edges.sp", fields, todo, names, shrunk)
    return [{**{n: m[n] for n in names}, "tmax_ns": m["run"]["tmax_ns"]} for m in out]


def edge_results(m: dict, load: float, p: dict) -> dict:
    """Liberty quantities of one run, named by the OUTPUT edge; charges in pC, energies pJ."""
    vdd = sim.VDD
    out = {"y_start": m["y_start"], "y_end_h1": m["y_end_h1"], "y_end_h2": m["y_end_h2"], "supply_pc": {}}
    for h, in_edge, t0, t1 in (("h1", "rise", "0", "1"), ("h2", "fall", "1", "2")):
        before = m["y_start"] if h == "h1" else m["y_end_h1"]
        edge = "rise" if m[f"y_end_{h}"] > before else "fall"
        out[f"output_edge_when_input_{in_edge}s"] = edge
        out[f"cell_{edge}"] = m[f"delay_{h}"] * 1e9
        out[f"{edge}_transition"] = abs(m[f"slope_{h}"]) * 1e9
        per_pin = {pw: m[f"q_{node(pw)}_{t1}"] - m[f"q_{node(pw)}_{t0}"] for pw in p["power"]}
        ground = m[f"q_g_{t1}"] - m[f"q_g_{t0}"]
        into_load = abs(m[f"qload_{t1}"] - m[f"qload_{t0}"])
        out[f"{edge}_power"] = vdd * (sum(per_pin.values()) + ground - into_load) / 2
        out["supply_pc"][edge] = per_pin
        out[f"load_pc_{edge}"] = into_load
    out["rise_capacitance"] = (m["qin_rise_end"] - m["qin_0"]) / vdd
    out["fall_capacitance"] = -(m["qin_fall_end"] - m["qin_1"]) / vdd
    return out


def points(run_dir, netlist, cell, p, corner, slew, pts: dict) -> dict:
    """The points of one input slew, {name: (code, load, step scale)}: per point a coarse run
    finds the edges, the fine run's step and hold come from them (never from a Liberty value;
    a step scale < 1 shrinks the step: the step-halving check). The coarse runs (one per code
    and load) in one ngspice process, the fine runs in another. {name: results}."""
    tramp = slew / sim.SLEW_SPAN
    thalf = tramp + COARSE_SETTLE_NS
    cl = sorted({(c, ld) for c, ld, _ in pts.values()})
    coarse = {(c, ld): edge_results(m, ld, p) for (c, ld), m in zip(cl, edge_runs(
        run_dir, "coarse", netlist, cell, p, corner, slew, [(c, ld, thalf, thalf / 50) for c, ld in cl],
        COARSE_RELTOL))}
    fine_runs = sorted(set(pts.values()))
    todo = []
    for c, ld, step_scale in fine_runs:
        r = coarse[(c, ld)]
        edges = [r["rise_transition"], r["fall_transition"]]
        delays = [abs(r["cell_rise"]), abs(r["cell_fall"])]
        tmax = max(MIN_TMAX_NS, min(edges) / STEPS_PER_EDGE) * step_scale
        todo.append((c, ld, float(f"{tramp + max(delays) + SETTLE_EDGES * max(edges) + 0.1:.3g}"),
                     float(f"{tmax:.3g}")))
    by = {}
    for run, (c, ld, th, _), m in zip(fine_runs, todo, edge_runs(run_dir, "fine", netlist, cell, p, corner, slew,
                                                                 todo, FINE_RELTOL)):
        by[run] = {**edge_results(m, ld, p), "slew": slew, "load": ld, "thalf_ns": th, "tmax_ns": m["tmax_ns"]}
    return {name: by[run] for name, run in pts.items()}


def states(run_dir, netlist, cell, p, codes, corner) -> list:
    """Both levels of the input at each code of codes: OUT and the power each source delivers
    (pW). The codes in turn in one ngspice process (each sets the trim pins' sources)."""
    nets = {p["input"]: "a", p["output"]: "y", p["ground"]: "g"}
    nets.update({pw: f"s_{node(pw)}" for pw in p["power"]})
    nets.update({t: f"t_{node(t)}" for t in p["trims"]})
    src = [f"Vs_{node(pw)} s_{node(pw)} 0 {{vdd}}" for pw in p["power"]] + ["Vg g 0 0", trims(p, codes[0])]
    sources = [("a", "Va", p["input"])] + [(f"s_{node(pw)}", f"Vs_{node(pw)}", pw) for pw in p["power"]] \
        + [(f"t_{node(t)}", f"Vt_{node(t)}", t) for t in p["trims"]]
    meas, names = [], ["y_a0", "y_a1"]
    for n, v, _ in sources:
        for lvl, at in (("a0", "0"), ("a1", sim.fmt(sim.VDD))):
            meas.append(f".meas dc p_{n}_{lvl} FIND par('-v({n})*i({v})') AT={at}")
            names.append(f"p_{n}_{lvl}")
    fields = dict(vdd=sim.fmt(sim.VDD), temp=sim.fmt(sim.TEMP), corner=corner, netlist=str(netlist),
                  instance=sim.instance(netlist, cell, nets), sources="\n".join(src), power_meas="\n".join(meas))
    res = sim.run_batch(run_dir, "dc", "dco_states.sp", fields, [({"trim_levels": trim_levels(p, c)}, None)
                                                                 for c in codes], names)
    out = []
    for code, m in zip(codes, res):
        if not isinstance(m, dict):
            raise RuntimeError(f"ngspice {run_dir}/dc.sp, code {code}: {m.strip()} (see dc.out)")
        for a in (0, 1):
            by = {pin: m[f"p_{n}_a{a}"] * 1e12 for n, _, pin in sources}
            out.append({"inputs": {p["input"]: a, **{t: code >> k & 1 for k, t in enumerate(p["trims"])}},
                        "output_volts": m[f"y_a{a}"], "leakage_pw": sum(by.values()), "sources_pw": by})
    return out


def trim_cap(run_dir, netlist, cell, p, pin, a_level, corner, slew) -> dict:
    """Rise and fall capacitance (pF) of one trim pin, the input at a_level, the others low."""
    nets = {p["input"]: "a", p["output"]: "y", p["ground"]: "g"}
    nets.update({pw: f"s_{node(pw)}" for pw in p["power"]})
    nets.update({t: ("t" if t == pin else "0") for t in p["trims"]})
    tramp = slew / sim.SLEW_SPAN
    tmax = tramp / TRIM_STEPS_PER_RAMP
    tstop = 0.1 + 2 * TRIM_HOLD_NS + 0.1
    src = [f"Vs_{node(pw)} s_{node(pw)} 0 {{vdd}}" for pw in p["power"]] + ["Vg g 0 0"]
    fields = dict(vdd=sim.fmt(sim.VDD), temp=sim.fmt(sim.TEMP), corner=corner, netlist=str(netlist),
                  instance=sim.instance(netlist, cell, nets), sources="\n".join(src),
                  a_level=sim.fmt(sim.VDD * a_level), slew=sim.fmt(slew), span=sim.fmt(sim.SLEW_SPAN),
                  thalf=sim.fmt(TRIM_HOLD_NS), tstep=sim.fmt(tmax) + "n", tstop=sim.fmt(tstop) + "n",
                  tmax=sim.fmt(tmax) + "n")
    m = sim.run(run_dir, "trim", "dco_trim_cap.sp", fields,
                ["qt_0", "qt_rise_end", "qt_1", "qt_fall_end", "ymin", "ymax"])
    return {"rise_capacitance": (m["qt_rise_end"] - m["qt_0"]) / sim.VDD,
            "fall_capacitance": -(m["qt_fall_end"] - m["qt_1"]) / sim.VDD,
            "y_min": m["ymin"], "y_max": m["ymax"]}


def max_capacitance(run_dir, netlist, cell, p, code, corner, slew, target, start) -> dict:
    """The load at which the worse output transition at code reaches target (ns), at slew:
    secant steps from start (the largest table load), at most MAXCAP_RUNS runs."""
    tried = []

    def worse(load):
        r = points(run_dir / f"load{len(tried)}", netlist, cell, p, corner, slew, {"p": (code, load, 1.0)})["p"]
        t = max(r["rise_transition"], r["fall_transition"])
        tried.append({"load": load, "worse_transition": t})
        return t

    l0, t0 = start, worse(start)
    l1 = l0 * target / t0
    t1 = worse(l1)
    while not gates.converged(t1, target) and len(tried) < MAXCAP_RUNS:
        l0, t0, l1 = l1, t1, l1 + (target - t1) * (l1 - l0) / (t1 - t0)
        t1 = worse(l1)
    root = l1 + (target - t1) * (l1 - l0) / (t1 - t0) if t1 != t0 else l1
    return {"code": code, "slew": slew, "target_transition": target, "runs": tried,
            "converged": gates.converged(t1, target), "load": root}


def simulate(runs, netlists: dict, lib_text: str, corner: str, target: float, skip=()) -> dict:
    """Every DCO cell of the Liberty but those in skip: {cell: sims}. ngspice runs are limited
    by lc_sim's slots."""
    out = {}
    for cell, pl in plan(lib_text).items():
        if cell in skip:
            continue
        netlist, p = netlists[cell], pl["pins"]
        base = runs / cell
        entry = out[cell] = {"kind": "dco", "pins": p, "points": {}, "halving": {}, "dc": [], "trim_cap": {}}
        # the points of one input slew, every code's and the step-halving ones, in one ngspice
        # process (a second for their fine runs)
        by_slew = {}
        for c, pts in sorted(pl["points"].items()):
            for k, (s, ld) in sorted(pts.items()):
                by_slew.setdefault(s, {})[("points", c, k)] = (int(c), ld, 1.0)
        for k in pl["halving"]:
            s, ld = pl["points"]["0"][k]
            by_slew.setdefault(s, {})[("halving", "0", k)] = (0, ld, 0.5)
        with ThreadPoolExecutor(max_workers=8) as pool:
            groups = [pool.submit(points, base / "points" / f"{sim.fmt(s)}ns", netlist, cell, p, corner, s, pts)
                      for s, pts in sorted(by_slew.items())]
            dcs = pool.submit(states, base / "dc", netlist, cell, p, list(range(pl["codes"])), corner)
            caps = {(t, a): pool.submit(trim_cap, base / "trim" / f"{t}_IN{a}", netlist, cell, p, t, a, corner,
                                        pl["trim_slew"]) for t in p["trims"] for a in (0, 1)}
            for g in groups:
                for (kind, c, k), r in g.result().items():
                    if kind == "halving":
                        entry["halving"][k] = r
                    else:
                        entry["points"].setdefault(c, {})[k] = r
            entry["dc"] = dcs.result()
            for (t, a), f in caps.items():
                entry["trim_cap"].setdefault(t, {})[f"IN{a}"] = f.result()
        # max_capacitance on the fully checked code whose output is the slowest at the last point
        last = pl["last_point"]
        worst = max(pl["full_codes"], key=lambda c: max(entry["points"][str(c)][last]["rise_transition"],
                                                        entry["points"][str(c)][last]["fall_transition"]))
        entry["max_capacitance"] = max_capacitance(base / "maxcap", netlist, cell, p, worst, corner,
                                                   pl["maxcap_slew"], target, pl["maxcap_start_load"])
    return out


# ---------------------------------------------------------------------------------------
# Judging a Liberty text against the simulations (a pure function of both)
def code_groups(pin, kind: str, trims: list) -> tuple:
    """({code: group}, [default groups], [problems]) of pin's timing or internal_power groups."""
    by, default, probs = {}, [], []
    for g in pin.children(kind):
        w = g.attr("when")
        if w is None:
            default.append(g)
            continue
        try:
            c = code_of(w, trims)
        except liberty.LibertyError as exc:
            probs.append(f"{kind} when '{w}': {exc}")
            continue
        if c is None:
            probs.append(f"{kind} when '{w}' names no single code")
        elif c in by:
            probs.append(f"{kind}: code {c} in two groups")
        else:
            by[c] = g
    return by, default, probs


def tables_of(group, tpls, kinds) -> dict:
    return {g.kind: liberty.table(g, tpls) for g in group.groups if g.kind in kinds}


def compare_cell(cell, pl: dict, s: dict, add, kit: dict, tpls: dict, lib=None):
    """Every comparison of one DCO cell; add(kind, cell, where, ok, lib, sim, limit, note, ratio)
    is the checker's entry writer."""
    vdd = sim.VDD
    name = cell.name
    p = pl["pins"]
    trims = p["trims"]
    ncodes = pl["codes"]
    opin = cell.child("pin", p["output"])

    def tol(kind, where, lib_value, sim_value, limit=None):
        if lib_value is None:
            add(kind, name, where, False, note=f"{kind} missing from the Liberty")
            return
        lv = float(lib_value)
        add(kind, name, where, within(kind, lv, sim_value), lib=lv, sim=sim_value,
            limit=limit if limit is not None else (DELAY_TOL if kind in TIMING else gates.TOL[kind]), ratio=True)

    # groups: one per code and one default, in timing and internal_power; conditions
    timing, tdef, tprobs = code_groups(opin, "timing", trims)
    power, pdef, pprobs = code_groups(opin, "internal_power", trims)
    for prob in tprobs + pprobs:
        add("dco_groups", name, prob, False)
    for kind, by, default in (("timing", timing, tdef), ("internal_power", power, pdef)):
        add("dco_groups", name, f"{kind} codes", sorted(by) == list(range(ncodes)), lib=sorted(by),
            sim=list(range(ncodes)))
        add("dco_groups", name, f"{kind} default group", len(default) == 1, lib=len(default), sim=1,
            note=None if len(default) == 1 else "one group without `when` (the default) expected")
        for g in list(by.values()) + default:
            add("dco_groups", name, f"{kind} related_pin", g.attr("related_pin") == p["input"],
                lib=g.attr("related_pin"), sim=p["input"])
    for c, g in sorted(timing.items()):
        sc = g.attr("sdf_cond")
        add("dco_groups", name, f"code {c} sdf_cond", sc is not None and sdf_code(sc, trims) == c, lib=sc, sim=c)
        add("timing_type", name, f"code {c}", g.attr("timing_type") == "combinational", lib=g.attr("timing_type"),
            sim="combinational")
    for g in tdef:
        add("dco_groups", name, "default sdf_cond", g.attr("sdf_cond") is None, lib=g.attr("sdf_cond"), sim=None)
    for pin in cell.children("pin"):
        for g in pin.children("timing"):
            if pin.name != p["output"] or g.attr("related_pin") in trims:
                add("timing_arc", name, f"pin {pin.name} related {g.attr('related_pin')}", False,
                    note="a timing group other than the output's arc from the input")

    # simulated points against each code's tables
    sims_pts = s["points"]
    lib_tables = {}
    for c, g in timing.items():
        try:
            lib_tables[c] = {**tables_of(g, tpls, TIMING), **(tables_of(power[c], tpls, POWER) if c in power else {})}
        except liberty.LibertyError as exc:
            add("dco_tables", name, f"code {c}", False, note=str(exc))
    senses = set()
    for c in range(ncodes):
        pts = sims_pts.get(str(c), {})
        missing = [k for k in pl["points"].get(str(c), {}) if k not in pts]
        if missing:
            add("simulation", name, f"code {c} " + ",".join(missing), False,
                note="the Liberty's table indices ask for points that were not simulated")
        tabs = lib_tables.get(c, {})
        for kind in TIMING + POWER:
            if kind not in tabs:
                add(kind, name, f"code {c}", False, note=f"{kind} table missing")
        for k, pt in sorted(pts.items()):
            add("settled", name, f"code {c} {k}", all(gates.settled(pt[y], vdd) for y in ("y_end_h1", "y_end_h2")),
                sim=[pt["y_end_h1"], pt["y_end_h2"]])
            senses.add((pt["output_edge_when_input_rises"], pt["output_edge_when_input_falls"]))
            for kind, t in tabs.items():
                hit = [(i, j) for i, x in enumerate(t.index_1) for j, y in enumerate(t.index_2) if key(x, y) == k]
                if hit:
                    tol(kind, f"code {c} {k}", t.at(*hit[0]), pt[kind])
            for a, b in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition"), ("rise_power", "fall_power")):
                if a in tabs and b in tabs:
                    hit = [(i, j) for i, x in enumerate(tabs[a].index_1) for j, y in enumerate(tabs[a].index_2)
                           if key(x, y) == k]
                    if hit:
                        la, lb = tabs[a].at(*hit[0]), tabs[b].at(*hit[0])
                        add(f"order {a}/{b}", name, f"code {c} {k}", gates.order_agrees(la, lb, pt[a], pt[b]),
                            lib=la - lb, sim=pt[a] - pt[b],
                            note=None if gates.order_judged(pt[a], pt[b]) else "not judged: simulated gap below ORDER_MIN_GAP")
    sense = {("fall", "rise"): "negative_unate", ("rise", "fall"): "positive_unate"}.get(senses.pop()) \
        if len(senses) == 1 else "non_unate"
    for c, g in sorted(timing.items()) + [("default", g) for g in tdef]:
        add("timing_sense", name, f"code {c}", g.attr("timing_sense") == sense, lib=g.attr("timing_sense"), sim=sense)

    # the codes' order, at the points every code was simulated at
    for k in pl["every_code"]:
        for kind in TIMING:
            for a, b in itertools.combinations(range(ncodes), 2):
                ta, tb = lib_tables.get(a, {}).get(kind), lib_tables.get(b, {}).get(kind)
                pa, pb = sims_pts.get(str(a), {}).get(k), sims_pts.get(str(b), {}).get(k)
                if ta is None or tb is None or pa is None or pb is None:
                    continue
                hit = [(i, j) for i, x in enumerate(ta.index_1) for j, y in enumerate(ta.index_2) if key(x, y) == k]
                if not hit:
                    continue
                la, lb = ta.at(*hit[0]), tb.at(*hit[0])
                add(f"code order {kind}", name, f"codes {a}/{b} {k}", gates.order_agrees(la, lb, pa[kind], pb[kind]),
                    lib=la - lb, sim=pa[kind] - pb[kind],
                    note=None if gates.order_judged(pa[kind], pb[kind]) else "not judged: simulated gap below ORDER_MIN_GAP")

    # the default groups: entry by entry the largest over the codes
    for kind, default, by, kinds in (("timing", tdef, timing, TIMING), ("internal_power", pdef, power, POWER)):
        for g in default[:1]:
            try:
                dt = tables_of(g, tpls, kinds)
                ct = {c: tables_of(by[c], tpls, kinds) for c in by}
            except liberty.LibertyError as exc:
                add("dco_default", name, kind, False, note=str(exc))
                continue
            for q in kinds:
                if q not in dt or any(q not in t for t in ct.values()) or not ct:
                    add("dco_default", name, f"{kind} {q}", False, note="table missing")
                    continue
                d = dt[q]
                bad = [(i, j) for i in range(len(d.index_1)) for j in range(len(d.index_2))
                       if not gates.same_value(d.at(i, j), max(t[q].at(i, j) for t in ct.values()))]
                add("dco_default", name, f"{kind} {q}", not bad, lib=len(bad), sim=0,
                    note=f"entries not the largest over the codes at {bad[:3]}" if bad else None)

    # the checker's own accuracy: halving the fine time step
    for k, h in sorted(s.get("halving", {}).items()):
        base = sims_pts.get("0", {}).get(k)
        if base is None:
            add("step_halving", name, f"code 0 {k}", False, note="base point not simulated")
            continue
        for q in TIMING + POWER + ["rise_capacitance", "fall_capacitance"]:
            add("step_halving", name, f"code 0 {k} {q}", gates.step_stable(base[q], h[q]), lib=h[q], sim=base[q],
                limit=gates.STEP_TOL, ratio=True, note="here lib = the result at half the time step, sim = at the normal step")

    # DC: function, no trim pin moves OUT, leakage
    states_ = s["dc"]
    levels = [gates.logic_level(st["output_volts"], vdd) for st in states_]
    f = opin.attr("function")
    for st, level in zip(states_, levels):
        where = " ".join(f"{k}={v}" for k, v in st["inputs"].items())
        if f is None or level is None:
            add("function", name, where, False, lib=f, sim=st["output_volts"],
                note="function missing" if f is None else "simulated output is not a logic level")
            continue
        try:
            want = liberty.evaluate(f, {k: bool(v) for k, v in st["inputs"].items()})
        except liberty.LibertyError as exc:
            add("function", name, where, False, lib=f, note=str(exc))
            continue
        add("function", name, where, want == level, lib=f"{opin.name}={int(want)} ({f})",
            sim=f"{opin.name}={int(level)} ({st['output_volts']:.4g} V)")
    for t in trims:
        for a in (0, 1):
            lv = {levels[n] for n, st in enumerate(states_) if st["inputs"][p["input"]] == a}
            add("trim_no_arc", name, f"{t} with {p['input']}={a}", len(lv) == 1 and None not in lv,
                lib="no arc", sim=sorted(str(x) for x in lv), note=None if len(lv) == 1 else "OUT depends on the code")
    leaks = cell.children("leakage_power")
    covered = [0] * len(states_)
    for lp in leaks:
        when = lp.attr("when")
        try:
            hits = [n for n, st in enumerate(states_) if levels[n] is not None and when is not None and liberty.evaluate(
                when, {**{k: bool(v) for k, v in st["inputs"].items()}, opin.name: levels[n]})]
        except liberty.LibertyError as exc:
            add("leakage_power", name, f"when {when}", False, note=str(exc))
            continue
        if len(hits) != 1:
            add("leakage_power", name, f"when {when}", False, note=f"'when' matches {len(hits)} simulated states, not one")
            continue
        covered[hits[0]] += 1
        tol("leakage_power", f"when {when}", lp.attr("value"), states_[hits[0]]["leakage_pw"])
    for n, c in enumerate(covered):
        if c != 1:
            add("leakage_power", name, " ".join(f"{k}={v}" for k, v in states_[n]["inputs"].items()), False,
                note=f"state covered by {c} leakage_power entries, not one")
    tol("cell_leakage_power", "cell", cell.attr("cell_leakage_power"),
        sum(st["leakage_pw"] for st in states_) / len(states_))

    # input pins: IN's capacitance the largest over the codes; the trim pins' the larger over IN
    ipin = cell.child("pin", p["input"])
    caps = [sims_pts.get(str(c), {}).get(pl["cap_point"]) for c in range(ncodes)]
    if any(x is None for x in caps):
        add("capacitance", name, f"pin {p['input']}", False, note="the capacitance point is not simulated at every code")
    else:
        rc, fc = max(x["rise_capacitance"] for x in caps), max(x["fall_capacitance"] for x in caps)
        where = f"pin {p['input']} at {pl['cap_point']}, largest over the codes"
        tol("rise_capacitance", where, ipin.attr("rise_capacitance"), rc)
        tol("fall_capacitance", where, ipin.attr("fall_capacitance"), fc)
        tol("capacitance", where, ipin.attr("capacitance"), (rc + fc) / 2)
    for t in trims:
        tp = cell.child("pin", t)
        tc = s["trim_cap"].get(t, {})
        if sorted(tc) != ["IN0", "IN1"]:
            add("capacitance", name, f"pin {t}", False, note="trim pin not simulated")
            continue
        for lvl, r in sorted(tc.items()):
            stays = r["y_min"] > vdd / 2 if lvl == "IN0" else r["y_max"] < vdd / 2
            add("trim_no_arc", name, f"{t} ramps with {p['input']}={lvl[-1]}", stays, sim=[r["y_min"], r["y_max"]],
                note=None if stays else "OUT crossed VDD/2 as the trim pin moved")
        rc = max(r["rise_capacitance"] for r in tc.values())
        fc = max(r["fall_capacitance"] for r in tc.values())
        where = f"pin {t}, ramp {pl['trim_slew']:g} ns, larger over {p['input']} low and high"
        tol("rise_capacitance", where, tp.attr("rise_capacitance"), rc)
        tol("fall_capacitance", where, tp.attr("fall_capacitance"), fc)
        tol("capacitance", where, tp.attr("capacitance"), (rc + fc) / 2)
    for pin in [p["input"]] + trims:
        mt = cell.child("pin", pin).attr("max_transition")
        add("max_transition", name, f"pin {pin}", mt is not None and gates.same_value(float(mt),
                                                                                       float(kit["default_max_transition"])),
            lib=float(mt) if mt is not None else None, sim=float(kit["default_max_transition"]))

    # the output's max_capacitance
    mc = s.get("max_capacitance", {})
    if not mc.get("converged"):
        add("max_capacitance", name, f"pin {p['output']}", False, note="max_capacitance search did not converge")
    else:
        tol("max_capacitance", f"pin {p['output']} (code {mc['code']})", opin.attr("max_capacitance"), mc["load"])

    # power pins: the one that charges the rising OUT is OUT's (and IN's) related_power_pin; its
    # voltage is the library's and the simulation's
    cp = sims_pts.get("0", {}).get(pl["cap_point"])
    if cp is not None:
        charging = max(cp["supply_pc"]["rise"], key=lambda pw: cp["supply_pc"]["rise"][pw])
        for pin in (p["output"], p["input"]):
            rp = cell.child("pin", pin).attr("related_power_pin")
            add("related_power_pin", name, f"pin {pin}", rp == charging, lib=rp, sim=charging,
                note=None if rp == charging else "not the power pin that charges the rising output")
    for t in trims:
        rp = cell.child("pin", t).attr("related_power_pin")
        add("related_power_pin", name, f"pin {t}", rp in p["power"], lib=rp, sim=p["power"])
    if lib is not None:
        vmap = {}
        for args in [a for n, a in lib.complex if n == "voltage_map"]:
            if len(args) == 2:
                vmap[args[0].strip()] = args[1].strip()
        for pw in p["power"]:
            vn = cell.child("pg_pin", pw).attr("voltage_name")
            v = vmap.get(vn)
            ok = v is not None and gates.same_value(float(v), vdd)
            add("voltage_map", name, f"pg_pin {pw} voltage_name {vn}", ok, lib=v, sim=vdd,
                note=None if ok else "no voltage_map at the simulated supply for this pg_pin")


def compare(lib_text: str, sims: dict) -> dict:
    """The DCO cells' comparisons alone: {"entries", "verdict"}."""
    entries = []

    def add(kind, cell, where, ok, lib=None, sim=None, limit=None, note=None, ratio=False):
        e = {"type": kind, "cell": cell, "where": where, "ok": bool(ok)}
        if lib is not None:
            e["lib"] = lib
        if sim is not None:
            e["sim"] = sim
        if ratio and sim:
            e["ratio"] = lib / sim
        if limit is not None:
            e["limit"] = limit
        if note:
            e["note"] = note
        entries.append(e)

    try:
        lib = liberty.parse(lib_text)
        tpls = liberty.templates(lib)
    except liberty.LibertyError as exc:
        add("parse", "", "", False, note=str(exc))
        return {"entries": entries, "verdict": "fail"}
    for cell_name, pl in plan(lib_text).items():
        s = sims["cells"].get(cell_name)
        if s is None or s.get("kind") != "dco":
            add("simulation", cell_name, "", False, note="no DCO simulation of this cell")
            continue
        compare_cell(lib.child("cell", cell_name), pl, s, add, sims["kit"], tpls, lib)
    return {"entries": entries, "verdict": "pass" if entries and all(e["ok"] for e in entries) else "fail"}


# ---------------------------------------------------------------------------------------
# Its lines in reports/liberty_check.md (lc_report.py)
REPORT_TEXT = (
    "A DCO delay stage (`lc_dco.py`, decks `decks/dco_edges.sp`, `dco_states.sp`, `dco_trim_cap.sp`): "
    "its arc per trim code, codes 0, the middle one and the last at the four table corners, "
    f"{SAMPLE} interior points (seed `{SEED}`) and the capacitance point, every code at three "
    "points (the capacitance point, the middle one, the fastest slew at the largest load), with "
    "every power pin on a source of its own (internal energy as the kit's: the power pins' "
    "charge and the ground's averaged, less half the load's); delays and transitions within "
    f"±{DELAY_TOL * 100:g} % or {DELAY_FLOOR_NS * 1000:g} ps, whichever is larger; the codes' "
    "order at the points every code is simulated at; the default group entry by entry the "
    "largest over the codes; DC states of IN and every code (function, no trim pin moves the "
    "output, leakage of every source); each trim pin's capacitance, IN low and high.")


def report_rows(check: dict, cell: str, entry: dict) -> list:
    """A DCO stage's arcs in the report's arc table: one row per code."""
    p = entry["pins"]
    mc = entry.get("max_capacitance", {})
    rows = []
    for c, pts in sorted(entry["points"].items(), key=lambda kv: int(kv[0])):
        code = int(c)
        side = " ".join(f"{t}={code >> k & 1}" for k, t in reversed(list(enumerate(p["trims"]))))
        found = f"{mc['load']:.4g} (this code)" if mc.get("code") == code else "-"
        rows.append(f"| {check['corner']} | {check['lib']} | {cell} | {p['input']}->{p['output']} | {side} | "
                    f"negative_unate | {len(pts)} | {found} | {check['verdict']} |")
    return rows
