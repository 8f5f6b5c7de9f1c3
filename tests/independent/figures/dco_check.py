"""Independent re-measurement of the DCO stage's ring figures: the bench's JSON (our ring at
every corner of the spec, build/CELL/signoff.json "bench"; the kit ring's,
build/CELL/ref/reference.json) and every figure the report reports/CELL.md prints. Shares no
code with flow/: its own deck (dco_ring_check.sp beside this file: the ring started from one
node held at the supply, the waveform written out), its own timing and
integration of that waveform here (falling crossings of node n2, where the flow times rising
crossings of n0 in ngspice), its own reading of the spec's bench and reference lines, of the
netlists' ports and of the report. The ngspice runner and the markdown helpers are
figcheck.py's (also independent of flow/).

    python3 tests/independent/figures/dco_check.py --out build/dco_check [--cell thr_dco_stage]

prints every comparison; exits 1 on a miss. tests/test_dco_bench.py calls measure() and the
compare functions directly."""
import argparse
import json
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from string import Template

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import figcheck as F  # noqa: E402

ROOT = F.ROOT
FRESH = ROOT / "build" / "fresh"  # what make wrote of the files the repository keeps
DECK = HERE / "dco_ring_check.sp"
TSTEP_PS = 2.0
JOBS = 2
# Falling crossings of n2 left out before the window: two more than the flow's settle
# periods, so that a ring still settling in the flow's window shows.
EXTRA_SETTLE = 2

# Tolerances, relative (|printed / measured - 1| <= tol) unless named otherwise. This deck
# times another node and edge over a window two periods later than the flow's, from another
# start, at the same 2 ps step (at 1 ps every frequency moves by < 0.04 %, the step's own
# error; the flow's deck has the same). First run (schematic netlist, both corners, ours and
# the kit ring): f within 0.001 %, I(VDDA) and energy 0.002 %, peak 0.04 %, sens 0.004 %, a
# step 1e-5 GHz. Why each value:
#  - f (and the period): 0.5 %, well above the step's 0.04 % and the printed rounding
#    (0.0001 GHz of >= 0.9, 0.01 %). Neighbouring codes lie >= 4 % apart (the smallest step,
#    0.079 GHz of 1.92 at mos_ss), the corners 20 %: two codes swapped, a factor 2, another
#    corner all fail.
#  - i_vdda, e_cycle, power per GHz: 1 %; the printed rounding is 0.01 uA of >= 78 and
#    0.001 fJ of >= 45. A factor 2 fails; the codes' energies lie within 4 % of each other,
#    so a swapped code is the frequency's to catch.
#  - ipeak: 2 %. The largest sample of a waveform depends on where the time points fall.
#  - sens (the supply sensitivity, a difference of two frequencies over one): 1 %. Each
#    frequency within 0.04 % moves (f_hi - f_lo) / f_mid, about 0.2 f, by 0.4 % at most.
#  - step (f at the next code less f at this one): 0.01 of the mean step, absolute (0.0015 GHz
#    at the smallest mean step, 0.15 GHz); at the same time step a step agrees to 1e-5 GHz.
#    A code swapped with its neighbour turns a step negative (>= 0.079 GHz away). A step's
#    ratio to the mean step: 0.02.
#  - range, a ratio of two frequencies: 1 %; a ratio to the kit ring's: the sum of the two
#    figures' tolerances.
TOL = {"f": 0.005, "i": 0.01, "e": 0.01, "ipeak": 0.02, "sens": 0.01, "range": 0.01}
TOL_STEP_OF_MEAN = 0.01
KEYS = {"f_ghz": "f", "period_ps": "f", "i_vdda_ua": "i", "e_cycle_fj": "e", "ipeak_ua": "ipeak"}


