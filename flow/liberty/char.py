"""Liberty characterization of every cell on its Magic-extracted netlist, one ngspice run per
table point; the runs of one input slew of an arc (one per load) in turn in one ngspice
process, so that ngspice's start and the reading of the models are paid once per slew
(run_in_turn); those processes spread over the cores, one ngspice thread each.

    python3 flow/liberty/char.py run --cell C --out build/liberty/C
        one cell at every corner of flow/liberty/corners.tcl: OUT/<corner>.json (every
        measured value), OUT/char_time.json
    python3 flow/liberty/char.py merge --cells "C1 C2" --in build/liberty --lib-dir lib
        LIB_DIR/<name>_<corner>_<vdd>V_<temp>C.lib, every cell, from their OUT/<corner>.json

What is measured, and how (flow/liberty/arc.sp, leak.sp), is stated in the Liberty header
that write_liberty() puts at the top of every file. Cells with devices are characterized;
a cell without signal pins (a tap) gets its area and pg_pins; a filler or a decap (LEF class
CORE SPACER) also its leakage, from one DC run of its extracted layout, and the kit's marks
(is_filler_cell or is_decap_cell, dont_use, dont_touch). Table indices (index_1 input
transition, index_2 load) span the range of the tables of each cell's kit reference cell
(its spec's `reference`) in the kit's Liberty, with as many points, spaced geometrically;
default_max_transition is the kit Liberty's. A tri-state PFD (a spec whose bench kind is pfd)
has clocked arcs, min_pulse_width and state leakage of its own: flow/liberty/char_pfd.py. A
DCO delay stage (bench kind dco) is characterized by flow/liberty/dco_char.tcl, whose
OUT/<corner>.json entry carries its Liberty cell group, header paragraph and voltage_map,
which the merge splices in."""
import argparse
import itertools
import json
import os
import queue
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import Future, ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
FLOW = HERE.parent
ROOT = FLOW.parent
sys.path.insert(0, str(FLOW))
import gates  # noqa: E402
import kit  # noqa: E402
from logic import evaluate  # noqa: E402,F401
from logic import cell_logic as logic_of  # noqa: E402
import spice  # noqa: E402
from cellflow import cell_dir, height, load_spec  # noqa: E402
sys.path.insert(0, str(HERE))
import char_pfd  # noqa: E402

CORNERS = HERE / "corners.tcl"
ARC, LEAK = HERE / "arc.sp", HERE / "leak.sp"
# Search for max_capacitance: stop when the worse output transition is within this
# fraction of max_transition, or after this many runs.
MAXCAP_TOL, MAXCAP_RUNS = 0.002, 8
# ngspice 45 now and then stops a run with "Timestep too small" as a step lands a hair
# before a breakpoint (the end of a ramp, the end of the run). The same deck with a smaller
# step runs through; results move by less than 0.1 % when the step halves. So a run that
# stops so is run again with these fractions of the step, in this order.
STEP_RETRIES = (1.0, 0.8, 0.64)
# The output must end each half period within this fraction of VDD of its rail.
SETTLE_FRAC = 0.01
# A filler's or a decap's leakage run: every node shunted to ground (flow/liberty/leak.sp says why).
SPACER_RSHUNT = 1e15


def fail(msg):
    raise SystemExit(f"char: {msg}")


# ---------------------------------------------------------------- inputs
def load_corners(path: Path = CORNERS) -> dict:
    """flow/liberty/corners.tcl (or path), checked; errors name the file and the field."""
    path = Path(path).resolve()
    script = (f"source {{{path}}}\n"
              "foreach k {name kit_lib} { if {[dict exists $liberty $k]} { puts [list $k [dict get $liberty $k]] } }\n"
              "if {[dict exists $liberty corners]} { dict for {c d} [dict get $liberty corners] "
              "{ puts [list corner $c $d] } }\n")
    proc = subprocess.run([kit.tool("TCLSH")], input=script, capture_output=True, text=True)
    if proc.returncode != 0:
        fail(f"{_rel(path)}: {proc.stderr.strip()}")
    where = _rel(path)
    spec = {"corners": {}}
    for line in proc.stdout.splitlines():
        words = _tcl_list(line)
        if words[0] == "corner":
            spec["corners"][words[1]] = words[2]
        else:
            spec[words[0]] = words[1]
    for k in ("name", "kit_lib"):
        if not spec.get(k):
            fail(f"{where}: field {k} is missing")
    if not spec["corners"]:
        fail(f"{where}: field corners is missing or empty")
    out = {}
    for c, d in spec["corners"].items():
        words = _tcl_list(d)
        if len(words) % 2:
            fail(f"{where}: field corners.{c} = '{d}': must be mos M vdd V temp T")
        d = dict(zip(words[::2], words[1::2]))
        for k in ("mos", "vdd", "temp"):
            if k not in d:
                fail(f"{where}: field corners.{c}.{k} is missing")
        try:
            spice.check_corner(d["mos"], where=f"{where}: field corners.{c}.mos")
        except ValueError as e:
            fail(str(e))
        for k in ("vdd", "temp"):
            try:
                d[k] = float(d[k])
            except ValueError:
                fail(f"{where}: field corners.{c}.{k} = '{d[k]}': must be a number")
        if d["vdd"] <= 0:
            fail(f"{where}: field corners.{c}.vdd = {d['vdd']:g}: must be positive")
        out[c] = {"mos": d["mos"], "vdd": d["vdd"], "temp": d["temp"],
                  "lib": f"{spec['name']}_{c}_{_volts(d['vdd'])}V_{_temp(d['temp'])}C"}
    return {"name": spec["name"], "kit_lib": spec["kit_lib"], "corners": out}


def _rel(path: Path) -> str:
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def _tcl_list(text: str) -> list:
    """A flat Tcl list (words, braced words) as Python strings."""
    return [a or b for a, b in re.findall(r"\{([^{}]*)\}|(\S+)", text)]


