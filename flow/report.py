"""reports/CELL.md: the signed-off cell beside its kit reference cell, post-layout against
post-layout (both extracted by the same Magic recipe, run through the same bench).

    python3 flow/report.py --cell C --build build/C --out reports/C.md

A cell with one arc (an inverter, a buffer): one table of figures, corner x load x figure,
each with its target. A cell with several arcs (a NAND2): the same table with an arc
column (every arc, each against the kit cell's same arc), then the worst arc of each figure,
ours beside the kit's. A tie: its DC figures beside the kit tie's, no targets (no arcs).
Figure ids (tests/test_vs_kit.py, OPEN_FIGURES.md): CELL.CORNER.LOAD.FIGURE for a one-arc
cell, CELL.CORNER.LOAD.ARC.FIGURE for several arcs (thr_nand2_x1.mos_tt.fo4.B->Y.tphl_ps),
CELL.CORNER.target.mismatch (or CELL.CORNER.target.ARC.mismatch) for the rise/fall mismatch
target, CELL.CORNER.tie.FIGURE for a tie."""
import argparse
import json
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import cellflow  # noqa: E402
import gates  # noqa: E402
import logic  # noqa: E402

FIGURES = (("tplh_ps", "tpLH", "ps"), ("tphl_ps", "tpHL", "ps"), ("energy_fj", "energy/transition", "fJ"),
           ("ipeak_ua", "peak I(VDD)", "uA"), ("cin_ff", "Cin (charge, Miller incl.)", "fF"))
TIE_FIGURES = (("v_out_v", "output level, no load", "V"), ("r_out_kohm", "output resistance", "kOhm"),
               ("leak_pw", "leakage", "pW"))
RATIO_TARGET = {"tplh_ps": "tplh", "tphl_ps": "tphl", "energy_fj": "energy"}


def pfd_report():
    """flow/pfd/report.py."""
    import importlib.util
    s = importlib.util.spec_from_file_location("pfd_report", HERE / "pfd" / "report.py")
    m = importlib.util.module_from_spec(s)
    s.loader.exec_module(m)
    return m


def load_name(spec, load) -> str:
    if load == "fo4":
        return "FO4"
    n = spec["bench"].get("load_cells", 0)
    return f"{spec['bench']['load_ff']:g} fF" + (f" + {n} x cell" if n else "")


def kit_area(cell) -> float:
    lef = cellflow.kit.kit_dir() / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
    m = re.search(rf"MACRO {cell}\n(?:.*\n)*?\s*SIZE ([\d.]+) BY ([\d.]+)", lef.read_text())
    if not m:
        raise SystemExit(f"{lef}: no SIZE for MACRO {cell}")
    return float(m.group(1)) * float(m.group(2)), f"{m.group(1)} x {m.group(2)}"


def mismatch(figs: dict) -> float:
    """Rise/fall mismatch of one arc at one load: |tplh - tphl| / their mean."""
    return abs(figs["tplh_ps"] - figs["tphl_ps"]) / ((figs["tplh_ps"] + figs["tphl_ps"]) / 2)


def comparisons(cell, build: Path):
    """Every (corner, load, arc, figure) with ours, the kit's, ratio and target (or None).
    Each row: id, corner, load, arc, key, figure, unit, ours, kit, ratio, target, met, and
    measured (the text OPEN_FIGURES.md states for it)."""
    spec = cellflow.load_spec(cell)
    so = json.loads((build / "signoff.json").read_text())
    ref = spec["reference"]["cell"]
    rows = []
    for corner in spec["bench"]["corners"]:
        ours_b = so["bench"][corner]
        kit_b = json.loads((build / "ref/bench" / corner / "bench.json").read_text())
        if "tie" in ours_b:
            for key, name, unit in TIE_FIGURES:
                a, b = ours_b["tie"][key], kit_b["tie"][key]
                rows.append({"id": f"{cell}.{corner}.tie.{key}", "corner": corner, "load": "tie", "arc": None,
                             "key": key, "figure": name, "unit": unit, "ours": a, "kit": b,
                             "ratio": a / b if abs(b) > 1e-3 else None, "target": None, "met": None})
            continue
        single = len(ours_b["arcs"]) == 1
        for load in ("target", "fo4"):
            for arc, ours in ours_b["arcs"].items():
                if arc not in kit_b["arcs"]:
                    raise SystemExit(f"{build}/ref/bench/{corner}/bench.json: the kit cell has no arc {arc} "
                                     f"(its arcs: {', '.join(kit_b['arcs'])}); check the spec's reference pin_map")
                kit = kit_b["arcs"][arc]
                for key, name, unit in FIGURES:
                    a, b = ours[load][key], kit[load][key]
                    tgt = spec["reference"].get("max_ratio", {}).get(RATIO_TARGET.get(key, ""), None)
                    rows.append({"id": f"{cell}.{corner}.{load}.{'' if single else arc + '.'}{key}",
                                 "corner": corner, "load": load, "arc": arc, "key": key, "figure": name,
                                 "unit": unit, "ours": a, "kit": b, "ratio": a / b, "target": tgt,
                                 "met": None if tgt is None else gates.ratio_ok(a, b, tgt),
                                 "measured": f"{a / b:.3f}x"})
        limit = spec["reference"].get("max_mismatch")
        if limit is not None:
            for arc, ours in ours_b["arcs"].items():
                a, b = mismatch(ours["target"]), mismatch(kit_b["arcs"][arc]["target"])
                rows.append({"id": f"{cell}.{corner}.target.{'' if single else arc + '.'}mismatch",
                             "corner": corner, "load": "target", "arc": arc, "key": "mismatch",
                             "figure": "rise/fall mismatch", "unit": "%", "ours": a, "kit": b, "ratio": None,
                             "target": limit, "kind": "limit",
                             "met": gates.mismatch_ok(ours["target"]["tplh_ps"], ours["target"]["tphl_ps"], limit),
                             "measured": f"{100 * a:.2f} %"})
    return spec, so, ref, rows


