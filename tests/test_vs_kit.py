"""Our cells against the kit's own cells, post-layout, same bench: each target a test, per arc
(ids CELL.CORNER.LOAD.FIGURE for a one-arc cell, CELL.CORNER.LOAD.ARC.FIGURE for several
arcs, CELL.CORNER.target[.ARC].mismatch for a rise/fall mismatch limit; flow/report.py).
A phase detector (bench kind pfd) against the same PFD of kit cells, from the sign-off's and
the kit PFD's bench.json (flow/pfd/report.py's ids: CELL.CORNER.FIGURE, CELL.area): at every
corner the right sign at every phase and a monotonic transfer curve, the gain in its range,
the dead zone under its limit, the minimum pulse, REF->UP and energy per cycle at most their
ratio to the kit PFD's; and the area at most its ratio to the kit cells'. Every verdict is
flow/gates.py's. A figure over its target fails unless OPEN_FIGURES.md lists it.
A decoupling capacitor (bench kind decap) against the kit decap its spec names, from the
sign-off's and the kit decaps' bench (flow/decap.tcl; ids CELL.CORNER.FIGURE): at every corner
its capacitance per um2 of cell area at least min_ratio x the kit cell's, its leakage per fF
at most max_ratio x the kit cell's (specification, section 5.2).
A DCO stage (bench kind dco) has no arcs: its targets against the kit inverter ring are
tests/test_dco_cell.py's."""
import json
import sys

import pytest
from conftest import BUILD, DECAP, FRESH, ROOT, SIZED, mark_open

sys.path.insert(0, str(ROOT / "flow"))
import cellflow  # noqa: E402
import gates  # noqa: E402
import report  # noqa: E402

PFD = [c for c in SIZED if cellflow.is_pfd(cellflow.load_spec(c))]
DCO = [c for c in SIZED if cellflow.is_dco(cellflow.load_spec(c))]


def cases():
    out = []
    for cell in SIZED:
        if cell in PFD or cell in DCO:
            continue
        if not (BUILD / cell / "signoff.json").is_file():
            out.append(pytest.param(cell, None, id=f"{cell}-not-built"))
            continue
        for row in report.comparisons(cell, BUILD / cell)[3]:
            if row["target"]:
                out.append(pytest.param(cell, row, id=row["id"]))
    return out


@pytest.mark.parametrize("cell,row", cases())
def test_figure_within_target_of_kit_cell(request, cell, row):
    if row is None:
        pytest.fail(f"build/{cell}/signoff.json is missing: run `make` first")
    mark_open(request, row["id"])
    if row.get("kind") == "limit":  # a limit of its own (the rise/fall mismatch), not a ratio to the kit's
        assert row["met"], f"{row['id']}: {row['measured']} (kit {100 * row['kit']:.2f} %), target <= {100 * row['target']:.2f} %"
        return
    assert row["met"], (
        f"{row['id']}: {row['ours']:.3f} vs kit {row['kit']:.3f} {row['unit']} = {row['ratio']:.3f}x, "
        f"target <= {row['target']}x")