# ---------------------------------------------------------------- the spec, read here
def tcl_words(text: str) -> list:
    """The words of a Tcl list (braces group, no substitution)."""
    out, i, n = [], 0, len(text)
    while i < n:
        while i < n and text[i].isspace():
            i += 1
        if i >= n:
            break
        if text[i] == "{":
            depth, j = 1, i + 1
            while depth:
                depth += {"{": 1, "}": -1}.get(text[j], 0)
                j += 1
            out.append(text[i + 1:j - 1])
            i = j
        else:
            j = i
            while j < n and not text[j].isspace():
                j += 1
            out.append(text[i:j])
            i = j
    return out


def spec_field(cell: str, top: str) -> dict:
    """The last `dict set spec TOP {k v ..}` of the cell's spec, as a dict of words."""
    text = (ROOT / "cells" / cell / f"{cell}.spec.tcl").read_text()
    hits = list(re.finditer(rf"^dict set spec {top}\s+(?=\{{)", text, re.M))
    if not hits:
        raise ValueError(f"cells/{cell}/{cell}.spec.tcl: no `dict set spec {top} {{..}}` line")
    rest, depth, j = text[hits[-1].end():], 0, 0
    for j, ch in enumerate(rest):
        depth += {"{": 1, "}": -1}.get(ch, 0)
        if depth == 0:
            break
    w = tcl_words(rest[1:j])
    return dict(zip(w[::2], w[1::2]))


def conditions(cell: str) -> dict:
    b, r = spec_field(cell, "bench"), spec_field(cell, "reference")
    pm = tcl_words(r["pin_map"])
    return {"stages": int(b["stages"]), "vdda": float(b["vdda_v"]), "lo": float(b["vdda_lo_v"]),
            "hi": float(b["vdda_hi_v"]), "mid": int(b["mid_code"]), "settle": int(b["settle"]),
            "periods": int(b["periods"]), "corners": tcl_words(b["corners"]), "kit": r["cell"],
            "pin_map": dict(zip(pm[::2], pm[1::2])), "min_range": float(r["min_range"]),
            "step_min": float(r["step_min"]), "step_max": float(r["step_max"]),
            "sens_ratio": float(dict(zip(*[iter(tcl_words(r["max_ratio"]))] * 2))["sens"])}


# ---------------------------------------------------------------- one ring, simulated and timed here
def ring_lines(netlist: Path, cell: str, n: int, pin_map: dict) -> tuple:
    """(X lines, trim pins T0.. of the cell): stage k from n(k-1) to n(k mod n); our pins
    through pin_map (ours -> the netlist's) for a kit cell."""
    ports = F.ports(netlist, cell)
    back = {v: k for k, v in pin_map.items()}
    ours = [back.get(p, p) for p in ports]
    trims = sorted((p for p in ours if re.fullmatch(r"T\d+", p)), key=lambda p: int(p[1:]))
    lines = []
    for k in range(1, n + 1):
        net = {"IN": f"n{k - 1}", "OUT": f"n{k % n}", "VDDA": "vsup", "VDD": "vdd", "VSS": "0",
               **{t: t.lower() for t in trims}}
        missing = [p for p in ours if p not in net]
        if missing:
            raise ValueError(f"{netlist}: port(s) {missing} of .subckt {cell} not wired by the check")
        lines.append(f"Xr{k} {' '.join(net[p] for p in ours)} {cell}")
    return "\n".join(lines), trims


def crossings(t: list, v: list, level: float, falling: bool) -> list:
    out = []
    for i in range(1, len(t)):
        a, b = v[i - 1] - level, v[i] - level
        if (a > 0 >= b) if falling else (a < 0 <= b):
            out.append(t[i - 1] + (t[i] - t[i - 1]) * a / (a - b))
    return out


def integral(t: list, y: list, t0: float, t1: float) -> float:
    """The trapezoid integral of y over [t0, t1], y interpolated at the ends."""
    def at(x):
        i = next(k for k in range(1, len(t)) if t[k] >= x)
        return y[i - 1] + (y[i] - y[i - 1]) * (x - t[i - 1]) / (t[i] - t[i - 1])
    pts = [(t0, at(t0))] + [(a, b) for a, b in zip(t, y) if t0 < a < t1] + [(t1, at(t1))]
    return sum((x1 - x0) * (y0 + y1) / 2 for (x0, y0), (x1, y1) in zip(pts, pts[1:]))


