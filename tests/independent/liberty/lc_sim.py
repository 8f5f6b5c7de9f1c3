"""The independent checker's own ngspice runner: fills in the decks of decks/, runs ngspice
(one thread, the kit's .spiceinit beside the deck), reads the .meas results.

Starting ngspice and reading the kit's models costs 0.2-0.3 CPU-s a process, more than most
table points' simulations: the transients of one circuit (one cell, arc and input slew) run
in one process (run_batch), each its own `tran` with its own step and length, its load and
input set by `alter`, its `meas` lines after it. A run gives what a deck of its own gives, to
the last printed digit: `alter` is handed each value as the integer and exponent a deck line
would read (exact, param_text), `meas` its numbers without an exponent (plain).

Nothing here reads a Liberty value: a table point is simulated from its input slew and
load alone, so the results can be cached and any Liberty text (a mutated one too) judged
against them. Results are in Liberty units: ns, pF, pJ, pW, V."""
import hashlib
import itertools
import os
import re
import shutil
import subprocess
import threading
from decimal import Decimal
from pathlib import Path
from string import Template

import lc_gates as gates

HERE = Path(__file__).resolve().parent
DECKS = HERE / "decks"
VDD = 1.2    # V: the supply of the sg13_lv devices, the library's characterization voltage
TEMP = 27    # C: the library's characterization temperature
# The input ramp's 0-100 % time is its 20-80 % time / SLEW_SPAN, and the deck measures at 50 %
# and 20/80 %: the kit's thresholds with slew_derate_from_library 1. compare() holds the
# Liberty's thresholds and derate equal to the kit's, so these are the Liberty's conditions.
SLEW_SPAN = 0.6
# Coarse pass: finds the output edges so the fine pass can place its time step.
COARSE_RELTOL = 1e-3
COARSE_SETTLE_NS = 100.0
# Fine pass: time step = fastest output 20-80 % time / this, held until settled.
FINE_RELTOL = 1e-4
STEPS_PER_EDGE = 40
SETTLE_EDGES = 25        # each half lasts this many slowest-edge 20-80 % times after the ramp
MIN_TMAX_NS = 5e-5
# ngspice 45 now and then gives up with "Timestep too small" as a step lands a hair before a
# breakpoint (an input ramp's corner); the same run with a slightly smaller largest step goes
# through. Such a run is made again with these fractions of its step, in turn; the step used
# is recorded with the point (tmax_ns), and the step-halving check bounds what it can move.
TIMESTEP_RETRY = (1.0, 0.9, 0.81)
MEAS = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)", re.M)
_slots = threading.BoundedSemaphore(2)


def set_jobs(n: int):
    """At most n ngspice processes at once (the checker allows at most 2)."""
    global _slots
    _slots = threading.BoundedSemaphore(max(1, n))


def kit_dir() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("nokit: PDK_ROOT is not set (expected a folder holding ihp-sg13g2)")
    kit = Path(root) / "ihp-sg13g2"
    for need in ("libs.tech/ngspice/.spiceinit", "libs.tech/ngspice/models/cornerMOSlv.lib",
                 "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"):
        if not (kit / need).is_file():
            raise SystemExit(f"nokit: {kit}/{need} is missing (PDK_ROOT must hold the ihp-sg13g2 kit)")
    return kit


def kit_liberty() -> Path:
    return kit_dir() / "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


def subckt_ports(netlist: Path, cell: str) -> list:
    """Port names of .subckt cell, in the file's order (continuation lines joined)."""
    text = re.sub(r"\n\+", " ", netlist.read_text())
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [w for w in words[2:] if "=" not in w]
    raise ValueError(f"{netlist}: no .subckt {cell}")


def instance(netlist: Path, cell: str, nets: dict, name: str = "Xdut") -> str:
    """`Xdut n1 n2 ... cell` with each port connected by name (ngspice connects by order)."""
    ports = subckt_ports(netlist, cell)
    missing = [p for p in ports if p not in nets]
    if missing or set(nets) - set(ports):
        raise ValueError(f"{cell}: ports {ports}, connections given for {sorted(nets)}")
    return f"{name} " + " ".join(nets[p] for p in ports) + f" {cell}"


def sha256(path: Path) -> str:
    return hashlib.sha256(path.read_bytes()).hexdigest()


def fmt(x: float) -> str:
    """A number for a deck, reproducible and exact enough (7 significant digits)."""
    return f"{x:.7g}"


def param_text(x: float) -> str:
    """x as ngspice's numparam writes the value of a {expression} into an element line (15
    digits after the point), which the element then reads (exact)."""
    return f"{x:.15e}"


