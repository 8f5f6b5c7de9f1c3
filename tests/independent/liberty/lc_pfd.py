"""The independent checker's part for a tri-state phase-frequency detector: a cell with two
inputs and two outputs, each input clocking a flip-flop whose output it sets on its rising
edge, both outputs cleared once both are set. Shares no code with flow/ (its own decks
decks/pfd_events.sp, pfd_pulse.sp, pfd_hold.sp, this runner's code, lc_liberty's parser).

What it simulates is fixed by the cell's pin names and the Liberty's table indices alone;
which input sets which output it finds by simulation. The conditions are those the Liberty
states for a PFD (both outputs carry the table's load; a preamble in which both clocks rise,
the second falls a window later and the first a window after that; then the sequence of the
decks; windows of 1 ns + two ramps + 10 x load / the largest table load; the widths of the
narrowest working pulses; leakage averaged over 50 ns after a 200 ns hold), re-derived here:
  - every table point sampled (the four corners and SAMPLE interior points per table type):
    the set arcs (cell_rise, rise_transition, rise_power) and the reset arcs (cell_fall,
    fall_transition, fall_power), each clock's capacitances and falling-edge energy;
  - that an output moves on its clocks' rising edges only (timing_type rising_edge), and
    is set by one clock and cleared by the other;
  - min_pulse_width at sampled slews by its own bisection; leakage in every state;
    max_capacitance of each output.
The runs of one input slew share an ngspice process (lc_sim.run_batch), as do the held states,
and each clock's min_pulse_width searches (a process a round: the next trial of each search)
and both outputs' max_capacitance searches (a step of both)."""
import itertools
import random

import lc_gates as gates
import lc_liberty as liberty
import lc_sim as sim

SEED = "thrumline-libcheck-pfd-1"
SAMPLE = 4             # interior points per 2-D table type, beyond its four corners
SAMPLE_1D = 2          # interior slews per clock-pin power table, beyond its ends
SAMPLE_MPW = 1         # interior slews per min_pulse_width table, beyond its ends
SET_TABLES = ["cell_rise", "rise_transition", "rise_power"]
CLEAR_TABLES = ["cell_fall", "fall_transition", "fall_power"]
# The Liberty's stated conditions (see the module docstring).
SETTLE_NS = 1.0
HOLD_NS, AVERAGE_NS, EDGE_GAP_NS = 200.0, 50.0, 2.0
# This checker's numerics: a coarse run finds the output edges, the fine run's largest step
# is the fastest 20-80 % edge over FINE_STEPS_PER_EDGE (between FINE_TMAX_MIN_NS and
# FINE_TMAX_NS), with its own tolerances; the step-halving entries bound what they move.
COARSE_TMAX_NS, COARSE_RELTOL, COARSE_TRTOL = 0.02, 1e-3, 7
FINE_STEPS_PER_EDGE, FINE_TMAX_MIN_NS, FINE_TMAX_NS = 10, 0.001, 0.02
FINE_RELTOL, FINE_TRTOL = 1e-5, 0.1
# The bisection: first trial width = the ramp + MPW_FIRST_NS, doubled at most MPW_DOUBLINGS
# times, then MPW_STEPS halvings (a trial's verdict: lc_gates.pulse_level).
MPW_FIRST_NS, MPW_DOUBLINGS, MPW_STEPS = 0.5, 3, 12
MAXCAP_RUNS = 8


# ---------------------------------------------------------------------------------------
# Which cells, and the plan (names and indices only)
def is_pfd(cell) -> bool:
    ins = [p for p in cell.children("pin") if p.attr("direction") == "input"]
    outs = [p for p in cell.children("pin") if p.attr("direction") == "output"]
    return len(ins) == 2 and len(outs) == 2


def pins(cell) -> dict:
    pg = {t: [g.name for g in cell.children("pg_pin") if g.attr("pg_type") == t]
          for t in ("primary_power", "primary_ground")}
    if len(pg["primary_power"]) != 1 or len(pg["primary_ground"]) != 1:
        raise SystemExit(f"{cell.name}: the PFD decks need one supply and one ground pin; pg_pins {pg}")
    return {"inputs": [p.name for p in cell.children("pin") if p.attr("direction") == "input"],
            "outputs": [p.name for p in cell.children("pin") if p.attr("direction") == "output"],
            "power": pg["primary_power"][0], "ground": pg["primary_ground"][0]}


def key(slew, load) -> str:
    return f"{slew:.6g}ns@{load:.6g}pF"


def index_1d(group) -> list:
    """index_1 of a 1-D table group (its own, as the writer puts it)."""
    own = group.complex_attr("index_1")
    return liberty.numbers(",".join(own)) if own else []


def values_1d(group) -> list:
    vals = group.complex_attr("values")
    return liberty.numbers(",".join(vals)) if vals else []


def ends_and_sample(n: int, extra: int, tag: str) -> list:
    inner = list(range(1, n - 1))
    rng = random.Random(f"{SEED}:{tag}:{n}")
    return sorted({0, n - 1} | set(rng.sample(inner, min(extra, len(inner)))))


def mpw_group(pin):
    found = [t for t in pin.children("timing") if t.attr("timing_type") == "min_pulse_width"]
    return found[0] if len(found) == 1 else None