def ring(netlist: Path, cell: str, corner: str, vsup: float, code: int, cond: dict, pin_map: dict,
         period_guess_ps: float, run_dir: Path) -> dict:
    """One ring at one code and supply: f, the mean supply current, the energy per period, the
    peak |current| over periods whole periods after settle + EXTRA_SETTLE."""
    lines, trims = ring_lines(netlist, cell, cond["stages"], pin_map)
    src = "\n".join(f"V{t.lower()} {t.lower()} 0 {1.2 if code >> int(t[1:]) & 1 else 0}" for t in trims)
    skip, per = cond["settle"] + EXTRA_SETTLE, cond["periods"]
    tstop = (skip + per + 2) * period_guess_ps * 1.1
    for _ in range(3):
        deck = Template(DECK.read_text()).substitute(
            vsup=f"{vsup:g}", temp_c="27", corner=corner, netlist=str(Path(netlist).resolve()), trims=src or "* none",
            ring=lines, tstep=f"{TSTEP_PS:g}p", tstop=f"{tstop:.0f}p", out="ring.txt")
        F.ngspice(deck, run_dir, "ring")
        rows = [ln.split() for ln in (run_dir / "ring.txt").read_text().splitlines()[1:] if ln.strip()]
        t, v, i = ([float(r[k]) for r in rows] for k in range(3))
        fall = crossings(t, v, vsup / 2, True)
        if len(fall) > skip + per:
            break
        tstop *= 2
    else:
        raise RuntimeError(f"{run_dir}/ring.sp: {len(fall)} falling edges on n2 in {tstop:.0f} ps, "
                           f"not the {skip + per + 1} needed")
    t0, t1 = fall[skip], fall[skip + per]
    q = -integral(t, i, t0, t1)
    peak = max(abs(b) for a, b in zip(t, i) if t0 <= a <= t1)
    f = per / (t1 - t0)
    return {"f_ghz": f / 1e9, "period_ps": 1e12 / f, "i_vdda_ua": q / (t1 - t0) * 1e6,
            "e_cycle_fj": vsup * q / per * 1e15, "ipeak_ua": peak * 1e6}


def measure(run_root: Path, cell: str, netlist: Path, kit_netlist: Path, guesses: dict, jobs: int = JOBS) -> dict:
    """Every code at VDDA and the mid code at lo and hi, ours and the kit ring, every corner
    of the spec. guesses {(side, corner, point): period_ps}: only the stop time of each run."""
    F.kit()
    cond = conditions(cell)
    run_root = Path(run_root)
    for p in (netlist, kit_netlist):
        if not Path(p).is_file():
            raise FileNotFoundError(f"{p} is missing (run make first)")
    jobs_ = {}
    n_codes = 1 << len(ring_lines(netlist, cell, cond["stages"], {})[1])
    for c in cond["corners"]:
        for side, nl, name, pm, codes, mid in (("ours", netlist, cell, {}, range(n_codes), cond["mid"]),
                                                ("kit", kit_netlist, cond["kit"], cond["pin_map"], [0], 0)):
            for code in codes:
                jobs_[(side, c, str(code))] = (nl, name, c, cond["vdda"], code, cond, pm, guesses[(side, c, str(code))],
                                               run_root / f"{side}_{c}_{code}")
            for k in ("lo", "hi"):
                jobs_[(side, c, k)] = (nl, name, c, cond[k], mid, cond, pm, guesses[(side, c, k)],
                                       run_root / f"{side}_{c}_{k}")
    with ThreadPoolExecutor(jobs) as pool:
        fut = {k: pool.submit(ring, *a) for k, a in jobs_.items()}
        res = {k: f.result() for k, f in fut.items()}
    out = {"cond": cond, "n_codes": n_codes, "sides": {}}
    for (side, c, k), r in res.items():
        out["sides"].setdefault(side, {}).setdefault(c, {})[k] = r
    for side, by_corner in out["sides"].items():
        for c, pts in by_corner.items():
            mid = str(cond["mid"]) if side == "ours" else "0"
            pts["sens_per_v"] = ((pts["hi"]["f_ghz"] - pts["lo"]["f_ghz"]) / pts[mid]["f_ghz"]
                                 / (cond["hi"] - cond["lo"]))
            pts["power_per_ghz_uw"] = pts[mid]["i_vdda_ua"] * cond["vdda"] / pts[mid]["f_ghz"]
            if side == "ours":
                f = [pts[str(i)]["f_ghz"] for i in range(n_codes)]
                pts["steps_ghz"] = [b - a for a, b in zip(f, f[1:])]
                pts["mean_step_ghz"] = (f[-1] - f[0]) / (n_codes - 1)
                pts["range"] = max(f) / min(f)
    run_root.mkdir(parents=True, exist_ok=True)
    (run_root / "measured.json").write_text(json.dumps(out, indent=1, default=str) + "\n")
    return out


