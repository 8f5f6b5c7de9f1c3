"""Liberty characterization of a tri-state phase-frequency detector (a spec whose bench kind
is pfd), called by flow/liberty/char.py. The cell has two clocks and two outputs, in the
spec's pin order: the first clock sets the first output (REF -> UP), the second the second
(FB -> DN); once both outputs are high the reset clears both.

What is measured (flow/liberty/pfd_arc.sp, pfd_pulse.sp, pfd_leak.sp):
  - per (input slew, load), both outputs loaded alike, one run (the runs of one slew in turn
    in one ngspice process, char.run_in_turn): the set arcs (a clock's rise sets its output,
    the other clock late) and the reset arcs (the other clock's rise clears it): delay,
    transition, internal energy; each clock's rise and fall capacitance and the energy of its
    falling edge (the flip-flop's precharge after a reset, the other clock high);
  - per clock and input slew: the narrowest high pulse after which the output is set and
    then resets, and the narrowest low pulse after which the next rising edge still sets it,
    each by bisection over a fixed number of steps;
  - leakage in every state of the clocks and outputs that the cell can hold, each state set
    by edges (its nodes are dynamic) and the supply current averaged after a hold (a run per
    state, in turn in one ngspice process).
These are Liberty `rising_edge` arcs (set: cell_rise and rise_transition; reset: cell_fall
and fall_transition) and `min_pulse_width` constraints; the writer is liberty_cell()."""
import itertools
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
import gates  # noqa: E402
import spice  # noqa: E402

ARC, PULSE, LEAK = HERE / "pfd_arc.sp", HERE / "pfd_pulse.sp", HERE / "pfd_leak.sp"
# Each window of the arc run: this long plus twice the input ramp plus a share of the load's
# (the reset path, four gates after the lagging output's rise, settles within it at ss).
SETTLE_NS = 1.0
# ngspice's own step control, not a fixed 1 ps step as the other cells' runs: a PFD run is
# four times as long (seven windows after a preamble) and most of each window is quiet.
# Measured on the schematic at tt (slews 0.0186 and 2.5074 ns, loads 1 fF and 17 fF): every
# figure within 0.4 % of a run at a 0.25 ps step, and 5 to 13 times faster than a 1 ps step.
RELTOL, TRTOL, TMAX_NS = 1e-4, 0.05, 0.02
# A pulse trial is judged by levels, not timed: ngspice's default trtol there. Measured: the
# widths it finds move by 1.2 % (at the smallest slew) and the trials run 1.4x faster.
PULSE_TRTOL = 1.0
# min_pulse_width: at MPW_POINTS input slews (as many as the kit's own 1-D mpw tables);
# bisection steps (the result is known to the first trial width over 2**steps); the first
# trial width, MPW_FIRST_NS plus half the ramp, and how often it may double when that fails.
MPW_POINTS = 4
MPW_STEPS = 9
MPW_FIRST_NS = 0.25
MPW_DOUBLINGS = 3
# A pulse trial passes when the output is within this fraction of VDD of the rail it must reach.
PULSE_FRAC = 0.1
# Leakage: edges this far apart (ns) on the smallest table slew, then this hold before the
# supply current is averaged over the last LEAK_AVG_NS, at steps up to LEAK_TMAX_NS. The
# flip-flops hold a state on floating nodes, so the current is not a DC solution and keeps
# drifting (a few % over the 50 ns at tt, 11 % at ss, measured on the schematic): it is
# defined at this hold. A clock high with its output set draws a static current that settles
# only over some 100 ns (y, left floating, has shared its charge with the evaluating stack's
# middle node, and the PMOS it drives conducts into qb), hence the long hold.
LEAK_EDGE_NS = 2.0
LEAK_HOLD_NS = 200.0
LEAK_AVG_NS = 50.0
LEAK_TMAX_NS = 0.5


def roles(spec: dict) -> dict:
    """{"clocks": [REF, FB], "outputs": [UP, DN]}: clock k sets output k."""
    sig = [p for p in spec["pins"] if p["use"] == "signal"]
    ins = [p["name"] for p in sig if p["direction"] == "input"]
    outs = [p["name"] for p in sig if p["direction"] == "output"]
    if len(ins) != 2 or len(outs) != 2:
        raise ValueError(f"cells/{spec['cell']}/{spec['cell']}.spec.tcl: field pins: a PFD has two clock inputs "
                         f"and two outputs (has inputs {ins}, outputs {outs})")
    return {"clocks": ins, "outputs": outs}