def _temp(t: float) -> str:
    """27 -> 27, -40 -> m40, as the kit names its Liberty files."""
    return f"{t:g}".replace("-", "m")


def _volts(v: float) -> str:
    """1.2 -> 1p20, as the kit names its Liberty files."""
    return f"{v:.2f}".replace(".", "p")


def kit_liberty(name: str) -> Path:
    path = kit.kit_dir() / "libs.ref/sg13g2_stdcell/lib" / name
    if not path.is_file():
        fail(f"{CORNERS.relative_to(ROOT)}: field kit_lib: {path} does not exist")
    return path


def table_indices(lib_text: str, cell: str, where: str) -> tuple:
    """Our index_1 and index_2: as many points as the kit cell's tables, spanning the same
    range (its first and last entries), spaced geometrically. The kit's own points crowd the
    large loads and slews (inv_4: 1 fF, then 93.6 fF), where a timing cell rarely works; a
    geometric spacing puts as many points in each decade, so that STA's interpolation in the
    few-fF, tens-of-ps corner of a chain is as close as at the far end."""
    kit1, kit2 = kit_indices(lib_text, cell, where)
    return geometric(kit1[0], kit1[-1], len(kit1)), geometric(kit2[0], kit2[-1], len(kit2))


def geometric(first: float, last: float, n: int) -> list:
    """n points from first to last (both exact), each the same ratio above the one before,
    to 4 significant digits."""
    inner = [float(f"{first * (last / first) ** (k / (n - 1)):.4g}") for k in range(1, n - 1)]
    return [first] + inner + [last]


def kit_indices(lib_text: str, cell: str, where: str) -> tuple:
    """index_1, index_2 (floats) of the first cell_rise table of the kit cell."""
    m = re.search(rf"^\s*cell \({re.escape(cell)}\) \{{(.*?)^\s*cell \(", lib_text, re.M | re.S)
    if not m:
        fail(f"{where}: the kit Liberty has no cell {cell}")
    t = re.search(r"cell_rise \(\w+\) \{\s*index_1 \(\"([^\"]+)\"\);\s*index_2 \(\"([^\"]+)\"\);", m.group(1))
    if not t:
        fail(f"{where}: kit cell {cell} has no cell_rise table with index_1 and index_2")
    return [float(x) for x in t.group(1).split(",")], [float(x) for x in t.group(2).split(",")]


def kit_attr(lib_text: str, attr: str, where: str) -> float:
    m = re.search(rf"^\s*{attr} : ([-\d.eE+]+);", lib_text, re.M)
    if not m:
        fail(f"{where}: no {attr}")
    return float(m.group(1))


# ---------------------------------------------------------------- logic
def cell_logic(spec: dict) -> dict:
    """flow/logic.py's cell_logic; a function it cannot evaluate stops the characterizer."""
    try:
        return logic_of(spec)
    except ValueError as e:
        fail(str(e))


# ---------------------------------------------------------------- decks
def instance(netlist: Path, cell: str, conn: dict) -> str:
    try:
        pins = spice.subckt_pins(netlist, cell)
    except (ValueError, FileNotFoundError) as e:
        fail(str(e))
    missing = [p for p in pins if p not in conn]
    if missing:
        fail(f"{netlist}: .subckt {cell} pin(s) {', '.join(missing)} have no connection")
    return f"Xdut {' '.join(conn[p] for p in pins)} {cell}"


def fill(template: Path, subs: dict) -> str:
    return "\n".join(_fill_lines(template.read_text().splitlines(), subs)) + "\n"


def _fill_lines(lines: list, subs: dict) -> list:
    out = []
    for line in lines:
        if not line.startswith("*"):  # the header names the placeholders
            for k, v in subs.items():
                line = line.replace(f"@{k}@", str(v))
        out.append(line)
    return out


# The lines of a deck written once per run (flow/liberty/arc.sp says how), the line each
# run prints before its .meas values, and the line after the last run.
EACH_RUN, END_EACH_RUN = "* for each run", "* end of each run"
RUN_MARK = re.compile(r"^run (\d+)$|^runs done$", re.M)
MEAS_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)", re.M)  # as flow/spice.py reads them


def fill_runs(template: Path, subs: dict, runs: list) -> str:
    """A deck of several runs: template filled in with subs and the first run's own
    placeholders, its lines between EACH_RUN and END_EACH_RUN once per run with that run's
    (and @K@ its index in runs)."""
    lines = template.read_text().splitlines()
    try:
        a, b = lines.index(EACH_RUN), lines.index(END_EACH_RUN)
    except ValueError:
        fail(f"{_rel(template)}: no lines '{EACH_RUN}' and '{END_EACH_RUN}'")
    first = {**subs, **runs[0][1]}
    out = _fill_lines(lines[:a], first)
    for k, own in runs:
        out += _fill_lines(lines[a + 1:b], {**subs, **own, "K": k})
    return "\n".join(out + _fill_lines(lines[b + 1:], first)) + "\n"