def guesses_from_bench(so: dict, ref: dict) -> dict:
    """The stop time of each run from the bench's period at that point (a run too short for
    the window is repeated, twice as long): {(side, corner, point): period_ps}."""
    out = {}
    for side, by_corner in (("ours", so["bench"]), ("kit", ref)):
        for c, b in by_corner.items():
            for code, x in b["codes"].items():
                out[(side, c, code)] = x["period_ps"]
            for k in ("lo", "hi"):
                out[(side, c, k)] = b["supply"][k]["period_ps"] if "supply" in b else 1.3 * max(
                    x["period_ps"] for x in b["codes"].values())
    return out


# ---------------------------------------------------------------- comparisons
def near(printed: float, measured: float, tol: float) -> bool:
    return abs(printed / measured - 1.0) <= tol


def compare_json(meas: dict, so: dict, ref: dict, cell: str) -> list:
    """The bench JSONs (ours at every corner, the kit ring's) against this measurement."""
    out, cond = [], meas["cond"]
    for c in cond["corners"]:
        for side, b in (("ours", so["bench"][c]), ("kit", ref[c])):
            m = meas["sides"][side][c]
            base = f"{cell}.json.{c}.{side}"
            got = [b[k] for k in ("stages", "vdda_v", "vdda_lo_v", "vdda_hi_v", "settle", "periods")]
            want = [cond[k] for k in ("stages", "vdda", "lo", "hi", "settle", "periods")]
            F.check(out, f"{base}.conditions", got == want, got, want, "the spec's bench")
            codes = sorted(b["codes"], key=int)
            F.check(out, f"{base}.codes", codes == [k for k in m if k.isdigit()], codes, [k for k in m if k.isdigit()],
                    "every code")
            for code in codes:
                for key, t in KEYS.items():
                    F.check(out, f"{base}.{code}.{key}", near(b["codes"][code][key], m[code][key], TOL[t]),
                            b["codes"][code][key], m[code][key], f"within {TOL[t]:.1%}")
            for k, key in (("lo", "f_lo_ghz"), ("hi", "f_hi_ghz")):
                F.check(out, f"{base}.{key}", near(b[key], m[k]["f_ghz"], TOL["f"]), b[key], m[k]["f_ghz"],
                        f"within {TOL['f']:.1%}")
            for key, t in (("sens_per_v", "sens"), ("power_per_ghz_uw", "e")):
                F.check(out, f"{base}.{key}", near(b[key], m[key], TOL[t]), b[key], m[key], f"within {TOL[t]:.1%}")
            if side == "ours":
                F.check(out, f"{base}.range", near(b["range"], m["range"], TOL["range"]), b["range"], m["range"],
                        f"within {TOL['range']:.1%}")
                tol = TOL_STEP_OF_MEAN * m["mean_step_ghz"]
                for i, (p, s) in enumerate(zip(b["steps_ghz"], m["steps_ghz"])):
                    F.check(out, f"{base}.step{i}", abs(p - s) <= tol, p, s, f"within {tol:.4f} GHz")
                F.check(out, f"{base}.monotonic", b["monotonic"] == all(s > 0 for s in m["steps_ghz"]), b["monotonic"],
                        m["steps_ghz"], "every step > 0")
    return out


