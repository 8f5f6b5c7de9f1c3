"""Every setting of the routed blocks, in one place. Geometry is counted in grid units
(SITE widths in x, Metal1 tracks or rows in y) so that the die and the rows stay on the cell
grid; the grid numbers (site width, track pitch, rail width) are read from
template/thr_template.tcl with tclsh for our cells, and from the kit's LEF for the kit's
cells (kit_grid), never retyped here.

Two blocks are built by the same scripts (flow/block/run.py, pnr.tcl, stream.py): thr_chain
(make block; the module-level names below, CHAIN) and the TDC delay line thr_tdc_line (make
tdc_line; LINE, built once from our cells and once from the kit's, flow/block/tdc_line.py).
A block is a dict of its own: top, netlist, floorplan counts, tap master, fillers."""
import functools
import json
import math
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(HERE.parent))
import kit  # noqa: E402
import rules  # noqa: E402

TOP = "thr_chain"
NETLIST = ROOT / "block/thr_chain.v"
# The block's timing conditions (input edge, output load, SDC, corners): one file for STA and
# for the post-route ngspice bench.
TIMING_SPEC = "block/thr_chain.spec.tcl"

# Views the block is built from: the merged library only (its fresh copy, build/fresh/lib/).
VIEWS = {
    "tech_lef": lambda: kit.kit_dir() / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef",
    "lef": lambda: kit.fresh("lib/thrumline.lef"),
    "cdl": lambda: kit.fresh("lib/thrumline.cdl"),
    "gds": lambda: ROOT / "build/lib/thrumline.gds",
}
# Cell-level extracted netlists, for the cell-level delay sum.
CELL_SPICE = "build/{cell}/extract/{cell}.spice"

# Floorplan, in grid units.
# The DCO ring (the ring field of the timing spec) takes the bottom row: five thr_dco_stage
# abutted, 80 SITEs, from SITE 3 (past the left-hand strap) to SITE 83, before the right-hand
# strap centred on SITE CORE_SITES - 3 (STRAP_* below): the core is 90 SITEs wide, which leaves
# the ring 3.2 SITEs of room before that strap (flow/block/vdda.tcl stops the run if a strap
# crosses a stage).
CORE_SITES = 90          # core width in SITEs
# Rows of cells. Between the straps a row has 84 SITEs; the cells take 186: the ring 80 (the
# bottom row), thr_pfd 33, the chain and the ties 66, the ring's observing buffer 7, and
# the taps tapcell adds (rows longer than LU.b). Four rows, not the three the cells would fit
# in: on the 48 x 25.2 um die of three rows the kit's TopMetal filler reached 20.7 % (TM1.c,
# TM2.c: 25 %), on the 48 x 30.24 um die of four 34.4 % (first runs).
CORE_ROWS = 4
MARGIN_SITES = 5         # die edge to core, left and right, in SITEs
MARGIN_ROWS = 1          # die edge to core, bottom and top, in rows (IFP snaps the core to whole rows)

# Power: Metal1 followpins at the template's rail width; Metal2 straps to the die edge,
# which are the block's VDD/VSS pins.
STRAP_LAYER = "Metal2"
STRAP_W = 0.80           # strap width (um)
# One VDD strap one SITE in from the core's left edge and the VSS strap half a pitch on, three
# SITEs in from its right edge (as the TDC line's, line_block): detailed placement keeps cells
# from under a strap, and thr_buf_x8 (16 SITEs) found no place between the 20-SITE pairs of
# straps this block had (8 SITEs between two straps; DPL-0036, first run).
STRAP_OFFSET_SITES = 1   # first strap from the core's left edge
STRAP_PITCH_SITES = 2 * (CORE_SITES - 4)   # one VDD+VSS pair per this many SITEs