def arc_names(spec: dict) -> list:
    """[(related clock, output, kind)] in the order the Liberty writes them: per output its
    set arc (its own clock, kind "set") and its reset arc (the other clock, kind "reset")."""
    r = roles(spec)
    (a, b), (qa, qb) = r["clocks"], r["outputs"]
    return [(a, qa, "set"), (b, qa, "reset"), (b, qb, "set"), (a, qb, "reset")]


def pwl(edges: list, tramp: float) -> str:
    """PWL points (ns, V) of a clock that starts low and ramps to each (time, level) in turn,
    each ramp tramp long from its time (or the edge's own third item)."""
    pts, level = [(0.0, 0.0)], 0.0
    for e in edges:
        t, v = e[0], e[1]
        pts += [(t, level), (t + (e[2] if len(e) > 2 else tramp), v)]
        level = v
    return " ".join(f"{t:.6g}n {v:.6g}" for t, v in pts)


def pulse_pwl(edges: list, pulse: tuple, tramp: float, vdd: float) -> str:
    """As pwl(), with one pulse inserted: (start, width, high) is a pulse from the level the
    clock is at, to the other level and back, its width between the 50 % crossings, its
    ramps tramp long; a width below the ramp gives a triangle that turns back before the rail."""
    start, width, high = pulse
    lo, hi = (0.0, vdd) if high else (vdd, 0.0)
    if width >= tramp:
        shape = [(start, lo), (start + tramp, hi), (start + width, hi), (start + width + tramp, lo)]
    else:
        peak = start + (tramp + width) / 2
        shape = [(start, lo), (peak, lo + (hi - lo) * (tramp + width) / (2 * tramp)), (start + tramp + width, lo)]
    before = [e for e in edges if e[0] < start]
    after = [e for e in edges if e[0] >= start]
    pts, level = list(shape), lo
    for e in after:
        pts += [(e[0], level), (e[0] + (e[2] if len(e) > 2 else tramp), e[1])]
        level = e[1]
    return pwl(before, tramp) + " " + " ".join(f"{t:.6g}n {v:.6g}" for t, v in pts)


def preamble(job: dict, t0: float, load: float, slew: float) -> tuple:
    """Both clocks rise together at t0: both flip-flops fire and the reset clears them,
    whatever the cell's DC solution was. A window later the other clock falls, and a window
    after that the clock under test: each clock edge under test follows the history the
    second clock has in the arc run (rise, the reset, two windows high, its fall at the same
    slew with the other clock low, a window low). The floating nodes of a TSPC flip-flop
    remember it: at the largest slew, a shorter high or a faster fall moved the set delay by
    12 % and its energy by 3x on the schematic. Returns the edges of the clock under test and
    of the other, and the end of the window after the fall."""
    vdd = job["corner"]["vdd"]
    T = window(slew, load, job["index_2"])
    own = [(t0, vdd), (t0 + 2 * T, 0.0)]
    other = [(t0, vdd), (t0 + T, 0.0)]
    return own, other, t0 + 3 * T


def mpw_slews(i1: list) -> list:
    """The input slews of the min_pulse_width tables: MPW_POINTS of index_1, its first and
    last among them, evenly spread over its positions (0, 2, 4, 6 of seven)."""
    n = len(i1)
    return [i1[round(k * (n - 1) / (MPW_POINTS - 1))] for k in range(MPW_POINTS)]


def window(slew: float, load: float, idx2: list) -> float:
    return SETTLE_NS + 2 * slew / 0.6 + 10.0 * load / idx2[-1]


def run_deck(ch, template: Path, subs: dict, step: float, run_dir: Path, name: str) -> dict:
    """char's fill and run, with its retries at a smaller step (and largest step)."""
    tmax = float(subs["TMAX"])
    for k, shrink in enumerate(ch.STEP_RETRIES):
        try:
            return spice.run(ch.fill(template, {**subs, "STEP": f"{step * shrink:.6g}", "TMAX": f"{tmax * shrink:.6g}"}),
                             run_dir, name)
        except RuntimeError:
            if k == len(ch.STEP_RETRIES) - 1 or "Timestep too small" not in (run_dir / f"{name}.out").read_text():
                raise


