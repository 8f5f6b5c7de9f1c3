# Routed block: thr_chain

`in` -> thr_buf_x2 -> thr_nand2_x1 (B from thr_tiehi) -> thr_tdc_dly -> 3 x thr_inv_x1 -> thr_inv_x4 -> thr_buf_x8 -> `out`; thr_tielo -> `lo`; `ref_clk`, `fb_clk` -> thr_pfd -> `up`, `dn` (block/thr_chain.v), placed and routed with plain
OpenROAD from the kit's tech LEF and lib/thrumline.lef; GDS by KLayout from the DEF with
build/lib/thrumline.gds merged in. Written by flow/block/run.py; figures in build/block/block.json.

## Placement and routing

| figure | value |
|---|---|
| cells: thr_buf_x2 | 2 |
| cells: thr_buf_x8 | 1 |
| cells: thr_dco_stage | 5 |
| cells: thr_inv_x1 | 3 |
| cells: thr_inv_x4 | 1 |
| cells: thr_nand2_x1 | 1 |
| cells: thr_pfd | 1 |
| cells: thr_tap | 5 |
| cells: thr_tdc_dly | 1 |
| cells: thr_tiehi | 1 |
| cells: thr_tielo | 1 |
| fillers: thr_decap | 9 |
| fillers: thr_fill_1 | 7 |
| fillers: thr_fill_2 | 6 |
| fillers: thr_fill_4 | 14 |
| taps inserted (tapcell, thr_tap, at most LU.b apart) | 4 |
| taps of the netlist (supply pins only) | 1 |
| filler area (filler_placement, CORE SPACER) | 399.168 um2 |
| die | 48 x 30.24 um = 1451.52 um2 |
| core | 43.2 x 20.16 um = 870.912 um2 |
| cell area | 471.744 um2 |
| utilisation (cell area / core area) | 54.2 % |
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
| LVS of the filled GDS | match |
| DRC of the filled GDS, non-density rules | clean |

## Density after fill

Fill: the kit's filler macros (libs.tech/klayout/tech/macros/sg13g2_filler_ActGatP, _Metal, _TopMetal.lym), run in KLayout on the routed GDS; fill region the die, marked by an EdgeSeal (39/0) ring drawn around it for the fill and removed after (the block carries no EdgeSeal). Fill shapes Activ 5, GatPoly 5, Metal1 38, Metal2 51, Metal3 42, Metal4 55, Metal5 40, TopMetal1 10, TopMetal2 10.
Chip area for density: layout extent, 1451.52 um2. Window rules (AFil.g2/g3, MnFil.h/k): measured over the worst window of the deck's grid clipped to the block; a block smaller than one window is its own window. The kit deck keeps only failing windows that lie inside the chip, so it cannot flag a window rule on a block smaller than the window: its silence there is not a pass, and the measured figure is the one judged.

