"""reports/CELL.md and reports/CELL.transfer.svg: the PFD beside the same PFD of kit cells,
both through flow/pfd/bench.py, at every corner of the spec.

    python3 flow/pfd/report.py --cell thr_pfd --ours DIR --ref DIR [--area UM2] [--out reports/thr_pfd.md]

--ours: our bench (DIR/CORNER/bench.json, flow/pfd/bench.py bench_cell); --ref: the kit PFD's
(DIR/reference.json, flow/pfd/bench.py reference); --area: our cell's area from its layout
(none yet: the report says so and the area target stays open). The SVG is written beside
the report. Every pass/fail limit is flow/gates.py's, every target the spec's.
Figure ids (OPEN_FIGURES.md, tests): CELL.CORNER.FIGURE (thr_pfd.mos_tt.min_pulse_ps) and
CELL.area."""
import argparse
import json
import math
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE.parent))
import gates  # noqa: E402

# (key, label, unit, decimals)
FIGURES = (("gain", "gain, UP-DN per ps of phase", None, 4),
           ("sign_ok", "right sign at every phase", None, None),
           ("monotonic", "monotonic", None, None),
           ("dead_zone_ps", "dead zone", "ps", 2),
           ("min_pulse_ps", "minimum pulse at 0 ps", "ps", 2),
           ("ref_up_ps", "REF->UP", "ps", 2),
           ("fb_dn_ps", "FB->DN", "ps", 2),
           ("energy_fj", "energy per cycle at 0 ps", "fJ", 3),
           ("ipeak_ua", "peak I(VDD) at 0 ps", "uA", 2),
           ("stuck", "stuck output", None, None))
DEFINITIONS = (
    "UP and DN widths: 50 % rise to 50 % fall, the mean over the measured cycles; UP-DN: their difference. "
    "Gain: the least-squares slope of UP-DN against the phase over |phase| <= {span} ps (ideal 1). "
    "Dead zone: the smallest swept |phase| from which on every swept phase gives UP-DN of the right sign and at "
    "least half the phase (resolution: the smallest nonzero phase swept). "
    "Minimum pulse: at 0 ps, the larger of UP's and DN's mean widths (which one in brackets). "
    "REF->UP at +{at} ps and FB->DN at -{at} ps: 50 % to 50 %, rising edges (the output rises alone). "
    "Energy per cycle: VDD x the VDD source's charge over the measured cycles / their count, at 0 ps "
    "(the 2 x load charge included). Peak I(VDD): the largest |I(VDD)| over the measured cycles at 0 ps. "
    "Stuck: an output high where a measured cycle starts or ends, or a pulse as long as a period.")


def rel(path: str) -> str:
    """A path as the report prints it: from the repository root where it lies inside it."""
    p = Path(path).resolve()
    try:
        return str(p.relative_to(ROOT))
    except ValueError:
        return str(p)


def netlist_kind(path: str) -> str:
    """What a netlist is, from the first line its writer puts there (Magic's ext2spice, or
    flow/pfd/schematic.py before the layout exists)."""
    first = Path(path).read_text().split("\n", 1)[0]
    if first.startswith("* NGSPICE file created from"):
        return "Magic's extraction of the layout (C parasitics)"
    if "development netlist" in first:
        return "the hand-written CDL schematic (no layout yet: no parasitics)"
    raise ValueError(f"{path}: neither a Magic extraction nor flow/pfd/schematic.py's netlist ({first!r})")


def load(ours_dir: Path, ref_dir: Path, corners) -> tuple:
    ours, ref_all = {}, json.loads((Path(ref_dir) / "reference.json").read_text())
    for c in corners:
        f = Path(ours_dir) / c / "bench.json"
        if not f.is_file():
            raise FileNotFoundError(f"{f} is missing: run flow/pfd/bench.py on the cell first")
        ours[c] = json.loads(f.read_text())
        if c not in ref_all["corners"]:
            raise ValueError(f"{Path(ref_dir) / 'reference.json'}: no corner {c}")
    return ours, ref_all


