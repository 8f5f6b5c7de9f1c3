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
    max_capacitance of each output."""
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


def common(corner, netlist, cell, roles, p, tmax, reltol, trtol, stop) -> dict:
    return dict(vdd=sim.fmt(sim.VDD), temp=sim.fmt(sim.TEMP), corner=corner, netlist=str(netlist),
                instance=sim.instance(netlist, cell, nets(roles, p)), tmax=sim.fmt(tmax) + "n",
                tstep=sim.fmt(min(tmax, stop / 1000)) + "n", tstop=sim.fmt(stop) + "n",
                reltol=sim.fmt(reltol), trtol=sim.fmt(trtol))


def run_retrying(run_dir, deck, template, fields, names):
    """sim.run, again at 0.9 and 0.81 of the largest step if ngspice finds its step too small."""
    tmax = float(fields["tmax"][:-1])
    for k, shrink in enumerate(sim.TIMESTEP_RETRY):
        try:
            return sim.run(run_dir, deck, template, {**fields, "tmax": sim.fmt(tmax * shrink) + "n"}, names)
        except RuntimeError:
            if k == len(sim.TIMESTEP_RETRY) - 1 or "Timestep too small" not in (run_dir / f"{deck}.out").read_text():
                raise


EVENT_MEAS = (["set_a", "clr_a", "set_b", "clr_b", "set_a_tr", "clr_a_tr", "set_b_tr", "clr_b_tr"]
              + [f"sup{k}" for k in range(8)] + ["la0", "la1", "lb4", "lb5"]
              + [f"{c}_{e}{k}" for c in ("ca", "cb") for e in ("r", "f") for k in (0, 1)]
              + [f"{q}_{k}" for q in ("qa", "qb") for k in range(8)]
              + ["qa_max_fall", "qb_max_fall", "qa_max_fall7", "qb_max_fall7"])


def events_run(run_dir, netlist, cell, roles, p, corner, slew, load, load_max, tmax, reltol, trtol) -> dict:
    vdd = sim.VDD
    ramp = slew / 0.6
    T = window(slew, load, load_max)
    w = [0.1 + 3 * T + k * T for k in range(8)]
    a = clock([(0.1, 1, ramp), (0.1 + 2 * T, 0, ramp), (w[0], 1, ramp), (w[2], 0, ramp), (w[5], 1, ramp)], vdd)
    b = clock([(0.1, 1, ramp), (0.1 + T, 0, ramp), (w[1], 1, ramp), (w[3], 0, ramp), (w[4], 1, ramp),
               (w[6], 0, ramp)], vdd)
    fields = common(corner, netlist, cell, roles, p, tmax, reltol, trtol, w[7] + 0.05)
    fields.update(pwl_a=pwl(a), pwl_b=pwl(b), load=sim.fmt(load), tramp=sim.fmt(ramp),
                  **{f"w{k}": sim.fmt(t) for k, t in enumerate(w)})
    return run_retrying(run_dir, "events", "pfd_events.sp", fields, EVENT_MEAS)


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


def events_point(run_dir, netlist, cell, roles, p, corner, slew, load, load_max, step_scale=1.0) -> dict:
    """One point: a coarse run finds the output edges, the fine run measures."""
    coarse = event_results(events_run(run_dir, netlist, cell, roles, p, corner, slew, load, load_max,
                                      COARSE_TMAX_NS, COARSE_RELTOL, COARSE_TRTOL), roles)
    edges = [abs(v[k]) for v in coarse["arcs"].values() for k in ("rise_transition", "fall_transition") if k in v]
    tmax = min(FINE_TMAX_NS, max(FINE_TMAX_MIN_NS, min(edges) / FINE_STEPS_PER_EDGE)) * step_scale
    tmax = float(f"{tmax:.3g}")
    fine = event_results(events_run(run_dir / "fine", netlist, cell, roles, p, corner, slew, load, load_max,
                                    tmax, FINE_RELTOL, FINE_TRTOL), roles)
    fine.update(slew=slew, load=load, tmax_ns=tmax)
    return fine


def probe_roles(run_dir, netlist, cell, p, corner) -> dict:
    """Which input sets which output: both clocks rise and fall (the reset clears both),
    then the first input rises alone; the output that is high after it is its own."""
    a, b = p["inputs"]
    trial = {"clocks": [a, b], "outputs": list(p["outputs"])}
    fast = 0.02
    ca = clock([(0.1, 1, fast), (3.1, 0, fast), (6.1, 1, fast)], sim.VDD)
    cb = clock([(0.1, 1, fast), (3.1, 0, fast)], sim.VDD)
    fields = common(corner, netlist, cell, trial, p, 0.01, FINE_RELTOL, FINE_TRTOL, 9.2)
    fields.update(pwl_a=pwl(ca), pwl_b=pwl(cb), t_from="8", t_to="9")
    m = run_retrying(run_dir, "probe", "pfd_hold.sp", fields, ["qa_end", "qb_end"])
    high = [gates.logic_level(m["qa_end"], sim.VDD), gates.logic_level(m["qb_end"], sim.VDD)]
    if high == [True, False]:
        return trial
    if high == [False, True]:
        return {"clocks": [a, b], "outputs": list(reversed(p["outputs"]))}
    raise SystemExit(f"{cell}: after {a} rose alone the outputs are {m['qa_end']:.3g} V and {m['qb_end']:.3g} V: "
                     f"not one set and one clear, so not a PFD the checker knows")


def pulse_trial(run_dir, netlist, cell, roles, p, corner, clk, high, slew, width, load, fast, load_max) -> bool:
    """One pulse of width (ns, 50 % to 50 %) on clk, ramps at slew; clk's own output must be
    set (high pulse: and cleared by the other clock), or set by the rising edge after a
    low pulse."""
    k = roles["clocks"].index(clk)
    r = {"clocks": [clk, roles["clocks"][1 - k]], "outputs": [roles["outputs"][k], roles["outputs"][1 - k]]}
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
    fields = common(corner, netlist, cell, r, p, FINE_TMAX_NS, FINE_RELTOL, FINE_TRTOL, t_clear + 0.05)
    fields.update(pwl_a=pwl(own), pwl_b=pwl(other), load=sim.fmt(load), t_set=sim.fmt(t_set),
                  t_clear=sim.fmt(t_clear))
    m = run_retrying(run_dir, "pulse", "pfd_pulse.sp", fields, ["qa_set", "qa_clear", "qb_clear"])
    return (gates.pulse_level(m["qa_set"], vdd, vdd) and gates.pulse_level(m["qa_clear"], 0.0, vdd)
            and gates.pulse_level(m["qb_clear"], 0.0, vdd))


def min_pulse(run_dir, netlist, cell, roles, p, corner, clk, high, slew, load, fast, load_max) -> dict:
    """[failed, works]: the widest width that failed and the narrowest that worked."""
    hi = slew / 0.6 + MPW_FIRST_NS
    for n in range(MPW_DOUBLINGS + 1):
        if pulse_trial(run_dir / f"start{n}", netlist, cell, roles, p, corner, clk, high, slew, hi, load, fast, load_max):
            break
        if n == MPW_DOUBLINGS:
            return {"slew": slew, "works": None, "failed": hi, "note": f"no width up to {hi:g} ns works"}
        hi *= 2
    lo = 0.0
    for s in range(MPW_STEPS):
        mid = (lo + hi) / 2
        if pulse_trial(run_dir / f"step{s}", netlist, cell, roles, p, corner, clk, high, slew, mid, load, fast, load_max):
            hi = mid
        else:
            lo = mid
    return {"slew": slew, "works": hi, "failed": lo}


def states(roles) -> list:
    a, b = roles["clocks"]
    qa, qb = roles["outputs"]
    return [{a: x, b: y, qa: u, qb: d} for x, y in itertools.product((0, 1), repeat=2)
            for u, d in ((0, 0), (1, 0), (0, 1))]


def hold(run_dir, netlist, cell, roles, p, corner, state, fast) -> dict:
    """Supply current in state (pW at VDD), set by edges EDGE_GAP_NS apart after both clocks
    rose and fell (the reset clears both), averaged over the last AVERAGE_NS of HOLD_NS."""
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
    fields = common(corner, netlist, cell, roles, p, 0.5, 1e-4, 1, t_to + 0.05)
    fields.update(pwl_a=pwl(clock(edges[a], sim.VDD)), pwl_b=pwl(clock(edges[b], sim.VDD)),
                  t_from=sim.fmt(t_to - AVERAGE_NS), t_to=sim.fmt(t_to))
    m = run_retrying(run_dir, "hold", "pfd_hold.sp", fields, ["q_from", "q_to", "qa_end", "qb_end"])
    amps = (m["q_to"] - m["q_from"]) * 1e-12 / (AVERAGE_NS * 1e-9)
    return {"state": state, "leakage_pw": amps * sim.VDD * 1e12,
            "levels": {qa: m["qa_end"], qb: m["qb_end"]}}


def max_capacitance(run_dir, netlist, cell, roles, p, corner, out, slew, target, start, load_max) -> dict:
    """The load (both outputs) at which out's worse transition reaches target (ns) at slew."""
    tried = []

    def worse(load):
        r = events_point(run_dir / f"load{len(tried)}", netlist, cell, roles, p, corner, slew, load, load_max)
        t = max(v.get("rise_transition", v.get("fall_transition")) for k, v in r["arcs"].items()
                if k.endswith("->" + out))
        tried.append({"load": load, "worse_transition": t})
        return t

    l0, t0 = start, worse(start)
    l1 = l0 * target / t0
    t1 = worse(l1)
    while not gates.converged(t1, target) and len(tried) < MAXCAP_RUNS:
        l0, t0, l1 = l1, t1, l1 + (target - t1) * (l1 - l0) / (t1 - t0)
        t1 = worse(l1)
    root = l1 + (target - t1) * (l1 - l0) / (t1 - t0) if t1 != t0 else l1
    return {"slew": slew, "target_transition": target, "runs": tried, "converged": gates.converged(t1, target),
            "load": root}