def run_in_turn(template: Path, subs: dict, runs: list, run_dir: Path, name: str, step: float = None,
                tmax: float = None) -> list:
    """Several runs of one circuit in one ngspice process, in turn, so that ngspice's start
    and the reading of the models are paid once: each run sets its own parameters
    (`alterparam`, then `reset` reads the deck again with them, its .meas lines included) and
    prints its .meas values after it (the decks say which lines). Every OUT/<corner>.json of
    the library came out byte for byte as with a process per run. Measured on thr_inv_x1 at
    mos_tt and the smallest slew, its seven loads: 2.05 s CPU in turn in one process, 2.70 s
    in a process each (ngspice's start and the reading of the models cost about 0.15 s a
    process; the rest is the runs'). One circuit holding a copy of the cell per load would
    simulate every copy over the largest load's window: 6.2 s.
    runs: each run's own placeholders (dicts). step, tmax (ns): @STEP@ and @TMAX@. A deck
    that stops a run with "Timestep too small" is run again for the runs that did not finish,
    at the next fraction of STEP_RETRIES (the deck and output that stopped kept as
    NAME.tryN.sp/.out): each run ends at the step a deck of its own would have ended at. A
    run that prints a .meas line short stops the characterization, naming it. Returns each
    run's .meas values, in the order of runs."""
    run_dir = Path(run_dir)
    todo = list(range(len(runs)))
    values = [None] * len(runs)
    for t, shrink in enumerate(STEP_RETRIES):
        sized = {**subs, **({"STEP": f"{step * shrink:.6g}"} if step else {}),
                 **({"TMAX": f"{tmax * shrink:.6g}"} if tmax else {})}
        deck = fill_runs(template, sized, [(k, runs[k]) for k in todo])
        names = {m.lower() for m in re.findall(r"^\.meas\s+\w+\s+(\w+)", deck, re.M | re.I)}
        try:
            spice.run(deck, run_dir, name, expect_meas=False)
            failed = None
        except RuntimeError as e:
            failed = e
        out = (run_dir / f"{name}.out").read_text()
        tts = "Timestep too small" in out
        if failed and not tts:
            raise failed
        parts = _run_parts(out)
        stopped = []
        for k in todo:
            v = parts.get(k, {})
            if names <= v.keys():
                values[k] = v
            else:
                stopped.append((k, sorted(names - v.keys())))
        if not stopped:
            return values
        if not tts or t == len(STEP_RETRIES) - 1:
            k, missing = stopped[0]
            why = " at any step of STEP_RETRIES (ngspice stopped a run with \"Timestep too small\")" if tts else ""
            raise RuntimeError(f"{run_dir}/{name}.sp (run {k}): ngspice printed no value {', '.join(missing)}{why}; "
                               f"see {name}.out")
        for ext in ("sp", "out"):
            (run_dir / f"{name}.{ext}").replace(run_dir / f"{name}.try{t}.{ext}")
        todo = [k for k, _ in stopped]


def _run_parts(out: str) -> dict:
    """{run index: its .meas values}: the output split at each run's `run K` line, up to
    the next such line or `runs done` (ngspice's stderr, after it, belongs to no run)."""
    marks = list(RUN_MARK.finditer(out))
    parts = {}
    for m, nxt in zip(marks, marks[1:] + [None]):
        if m.group(1) is not None:
            text = out[m.end():nxt.start() if nxt else len(out)]
            parts[int(m.group(1))] = {k.lower(): float(v) for k, v in MEAS_LINE.findall(text)}
    return parts


def power_pins(spec: dict) -> dict:
    return {p["name"]: ("vdd" if p["use"] == "power" else "0") for p in spec["pins"] if p["use"] != "signal"}


def run_points(job: dict, slew: float, loads: list, run_dir: Path) -> list:
    """One input slew of one arc at each load (pF), one run per load in one ngspice process:
    per load, delays and transitions (ns), internal energy per output edge (pJ), input
    capacitance (pF)."""
    arc, corner, idx2 = job["arc"], job["corner"], job["index_2"]
    vdd = corner["vdd"]
    tramp = slew / 0.6
    step = min(0.001, tramp / 50)
    conn = {arc["input"]: "in", arc["output"]: "out", **power_pins(job["spec"])}
    conn.update({p: ("hi" if v else "lo") for p, v in arc["side"].items()})
    for o in job["logic"]["outputs"]:
        conn.setdefault(o, f"open_{o}")
    first = "RISE" if arc["sense"] == "positive_unate" else "FALL"  # output edge after the input's rise
    second = "FALL" if first == "RISE" else "RISE"
    subs = {"NETLIST": job["netlist"], "CORNER": corner["mos"], "VDD": f"{vdd:g}", "TEMP": f"{corner['temp']:g}",
            "SLEW": f"{slew:g}", "DUT": instance(Path(job["netlist"]), job["cell"], conn), "OUT1": first, "OUT2": second}
    tpers = [0.2 + 2 * tramp + 10.0 * load / idx2[-1] for load in loads]
    runs = [{"LOAD": f"{load:g}", "TPER": f"{tper:.6g}", "STOP": f"{2 * tper + 0.3:.6g}"}
            for load, tper in zip(loads, tpers)]
    res = []
    for n, v in enumerate(run_in_turn(ARC, subs, runs, run_dir, "arc", step=step)):
        for k, rail in (("vend1", first), ("vend2", second)):
            want = vdd if rail == "RISE" else 0.0
            if not gates.settled(v[k], want, vdd, SETTLE_FRAC):
                raise RuntimeError(f"{run_dir}/arc.sp (run {n}, load {loads[n]:g} pF): output at {v[k]:.4f} V, "
                                   f"not settled to {want:g} V by the end of the half period")
        r = {}
        for m, edge in ((1, first), (2, second)):
            e = edge.lower()
            supplied = -v[f"qdd{m}"]
            into_load = v[f"qload{m}"] if edge == "RISE" else 0.0
            r[f"cell_{e}"] = v[f"delay{m}"] * 1e9
            r[f"{e}_transition"] = v[f"trans{m}"] * 1e9
            r[f"{e}_power"] = vdd * (supplied - into_load) * 1e12
        r["rise_capacitance"] = -v["qin1"] / vdd * 1e12
        r["fall_capacitance"] = v["qin2"] / vdd * 1e12
        res.append(r)
    return res


def run_point(job: dict, slew: float, load: float, run_dir: Path) -> dict:
    """One (slew ns, load pF) point of one arc (a max_capacitance trial): run_points' deck
    with one run."""
    return run_points(job, slew, [load], run_dir)[0]