def plan(lib_text: str) -> dict:
    """Per PFD cell: its pins, the (slew, load) points, the capacitance point, the
    max_capacitance search's slew and first load, the step-halving points, the slews of
    each clock's min_pulse_width and falling-edge power. Indices and names only."""
    lib = liberty.parse(lib_text)
    tpls = liberty.templates(lib)
    out = {}
    for cell in lib.children("cell"):
        if not is_pfd(cell):
            continue
        p = pins(cell)
        points, grid = {}, None
        for o in p["outputs"]:
            pin = cell.child("pin", o)
            for g in pin.children("timing") + pin.children("internal_power"):
                for t in g.groups:
                    if t.kind not in SET_TABLES + CLEAR_TABLES:
                        continue
                    tab = liberty.table(t, tpls)
                    grid = grid or (tab.index_1, tab.index_2)
                    corners = [(0, 0), (0, len(tab.index_2) - 1), (len(tab.index_1) - 1, 0),
                               (len(tab.index_1) - 1, len(tab.index_2) - 1)]
                    rest = [(i, j) for i in range(len(tab.index_1)) for j in range(len(tab.index_2))
                            if (i, j) not in corners]
                    rng = random.Random(f"{SEED}:{cell.name}:{o}:{g.attr('related_pin')}:{t.kind}")
                    for i, j in corners + rng.sample(rest, min(SAMPLE, len(rest))):
                        points[key(tab.index_1[i], tab.index_2[j])] = (tab.index_1[i], tab.index_2[j])
        entry = {"pins": p, "points": points, "mpw": {}, "pin_power": {}}
        if grid:
            i1, i2 = grid
            cap = (i1[1], i2[0])
            points[key(*cap)] = cap
            entry.update(cap_point=key(*cap), load_max=i2[-1], load_min=i2[0], fast=i1[0],
                         maxcap_slew=i1[-1], maxcap_start_load=i2[-1],
                         halving=[key(i1[0], i2[0]), key(i1[-1], i2[-1])])
            for c in p["inputs"]:
                pin = cell.child("pin", c)
                for g in pin.children("internal_power"):
                    for t in g.groups:
                        if t.kind == "fall_power":
                            idx = index_1d(t)
                            for k in ends_and_sample(len(idx), SAMPLE_1D, f"{cell.name}:{c}:pin_power"):
                                entry["pin_power"].setdefault(c, []).append(idx[k])
                                points[key(idx[k], i2[0])] = (idx[k], i2[0])
                mg = mpw_group(pin)
                for t in (mg.groups if mg else []):
                    if t.kind in ("rise_constraint", "fall_constraint"):
                        idx = index_1d(t)
                        for k in ends_and_sample(len(idx), SAMPLE_MPW, f"{cell.name}:{c}:mpw"):
                            if idx[k] not in entry["mpw"].setdefault(c, []):
                                entry["mpw"][c].append(idx[k])
        out[cell.name] = entry
    return out


# ---------------------------------------------------------------------------------------
# Simulation
def pwl(points) -> str:
    return " ".join(f"{sim.fmt(t)}n {sim.fmt(v)}" for t, v in points)


def alter_pwl(points) -> str:
    """pwl(points) for `alter`: the values the PWL line would give (lc_sim.exact)."""
    return " ".join(sim.exact(x) for x in pwl(points).split())


def alter_load(load) -> str:
    """A load (pF) for `alter`: the value {cl} of .param cl=<load>p gives a line (lc_sim.param_text)."""
    return sim.exact(sim.param_text(float(sim.fmt(load)) * 1e-12))


def clock(edges, vdd) -> list:
    """PWL points of a clock from 0 V: each edge (start ns, 1 or 0, 0-100 % ramp ns)."""
    pts, level = [(0.0, 0.0)], 0.0
    for t, up, ramp in edges:
        pts += [(t, level), (t + ramp, vdd * up)]
        level = vdd * up
    return pts


def window(slew, load, load_max) -> float:
    return SETTLE_NS + 2 * slew / 0.6 + 10.0 * load / load_max


def nets(roles: dict, p: dict) -> dict:
    """The deck's nets: the clock that sets the first output on ca, that output on qa."""
    a, b = roles["clocks"]
    qa, qb = roles["outputs"]
    return {a: "ca", b: "cb", qa: "qa", qb: "qb", p["power"]: "vdd", p["ground"]: "0"}


def circuit(corner, netlist, cell, roles, p, reltol, trtol) -> dict:
    """A deck's fields common to its runs."""
    return dict(vdd=sim.fmt(sim.VDD), temp=sim.fmt(sim.TEMP), corner=corner, netlist=str(netlist),
                instance=sim.instance(netlist, cell, nets(roles, p)), reltol=sim.fmt(reltol), trtol=sim.fmt(trtol))


def tran(tmax, stop) -> dict:
    """A run's step and length fields (ns)."""
    return dict(tmax=sim.fmt(tmax) + "n", tstep=sim.fmt(min(tmax, stop / 1000)) + "n", tstop=sim.fmt(stop) + "n",
                tmax_ns=tmax)


