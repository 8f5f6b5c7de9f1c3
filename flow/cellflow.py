"""One cell from spec to signed-off, extracted, measured layout.

    python3 flow/cellflow.py candidate --cell C --sizes "MN0 0.74 MP0 1.12" --run-dir D
        build + extract + bench at the spec's target load and FO4, typical corner; prints JSON:
        {"width_um", "area_um2", tplh_ps, tphl_ps, energy_fj, ipeak_ua, fo4_tplh_ps, fo4_tphl_ps,
         fo4_energy_fj (the worst arc: each figure the max over the arcs), "arcs": {"A->Y": {the
         same figures of that arc}}}; a tie: {"width_um", "area_um2", v_out_v, r_out_kohm, leak_pw};
        a phase detector (bench kind pfd): {"width_um", "area_um2", and flow/pfd/bench.py's
        ref_up_ps, fb_dn_ps, min_pulse_ps, energy_fj, ipeak_ua, gain, dead_zone_ps, sign_ok,
        monotonic} (the sizing loop, flow/loop.tcl, calls this once per candidate)
    python3 flow/cellflow.py signoff --cell C --out build/C
        the spec's chosen sizes: LVS (lvs_step: against the committed CDL view, alone and as an
        instance bound by position; a cell without devices in a row beside its lvs_context),
        edge bands against the template's edge classes and DRC (alone, and beside each class in
        every placement: flow/abut/edges.tcl, one run), extraction, bench (flow/bench.py; a
        phase detector flow/pfd/bench.py) at every corner; writes build/C/C.gds and
        build/C/signoff.json (a cell without devices: no bench); an LVS mismatch,
        an edge that matches no class or a DRC marker (alone or beside a class) stops it with
        an error naming the cell, the rule and the place of its first marker, and no
        signoff.json, so that no view of the cell is written
    python3 flow/cellflow.py reference --cell C --out build/C/ref
        the spec's kit reference cell through the same extraction and bench
A DCO delay stage (bench kind dco) is benched by flow/dco.tcl in a ring of its extracted
copies at every trim code: as a candidate its mos_tt figures (frequency per code, tuning range,
step uniformity, supply sensitivity, energy per cycle and peak VDDA current at mid code); at
sign-off every corner; as reference, a ring of the spec's kit inverter.
A decoupling capacitor (bench kind decap) is benched by flow/decap.tcl: at sign-off its
capacitance and leakage at every corner; as reference, each of its spec's kit decaps the same
way, with its LEF area (OUT/reference.json)."""
import argparse
import functools
import json
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import bench  # noqa: E402
import kit  # noqa: E402
import spice  # noqa: E402
import extract  # noqa: E402
import signoff  # noqa: E402
import importlib.util  # noqa: E402

@functools.lru_cache(maxsize=None)
def pfd_bench():
    """flow/pfd/bench.py (named apart from flow/bench.py)."""
    s = importlib.util.spec_from_file_location("pfd_bench", HERE / "pfd" / "bench.py")
    m = importlib.util.module_from_spec(s)
    s.loader.exec_module(m)
    return m


def is_pfd(spec) -> bool:
    return spec.get("bench", {}).get("kind") == "pfd"


def is_decap(spec) -> bool:
    """A MOS decoupling capacitor (flow/spec.tcl's bench kind decap): devices, no signal pins."""
    return spec.get("bench", {}).get("kind") == "decap"


def is_dco(spec) -> bool:
    """A DCO delay stage (flow/spec.tcl's bench kind dco): benched in a ring at every trim code."""
    return spec.get("bench", {}).get("kind") == "dco"


def dco_bench(netlist, cell, corner, out, reference_of=None) -> dict:
    """flow/dco.tcl's ring bench of an extracted cell at one corner (its bench.json); with
    reference_of, the kit inverter ring benched for that cell's spec (its pin map)."""
    cmd = [kit.tool("TCLSH"), str(HERE / "dco.tcl"), "bench", "--netlist", str(netlist), "--corner", corner,
           "--out", str(out), "--jobs", "2"]
    if reference_of:
        spec = load_spec(reference_of)
        cmd += ["--cell", spec["reference"]["cell"], "--reference", "--spec", str(cell_dir(reference_of) / f"{reference_of}.spec.tcl"),
                "--pin-map", " ".join(f"{k} {v}" for k, v in spec["reference"]["pin_map"].items())]
    else:
        cmd += ["--cell", cell]
    proc = subprocess.run(cmd, capture_output=True, text=True)
    if proc.returncode != 0:
        raise RuntimeError(proc.stderr.strip())
    return json.loads((Path(out) / "bench.json").read_text())