def run_leaks(job: dict, states: list, run_dir: Path) -> list:
    """Leakage (pW) in each input state ({pin: 0 or 1}): VDD x supply current, one DC run per
    state in one ngspice process."""
    corner = job["corner"]
    vdd = corner["vdd"]
    inputs = list(states[0])
    conn = {**power_pins(job["spec"]), **{p: f"in_{p}" for p in inputs}}
    for o in job["logic"]["outputs"]:
        conn[o] = f"open_{o}"
    subs = {"NETLIST": job["netlist"], "CORNER": corner["mos"], "VDD": f"{vdd:g}", "TEMP": f"{corner['temp']:g}",
            "DUT": instance(Path(job["netlist"]), job["cell"], conn),
            "INPUTS": "\n".join(f"Vin_{p} in_{p} 0 {{lvl_{p}}}" for p in inputs),
            "SHUNT": f".option rshunt={SPACER_RSHUNT:g}" if is_spacer(job["spec"]) else ""}

    def level(b):
        return f"{vdd:g}" if b else "0"

    runs = [{"LEVELS": " ".join(f"lvl_{p}={level(b)}" for p, b in st.items()),
             "ALTER": "\n".join(f"alterparam lvl_{p}={level(b)}" for p, b in st.items())} for st in states]
    return [-v["idd"] * vdd * 1e12 for v in run_in_turn(LEAK, subs, runs, run_dir, "leak")]


# ---------------------------------------------------------------- one cell, one corner
def max_capacitance(job, points, max_tr, run_dir: Path, pool_run) -> dict:
    """The load at which the worse output transition reaches max_tr, input slew the largest
    index_1: secant steps from the two largest table loads, at most MAXCAP_RUNS runs."""
    i1, i2 = job["index_1"], job["index_2"]
    row = len(i1) - 1

    def worse(p):
        return max(p["rise_transition"], p["fall_transition"])

    xs = [i2[-2], i2[-1]]
    ys = [worse(points[(row, len(i2) - 2)]) - max_tr, worse(points[(row, len(i2) - 1)]) - max_tr]
    for n in range(MAXCAP_RUNS):
        x = xs[-1] - ys[-1] * (xs[-1] - xs[-2]) / (ys[-1] - ys[-2])
        if x <= 0:
            raise RuntimeError(f"{job['cell']}: max_capacitance search left positive loads ({x:g} pF)")
        p = pool_run(job, i1[-1], x, run_dir / f"maxcap{n}")
        xs.append(x)
        ys.append(worse(p) - max_tr)
        if abs(ys[-1]) <= MAXCAP_TOL * max_tr:
            return {"max_capacitance": x, "slew": i1[-1], "worse_transition": worse(p), "runs": n + 1}
    raise RuntimeError(f"{job['cell']}: max_capacitance not found in {MAXCAP_RUNS} runs "
                       f"(last {xs[-1]:g} pF, transition off by {ys[-1]:g} ns)")


def _search_when_done(job, last_row, max_tr, run_dir: Path, pool_run) -> dict:
    """max_capacitance once the largest input slew's deck (a future: its points by load) is done."""
    row = len(job["index_1"]) - 1
    return max_capacitance(job, {(row, c): p for c, p in enumerate(last_row.result())}, max_tr, run_dir, pool_run)


class Pool:
    """At most `jobs` ngspice processes at once, as a ThreadPoolExecutor; a task submitted with
    first=True runs before every task still waiting. A max_capacitance trial goes first: its
    search waits on it, and it would otherwise queue behind every table deck and
    min_pulse_width search not yet started, then run alone at the end of the cell."""

    def __init__(self, jobs: int):
        self._queue = queue.PriorityQueue()
        self._order = itertools.count()
        self._workers = [threading.Thread(target=self._work, daemon=True) for _ in range(max(1, jobs))]
        for w in self._workers:
            w.start()

    def submit(self, fn, *args, first: bool = False) -> Future:
        f = Future()
        self._queue.put((0 if first else 1, next(self._order), f, fn, args))
        return f

    def _work(self):
        while True:
            _, _, f, fn, args = self._queue.get()
            if f is None:
                return
            if f.set_running_or_notify_cancel():
                try:
                    f.set_result(fn(*args))
                except BaseException as e:  # noqa: BLE001 (handed to whoever waits on the future)
                    f.set_exception(e)

    def shutdown(self, cancel_futures: bool = False):
        """Wait for the workers (after every queued task, or cancelling those not started)."""
        if cancel_futures:
            while True:
                try:
                    item = self._queue.get_nowait()
                except queue.Empty:
                    break
                if item[2] is not None:
                    item[2].cancel()
        for _ in self._workers:
            self._queue.put((2, next(self._order), None, None, None))
        for w in self._workers:
            w.join()


def is_pfd(spec: dict) -> bool:
    """A phase-frequency detector (bench kind pfd): characterized by flow/liberty/char_pfd.py."""
    return spec.get("bench", {}).get("kind") == "pfd"


def is_spacer(spec: dict) -> bool:
    """A filler or a decap (LEF class CORE SPACER): no signal pins, leakage alone."""
    return spec["class"] == "CORE SPACER"


def is_dco(spec: dict) -> bool:
    """A DCO delay stage (bench kind dco): characterized by flow/liberty/dco_char.tcl."""
    return spec.get("bench", {}).get("kind") == "dco"


def run_dco(cell: str, out: Path, jobs: int, spec_path: Path = None, build: Path = None,
            corners: Path = CORNERS) -> dict:
    """flow/liberty/dco_char.tcl run: OUT/<corner>.json and OUT/char_time.json."""
    cmd = [kit.tool("TCLSH"), str(HERE / "dco_char.tcl"), "run", "--cell", cell, "--out", str(out),
           "--jobs", str(max(1, jobs)), "--corners", str(Path(corners).resolve())]
    cmd += ["--spec", str(spec_path)] if spec_path else []
    cmd += ["--build", str(build)] if build else []
    proc = subprocess.run(cmd, capture_output=True, text=True)
    if proc.returncode != 0:
        msg = proc.stderr.strip()
        raise SystemExit(msg) if msg.startswith("nokit:") else fail(msg)
    return json.loads(proc.stdout.strip().splitlines()[-1])