def pfd_rows(cell, spec, ours: dict, kit: dict, area_um2: float, kit_area_um2: float) -> list:
    """Every target of a PFD spec: per corner (ours and kit: {corner: bench.json}) and the
    area. Each row: id, target (text), measured (the text OPEN_FIGURES.md states), met."""
    r = spec["reference"]
    mr = r["max_ratio"]
    rows = []

    def row(fid, target, measured, met):
        rows.append({"id": fid, "target": target, "measured": measured, "met": met})
    for corner in spec["bench"]["corners"]:
        o, k = ours[corner], kit[corner]
        phases = [p["phase_ps"] for p in o["transfer"]]
        nets = [p["net_ps"] for p in o["transfer"]]
        wrong = [f"{p:g}" for p, n in zip(phases, nets) if p and not gates.pfd_sign_ok([p], [n])]
        row(f"{cell}.{corner}.sign_ok", f"UP-DN of the phase's sign at every phase ({corner})",
            f"wrong at {', '.join(wrong)} ps" if wrong else "right at every phase", gates.pfd_sign_ok(phases, nets))
        row(f"{cell}.{corner}.monotonic", f"UP-DN never falls as the phase grows ({corner})",
            "monotonic" if gates.pfd_monotonic(phases, nets) else "not monotonic", gates.pfd_monotonic(phases, nets))
        row(f"{cell}.{corner}.gain", f"gain {r['gain_min']:g}..{r['gain_max']:g} ({corner})", f"{o['gain']:.4f}",
            gates.in_range(o["gain"], r["gain_min"], r["gain_max"]))
        dz = o["dead_zone_ps"]
        row(f"{cell}.{corner}.dead_zone_ps", f"dead zone <= {r['dead_zone_ps']:g} ps ({corner})",
            "beyond the sweep" if dz is None else f"{dz:.2f} ps", gates.at_most(dz, r["dead_zone_ps"]))
        for key, lim, name in (("min_pulse_ps", "min_pulse", "minimum pulse"), ("ref_up_ps", "ref_up", "REF->UP"),
                               ("energy_fj", "energy", "energy per cycle")):
            row(f"{cell}.{corner}.{key}", f"{name} <= {mr[lim]:g} x the kit PFD's ({corner})",
                f"{o[key] / k[key]:.3f}x", gates.ratio_ok(o[key], k[key], mr[lim]))
    row(f"{cell}.area", f"area <= {mr['area']:g} x the kit cells'", f"{area_um2 / kit_area_um2:.3f}x",
        gates.ratio_ok(area_um2, kit_area_um2, mr["area"]))
    return rows


def pfd_cases():
    out = []
    for cell in PFD:
        b = BUILD / cell
        spec = cellflow.load_spec(cell)
        corners = spec["bench"]["corners"]
        files = [b / "signoff.json", b / "ref/bench/reference.json"] + \
            [b / d / c / "bench.json" for d in ("bench", "ref/bench") for c in corners]
        missing = [str(f.relative_to(ROOT)) for f in files if not f.is_file()]
        if missing:
            out.append(pytest.param(cell, {"missing": missing}, id=f"{cell}-not-built"))
            continue
        ours = {c: json.loads((b / "bench" / c / "bench.json").read_text()) for c in corners}
        kit = {c: json.loads((b / "ref/bench" / c / "bench.json").read_text()) for c in corners}
        so = json.loads((b / "signoff.json").read_text())
        ref = json.loads((b / "ref/bench/reference.json").read_text())
        for row in pfd_rows(cell, spec, ours, kit, so["area_um2"], ref["area_um2"]):
            out.append(pytest.param(cell, row, id=row["id"]))
    return out


@pytest.mark.parametrize("cell,row", pfd_cases())
def test_pfd_figure_within_target(request, cell, row):
    if "missing" in row:
        pytest.fail(f"{', '.join(row['missing'])} missing: run `make` first")
    mark_open(request, row["id"])
    assert row["met"], f"{row['id']}: {row['measured']}, target {row['target']}"


PFD_KEYS = ("sign_ok", "monotonic", "gain", "dead_zone_ps", "min_pulse_ps", "ref_up_ps", "energy_fj")


def pfd_synthetic(spec, gain=1.0):
    """Ours and the kit PFD's bench figures at every corner, every target met: the transfer
    curve ideal times gain, the dead zone at its limit, each ratio 1 % inside its own."""
    mr = spec["reference"]["max_ratio"]
    ours, kit = {}, {}
    for c in spec["bench"]["corners"]:
        tr = [{"phase_ps": p, "net_ps": gain * p} for p in (-200.0, -5.0, 0.0, 5.0, 200.0)]
        kit[c] = {"min_pulse_ps": 400.0, "ref_up_ps": 250.0, "energy_fj": 250.0}
        ours[c] = {"transfer": tr, "gain": gain, "dead_zone_ps": spec["reference"]["dead_zone_ps"],
                   **{k: v * mr[lim] * 0.99 for (k, v), lim in zip(kit[c].items(), ("min_pulse", "ref_up", "energy"))}}
    return ours, kit