# Signals.
SIGNAL_LAYERS = "Metal2-Metal5"
PIN_HOR = "Metal3"
PIN_VER = "Metal4"
TAP_MASTER = "thr_tap"   # tapcell master; taps at most the latch-up distance LU.b apart ("": no taps)
# Every row filled to its ends by filler_placement (specification, section 8.5): the cells'
# NWell reaches half a SITE past their sides, so that two cells one SITE apart merge wells;
# two SITEs or more apart leave NWell closer than NW.b, and the fillers close those gaps.
# The fill cells, widest first, and the MOS decap where a block asks for it (DECAP).
FILLERS = ["thr_fill_4", "thr_fill_2", "thr_fill_1"]
DECAP = "thr_decap"
PLACE_DENSITY = 0.6      # global placement target density
SEED = 42                # detailed route seed (-or_seed)
THREADS = 2              # openroad threads (at most 3 cores for the whole run)

# Sign-off. The kit's run_drc.py in one process: its --mp runs each rule table in a process of
# its own, each reading the layout again; on the routed block that took 192 CPU-s against 48
# in one process, and longer on the clock too (193 s against 121 s on a busy machine).
DRC_MP = 1
CORNER = "mos_tt"

# thr_chain as a block dict (what pnr.tcl and the sign-off steps of run.py take).
CHAIN = {"top": TOP, "netlist": NETLIST, "core_sites": CORE_SITES, "core_rows": CORE_ROWS,
         "margin_sites": MARGIN_SITES, "margin_rows": MARGIN_ROWS, "tap_master": TAP_MASTER,
         "strap_pitch_sites": STRAP_PITCH_SITES, "strap_offset_sites": STRAP_OFFSET_SITES,
         # the decap too: the block holds every cell of the library (specification, section 8.5)
         "fillers": [DECAP] + FILLERS,
         # The PFD's pins on the top edge, so that the chain does not cross it (with every pin
         # free, on the four rows of 40 SITEs the block had before the ring, the PFD took a middle
         # row and the chain crossed it: 533.8 ps post-route against 476.6 ps, first run). On the
         # rows of 90 SITEs the PFD sits in the row above the ring's and the chain beside and
         # above it.
         # The DCO ring's ports on the bottom edge, under the ring's row (the bottom row): the
         # observing buffer then sits beside the ring, and its port wire and the trim wires run
         # no further than the ring's row
         "pin_sides": {"ref_clk": "top", "fb_clk": "top", "up": "top", "dn": "top",
                       "dco_out": "bottom", "dco_t0": "bottom", "dco_t1": "bottom", "dco_t2": "bottom"},
         # the DCO ring: placed, supplied and checked by the ring field of this timing spec
         # (flow/block/dco_ring.tcl pnr writes its OpenROAD settings, flow/block/vdda.tcl)
         "ring_spec": TIMING_SPEC}

# ---------------------------------------------------------------- the TDC delay line
# thr_tdc_line: 8 stages in one row. Its bench conditions (stage cell, reference cell, tap
# load, input edge, corners, targets) are in LINE_SPEC; here only how it is built.
LINE_SPEC = "block/thr_tdc_line.spec.tcl"
LINE = {"top": "thr_tdc_line", "netlist": ROOT / "block/thr_tdc_line.v",
        # one row, its width from the stage cell's (line_block)
        "core_rows": 1, "margin_sites": MARGIN_SITES, "margin_rows": MARGIN_ROWS,
        # No taps: every stage carries its own ties (each cell is DRC clean alone, LU.*
        # included); tapcell put its one tap of this row in the line's way (first run: stage
        # 8 was pushed between stages 3 and 4).
        "tap_master": "", "fillers": FILLERS,
        # Metal2 straps at the two ends of the row only (line_block). Detailed placement
        # keeps cells from under a strap, so straps inside the row would split the line
        # into groups with longer wires between them, an uneven tap load.
        "strap_offset_sites": 1,
        # in on the left edge, out on the right: the placer then orders the stages along the
        # row (with out free, it put stage 8 between stages 3 and 4, first run)
        "pin_sides": {"in": "left", "out": "right"}}
# The stages fill this much of the row between the straps. The placer keeps them in order
# only with room to spare: 8 x thr_inv_x1 in 40 SITEs with straps inside found no legal
# place; 8 x sg13g2_inv_1, 24 of 32 SITEs (75 %), put stage 8 between stages 5 and 6; 57 %
# and 74 % kept the order (first runs).
LINE_FILL = 0.6
# SITEs of the row that the straps take or leave outside them: 2 left of the VDD strap's
# far edge, 4 from the VSS strap's near edge to the row's end (pdngen wants the offset plus
# half a pitch plus the strap width inside the core).
LINE_STRAP_SITES = 6


