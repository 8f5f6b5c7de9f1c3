"""Sign-off with the kit's own KLayout decks, verdicts parsed (run_lvs.py exits 0 on a
mismatch; run_drc.py exits 1 on violations, so neither exit code is trusted alone)."""
import json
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
    (every marker in the top cell's coordinates; on a block with cells whose edges break rules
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


def row(gds_files, out, top) -> str:
    """The cells side by side, all N, in the order given (flow/abut/place.py --row: an LVS
    context); writes the GDS out and returns its top cell."""
    cmd = [kit.klayout_python(), str(HERE / "abut/place.py"), "--row", "--out", str(out), "--top", top]
    for g in gds_files:
        cmd += ["--gds", str(g)]
    proc = subprocess.run(cmd, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if proc.returncode != 0:
        raise RuntimeError(f"place.py --row on {' '.join(map(str, gds_files))}: {(proc.stderr or proc.stdout).strip()}")
    return proc.stdout.strip().splitlines()[-1]


# The template's edge classes drawn as cells (make's build/edge_classes/classes.json;
# flow/abut/edges.tcl draw).
EDGE_CLASSES = HERE.parent / "build" / "edge_classes"


def edges(gds, run_dir, classes=EDGE_CLASSES) -> dict:
    """The cell's edge bands against the template's edge classes, and the kit's deck (density
    off, extra rules on) on the cell alone and beside each class in every placement, in one run
    (flow/abut/edges.tcl cell; specification, section 3.7). Returns the cell's entry of its
    edges.json: {"clean", "sites", "bands": {"clean", "edges": {EDGE: {"class": NAME} or
    {"class": None, "differs": {"layer", "box_um", "in"}}}, "wide"}, "alone": {"clean",
    "violations", "first_marker_um"}, "beside": {"clean", "classes", "configurations",
    "failing", "violations", "first_failing"}}; raises if the check did not finish."""
    run_dir = Path(run_dir)
    cell = Path(gds).stem
    if not (Path(classes) / "classes.json").is_file():
        raise FileNotFoundError(f"{Path(classes) / 'classes.json'} is missing: draw the edge classes first "
                                f"(tclsh flow/abut/edges.tcl draw --out {classes})")
    cmd = [kit.tool("TCLSH"), str(HERE / "abut/edges.tcl"), "cell", "--classes", str(classes),
           "--out", str(run_dir), "--gds", str(gds)]
    proc = subprocess.run(cmd, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "edges.out").write_text(proc.stdout + proc.stderr)
    result = run_dir / "edges.json"
    if proc.returncode != 0 or not result.is_file():
        raise RuntimeError(f"edges.tcl on {gds} did not finish (exit {proc.returncode}): {proc.stderr.strip()}")
    cells = json.loads(result.read_text())["cells"]
    if cell not in cells:
        raise RuntimeError(f"{result}: no entry for {cell}")
    return cells[cell]


def edge_miss(cell: str, bands: dict, run_dir) -> str:
    """One line naming each edge of the cell that matches no class, with the first shape
    that differs, or its wide shape too near an edge."""
    parts = []
    for edge in ("left", "right", "bottom", "top"):
        d = bands["edges"][edge]
        if not d.get("class"):
            f = d["differs"]
            b = f["box_um"]
            parts.append(f"its {edge} edge matches no edge class of the template ({f['layer']} differs at "
                         f"({b[0]:.3f}, {b[1]:.3f})..({b[2]:.3f}, {b[3]:.3f}) um, in the {f['in']})")
    if bands.get("wide"):
        w = bands["wide"]
        b = w["box_um"]
        parts.append(f"a wide {w['layer']} shape of its own comes too near its {w['edge']} edge "
                     f"(({b[0]:.3f}, {b[1]:.3f})..({b[2]:.3f}, {b[3]:.3f}) um)")
    return f"{cell}: {'; '.join(parts)} (bands in {run_dir})"


def beside_miss(cell: str, beside: dict, run_dir) -> str:
    """One line naming the rules a cell beside the edge classes fails, how many of its
    configurations fail and the first of them."""
    rules = "; ".join(f"{r} x{n}" for r, n in sorted(beside["violations"].items()))
    return (f"{cell} beside the edge classes: DRC fails {rules} in {beside['failing']} of "
            f"{beside['configurations']} configurations, first '{beside['first_failing']}' "
            f"(every configuration in {Path(run_dir) / 'edges.json'})")


def lvs_placed(gds, cdl, cell, pins, run_dir) -> dict:
    """LVS of the cell as blocks see it: one instance in a wrapper (flow/abut/place.py --row,
    top CELL_placed) against a CDL whose wrapper binds the cell's .SUBCKT ports by position in
    the order pins (the spec's), then the cell's CDL. Flat, so that the cell's pin labels name
    the wrapper's nets and the deck's port check pairs them by name: two ports swapped in the
    cell's .SUBCKT line then join the wrong nets (a lone cell's LVS pairs its pins by name and
    cannot see the order). Returns {"match": bool} as lvs()."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    top = f"{cell}_placed"
    wrap = run_dir / f"{top}.gds"
    if row([gds], wrap, top) != top:
        raise RuntimeError(f"place.py --row on {gds} wrote no top cell {top}")
    text = run_dir / f"{top}.cdl"
    text.write_text(f".SUBCKT {top} {' '.join(pins)}\nX0 {' '.join(pins)} {cell}\n.ENDS\n" + Path(cdl).read_text())
    return lvs(wrap, text, top, run_dir)


def lvs_ties(gds, cdl, cell, run_dir) -> dict:
    """The tie LVS of a cell without devices (a tap, a filler): a copy of its GDS with the
    kit's tap marks on each of its ties (flow/lvs_ties.py: an ntap1 on every NWell tie, a
    ptap1 on every substrate tie), compared by the kit's LVS (flat, top ports checked)
    against the cell's ties view (cells/NAME/NAME.ties.cdl). The kit's LVS drops a circuit
    without devices; with its ties made devices a floating tie, a cut tie strap, a missing
    pin label or a rail short shows on the cell alone. The cell's own GDS stays unmarked.
    Returns {"match": bool, "ties": {"ntap1": [..], "ptap1": [..]}} (what was marked, as
    lvs_ties.py prints it); raises if the marks or the deck gave no result."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    marked = run_dir / f"{cell}.ties.gds"
    marked.unlink(missing_ok=True)
    proc = _run([kit.klayout_python(), str(HERE / "lvs_ties.py"), "--gds", str(gds), "--cell", cell,
                 "--out", str(marked)], run_dir / "lvs_ties.out")
    if proc.returncode != 0 or not marked.is_file():
        raise RuntimeError(f"lvs_ties.py on {gds} did not finish (exit {proc.returncode}): "
                           f"{(proc.stderr or proc.stdout).strip()}")
    ties = json.loads(proc.stdout.strip().splitlines()[-1])
    return {"match": lvs(marked, cdl, cell, run_dir / "lvs")["match"], "ties": ties}
