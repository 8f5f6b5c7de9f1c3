"""Sign-off with the kit's own KLayout decks, verdicts parsed (run_lvs.py exits 0 on a
mismatch; run_drc.py exits 1 on violations, so neither exit code is trusted alone)."""
import re
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import kit  # noqa: E402


def _kit_py():
    return kit.klayout_python(), kit.klayout_tech()


def _run(cmd, log: Path):
    proc = subprocess.run(cmd, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log.write_text(proc.stdout + proc.stderr)
    return proc


def drc(gds, top, run_dir, density=False, threads=1, flat=False) -> dict:
    """The full deck with its extra rules; density off for cells (a block property after
    fill), on for a filled block. threads > 1 runs the deck's --mp. flat: the deck's flat mode
    (every marker in the top cell's coordinates; on a block with planted edge faults beside it
    the extra rules' deep mode ran over 15 CPU minutes where flat mode took 6 s).
    Returns {"clean": bool, "violations": {rule: count}, "marker_ratio_pct": {rule: [..]},
    "first_marker_um": {rule: [l, b, r, t]}} (the ratio each density marker states; the
    bounding box of each rule's first marker, for an error that names the place)."""
    py, tech = _kit_py()
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.glob("*.lyrdb"):
        old.unlink()
    cmd = [py, str(tech / "drc/run_drc.py"), f"--path={gds}", f"--topcell={top}", f"--run_dir={run_dir}",
           f"--density_thr={threads}"] + ([] if density else ["--no_density"]) + \
        ([f"--mp={threads}"] if threads > 1 else []) + (["--run_mode=flat"] if flat else [])
    proc = _run(cmd, run_dir / "drc.out")
    dbs = sorted(run_dir.glob("*.lyrdb"))
    if proc.returncode not in (0, 1) or len([d for d in dbs if d.name.endswith("_full.lyrdb")]) != 1:
        raise RuntimeError(f"run_drc.py on {gds} did not finish (exit {proc.returncode}); see {run_dir}/drc.out")
    counts, ratios, first = {}, {}, {}
    for db in dbs:
        for item in ET.parse(db).getroot().iter("item"):
            rule = item.findtext("category").strip("'")
            counts[rule] = counts.get(rule, 0) + 1
            for v in item.iter("value"):
                m = re.search(r"ratio_percent\s*:\s*([-\d.]+)", v.text or "")
                if m:
                    ratios.setdefault(rule, []).append(float(m.group(1)))
                box = marker_box(v.text or "")
                if box and rule not in first:
                    first[rule] = box
    if (proc.returncode == 0) != (not counts):
        raise RuntimeError(f"run_drc.py exit {proc.returncode} disagrees with {run_dir} ({counts})")
    return {"clean": not counts, "violations": counts, "marker_ratio_pct": ratios, "first_marker_um": first}


def marker_box(value: str):
    """The bounding box (um, [left, bottom, right, top]) of a marker's geometry as the deck's
    database writes it ("polygon: (x,y;x,y;...)", "edge-pair: (x,y;x,y)|(x,y;x,y)", "box: ...")."""
    m = re.match(r"\s*(polygon|edge-pair|edge|box|path)\s*:\s*(.*)", value, re.S)
    if not m:
        return None
    nums = [float(v) for v in re.findall(r"-?\d+(?:\.\d+)?(?:e-?\d+)?", m.group(2))]
    xs, ys = nums[0::2], nums[1::2]
    if not xs or len(xs) != len(ys):
        return None
    return [round(min(xs), 3), round(min(ys), 3), round(max(xs), 3), round(max(ys), 3)]


def drc_miss(what: str, result: dict, run_dir) -> str:
    """One line naming each failing rule, its marker count and the place of its first marker."""
    parts = []
    for rule, n in sorted(result["violations"].items()):
        box = result.get("first_marker_um", {}).get(rule)
        at = f" at ({box[0]:.3f}, {box[1]:.3f})..({box[2]:.3f}, {box[3]:.3f}) um" if box else ""
        parts.append(f"{rule} x{n}{at}")
    return f"{what}: DRC fails {'; '.join(parts)} (markers in {run_dir})"


def lvs(gds, cdl, top, run_dir, deep=False) -> dict:
    """Returns {"match": bool}; raises if the deck gave no verdict. deep: hierarchical
    (blocks: in flat mode the cells' own pin labels merge into top nets). Top ports are
    always checked (never --ignore_top_ports_mismatch)."""
    py, tech = _kit_py()
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    proc = _run([py, str(tech / "lvs/run_lvs.py"), f"--layout={gds}", f"--netlist={cdl}",
                 f"--topcell={top}", f"--run_dir={run_dir}"] + (["--run_mode=deep"] if deep else []),
                run_dir / "lvs.out")
    text = (run_dir / "lvs.out").read_text()
    if "Congratulations! Netlists match." in text:
        return {"match": True}
    if "Netlists don't match" in text:
        return {"match": False}
    raise RuntimeError(f"run_lvs.py on {gds} gave no verdict (exit {proc.returncode}); see {run_dir}/lvs.out")


def abut_grid(gds_files, out, top, row=False) -> str:
    """Cells placed for DRC or LVS; writes the GDS out and returns its top cell.
    row: the cells side by side, all N, in the order given (flow/abut/place.py --row: an LVS
    context). Otherwise every placement of the cells beside each other, itself included, that
    flow/abut/placements.tcl draws without fillers (specification, section 3.7: abutted, in
    flipped rows sharing a rail, diagonal across a rail), each in its own tile; DRC the
    result as one cell."""
    if row:
        cmd = [kit.klayout_python(), str(HERE / "abut/place.py"), "--row", "--out", str(out), "--top", top]
        for g in gds_files:
            cmd += ["--gds", str(g)]
    else:
        cmd = [kit.tool("TCLSH"), str(HERE / "abut/placements.tcl"), "--no-drc", "--out", str(Path(out).parent),
               "--gds-out", str(out), "--top", top]
        for g in gds_files:
            cmd += ["--gds", str(g)]
    proc = subprocess.run(cmd, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if proc.returncode != 0:
        raise RuntimeError(f"{Path(cmd[1]).name} on {' '.join(map(str, gds_files))}: "
                           f"{(proc.stderr or proc.stdout).strip()}")
    return proc.stdout.strip().splitlines()[-1]
