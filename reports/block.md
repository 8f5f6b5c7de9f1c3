# Routed block: thr_chain

`in` -> thr_buf_x2 -> thr_nand2_x1 (B from thr_tiehi) -> thr_tdc_dly -> 3 x thr_inv_x1 -> thr_inv_x4 -> thr_buf_x8 -> `out`; thr_tielo -> `lo`; `ref_clk`, `fb_clk` -> thr_pfd -> `up`, `dn` (block/thr_chain.v), placed and routed with plain
OpenROAD from the kit's tech LEF and lib/thrumline.lef; GDS by KLayout from the DEF with
build/lib/thrumline.gds merged in. Written by flow/block/run.py; figures in build/block/block.json.

## Placement and routing

| figure | value |
|---|---|
| cells: thr_buf_x2 | 1 |
| cells: thr_buf_x8 | 1 |
| cells: thr_inv_x1 | 3 |
| cells: thr_inv_x4 | 1 |
| cells: thr_nand2_x1 | 1 |
| cells: thr_pfd | 1 |
| cells: thr_tdc_dly | 1 |
| cells: thr_tiehi | 1 |
| cells: thr_tielo | 1 |
| taps inserted (tapcell, thr_tap, at most LU.b apart) | 0 |
| die | 24 x 30.24 um = 725.76 um2 |
| core | 19.2 x 20.16 um = 387.072 um2 |
| cell area | 239.501 um2 |
| utilisation (cell area / core area) | 61.9 % |
| rows | 4 on SITE ThrumSite, on the 0.48 x 0.42 grid: yes |
| Metal1 followpins | 5, width 0.44 um (template rail_w 0.44) |
| one-site gaps between cells | 0 |
| detailed-route violations | 0 |

## Sign-off (the kit's KLayout decks)

| check | verdict |
|---|---|
| DRC, full deck with extra rules, routed GDS | clean |
| LVS (deep, top ports checked) against the block CDL | match |
| LVS of the planted fault (u3: nets on A and Y swapped) | mismatch (caught) |
| LVS of the filled GDS | match |
| DRC of the filled GDS, non-density rules | clean |

## Density after fill

Fill: the kit's filler macros (libs.tech/klayout/tech/macros/sg13g2_filler_ActGatP, _Metal, _TopMetal.lym), run in KLayout on the routed GDS; fill region the die, marked by an EdgeSeal (39/0) ring drawn around it for the fill and removed after (the block carries no EdgeSeal). Fill shapes Activ 4, GatPoly 4, Metal1 18, Metal2 14, Metal3 24, Metal4 21, Metal5 20, TopMetal1 4, TopMetal2 4.
Chip area for density: layout extent, 725.76 um2. Window rules (AFil.g2/g3, MnFil.h/k): measured over the worst window of the deck's grid clipped to the block; a block smaller than one window is its own window. The kit deck keeps only failing windows that lie inside the chip, so it cannot flag a window rule on a block smaller than the window: its silence there is not a pass, and the measured figure is the one judged.

| rule | layer | required | measured | met | flagged by the kit deck |
|---|---|---|---|---|---|
| AFil.g | Activ | >= 35 % | 19.267 % | no | yes |
| AFil.g1 | Activ | <= 55 % | 19.267 % | yes | no |
| AFil.g2 | Activ | >= 25 % | 19.267 % | no | no (window larger than the block) |
| AFil.g3 | Activ | <= 65 % | 19.267 % | yes | no (window larger than the block) |
| GFil.g | GatPoly | >= 15 % | 6.704 % | no | yes |
| M1.j | Metal1 | >= 35 % | 15.591 % | no | yes |
| M1.k | Metal1 | <= 60 % | 15.591 % | yes | no |
| M2.j | Metal2 | >= 35 % | 17.720 % | no | yes |
| M3.j | Metal3 | >= 35 % | 28.379 % | no | yes |
| M4.j | Metal4 | >= 35 % | 31.634 % | no | yes |
| M5.j | Metal5 | >= 35 % | 44.092 % | yes | no |
| M2.k | Metal2 | <= 60 % | 17.720 % | yes | no |
| M3.k | Metal3 | <= 60 % | 28.379 % | yes | no |
| M4.k | Metal4 | <= 60 % | 31.634 % | yes | no |
| M5.k | Metal5 | <= 60 % | 44.092 % | yes | no |
| M1Fil.h | Metal1 | >= 25 % | 15.591 % | no | no (window larger than the block) |
| M2Fil.h | Metal2 | >= 25 % | 17.720 % | no | no (window larger than the block) |
| M3Fil.h | Metal3 | >= 25 % | 28.379 % | yes | no (window larger than the block) |
| M4Fil.h | Metal4 | >= 25 % | 31.634 % | yes | no (window larger than the block) |
| M5Fil.h | Metal5 | >= 25 % | 44.092 % | yes | no (window larger than the block) |
| M1Fil.k | Metal1 | <= 75 % | 15.591 % | yes | no (window larger than the block) |
| M2Fil.k | Metal2 | <= 75 % | 17.720 % | yes | no (window larger than the block) |
| M3Fil.k | Metal3 | <= 75 % | 28.379 % | yes | no (window larger than the block) |
| M4Fil.k | Metal4 | <= 75 % | 31.634 % | yes | no (window larger than the block) |
| M5Fil.k | Metal5 | <= 75 % | 44.092 % | yes | no (window larger than the block) |
| TM1.c | TopMetal1 | >= 25 % | 27.557 % | yes | no |
| TM1.d | TopMetal1 | <= 70 % | 27.557 % | yes | no |
| TM2.c | TopMetal2 | >= 25 % | 27.557 % | yes | no |
| TM2.d | TopMetal2 | <= 70 % | 27.557 % | yes | no |
| LBE.i | LBE | <= 20 % | 0.000 % | yes | no |