def start_pfd(pool, cell: str, spec: dict, netlist: str, corner: dict, entry: dict, kit_text: str, kwhere: str,
              out: Path) -> tuple:
    """A PFD's runs at one corner into the pool: a deck per input slew (its loads in turn),
    every min_pulse_width search (one pool task each: its trials run in turn), a deck of the
    leakage states."""
    try:
        char_pfd.roles(spec)
    except ValueError as e:
        fail(str(e))
    me = sys.modules[__name__]
    i1, i2 = table_indices(kit_text, spec["reference"]["cell"], kwhere)
    entry.update({"reference": spec["reference"]["cell"], "kind": "pfd", "index_1": i1, "index_2": i2,
                  "pfd_arcs": char_pfd.arc_names(spec), "points": {}, "mpw": [], "leakage": []})
    job = {"cell": cell, "spec": spec, "netlist": netlist, "corner": corner, "index_1": i1, "index_2": i2,
           "run_dir": out / "pfd"}
    # one deck per input slew, the largest first (its runs are the longest)
    rows = {r: pool.submit(char_pfd.run_points, me, job, i1[r], i2, out / "pfd" / f"slew{r}")
            for r in reversed(range(len(i1)))}
    for clock in char_pfd.roles(spec)["clocks"]:
        for high in (True, False):
            for r, s in enumerate(char_pfd.mpw_slews(i1)):
                entry["mpw"].append({"pin": clock, "high": high, "slew": s, "future": pool.submit(
                    char_pfd.min_pulse_width, me, job, clock, high, s, out / "mpw" / f"{clock}_{r}")})
    states = char_pfd.states(spec)
    leaks = pool.submit(char_pfd.run_leaks, me, job, states, out / "leak")
    entry["leakage"] = [{"state": st, "future": leaks, "index": n} for n, st in enumerate(states)]
    return job, entry, rows


def finish_pfd(pool, outer, job: dict, entry: dict, rows: dict, max_tr: float):
    """A PFD's results at one corner: each output's max_capacitance search once the largest
    input slew's deck is done (its runs in the pool), the table points, the min_pulse_width
    searches (leakage is collected with every cell's)."""
    me = sys.modules[__name__]
    row = len(job["index_1"]) - 1

    def search(o):
        last = {(row, c): p for c, p in enumerate(rows[row].result())}
        return char_pfd.max_capacitance(me, job, last, max_tr, o, job["run_dir"],
                                        lambda j, s, ld, d: pool.submit(char_pfd.run_point, me, j, s, ld, d,
                                                                        first=True).result())

    searches = {o: outer.submit(search, o) for o in char_pfd.roles(job["spec"])["outputs"]}
    entry["points"] = {(r, c): p for r, f in rows.items() for c, p in enumerate(f.result())}
    entry["max_capacitance"] = {o: f.result() for o, f in searches.items()}
    for m in entry["mpw"]:
        m.update(m.pop("future").result())


def load_spec_file(path: Path) -> dict:
    """A spec read from any file (flow/spec.tcl checks it as it checks cells/NAME/NAME.spec.tcl)."""
    proc = subprocess.run([kit.tool("TCLSH"), str(FLOW / "spec.tcl"), str(path)], capture_output=True, text=True)
    if proc.returncode != 0:
        fail(proc.stderr.strip())
    return json.loads(proc.stdout)


