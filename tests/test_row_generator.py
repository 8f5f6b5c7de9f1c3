"""The row generator (flow/gen/row.tcl): a cell from topology and sizes alone.

Structure (ordering, shared diffusion, aligned gates, contacts, ties) is checked in tclsh on
the generator's own model; the latch-up ties of a cell wider than the kit's reach, the
planted missing ties and the plan cache are checked on layouts built by Magic and signed
off by the kit's DRC; the regenerated inverters against their hand-placed figures."""
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from conftest import FRESH, ROOT, tcl

sys.path.insert(0, str(ROOT / "flow"))

LOAD = ("source flow/rules.tcl; source template/thr_template.tcl; source flow/gen/layout.tcl; "
        "source flow/gen/row.tcl; row::geom;")


def model(devices: str, order: str = "", pins="A B Y"):
    """Best order's model of devices ({name {kind nmos g A s VSS d Y l 0.13 nf 1 wf 0.74}}),
    as a flat dict of facts printed by Tcl."""
    script = LOAD + f"""
        set devs {{{devices}}}
        set o [lindex [row::orders $devs {{{order}}}] 0]
        set m [row::model $devs $o {{{pins}}} {{N VSS P VDD}}]
        puts "order $o"
        foreach s [dict get $m stripes] {{ puts "stripe [dict get $s row] [dict get $s x] [dict get $s net] [dict get $s contact] [llength [dict get $s devs]]" }}
        dict for {{d gr}} [dict get $m groups] {{ puts "gate [dict get $gr row] [lindex [dict get $gr fingers] 0] [dict get $gr net]" }}
    """
    out = tcl(script)
    stripes = [line.split()[1:] for line in out.splitlines() if line.startswith("stripe ")]
    gates = [line.split()[1:] for line in out.splitlines() if line.startswith("gate ")]
    return stripes, gates


NAND2 = ("MN0 {kind nmos g A s n1 d Y l 0.13 nf 1 wf 0.74} MN1 {kind nmos g B s VSS d n1 l 0.13 nf 1 wf 0.74} "
         "MP0 {kind pmos g A s VDD d Y l 0.13 nf 1 wf 1.12} MP1 {kind pmos g B s VDD d Y l 0.13 nf 1 wf 1.12}")


def test_nand2_stack_shares_diffusion_and_its_middle_node_has_no_contact():
    stripes, gates = model(NAND2)
    nrow = [s for s in stripes if s[0] == "N"]
    prow = [s for s in stripes if s[0] == "P"]
    # One island a row: three stripes for two devices, no diffusion break.
    assert len(nrow) == 3 and len(prow) == 3
    middle = [s for s in nrow if s[2] == "n1"]
    assert len(middle) == 1 and middle[0][3] == "0" and middle[0][4] == "2", middle
    # Every other stripe is contacted.
    assert all(s[3] == "1" for s in stripes if s[2] != "n1")


def test_shared_gate_nets_are_aligned_between_the_rows():
    _, gates = model(NAND2)
    x = {}
    for row, gx, net in gates:
        x.setdefault(net, {})[row] = float(gx)
    for net in ("A", "B"):
        assert x[net]["N"] == pytest.approx(x[net]["P"], abs=1e-9), f"gate {net} not aligned: {x[net]}"


def test_a_given_order_is_kept():
    out = tcl(LOAD + f"set devs {{{NAND2}}}; puts [row::orders $devs {{nmos {{MN1 MN0:f}} pmos {{MP0 MP1:f}}}}]")
    assert out == "{{{MN1 0} {MN0 1}} {{MP0 0} {MP1 1}}}"


def test_buffer_stages_share_the_rail_stripe():
    buf = ("MN0 {kind nmos g A s VSS d mid l 0.13 nf 1 wf 0.64} MN1 {kind nmos g mid s VSS d Y l 0.13 nf 2 wf 0.74} "
           "MP0 {kind pmos g A s VDD d mid l 0.13 nf 1 wf 1.0} MP1 {kind pmos g mid s VDD d Y l 0.13 nf 2 wf 1.12}")
    stripes, _ = model(buf, pins="A Y")
    shared = [s for s in stripes if s[4] == "2"]
    assert {s[2] for s in shared} == {"VSS", "VDD"}, shared