def _sections(text: str) -> dict:
    """{heading: [table rows (lists of cells) under it]} of a markdown text (## headings)."""
    out, cur = {}, None
    for ln in text.splitlines():
        if ln.startswith("## "):
            cur = ln[3:].strip()
            out[cur] = []
        elif cur and ln.startswith("|") and not re.fullmatch(r"\|(-+\|)+", ln.strip()):
            out[cur].append([x.strip() for x in ln.strip().strip("|").split("|")])
    return out


def parse_report(text: str, cell: str) -> dict:
    """The report's conditions and every printed figure (as text)."""
    head = F._need(rf"^# {re.escape(cell)}: the DCO's delay stage beside a ring of (\S+)$", text, "title", re.M)
    ring = F._need(r"measured in a ring of (\d+) of its\s+copies", text, "ring size")
    bench = F._need(r"at ([\d.]+) C, VDDA ([\d.]+) V, VDD ([\d.]+) V .*?(\d+) periods left out, the next (\d+) "
                    r"measured; time step ([\d.]+) ps\. The supply sensitivity at code (\d+) from VDDA ([\d.]+) V and "
                    r"([\d.]+) V", text, "bench conditions", re.S)
    sec = _sections(text)
    rep = {"kit": head.group(1), "stages": int(ring.group(1)), "temp_c": float(bench.group(1)),
           "vdda": float(bench.group(2)), "settle": int(bench.group(4)), "periods": int(bench.group(5)),
           "mid": int(bench.group(7)), "lo": float(bench.group(8)), "hi": float(bench.group(9)),
           "codes": {}, "beside": {}, "targets": {}}
    for c, rows in sec.items():
        if not c.startswith("mos_"):
            continue
        header = rows[0]
        for r in rows[1:]:
            d = dict(zip(header, r))
            rep["codes"][(c, "kit" if r[0].endswith(" ring") else r[0])] = d
    for r in sec.get("Beside the kit ring", [])[1:]:
        rep["beside"][(r[0], r[1])] = r[2:]
    for r in sec.get("Targets (specification, section 5.1)", [])[1:]:
        rep["targets"][(r[0], r[1])] = r[2:]
    return rep


