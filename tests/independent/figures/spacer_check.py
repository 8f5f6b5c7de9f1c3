"""Independent re-measurement of the cells without signal pins that have figures: the decap's
capacitance and leakage (reports/thr_decap.md, ours and every kit decap it prints, every
corner) and the leakage the Liberty files give the decap and the fillers
(cell_leakage_power). Shares no code with flow/: its own decks (rail_ramp.sp: the
capacitance from a slow ramp of VDD, where the flow reads it from an AC analysis; rail_dc.sp:
the leakage from a DC sweep of the supply), its own parsers of the report, the LEF files and
the Liberty files; the ngspice runner and the instance line are figcheck.py's (this folder).

    python3 tests/independent/figures/spacer_check.py --out build/spacer_check

writes OUT/measured.json and prints every comparison; exits 1 on a miss. The test
tests/test_spacers_independent.py calls measure_all() and compare() directly."""
import argparse
import json
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from string import Template

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
FRESH = ROOT / "build" / "fresh"  # what make wrote of the files the repository keeps
sys.path.insert(0, str(HERE))
import figcheck as F  # noqa: E402

RAMP = HERE / "rail_ramp.sp"
DC = HERE / "rail_dc.sp"
# The ramp: 0.2 V in 200 ns (rail_ramp.sp).
RAMP_V_PER_S = 0.2 / 200e-9
VDD = 1.2
CORNERS = {"tt": "mos_tt", "ss": "mos_ss"}  # Liberty file tag -> cornerMOSlv.lib section

# Tolerances, relative, |printed / measured - 1| <= tol. Why each value:
#  - cap: 1 %. The ramp reads C at 1.2 V, dQ/dV, where the flow takes the AC small-signal
#    capacitance at 1.2 V: the same quantity, apart by the ramp's time step (0.1 ns of 200 ns)
#    and the printed rounding (0.001 fF of >= 18 fF). A factor 2 (or 0.5) is far outside;
#    the corners differ by 2.8 % (68.1 against 66.2 fF), so a swapped corner shows too.
#  - leak: 1 %. A DC point has no step to differ by; the printed rounding is 0.01 pA/pW of
#    >= 90, and the shunt of the Liberty's runs adds 1.2 fA. The corners differ 3.5 times.
#  - per area, per fF: the sum of the two figures' tolerances (2 %).
#  - a filler's leakage: 1 %. Both runs read the shunt alone (1.2 V / 1e15 Ohm, 1.44 fW);
#    a device or a short in the filler, or a factor 2, is far outside.
TOL = {"cap": 0.01, "leak": 0.01, "ratio": 0.02, "filler": 0.01}


# ---------------------------------------------------------------- simulations
def conn(netlist: Path, cell: str) -> str:
    return F.instance("Xdut", netlist, cell, {"VDD": "vr", "VSS": "0"})


def measure_cap(netlist: Path, cell: str, corner: str, run_dir: Path) -> float:
    """The capacitance at 1.2 V in fF: half the difference of the supply currents at 1.2 V on
    the rising and the falling ramp, over the ramp's rate."""
    deck = Template(RAMP.read_text()).substitute(corner=corner, netlist=str(netlist.resolve()),
                                                 dut=conn(netlist, cell))
    v = F.ngspice(deck, run_dir, "ramp")
    # i(Vramp) = -(C dV/dt + I_leak) rising, -(-C dV/dt + I_leak) falling
    return (v["i_down"] - v["i_up"]) / (2 * RAMP_V_PER_S) * 1e15


def measure_leak(netlist: Path, cell: str, corner: str, run_dir: Path) -> float:
    """The supply current at 1.2 V in pA."""
    deck = Template(DC.read_text()).substitute(corner=corner, netlist=str(netlist.resolve()), dut=conn(netlist, cell))
    return -F.ngspice(deck, run_dir, "dc")["i_rail"] * 1e12


def netlist_of(cell: str, decap: str) -> Path:
    """The extracted netlist: ours from sign-off, a kit decap's from the decap's reference run."""
    if cell == decap or not cell.startswith("sg13g2_"):
        return ROOT / "build" / cell / "extract" / f"{cell}.spice"
    return ROOT / "build" / decap / "ref" / cell / "extract" / f"{cell}.spice"