def plain(x: float, unit: str = "") -> str:
    """x as a plain decimal (with unit "n", in ns) for a `meas` line of a .control block,
    which reads a number written with an exponent to 7 digits only (1.0212005e-07 as
    1.0212e-07)."""
    return format(Decimal(repr(x)).scaleb(-SCALE[unit]), "f") + unit


NUMBER = re.compile(r"([-+]?)(\d*)(?:\.(\d*))?(?:[eE]([-+]?\d+))?([a-zA-Z]?)")
SCALE = {"": 0, "f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "k": 3}


def exact(text: str) -> str:
    """A number of a deck line (1.2, 0.1n, 6.694000000000000e-15), written so that `alter`
    gives an element the very value the line gives it: an element line reads every digit
    into one integer times a power of ten, the control language the integer part and the
    fraction apart, one unit in the last place off now and then (and a PFD's outputs move by
    1e-4 with it). The integer and its exponent read the same in both."""
    m = NUMBER.fullmatch(text.strip())
    sign, whole, frac, ex, unit = m.groups()
    frac = frac or ""
    return f"{sign}{int((whole or '0') + frac)}e{int(ex or 0) - len(frac) + SCALE[unit.lower()]}"


def run(run_dir: Path, deck: str, template: str, fields: dict, names: list) -> dict:
    """Fill in DECKS/template, run it in run_dir, return the .meas values of names."""
    run_dir.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_dir() / "libs.tech/ngspice/.spiceinit", run_dir / ".spiceinit")
    text = Template((DECKS / template).read_text()).substitute(fields)
    (run_dir / f"{deck}.sp").write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2")
    with _slots:
        proc = subprocess.run([os.environ.get("NGSPICE") or "ngspice", "-b", f"{deck}.sp"], cwd=run_dir,
                              env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (run_dir / f"{deck}.out").write_text(proc.stdout + proc.stderr)
    found = {m.group(1): float(m.group(2)) for m in MEAS.finditer(proc.stdout)}
    missing = [n for n in names if n not in found]
    if proc.returncode != 0 or missing:
        raise RuntimeError(f"ngspice {run_dir / deck}.sp: exit {proc.returncode}, measurements missing: "
                           f"{missing} (see {deck}.out)")
    return {n: found[n] for n in names}


def run_batch(run_dir: Path, deck: str, template: str, fields: dict, runs: list, names: list) -> list:
    """Several analyses of one circuit in one ngspice process. DECKS/template is the circuit,
    its .control block's $runs the runs; DECKS/<its stem>.run.sp is one run (its `alter`
    lines, its `tran` or `dc`, its `meas` lines), filled in with fields and the run's own.
    runs: [(run fields, tstop in ns, or None for a DC run)], in the order they run, each from
    its own operating point. Each analysis writes what ngspice says of it to <deck>.log after a
    line naming the run (an analysis given up on says "simulation(s) aborted"; the exit status
    does not tell), which <deck>.out keeps after the output. Returns per run the values of
    names, or, where the run did not finish (its analysis given up on, a measurement missing),
    what ngspice said of it."""
    run_dir.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_dir() / "libs.tech/ngspice/.spiceinit", run_dir / ".spiceinit")
    log = run_dir / f"{deck}.log"
    log.unlink(missing_ok=True)
    one = Template((DECKS / template).with_suffix(".run.sp").read_text())
    blocks = []
    for k, (own, tstop) in enumerate(runs):
        blocks += [f"echo @@run {k}", f"echo @@run {k} >> {log.name}", "destroy all"]
        for ln in one.substitute({**fields, **own}).splitlines():
            if ln.strip() and not ln.startswith("*"):
                blocks.append(f"{ln} >>& {log.name}" if ln.split()[0] in ("tran", "dc") else ln)
        blocks += ([f"echo @@end {k} 0"] if tstop is None else
                   ["let t_end = time[length(time)-1]", f"echo @@end {k} $&t_end"])
    text = Template((DECKS / template).read_text()).substitute({**fields, "runs": "\n".join(blocks)})
    (run_dir / f"{deck}.sp").write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2")
    with _slots:
        proc = subprocess.run([os.environ.get("NGSPICE") or "ngspice", "-b", f"{deck}.sp"], cwd=run_dir,
                              env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    said = log.read_text() if log.is_file() else ""
    log.unlink(missing_ok=True)
    (run_dir / f"{deck}.out").write_text(proc.stdout + proc.stderr + said)
    found, ends, errors, k = [{} for _ in runs], {}, {}, None
    for line in proc.stdout.splitlines():
        words = line.split()
        if words[:1] == ["@@run"]:
            k = int(words[1])
        elif words[:1] == ["@@end"]:
            try:
                ends[int(words[1])] = float(words[2])
            except (IndexError, ValueError):
                pass
            k = None
        elif k is not None and (m := MEAS.match(line)):
            found[k][m.group(1)] = float(m.group(2))
    for line in said.splitlines():     # a deck's .meas lines are made within the analysis
        if line.startswith("@@run"):
            k = int(line.split()[1])
            errors[k] = ""
        elif k is not None:
            errors[k] += line + "\n"
            if m := MEAS.match(line):
                found[k][m.group(1)] = float(m.group(2))
    out = []
    for k, (_, tstop) in enumerate(runs):
        missing = [n for n in names if n not in found[k]]
        if k not in ends or k not in errors:
            out.append(f"the run did not end (ngspice exit {proc.returncode}, see {deck}.out)")
        elif "aborted" in errors[k] or (tstop is not None and ends[k] < tstop * 1e-9 * (1 - 1e-4)):
            out.append(errors[k] or f"the run stopped at {ends[k]:g} s")
        elif missing:
            out.append(f"measurements missing: {missing}")
        else:
            out.append({n: found[k][n] for n in names})
    return out


def transients(run_dir: Path, deck: str, template: str, fields: dict, runs: list, names: list, shrunk) -> list:
    """run_batch, and each run that did not finish again alone, a process of its own in
    run_dir/<deck>_<k>: ngspice gave up on it at its step (the batch was the run at its step)
    at each smaller step of TIMESTEP_RETRY in turn, shrunk(run fields, fraction) giving the
    run; any other way first as it is. runs: [(run fields, tstop ns)]. Every result carries
    the run fields it was made with ("run")."""
    out = run_batch(run_dir, deck, template, fields, runs, names)
    for k, (own, tstop) in enumerate(runs):
        m, used = out[k], own
        if not isinstance(m, dict):
            steps = TIMESTEP_RETRY[1:] if "Timestep too small" in m else TIMESTEP_RETRY
            for n, shrink in enumerate(steps):
                used = shrunk(own, shrink)
                m = run_batch(run_dir / f"{deck}_{k}", deck, template, fields, [(used, tstop)], names)[0]
                if isinstance(m, dict):
                    break
                if n == len(steps) - 1 or "Timestep too small" not in m:
                    raise RuntimeError(f"ngspice {run_dir / f'{deck}_{k}' / deck}.sp: {m.strip()} (see {deck}.out)")
        out[k] = {**m, "run": used}
    return out


EDGE_MEAS = ["delay_h1", "delay_h2", "slope_h1", "slope_h2", "y_start", "y_end_h1", "y_end_h2",
             "qsup_0", "qsup_1", "qsup_2", "qload_0", "qload_1", "qload_2", "qint_0", "qint_1", "qint_2",
             "qin_0", "qin_rise_end", "qin_1", "qin_fall_end"]


def arc_nets(pins: dict, related: str, side: dict) -> dict:
    """The deck's nets for one arc: the related input on a, the output on y, the supply on
    vdd, ground on 0, every other input on hi (its own source at VDD, so that its current is
    not counted as the cell's supply charge) or 0. pins: {"inputs", "output", "power", "ground"}."""
    nets = {pins["output"]: "y", pins["power"]: "vdd", pins["ground"]: "0", related: "a"}
    nets.update({p: ("hi" if v else "0") for p, v in side.items()})
    return nets


def edge_runs(run_dir: Path, deck: str, netlist: Path, dut: tuple, corner: str, slew: float, runs: list,
              reltol: float) -> list:
    """Runs of edge_pair.sp at one input slew, in one ngspice process. dut: (cell name, {port:
    net}); runs: [(load pF, thalf ns, largest step ns)]. Per run the .meas values, and tmax_ns:
    the largest time step the run was made with (see TIMESTEP_RETRY)."""
    # the values a deck's {expressions} of .param slew=..n, span, t0=0.1n, thalf=..n would have
    vdd, t0 = float(fmt(VDD)), float("0.1") * 1e-9
    tramp = float(fmt(slew)) * 1e-9 / float(fmt(SLEW_SPAN))

    def one(load, thalf, t):
        tstop = 0.1 + 2.02 * thalf     # a little past the last .meas time, so FIND AT= is inside
        th = float(fmt(thalf)) * 1e-9
        at = {"t0": t0, "t1": t0 + th, "t2": t0 + 2 * th, "t_rise_end": t0 + tramp, "t_fall_end": t0 + th + tramp,
              "v50": vdd / 2, "v20": 0.2 * vdd, "v80": 0.8 * vdd}
        pwl = [0, 0, t0, 0, t0 + tramp, vdd, t0 + th, vdd, t0 + th + tramp, 0]
        return dict({k: plain(v, "n" if k[0] == "t" else "") for k, v in at.items()},
                    load=exact(param_text(float(fmt(load)) * 1e-12)),
                    pwl=" ".join(exact(param_text(x)) if x else "0" for x in pwl),
                    tstep=fmt(min(t, tstop / 1000)) + "n", tstop=fmt(tstop) + "n", tmax=fmt(t) + "n",
                    load_pf=load, thalf_ns=thalf, tmax_ns=t), tstop

    def shrunk(own, shrink):
        t = own["tmax_ns"] if shrink == 1.0 else float(f"{own['tmax_ns'] * shrink:.3g}")
        return one(own["load_pf"], own["thalf_ns"], t)[0]

    todo = [one(*r) for r in runs]
    first = todo[0][0]
    fields = dict(vdd=fmt(VDD), temp=fmt(TEMP), reltol=fmt(reltol), corner=corner, netlist=str(netlist),
                  instance=instance(netlist, dut[0], dut[1]), load=fmt(runs[0][0]), pwl=first["pwl"])
    out = transients(run_dir, deck, "edge_pair.sp", fields, todo, EDGE_MEAS, shrunk)
    return [{**{n: m[n] for n in EDGE_MEAS}, "tmax_ns": m["run"]["tmax_ns"]} for m in out]


def edge_results(m: dict, load: float) -> dict:
    """Liberty quantities of one edge_pair run, named by the OUTPUT edge (Y rises / falls).
    Half 1 is the input's rising edge, half 2 its falling edge. Charges from the deck's
    integrators are in pC, so VDD x charge is in pJ."""
    out = {"y_start": m["y_start"], "y_end_h1": m["y_end_h1"], "y_end_h2": m["y_end_h2"]}
    for h, in_edge, t0, t1 in (("h1", "rise", "0", "1"), ("h2", "fall", "1", "2")):
        before = m["y_start"] if h == "h1" else m["y_end_h1"]
        out_edge = "rise" if m[f"y_end_{h}"] > before else "fall"
        out[f"output_edge_when_input_{in_edge}s"] = out_edge
        out[f"cell_{out_edge}"] = m[f"delay_{h}"] * 1e9
        out[f"{out_edge}_transition"] = abs(m[f"slope_{h}"]) * 1e9
        supply_pc = m[f"qsup_{t1}"] - m[f"qsup_{t0}"]
        load_pc = m[f"qload_{t1}"] - m[f"qload_{t0}"]
        internal_pc = m[f"qint_{t1}"] - m[f"qint_{t0}"]      # supply less load, integrated as one
        # rise_power: supply energy less what went into the load; fall_power: the supply energy.
        out[f"{out_edge}_power"] = VDD * (internal_pc if out_edge == "rise" else supply_pc)
        out[f"supply_energy_{out_edge}"] = VDD * supply_pc
        out[f"load_charge_over_cv_{out_edge}"] = load_pc / (load * VDD)
    # input charge over each ramp / VDD: delivered on the rise, taken back on the fall; pF
    out["rise_capacitance"] = (m["qin_rise_end"] - m["qin_0"]) / VDD
    out["fall_capacitance"] = -(m["qin_fall_end"] - m["qin_1"]) / VDD
    return out


def table_points(run_dir: Path, netlist: Path, dut: tuple, corner: str, slew: float, points: dict) -> dict:
    """The points of one input slew, {name: (load, step scale)}: per point a coarse run to find
    the edges, then the fine run whose time step and hold time come from the coarse edges
    (never from a Liberty value); a step scale < 1 shrinks the fine time step (the
    step-halving check). The coarse runs (one per load) in one ngspice process, the fine runs
    in another. {name: results}."""
    tramp = slew / SLEW_SPAN
    loads = sorted({load for load, _ in points.values()})
    thalf = tramp + COARSE_SETTLE_NS
    coarse = dict(zip(loads, (edge_results(m, load) for m, load in zip(
        edge_runs(run_dir, "coarse", netlist, dut, corner, slew, [(ld, thalf, thalf / 50) for ld in loads],
                  COARSE_RELTOL), loads))))
    names, fine_runs = sorted(points), []
    for name in names:
        load, step_scale = points[name]
        edges = [coarse[load]["rise_transition"], coarse[load]["fall_transition"]]
        delays = [abs(coarse[load]["cell_rise"]), abs(coarse[load]["cell_fall"])]
        tmax = max(MIN_TMAX_NS, min(edges) / STEPS_PER_EDGE) * step_scale
        fine_runs.append((load, float(f"{tramp + max(delays) + SETTLE_EDGES * max(edges) + 0.1:.3g}"),
                          float(f"{tmax:.3g}")))
    out = {}
    for name, (load, th, _), m in zip(names, fine_runs, edge_runs(run_dir, "fine", netlist, dut, corner, slew,
                                                                  fine_runs, FINE_RELTOL)):
        out[name] = {**edge_results(m, load), "slew": slew, "load": load, "thalf_ns": th, "tmax_ns": m["tmax_ns"]}
    return out


def dc_states(run_dir: Path, netlist: Path, cell: str, corner: str, pins: dict) -> dict:
    """Output level and leakage (VDD x |I(VDD)|, pW) in every input state: one run, one
    instance of the cell per state of the inputs after the first, each on its own supply and
    each sweeping the first input low and high (a cell without inputs: one instance, sweeping
    a source connected to nothing). pins: {"inputs", "output", "power", "ground"}. States in
    counting order, the first input the most significant."""
    ins = pins["inputs"]
    first, rest = (ins[0], ins[1:]) if ins else (None, [])
    sides = [dict(zip(rest, bits)) for bits in itertools.product((0, 1), repeat=len(rest))]
    supplies, duts, meas, names = [], [], [], []
    for k, fixed in enumerate(sides):
        nets = {pins["output"]: f"y_{k}", pins["power"]: f"vdd_{k}", pins["ground"]: "0",
                **({first: "a"} if first else {}), **{p: ("hi" if v else "0") for p, v in fixed.items()}}
        supplies.append(f"Vdd_{k} vdd_{k} 0 {{vdd}}")
        duts.append(instance(netlist, cell, nets, f"Xdut_{k}"))
        for a, at in (("a0", "0"), ("a1", fmt(VDD))):
            meas += [f".meas dc i_vdd_{a}_{k} FIND i(vdd_{k}) AT={at}", f".meas dc y_{a}_{k} FIND v(y_{k}) AT={at}"]
            names += [f"i_vdd_{a}_{k}", f"y_{a}_{k}"]
    fields = dict(vdd=fmt(VDD), temp=fmt(TEMP), corner=corner, netlist=str(netlist), supplies="\n".join(supplies),
                  duts="\n".join(duts), meas="\n".join(meas))
    m = run(run_dir, "dc", "dc_states.sp", fields, names)
    states = {}
    for k, fixed in enumerate(sides):
        for a in ((0, 1) if first else (0,)):
            state = {**({first: a} if first else {}), **fixed}
            states[tuple(state[p] for p in ins)] = {
                "inputs": {p: state[p] for p in ins}, "output_volts": m[f"y_a{a}_{k}"],
                "leakage_pw": abs(m[f"i_vdd_a{a}_{k}"]) * VDD * 1e12}
    return {"output": pins["output"], "states": [states[k] for k in sorted(states)]}


def max_capacitance(run_dir: Path, netlist: Path, dut: tuple, corner: str, slew: float, target: float,
                    start_load: float, iterations: int = 8) -> dict:
    """The load at which the worse output 20-80 % time reaches target (ns) at input slew:
    secant steps from start_load (the largest table load), at most `iterations` runs."""
    tried = []

    def worse(load):
        r = table_points(run_dir / f"load{len(tried)}", netlist, dut, corner, slew, {"p": (load, 1.0)})["p"]
        t = max(r["rise_transition"], r["fall_transition"])
        tried.append({"load": load, "worse_transition": t})
        return t

    l0, t0 = start_load, worse(start_load)
    l1 = l0 * target / t0          # the transition grows about in proportion to the load
    t1 = worse(l1)
    while not gates.converged(t1, target) and len(tried) < iterations:
        l0, t0, l1 = l1, t1, l1 + (target - t1) * (l1 - l0) / (t1 - t0)
        t1 = worse(l1)
    converged = gates.converged(t1, target)
    # the root of the line through the last two runs (both within a few 0.1 % of target)
    root = l1 + (target - t1) * (l1 - l0) / (t1 - t0) if t1 != t0 else l1
    return {"slew": slew, "target_transition": target, "runs": tried, "converged": converged, "load": root}