def base_subs(ch, job: dict) -> dict:
    c = job["corner"]
    return {"NETLIST": job["netlist"], "CORNER": c["mos"], "VDD": f"{c['vdd']:g}", "TEMP": f"{c['temp']:g}",
            "RELTOL": f"{RELTOL:g}", "TRTOL": f"{TRTOL:g}", "TMAX": f"{TMAX_NS:g}"}


def run_points(ch, job: dict, slew: float, loads: list, run_dir: Path) -> list:
    """One input slew at each load (pF, both outputs alike), one run per load in one ngspice
    process (char.run_in_turn): per load {arc "A->Q": {cell_rise|cell_fall, *_transition,
    *_power}}, {clock: {rise_capacitance, fall_capacitance, fall_power}} (ns, pJ, pF)."""
    r = roles(job["spec"])
    (a, b), (qa, qb) = r["clocks"], r["outputs"]
    vdd = job["corner"]["vdd"]
    tramp = slew / 0.6
    conn = {a: "ref", b: "fb", qa: "up", qb: "dn", **ch.power_pins(job["spec"])}
    subs = {**base_subs(ch, job), "SLEW": f"{slew:g}", "DUT": ch.instance(Path(job["netlist"]), job["cell"], conn)}
    runs = []
    for load in loads:
        T = window(slew, load, job["index_2"])
        pre_ref, pre_fb, t1 = preamble(job, 0.1, load, slew)
        t = [t1 + k * T for k in range(8)]  # the seven windows' starts (t1 .. t7 of the deck), t[7] their end
        runs.append({"LOAD": f"{load:g}", "TPER": f"{T:.6g}", "T1": f"{t1:.6g}", "STOP": f"{t[7] + 0.2:.6g}",
                     "REF": pwl(pre_ref + [(t[0], vdd), (t[2], 0), (t[5], vdd)], tramp),
                     "FB": pwl(pre_fb + [(t[1], vdd), (t[3], 0), (t[4], vdd), (t[6], 0)], tramp)})
    vs = ch.run_in_turn(ARC, subs, runs, run_dir, "pfd_arc", step=min(0.001, tramp / 50), tmax=TMAX_NS)
    return [point(ch, job, v, f"{run_dir}/pfd_arc.sp (run {n}, load {load:g} pF)")
            for n, (v, load) in enumerate(zip(vs, loads))]


def run_point(ch, job: dict, slew: float, load: float, run_dir: Path) -> dict:
    """One (slew ns, load pF) point (a max_capacitance trial): run_points' deck with one run."""
    return run_points(ch, job, slew, [load], run_dir)[0]


def point(ch, job: dict, v: dict, where: str) -> dict:
    """One run's Liberty quantities from its .meas values; stops if an output has not settled."""
    r = roles(job["spec"])
    (a, b), (qa, qb) = r["clocks"], r["outputs"]
    vdd = job["corner"]["vdd"]
    # The preamble and every window end with both outputs low but w1's UP and w5's DN. An
    # output that moved in the window must have settled (its whole edge measured); one that
    # did not (the preamble ends with a clock's fall) must still be at its level (a clock
    # falling at the largest slew half-evaluates its flip-flop and can leave the output a few
    # tens of mV off the rail, which the next window starts from).
    moved = {("up", 1), ("up", 2), ("dn", 2), ("dn", 5), ("dn", 6), ("up", 6)}
    for q in ("up", "dn"):
        for w in range(8):
            k, rail = f"{q}_e{w}", vdd if (q, w) in (("up", 1), ("dn", 5)) else 0
            frac = ch.SETTLE_FRAC if (q, w) in moved else PULSE_FRAC
            if not gates.settled(v[k], rail, vdd, frac):
                raise RuntimeError(f"{where}: {k} = {v[k]:.4f} V, not within {frac:.0%} of VDD "
                                   f"of {rail:g} V at the end of its window")
    e = vdd * 1e12  # C -> pJ at VDD
    return {
        f"{a}->{qa}": {"cell_rise": v["d_ref_up"] * 1e9, "rise_transition": v["t_ref_up"] * 1e9,
                       "rise_power": (-v["qdd1"] - v["qup1"]) * e},
        f"{b}->{qa}": {"cell_fall": v["d_fb_up"] * 1e9, "fall_transition": v["t_fb_up"] * 1e9,
                       "fall_power": -v["qdd2"] * e},
        f"{b}->{qb}": {"cell_rise": v["d_fb_dn"] * 1e9, "rise_transition": v["t_fb_dn"] * 1e9,
                       "rise_power": (-v["qdd5"] - v["qdn5"]) * e},
        f"{a}->{qb}": {"cell_fall": v["d_ref_dn"] * 1e9, "fall_transition": v["t_ref_dn"] * 1e9,
                       "fall_power": -v["qdd6"] * e},
        a: {"rise_capacitance": -v["qref_r"] / vdd * 1e12, "fall_capacitance": v["qref_f"] / vdd * 1e12,
            "fall_power": -v["qdd3"] * e},
        b: {"rise_capacitance": -v["qfb_r"] / vdd * 1e12, "fall_capacitance": v["qfb_f"] / vdd * 1e12,
            "fall_power": -v["qdd7"] * e},
    }