def line_block(line: dict, stage_sites: int, stages: int) -> dict:
    """The line's block dict for a stage cell stage_sites wide: a row wide enough for the
    stages at LINE_FILL between the straps; VDD strap one SITE in from the left, the other
    net half a pitch on, three SITEs in from the right."""
    core = math.ceil(stages * stage_sites / LINE_FILL) + LINE_STRAP_SITES
    return {**line, "core_sites": core, "strap_pitch_sites": 2 * (core - 4)}


# The kit line: the kit's views (paths under the kit). The kit's cells carry their own
# substrate and well ties too (a lone sg13g2_inv_1 passes LU.a/LU.b). The gaps get the
# kit's filler cells (those of the ORFS platform's FILL_CELLS without the decaps, which
# would add devices): its cells' NWell reaches past their edges, and a two-site gap left
# NW.b violated (first run). Our line gets ours (FILLERS) for the same reason.
KIT_VIEWS = {
    "tech_lef": "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef",
    "lef": "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef",
    "cdl": "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl",
    "gds": "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds",
}
KIT_LINE = {**LINE, "fillers": ["sg13g2_fill_1", "sg13g2_fill_2", "sg13g2_fill_4",
                                                   "sg13g2_fill_8"]}


def template() -> dict:
    """site_w, track_pitch, rail_w, height and site name, read from the template by tclsh."""
    tpl = ROOT / "template/thr_template.tcl"
    script = (f"source {{{tpl}}}\n"
              "puts [list $tpl::site_w $tpl::track_pitch $tpl::rail_w [tpl::height] $tpl::site_name "
              "$tpl::m1_track_y0 $tpl::m2_track_x0]\n")
    proc = subprocess.run([kit.tool("TCLSH")], input=script, capture_output=True, text=True)
    if proc.returncode != 0:
        raise SystemExit(f"settings: tclsh could not read {tpl}: {proc.stderr.strip()}")
    site_w, pitch, rail_w, height, site, y0, x0 = proc.stdout.split()
    return {"site_w": float(site_w), "track_pitch": float(pitch), "rail_w": float(rail_w),
            "row_h": float(height), "site": site, "m1_track_y0": float(y0), "m2_track_x0": float(x0)}


@functools.lru_cache(maxsize=None)
def timing_spec() -> dict:
    """block/thr_chain.spec.tcl as checked by flow/block/block_spec.tcl (errors name the file,
    line and field)."""
    proc = subprocess.run([kit.tool("TCLSH"), str(HERE / "block_spec.tcl"), TIMING_SPEC], cwd=ROOT,
                          capture_output=True, text=True)
    if proc.returncode != 0:
        raise SystemExit(f"settings: {proc.stderr.strip()}")
    return json.loads(proc.stdout)


def bench() -> dict:
    """The post-route bench's input edge (20-80 %, ps) and load on out (fF), from the timing spec."""
    s = timing_spec()
    return {"slew_ps": float(s["input"]["transition_ps"]), "load_ff": float(s["output"]["load_ff"])}


