"""The independent checker's own ngspice runner: fills in the decks of decks/, runs ngspice
(one thread, the kit's .spiceinit beside the deck), reads the .meas results.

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


def instance(netlist: Path, cell: str, nets: dict) -> str:
    """`Xdut n1 n2 ... cell` with each port connected by name (ngspice connects by order)."""
    ports = subckt_ports(netlist, cell)
    missing = [p for p in ports if p not in nets]
    if missing or set(nets) - set(ports):
        raise ValueError(f"{cell}: ports {ports}, connections given for {sorted(nets)}")
    return "Xdut " + " ".join(nets[p] for p in ports) + f" {cell}"


def sha256(path: Path) -> str:
    return hashlib.sha256(path.read_bytes()).hexdigest()


def fmt(x: float) -> str:
    """A number for a deck, reproducible and exact enough (7 significant digits)."""
    return f"{x:.7g}"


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


def edge_run(run_dir: Path, deck: str, netlist: Path, dut: tuple, corner: str, slew: float, load: float,
             thalf: float, tmax: float, reltol: float) -> dict:
    """dut: (cell name, {port: net}). The .meas values, and tmax_ns: the largest time step
    the run was made with (see TIMESTEP_RETRY)."""
    tstop = 0.1 + 2.02 * thalf     # a little past the last .meas time, so FIND AT= is inside
    for k, shrink in enumerate(TIMESTEP_RETRY):
        t = tmax if shrink == 1.0 else float(f"{tmax * shrink:.3g}")
        fields = dict(vdd=fmt(VDD), temp=fmt(TEMP), reltol=fmt(reltol), corner=corner, netlist=str(netlist),
                      instance=instance(netlist, dut[0], dut[1]),
                      slew=fmt(slew), load=fmt(load), span=fmt(SLEW_SPAN), thalf=fmt(thalf),
                      tstep=fmt(min(t, tstop / 1000)) + "n", tstop=fmt(tstop) + "n", tmax=fmt(t) + "n")
        try:
            return {**run(run_dir, deck, "edge_pair.sp", fields, EDGE_MEAS), "tmax_ns": t}
        except RuntimeError:
            if k == len(TIMESTEP_RETRY) - 1 or "Timestep too small" not in (run_dir / f"{deck}.out").read_text():
                raise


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


def table_point(run_dir: Path, netlist: Path, dut: tuple, corner: str, slew: float, load: float,
                step_scale: float = 1.0) -> dict:
    """One (slew, load) point: a coarse run to find the edges, then the fine run whose time
    step and hold time come from the coarse edges (never from a Liberty value).
    step_scale < 1 shrinks the fine time step (the step-halving check)."""
    tramp = slew / SLEW_SPAN
    coarse = edge_results(edge_run(run_dir, "coarse", netlist, dut, corner, slew, load,
                                   thalf=tramp + COARSE_SETTLE_NS, tmax=(tramp + COARSE_SETTLE_NS) / 50,
                                   reltol=COARSE_RELTOL), load)
    edges = [coarse["rise_transition"], coarse["fall_transition"]]
    delays = [abs(coarse["cell_rise"]), abs(coarse["cell_fall"])]
    tmax = max(MIN_TMAX_NS, min(edges) / STEPS_PER_EDGE) * step_scale
    thalf = float(f"{tramp + max(delays) + SETTLE_EDGES * max(edges) + 0.1:.3g}")
    run_fine = edge_run(run_dir, "fine", netlist, dut, corner, slew, load, thalf=thalf,
                        tmax=float(f"{tmax:.3g}"), reltol=FINE_RELTOL)
    fine = edge_results(run_fine, load)
    fine.update(slew=slew, load=load, thalf_ns=thalf, tmax_ns=run_fine["tmax_ns"])
    return fine


def dc_states(run_dir: Path, netlist: Path, cell: str, corner: str, pins: dict) -> dict:
    """Output level and leakage (VDD x |I(VDD)|, pW) in every input state: one run per state
    of the inputs after the first, each sweeping the first input low and high (a cell without
    inputs: one run, sweeping a source connected to nothing). pins: {"inputs", "output",
    "power", "ground"}. States in counting order, the first input the most significant."""
    ins = pins["inputs"]
    first, rest = (ins[0], ins[1:]) if ins else (None, [])
    states = {}
    for bits in itertools.product((0, 1), repeat=len(rest)):
        fixed = dict(zip(rest, bits))
        nets = {pins["output"]: "y", pins["power"]: "vdd", pins["ground"]: "0",
                **({first: "a"} if first else {}), **{p: ("hi" if v else "0") for p, v in fixed.items()}}
        fields = dict(vdd=fmt(VDD), temp=fmt(TEMP), corner=corner, netlist=str(netlist),
                      instance=instance(netlist, cell, nets))
        name = "dc" + "".join(f"_{p}{v}" for p, v in fixed.items())
        m = run(run_dir / name if rest else run_dir, "dc", "dc_states.sp", fields,
                ["i_vdd_a0", "i_vdd_a1", "y_a0", "y_a1"])
        for a in ((0, 1) if first else (0,)):
            state = {**({first: a} if first else {}), **fixed}
            states[tuple(state[p] for p in ins)] = {
                "inputs": {p: state[p] for p in ins}, "output_volts": m[f"y_a{a}"],
                "leakage_pw": abs(m[f"i_vdd_a{a}"]) * VDD * 1e12}
    return {"output": pins["output"], "states": [states[k] for k in sorted(states)]}


def max_capacitance(run_dir: Path, netlist: Path, dut: tuple, corner: str, slew: float, target: float,
                    start_load: float, iterations: int = 8) -> dict:
    """The load at which the worse output 20-80 % time reaches target (ns) at input slew:
    secant steps from start_load (the largest table load), at most `iterations` runs."""
    tried = []

    def worse(load):
        r = table_point(run_dir / f"load{len(tried)}", netlist, dut, corner, slew, load)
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