def compare_report(meas: dict, text: str, cell: str) -> list:
    out, cond = [], meas["cond"]
    rep = parse_report(text, cell)
    F.check(out, f"{cell}.report.conditions",
            [rep[k] for k in ("stages", "vdda", "lo", "hi", "settle", "periods", "mid")] ==
            [cond[k] for k in ("stages", "vdda", "lo", "hi", "settle", "periods", "mid")] and rep["kit"] == cond["kit"],
            rep, cond, "the spec's bench and reference")
    cols = {"f (GHz)": "f_ghz", "period (ps)": "period_ps", "I(VDDA) (uA)": "i_vdda_ua",
            "energy per cycle (fJ)": "e_cycle_fj", "peak I(VDDA) (uA)": "ipeak_ua"}
    n = meas["n_codes"]
    for c in cond["corners"]:
        o, k = meas["sides"]["ours"][c], meas["sides"]["kit"][c]
        rows = [key for key in rep["codes"] if key[0] == c]
        want = sorted([str(i) for i in range(n)] + ["kit"])
        F.check(out, f"{cell}.report.{c}.rows", sorted(r[1] for r in rows) == want, rows, want,
                "every code and the kit ring")
        for code in [str(i) for i in range(n)] + ["kit"]:
            d, m = rep["codes"][(c, code)], (k["0"] if code == "kit" else o[code])
            for col, key in cols.items():
                t = TOL[KEYS[key]]
                F.check(out, f"{cell}.report.{c}.{code}.{key}", near(float(d[col]), m[key], t), d[col], m[key],
                        f"within {t:.1%}")
            if code not in ("kit", str(n - 1)):
                s = o["steps_ghz"][int(code)]
                tol = TOL_STEP_OF_MEAN * o["mean_step_ghz"]
                F.check(out, f"{cell}.report.{c}.{code}.step", abs(float(d["step to next code (GHz)"]) - s) <= tol,
                        d["step to next code (GHz)"], s, f"within {tol:.4f} GHz")
                r = s / o["mean_step_ghz"]
                F.check(out, f"{cell}.report.{c}.{code}.step_ratio",
                        abs(float(d["step / mean step"]) - r) <= 2 * TOL_STEP_OF_MEAN, d["step / mean step"], r,
                        f"within {2 * TOL_STEP_OF_MEAN:g}")
        bz = {key[1]: v for key, v in rep["beside"].items() if key[0] == c}
        fk = k["0"]["f_ghz"]
        for i in (0, cond["mid"], n - 1):
            ours_, kit_, ratio = bz[f"f at code {i} (GHz)"]
            fo = o[str(i)]["f_ghz"]
            F.check(out, f"{cell}.report.{c}.beside.f{i}",
                    near(float(ours_), fo, TOL["f"]) and near(float(kit_), fk, TOL["f"]) and
                    near(float(ratio), fo / fk, 2 * TOL["f"]), (ours_, kit_, ratio), (fo, fk, fo / fk),
                    "f within 0.5 %")
        F.check(out, f"{cell}.report.{c}.beside.range", near(float(bz["tuning range, fmax / fmin"][0]), o["range"],
                                                             TOL["range"]),
                bz["tuning range, fmax / fmin"][0], o["range"], f"within {TOL['range']:.0%}")
        F.check(out, f"{cell}.report.{c}.beside.mean_step",
                abs(float(bz["mean step (GHz)"][0]) - o["mean_step_ghz"]) <= TOL_STEP_OF_MEAN * o["mean_step_ghz"],
                bz["mean step (GHz)"][0], o["mean_step_ghz"], "within 1 % of itself")
        for key, v in (("lo", cond["lo"]), ("hi", cond["hi"])):
            ours_, kit_, ratio = bz[f"f at VDDA {v:g} V, code {cond['mid']} (GHz)"]
            a, b = o[key]["f_ghz"], k[key]["f_ghz"]
            F.check(out, f"{cell}.report.{c}.beside.f_{key}",
                    near(float(ours_), a, TOL["f"]) and near(float(kit_), b, TOL["f"]) and
                    near(float(ratio), a / b, 2 * TOL["f"]), (ours_, kit_, ratio), (a, b, a / b), "f within 0.5 %")
        ours_, kit_, ratio = bz[f"supply sensitivity at code {cond['mid']} (%/V)"]
        a, b = 100 * o["sens_per_v"], 100 * k["sens_per_v"]
        F.check(out, f"{cell}.report.{c}.beside.sens", near(float(ours_), a, TOL["sens"]) and
                near(float(kit_), b, TOL["sens"]) and near(float(ratio), a / b, 2 * TOL["sens"]),
                (ours_, kit_, ratio), (a, b, a / b), "within 1 %")
        ours_, kit_, ratio = bz[f"power per GHz at code {cond['mid']} (uW/GHz)"]
        a, b = o["power_per_ghz_uw"], k["power_per_ghz_uw"]
        F.check(out, f"{cell}.report.{c}.beside.power_per_ghz", near(float(ours_), a, TOL["e"]) and
                near(float(kit_), b, TOL["e"]) and near(float(ratio), a / b, 2 * TOL["e"]),
                (ours_, kit_, ratio), (a, b, a / b), "within 1 %")
        eq = [(i, j) for i in range(n) for j in range(i + 1, n)
              if abs(o[str(i)]["f_ghz"] - o[str(j)]["f_ghz"]) <= 0.005 * min(o[str(i)]["f_ghz"], o[str(j)]["f_ghz"])]
        printed = next(v for key, v in bz.items() if key.startswith("codes within"))[0]
        want = "; ".join(f"{i} and {j}" for i, j in eq) or "none"
        F.check(out, f"{cell}.report.{c}.beside.equal_codes", printed == want, printed, want, "codes within 0.5 %")
        # the targets, each from this measurement and the spec's limits
        tz = {key[1]: v for key, v in rep["targets"].items() if key[0] == c}
        smin, smax = min(o["steps_ghz"]), max(o["steps_ghz"])
        sr = abs(o["sens_per_v"]) / abs(k["sens_per_v"])
        mine = {"strictly monotonic": (smin, smin > 0, TOL_STEP_OF_MEAN * o["mean_step_ghz"], False),
                "tuning range": (o["range"], o["range"] >= cond["min_range"], TOL["range"], True),
                "smallest step": (smin / o["mean_step_ghz"], smin / o["mean_step_ghz"] >= cond["step_min"],
                                  2 * TOL_STEP_OF_MEAN, False),
                "largest step": (smax / o["mean_step_ghz"], smax / o["mean_step_ghz"] <= cond["step_max"],
                                 2 * TOL_STEP_OF_MEAN, False),
                "supply sensitivity": (sr, sr <= cond["sens_ratio"], 2 * TOL["sens"], True)}
        for label, (value, ok, tol, relative) in mine.items():
            hit = [v for key, v in tz.items() if key.startswith(label)]
            F.check(out, f"{cell}.report.{c}.target.{label}.row", len(hit) == 1, len(hit), 1, "one row")
            if len(hit) != 1:
                continue
            p, _, met = hit[0]
            good = near(float(p), value, tol) if relative else abs(float(p) - value) <= tol
            F.check(out, f"{cell}.report.{c}.target.{label}", good, p, value, f"within {tol:.4g}")
            F.check(out, f"{cell}.report.{c}.target.{label}.met", met == ("yes" if ok else "no"), met, ok,
                    "against the spec's limit")
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--out", required=True)
    ap.add_argument("--cell", default="thr_dco_stage")
    ap.add_argument("--build", help="default build/CELL")
    ap.add_argument("--report", help="default reports/CELL.md")
    ap.add_argument("--jobs", type=int, default=JOBS)
    a = ap.parse_args()
    build = Path(a.build) if a.build else ROOT / "build" / a.cell
    so = json.loads((build / "signoff.json").read_text())
    ref = json.loads((build / "ref" / "reference.json").read_text())
    first = next(iter(so["bench"].values()))
    meas = measure(Path(a.out), a.cell, ROOT / first["netlist"], ROOT / next(iter(ref.values()))["netlist"],
                   guesses_from_bench(so, ref), a.jobs)
    checks = compare_json(meas, so, ref, a.cell)
    report = Path(a.report) if a.report else FRESH / "reports" / f"{a.cell}.md"
    checks += compare_report(meas, report.read_text(), a.cell)
    for c in checks:
        m = c["measured"]
        m = f"{m:.5g}" if isinstance(m, float) else m
        print(f"{'ok  ' if c['ok'] else 'FAIL'} {c['id']}: printed {c['printed']}, measured {m} ({c['how']})")
    bad = [c["id"] for c in checks if not c["ok"]]
    if bad:
        sys.exit(f"dco_check: {len(bad)} figure(s) disagree: {', '.join(bad)}")


if __name__ == "__main__":
    main()