def judge(spec: dict, o: dict, k: dict) -> dict:
    """{key: (target text, met or None)} for one corner: every target of the spec, each
    through its flow/gates.py limit."""
    r = spec["reference"]
    mr = r["max_ratio"]
    return {
        "gain": (f"{r['gain_min']:g}..{r['gain_max']:g}", gates.in_range(o["gain"], r["gain_min"], r["gain_max"])),
        "sign_ok": ("yes", bool(o["sign_ok"])),
        "monotonic": ("yes", bool(o["monotonic"])),
        "dead_zone_ps": (f"<= {r['dead_zone_ps']:g} ps", gates.at_most(o["dead_zone_ps"], r["dead_zone_ps"])),
        "min_pulse_ps": (f"<= {mr['min_pulse']:g} x kit", gates.ratio_ok(o["min_pulse_ps"], k["min_pulse_ps"],
                                                                      mr["min_pulse"])),
        "ref_up_ps": (f"<= {mr['ref_up']:g} x kit", gates.ratio_ok(o["ref_up_ps"], k["ref_up_ps"], mr["ref_up"])),
        "fb_dn_ps": ("-", None),
        "energy_fj": (f"<= {mr['energy']:g} x kit", gates.ratio_ok(o["energy_fj"], k["energy_fj"], mr["energy"])),
        "ipeak_ua": ("-", None),
        "stuck": ("no", not o["stuck"]),
    }


def show(key: str, res: dict, decimals) -> str:
    v = res[key]
    if key == "dead_zone_ps" and v is None:
        return f"> {max(abs(p['phase_ps']) for p in res['transfer']):g} (beyond the sweep)"
    if isinstance(v, bool):
        return "yes" if v else "no"
    text = f"{v:.{decimals}f}"
    return f"{text} ({res['min_pulse_of']})" if key == "min_pulse_ps" else text


def ratio(key: str, o: dict, k: dict) -> str:
    a, b = o[key], k[key]
    if isinstance(a, bool) or a is None or b is None or b == 0:
        return "-"
    return f"{a / b:.3f}"


def met_text(m) -> str:
    return "-" if m is None else ("yes" if m else "no")