def simulate(pool, runs, netlists: dict, lib_text: str, corner: str, target: float, skip=()) -> dict:
    """Every PFD cell of the Liberty but those in skip: {cell: sims}. pool runs the independent tasks."""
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
        tasks = []
        for o in roles["outputs"]:
            tasks.append((entry["max_capacitance"], o, pool.submit(
                max_capacitance, runs / cell / f"maxcap_{o}", netlist, cell, roles, p, corner, o,
                pl["maxcap_slew"], target, pl["maxcap_start_load"], lm)))
        for k, (s, ld) in sorted(pl["points"].items()):
            tasks.append((entry["points"], k, pool.submit(events_point, runs / cell / "points" / k, netlist, cell,
                                                          roles, p, corner, s, ld, lm)))
        for k in pl["halving"]:
            s, ld = pl["points"][k]
            tasks.append((entry["halving"], k, pool.submit(events_point, runs / cell / "halved" / k, netlist, cell,
                                                           roles, p, corner, s, ld, lm, 0.5)))
        for clk, slews in sorted(pl["mpw"].items()):
            for s in slews:
                for high in (True, False):
                    kind = "high" if high else "low"
                    tasks.append((entry["mpw"], None, pool.submit(
                        lambda *a, clk=clk, kind=kind: {"pin": clk, "kind": kind, **min_pulse(*a)},
                        runs / cell / "mpw" / f"{clk}_{kind}_{s:g}", netlist, cell, roles, p, corner, clk, high, s,
                        pl["load_min"], pl["fast"], lm)))
        for st in states(roles):
            name = "_".join(f"{k}{v}" for k, v in st.items())
            tasks.append((entry["leakage"], None, pool.submit(hold, runs / cell / "hold" / name, netlist, cell,
                                                              roles, p, corner, st, pl["fast"])))
        for dest, k, fut in tasks:
            if isinstance(dest, list):
                dest.append(fut.result())
            else:
                dest[k] = fut.result()
        entry["mpw"].sort(key=lambda m: (m["pin"], m["kind"], m["slew"]))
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