| rule | layer | required | measured | met | flagged by the kit deck |
|---|---|---|---|---|---|
| AFil.g | Activ | >= 35 % | 25.987 % | no | yes |
| AFil.g1 | Activ | <= 55 % | 25.987 % | yes | no |
| AFil.g2 | Activ | >= 25 % | 25.987 % | yes | no (window larger than the block) |
| AFil.g3 | Activ | <= 65 % | 25.987 % | yes | no (window larger than the block) |
| GFil.g | GatPoly | >= 15 % | 12.224 % | no | yes |
| M1.j | Metal1 | >= 35 % | 17.345 % | no | yes |
| M1.k | Metal1 | <= 60 % | 17.345 % | yes | no |
| M2.j | Metal2 | >= 35 % | 25.580 % | no | yes |
| M3.j | Metal3 | >= 35 % | 23.145 % | no | yes |
| M4.j | Metal4 | >= 35 % | 26.346 % | no | yes |
| M5.j | Metal5 | >= 35 % | 44.092 % | yes | no |
| M2.k | Metal2 | <= 60 % | 25.580 % | yes | no |
| M3.k | Metal3 | <= 60 % | 23.145 % | yes | no |
| M4.k | Metal4 | <= 60 % | 26.346 % | yes | no |
| M5.k | Metal5 | <= 60 % | 44.092 % | yes | no |
| M1Fil.h | Metal1 | >= 25 % | 17.345 % | no | no (window larger than the block) |
| M2Fil.h | Metal2 | >= 25 % | 25.580 % | yes | no (window larger than the block) |
| M3Fil.h | Metal3 | >= 25 % | 23.145 % | no | no (window larger than the block) |
| M4Fil.h | Metal4 | >= 25 % | 26.346 % | yes | no (window larger than the block) |
| M5Fil.h | Metal5 | >= 25 % | 44.092 % | yes | no (window larger than the block) |
| M1Fil.k | Metal1 | <= 75 % | 17.345 % | yes | no (window larger than the block) |
| M2Fil.k | Metal2 | <= 75 % | 25.580 % | yes | no (window larger than the block) |
| M3Fil.k | Metal3 | <= 75 % | 23.145 % | yes | no (window larger than the block) |
| M4Fil.k | Metal4 | <= 75 % | 26.346 % | yes | no (window larger than the block) |
| M5Fil.k | Metal5 | <= 75 % | 44.092 % | yes | no (window larger than the block) |
| TM1.c | TopMetal1 | >= 25 % | 34.447 % | yes | no |
| TM1.d | TopMetal1 | <= 70 % | 34.447 % | yes | no |
| TM2.c | TopMetal2 | >= 25 % | 34.447 % | yes | no |
| TM2.d | TopMetal2 | <= 70 % | 34.447 % | yes | no |
| LBE.i | LBE | <= 20 % | 0.000 % | yes | no |

## Chain delay

mos_tt, 27 C, VDD 1.2 V, input 20-80 % 84 ps, 16 fF on out, rising edge on in (50 %-50 %).