@pytest.mark.parametrize("cell", PFD)
def test_pfd_rows_past_each_limit(cell):
    """Each PFD target just past its limit: that row alone unmet, at that corner alone; just
    inside: met."""
    spec = cellflow.load_spec(cell)
    r, corners = spec["reference"], spec["bench"]["corners"]
    mr = r["max_ratio"]
    karea = 100.0

    def unmet(ours, kit, area=karea * mr["area"] * 0.99):
        return {x["id"] for x in pfd_rows(cell, spec, ours, kit, area, karea) if not x["met"]}
    assert not unmet(*pfd_synthetic(spec))
    assert unmet(*pfd_synthetic(spec), area=karea * mr["area"] * 1.0001) == {f"{cell}.area"}
    assert not unmet(*pfd_synthetic(spec), area=karea * mr["area"] * 0.9999)
    for g, ok in ((r["gain_min"] - 1e-4, False), (r["gain_min"] + 1e-4, True), (r["gain_max"] + 1e-4, False),
                  (r["gain_max"] - 1e-4, True)):
        assert unmet(*pfd_synthetic(spec, gain=g)) == (set() if ok else {f"{cell}.{c}.gain" for c in corners})
    for dz, ok in ((r["dead_zone_ps"] + 0.01, False), (r["dead_zone_ps"] - 0.01, True), (None, False)):
        ours, kit = pfd_synthetic(spec)
        ours[corners[-1]]["dead_zone_ps"] = dz  # None: no dead zone within the sweep
        assert unmet(ours, kit) == (set() if ok else {f"{cell}.{corners[-1]}.dead_zone_ps"}), dz
    for key, lim in (("min_pulse_ps", "min_pulse"), ("ref_up_ps", "ref_up"), ("energy_fj", "energy")):
        for f, ok in ((1.0001, False), (0.9999, True)):
            ours, kit = pfd_synthetic(spec)
            ours[corners[0]][key] = kit[corners[0]][key] * mr[lim] * f
            assert unmet(ours, kit) == (set() if ok else {f"{cell}.{corners[0]}.{key}"}), (key, f)
    for i in (0, 1, 3, 4):  # one point of the wrong sign
        ours, kit = pfd_synthetic(spec)
        tr = ours[corners[0]]["transfer"]
        tr[i]["net_ps"] = -tr[i]["net_ps"]
        assert f"{cell}.{corners[0]}.sign_ok" in unmet(ours, kit)
    ours, kit = pfd_synthetic(spec)
    tr = ours[corners[0]]["transfer"]
    tr[4]["net_ps"] = tr[3]["net_ps"] - 1e-6  # +200 ps just below +5 ps, of the right sign still
    assert unmet(ours, kit) == {f"{cell}.{corners[0]}.monotonic"}
    tr[4]["net_ps"] = tr[3]["net_ps"]  # flat is monotonic
    assert not unmet(ours, kit)


def decap_rows(cell, spec, ours: dict, area_um2: float, kit: dict, kit_area_um2: float) -> list:
    """Every target of a decap spec at every corner (ours and kit: {corner: bench.json}). Each
    row: id, target (text), measured (the text OPEN_FIGURES.md states), met."""
    r = spec["reference"]
    rows = []
    for corner in spec["bench"]["corners"]:
        o, k = ours[corner], kit[corner]
        c_o, c_k = o["cap_ff"] / area_um2, k["cap_ff"] / kit_area_um2
        rows.append({"id": f"{cell}.{corner}.c_per_um2",
                     "target": f"capacitance per um2 >= {r['min_ratio']['c_per_um2']:g} x {r['cell']}'s ({corner})",
                     "measured": f"{c_o / c_k:.3f}x",
                     "met": gates.ratio_at_least(c_o, c_k, r["min_ratio"]["c_per_um2"])})
        l_o, l_k = o["leak_pw"] / o["cap_ff"], k["leak_pw"] / k["cap_ff"]
        rows.append({"id": f"{cell}.{corner}.leak_per_ff",
                     "target": f"leakage per fF <= {r['max_ratio']['leak_per_ff']:g} x {r['cell']}'s ({corner})",
                     "measured": f"{l_o / l_k:.3f}x",
                     "met": gates.ratio_ok(l_o, l_k, r["max_ratio"]["leak_per_ff"])})
    return rows