def characterize(cell: str, out: Path, jobs: int, spec_path: Path = None, build: Path = None,
                 corners: Path = CORNERS) -> dict:
    """One cell at every corner of corners (flow/liberty/corners.tcl unless another file of its
    form): OUT/<corner>.json ({"lib": library attributes, "cell": the cell's entry}) and
    OUT/char_time.json. The spec is cells/CELL/CELL.spec.tcl unless spec_path names another;
    the signed-off cell (signoff.json, extract/CELL.spice) is build/CELL unless build names
    another folder."""
    lspec = load_corners(corners)
    kit_text = kit_liberty(lspec["kit_lib"]).read_text()
    kwhere = f"kit Liberty {lspec['kit_lib']}"
    max_tr = kit_attr(kit_text, "default_max_transition", kwhere)
    spec = load_spec_file(spec_path) if spec_path else load_spec(cell)
    if is_dco(spec):
        return run_dco(cell, out, jobs, spec_path, build, corners)
    build = Path(build).resolve() if build else ROOT / "build" / cell
    signed = json.loads((build / "signoff.json").read_text())
    # the cell's own height where sign-off records it (every cell of the template has tpl::height)
    area = round(signed["width_um"] * signed.get("height_um", height()), 6)
    t_start = time.monotonic()
    pool = Pool(jobs)
    per_corner, tasks, pfd_tasks = {}, [], []
    for cname, corner in lspec["corners"].items():
        entry = {"spec": spec, "area": area}
        per_corner[cname] = {"lib": {"name": corner["lib"], "corner": cname, **corner, "default_max_transition": max_tr,
                                     "kit_lib": lspec["kit_lib"]}, "cell": entry}
        netlist = build / "extract" / f"{cell}.spice"
        if is_spacer(spec):
            # A filler or a decap: its leakage in its one state, on its extracted layout
            # (specification, section 5.2), whatever a DC run gives.
            if not netlist.is_file():
                fail(f"{netlist} is missing: sign {cell} off first")
            job = {"cell": cell, "spec": spec, "netlist": str(netlist), "corner": corner, "logic": {"outputs": []}}
            entry["leakage"] = [{"state": {}, "future": pool.submit(run_leaks, job, [{}], out / cname / "leak")}]
            continue
        if not spec.get("devices"):
            continue
        if not netlist.is_file():
            fail(f"{netlist} is missing: sign {cell} off first")
        ref = spec["reference"]["cell"]
        if is_pfd(spec):
            pfd_tasks.append(start_pfd(pool, cell, spec, str(netlist), corner, entry, kit_text, kwhere,
                                       out / cname))
            continue
        logic = cell_logic(spec)
        entry.update({"reference": ref, "logic": logic, "arcs": [], "leakage": []})
        job = {"cell": cell, "spec": spec, "netlist": str(netlist), "corner": corner, "logic": logic}
        if logic["arcs"]:
            # A cell without arcs (a tie: no inputs) has no tables; its kit cell has none either.
            i1, i2 = table_indices(kit_text, ref, kwhere)
            entry.update({"index_1": i1, "index_2": i2})
            job.update({"index_1": i1, "index_2": i2})
        for k, arc in enumerate(logic["arcs"]):
            a = {"arc": arc, "points": {}}
            entry["arcs"].append(a)
            rd = out / cname / f"arc{k}"
            # one deck per input slew, the largest first: its runs are the longest, and the
            # max_capacitance search starts from its row
            rows = {r: pool.submit(run_points, {**job, "arc": arc}, i1[r], i2, rd / f"slew{r}")
                    for r in reversed(range(len(i1)))}
            tasks.append(({**job, "arc": arc}, a, rows, rd))
        states = [dict(zip(logic["inputs"], bits)) for bits in itertools.product((0, 1), repeat=len(logic["inputs"]))]
        leaks = pool.submit(run_leaks, job, states, out / cname / "leak")
        entry["leakage"] = [{"state": st, "future": leaks, "index": n} for n, st in enumerate(states)]
    try:
        # each arc's max_capacitance search once its largest input slew's deck is done (its
        # runs in the same pool), then the table points
        searches = []
        with ThreadPoolExecutor(max(1, len(tasks) + 3 * len(pfd_tasks))) as outer:
            for job, a, rows, rd in tasks:
                searches.append((a, outer.submit(_search_when_done, job, rows[len(job["index_1"]) - 1], max_tr, rd,
                                                 lambda j, s, ld, d: pool.submit(run_point, j, s, ld, d, first=True).result())))
            for job, a, rows, rd in tasks:
                a["points"] = {(r, c): p for r, f in rows.items() for c, p in enumerate(f.result())}
            for a, f in searches:
                a["max_capacitance"] = f.result()
            for f in [outer.submit(finish_pfd, pool, outer, job, entry, rows, max_tr) for job, entry, rows in pfd_tasks]:
                f.result()
        for c in per_corner.values():
            for lk in c["cell"].get("leakage", []):
                lk["pw"] = lk.pop("future").result()[lk.pop("index", 0)]
    except (RuntimeError, ValueError, FileNotFoundError) as e:
        pool.shutdown(cancel_futures=True)
        fail(str(e))
    pool.shutdown()
    wall = round(time.monotonic() - t_start, 1)
    out.mkdir(parents=True, exist_ok=True)
    for cname, c in per_corner.items():
        entry = c["cell"]
        if entry.get("kind") == "pfd":
            entry["points"] = [[entry["points"][(r, k)] for k in range(len(entry["index_2"]))]
                               for r in range(len(entry["index_1"]))]
        for a in entry.get("arcs", []):
            a["points"] = [[a["points"][(r, k)] for k in range(len(entry["index_2"]))]
                           for r in range(len(entry["index_1"]))]
        (out / f"{cname}.json").write_text(json.dumps(c, indent=1, sort_keys=True) + "\n")
    (out / "char_time.json").write_text(json.dumps({"cell": cell, "wall_s": wall, "jobs": jobs,
                                                    "corners": list(per_corner)}, indent=1) + "\n")
    return {"cell": cell, "wall_s": wall}


def merge(cells, indir: Path, lib_dir: Path, corners: Path = CORNERS) -> list:
    """Every cell's OUT/<corner>.json into one Liberty file per corner of corners, cells in the
    given order."""
    libs = {}
    names = load_corners(corners)["corners"]
    for cell in cells:
        for cname in names:
            path = Path(indir) / cell / f"{cname}.json"
            if not path.is_file():
                fail(f"{path} is missing: characterize {cell} first")
            c = json.loads(path.read_text())
            lib = libs.setdefault(cname, {**c["lib"], "cells": {}})
            if {k: v for k, v in lib.items() if k != "cells"} != c["lib"]:
                fail(f"{path}: library attributes differ from the other cells' (characterized with another corners.tcl?)")
            lib["cells"][cell] = c["cell"]
    for lib in libs.values():
        write_liberty(lib, Path(lib_dir) / f"{lib['name']}.lib")
    return [str(Path(lib_dir) / f"{lib['name']}.lib") for lib in libs.values()]


# ---------------------------------------------------------------- Liberty
def num(v: float) -> str:
    return f"{v:.6g}"


def table(kind: str, template: str, i1, i2, values, ind="        ") -> list:
    rows = ", \\\n".join(f'{ind}    "{", ".join(num(x) for x in row)}"' for row in values)
    return [f"{ind}{kind} ({template}) {{",
            f'{ind}  index_1 ("{", ".join(num(x) for x in i1)}");',
            f'{ind}  index_2 ("{", ".join(num(x) for x in i2)}");',
            f"{ind}  values ( \\", rows + " \\", f"{ind}  );", f"{ind}}}"]


HEADER = """/* {name}: Thrumline cells at {mos}, VDD {vdd:g} V, {temp:g} C.
   Written by flow/liberty/char.py from ngspice runs (flow/liberty/arc.sp, leak.sp, one
   thread each) on each cell's Magic-extracted layout (C parasitics). Do not edit.
   Input: a linear ramp whose 0-100 % time is the 20-80 % transition / 0.6.
   Delays 50 % to 50 %; transitions 20-80 %, reported as measured (slew_derate_from_library 1).
   Table indices (index_1 input transition, ns; index_2 load, pF): the range and the number
   of points of the tables of each cell's kit reference cell in {kit_lib}, spaced
   geometrically; default_max_transition is that file's.
   rise/fall_capacitance: charge into the pin over its own rising/falling ramp / VDD, at
   input transition index_1[1] and load index_2[0]; capacitance is their mean.
   internal_power, named by the output edge, energy per transition (pJ): rise_power = VDD x
   (VDD charge until the output settles - the charge into the load); fall_power = VDD x VDD
   charge until the output settles. So rise + fall + C_load VDD^2 is one cycle's supply energy.
   max_capacitance: the load at which the worse output transition reaches max_transition,
   input transition the largest index_1.
   leakage_power: VDD x supply current at DC, per input state (pW); cell_leakage_power is
   their mean. A cell without inputs (a tie) has one state, so cell_leakage_power alone, and
   no timing, internal_power or max_capacitance: its output never switches. A filler or a
   decap (no signal pins) has cell_leakage_power alone, from a run that shunts every node to
   ground by 1e15 Ohm (a filler's density shapes are on no net: a DC solution needs every
   node defined), and is_filler_cell or is_decap_cell, dont_use and dont_touch, as the kit's
   sg13g2_fill_* and sg13g2_decap_*. */"""