def runs_retrying(run_dir, deck, template, fields, runs, names) -> list:
    """sim.transients: the runs in one ngspice process; one that ngspice gave up on again
    alone, at 0.9 and 0.81 of its largest step (its first step kept)."""
    def shrunk(own, shrink):
        return {**own, "tmax": sim.fmt(own["tmax_ns"] * shrink) + "n"}
    first = runs[0][0]
    fields = {**fields, "pwl_a": first["pwl_a"], "pwl_b": first["pwl_b"], "load": first.get("load_pf", "0")}
    return [{n: m[n] for n in names} for m in sim.transients(run_dir, deck, template, fields, runs, names, shrunk)]


EVENT_MEAS = (["set_a", "clr_a", "set_b", "clr_b", "set_a_tr", "clr_a_tr", "set_b_tr", "clr_b_tr"]
              + [f"sup{k}" for k in range(8)] + ["la0", "la1", "lb4", "lb5"]
              + [f"{c}_{e}{k}" for c in ("ca", "cb") for e in ("r", "f") for k in (0, 1)]
              + [f"{q}_{k}" for q in ("qa", "qb") for k in range(8)]
              + ["qa_max_fall", "qb_max_fall", "qa_max_fall7", "qb_max_fall7"])


def events_run(slew, load, load_max, tmax) -> tuple:
    """One run of pfd_events: its fields and its length (ns)."""
    vdd = sim.VDD
    ramp = slew / 0.6
    T = window(slew, load, load_max)
    w = [0.1 + 3 * T + k * T for k in range(8)]
    a = clock([(0.1, 1, ramp), (0.1 + 2 * T, 0, ramp), (w[0], 1, ramp), (w[2], 0, ramp), (w[5], 1, ramp)], vdd)
    b = clock([(0.1, 1, ramp), (0.1 + T, 0, ramp), (w[1], 1, ramp), (w[3], 0, ramp), (w[4], 1, ramp),
               (w[6], 0, ramp)], vdd)
    stop = w[7] + 0.05
    ws = [sim.fmt(t) for t in w]
    # the .meas values a deck's {vdd/2} and {<w>n+tramp} (.param tramp=<ramp>n) would have
    at = {"v50": vdd / 2, "v20": 0.2 * vdd, "v80": 0.8 * vdd,
          **{f"w{k}_ramp": float(ws[k]) * 1e-9 + float(sim.fmt(ramp)) * 1e-9 for k in (0, 2, 4, 6)}}
    own = dict(tran(tmax, stop), pwl_a=alter_pwl(a), pwl_b=alter_pwl(b), load=alter_load(load),
               load_pf=sim.fmt(load), **{f"w{k}": t for k, t in enumerate(ws)},
               **{k: sim.plain(v, "" if k[0] == "v" else "n") for k, v in at.items()})
    return own, stop


def event_results(m: dict, roles: dict) -> dict:
    """Liberty quantities of one events run (ns, pJ, pF) and the outputs' levels."""
    vdd = sim.VDD
    a, b = roles["clocks"]
    qa, qb = roles["outputs"]
    sup = [m[f"sup{k}"] for k in range(8)]
    return {
        "arcs": {
            f"{a}->{qa}": {"edge": "rise", "cell_rise": m["set_a"] * 1e9, "rise_transition": m["set_a_tr"] * 1e9,
                           "rise_power": vdd * ((sup[1] - sup[0]) - (m["la1"] - m["la0"]))},
            f"{b}->{qa}": {"edge": "fall", "cell_fall": m["clr_a"] * 1e9, "fall_transition": m["clr_a_tr"] * 1e9,
                           "fall_power": vdd * (sup[2] - sup[1])},
            f"{b}->{qb}": {"edge": "rise", "cell_rise": m["set_b"] * 1e9, "rise_transition": m["set_b_tr"] * 1e9,
                           "rise_power": vdd * ((sup[5] - sup[4]) - (m["lb5"] - m["lb4"]))},
            f"{a}->{qb}": {"edge": "fall", "cell_fall": m["clr_b"] * 1e9, "fall_transition": m["clr_b_tr"] * 1e9,
                           "fall_power": vdd * (sup[6] - sup[5])},
        },
        "clocks": {
            a: {"rise_capacitance": (m["ca_r1"] - m["ca_r0"]) / vdd, "fall_capacitance": -(m["ca_f1"] - m["ca_f0"]) / vdd,
                "fall_power": vdd * (sup[3] - sup[2])},
            b: {"rise_capacitance": (m["cb_r1"] - m["cb_r0"]) / vdd, "fall_capacitance": -(m["cb_f1"] - m["cb_f0"]) / vdd,
                "fall_power": vdd * (sup[7] - sup[6])},
        },
        "levels": {"qa": [m[f"qa_{k}"] for k in range(8)], "qb": [m[f"qb_{k}"] for k in range(8)]},
        "max_on_falls": max(m["qa_max_fall"], m["qb_max_fall"], m["qa_max_fall7"], m["qb_max_fall7"]),
    }