def report(cell: str, spec: dict, ours: dict, ref: dict, area_um2) -> str:
    b = spec["bench"]
    corners = list(b["corners"])
    flop, nand = ref["cells"][0], ref["cells"][2]
    first = ours[corners[0]]
    span, at = first["gain_span_ps"], first["ref_up_phase_ps"]
    ex = rel(ref["extract_dir"])
    out = [f"# {cell}: tri-state PFD, ours and the kit-cell PFD", "",
           f"Ours: `{rel(first['netlist'])}` (.subckt {first['subckt']}), {netlist_kind(first['netlist'])}. "
           f"The kit-cell PFD: two {flop} (D tied "
           f"high, CLK on REF / FB, Q on UP / DN) and one {nand} driving both RESET_B from UP and DN, each kit "
           f"cell extracted from the kit GDS by flow/extract.py, our cells' recipe (`{ex}/{flop}.spice`, "
           f"`{ex}/{nand}.spice`), wired with our pins.", "",
           f"Bench: flow/pfd/pfd_tran.sp at {first['temp_c']:g} C, VDD {first['vdd_v']:g} V. REF and FB square "
           f"waves of {first['period_ps']:g} ps, {first['slew_ps']:g} ps ramps (20-80 %); FB delayed by the phase "
           f"(positive: REF leads, UP wider). Load: {first['load_ff']:g} fF on each of UP and DN. "
           f"{first['cycles']} periods, the first {first['settle']} left out, "
           f"{first['cycles'] - first['settle']} measured; time step {first['tstep_ps']:g} ps.", "",
           DEFINITIONS.format(span=span, at=at), ""]
    karea = ref["area_um2"]
    kparts = " + ".join(f"{ref['cells'].count(c)} x {c}" for c in dict.fromkeys(ref["cells"]))
    if area_um2 is None:
        a_ours, a_ratio, a_met = "no layout yet", "-", "open"
    else:
        a_ours, a_ratio = f"{area_um2:.3f}", f"{area_um2 / karea:.3f}"
        a_met = met_text(gates.ratio_ok(area_um2, karea, spec["reference"]["max_ratio"]["area"]))
    out += ["| | ours | kit PFD | ratio | target | met |", "|---|---|---|---|---|---|",
            f"| area (um2) | {a_ours} | {karea:.3f} ({kparts}, kit LEF) | {a_ratio} | "
            f"<= {spec['reference']['max_ratio']['area']:g} x kit | {a_met} |", "",
            "| corner | figure | ours | kit PFD | ratio | target | met |", "|---|---|---|---|---|---|---|"]
    for c in corners:
        o, k = ours[c], ref["corners"][c]
        j = judge(spec, o, k)
        for key, label, unit, dec in FIGURES:
            name = label + (f" at +{at} ps" if key == "ref_up_ps" else f" at -{at} ps" if key == "fb_dn_ps" else "")
            out.append(f"| {c} | {name}{f' ({unit})' if unit else ''} | {show(key, o, dec)} | {show(key, k, dec)} | "
                       f"{ratio(key, o, k)} | {j[key][0]} | {met_text(j[key][1])} |")
    for c in corners:
        o, k = ours[c], ref["corners"][c]
        out += ["", f"## Transfer at {c}", "",
                "| phase (ps) | ours UP (ps) | ours DN (ps) | ours UP-DN (ps) | kit UP (ps) | kit DN (ps) | "
                "kit UP-DN (ps) |", "|---|---|---|---|---|---|---|"]
        kb = {p["phase_ps"]: p for p in k["transfer"]}
        for p in o["transfer"]:
            q = kb[p["phase_ps"]]
            out.append(f"| {p['phase_ps']:g} | {p['up_ps']:.2f} | {p['dn_ps']:.2f} | {p['net_ps']:.2f} | "
                       f"{q['up_ps']:.2f} | {q['dn_ps']:.2f} | {q['net_ps']:.2f} |")
    out += ["", f"![UP-DN against phase]({cell}.transfer.svg)", ""]
    return "\n".join(out)


