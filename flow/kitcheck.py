"""Kit check: NMOS Vth (Eq. 3.1) at mos_tt/ff/ss and rppd resistance, against
flow/kitcheck/targets.json. Writes <out>/kitcheck.json and a markdown report.
python3 flow/kitcheck.py --out build/kitcheck --report reports/kitcheck.md"""
import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import gates  # noqa: E402
import spice  # noqa: E402

DECKS = HERE / "kitcheck"
VDS = 0.05  # must match .param vds in nmos_idvg.sp


def load_targets(path=DECKS / "targets.json") -> dict:
    targets = json.loads(Path(path).read_text())
    for key, t in targets.items():
        for field in ("quantity", "corner", "unit", "target"):
            if field not in t:
                raise ValueError(f"{path}: entry {key} has no field '{field}'")
        if ("tol_abs" in t) == ("tol_rel" in t):
            raise ValueError(f"{path}: entry {key} needs exactly one of 'tol_abs', 'tol_rel'")
    return targets


def vth_eq31(vgs, ids, vds=VDS) -> float:
    """Tangent at max gm (central difference) extrapolated to ID=0 at V0; Vth = V0 - VDS/2."""
    best = max(range(1, len(vgs) - 1),
               key=lambda i: (ids[i + 1] - ids[i - 1]) / (vgs[i + 1] - vgs[i - 1]))
    gm = (ids[best + 1] - ids[best - 1]) / (vgs[best + 1] - vgs[best - 1])
    v0 = vgs[best] - ids[best] / gm
    return v0 - vds / 2


def run_vth(corner: str, out: Path) -> float:
    spice.check_corner(corner, where=f"{DECKS}/targets.json: corner")
    deck = (DECKS / "nmos_idvg.sp").read_text()
    if "{CORNER}" not in deck:
        raise ValueError(f"{DECKS}/nmos_idvg.sp: no {{CORNER}} placeholder")
    run_dir = out / f"nmos_idvg_{corner}"
    spice.run(deck.replace("{CORNER}", corner), run_dir, "nmos_idvg", expect_meas=False)
    rows = (run_dir / "idvg.dat").read_text().split("\n")[1:]  # first line: vector names
    pts = [tuple(map(float, r.split()[:2])) for r in rows if r.strip()]
    if len(pts) < 100:
        raise RuntimeError(f"{run_dir}/idvg.dat: only {len(pts)} points")
    return vth_eq31([p[0] for p in pts], [p[1] for p in pts])


def run_rppd(corner: str, out: Path) -> float:
    spice.check_corner(corner, spice.CORNERS_RES, where=f"{DECKS}/targets.json: corner")
    deck = (DECKS / "rppd.sp").read_text()
    if corner != "res_typ":
        raise ValueError(f"{DECKS}/targets.json: rppd corner '{corner}': rppd.sp is res_typ only")
    vals = spice.run(deck, out / "rppd_res_typ", "rppd")
    if "r" not in vals:
        raise RuntimeError(f"{out}/rppd_res_typ/rppd.out: no measurement 'r'")
    return vals["r"]


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--out", default="build/kitcheck")
    ap.add_argument("--report", default="reports/kitcheck.md")
    ap.add_argument("--jobs", type=int, default=3)
    ap.add_argument("--targets", default=str(DECKS / "targets.json"), help="the targets (default flow/kitcheck/targets.json)")
    args = ap.parse_args()
    out = Path(args.out).resolve()
    spice.kit_dir()
    targets = load_targets(args.targets)
    jobs = {}
    with ThreadPoolExecutor(max_workers=min(args.jobs, 3)) as pool:  # each ngspice: 1 thread
        for key, t in targets.items():
            fn = run_vth if key.startswith("vth") else run_rppd
            jobs[key] = pool.submit(fn, t["corner"], out)
    results, errors = {}, []
    for key, fut in jobs.items():
        t = dict(targets[key])
        try:
            t["measured"] = fut.result()
        except Exception as e:  # noqa: BLE001 - report every failed run, then exit 1
            errors.append(f"{key}: {e}")
            continue
        t["tolerance"] = gates.kit_tolerance(t)
        t["pass"] = gates.kit_figure_ok(t, t["measured"])
        results[key] = t
    if errors:
        print("kitcheck: run failed:\n  " + "\n  ".join(errors), file=sys.stderr)
        return 1
    (out / "kitcheck.json").write_text(json.dumps(results, indent=2) + "\n")
    lines = ["# Kit check", "",
             f"ngspice, one thread per run; targets from flow/kitcheck/targets.json; Vth by Eq. 3.1 from a 1 mV sweep at VDS = 50 mV, W = 10 um, L = 0.13 um.", "",
             "| quantity | corner | target | tolerance | measured | pass |",
             "|---|---|---|---|---|---|"]
    for r in results.values():
        if r["unit"] == "V":
            f = lambda v: f"{v:.4f} V"  # noqa: E731
        else:
            f = lambda v: f"{v / 1e3:.3f} kOhm"  # noqa: E731
        tol = f"± {r['tol_abs'] * 1e3:.0f} mV" if "tol_abs" in r else f"± {r['tol_rel'] * 100:g} %"
        lines.append(f"| {r['quantity']} | {r['corner']} | {f(r['target'])} | {tol} | "
                     f"{f(r['measured'])} | {'yes' if r['pass'] else 'NO'} |")
    report = Path(args.report)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    # A kit off its targets is not the kit the library was measured on: every later figure
    # would rest on it, so the build stops here (specification, section 8.1).
    misses = [f"{k} ({r['quantity']}, {r['corner']}): measured {r['measured']:.6g}, target {r['target']:.6g}"
              for k, r in results.items() if not r["pass"]]
    if misses:
        print("kitcheck: off target: " + "; ".join(misses) + f" ({args.targets}; {report})",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