def pulse_trial(ch, job: dict, clock: str, high: bool, slew: float, width: float, run_dir: Path) -> bool:
    """One pulse of width (ns, 50 % to 50 %) on clock, its ramps at slew: does the flip-flop
    still work? Every other edge is fast (the smallest table slew)."""
    r = roles(job["spec"])
    k = r["clocks"].index(clock)
    other, q, q_other = r["clocks"][1 - k], r["outputs"][k], r["outputs"][1 - k]
    vdd = job["corner"]["vdd"]
    tramp, fast = slew / 0.6, job["index_1"][0] / 0.6
    load = job["index_2"][0]
    pre_a, pre_b, t1 = preamble(job, 0.1, load, slew)
    if high:
        # the pulse on a, b late: q must be set and held, then cleared by b's reset
        fired = t1 + width + tramp + SETTLE_NS
        a = pulse_pwl(pre_a, (t1, width, True), tramp, vdd)
        b = pwl(pre_b + [(fired, vdd, fast)], tramp)
    else:
        # a sets q, b resets it; b falls, then a on the pulse's falling ramp, and its rising
        # ramp after the pulse's width must set q again
        t2, t3 = t1 + SETTLE_NS, t1 + 2 * SETTLE_NS
        fired = t3 + width + tramp + SETTLE_NS
        a = pulse_pwl(pre_a + [(t1, vdd, fast)], (t3, width, False), tramp, vdd)
        b = pwl(pre_b + [(t2, vdd, fast), (t3 - SETTLE_NS / 2, 0, fast), (fired, vdd, fast)], tramp)
    cleared = fired + SETTLE_NS
    conn = {clock: "a", other: "b", q: "qa", q_other: "qb", **ch.power_pins(job["spec"])}
    subs = {**base_subs(ch, job), "TRTOL": f"{PULSE_TRTOL:g}", "LOAD": f"{load:g}", "A": a, "B": b, "T_FIRED": f"{fired:.6g}",
            "T_CLEARED": f"{cleared:.6g}", "STOP": f"{cleared + 0.1:.6g}",
            "DUT": ch.instance(Path(job["netlist"]), job["cell"], conn)}
    v = run_deck(ch, PULSE, subs, min(0.001, tramp / 50), run_dir, "pfd_pulse")
    return (gates.settled(v["qa_fired"], vdd, vdd, PULSE_FRAC) and gates.settled(v["qa_cleared"], 0, vdd, PULSE_FRAC)
            and gates.settled(v["qb_cleared"], 0, vdd, PULSE_FRAC))


def min_pulse_width(ch, job: dict, clock: str, high: bool, slew: float, run_dir: Path) -> dict:
    """The narrowest pulse (ns) that works, by bisection: a width known to work (half the ramp
    plus MPW_FIRST_NS, doubled at most MPW_DOUBLINGS times), then MPW_STEPS halvings of the
    interval from zero. Returns the narrowest width that worked and the widest that failed."""
    kind = "high" if high else "low"
    hi = slew / 0.6 / 2 + MPW_FIRST_NS
    for n in range(MPW_DOUBLINGS + 1):
        if pulse_trial(ch, job, clock, high, slew, hi, run_dir / f"{kind}_w{n}"):
            break
        if n == MPW_DOUBLINGS:
            raise RuntimeError(f"{run_dir}: a {kind} pulse of {hi:g} ns on {clock} does not work at slew {slew:g} ns")
        hi *= 2
    lo = 0.0
    trials = []
    for s in range(MPW_STEPS):
        mid = (lo + hi) / 2
        ok = pulse_trial(ch, job, clock, high, slew, mid, run_dir / f"{kind}_s{s}")
        trials.append({"width": mid, "works": ok})
        lo, hi = (lo, mid) if ok else (mid, hi)
    return {"width": hi, "failed": lo, "trials": trials}