# The figures of a DCO candidate the loop weighs and targets (flow/dco.tcl's bench at mos_tt).
DCO_FIGURES = ("range", "step_min_ratio", "step_max_ratio", "monotonic", "sens_per_v", "power_per_ghz_uw")


def dco_figures(b: dict, mid: int) -> dict:
    """A DCO bench's loop figures: the targets' terms, and at mid code the energy per cycle
    and peak VDDA current (the loop's cost terms), the frequency per code."""
    m = b["codes"][str(mid)]
    return {**{k: b[k] for k in DCO_FIGURES}, "energy_fj": m["e_cycle_fj"], "ipeak_ua": m["ipeak_ua"],
            "f_ghz": {c: v["f_ghz"] for c, v in b["codes"].items()}}


def decap_bench(netlist, cell, corners, out) -> dict:
    """flow/decap.tcl's bench of an extracted decap at each corner: {corner: its bench.json}."""
    res = {}
    for corner in corners:
        d = Path(out) / corner
        proc = subprocess.run([kit.tool("TCLSH"), str(HERE / "decap.tcl"), "bench", "--netlist", str(netlist),
                               "--cell", cell, "--corner", corner, "--out", str(d)], capture_output=True, text=True)
        if proc.returncode != 0:
            raise RuntimeError(proc.stderr.strip())
        res[corner] = json.loads((d / "bench.json").read_text())
    return res


# The figures of a PFD candidate the loop weighs and targets (flow/pfd/bench.py).
PFD_FIGURES = ("ref_up_ps", "fb_dn_ps", "min_pulse_ps", "energy_fj", "ipeak_ua", "gain", "dead_zone_ps",
               "sign_ok", "monotonic")


def report_mod():
    """flow/report.py (its kit_area: a kit cell's LEF SIZE)."""
    import report
    return report


def cell_dir(cell) -> Path:
    d = ROOT / "cells" / cell
    if not (d / f"{cell}.spec.tcl").is_file():
        raise SystemExit(f"cellflow: cells/{cell}/{cell}.spec.tcl does not exist")
    return d


def load_spec(cell) -> dict:
    path = cell_dir(cell) / f"{cell}.spec.tcl"
    proc = subprocess.run([kit.tool("TCLSH"), str(HERE / "spec.tcl"), str(path)], capture_output=True, text=True)
    if proc.returncode != 0:
        raise SystemExit(proc.stderr.strip())
    return json.loads(proc.stdout)