def events_points(run_dir, netlist, cell, roles, p, corner, slew, points, load_max) -> dict:
    """The points of one input slew, {name: (load, step scale)}: per point a coarse run finds
    the output edges, the fine run measures (its largest step from those edges times the step
    scale). The coarse runs (one per load) in one ngspice process, the fine runs (one per load
    and scale) in another. {name: results}."""
    loads = sorted({ld for ld, _ in points.values()})
    coarse = runs_retrying(run_dir, "events", "pfd_events.sp",
                           circuit(corner, netlist, cell, roles, p, COARSE_RELTOL, COARSE_TRTOL),
                           [events_run(slew, ld, load_max, COARSE_TMAX_NS) for ld in loads], EVENT_MEAS)
    coarse = {ld: event_results(m, roles) for ld, m in zip(loads, coarse)}
    fine_runs = sorted(set(points.values()))
    tmaxes = []
    for ld, step_scale in fine_runs:
        edges = [abs(v[k]) for v in coarse[ld]["arcs"].values() for k in ("rise_transition", "fall_transition")
                 if k in v]
        tmax = min(FINE_TMAX_NS, max(FINE_TMAX_MIN_NS, min(edges) / FINE_STEPS_PER_EDGE)) * step_scale
        tmaxes.append(float(f"{tmax:.3g}"))
    fine = runs_retrying(run_dir / "fine", "events", "pfd_events.sp",
                         circuit(corner, netlist, cell, roles, p, FINE_RELTOL, FINE_TRTOL),
                         [events_run(slew, ld, load_max, t) for (ld, _), t in zip(fine_runs, tmaxes)], EVENT_MEAS)
    by = {run: {**event_results(m, roles), "slew": slew, "load": run[0], "tmax_ns": t}
          for run, m, t in zip(fine_runs, fine, tmaxes)}
    return {name: by[run] for name, run in points.items()}


def probe_roles(run_dir, netlist, cell, p, corner) -> dict:
    """Which input sets which output: both clocks rise and fall (the reset clears both),
    then the first input rises alone; the output that is high after it is its own."""
    a, b = p["inputs"]
    trial = {"clocks": [a, b], "outputs": list(p["outputs"])}
    fast = 0.02
    ca = clock([(0.1, 1, fast), (3.1, 0, fast), (6.1, 1, fast)], sim.VDD)
    cb = clock([(0.1, 1, fast), (3.1, 0, fast)], sim.VDD)
    own = dict(tran(0.01, 9.2), pwl_a=alter_pwl(ca), pwl_b=alter_pwl(cb), t_from="8", t_to="9")
    fields = circuit(corner, netlist, cell, trial, p, FINE_RELTOL, FINE_TRTOL)
    m = runs_retrying(run_dir, "probe", "pfd_hold.sp", fields, [(own, 9.2)], ["qa_end", "qb_end"])[0]
    high = [gates.logic_level(m["qa_end"], sim.VDD), gates.logic_level(m["qb_end"], sim.VDD)]
    if high == [True, False]:
        return trial
    if high == [False, True]:
        return {"clocks": [a, b], "outputs": list(reversed(p["outputs"]))}
    raise SystemExit(f"{cell}: after {a} rose alone the outputs are {m['qa_end']:.3g} V and {m['qb_end']:.3g} V: "
                     f"not one set and one clear, so not a PFD the checker knows")


def clock_roles(roles, clk) -> dict:
    """roles with clk first: the clock under test on ca, its own output on qa."""
    k = roles["clocks"].index(clk)
    return {"clocks": [clk, roles["clocks"][1 - k]], "outputs": [roles["outputs"][k], roles["outputs"][1 - k]]}


def pulse_run(high, slew, width, load, fast, load_max) -> tuple:
    """One trial pulse of width (ns, 50 % to 50 %) on ca, ramps at slew: a run of pfd_pulse
    and its length (ns). ca's own output must be set (high pulse: and cleared by the other
    clock), or set by the rising edge after a low pulse (pulse_works)."""
    vdd, ramp, fr = sim.VDD, slew / 0.6, fast / 0.6
    T = window(slew, load, load_max)
    t0 = 0.1 + 3 * T
    own = clock([(0.1, 1, ramp), (0.1 + 2 * T, 0, ramp)], vdd)
    other = clock([(0.1, 1, ramp), (0.1 + T, 0, ramp)], vdd)
    lo, hi = (0.0, vdd) if high else (vdd, 0.0)
    if width >= ramp:
        shape = [(0, lo), (ramp, hi), (width, hi), (width + ramp, lo)]
    else:
        shape = [(0, lo), ((ramp + width) / 2, lo + (hi - lo) * (ramp + width) / (2 * ramp)), (ramp + width, lo)]
    if high:
        own += [(t0 + dt, v) for dt, v in shape]
        t_set = t0 + width + ramp + SETTLE_NS
        other += [(t_set, 0.0), (t_set + fr, vdd)]
    else:
        t_start = t0 + 2 * SETTLE_NS
        own += [(t0, 0.0), (t0 + fr, vdd)] + [(t_start + dt, v) for dt, v in shape]
        t_set = t_start + width + ramp + SETTLE_NS
        other += [(t0 + SETTLE_NS, 0.0), (t0 + SETTLE_NS + fr, vdd), (t_start - SETTLE_NS / 2, vdd),
                  (t_start - SETTLE_NS / 2 + fr, 0.0), (t_set, 0.0), (t_set + fr, vdd)]
    t_clear = t_set + SETTLE_NS
    stop = t_clear + 0.05
    return dict(tran(FINE_TMAX_NS, stop), pwl_a=alter_pwl(own), pwl_b=alter_pwl(other), load=alter_load(load),
                load_pf=sim.fmt(load), t_set=sim.fmt(t_set), t_clear=sim.fmt(t_clear)), stop