def decap_cases():
    out = []
    for cell in DECAP:
        b = BUILD / cell
        files = [b / "signoff.json", b / "ref/reference.json"]
        missing = [str(f.relative_to(ROOT)) for f in files if not f.is_file()]
        if missing:
            out.append(pytest.param(cell, {"missing": missing}, id=f"{cell}-not-built"))
            continue
        spec = cellflow.load_spec(cell)
        so = json.loads((b / "signoff.json").read_text())
        ref = json.loads((b / "ref/reference.json").read_text())["cells"][spec["reference"]["cell"]]
        for row in decap_rows(cell, spec, so["bench"], so["area_um2"], ref["bench"], ref["area_um2"]):
            out.append(pytest.param(cell, row, id=row["id"]))
    return out


@pytest.mark.parametrize("cell,row", decap_cases())
def test_decap_figure_within_target(request, cell, row):
    if "missing" in row:
        pytest.fail(f"{', '.join(row['missing'])} missing: run `make` first")
    mark_open(request, row["id"])
    assert row["met"], f"{row['id']}: {row['measured']}, target {row['target']}"


@pytest.mark.parametrize("cell", DECAP)
def test_decap_rows_past_each_limit(cell):
    """Each decap target just past its limit: that row alone unmet, at that corner alone; just
    inside: met. Synthetic figures: the kit cell 20 fF and 400 pW on 7 um2."""
    spec = cellflow.load_spec(cell)
    r, corners = spec["reference"], spec["bench"]["corners"]
    cmin, lmax = r["min_ratio"]["c_per_um2"], r["max_ratio"]["leak_per_ff"]
    karea, area = 7.0, 21.0
    kit = {c: {"cap_ff": 20.0, "leak_pw": 400.0} for c in corners}

    def ours(c_ratio=1.01 * cmin, l_ratio=0.99 * lmax, at=None):
        out = {}
        for c in corners:
            cr, lr = (c_ratio, l_ratio) if at in (None, c) else (1.01 * cmin, 0.99 * lmax)
            cap = 20.0 / karea * cr * area
            out[c] = {"cap_ff": cap, "leak_pw": 400.0 / 20.0 * lr * cap}
        return out

    def unmet(o):
        return {x["id"] for x in decap_rows(cell, spec, o, area, kit, karea) if not x["met"]}
    assert not unmet(ours())
    for c in corners:
        assert unmet(ours(c_ratio=cmin * 0.9999, at=c)) == {f"{cell}.{c}.c_per_um2"}
        assert not unmet(ours(c_ratio=cmin * 1.0001, at=c))
        assert unmet(ours(l_ratio=lmax * 1.0001, at=c)) == {f"{cell}.{c}.leak_per_ff"}
        assert not unmet(ours(l_ratio=lmax * 0.9999, at=c))


@pytest.mark.parametrize("cell", DECAP)
def test_decap_report_verdicts_are_the_gates(cell):
    """The report's met column (flow/decap.tcl asks flow/gates.py) says what the rows here say,
    row for row, and its ratios are theirs."""
    text = (FRESH / "reports" / f"{cell}.md").read_text()
    lines = [ln for ln in text.splitlines() if ln.startswith("| mos_")]
    printed = {}
    for ln in lines:
        c = [x.strip() for x in ln.strip("|").split("|")]
        if len(c) == 6:
            key = "c_per_um2" if c[1].startswith("capacitance per area") else "leak_per_ff"
            printed[f"{cell}.{c[0]}.{key}"] = (c[4], c[5])
    rows = {p.values[1]["id"]: p.values[1] for p in decap_cases() if p.values[0] == cell}
    assert sorted(printed) == sorted(rows)
    for fid, (ratio, met) in printed.items():
        assert met == ("yes" if rows[fid]["met"] else "no"), fid
        assert f"{ratio}x" == rows[fid]["measured"], fid


