# Placement check by edge classes

Written by `make` (flow/abut/report.tcl) from build/abut_edges/edges.json (flow/abut/edges.tcl library: each cell's own check, run in its sign-off, and the class pairs), build/edge_classes/pairs/placements.json and build/abut_kit/placements.json (the kit's reference cells, flow/abut/placements.tcl). Specification, section 3.7: a cell is DRC clean beside any legal neighbour, abutted, in flipped rows sharing a rail, at any SITE offset (diagonal neighbours across a shared rail included), with or without fillers in the gaps.

Verdict: clean.

## Edge classes

The template fixes every edge (section 3). Its edge classes, drawn as cells by the template's own procs (flow/abut/classes.tcl): `plain`, `vdda` (plain: rails, ptap ring, NWell with its ntap strip and strap, pSD; vdda: plain and the Metal3 supply track of section 3.8). Each edge of every cell (left, right, bottom, top) must equal a class drawn at the cell's width in every layer's band: from half the layer's reach inside the edge to everything past it. A cell keeps its own shapes half a rule off its edges, so two cells' own shapes stand a whole rule apart; what lies nearer is the template's. A layer's reach is the largest of the rules named below, read from the kit's rule table (sg13g2_tech_default.json).

| layer | reach (um) | band depth (um) | rules |
|---|---|---|---|
| NWell | 0.62 | 0.31 | NW.b 0.62, NW.c 0.31, NW.d 0.31, NW.e 0.24, NW.f 0.24 |
| Activ | 0.31 | 0.155 | Act.b 0.21, Gat.d 0.07, Cnt.e 0.14, NW.c 0.31, NW.d 0.31, NW.e 0.24, NW.f 0.24, pSD.c 0.18, pSD.d 0.18 |
| pSD | 0.31 | 0.155 | pSD.b 0.31, pSD.c 0.18, pSD.d 0.18, pSD.i 0.3 |
| GatPoly | 0.25 | 0.125 | Gat.b 0.18, Gat.b1 0.25, Gat.d 0.07, Gat.e 0.09, Cnt.d 0.07, Cnt.e 0.14 |
| Cont | 0.2 | 0.1 | Cnt.b 0.18, Cnt.b1 0.2, Cnt.e 0.14, Cnt.g1 0.09 |
| Metal1 | 0.18 | 0.09 | M1.b 0.18 |
| Via1 | 0.29 | 0.145 | V1.b 0.22, V1.b1 0.29 |
| Metal2 | 0.21 | 0.105 | Mn.b 0.21 |
| Via2 | 0.29 | 0.145 | Vn.b 0.22, Vn.b1 0.29 |
| Metal3 | 0.21 | 0.105 | Mn.b 0.21 |

A cell's own shape wider than a wide-metal rule's width keeps that rule less half the narrow space from every edge: Metal1 (M1.e, wider than 0.3 um: 0.13 um); Metal2 (Mn.e, wider than 0.39 um: 0.135 um); Metal3 (Mn.e, wider than 0.39 um: 0.135 um).

## Each cell

In each cell's sign-off (flow/abut/edges.tcl cell, one DRC run of the kit's run_drc.py, --no_density, extra rules on, flat): its bands, the cell alone, and the cell beside each class it may meet (plain, and another class where the cell draws a layer that class adds): abutted either side, stacked and diagonal across each rail at dx -2 .. +1 with nothing else around, and surrounded (the class on both sides in its row and filling the flipped rows above and below, at every SITE offset). The cell's shapes deeper than its bands meet only a neighbour's template shapes, which a class cell holds.

| cell | SITEs | left | right | bottom | top | alone | beside: configurations | failing |
|---|---|---|---|---|---|---|---|---|
| thr_buf_x2 | 7 | plain | plain | plain | plain | clean | 96 | 0 |
| thr_buf_x8 | 16 | plain | plain | plain | plain | clean | 96 | 0 |
| thr_dco_stage | 16 | vdda | vdda | plain | plain | clean | 192 | 0 |
| thr_decap | 10 | plain | plain | plain | plain | clean | 96 | 0 |
| thr_fill_1 | 1 | plain | plain | plain | plain | clean | 80 | 0 |
| thr_fill_2 | 2 | plain | plain | plain | plain | clean | 96 | 0 |
| thr_fill_4 | 4 | plain | plain | plain | plain | clean | 96 | 0 |
| thr_inv_x1 | 4 | plain | plain | plain | plain | clean | 96 | 0 |
| thr_inv_x4 | 7 | plain | plain | plain | plain | clean | 96 | 0 |
| thr_nand2_x1 | 6 | plain | plain | plain | plain | clean | 96 | 0 |
| thr_pfd | 33 | plain | plain | plain | plain | clean | 96 | 0 |
| thr_tap | 2 | plain | plain | plain | plain | clean | 96 | 0 |
| thr_tdc_dly | 4 | plain | plain | plain | plain | clean | 96 | 0 |
| thr_tiehi | 7 | plain | plain | plain | plain | clean | 96 | 0 |
| thr_tielo | 6 | plain | plain | plain | plain | clean | 96 | 0 |

