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
| cells: thr_tap | 1 |
| cells: thr_tdc_dly | 1 |
| cells: thr_tiehi | 1 |
| cells: thr_tielo | 1 |
| fillers: thr_decap | 3 |
| fillers: thr_fill_1 | 4 |
| fillers: thr_fill_2 | 3 |
| fillers: thr_fill_4 | 5 |
| taps inserted (tapcell, thr_tap, at most LU.b apart) | 0 |
| taps of the netlist (supply pins only) | 1 |
| filler area (filler_placement, CORE SPACER) | 145.152 um2 |
| die | 24 x 30.24 um = 725.76 um2 |
| core | 19.2 x 20.16 um = 387.072 um2 |
| cell area | 241.92 um2 |
| utilisation (cell area / core area) | 62.5 % |
| rows | 4 on SITE ThrumSite, on the 0.48 x 0.42 grid: yes |
| Metal1 followpins | 5, width 0.44 um (template rail_w 0.44) |
| one-site gaps between cells | 0 |
| SITEs of the rows left unfilled | 0 |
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

Fill: the kit's filler macros (libs.tech/klayout/tech/macros/sg13g2_filler_ActGatP, _Metal, _TopMetal.lym), run in KLayout on the routed GDS; fill region the die, marked by an EdgeSeal (39/0) ring drawn around it for the fill and removed after (the block carries no EdgeSeal). Fill shapes Activ 2, GatPoly 2, Metal1 18, Metal2 14, Metal3 27, Metal4 19, Metal5 20, TopMetal1 4, TopMetal2 4.
Chip area for density: layout extent, 725.76 um2. Window rules (AFil.g2/g3, MnFil.h/k): measured over the worst window of the deck's grid clipped to the block; a block smaller than one window is its own window. The kit deck keeps only failing windows that lie inside the chip, so it cannot flag a window rule on a block smaller than the window: its silence there is not a pass, and the measured figure is the one judged.