def test_open_figure_rows_name_real_figures():
    """A row of OPEN_FIGURES.md must name a figure some test measures, with the value the
    run measured (so the list never goes stale)."""
    from conftest import open_figures
    known = {}
    for p in cases() + pfd_cases() + decap_cases():
        cell, row = p.values
        if row and "id" in row:
            known[row["id"]] = row["measured"]
    import json
    kit = json.loads((ROOT / "flow/kitcheck/targets.json").read_text())
    kit_ids = {f"kitcheck.{k}" for k in kit}
    block = BUILD / "block/block.json"
    if block.is_file():
        for rule, d in json.loads(block.read_text())["density"]["rules"].items():
            known[f"block.density.{rule}"] = f"{d['measured_pct']:.3f} %"
    sta = BUILD / "block_sta/block_sta.json"
    if sta.is_file():
        v = json.loads(sta.read_text())["vs_spice"]
        for which in ("limit", "target"):
            known[f"block.sta_vs_spice.{which}"] = \
                f"{100 * v['error']:+.2f} % (STA {v['sta_ps']:.1f} ps, ngspice {v['spice_ps']:.1f} ps)"
    line = BUILD / "tdc_line/tdc_line.json"
    if line.is_file():
        t = json.loads(line.read_text())
        for c, sect in t["spec"]["corners"].items():
            known[f"tdc_line.lsb_ratio.{sect}"] = f"{t['judged'][c]['lsb_ratio']:.3f}x"
            known[f"tdc_line.mismatch.{sect}"] = f"{100 * t['ours']['sim'][c]['mismatch']:.2f} %"
    # Items of the specification not built yet (tests/test_spec_coverage.py) and cells that lost
    # a figure to a regenerated layout (tests/test_lose_nothing.py): each worse figure's
    # "before -> now" stands in the row.
    # A row of the first kind names the section of the specification that asks for the item in
    # place of a measured figure ("not built", its target citing "(specification, section 5.2)").
    from test_spec_coverage import ITEMS, SPEC_CELLS, cited_section
    from test_lose_nothing import BEFORE, worse_figures
    from report_figures import report_figures
    for fid, row in open_figures().items():
        section = cited_section(row)
        if fid.startswith("spec.") or section:
            assert fid in ITEMS, f"OPEN_FIGURES.md row '{fid}' names no item of tests/test_spec_coverage.py"
            assert section, f"OPEN_FIGURES.md row '{fid}' names no measured figure and cites no section of the specification"
            if fid.startswith("spec.cell."):
                want = SPEC_CELLS[fid.split(".", 2)[2]]
                assert section == want, f"OPEN_FIGURES.md row '{fid}' cites section {section}, the cell's is {want}"
            continue
        if fid.startswith("lose_nothing."):
            cell = fid.split(".", 1)[1]
            assert cell in BEFORE, f"OPEN_FIGURES.md row '{fid}': {cell} had no figures before"
            bad = worse_figures(BEFORE[cell], report_figures((FRESH / "reports" / f"{cell}.md").read_text(), cell))
            assert bad, f"OPEN_FIGURES.md row '{fid}': {cell} loses nothing now"
            for what in bad.values():
                assert what in row["measured"], f"OPEN_FIGURES.md row '{fid}': measured now {bad}"
            continue
        assert fid in known or fid in kit_ids, f"OPEN_FIGURES.md row '{fid}' names no measured figure"
        if fid in known:
            assert row["measured"] == known[fid], f"OPEN_FIGURES.md row '{fid}': measured now {known[fid]}"