PULSE_MEAS = ["qa_set", "qa_clear", "qb_clear"]


def pulse_works(m) -> bool:
    vdd = sim.VDD
    return (gates.pulse_level(m["qa_set"], vdd, vdd) and gates.pulse_level(m["qa_clear"], 0.0, vdd)
            and gates.pulse_level(m["qb_clear"], 0.0, vdd))


def bisection(slew):
    """One min_pulse_width search, a generator: it yields each width (ns) to try and is sent
    whether it worked; it returns {"slew", "works", "failed"}: the narrowest width that worked
    and the widest that failed."""
    hi = slew / 0.6 + MPW_FIRST_NS
    for n in range(MPW_DOUBLINGS + 1):
        if (yield hi):
            break
        if n == MPW_DOUBLINGS:
            return {"slew": slew, "works": None, "failed": hi, "note": f"no width up to {hi:g} ns works"}
        hi *= 2
    lo = 0.0
    for s in range(MPW_STEPS):
        mid = (lo + hi) / 2
        if (yield mid):
            hi = mid
        else:
            lo = mid
    return {"slew": slew, "works": hi, "failed": lo}


def min_pulses(run_dir, netlist, cell, roles, p, corner, clk, searches, load, fast, load_max) -> list:
    """The min_pulse_width searches of one clock, searches: [(high, slew)], side by side: each
    search's next trial (every search is its own bisection) in one ngspice process per round.
    [{"pin", "kind", "slew", "works", "failed"}]."""
    fields = circuit(corner, netlist, cell, clock_roles(roles, clk), p, FINE_RELTOL, FINE_TRTOL)
    gens = [bisection(slew) for _, slew in searches]
    out = [None] * len(searches)
    want = {k: next(g) for k, g in enumerate(gens)}
    n = 0
    while want:
        order = sorted(want)
        res = runs_retrying(run_dir / f"round{n}", "pulse", "pfd_pulse.sp", fields,
                            [pulse_run(searches[k][0], searches[k][1], want[k], load, fast, load_max) for k in order],
                            PULSE_MEAS)
        nxt = {}
        for k, m in zip(order, res):
            try:
                nxt[k] = gens[k].send(pulse_works(m))
            except StopIteration as stop:
                high, _ = searches[k]
                out[k] = {"pin": clk, "kind": "high" if high else "low", **stop.value}
        want, n = nxt, n + 1
    return out


def states(roles) -> list:
    a, b = roles["clocks"]
    qa, qb = roles["outputs"]
    return [{a: x, b: y, qa: u, qb: d} for x, y in itertools.product((0, 1), repeat=2)
            for u, d in ((0, 0), (1, 0), (0, 1))]


def hold_run(roles, state, fast) -> tuple:
    """The run of pfd_hold that holds state: set by edges EDGE_GAP_NS apart after both clocks
    rose and fell (the reset clears both), the supply current averaged over the last
    AVERAGE_NS of HOLD_NS. Its fields and length (ns)."""
    a, b = roles["clocks"]
    qa, qb = roles["outputs"]
    if state[qa] or state[qb]:
        lead, lag = (a, b) if state[qa] else (b, a)
        seq = ([(lag, 1), (lead, 1), (lead, 0)] if state[lag] else []) + [(lead, 1)] \
            + ([(lead, 0)] if not state[lead] else [])
    else:
        seq = [(a, 1), (b, 1)] + [(c, 0) for c in (a, b) if not state[c]]
    edges = {a: [(0.1, 1, fast / 0.6), (2.1, 0, fast / 0.6)], b: [(0.1, 1, fast / 0.6), (2.1, 0, fast / 0.6)]}
    for n, (c, v) in enumerate(seq):
        edges[c].append((4.1 + n * EDGE_GAP_NS, v, fast / 0.6))
    t_to = 4.1 + len(seq) * EDGE_GAP_NS + HOLD_NS
    stop = t_to + 0.05
    return dict(tran(0.5, stop), pwl_a=alter_pwl(clock(edges[a], sim.VDD)),
                pwl_b=alter_pwl(clock(edges[b], sim.VDD)), t_from=sim.fmt(t_to - AVERAGE_NS), t_to=sim.fmt(t_to)), stop


def holds(run_dir, netlist, cell, roles, p, corner, fast) -> list:
    """Supply current (pW at VDD) in every state of states(roles), the states in turn in one
    ngspice process (hold_run)."""
    qa, qb = roles["outputs"]
    sts = states(roles)
    res = runs_retrying(run_dir, "hold", "pfd_hold.sp", circuit(corner, netlist, cell, roles, p, 1e-4, 1),
                        [hold_run(roles, st, fast) for st in sts], ["q_from", "q_to", "qa_end", "qb_end"])
    out = []
    for st, m in zip(sts, res):
        amps = (m["q_to"] - m["q_from"]) * 1e-12 / (AVERAGE_NS * 1e-9)
        out.append({"state": st, "leakage_pw": amps * sim.VDD * 1e12, "levels": {qa: m["qa_end"], qb: m["qb_end"]}})
    return out