def write_liberty(lib: dict, path: Path):
    pfds = [e for e in lib["cells"].values() if e.get("kind") == "pfd"]
    L = HEADER.format(**lib).splitlines()
    if pfds:
        # said only where a PFD is in the library, so that the other cells' files keep their bytes
        L[-1:] = [L[-1][:-len(" */")]] + char_pfd.HEADER.splitlines()
        L[-1] += " */"
    dcos = [e for e in lib["cells"].values() if e.get("kind") == "dco"]
    if dcos:
        # said only where a DCO stage is in the library (its own paragraph, flow/liberty/dco_char.tcl)
        L[-1:] = [L[-1][:-len(" */")]] + dcos[0]["header"]
        L[-1] += " */"
    L += [f"library ({lib['name']}) {{",
          "  delay_model : table_lookup;",
          "  capacitive_load_unit (1,pf);",
          '  current_unit : "1uA";',
          '  leakage_power_unit : "1pW";',
          '  pulling_resistance_unit : "1kohm";',
          '  time_unit : "1ns";',
          '  voltage_unit : "1V";',
          f"  default_max_transition : {num(lib['default_max_transition'])};",
          "  default_cell_leakage_power : 0;",
          "  default_fanout_load : 1;",
          "  default_inout_pin_cap : 0;",
          "  default_input_pin_cap : 0;",
          "  default_output_pin_cap : 0;",
          "  default_leakage_power_density : 0;"]
    for edge in ("rise", "fall"):
        L += [f"  input_threshold_pct_{edge} : 50;", f"  output_threshold_pct_{edge} : 50;",
              f"  slew_lower_threshold_pct_{edge} : 20;", f"  slew_upper_threshold_pct_{edge} : 80;"]
    L += ["  slew_derate_from_library : 1;",
          "  nom_process : 1;", f"  nom_temperature : {num(lib['temp'])};", f"  nom_voltage : {num(lib['vdd'])};",
          f"  operating_conditions ({lib['name']}) {{", "    process : 1;", f"    temperature : {num(lib['temp'])};",
          f"    voltage : {num(lib['vdd'])};", "  }",
          f"  default_operating_conditions : {lib['name']};",
          f"  voltage_map (VDD, {num(lib['vdd'])});", "  voltage_map (VSS, 0);"]
    L += [f"  voltage_map ({k}, {num(v)});" for k, v in sorted({k: v for e in dcos for k, v in e["voltage_map"].items()}.items())]
    templates = {}
    for entry in lib["cells"].values():
        if "index_1" in entry:
            templates.setdefault((tuple(entry["index_1"]), tuple(entry["index_2"])), f"thr_7x7_{len(templates)}")
    for (i1, i2), name in templates.items():
        for kind, var1 in (("lu_table_template", "input_net_transition"), ("power_lut_template", "input_transition_time")):
            L += [f"  {kind} ({name}_{'delay' if kind == 'lu_table_template' else 'power'}) {{",
                  f"    variable_1 : {var1};", "    variable_2 : total_output_net_capacitance;",
                  f'    index_1 ("{", ".join(num(x) for x in i1)}");', f'    index_2 ("{", ".join(num(x) for x in i2)}");',
                  "  }"]
    one_d = char_pfd.templates(pfds) if pfds else []
    for name, kind, var1, idx, _ in one_d:
        L += [f"  {kind} ({name}) {{", f"    variable_1 : {var1};",
              f'    index_1 ("{", ".join(num(x) for x in idx)}");', "  }"]
    for cell, entry in lib["cells"].items():
        if entry.get("kind") == "pfd":
            L += char_pfd.liberty_cell(sys.modules[__name__], cell, entry, lib,
                                       templates[(tuple(entry["index_1"]), tuple(entry["index_2"]))], one_d)
        elif entry.get("kind") == "dco":
            t = templates[(tuple(entry["index_1"]), tuple(entry["index_2"]))]
            L += [x.replace("@DELAY_TEMPLATE@", f"{t}_delay").replace("@POWER_TEMPLATE@", f"{t}_power")
                  for x in entry["liberty"]]
        else:
            L += liberty_cell(cell, entry, lib, templates)
    L += ["}"]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(L) + "\n")