def leak_edges(state: dict, clocks: list, outputs: list, t_first: float) -> tuple:
    """The edges ({clock: [(time, level)]}) that put the cell in state (clock and output
    levels), starting with both clocks low and both outputs clear, one every LEAK_EDGE_NS."""
    (a, b), (qa, qb) = clocks, outputs
    seq = []  # (clock, level) in order
    if state[qa] or state[qb]:
        lead, lag = (a, b) if state[qa] else (b, a)
        if state[lag]:
            seq += [(lag, 1), (lead, 1), (lead, 0)]  # the lagging clock high, its output cleared by the reset
        seq += [(lead, 1)]
        if not state[lead]:
            seq += [(lead, 0)]
    else:
        seq += [(a, 1), (b, 1)] + [(c, 0) for c in (a, b) if not state[c]]
    edges = {a: [], b: []}
    for n, (c, v) in enumerate(seq):
        edges[c].append((t_first + n * LEAK_EDGE_NS, v))
    return edges, t_first + len(seq) * LEAK_EDGE_NS


def states(spec: dict) -> list:
    """Every state the cell holds: clocks at either level, outputs clear or one of them set."""
    r = roles(spec)
    out = []
    for ca, cb in itertools.product((0, 1), repeat=2):
        for qa, qb in ((0, 0), (1, 0), (0, 1)):
            out.append(dict(zip(r["clocks"] + r["outputs"], (ca, cb, qa, qb))))
    return out


def run_leaks(ch, job: dict, states: list, run_dir: Path) -> list:
    """Leakage (pW) in each state: VDD x the supply current averaged after the hold, one run
    per state in one ngspice process (char.run_in_turn)."""
    r = roles(job["spec"])
    (a, b), (qa, qb) = r["clocks"], r["outputs"]
    vdd = job["corner"]["vdd"]
    tramp = job["index_1"][0] / 0.6
    pre_a, pre_b, t1 = preamble(job, 0.1, 0.0, job["index_1"][0])
    conn = {a: "ref", b: "fb", qa: "up", qb: "dn", **ch.power_pins(job["spec"])}
    subs = {**base_subs(ch, job), "AVG": f"{LEAK_AVG_NS:g}", "DUT": ch.instance(Path(job["netlist"]), job["cell"], conn)}
    runs = []
    for state in states:
        edges, t_last = leak_edges(state, r["clocks"], r["outputs"], t1)
        t_end = t_last + LEAK_HOLD_NS
        runs.append({"REF": pwl(pre_a + [(t, v * vdd) for t, v in edges[a]], tramp),
                     "FB": pwl(pre_b + [(t, v * vdd) for t, v in edges[b]], tramp),
                     "T_END": f"{t_end:.6g}", "STOP": f"{t_end + 0.1:.6g}"})
    out = []
    for n, (v, state) in enumerate(zip(ch.run_in_turn(LEAK, subs, runs, run_dir, "pfd_leak", step=0.01,
                                                      tmax=LEAK_TMAX_NS), states)):
        for k, o in (("up_end", qa), ("dn_end", qb)):
            if not gates.settled(v[k], vdd * state[o], vdd, PULSE_FRAC):
                raise RuntimeError(f"{run_dir}/pfd_leak.sp (run {n}): {o} at {v[k]:.4f} V, not in the state {state}")
        out.append(-v["idd"] * vdd * 1e12)
    return out


def max_capacitance(ch, job: dict, points: dict, max_tr: float, output: str, run_dir: Path, pool_run) -> dict:
    """The load (both outputs alike) at which output's worse transition (its set and reset
    arcs) reaches max_tr, input slew the largest index_1: char's secant steps."""
    i1, i2 = job["index_1"], job["index_2"]
    row = len(i1) - 1
    arcs = [f"{c}->{o}" for c, o, _ in arc_names(job["spec"]) if o == output]

    def worse(p):
        return max(p[x].get("rise_transition", p[x].get("fall_transition")) for x in arcs)

    xs = [i2[-2], i2[-1]]
    ys = [worse(points[(row, len(i2) - 2)]) - max_tr, worse(points[(row, len(i2) - 1)]) - max_tr]
    for n in range(ch.MAXCAP_RUNS):
        x = xs[-1] - ys[-1] * (xs[-1] - xs[-2]) / (ys[-1] - ys[-2])
        if x <= 0:
            raise RuntimeError(f"{job['cell']}: max_capacitance search left positive loads ({x:g} pF)")
        p = pool_run(job, i1[-1], x, run_dir / f"maxcap_{output}{n}")
        xs.append(x)
        ys.append(worse(p) - max_tr)
        if abs(ys[-1]) <= ch.MAXCAP_TOL * max_tr:
            return {"max_capacitance": x, "slew": i1[-1], "worse_transition": worse(p), "runs": n + 1}
    raise RuntimeError(f"{job['cell']}: {output} max_capacitance not found in {ch.MAXCAP_RUNS} runs "
                       f"(last {xs[-1]:g} pF, transition off by {ys[-1]:g} ns)")