def secant(out, slew, target, start):
    """One max_capacitance search, a generator: it yields each load (pF, both outputs) to run
    and is sent that run's events results; it returns the load at which out's worse transition
    reaches target (ns) at slew: secant steps from start, at most MAXCAP_RUNS runs."""
    tried = []

    def worse(load, r):
        t = max(v.get("rise_transition", v.get("fall_transition")) for k, v in r["arcs"].items()
                if k.endswith("->" + out))
        tried.append({"load": load, "worse_transition": t})
        return t

    l0 = start
    t0 = worse(l0, (yield l0))
    l1 = l0 * target / t0
    t1 = worse(l1, (yield l1))
    while not gates.converged(t1, target) and len(tried) < MAXCAP_RUNS:
        l0, t0, l1 = l1, t1, l1 + (target - t1) * (l1 - l0) / (t1 - t0)
        t1 = worse(l1, (yield l1))
    root = l1 + (target - t1) * (l1 - l0) / (t1 - t0) if t1 != t0 else l1
    return {"slew": slew, "target_transition": target, "runs": tried, "converged": gates.converged(t1, target),
            "load": root}


def max_capacitance(run_dir, netlist, cell, roles, p, corner, slew, target, start, load_max) -> dict:
    """{output: its max_capacitance search (secant)}: the searches of both outputs side by
    side, each step's points (one per output, one where their loads agree) run together by
    events_points."""
    gens = {o: secant(o, slew, target, start) for o in roles["outputs"]}
    want = {o: next(g) for o, g in gens.items()}
    out, n = {}, 0
    while want:
        res = events_points(run_dir / f"load{n}", netlist, cell, roles, p, corner, slew,
                            {o: (ld, 1.0) for o, ld in want.items()}, load_max)
        nxt = {}
        for o in want:
            try:
                nxt[o] = gens[o].send(res[o])
            except StopIteration as stop:
                out[o] = stop.value
        want, n = nxt, n + 1
    return out


def simulate(pool, runs, netlists: dict, lib_text: str, corner: str, target: float, skip=()) -> dict:
    """Every PFD cell of the Liberty but those in skip: {cell: sims}. pool runs the independent
    tasks: the max_capacitance searches and each clock's min_pulse_width searches (chains,
    started first), the points of each input slew, the held states."""
    out = {}
    for cell, pl in plan(lib_text).items():
        if cell in skip:
            continue
        netlist = netlists[cell]
        p = pl["pins"]
        roles = probe_roles(runs / cell / "probe", netlist, cell, p, corner)
        entry = out[cell] = {"kind": "pfd", "roles": roles, "points": {}, "halving": {}, "mpw": [], "leakage": [],
                             "max_capacitance": {}}
        if "cap_point" not in pl:
            continue
        lm = pl["load_max"]
        maxcap = pool.submit(max_capacitance, runs / cell / "maxcap", netlist, cell, roles, p, corner,
                             pl["maxcap_slew"], target, pl["maxcap_start_load"], lm)
        mpws = [pool.submit(min_pulses, runs / cell / "mpw" / clk, netlist, cell, roles, p, corner, clk,
                            [(high, s) for high in (True, False) for s in slews], pl["load_min"], pl["fast"], lm)
                for clk, slews in sorted(pl["mpw"].items())]
        by_slew = {}
        for k, (s, ld) in sorted(pl["points"].items()):
            by_slew.setdefault(s, {})[("points", k)] = (ld, 1.0)
        for k in pl["halving"]:
            s, ld = pl["points"][k]
            by_slew.setdefault(s, {})[("halving", k)] = (ld, 0.5)
        groups = [pool.submit(events_points, runs / cell / "points" / f"{sim.fmt(s)}ns", netlist, cell, roles, p,
                              corner, s, pts, lm) for s, pts in sorted(by_slew.items())]
        held = pool.submit(holds, runs / cell / "hold", netlist, cell, roles, p, corner, pl["fast"])
        for g in groups:
            for (kind, k), r in g.result().items():
                entry[kind][k] = r
        entry["max_capacitance"] = maxcap.result()
        entry["mpw"] = sorted((m for f in mpws for m in f.result()), key=lambda m: (m["pin"], m["kind"], m["slew"]))
        entry["leakage"] = held.result()
    return out