@pytest.mark.parametrize("bad, message", [
    ("MN0 {kind nmos g A s VSS d Y l 0.13 nf 1 wf 0.74} MP0 {kind pmos g X s VDD d Y l 0.13 nf 1 wf 1.12}",
     "net X is only a gate"),
    ("MN0 {kind nmos g A s VDD d Y l 0.13 nf 1 wf 0.74} MP0 {kind pmos g A s VDD d Y l 0.13 nf 1 wf 1.12}",
     "NMOS stripe on VDD"),
])
def test_topology_errors_name_the_fault(bad, message):
    proc = subprocess.run(["tclsh"], input=LOAD + f"""
        set devs {{{bad}}}
        set o [lindex [row::orders $devs {{}}] 0]
        if {{[catch {{row::model $devs $o {{A Y}} {{N VSS P VDD}}}} msg]}} {{ puts "ERR $msg" }}""",
                          capture_output=True, text=True, cwd=ROOT)
    assert "ERR" in proc.stdout and message in proc.stdout, proc.stdout + proc.stderr


def test_cell_file_device_missing_from_the_spec_is_named(tmp_path):
    import cellflow
    d = tmp_path / "thr_wide_probe"
    shutil.copytree(ROOT / "tests/cases/cells/thr_wide_probe", d)
    gen = d / "thr_wide_probe.tcl"
    gen.write_text(gen.read_text().replace("MP0 {g A s VDD d Y}", "MP0 {g A s VDD d Y}\n        MP9 {g A s VDD d Y}"))
    with pytest.raises(RuntimeError, match=r"thr_wide_probe.tcl: row: device MP9 is not in the spec's devices"):
        cellflow.build_layout("thr_wide_probe", wide_sizes(), tmp_path / "x.gds", celldir=d)


def test_latch_up_reach_comes_from_the_kit_rule():
    src = (ROOT / "flow/gen/row.tcl").read_text()
    assert "rules::um LU.d" in src
    assert not re.search(r"reach\s+[\d.]+", src)


# ---------------------------------------------------------------- built and signed off
WIDE = ROOT / "tests/cases/cells/thr_wide_probe"


def wide_sizes() -> dict:
    out = subprocess.run(["tclsh", str(ROOT / "flow/spec.tcl"), str(WIDE / "thr_wide_probe.spec.tcl")],
                         capture_output=True, text=True, check=True).stdout
    return json.loads(out)["chosen"]


@pytest.fixture(scope="module")
def wide(tmp_path_factory):
    """The fixture cell wider than twice LU.d, built, and built again by a copy of the
    repository with tests/faults/row_no_ties.patch applied (its tie columns left out)."""
    import cellflow
    import signoff
    from planted import flow_call, patched_copy
    run = ROOT / "build/test_row_generator"
    shutil.rmtree(run, ignore_errors=True)
    gds = run / "good" / "thr_wide_probe.gds"
    width = cellflow.build_layout("thr_wide_probe", wide_sizes(), gds, celldir=WIDE)
    res = {"good": {"width": width, "log": (gds.parent / "thr_wide_probe.magic.out").read_text(),
                    "drc": signoff.drc(gds, "thr_wide_probe", gds.parent / "drc")}}
    copy = patched_copy("row_no_ties", run / "copy")
    bad = run / "no_ties" / "thr_wide_probe.gds"
    flow_call(copy, f"import cellflow, json; print(json.dumps(cellflow.build_layout('thr_wide_probe', "
                    f"{wide_sizes()!r}, {str(bad)!r}, celldir={str(copy / WIDE.relative_to(ROOT))!r}, "
                    f"plan_dir={str(ROOT / 'build' / 'plans' / 'thr_wide_probe')!r})))")
    res["no_ties"] = {"drc": signoff.drc(bad, "thr_wide_probe", bad.parent / "drc")}
    return res


def test_wide_cell_is_wider_than_the_template_contacts_reach(wide):
    """Wider than the left ntap contact and the ring's corners reach (LU.d along the tie
    diffusion): without further contacts both tie strips would break LU.d."""
    reach = float(tcl("source flow/rules.tcl; puts [rules::um LU.d]"))
    corner_reach = float(tcl("source flow/rules.tcl; source template/thr_template.tcl; "
                             "puts [expr {[rules::um LU.d] - $tpl::ptap_top_y - $tpl::ptap_w / 2.0}]"))
    assert wide["good"]["width"] > reach + 1.0 and wide["good"]["width"] > 2 * corner_reach


def test_wide_cell_ties_meet_every_latch_up_rule(wide):
    ties = re.search(r"ties ntap \{?([\d. ]*)\}? ptap", wide["good"]["log"])
    assert ties and ties.group(1).split(), "the generator placed no tie column in a cell wider than LU.d"
    drc = wide["good"]["drc"]
    assert drc["clean"], f"DRC of the wide cell: {drc['violations']}"