# ---------------------------------------------------------------- Liberty
HEADER = """   A tri-state PFD (bench kind pfd; flow/liberty/char_pfd.py with pfd_arc.sp, pfd_pulse.sp,
   pfd_leak.sp): each clock (clock : true) sets its own output, a `timing_type : rising_edge`
   arc with cell_rise and rise_transition only (REF->UP, FB->DN; the other clock late); the
   other clock's rise clears it, a `rising_edge` arc with cell_fall and fall_transition only
   (FB->UP, REF->DN: through the other output, the NAND, the inverter and the flip-flop);
   timing_sense non_unate as the kit's clocked arcs. No function and no ff group: the outputs
   are no Boolean function of the pins, and an ff's clear would have to name the other output.
   Per table point one run, both outputs carrying the table's load, every clock edge on the
   table's ramp and each step one window (1 ns + two ramps + 10 x load / the largest table
   load) after the one before: both clocks rise (the reset clears both), FB falls, REF falls;
   then REF rises (REF->UP), FB rises (FB->UP), REF falls (its falling-edge energy and fall
   capacitance), FB falls, FB rises (FB->DN), REF rises (REF->DN), FB falls (its own). (The
   TSPC flip-flops' floating nodes remember their clock's last fall and how long it was high:
   at the largest slew the set delay moves by 12 % with them.)
   internal_power: a set arc's rise_power = VDD x (supply charge - charge into its load), a
   reset arc's fall_power = VDD x supply charge (the other output's reset glitch included),
   each over its window; each clock's fall_power (no related pin) is its falling edge after
   a reset, the other clock high (the flip-flop's precharge), at load index_2[0].
   rise_capacitance over the clock's set ramp, fall_capacitance as for fall_power.
   `timing_type : min_pulse_width` on each clock (related_pin itself) over the constrained
   pin's transition (4 of index_1): rise_constraint the narrowest high pulse after which the
   output is set (within 10 % of VDD 1 ns after the pulse, when the other clock rises) and
   both outputs are clear 1 ns later; fall_constraint the narrowest low pulse (after the
   output was set and cleared, the other clock low again) after whose rising edge the output
   is set 1 ns after the pulse. Widths 50 % to 50 % (below the ramp a pulse turns back
   before the rail), load index_2[0], the same preamble, the other clock's edges fast (the
   smallest slew); 9 bisection steps from a width that works, the narrowest that worked.
   leakage_power per state of clocks and outputs, each state set by edges 2 ns apart (the
   flip-flops hold it on floating nodes), VDD x the supply current averaged over 50 ns after
   a 200 ns hold; a clock high with its output set draws a static current through the PMOS
   its floating y drives.
   OpenSTA 3.1.0 reads the min_pulse_width tables but computes a width check only on a clock
   pin that also clocks a setup or hold check, which a PFD has not: it reports a required
   width of 0 (and write_sdf a WIDTH of 0). Take the widths from this file (set_min_pulse_width)."""


def templates(entries: dict) -> list:
    """The 1-D templates the PFD entries need beyond the 7x7 ones: (name, kind, variable,
    index) of each min_pulse_width index and each clock-pin power index, in first-use order."""
    out = {}
    for e in entries:
        i1 = tuple(e["index_1"])
        mpw = tuple(mpw_slews(e["index_1"]))
        out.setdefault(("mpw", mpw), None)
        out.setdefault(("pin_power", i1), None)
    names = []
    for n, (kind, idx) in enumerate(out):
        if kind == "mpw":
            names.append((f"thr_mpw_{n}", "lu_table_template", "constrained_pin_transition", idx, kind))
        else:
            names.append((f"thr_pin_power_{n}", "power_lut_template", "input_transition_time", idx, kind))
    return names