def arc_sentence(spec) -> str:
    cl = logic.cell_logic(spec)
    parts = []
    for a in cl["arcs"]:
        side = ", ".join(f"{p}={b}" for p, b in a["side"].items())
        parts.append(f"{logic.arc_name(a)}{f' with {side}' if side else ''} ({a['sense'].replace('_', ' ')})")
    return (f"Arcs (from the function `{spec['function']}`; other inputs held at the first state that lets the "
            f"input through): {'; '.join(parts)}. Figures are named by the output edge (tpLH: the output rises); "
            "each arc is compared with the kit cell's same arc.")


def lvs_words(so) -> str:
    """The sign-off's LVS verdict in words (flow/cellflow.py lvs_step)."""
    how = "alone and as an instance bound by position" if "placed" in so["lvs"] else \
        f"in a row beside {so['lvs'].get('context', '?')}"
    return f"{'match' if so['lvs']['match'] else 'MISMATCH'} ({how})"


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--build", required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    spec = cellflow.load_spec(a.cell)
    if cellflow.is_pfd(spec):
        # A phase detector: its transfer curve and figures beside the kit-cell PFD's.
        so = json.loads((Path(a.build) / "signoff.json").read_text())
        out = pfd_report().write(a.cell, spec, Path(a.build) / "bench", Path(a.build) / "ref" / "bench",
                                 so["area_um2"], Path(a.out))
        sizes = ", ".join(f"{k} W={v:.2f} um" for k, v in so["sizes"].items())
        out.write_text(out.read_text().rstrip("\n") + "\n\n" + "\n".join([
            f"Sizes (the spec's chosen, from the sizing loop, reports/loop/{a.cell}.tsv): {sizes}.", "",
            f"Layout: {so['width_um']:.2f} x {so['height_um']:.2f} um. Sign-off: "
            f"DRC alone {'clean' if so['drc']['clean'] else so['drc']['violations']}, "
            f"DRC abutted {'clean' if so['drc_abut']['clean'] else so['drc_abut']['violations']}, "
            f"LVS {lvs_words(so)}.", ""]))
        return
    spec, so, ref, rows = comparisons(a.cell, Path(a.build))
    karea, ksize = kit_area(ref)
    sizes = ", ".join(f"{k} W={v:.2f} um" for k, v in so["sizes"].items())
    tie = rows and rows[0]["load"] == "tie"
    area = ["| | " + a.cell + " | " + ref + " | ratio |", "|---|---|---|---|",
            f"| area (um2) | {so['area_um2']:.3f} ({so['width_um']:.2f} x {so['height_um']:.2f}) | "
            f"{karea:.3f} ({ksize}) | {so['area_um2'] / karea:.2f} |", ""]
    sizes_line = f"Sizes (the spec's chosen, from the sizing loop, reports/loop/{a.cell}.tsv): {sizes}."
    if tie:
        b = next(iter(so["bench"].values()))["tie"]
        out = [f"# {a.cell} beside {ref}", "",
               f"Post-layout against post-layout: both cells extracted by the same Magic recipe (C parasitics, "
               f"flow/magic/extract.tcl) and run through flow/bench/tie_dc.sp at 27 C, VDD 1.2 V. "
               f"Output level with no load; output resistance = the output's change under a "
               f"{b['i_test_ua']:g} uA DC load current ({'drawn out of' if b['level'] else 'pushed into'} "
               f"{b['output']}) over that current; leakage = VDD x supply current with no load.", "",
               "No delay or energy targets: a tie cell has no inputs, hence no timing arcs.", "",
               sizes_line, "", *area,
               "| corner | figure | " + a.cell + " | " + ref + " | ratio |", "|---|---|---|---|---|"]
        for r in rows:
            ratio = "-" if r["ratio"] is None else f"{r['ratio']:.3f}"
            digits = 4 if r["unit"] in ("V", "kOhm") else 2
            out.append(f"| {r['corner']} | {r['figure']} ({r['unit']}) | {r['ours']:.{digits}f} | "
                       f"{r['kit']:.{digits}f} | {ratio} |")
    else:
        arcs = sorted({r["arc"] for r in rows}, key=[r["arc"] for r in rows].index)
        single = len(arcs) == 1
        n = spec["bench"].get("load_cells", 0)
        loads = f"{spec['bench']['load_ff']:g} fF" + (f" plus {n} x {a.cell} (each its own supply)" if n else "")
        out = [f"# {a.cell} beside {ref}", "",
               f"Post-layout against post-layout: both cells extracted by the same Magic recipe (C parasitics, "
               f"flow/magic/extract.tcl) and run through flow/bench/arc_tran.sp at 27 C, VDD 1.2 V, "
               f"{spec['bench']['slew_ps']:g} ps input slew (20-80 %). Loads: {loads}, and FO4 (four copies of the "
               f"same cell). Energy per transition = VDD charge over one rise+fall cycle x VDD / 2. "
               f"Cin by charge, Miller included.", "", arc_sentence(spec), "",
               sizes_line, "", *area]
        head = "| corner | load | " + ("" if single else "arc | ") + "figure | " + a.cell + " | " + ref + \
               " | ratio | target | met |"
        out += [head, "|" + "---|" * (head.count("|") - 1)]
        for r in rows:
            if r["key"] == "mismatch":
                continue
            tgt = f"<= {r['target']:.2f}" if r["target"] else "-"
            met = "-" if r["met"] is None else ("yes" if r["met"] else "no")
            out.append(f"| {r['corner']} | {load_name(spec, r['load'])} | {'' if single else r['arc'] + ' | '}"
                       f"{r['figure']} ({r['unit']}) | {r['ours']:.2f} | {r['kit']:.2f} | {r['ratio']:.3f} | "
                       f"{tgt} | {met} |")
        if not single:
            out += ["", "Worst arc of each figure (the largest over the arcs), ours beside the kit cell's:", "",
                    "| corner | load | figure | " + a.cell + " | arc | " + ref + " | arc | ratio |",
                    "|---|---|---|---|---|---|---|---|"]
            for corner in spec["bench"]["corners"]:
                for load in ("target", "fo4"):
                    for key, name, unit in FIGURES:
                        sel = [r for r in rows if (r["corner"], r["load"], r["key"]) == (corner, load, key)]
                        o = max(sel, key=lambda r: r["ours"])
                        k = max(sel, key=lambda r: r["kit"])
                        out.append(f"| {corner} | {load_name(spec, load)} | {name} ({unit}) | {o['ours']:.2f} | "
                                   f"{o['arc']} | {k['kit']:.2f} | {k['arc']} | {o['ours'] / k['kit']:.3f} |")
        mm = [r for r in rows if r["key"] == "mismatch"]
        if mm:
            out += ["", "Rise/fall mismatch at the target load, |tpLH - tpHL| / their mean (a target of its own, "
                    "not a ratio to the kit cell):", "",
                    "| corner | arc | " + a.cell + " (%) | " + ref + " (%) | target (%) | met |",
                    "|---|---|---|---|---|---|"]
            for r in mm:
                out.append(f"| {r['corner']} | {r['arc']} | {100 * r['ours']:.2f} | {100 * r['kit']:.2f} | "
                           f"<= {100 * r['target']:.2f} | {'yes' if r['met'] else 'no'} |")
    out += ["", "Sign-off: "
            f"DRC alone {'clean' if so['drc']['clean'] else so['drc']['violations']}, "
            f"DRC abutted {'clean' if so['drc_abut']['clean'] else so['drc_abut']['violations']}, "
            f"LVS {lvs_words(so)}.", ""]
    Path(a.out).write_text("\n".join(out))


if __name__ == "__main__":
    main()