def measure_all(run_root: Path, decap: str = "thr_decap", fillers=None) -> dict:
    """Capacitance and leakage of the decap and of every kit decap its report prints, at every
    corner it prints; the leakage of every filler (default: every cell whose Liberty entry says
    is_filler_cell) at every Liberty corner. Two ngspice processes at once."""
    F.kit()
    run_root = Path(run_root)
    rep = parse_report((FRESH / "reports" / f"{decap}.md").read_text())
    fillers = fillers if fillers is not None else liberty_fillers()
    jobs = {}
    for cell in rep["cells"]:
        nl = netlist_of(cell, decap)
        for corner in rep["corners"]:
            jobs[("cap", cell, corner)] = (measure_cap, nl, cell, corner, run_root / cell / corner / "cap")
            jobs[("leak", cell, corner)] = (measure_leak, nl, cell, corner, run_root / cell / corner / "leak")
    for cell in fillers:
        for corner in CORNERS.values():
            jobs[("leak", cell, corner)] = (measure_leak, netlist_of(cell, decap), cell, corner,
                                           run_root / cell / corner / "leak")
    with ThreadPoolExecutor(F.MAX_NGSPICE) as pool:
        futs = {k: pool.submit(j[0], *j[1:]) for k, j in jobs.items()}
        res = {k: f.result() for k, f in futs.items()}
    out = {"decap": decap, "cells": {}}
    for (what, cell, corner), v in res.items():
        out["cells"].setdefault(cell, {}).setdefault(corner, {})[f"{what}_{'ff' if what == 'cap' else 'pa'}"] = v
    run_root.mkdir(parents=True, exist_ok=True)
    (run_root / "measured.json").write_text(json.dumps(out, indent=1, sort_keys=True) + "\n")
    return out


# ---------------------------------------------------------------- the committed files, read here
def _table(text: str, header_start: str) -> list:
    lines = text.splitlines()
    for i, ln in enumerate(lines):
        if ln.startswith(header_start):
            rows = []
            for row in lines[i + 2:]:
                if not row.startswith("|"):
                    break
                rows.append([c.strip() for c in row.strip().strip("|").split("|")])
            return rows
    raise ValueError(f"report: no table starting {header_start!r}")


REPORT_FIGURES = {"capacitance (fF)": "cap_ff", "leakage current (pA)": "leak_pa", "leakage power (pW)": "leak_pw",
                  "capacitance per area (fF/um2)": "c_per_um2", "leakage per capacitance (pW/fF)": "leak_per_ff"}


def parse_report(text: str) -> dict:
    """The cells, their sizes and areas, and every figure the decap report prints (as text)."""
    m = re.match(r"# (\S+) beside (.+)\n", text)
    if not m:
        raise ValueError("report: no title '# CELL beside KIT and KIT'")
    cells = [m.group(1)] + m.group(2).split(" and ")
    if not re.search(r"at 27 C, VDD 1\.2 V\.", text):
        raise ValueError("report: the conditions changed (27 C, VDD 1.2 V); re-read them before comparing")
    sizes = {}
    for cell, size, area in _table(text, "| cell | size (um) | area (um2) |"):
        w, h = re.fullmatch(r"([\d.]+) x ([\d.]+)", size).groups()
        sizes[cell] = {"w": w, "h": h, "area": area}
    head = "| corner | figure | " + " | ".join(cells) + " |"
    figures, corners = [], []
    for row in _table(text, head):
        corner, label, values = row[0], row[1], row[2:]
        if label not in REPORT_FIGURES:
            raise ValueError(f"report: unknown figure {label!r}")
        if corner not in corners:
            corners.append(corner)
        for cell, v in zip(cells, values):
            figures.append({"corner": corner, "cell": cell, "key": REPORT_FIGURES[label], "printed": v})
    if sorted(sizes) != sorted(cells):
        raise ValueError(f"report: the area table has {sorted(sizes)}, the title {cells}")
    return {"cells": cells, "sizes": sizes, "corners": corners, "figures": figures}


def lef_size(path: Path, macro: str) -> tuple:
    text = path.read_text()
    m = re.search(rf"^MACRO {re.escape(macro)}\n(?:(?!^END {re.escape(macro)}\b).*\n)*?\s*SIZE ([\d.]+) BY ([\d.]+) ;",
                  text, re.M)
    if not m:
        raise ValueError(f"{path}: no SIZE of MACRO {macro}")
    return float(m.group(1)), float(m.group(2))