| rule | layer | required | measured | met | flagged by the kit deck |
|---|---|---|---|---|---|
| AFil.g | Activ | >= 35 % | 23.881 % | no | yes |
| AFil.g1 | Activ | <= 55 % | 23.881 % | yes | no |
| AFil.g2 | Activ | >= 25 % | 23.881 % | no | no (window larger than the block) |
| AFil.g3 | Activ | <= 65 % | 23.881 % | yes | no (window larger than the block) |
| GFil.g | GatPoly | >= 15 % | 9.140 % | no | yes |
| M1.j | Metal1 | >= 35 % | 17.655 % | no | yes |
| M1.k | Metal1 | <= 60 % | 17.655 % | yes | no |
| M2.j | Metal2 | >= 35 % | 17.787 % | no | yes |
| M3.j | Metal3 | >= 35 % | 24.693 % | no | yes |
| M4.j | Metal4 | >= 35 % | 31.459 % | no | yes |
| M5.j | Metal5 | >= 35 % | 44.092 % | yes | no |
| M2.k | Metal2 | <= 60 % | 17.787 % | yes | no |
| M3.k | Metal3 | <= 60 % | 24.693 % | yes | no |
| M4.k | Metal4 | <= 60 % | 31.459 % | yes | no |
| M5.k | Metal5 | <= 60 % | 44.092 % | yes | no |
| M1Fil.h | Metal1 | >= 25 % | 17.655 % | no | no (window larger than the block) |
| M2Fil.h | Metal2 | >= 25 % | 17.787 % | no | no (window larger than the block) |
| M3Fil.h | Metal3 | >= 25 % | 24.693 % | no | no (window larger than the block) |
| M4Fil.h | Metal4 | >= 25 % | 31.459 % | yes | no (window larger than the block) |
| M5Fil.h | Metal5 | >= 25 % | 44.092 % | yes | no (window larger than the block) |
| M1Fil.k | Metal1 | <= 75 % | 17.655 % | yes | no (window larger than the block) |
| M2Fil.k | Metal2 | <= 75 % | 17.787 % | yes | no (window larger than the block) |
| M3Fil.k | Metal3 | <= 75 % | 24.693 % | yes | no (window larger than the block) |
| M4Fil.k | Metal4 | <= 75 % | 31.459 % | yes | no (window larger than the block) |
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
| post-route (Magic C extraction of the routed GDS) | rises (0.000 -> 1.200 V) | 496.6 ps |
| cell level (cells' own extracted netlists, no routing): sum of stage delays | rises | 425.3 ps |
| ratio post-route / cell-level sum | | 1.168 |

Stage delays, cell level (ps): 97.3, 47.1, 39.7, 33.9, 33.0, 54.4, 40.8, 79.1.

Tie outputs on ports, post-route, at the end of the run: `lo` (thr_tielo, logic 0) 0.000 V.

Capacitance the routing adds per signal net (top-level C of the extracted block, fF; a name INST/a_X_Y# is a cell's internal node, coupled to the routing that passes over the cell): dn 1.060, fb_clk 1.976, in 2.677, lo 2.113, out 1.571, ref_clk 2.289, thr_buf_x2_0/Y 3.322, thr_buf_x2_0/a_82_96# 0.483, thr_buf_x8_0/a_176_96# 0.735, thr_fill_1_0/a_35_594# 0.174, thr_fill_1_1/a_35_594# 0.162, thr_fill_1_2/a_35_594# 0.206, thr_fill_1_3/a_35_594# 0.207, thr_fill_2_0/a_131_594# 0.151, thr_fill_2_0/a_35_594# 0.190, thr_fill_2_1/a_131_594# 0.200, thr_fill_2_1/a_35_594# 0.168, thr_fill_2_2/a_131_594# 0.223, thr_fill_2_2/a_35_594# 0.169, thr_fill_4_0/a_131_594# 0.214, thr_fill_4_0/a_227_594# 0.213, thr_fill_4_0/a_323_594# 0.212, thr_fill_4_0/a_35_594# 0.201, thr_fill_4_1/a_131_594# 0.213, thr_fill_4_1/a_227_594# 0.203, thr_fill_4_1/a_323_594# 0.147, thr_fill_4_1/a_35_594# 0.201, thr_fill_4_2/a_131_594# 0.212, thr_fill_4_2/a_227_594# 0.203, thr_fill_4_2/a_323_594# 0.147, thr_fill_4_2/a_35_594# 0.220, thr_fill_4_3/a_131_594# 0.208, thr_fill_4_3/a_227_594# 0.205, thr_fill_4_3/a_323_594# 0.212, thr_fill_4_3/a_35_594# 0.195, thr_fill_4_4/a_131_594# 0.214, thr_fill_4_4/a_227_594# 0.210, thr_fill_4_4/a_323_594# 0.217, thr_fill_4_4/a_35_594# 0.167, thr_inv_x1_1/A 3.425, thr_inv_x1_1/Y 1.785, thr_inv_x1_2/A 1.551, thr_inv_x4_0/A 2.246, thr_inv_x4_0/Y 1.372, thr_nand2_x1_0/a_176_96# 0.005, thr_pfd_0/a_1463_96# 0.006, thr_pfd_0/a_173_254# 0.553, thr_pfd_0/a_1902_594# 0.054, thr_pfd_0/a_2200_254# 0.123, thr_pfd_0/a_2243_96# 0.007, thr_pfd_0/a_2557_668# 0.002, thr_pfd_0/a_2758_254# 0.128, thr_pfd_0/a_318_668# 0.012, thr_pfd_0/a_318_96# 0.201, thr_pfd_0/a_637_96# 0.008, thr_pfd_0/a_82_96# 0.247, thr_pfd_0/a_881_96# 0.057, thr_tdc_dly_0/A 1.045, thr_tiehi_0/L_HI 2.164, thr_tiehi_0/a_176_668# 0.109, thr_tiehi_0/a_278_96# 0.140, thr_tiehi_0/a_82_96# 0.089, thr_tielo_0/a_133_278# 0.197, thr_tielo_0/a_184_594# 0.035, thr_tielo_0/a_278_96# 0.184, up 1.150.

## Phase-frequency detector

`ref_clk`, `fb_clk` -> thr_pfd (p0) -> `up`, `dn`, in the chain's runs: mos_tt, 27 C, VDD 1.2 V, clocks 20-80 % ref_clk 84 ps, fb_clk 84 ps, 2 fF on up, 2 fF on dn (block/thr_chain.spec.tcl). From 800 ps on (the chain settled), windows of 600 ps: both clocks rise (a PFD's state is unknown until both flip-flops have fired), fall; ref_clk rises with fb_clk low, then fb_clk (the reset); both fall; fb_clk rises with ref_clk low, then ref_clk. Rising edges, 50 %-50 %.

| edge | post-route | cell level (its own extracted netlist, no routing) | ratio post-route / cell level |
|---|---|---|---|
| `ref_clk` -> `up` (REF->UP) | 135.6 ps | 131.9 ps | 1.028 |
| `fb_clk` -> `dn` (FB->DN) | 140.0 ps | 136.0 ps | 1.029 |

Outputs before each measured edge and at the end of the run (the reset clears both), post-route: `up` 0.000, 0.000, 0.001 V; `dn` 0.000, 0.000, 0.002 V.