def test_wide_cell_without_its_ties_fails_latch_up(wide):
    """tests/faults/row_no_ties.patch: the same cell with its tie columns left out must fail LU.d."""
    v = wide["no_ties"]["drc"]["violations"]
    assert any(rule.startswith("LU.") for rule in v), f"no latch-up violation without ties: {v}"


def test_plan_cache_replays_exactly_what_a_search_finds(tmp_path):
    """A build that finds its plan in the cache writes the same layout as one that searched."""
    import cellflow
    spec = cellflow.load_spec("thr_tdc_dly")
    a = tmp_path / "searched/thr_tdc_dly.gds"
    b = tmp_path / "cached/thr_tdc_dly.gds"
    cellflow.build_layout("thr_tdc_dly", spec["chosen"], a, plan_dir=tmp_path / "plans")
    assert len(list((tmp_path / "plans").glob("*.plan"))) == 1
    cellflow.build_layout("thr_tdc_dly", spec["chosen"], b, plan_dir=tmp_path / "plans")
    # Same geometry on every layer (the generated device cells' names differ from run to run).
    script = (f"import klayout.db as db\n"
              f"la, lb = db.Layout(), db.Layout(); la.read('{a}'); lb.read('{b}')\n"
              f"ta, tb = la.cell('thr_tdc_dly'), lb.cell('thr_tdc_dly')\n"
              f"bad = []\n"
              f"for li in la.layer_indexes():\n"
              f"    info = la.get_info(li); lj = lb.find_layer(info)\n"
              f"    ra = db.Region(ta.begin_shapes_rec(li)); rb = db.Region() if lj is None else db.Region(tb.begin_shapes_rec(lj))\n"
              f"    if not (ra ^ rb).is_empty(): bad.append(str(info))\n"
              f"print('DIFF', bad)\n")
    import kit
    out = subprocess.run([str(kit.klayout_python()), "-c", script], capture_output=True, text=True)
    assert "DIFF []" in out.stdout, out.stdout + out.stderr


def test_inverters_lose_nothing_to_the_row_generator():
    """thr_inv_x1 and thr_inv_x4, regenerated through the row generator, are no worse
    beside their kit cells than the hand-placed layouts were (committed numbers)."""
    before = json.loads((ROOT / "tests/cases/inverters_before_row_generator.json").read_text())["figures"]
    for cell, rows in before.items():
        md = (FRESH / "reports" / f"{cell}.md").read_text()
        now = {}
        for m in re.finditer(r"^\| (mos_\w+) \| (\S+ fF|FO4) \| (tpLH|tpHL|energy/transition) \((?:ps|fJ)\) \| "
                             r"([\d.]+) \| ([\d.]+) \| ([\d.]+) \|", md, re.M):
            corner, load, fig, ours, kit, ratio = m.groups()
            key = {"tpLH": "tplh_ps", "tpHL": "tphl_ps", "energy/transition": "energy_fj"}[fig]
            now[f"{corner}.{'fo4' if load == 'FO4' else 'target'}.{key}"] = (float(ours), float(kit))
        assert set(now) == set(rows), f"{cell}: figures {sorted(set(rows) ^ set(now))} missing"
        worse = {k: (now[k][0], r["ours"]) for k, r in rows.items()
                 if now[k][1] != r["kit"] or now[k][0] > r["ours"]}
        assert not worse, f"{cell}: worse than the hand-placed layout (now, before): {worse}"


def test_size_off_the_grid_a_finger_is_named(tmp_path):
    """2.08 um over three fingers is 0.6933 um a finger, off the kit's 5 nm grid: the build
    stops naming the spec field rather than drawing a device LVS would not match."""
    import cellflow
    sizes = dict(cellflow.load_spec("thr_buf_x8")["chosen"], MN0=2.08)
    with pytest.raises(RuntimeError, match=r"thr_buf_x8.spec.tcl: device MN0 w = 2.08 over 3 fingers is off the kit's grid"):
        cellflow.build_layout("thr_buf_x8", sizes, tmp_path / "x.gds")