def size_of(cell: str) -> tuple:
    if cell.startswith("sg13g2_"):
        return lef_size(F.kit() / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef", cell)
    return lef_size(FRESH / "cells" / cell / f"{cell}.lef", cell)


def liberty_files() -> dict:
    """{cornerMOSlv section: path} of the committed Liberty files."""
    out = {}
    for tag, corner in CORNERS.items():
        hits = sorted((FRESH / "lib").glob(f"thrumline_{tag}_*.lib"))
        if len(hits) != 1:
            raise ValueError(f"lib/: {len(hits)} Liberty files of corner {tag}")
        out[corner] = hits[0]
    return out


def liberty_cell(text: str, cell: str) -> str:
    """The body of cell (CELL) { ... } at its own brace depth."""
    m = re.search(rf"^\s*cell \({re.escape(cell)}\) \{{", text, re.M)
    if not m:
        raise ValueError(f"Liberty: no cell {cell}")
    depth, i = 1, m.end()
    while depth:
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        i += 1
    return text[m.end():i - 1]


def liberty_attr(body: str, name: str):
    """A simple attribute at the cell's own level (not inside a pin or pg_pin group)."""
    flat = body
    while True:
        inner = re.sub(r"\{[^{}]*\}", ";", flat)
        if inner == flat:
            break
        flat = inner
    m = re.findall(rf"(?:^|[;\s]){name}\s*:\s*\"?([^\";]*?)\"?\s*;", flat)
    return m[0] if len(m) == 1 else None


def liberty_fillers() -> list:
    text = next(iter(liberty_files().values())).read_text()
    return [c for c in re.findall(r"^\s*cell \((\w+)\) \{", text, re.M)
            if liberty_attr(liberty_cell(text, c), "is_filler_cell") == "true"]


# ---------------------------------------------------------------- comparisons
def agrees(printed: float, measured: float, tol: float) -> bool:
    """A printed figure against its independent measurement: |printed / measured - 1| <= tol."""
    return abs(printed / measured - 1.0) <= tol


def rounds_to(printed: str, exact: float) -> bool:
    """A printed size or area against the LEF's: the exact value to the digits printed."""
    decimals = len(printed.split(".")[1]) if "." in printed else 0
    return abs(float(printed) - exact) <= 0.5 * 10 ** -decimals + 1e-12


def check(out: list, cid: str, ok: bool, printed, measured, how: str):
    out.append({"id": cid, "ok": bool(ok), "printed": printed, "measured": measured, "how": how})


def derived(m: dict, area: float) -> dict:
    """Every report figure of one cell at one corner from the measurements (fF, pA)."""
    return {"cap_ff": m["cap_ff"], "leak_pa": m["leak_pa"], "leak_pw": m["leak_pa"] * VDD,
            "c_per_um2": m["cap_ff"] / area, "leak_per_ff": m["leak_pa"] * VDD / m["cap_ff"]}


FIGURE_TOL = {"cap_ff": "cap", "leak_pa": "leak", "leak_pw": "leak", "c_per_um2": "ratio", "leak_per_ff": "ratio"}


def compare(measured: dict, report_text: str = None, lib_texts: dict = None) -> list:
    """Every check; report_text and lib_texts ({corner: text}) replace the committed files
    (planted cases)."""
    decap = measured["decap"]
    text = report_text if report_text is not None else (FRESH / "reports" / f"{decap}.md").read_text()
    libs = lib_texts or {c: p.read_text() for c, p in liberty_files().items()}
    rep = parse_report(text)
    out = []
    areas = {}
    for cell in rep["cells"]:
        w, h = size_of(cell)
        areas[cell] = w * h
        s = rep["sizes"][cell]
        check(out, f"{decap}.report.{cell}.size", rounds_to(s["w"], w) and rounds_to(s["h"], h),
              f"{s['w']} x {s['h']}", f"{w:g} x {h:g}", "rounds to the LEF SIZE")
        check(out, f"{decap}.report.{cell}.area", rounds_to(s["area"], w * h), s["area"], w * h,
              "rounds to the LEF SIZE's product")
    for f in rep["figures"]:
        m = derived(measured["cells"][f["cell"]][f["corner"]], areas[f["cell"]])[f["key"]]
        tol = TOL[FIGURE_TOL[f["key"]]]
        check(out, f"{decap}.report.{f['corner']}.{f['cell']}.{f['key']}", agrees(float(f["printed"]), m, tol),
              f["printed"], m, f"within {tol:.0%}")
    for corner, lib in libs.items():
        body = liberty_cell(lib, decap)
        v = liberty_attr(body, "cell_leakage_power")
        m = measured["cells"][decap][corner]["leak_pa"] * VDD
        check(out, f"{decap}.liberty.{corner}.cell_leakage_power", v is not None and agrees(float(v), m, TOL["leak"]),
              v, m, f"within {TOL['leak']:.0%}")
        for cell, per in measured["cells"].items():
            if cell == decap or cell in rep["cells"]:
                continue
            v = liberty_attr(liberty_cell(lib, cell), "cell_leakage_power")
            m = per[corner]["leak_pa"] * VDD
            check(out, f"{cell}.liberty.{corner}.cell_leakage_power",
                  v is not None and agrees(float(v), m, TOL["filler"]), v, m, f"within {TOL['filler']:.0%}")
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    checks = compare(measure_all(Path(a.out)))
    for c in checks:
        m = c["measured"]
        m = f"{m:.6g}" if isinstance(m, float) else m
        print(f"{'ok  ' if c['ok'] else 'FAIL'} {c['id']}: printed {c['printed']}, measured {m} ({c['how']})")
    bad = [c["id"] for c in checks if not c["ok"]]
    if bad:
        sys.exit(f"spacer_check: {len(bad)} figure(s) disagree: {', '.join(bad)}")


if __name__ == "__main__":
    main()