| chain | out | delay |
|---|---|---|
| post-route (Magic C extraction of the routed GDS) | rises (0.000 -> 1.200 V) | 456.7 ps |
| cell level (cells' own extracted netlists, no routing): sum of stage delays | rises | 425.3 ps |
| ratio post-route / cell-level sum | | 1.074 |

Stage delays, cell level (ps): 97.3, 47.1, 39.7, 33.9, 33.0, 54.4, 40.8, 79.1.

Tie outputs on ports, post-route, at the end of the run: `lo` (thr_tielo, logic 0) 0.000 V.

Capacitance the routing adds per signal net (top-level C of the extracted block, fF; a name INST/a_X_Y# is a cell's internal node, coupled to the routing that passes over the cell): dco_out 2.169, dco_t0 11.170, dco_t1 6.720, dco_t2 10.646, dn 2.573, fb_clk 2.730, in 1.993, lo 1.510, out 2.638, ref_clk 2.984, thr_buf_x2_0/A 3.718, thr_buf_x2_0/a_82_96# 0.504, thr_buf_x2_1/Y 0.713, thr_buf_x2_1/a_82_96# 0.518, thr_buf_x8_0/a_176_96# 0.698, thr_dco_stage_0/a_82_96# 0.242, thr_dco_stage_1/IN 3.439, thr_dco_stage_1/a_82_96# 0.351, thr_dco_stage_2/IN 5.172, thr_dco_stage_2/a_82_96# 0.213, thr_dco_stage_3/IN 5.601, thr_dco_stage_3/a_82_96# 0.376, thr_dco_stage_4/IN 2.424, thr_dco_stage_4/a_82_96# 0.302, thr_fill_1_0/a_35_594# 0.183, thr_fill_1_1/a_35_594# 0.209, thr_fill_1_2/a_35_594# 0.198, thr_fill_1_3/a_35_594# 0.163, thr_fill_1_4/a_35_594# 0.188, thr_fill_1_5/a_35_594# 0.209, thr_fill_1_6/a_35_594# 0.212, thr_fill_2_0/a_131_594# 0.192, thr_fill_2_0/a_35_594# 0.218, thr_fill_2_1/a_131_594# 0.152, thr_fill_2_1/a_35_594# 0.216, thr_fill_2_2/a_131_594# 0.195, thr_fill_2_2/a_35_594# 0.198, thr_fill_2_3/a_131_594# 0.216, thr_fill_2_3/a_35_594# 0.197, thr_fill_2_4/a_131_594# 0.219, thr_fill_2_4/a_35_594# 0.222, thr_fill_2_5/a_131_594# 0.223, thr_fill_2_5/a_35_594# 0.169, thr_fill_4_0/a_131_594# 0.207, thr_fill_4_0/a_227_594# 0.206, thr_fill_4_0/a_323_594# 0.211, thr_fill_4_0/a_35_594# 0.203, thr_fill_4_1/a_131_594# 0.212, thr_fill_4_1/a_227_594# 0.203, thr_fill_4_1/a_323_594# 0.146, thr_fill_4_1/a_35_594# 0.220, thr_fill_4_10/a_131_594# 0.205, thr_fill_4_10/a_227_594# 0.204, thr_fill_4_10/a_323_594# 0.209, thr_fill_4_10/a_35_594# 0.188, thr_fill_4_11/a_131_594# 0.212, thr_fill_4_11/a_227_594# 0.203, thr_fill_4_11/a_323_594# 0.147, thr_fill_4_11/a_35_594# 0.220, thr_fill_4_12/a_131_594# 0.210, thr_fill_4_12/a_227_594# 0.209, thr_fill_4_12/a_323_594# 0.218, thr_fill_4_12/a_35_594# 0.198, thr_fill_4_13/a_131_594# 0.207, thr_fill_4_13/a_227_594# 0.206, thr_fill_4_13/a_323_594# 0.211, thr_fill_4_13/a_35_594# 0.188, thr_fill_4_2/a_131_594# 0.207, thr_fill_4_2/a_227_594# 0.207, thr_fill_4_2/a_323_594# 0.194, thr_fill_4_2/a_35_594# 0.216, thr_fill_4_3/a_131_594# 0.206, thr_fill_4_3/a_227_594# 0.204, thr_fill_4_3/a_323_594# 0.209, thr_fill_4_3/a_35_594# 0.215, thr_fill_4_4/a_131_594# 0.206, thr_fill_4_4/a_227_594# 0.203, thr_fill_4_4/a_323_594# 0.209, thr_fill_4_4/a_35_594# 0.187, thr_fill_4_5/a_131_594# 0.207, thr_fill_4_5/a_227_594# 0.205, thr_fill_4_5/a_323_594# 0.198, thr_fill_4_5/a_35_594# 0.188, thr_fill_4_6/a_131_594# 0.206, thr_fill_4_6/a_227_594# 0.209, thr_fill_4_6/a_323_594# 0.191, thr_fill_4_6/a_35_594# 0.197, thr_fill_4_7/a_131_594# 0.208, thr_fill_4_7/a_227_594# 0.213, thr_fill_4_7/a_323_594# 0.218, thr_fill_4_7/a_35_594# 0.203, thr_fill_4_8/a_131_594# 0.207, thr_fill_4_8/a_227_594# 0.207, thr_fill_4_8/a_323_594# 0.211, thr_fill_4_8/a_35_594# 0.188, thr_fill_4_9/a_131_594# 0.205, thr_fill_4_9/a_227_594# 0.205, thr_fill_4_9/a_323_594# 0.210, thr_fill_4_9/a_35_594# 0.187, thr_inv_x1_0/A 0.406, thr_inv_x1_1/A 0.429, thr_inv_x1_2/A 0.271, thr_inv_x4_0/A 1.526, thr_inv_x4_0/Y 0.780, thr_nand2_x1_0/a_176_96# 0.004, thr_pfd_0/a_1463_96# 0.010, thr_pfd_0/a_173_254# 0.582, thr_pfd_0/a_1902_594# 0.067, thr_pfd_0/a_2200_254# 0.158, thr_pfd_0/a_2243_96# 0.010, thr_pfd_0/a_2557_668# 0.005, thr_pfd_0/a_2758_254# 0.140, thr_pfd_0/a_318_668# 0.007, thr_pfd_0/a_318_96# 0.144, thr_pfd_0/a_637_96# 0.006, thr_pfd_0/a_82_96# 0.191, thr_pfd_0/a_881_96# 0.050, thr_tdc_dly_0/A 0.899, thr_tiehi_0/L_HI 0.118, thr_tiehi_0/a_176_668# 0.055, thr_tiehi_0/a_278_96# 0.060, thr_tiehi_0/a_82_96# 0.065, thr_tielo_0/a_133_278# 0.253, thr_tielo_0/a_184_594# 0.052, thr_tielo_0/a_278_96# 0.201, up 3.134.

## Phase-frequency detector

`ref_clk`, `fb_clk` -> thr_pfd (p0) -> `up`, `dn`, in the chain's runs: mos_tt, 27 C, VDD 1.2 V, clocks 20-80 % ref_clk 84 ps, fb_clk 84 ps, 2 fF on up, 2 fF on dn (block/thr_chain.spec.tcl). From 800 ps on (the chain settled), windows of 600 ps: both clocks rise (a PFD's state is unknown until both flip-flops have fired), fall; ref_clk rises with fb_clk low, then fb_clk (the reset); both fall; fb_clk rises with ref_clk low, then ref_clk. Rising edges, 50 %-50 %.

| edge | post-route | cell level (its own extracted netlist, no routing) | ratio post-route / cell level |
|---|---|---|---|
| `ref_clk` -> `up` (REF->UP) | 142.6 ps | 131.9 ps | 1.081 |
| `fb_clk` -> `dn` (FB->DN) | 144.9 ps | 136.0 ps | 1.065 |

Outputs before each measured edge and at the end of the run (the reset clears both), post-route: `up` 0.000, 0.000, 0.002 V; `dn` 0.000, 0.000, 0.004 V.

## DCO ring

`dco_t0`, `dco_t1`, `dco_t2` -> 5 x thr_dco_stage (dco0 -> dco1 -> dco2 -> dco3 -> dco4 -> dco0) on VDDA; dco_n0 -> dco_out through dcob (block/thr_chain.v). The stages abutted in row 0, left to right dco0, dco4, dco1, dco3, dco2, FIXED and dont_touch; their Metal3 supply strips join, and one Metal3 wire of VDDA lies over them from the die's left edge to its right, the block's pin VDDA (flow/block/vdda.tcl). In the chain's runs above the ring is held still (VDDA and the trim ports at 0 V). STA (the block's SDC, flow/block/block_spec.tcl): the loop opened at dco0 IN -> OUT (set_disable_timing), the trim ports held at code 0 (set_case_analysis).

| check | verdict |
|---|---|
| VDDA in the block LVS's extracted layout netlist (thr_chain_extracted.cir) | a net of its own: a top port apart from VDD, on the VDDA pins of the 5 stages (their VDD pins on VDD) and on no other instance |

mos_tt, 27 C, VDDA 1.2 V, VDD 1.2 V, trim bits at VDD or 0 V, 2 fF on `dco_out`; Magic C extraction of the routed GDS (flow/block/dco_tran.sp). Frequency: the mean of 4 periods of `dco_out` rising through VDD / 2, after 6 settle periods. Cell bench: a ring of 5 of the stage's own extracted netlist, no wires (build/thr_dco_stage/signoff.json).

| code | post-route | cell bench | ratio post-route / cell bench | spread of the periods |
|---|---|---|---|---|
| 0 | 0.7814 GHz | 1.1131 GHz | 0.702 | 0.01 % |
| 7 | 1.5023 GHz | 2.1277 GHz | 0.706 | 0.00 % |