def test_width_the_device_generator_rounds_is_named(tmp_path):
    """8.28 um over eight fingers is 1.035 um a finger: on the kit's 5 nm grid, but Magic's
    generator draws 1.04 um, a device LVS would not match. The build stops naming it; the
    neighbouring 8.32 um (1.04 um a finger) builds."""
    import cellflow
    chosen = cellflow.load_spec("thr_buf_x8")["chosen"]
    with pytest.raises(RuntimeError, match=r"drew w = 1\.040 um a finger for the 1\.035 um asked"):
        cellflow.build_layout("thr_buf_x8", dict(chosen, MP1=8.28), tmp_path / "x.gds")
    assert cellflow.build_layout("thr_buf_x8", dict(chosen, MP1=8.32), tmp_path / "y.gds") > 0


# ---------------------------------------------------------------- dense cells (the PFD's)
# Two inverters side by side with a tie gap between them: A->m in the first, m->Y in the second.
TWO_INV = ("MN0 {kind nmos g A s VSS d m l 0.13 nf 1 wf 0.74} MP0 {kind pmos g A s VDD d m l 0.13 nf 1 wf 1.12} "
           "MN1 {kind nmos g m s VSS d Y l 0.13 nf 1 wf 0.74} MP1 {kind pmos g m s VDD d Y l 0.13 nf 1 wf 1.12}")


def dense_facts(given: str, pins="A Y", inputs="A"):
    """Stripes, gates, tie gaps and ties of TWO_INV under a given order with the dense-cell
    options (tie, spread), as row::cell sets them up."""
    script = LOAD + f"""
        set devs {{{TWO_INV}}}
        set given {{{given}}}
        set devnets [dict map {{n d}} $devs {{dict filter $d key g s d}}]
        set row::relax [row::relax_nets $given $devnets {{{pins}}}]
        set row::ongrid [expr {{[llength $row::relax] ? {{{inputs}}} : {{}}}}]
        set o [lindex [row::orders $devs $given] 0]
        set m [row::model $devs $o {{{pins}}} {{N VSS P VDD}}]
        foreach s [dict get $m stripes] {{ puts "stripe [dict get $s row] [dict get $s x] [dict get $s net]" }}
        dict for {{d gr}} [dict get $m groups] {{ puts "gate [dict get $gr row] [lindex [dict get $gr fingers] 0] [dict get $gr net]" }}
        puts "gaps [dict get $m gaps N] | [dict get $m gaps P]"
        puts "ties [row::choose_ties $m 7.2]"
        puts "relax $row::relax"
        puts "clear [expr {{max([row::G m1w] / 2.0 + [row::G m1s] + [row::G pad_m1_half], [row::G m2w] / 2.0 + [row::G m2s] + [row::G v1_m2_end])}}]"
        puts "m2grid $tpl::m2_track_x0 $tpl::site_w"
    """
    out = tcl(script)
    facts = {"stripe": [], "gate": []}
    for line in out.splitlines():
        k, _, rest = line.partition(" ")
        if k in ("stripe", "gate"):
            facts[k].append(rest.split())
        else:
            facts[k] = rest
    return facts


def test_a_tie_gap_is_wide_enough_for_a_tie_column_and_carries_the_ties():
    f = dense_facts("nmos {MN0:f tie MN1} pmos {MP0:f tie MP1}")
    gn, gp = (part.split() for part in f["gaps"].split("|"))
    assert gn == gp and len(gn) == 1, f["gaps"]
    x = float(gn[0])
    # The gap's neighbours: stripes a wire and two spaces (and the stripes' own Metal1) away.
    xs = sorted(float(s[1]) for s in f["stripe"] if s[0] == "N")
    left = max(v for v in xs if v < x)
    right = min(v for v in xs if v > x)
    need = tcl(LOAD + "puts [expr {2 * [row::G stripe_half] + 2 * [row::G m1s] + [row::G m1w]}]")
    assert right - left >= float(need) - 1e-6
    # With a gap in both rows, the ties go there and nowhere else.
    m = re.fullmatch(r"ntap \{?([^{}]*)\}? ptap \{?([^{}]*)\}?", f["ties"])
    assert m, f["ties"]
    ntap, ptap = (g.split() for g in m.groups())
    assert ntap and all(abs(float(v) - x) < 1e-6 for v in ntap + ptap), f["ties"]


def test_a_tie_gap_between_no_devices_is_refused():
    out = tcl(LOAD + f"set devs {{{TWO_INV}}}; catch {{row::items $devs {{{{tie 0}} {{MN0 0}}}}}} msg; puts $msg")
    assert "tie gap must follow a device of the row" in out, out