## Chain delay

mos_tt, 27 C, VDD 1.2 V, input 20-80 % 84 ps, 16 fF on out, rising edge on in (50 %-50 %).

| chain | out | delay |
|---|---|---|
| post-route (Magic C extraction of the routed GDS) | rises (0.000 -> 1.200 V) | 482.2 ps |
| cell level (cells' own extracted netlists, no routing): sum of stage delays | rises | 424.0 ps |
| ratio post-route / cell-level sum | | 1.137 |

Stage delays, cell level (ps): 97.3, 45.7, 39.2, 34.0, 33.2, 54.6, 40.9, 79.0.

Tie outputs on ports, post-route, at the end of the run: `lo` (thr_tielo, logic 0) 0.000 V.

Capacitance the routing adds per signal net (top-level C of the extracted block, fF; a name INST/a_X_Y# is a cell's internal node, coupled to the routing that passes over the cell): dn 1.058, fb_clk 2.073, in 2.784, lo 2.313, out 1.919, ref_clk 2.214, thr_buf_x2_0/Y 3.192, thr_buf_x2_0/a_72_96# 0.299, thr_buf_x8_0/a_234_96# 0.604, thr_inv_x1_0/A 2.778, thr_inv_x1_1/A 1.220, thr_inv_x1_2/A 0.082, thr_inv_x4_0/A 0.908, thr_inv_x4_0/Y 2.356, thr_nand2_x1_0/a_166_96# 0.002, thr_pfd_0/a_1463_96# 0.006, thr_pfd_0/a_163_254# 0.449, thr_pfd_0/a_1902_582# 0.052, thr_pfd_0/a_2200_254# 0.128, thr_pfd_0/a_2243_96# 0.006, thr_pfd_0/a_2557_656# 0.008, thr_pfd_0/a_2758_254# 0.069, thr_pfd_0/a_308_656# 0.013, thr_pfd_0/a_308_96# 0.205, thr_pfd_0/a_637_96# 0.008, thr_pfd_0/a_72_96# 0.219, thr_pfd_0/a_881_96# 0.056, thr_tdc_dly_0/A 2.289, thr_tiehi_0/L_HI 1.607, thr_tiehi_0/a_166_656# 0.143, thr_tiehi_0/a_268_96# 0.077, thr_tiehi_0/a_72_96# 0.030, thr_tielo_0/a_140_60# 0.242, thr_tielo_0/a_242_582# 0.044, thr_tielo_0/a_336_96# 0.155, up 1.151.

## Phase-frequency detector

`ref_clk`, `fb_clk` -> thr_pfd (p0) -> `up`, `dn`, in the chain's runs: mos_tt, 27 C, VDD 1.2 V, clocks 20-80 % ref_clk 84 ps, fb_clk 84 ps, 2 fF on up, 2 fF on dn (block/thr_chain.spec.tcl). From 800 ps on (the chain settled), windows of 600 ps: both clocks rise (a PFD's state is unknown until both flip-flops have fired), fall; ref_clk rises with fb_clk low, then fb_clk (the reset); both fall; fb_clk rises with ref_clk low, then ref_clk. Rising edges, 50 %-50 %.

| edge | post-route | cell level (its own extracted netlist, no routing) | ratio post-route / cell level |
|---|---|---|---|
| `ref_clk` -> `up` (REF->UP) | 135.2 ps | 131.5 ps | 1.028 |
| `fb_clk` -> `dn` (FB->DN) | 139.6 ps | 135.7 ps | 1.028 |

Outputs before each measured edge and at the end of the run (the reset clears both), post-route: `up` 0.000, 0.000, 0.001 V; `dn` 0.000, 0.000, 0.002 V.