## Every pair of classes

Class cells: `thr_edge_plain_1`, `thr_edge_plain_4`, `thr_edge_vdda_4`; fillers, plain class cells: `thr_edge_plain_4`, `thr_edge_plain_2`, `thr_edge_plain_1`. Every ordered pair of cells (A, B), each cell with itself too, in every orientation pair (A N or FN; B N or FN, which the flipped row turns into FS or S), each configuration in its own tile 3.0 um from every other; every marker of the DRC run is mapped to the tile that holds it. Diagonal offsets dx: B's left edge at A's right edge plus dx SITEs (negative: overlapping A's span), bare at -2, -1, 0, +1, filled (fillers the widest first, both rows from the leftmost to the rightmost edge of the pair) at -2, -1, 0, +1, +2, +3; row gaps of 1, 2, 3 SITEs filled. An offset whose overlap exceeds either cell's width does not exist.

| kind | what | ours: configurations | clean | failing | not built | kit: configurations | clean | failing | not built |
|---|---|---|---|---|---|---|---|---|---|
| row_abut | B abutted right of A in one row | 36 | 36 | 0 | 0 | 36 | 36 | 0 | 0 |
| row_fill | B 1, 2 or 3 SITEs right of A, the gap filled | 108 | 108 | 0 | 0 | 108 | 108 | 0 | 0 |
| vdd_stack | B in the flipped row above (sharing VDD), at A's x | 36 | 36 | 0 | 0 | 36 | 36 | 0 | 0 |
| vss_stack | B in the flipped row below (sharing VSS), at A's x | 36 | 36 | 0 | 0 | 36 | 36 | 0 | 0 |
| vdd_diag_bare | B diagonal across VDD, nothing else around | 124 | 124 | 0 | 0 | 144 | 144 | 0 | 0 |
| vss_diag_bare | B diagonal across VSS, nothing else around | 124 | 124 | 0 | 0 | 144 | 144 | 0 | 0 |
| vdd_diag_fill | B diagonal across VDD, both rows filled | 196 | 196 | 0 | 0 | 216 | 216 | 0 | 0 |
| vss_diag_fill | B diagonal across VSS, both rows filled | 196 | 196 | 0 | 0 | 216 | 216 | 0 | 0 |
| all | | 856 | 856 | 0 | 0 | 936 | 936 | 0 | 0 |

## The class pairs

Cells: `thr_edge_plain_1`, `thr_edge_plain_4`, `thr_edge_vdda_4`; fillers: `thr_edge_plain_4`, `thr_edge_plain_2`, `thr_edge_plain_1`; SITE 0.480 um, rows 5.040 um high.

Verdict: clean: 856 configurations, no marker.

DRC: one run of the kit's run_drc.py (--no_density, extra rules on, --run_mode=flat, --mp=1) over 675 placed cells in 178 tiles (its run time in the JSON). Of configurations that are each other's mirror image (about either axis) one is drawn and each gets its verdict: 178 of 856 drawn.

## The kit's cells (reference)

Cells: `sg13g2_inv_1`, `sg13g2_buf_1`, `sg13g2_nand2_1`; fillers: `sg13g2_fill_4`, `sg13g2_fill_2`, `sg13g2_fill_1`; SITE 0.480 um, rows 3.780 um high.

Verdict: clean: 936 configurations, no marker.

DRC: one run of the kit's run_drc.py (--no_density, extra rules on, --run_mode=flat, --mp=1) over 2024 placed cells in 536 tiles (its run time in the JSON). Of configurations that are each other's mirror image (about either axis) one is drawn and each gets its verdict: 536 of 936 drawn.