def test_a_trailing_tie_gap_takes_the_ntap_ties_of_a_row_without_vdd_stripes():
    """A PMOS row whose sources are not on VDD (a second supply's) ties its well in a gap
    after its last device: the ntap ties go there."""
    f = dense_facts("nmos {MN0:f MN1} pmos {MP0:f MP1 tie}")
    gp = f["gaps"].split("|")[1].split()
    assert len(gp) == 1, f["gaps"]
    x = float(gp[0])
    assert x > max(float(s[1]) for s in f["stripe"] if s[0] == "P")
    ntap = re.search(r"ntap \{?([^{}]*?)\}? ptap", f["ties"]).group(1).split()
    assert ntap and all(abs(float(v) - x) < 1e-6 for v in ntap), f["ties"]


DCO_DEVS = ("MP0 {kind pmos g IN s VDDA d OUT l 0.13 nf 1 wf 1.2} MN0 {kind nmos g IN s ns d OUT l 0.13 nf 1 wf 0.84} "
            "MN1 {kind nmos g T0 s VSS d ns l 0.13 nf 1 wf 0.3} MN2 {kind nmos g T1 s VSS d ns l 0.13 nf 1 wf 0.3}")


def test_a_second_supply_is_stacked_not_routed():
    """A power pin other than VDD (VDDA) is no routed net: its PMOS stripes are contacted and
    carry the stack to the template's Metal3 track (Via1, a Metal2 pad of the minimum area,
    Via2), and an NMOS stripe on it is refused."""
    out = tcl(LOAD + f"""
        set devs {{{DCO_DEVS}}}
        set row::m3nets VDDA
        set o [lindex [row::orders $devs {{}}] 0]
        set m [row::model $devs $o {{IN OUT T0 T1}} {{N VSS P VDD}}]
        puts "routed [dict get $m routed]"
        foreach s [dict get $m stripes] {{
            if {{[dict get $s m3]}} {{ puts "m3 [dict get $s contact] [row::m3_stack $s]" }}
        }}
        puts "area [row::G m2_area] y $tpl::m3_supply_y"
        set bad [dict replace $devs MN1 [dict replace [dict get $devs MN1] d VDDA]]
        set o [lindex [row::orders $bad {{}}] 0]
        if {{[catch {{row::model $bad $o {{IN OUT T0 T1}} {{N VSS P VDD}}}} msg]}} {{ puts "ERR $msg" }}""")
    lines = out.splitlines()
    assert "VDDA" not in lines[0].split()[1:], lines[0]
    stacks = [ln for ln in lines if ln.startswith("m3 ")]
    assert stacks and all(ln.startswith("m3 1 ") for ln in stacks), stacks
    area, y = (float(v) for v in re.search(r"area (\S+) y (\S+)", out).groups())
    for ln in stacks:
        shapes = re.findall(r"\{?(m1|via1|m2|via2) (\S+) (\S+) (\S+) (\S+) VDDA\}?", ln)
        assert [sh[0] for sh in shapes] == ["m1", "via1", "m2", "via2"], ln
        for layer, x1, y1, x2, y2 in shapes:
            assert float(y1) < y < float(y2), ln
            if layer == "m2":
                assert (float(x2) - float(x1)) * (float(y2) - float(y1)) >= area - 1e-9, ln
    assert any(ln.startswith("ERR") and "a Metal3 supply reaches PMOS sources alone" in ln for ln in lines), out


def test_spread_keeps_signal_stripes_a_column_away_and_rails_at_the_contacted_pitch():
    dense = dense_facts("nmos {MN0:f MN1} pmos {MP0:f MP1} spread 1")
    plain = dense_facts("nmos {MN0:f MN1} pmos {MP0:f MP1}")
    assert set(dense["relax"].split()) == {"A", "m", "Y"}
    clear = float(dense["clear"])
    for f, relaxed in ((dense, True), (plain, False)):
        gates = {(g[0], g[2]): float(g[1]) for g in f["gate"]}
        for row, x, net in f["stripe"]:
            near = min(abs(float(x) - gx) for (r, _), gx in gates.items() if r == row)
            if net in ("VSS", "VDD") or not relaxed:
                assert near < clear - 1e-6, (row, x, net)
            else:
                assert near >= clear - 1e-6, (row, x, net, near, clear)


def test_spread_puts_input_pin_gates_on_metal2_tracks():
    f = dense_facts("nmos {MN0:f MN1} pmos {MP0:f MP1} spread 1")
    x0, pitch = (float(v) for v in f["m2grid"].split())
    for row, x, net in f["gate"]:
        if net == "A":
            k = (float(x) - x0) / pitch
            assert abs(k - round(k)) < 1e-6, (row, x)