# ---------------------------------------------------------------------------------------
# Judging a Liberty text against the simulations (a pure function of both)
def compare_cell(cell, pl: dict, s: dict, add, tol_check, kit: dict, tpls: dict):
    """Every comparison of one PFD cell; add/tol_check are the checker's entry writers."""
    vdd = sim.VDD
    name = cell.name
    roles = s["roles"]
    a, b = roles["clocks"]
    qa, qb = roles["outputs"]
    arcs_sim = {f"{a}->{qa}": "set", f"{b}->{qa}": "clear", f"{b}->{qb}": "set", f"{a}->{qb}": "clear"}
    pts = s["points"]
    missing = [k for k in pl["points"] if k not in pts]
    if missing:
        add("simulation", name, ",".join(missing), False, note="the Liberty's indices ask for points not simulated")

    # the runs themselves: outputs settled where they moved, at their level where they did not,
    # and no output set by a falling clock
    # an output that moved in the window (its own edge, or the lagging output's reset glitch)
    # must have settled; the others (the preamble ends with a clock's fall, which at the
    # largest slew half-evaluates its flip-flop) must be at their logic level
    moved = {("qa", 1), ("qa", 2), ("qb", 2), ("qb", 5), ("qb", 6), ("qa", 6)}
    for k, r in sorted(pts.items()):
        ok = True
        for q in ("qa", "qb"):
            for w, v in enumerate(r["levels"][q]):
                rail = vdd if (q, w) in (("qa", 1), ("qb", 5)) else 0.0
                ok &= abs(v - rail) <= gates.SETTLED_V if (q, w) in moved else gates.logic_level(v, vdd) == (rail > 0)
        add("settled", name, f"PFD {k}", ok, sim=r["levels"])
        clear = gates.stays_clear(r["max_on_falls"], vdd)
        add("timing_type", name, f"falling clocks {k}", clear, sim=r["max_on_falls"],
            note=None if clear else "an output rose on a falling clock edge")

    # output pins: no function, the arcs, their type, sense and tables
    lib_arcs = {}
    for o in (qa, qb):
        try:
            pin = cell.child("pin", o)
        except liberty.LibertyError as exc:
            add("timing_arc", name, f"pin {o}", False, note=str(exc))
            continue
        if pin.attr("function") is not None:
            add("function", name, f"pin {o}", False, lib=pin.attr("function"),
                note="a PFD output is no Boolean function of the pins")
        for t in pin.children("timing"):
            lib_arcs.setdefault(f"{t.attr('related_pin')}->{o}", []).append(t)
        for g in pin.children("internal_power"):
            if g.attr("related_pin") is None:
                add("timing_arc", name, f"pin {o} internal_power", False, note="internal_power without related_pin")
            lib_arcs.setdefault(f"{g.attr('related_pin')}->{o}", [])
    for arc in sorted(set(arcs_sim) | set(lib_arcs)):
        n = len(lib_arcs.get(arc, []))
        add("timing_arc", name, arc, arc in arcs_sim and n == 1, lib=n, sim=int(arc in arcs_sim),
            note=None if arc in arcs_sim and n == 1 else
            f"{n} timing groups; simulated: {arcs_sim.get(arc, 'no arc')}")
    for arc, kind in arcs_sim.items():
        o = arc.split("->")[1]
        timings = lib_arcs.get(arc, [])
        if len(timings) != 1:
            continue
        t = timings[0]
        add("timing_type", name, arc, t.attr("timing_type") == "rising_edge", lib=t.attr("timing_type"),
            sim="rising_edge")
        add("timing_sense", name, arc, t.attr("timing_sense") in (None, "non_unate"), lib=t.attr("timing_sense"),
            sim="non_unate")
        powers = [g for g in cell.child("pin", o).children("internal_power") if g.attr("related_pin") == arc.split("->")[0]]
        groups = {g.kind: g for g in t.groups}
        for g in powers:
            groups.update({x.kind: x for x in g.groups})
        want, other = (SET_TABLES, CLEAR_TABLES) if kind == "set" else (CLEAR_TABLES, SET_TABLES)
        for k in other:
            if k in groups:
                add(k, name, arc, False, note=f"a {kind} arc's output only {'rises' if kind == 'set' else 'falls'}: "
                                            f"no {k}")
        for k in want:
            if k not in groups:
                add(k, name, arc, False, note=f"{k} table missing")
                continue
            try:
                tab = liberty.table(groups[k], tpls)
            except liberty.LibertyError as exc:
                add(k, name, arc, False, note=str(exc))
                continue
            for i, sl in enumerate(tab.index_1):
                for j, ld in enumerate(tab.index_2):
                    kk = key(sl, ld)
                    if kk in pts:
                        tol_check(k, name, f"{arc} {kk}", tab.at(i, j), pts[kk]["arcs"][arc][k])
        for h, r in sorted(s["halving"].items()):
            base = pts.get(h)
            if base is None:
                add("step_halving", name, f"{arc} {h}", False, note="base point not simulated")
                continue
            for k in want:
                add("step_halving", name, f"{arc} {h} {k}", gates.step_stable(base["arcs"][arc][k], r["arcs"][arc][k]),
                    lib=r["arcs"][arc][k], sim=base["arcs"][arc][k], limit=gates.STEP_TOL, ratio=True,
                    note="here lib = the result at half the time step, sim = at the normal step")

    # clock pins: clock, capacitances, max_transition, falling-edge power, min_pulse_width
    for c in (a, b):
        try:
            pin = cell.child("pin", c)
        except liberty.LibertyError as exc:
            add("capacitance", name, f"pin {c}", False, note=str(exc))
            continue
        add("clock", name, f"pin {c}", pin.attr("clock") == "true", lib=pin.attr("clock"), sim="true")
        cap = pts.get(pl.get("cap_point", ""))
        if cap is None:
            add("capacitance", name, f"pin {c}", False, note="no capacitance point simulated")
        else:
            cs = cap["clocks"][c]
            where = f"pin {c} at {pl['cap_point']}"
            tol_check("rise_capacitance", name, where, pin.attr("rise_capacitance"), cs["rise_capacitance"])
            tol_check("fall_capacitance", name, where, pin.attr("fall_capacitance"), cs["fall_capacitance"])
            tol_check("capacitance", name, where, pin.attr("capacitance"),
                      (cs["rise_capacitance"] + cs["fall_capacitance"]) / 2)
        mt = pin.attr("max_transition")
        add("max_transition", name, f"pin {c}",
            mt is not None and gates.same_value(float(mt), float(kit["default_max_transition"])),
            lib=float(mt) if mt is not None else None, sim=float(kit["default_max_transition"]))
        fp = [t for g in pin.children("internal_power") for t in g.groups if t.kind == "fall_power"]
        if len(fp) != 1:
            add("pin_fall_power", name, f"pin {c}", False, note=f"{len(fp)} falling-edge power tables, not one")
        else:
            idx, vals = index_1d(fp[0]), values_1d(fp[0])
            for sl, v in zip(idx, vals):
                kk = key(sl, pl["load_min"])
                if sl in pl["pin_power"].get(c, []) and kk in pts:
                    tol_check("pin_fall_power", name, f"pin {c} {kk}", v, pts[kk]["clocks"][c]["fall_power"])
        mg = mpw_group(pin)
        if mg is None or mg.attr("related_pin") != c:
            add("min_pulse_width", name, f"pin {c}", False,
                note="no min_pulse_width timing group related to the pin itself")
            continue
        for kind, q in (("rise_constraint", "high"), ("fall_constraint", "low")):
            tabs = [t for t in mg.groups if t.kind == kind]
            if len(tabs) != 1:
                add(kind, name, f"pin {c}", False, note=f"{len(tabs)} {kind} tables, not one")
                continue
            idx, vals = index_1d(tabs[0]), values_1d(tabs[0])
            if len(idx) != len(vals) or not idx:
                add(kind, name, f"pin {c}", False, note="index_1 and values differ in length")
                continue
            for m in s["mpw"]:
                if m["pin"] != c or m["kind"] != q or m["slew"] not in idx:
                    continue
                v = vals[idx.index(m["slew"])]
                where = f"pin {c} {q} pulse at {m['slew']:g} ns"
                if m["works"] is None:
                    add(kind, name, where, False, lib=v, note=m.get("note"))
                    continue
                allow = gates.mpw_allowance(m["slew"], m["works"] - m["failed"])
                add(kind, name, where, gates.mpw_within(v, m["works"], allow), lib=v, sim=m["works"],
                    ratio=True, limit=gates.DELAY_TOL,
                    note=f"narrowest working width {m['works']:.4g} ns, widest failing {m['failed']:.4g} ns, "
                         f"allowance {allow:.3g} ns; limit used "
                         f"{abs(v - m['works']) / (gates.DELAY_TOL * m['works'] + allow):.0%}")

    # outputs' max_capacitance
    for o in (qa, qb):
        try:
            pin = cell.child("pin", o)
        except liberty.LibertyError:
            continue
        mc = s["max_capacitance"].get(o, {})
        if not mc.get("converged"):
            add("max_capacitance", name, f"pin {o}", False, note="max_capacitance search did not converge")
        else:
            tol_check("max_capacitance", name, f"pin {o}", pin.attr("max_capacitance"), mc["load"])

    # leakage: each `when` matches one simulated state, every state covered once; the mean
    sts = s["leakage"]
    covered = [0] * len(sts)
    for lp in cell.children("leakage_power"):
        when = lp.attr("when")
        try:
            hits = [n for n, st in enumerate(sts) if when is not None and liberty.evaluate(
                when, {k: bool(v) for k, v in st["state"].items()})]
        except liberty.LibertyError as exc:
            add("leakage_power", name, f"when {when}", False, note=str(exc))
            continue
        if len(hits) != 1:
            add("leakage_power", name, f"when {when}", False, note=f"'when' matches {len(hits)} simulated states")
            continue
        covered[hits[0]] += 1
        tol_check("leakage_power", name, f"when {when}", lp.attr("value"), sts[hits[0]]["leakage_pw"])
    for n, c in enumerate(covered):
        st = sts[n]
        reached = all(gates.logic_level(v, vdd) == bool(st["state"][q]) for q, v in st["levels"].items())
        if not reached:
            add("leakage_power", name, str(st["state"]), False, note=f"the state was not reached: {st['levels']}")
        if c != 1:
            add("leakage_power", name, " ".join(f"{k}={v}" for k, v in st["state"].items()), False,
                note=f"state covered by {c} leakage_power entries, not one")
    if sts:
        tol_check("cell_leakage_power", name, "cell", cell.attr("cell_leakage_power"),
                  sum(x["leakage_pw"] for x in sts) / len(sts))