def svg(cell: str, ours: dict, ref: dict, corners) -> str:
    """UP-DN against phase, one panel per corner: ours, the kit PFD's, the ideal line."""
    W, H, L, R, T, B, GAP = 300, 240, 56, 14, 34, 44, 40
    pts = [p["phase_ps"] for c in corners for p in ours[c]["transfer"]]
    lim = max(abs(x) for x in pts)
    step = 10 ** math.floor(math.log10(lim))
    top = math.ceil(lim / step) * step
    ticks = [i * step for i in range(-int(top / step), int(top / step) + 1)]

    def X(v, k):
        return L + k * (W + GAP) + W * (v + top) / (2 * top)

    def Y(v):
        return T + H * (1 - (v + top) / (2 * top))
    series = (("ours", ours, "#1f5fa8", ""), ("kit PFD", {c: ref["corners"][c] for c in corners}, "#c0392b", "5,3"))
    width, height = L + len(corners) * W + (len(corners) - 1) * GAP + R, T + H + B + 18 * 3 + 10
    out = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" viewBox="0 0 {width} '
           f'{height}" font-family="sans-serif" font-size="11">',
           f"<title>{cell}: UP-DN against phase</title>",
           f'<rect x="0" y="0" width="{width}" height="{height}" fill="#ffffff"/>']
    for k, c in enumerate(corners):
        left = L + k * (W + GAP)
        out.append(f'<text x="{left + W / 2:.1f}" y="{T - 12}" text-anchor="middle" font-weight="bold">{c}</text>')
        for t in ticks:
            out.append(f'<line x1="{X(t, k):.1f}" y1="{T}" x2="{X(t, k):.1f}" y2="{T + H}" stroke="#dddddd"/>')
            out.append(f'<line x1="{left}" y1="{Y(t):.1f}" x2="{left + W}" y2="{Y(t):.1f}" stroke="#dddddd"/>')
            out.append(f'<text x="{X(t, k):.1f}" y="{T + H + 14}" text-anchor="middle">{t:g}</text>')
            if k == 0:
                out.append(f'<text x="{left - 5}" y="{Y(t):.1f}" text-anchor="end" dominant-baseline="middle">'
                           f'{t:g}</text>')
        out.append(f'<rect x="{left}" y="{T}" width="{W}" height="{H}" fill="none" stroke="#000000"/>')
        out.append(f'<text x="{left + W / 2:.1f}" y="{T + H + 32}" text-anchor="middle">phase (ps), REF leads '
                   f'&gt; 0</text>')
        out.append(f'<line x1="{X(-top, k):.1f}" y1="{Y(-top):.1f}" x2="{X(top, k):.1f}" y2="{Y(top):.1f}" '
                   f'stroke="#888888" stroke-dasharray="2,2"/>')
        for name, data, colour, dash in series:
            tr = data[c]["transfer"]
            d = " ".join(f"{X(p['phase_ps'], k):.1f},{Y(p['net_ps']):.1f}" for p in tr)
            out.append(f'<polyline points="{d}" fill="none" stroke="{colour}" stroke-width="1.5"'
                       + (f' stroke-dasharray="{dash}"' if dash else "") + "/>")
            for p in tr:
                out.append(f'<circle cx="{X(p["phase_ps"], k):.1f}" cy="{Y(p["net_ps"]):.1f}" r="2.5" '
                           f'stroke="{colour}" fill="#ffffff"><title>{name}, {c}, phase {p["phase_ps"]:g} ps: '
                           f'UP-DN {p["net_ps"]:.2f} ps</title></circle>')
    out.append(f'<text transform="translate(14,{T + H / 2:.1f}) rotate(-90)" text-anchor="middle">UP-DN (ps)</text>')
    legend = [("#1f5fa8", "", f"{cell}"), ("#c0392b", "5,3", "kit PFD"), ("#888888", "2,2", "ideal: UP-DN = phase")]
    for i, (colour, dash, text) in enumerate(legend):
        y = T + H + B + 8 + 18 * i
        out.append(f'<line x1="{L}" y1="{y}" x2="{L + 30}" y2="{y}" stroke="{colour}" stroke-width="1.5"'
                   + (f' stroke-dasharray="{dash}"' if dash else "") + "/>")
        out.append(f'<text x="{L + 38}" y="{y}" dominant-baseline="middle">{text}</text>')
    out.append("</svg>")
    return "\n".join(out) + "\n"


def write(cell: str, spec: dict, ours_dir, ref_dir, area_um2, out_md: Path) -> Path:
    corners = list(spec["bench"]["corners"])
    ours, ref = load(Path(ours_dir), Path(ref_dir), corners)
    for c in corners:
        for side, res in (("ours", ours[c]), ("kit PFD", ref["corners"][c])):
            if res["stuck"]:
                raise ValueError(f"{side} at {c} is stuck: no figures to report")
    out_md = Path(out_md)
    out_md.parent.mkdir(parents=True, exist_ok=True)
    out_md.write_text(report(cell, spec, ours, ref, area_um2))
    (out_md.parent / f"{cell}.transfer.svg").write_text(svg(cell, ours, ref, corners))
    return out_md


def main():
    import importlib.util
    s = importlib.util.spec_from_file_location("pfd_bench", HERE / "bench.py")
    pb = importlib.util.module_from_spec(s)
    s.loader.exec_module(pb)
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--ours", required=True)
    ap.add_argument("--ref", required=True)
    ap.add_argument("--area", type=float, help="our cell's area from its layout, um2")
    ap.add_argument("--out", help="default reports/CELL.md")
    a = ap.parse_args()
    try:
        spec = pb.load_spec(a.cell)
        print(write(a.cell, spec, a.ours, a.ref, a.area, Path(a.out or ROOT / "reports" / f"{a.cell}.md")))
    except (ValueError, FileNotFoundError) as e:
        sys.exit(f"pfd report: {e}")


if __name__ == "__main__":
    main()