def build_layout(cell, sizes: dict, gds: Path, celldir=None, plan_dir=None) -> float:
    """Generate the layout with Magic; returns the cell width (um). celldir: the folder of
    the cell's spec and generator (default cells/CELL); plan_dir: where the row generator
    keeps the plans it searched (default build/plans/CELL)."""
    gds = Path(gds).resolve()
    gds.parent.mkdir(parents=True, exist_ok=True)
    gds.unlink(missing_ok=True)
    env = kit.magic_env(THR_CELL=cell, THR_CELLDIR=str(celldir or cell_dir(cell)), THR_GDS=str(gds),
                        THR_SIZES=" ".join(f"{k} {v}" for k, v in sizes.items()),
                        THR_PLAN_DIR=str(plan_dir or ROOT / "build" / "plans" / cell))
    proc = subprocess.run([kit.tool("MAGIC"), "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()),
                           str(HERE / "magic/build.tcl")],
                          cwd=gds.parent, env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    (gds.parent / f"{gds.stem}.magic.out").write_text(proc.stdout + proc.stderr)
    m = re.search(r"^THR_WIDTH (\S+)", proc.stdout, re.M)
    err = re.search(r"^build.tcl: (.*)$", proc.stdout + proc.stderr, re.M)
    if err or not m or not gds.is_file():
        raise RuntimeError(err.group(1) if err else f"magic left no {gds}; see {gds.stem}.magic.out")
    return float(m.group(1))


@functools.lru_cache(maxsize=None)
def height() -> float:
    out = subprocess.run([kit.tool("TCLSH")], input=f"source {HERE/'rules.tcl'}; source {ROOT/'template/thr_template.tcl'};"
                         " puts [tpl::height]", capture_output=True, text=True, check=True).stdout
    return float(out)


def subckt_pins_are_specs(src, text, cell, spec):
    """A view's .SUBCKT CELL line names the spec's pins in order, or the view is a broken input."""
    pins = [p["name"] for p in spec["pins"]]
    m = re.search(rf"^\.SUBCKT\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not m or m.group(1).split() != pins:
        raise SystemExit(f"{src}: .SUBCKT {cell} pins {m.group(1).split() if m else 'missing'} "
                         f"are not the spec's pins in order ({' '.join(pins)})")


def cdl_view(cell) -> Path:
    """The committed CDL view, checked to carry the spec's chosen sizes before any run
    relies on it (a view that disagrees with its spec is a broken input, not a result)."""
    spec = load_spec(cell)
    src = cell_dir(cell) / f"{cell}.cdl"
    if not src.is_file():
        raise SystemExit(f"{src}: the CDL view does not exist")
    text = src.read_text()
    subckt_pins_are_specs(src, text, cell, spec)
    for dev, w in spec.get("chosen", {}).items():
        d = re.search(rf"^{dev}\s.*\bw=([\d.]+)u.*\bl=([\d.]+)u", text, re.M)
        if not d:
            raise SystemExit(f"{src}: no device line {dev} (named in the spec's devices)")
        if abs(float(d.group(1)) - w) > 1e-9 or abs(float(d.group(2)) - spec["devices"][dev]["l"]) > 1e-9:
            raise SystemExit(f"{src}: device {dev} w={d.group(1)}u l={d.group(2)}u is not the spec's chosen "
                             f"w={w}u l={spec['devices'][dev]['l']}u")
    return src


def ties_view(cell) -> Path:
    """The committed ties view of a cell without devices (its ties as the kit's ntap1 and
    ptap1 devices, for signoff.lvs_ties), its pins the spec's in order."""
    src = cell_dir(cell) / f"{cell}.ties.cdl"
    if not src.is_file():
        raise SystemExit(f"{src}: the ties view of a cell without devices does not exist")
    subckt_pins_are_specs(src, src.read_text(), cell, load_spec(cell))
    return src


# The figures of one arc the loop weighs and targets, flat: at the target load by name, at
# FO4 with the prefix fo4_.
LOOP_FIGURES = ("tplh_ps", "tphl_ps", "energy_fj", "ipeak_ua")
LOOP_FIGURES_FO4 = ("tplh_ps", "tphl_ps", "energy_fj")
TIE_FIGURES = ("v_out_v", "r_out_kohm", "leak_pw")


def flat(loads: dict) -> dict:
    return {**{k: loads["target"][k] for k in LOOP_FIGURES}, **{f"fo4_{k}": loads["fo4"][k] for k in LOOP_FIGURES_FO4}}


def bench_args(spec) -> dict:
    """The bench's conditions from a spec; a function the bench cannot evaluate is a spec error."""
    try:
        return bench.bench_spec(spec)
    except ValueError as e:
        raise SystemExit(f"cellflow: {e}")


def candidate(cell, sizes, run_dir) -> dict:
    """Build, extract and bench one sizing at mos_tt. Returns the area and, for a cell with
    arcs, the worst-arc figures flat (each the max over the arcs, at the target load and
    with the prefix fo4_ at FO4) and the same per arc under "arcs"; for a tie, its DC figures."""
    spec = load_spec(cell)
    run_dir = Path(run_dir)
    gds = run_dir / f"{cell}.gds"
    width = build_layout(cell, sizes, gds)
    netlist = extract.extract(gds, cell, run_dir / "extract")
    res = {"width_um": width, "area_um2": round(width * height(), 4)}
    if is_pfd(spec):
        b = pfd_bench().bench(netlist, cell, "mos_tt", run_dir / "bench", spec)
        return {**res, **{k: b[k] for k in PFD_FIGURES}}
    if is_dco(spec):
        b = dco_bench(netlist, cell, "mos_tt", run_dir / "bench" / "mos_tt")
        return {**res, **dco_figures(b, spec["bench"]["mid_code"])}
    b = bench.bench(netlist, cell, "mos_tt", run_dir / "bench", **bench_args(spec))
    if "tie" in b:
        return {**res, **{k: b["tie"][k] for k in TIE_FIGURES}}
    return {**res, **flat(b["worst"]), "arcs": {name: flat(a) for name, a in b["arcs"].items()}}


def reference(cell, out) -> dict:
    """The spec's kit reference cell, extracted from the kit GDS by the same recipe and
    run through the same bench at the same corners and slew, its pins named through the
    spec's reference pin_map (our pin -> the kit's)."""
    spec = load_spec(cell)
    if is_pfd(spec):
        # The same PFD of kit cells: OUT/bench/CORNER/bench.json and OUT/bench/reference.json.
        return pfd_bench().reference(spec, Path(out) / "bench")
    kit_gds = kit.kit_dir() / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
    if is_dco(spec):
        # A ring of the kit inverter: OUT/bench/CORNER/bench.json, all in OUT/reference.json.
        ref = spec["reference"]["cell"]
        netlist = extract.extract(kit_gds, ref, Path(out) / "extract")
        res = {c: dco_bench(netlist, ref, c, Path(out) / "bench" / c, reference_of=cell) for c in spec["bench"]["corners"]}
        (Path(out) / "reference.json").write_text(json.dumps(res, indent=1) + "\n")
        return res
    if is_decap(spec):
        # Each kit decap: OUT/KITCELL/bench/CORNER/bench.json, all in OUT/reference.json.
        res = {"cells": {}}
        for ref in spec["reference"]["cells"]:
            netlist = extract.extract(kit_gds, ref, Path(out) / ref / "extract")
            area, size = report_mod().kit_area(ref)
            res["cells"][ref] = {"area_um2": round(area, 6), "size": size,
                                 "bench": decap_bench(netlist, ref, spec["bench"]["corners"], Path(out) / ref / "bench")}
        (Path(out) / "reference.json").write_text(json.dumps(res, indent=1) + "\n")
        return res
    ref = spec["reference"]["cell"]
    netlist = extract.extract(kit_gds, ref, Path(out) / "extract")
    return bench.bench_cell(netlist, ref, spec["bench"]["corners"], Path(out) / "bench",
                            pin_map=spec["reference"].get("pin_map", {}), **bench_args(spec))


def run_signoff(cell, out) -> dict:
    spec = load_spec(cell)
    sizes = spec.get("chosen", {})
    cdl = cdl_view(cell)
    out = Path(out)
    gds = out / f"{cell}.gds"
    width = build_layout(cell, sizes, gds)
    res = {"cell": cell, "sizes": sizes, "width_um": width, "height_um": height()}
    res["area_um2"] = round(width * res["height_um"], 4)
    # LVS first, then the edges and DRC: the quickest check that can stop a broken cell first
    res["lvs"] = {**lvs_step(cell, gds, cdl, out / "lvs"), "cdl": str(cdl.relative_to(ROOT))}
    if not res["lvs"]["match"]:
        raise SignoffMiss(f"{cell}: LVS does not match {res['lvs']['cdl']} ({res['lvs']['miss']}; the kit's "
                          f"report in {out / 'lvs'})")
    # The edges and DRC in one run (flow/abut/edges.tcl): the cell's edge bands against the
    # template's edge classes, and the kit's deck on the cell alone and beside each class in
    # every placement (specification, section 3.7).
    e = signoff.edges(gds, out / "edges")
    res["edges"] = e["bands"]
    res["drc"] = e["alone"]
    res["drc_abut"] = e["beside"]
    if not res["drc"]["clean"]:
        raise SignoffMiss(signoff.drc_miss(f"{cell} alone", res["drc"], out / "edges"))
    if not e["bands"]["clean"]:
        raise SignoffMiss(signoff.edge_miss(cell, e["bands"], out / "edges"))
    if not res["drc_abut"]["clean"]:
        raise SignoffMiss(signoff.beside_miss(cell, res["drc_abut"], out / "edges"))
    netlist = extract.extract(gds, cell, out / "extract")
    if is_pfd(spec):
        res["bench"] = pfd_bench().bench_cell(netlist, cell, spec["bench"]["corners"], out / "bench", spec)
    elif is_decap(spec):
        res["bench"] = decap_bench(netlist, cell, spec["bench"]["corners"], out / "bench")
    elif is_dco(spec):
        res["bench"] = {c: dco_bench(netlist, cell, c, out / "bench" / c) for c in spec["bench"]["corners"]}
    elif sizes:
        res["bench"] = bench.bench_cell(netlist, cell, spec["bench"]["corners"], out / "bench", **bench_args(spec))
    (out / "signoff.json").write_text(json.dumps(res, indent=1) + "\n")
    return res


class SignoffMiss(Exception):
    """A cell that fails its sign-off (DRC or LVS): make stops on it before any view of the
    cell is written."""


def lvs_step(cell, gds, cdl, run_dir) -> dict:
    """The cell's LVS (specification, section 8.3), as the sign-off runs it on any GDS and CDL:
    {"match", "miss" (what failed, "" on a match), and each run's verdict}.
    A cell with devices: the cell alone against the CDL (pins paired by name), then, if it
    matches, the cell as blocks see it, an instance in a one-instance wrapper whose ports
    follow the spec's pin order and bind the CDL's .SUBCKT ports by position (signoff.lvs_placed):
    two ports swapped in the .SUBCKT line fail there. A cell without devices (the kit's compare
    drops a circuit without devices): its ties made the kit's tap devices on a marked copy
    against its ties view cells/C/C.ties.cdl (signoff.lvs_ties: a floating tie, a cut tie strap,
    a missing pin label show there), then in a row beside its spec's lvs_context cell, where a
    short or open of the rails shows on that cell's nets."""
    spec = load_spec(cell)
    run_dir = Path(run_dir)
    pins = [p["name"] for p in spec["pins"]]
    if spec.get("devices"):
        res = {"alone": signoff.lvs(gds, cdl, cell, run_dir / "alone")}
        if not res["alone"]["match"]:
            return {"match": False, "miss": "the cell alone does not match", **res}
        res["placed"] = signoff.lvs_placed(gds, cdl, cell, pins, run_dir / "placed")
        if not res["placed"]["match"]:
            return {"match": False, "miss": f"the cell placed by position ({' '.join(pins)}) does not match", **res}
        return {"match": True, "miss": "", **res}
    ctx = spec["lvs_context"]
    res = {"ties": signoff.lvs_ties(gds, ties_view(cell), cell, run_dir / "ties")}
    if not res["ties"]["match"]:
        return {"match": False, "miss": f"its ties do not match cells/{cell}/{cell}.ties.cdl", **res}
    res.update({"context": ctx, "in_row": lvs_in_context(cell, gds, cdl, ctx, run_dir / "in_row")})
    if not res["in_row"]["match"]:
        return {"match": False, "miss": f"the cell in a row beside {ctx} does not match", **res}
    return {"match": True, "miss": "", **res}


def lvs_in_context(cell, gds, cdl, ctx, run_dir) -> dict:
    """LVS of a cell without devices in a row beside the sized cell ctx (its signed-off
    GDS), against the CDL given and ctx's committed CDL view: the kit's LVS drops a circuit
    without devices, but in a row a short or open of the rails shows on the sized cell's nets."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    ctx_gds = ROOT / "build" / ctx / f"{ctx}.gds"
    if not ctx_gds.is_file():
        raise FileNotFoundError(f"{ctx_gds} is missing: sign off {ctx} (the lvs_context of {cell}) first")
    top = f"{cell}_in_{ctx}"
    row_gds = run_dir / f"{top}.gds"
    signoff.row([ctx_gds, gds], row_gds, top)
    ctx_pins = [p["name"] for p in load_spec(ctx)["pins"]]
    pins = [p["name"] for p in load_spec(cell)["pins"]]
    text = run_dir / f"{top}.cdl"
    text.write_text(f".SUBCKT {top} {' '.join(ctx_pins)}\nXctx {' '.join(ctx_pins)} {ctx}\n"
                    f"Xdut {' '.join(pins)} {cell}\n.ENDS\n" + cdl_view(ctx).read_text() + Path(cdl).read_text())
    return signoff.lvs(row_gds, text, top, run_dir)


def parse_sizes(text, spec, where):
    words = text.split()
    if len(words) % 2:
        raise SystemExit(f"{where}: sizes must be pairs 'DEVICE WIDTH ...'")
    sizes = {}
    for dev, w in zip(words[::2], words[1::2]):
        if dev not in spec["devices"]:
            raise SystemExit(f"{where}: device {dev} is not in the spec's devices")
        sizes[dev] = float(w)
    return sizes


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = ap.add_subparsers(dest="cmd", required=True)
    c = sub.add_parser("candidate")
    c.add_argument("--cell", required=True)
    c.add_argument("--sizes", required=True)
    c.add_argument("--run-dir", required=True)
    r = sub.add_parser("reference")
    r.add_argument("--cell", required=True)
    r.add_argument("--out", required=True)
    s = sub.add_parser("signoff")
    s.add_argument("--cell", required=True)
    s.add_argument("--out", required=True)
    a = ap.parse_args()
    spec = load_spec(a.cell)
    try:
        if a.cmd == "candidate":
            print(json.dumps(candidate(a.cell, parse_sizes(a.sizes, spec, "--sizes"), a.run_dir)))
        elif a.cmd == "reference":
            reference(a.cell, a.out)
        else:
            r = run_signoff(a.cell, a.out)
            print(json.dumps({k: r[k] for k in ("edges", "drc", "drc_abut", "lvs") if k in r}))
    except SignoffMiss as e:
        sys.exit(f"cellflow signoff: {e}")
    except (RuntimeError, ValueError, FileNotFoundError) as e:
        sys.exit(f"cellflow {a.cmd} {a.cell}: {e}")


if __name__ == "__main__":
    main()