def liberty_cell(cell: str, e: dict, lib: dict, templates: dict) -> list:
    spec = e["spec"]
    L = [f"  cell ({cell}) {{", f"    area : {num(e['area'])};"]
    pg = [p for p in spec["pins"] if p["use"] != "signal"]
    if "leakage" not in e:
        L += ["    is_well_tap : true;", "    dont_use : true;", "    dont_touch : true;"] \
            if "WELLTAP" in spec["class"] else []
    else:
        leaks = e["leakage"]
        L += [f'    cell_footprint : "{_footprint(spec)}";',
              f"    cell_leakage_power : {num(sum(lk['pw'] for lk in leaks) / len(leaks))};"]
        if is_spacer(spec):
            # The kit's marks on its sg13g2_fill_* and sg13g2_decap_*: never a logic cell to map
            # to, never resized; the placer's filler placement puts them in.
            decap = spec.get("bench", {}).get("kind") == "decap"
            L += ["    dont_touch : true;", "    dont_use : true;",
                  f"    is_{'decap' if decap else 'filler'}_cell : true;"]
        # A cell without inputs (a tie) has one state: cell_leakage_power says it all, as in
        # the kit's sg13g2_tiehi/tielo (a leakage_power group would need an empty `when`).
        for lk in [lk for lk in leaks if lk["state"]]:
            when = "&".join(p if b else f"!{p}" for p, b in lk["state"].items())
            L += ["    leakage_power () {", f"      value : {num(lk['pw'])};", f'      when : "{when}";', "    }"]
    for p in pg:
        L += [f"    pg_pin ({p['name']}) {{", f"      pg_type : primary_{p['use'] if p['use'] == 'power' else 'ground'};",
              f"      voltage_name : {'VDD' if p['use'] == 'power' else 'VSS'};", "    }"]
    if "leakage" not in e or is_spacer(spec):
        return L + ["  }"]
    vdd_pin = next(p["name"] for p in pg if p["use"] == "power")
    vss_pin = next(p["name"] for p in pg if p["use"] == "ground")
    logic = e["logic"]
    if not e["arcs"]:
        # A tie: a constant output, no arcs, no tables; no max_capacitance either (its output
        # never switches, and the kit's ties give none). No driver_type: the kit writes
        # open_drain (pull-down only) on its tiehi and open_source on its tielo, the reverse of
        # what the cells do; a tool that reads it would be misled.
        for out in logic["outputs"]:
            L += [f"    pin ({out}) {{", "      direction : output;",
                  f"      related_power_pin : {vdd_pin};", f"      related_ground_pin : {vss_pin};",
                  f'      function : "{_liberty_function(logic["functions"][out])}";', "    }"]
        return L + ["  }"]
    i1, i2 = e["index_1"], e["index_2"]
    tname = templates[(tuple(i1), tuple(i2))]
    for pin in logic["inputs"]:
        caps = [(a["points"][1][0]["rise_capacitance"], a["points"][1][0]["fall_capacitance"])
                for a in e["arcs"] if a["arc"]["input"] == pin]
        rc, fc = caps[0]
        L += [f"    pin ({pin}) {{", "      direction : input;",
              f"      related_power_pin : {vdd_pin};", f"      related_ground_pin : {vss_pin};",
              f"      capacitance : {num((rc + fc) / 2)};", f"      rise_capacitance : {num(rc)};",
              f"      fall_capacitance : {num(fc)};", f"      max_transition : {num(lib['default_max_transition'])};",
              "    }"]
    for out in logic["outputs"]:
        arcs = [a for a in e["arcs"] if a["arc"]["output"] == out]
        maxcap = min(a["max_capacitance"]["max_capacitance"] for a in arcs)
        L += [f"    pin ({out}) {{", "      direction : output;",
              f"      related_power_pin : {vdd_pin};", f"      related_ground_pin : {vss_pin};",
              f'      function : "{_liberty_function(logic["functions"][out])}";',
              f"      max_capacitance : {num(maxcap)};"]
        for a in arcs:
            pts = a["points"]
            L += ["      timing () {", f'        related_pin : "{a["arc"]["input"]}";',
                  f"        timing_sense : {a['arc']['sense']};", "        timing_type : combinational;"]
            for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                L += table(kind, f"{tname}_delay", i1, i2, [[p[kind] for p in row] for row in pts])
            L += ["      }"]
        for a in arcs:
            pts = a["points"]
            L += ["      internal_power () {", f'        related_pin : "{a["arc"]["input"]}";']
            for kind in ("rise_power", "fall_power"):
                L += table(kind, f"{tname}_power", i1, i2, [[p[kind] for p in row] for row in pts])
            L += ["      }"]
        L += ["    }"]
    return L + ["  }"]


def _footprint(spec: dict) -> str:
    """The cell name without its drive suffix (thr_inv_x4 -> thr_inv): cells that differ in
    drive only swap for each other. A filler without its width in sites (thr_fill_2 ->
    thr_fill), as the kit's sg13g2_fill_1/2/4 share "fill"."""
    if is_spacer(spec):
        return re.sub(r"_\d+$", "", spec["cell"])
    return re.sub(r"_x\d+$", "", spec["cell"])


def _liberty_function(rhs: str) -> str:
    """Spec operators to Liberty's: ! stays, & stays, | -> +, ^ stays."""
    return rhs.replace("|", "+").replace(" ", "")


# ---------------------------------------------------------------- main
def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = ap.add_subparsers(dest="cmd", required=True)
    r = sub.add_parser("run")
    r.add_argument("--cell", required=True)
    r.add_argument("--out", required=True)
    r.add_argument("--jobs", type=int, default=int(os.environ.get("THR_JOBS") or len(os.sched_getaffinity(0))),
                   help="ngspice runs at once (default: THR_JOBS, else the cores this process may use)")
    r.add_argument("--spec", type=Path, help="the spec file (default cells/CELL/CELL.spec.tcl)")
    r.add_argument("--build", type=Path, help="the signed-off cell's folder: signoff.json, extract/CELL.spice "
                   "(default build/CELL)")
    m = sub.add_parser("merge")
    m.add_argument("--cells", required=True)
    m.add_argument("--in", dest="indir", required=True)
    m.add_argument("--lib-dir", required=True)
    for p in (r, m):
        p.add_argument("--corners", type=Path, default=CORNERS,
                       help="the corners, a file of flow/liberty/corners.tcl's form (default that file; "
                            "make corners: flow/liberty/corners_all.tcl)")
    a = ap.parse_args()
    if a.cmd == "run":
        if a.spec is None:
            cell_dir(a.cell)
        print(json.dumps(characterize(a.cell, Path(a.out).resolve(), a.jobs, a.spec, a.build, a.corners)))
    else:
        print("\n".join(merge(a.cells.split(), Path(a.indir), Path(a.lib_dir), a.corners)))


if __name__ == "__main__":
    main()