def kit_grid(tech_lef: Path, cell_lef: Path, cell: str) -> dict:
    """The grid of the kit's cells, as template() gives ours: SITE (name, width, height) of
    cell in the kit's cell LEF, Metal1 (horizontal) and Metal2 (vertical) pitch and offset
    from the tech LEF, and the rail width: the height of the cell's VDD rectangle on
    Metal1 that spans the cell's width (its abutment rail)."""
    tech, lef = Path(tech_lef).read_text(), Path(cell_lef).read_text()

    def layer(name):
        m = re.search(rf"^LAYER {name}\b(.*?)^END {name}\b", tech, re.M | re.S)
        if not m:
            raise SystemExit(f"settings: {tech_lef}: no LAYER {name}")
        pitch, offset = re.search(r"PITCH\s+([\d.]+)", m.group(1)), re.search(r"OFFSET\s+([\d.]+)", m.group(1))
        return float(pitch.group(1)), float(offset.group(1)) if offset else 0.0

    macro = re.search(rf"^MACRO {re.escape(cell)}$(.*?)^END {re.escape(cell)}$", lef, re.M | re.S)
    if not macro:
        raise SystemExit(f"settings: {cell_lef}: no MACRO {cell}")
    site = re.search(r"^\s*SITE (\S+) ;", macro.group(1), re.M).group(1)
    sw, sh = map(float, re.search(rf"^SITE\s+{site}\b.*?SIZE\s+([\d.]+) BY ([\d.]+)", lef, re.M | re.S).groups())
    width = float(re.search(r"SIZE ([\d.]+) BY", macro.group(1)).group(1))
    vdd = re.search(r"PIN VDD\b(.*?)END VDD", macro.group(1), re.S).group(1)
    rails = [float(y1) - float(y0) for x0, y0, x1, y1 in
             re.findall(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", vdd)
             if float(x0) <= 0 and float(x1) >= width]
    if len(rails) != 1:
        raise SystemExit(f"settings: {cell_lef}: MACRO {cell} has {len(rails)} VDD rails across the cell, not 1")
    m1_pitch, m1_off = layer("Metal1")
    m2_pitch, m2_off = layer("Metal2")
    if abs(m2_pitch - sw) > 1e-9:
        raise SystemExit(f"settings: Metal2 pitch {m2_pitch} is not the SITE width {sw}: tracks would leave the grid")
    return {"site_w": sw, "track_pitch": m1_pitch, "rail_w": round(rails[0], 4), "row_h": sh, "site": site,
            "m1_track_y0": m1_off, "m2_track_x0": m2_off}


def floorplan(t: dict, block: dict = CHAIN) -> dict:
    """Die and core boxes (um) from the grid counts."""
    sx = t["site_w"]
    cx0, cy0 = block["margin_sites"] * sx, block["margin_rows"] * t["row_h"]
    cx1, cy1 = cx0 + block["core_sites"] * sx, cy0 + block["core_rows"] * t["row_h"]
    die = (0.0, 0.0, round(cx1 + cx0, 3), round(cy1 + cy0, 3))
    core = (round(cx0, 3), round(cy0, 3), round(cx1, 3), round(cy1, 3))
    return {"die": die, "core": core}


def tcl_settings(t: dict, views: dict, netlist: Path, out: Path, block: dict = CHAIN) -> str:
    """The settings as Tcl variables for the OpenROAD scripts (written beside the run)."""
    fp = floorplan(t, block)
    v = {
        "top": block["top"], "netlist": str(netlist), "tech_lef": str(views["tech_lef"]), "lef": str(views["lef"]),
        "cdl": str(views["cdl"]), "out": str(out),
        "site": t["site"], "site_w": t["site_w"], "track_pitch": t["track_pitch"], "rail_w": t["rail_w"],
        "m1_track_y0": t["m1_track_y0"], "m2_track_x0": t["m2_track_x0"],
        "die": " ".join(map(str, fp["die"])), "core": " ".join(map(str, fp["core"])),
        "strap_layer": STRAP_LAYER, "strap_w": STRAP_W,
        "strap_pitch": round(block["strap_pitch_sites"] * t["site_w"], 3),
        "strap_offset": round(block["strap_offset_sites"] * t["site_w"], 3),
        "signal_layers": SIGNAL_LAYERS, "pin_hor": PIN_HOR, "pin_ver": PIN_VER,
        "tap_master": block["tap_master"], "fillers": " ".join(block.get("fillers", [])),
        "pin_sides": " ".join(f"{pin} {side}" for pin, side in block.get("pin_sides", {}).items()), "tap_distance": rules.um("LU.b"), "place_density": block.get("place_density", PLACE_DENSITY), "seed": SEED, "threads": THREADS,
    }
    text = "".join(f"set cfg({k}) {{{val}}}\n" for k, val in v.items())
    if block.get("ring_spec"):
        proc = subprocess.run([kit.tool("TCLSH"), str(HERE / "dco_ring.tcl"), "pnr", block["ring_spec"]], cwd=ROOT,
                              capture_output=True, text=True)
        if proc.returncode != 0:
            raise SystemExit(f"settings: {proc.stderr.strip()}")
        text += proc.stdout
    return text