def liberty_cell(ch, cell: str, e: dict, lib: dict, tname: str, one_d: list) -> list:
    """The PFD's cell group."""
    spec = e["spec"]
    r = roles(spec)
    i1, i2 = e["index_1"], e["index_2"]
    pts = e["points"]
    num, table = ch.num, ch.table
    pg = [p for p in spec["pins"] if p["use"] != "signal"]
    vdd_pin = next(p["name"] for p in pg if p["use"] == "power")
    vss_pin = next(p["name"] for p in pg if p["use"] == "ground")
    mpw_idx = mpw_slews(i1)
    mpw_t = next(n for n, _, _, idx, kind in one_d if kind == "mpw" and list(idx) == mpw_idx)
    pin_t = next(n for n, _, _, idx, kind in one_d if kind == "pin_power" and list(idx) == list(i1))
    leaks = e["leakage"]
    L = [f"  cell ({cell}) {{", f"    area : {num(e['area'])};", f'    cell_footprint : "{ch._footprint(spec)}";',
         f"    cell_leakage_power : {num(sum(lk['pw'] for lk in leaks) / len(leaks))};"]
    for lk in leaks:
        when = "&".join(p if lk["state"][p] else f"!{p}" for p in r["clocks"] + r["outputs"])
        L += ["    leakage_power () {", f"      value : {num(lk['pw'])};", f'      when : "{when}";', "    }"]
    for p in pg:
        L += [f"    pg_pin ({p['name']}) {{", f"      pg_type : primary_{p['use'] if p['use'] == 'power' else 'ground'};",
              f"      voltage_name : {'VDD' if p['use'] == 'power' else 'VSS'};", "    }"]
    for clock in r["clocks"]:
        rc, fc = pts[1][0][clock]["rise_capacitance"], pts[1][0][clock]["fall_capacitance"]
        L += [f"    pin ({clock}) {{", "      direction : input;", "      clock : true;",
              f"      related_power_pin : {vdd_pin};", f"      related_ground_pin : {vss_pin};",
              f"      capacitance : {num((rc + fc) / 2)};", f"      rise_capacitance : {num(rc)};",
              f"      fall_capacitance : {num(fc)};", f"      max_transition : {num(lib['default_max_transition'])};",
              "      timing () {", f'        related_pin : "{clock}";', "        timing_type : min_pulse_width;"]
        for kind, high in (("rise_constraint", True), ("fall_constraint", False)):
            widths = [m["width"] for s in mpw_idx for m in e["mpw"] if m["pin"] == clock and m["high"] == high
                      and m["slew"] == s]
            L += [f"        {kind} ({mpw_t}) {{", f'          index_1 ("{", ".join(num(x) for x in mpw_idx)}");',
                  f'          values ("{", ".join(num(x) for x in widths)}");', "        }"]
        L += ["      }", "      internal_power () {", f"        fall_power ({pin_t}) {{",
              f'          index_1 ("{", ".join(num(x) for x in i1)}");',
              f'          values ("{", ".join(num(row[0][clock]["fall_power"]) for row in pts)}");',
              "        }", "      }", "    }"]
    arcs = arc_names(spec)
    for out in r["outputs"]:
        L += [f"    pin ({out}) {{", "      direction : output;",
              f"      related_power_pin : {vdd_pin};", f"      related_ground_pin : {vss_pin};",
              f"      max_capacitance : {num(e['max_capacitance'][out]['max_capacitance'])};"]
        mine = [(c, kind) for c, o, kind in arcs if o == out]
        for clock, kind in mine:
            edge = "rise" if kind == "set" else "fall"
            arc = f"{clock}->{out}"
            L += ["      timing () {", f'        related_pin : "{clock}";', "        timing_sense : non_unate;",
                  "        timing_type : rising_edge;"]
            for q in (f"cell_{edge}", f"{edge}_transition"):
                L += table(q, f"{tname}_delay", i1, i2, [[p[arc][q] for p in row] for row in pts])
            L += ["      }"]
        for clock, kind in mine:
            edge = "rise" if kind == "set" else "fall"
            arc = f"{clock}->{out}"
            L += ["      internal_power () {", f'        related_pin : "{clock}";']
            L += table(f"{edge}_power", f"{tname}_power", i1, i2, [[p[arc][f"{edge}_power"] for p in row] for row in pts])
            L += ["      }"]
        L += ["    }"]
    return L + ["  }"]
