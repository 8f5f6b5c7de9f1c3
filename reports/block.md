# Routed block: thr_chain

`in` -> thr_buf_x2 -> thr_nand2_x1 (B from thr_tiehi) -> thr_tdc_dly -> 3 x thr_inv_x1 -> thr_inv_x4 -> thr_buf_x8 -> `out`; thr_tielo -> `lo` (block/thr_chain.v), placed and routed with plain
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
| cells: thr_tdc_dly | 1 |
| cells: thr_tiehi | 1 |
| cells: thr_tielo | 1 |
| taps inserted (tapcell, thr_tap, at most LU.b apart) | 0 |
| die | 24 x 25.2 um = 604.8 um2 |
| core | 19.2 x 15.12 um = 290.304 um2 |
| cell area | 159.667 um2 |
| utilisation (cell area / core area) | 55.0 % |
| rows | 3 on SITE ThrumSite, on the 0.48 x 0.42 grid: yes |
| Metal1 followpins | 4, width 0.44 um (template rail_w 0.44) |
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

Fill: the kit's filler macros (libs.tech/klayout/tech/macros/sg13g2_filler_ActGatP, _Metal, _TopMetal.lym), run in KLayout on the routed GDS; fill region the die, marked by an EdgeSeal (39/0) ring drawn around it for the fill and removed after (the block carries no EdgeSeal). Fill shapes Activ 3, GatPoly 3, Metal1 18, Metal2 10, Metal3 19, Metal4 16, Metal5 16, TopMetal1 2, TopMetal2 2.
Chip area for density: layout extent, 604.8 um2. Window rules (AFil.g2/g3, MnFil.h/k): measured over the worst window of the deck's grid clipped to the block; a block smaller than one window is its own window. The kit deck keeps only failing windows that lie inside the chip, so it cannot flag a window rule on a block smaller than the window: its silence there is not a pass, and the measured figure is the one judged.

| rule | layer | required | measured | met | flagged by the kit deck |
|---|---|---|---|---|---|
| AFil.g | Activ | >= 35 % | 15.947 % | no | yes |
| AFil.g1 | Activ | <= 55 % | 15.947 % | yes | no |
| AFil.g2 | Activ | >= 25 % | 15.947 % | no | no (window larger than the block) |
| AFil.g3 | Activ | <= 65 % | 15.947 % | yes | no (window larger than the block) |
| GFil.g | GatPoly | >= 15 % | 6.016 % | no | yes |
| M1.j | Metal1 | >= 35 % | 14.750 % | no | yes |
| M1.k | Metal1 | <= 60 % | 14.750 % | yes | no |
| M2.j | Metal2 | >= 35 % | 18.303 % | no | yes |
| M3.j | Metal3 | >= 35 % | 27.540 % | no | yes |
| M4.j | Metal4 | >= 35 % | 42.328 % | yes | no |
| M5.j | Metal5 | >= 35 % | 42.328 % | yes | no |
| M2.k | Metal2 | <= 60 % | 18.303 % | yes | no |
| M3.k | Metal3 | <= 60 % | 27.540 % | yes | no |
| M4.k | Metal4 | <= 60 % | 42.328 % | yes | no |
| M5.k | Metal5 | <= 60 % | 42.328 % | yes | no |
| M1Fil.h | Metal1 | >= 25 % | 14.750 % | no | no (window larger than the block) |
| M2Fil.h | Metal2 | >= 25 % | 18.303 % | no | no (window larger than the block) |
| M3Fil.h | Metal3 | >= 25 % | 27.540 % | yes | no (window larger than the block) |
| M4Fil.h | Metal4 | >= 25 % | 42.328 % | yes | no (window larger than the block) |
| M5Fil.h | Metal5 | >= 25 % | 42.328 % | yes | no (window larger than the block) |
| M1Fil.k | Metal1 | <= 75 % | 14.750 % | yes | no (window larger than the block) |
| M2Fil.k | Metal2 | <= 75 % | 18.303 % | yes | no (window larger than the block) |
| M3Fil.k | Metal3 | <= 75 % | 27.540 % | yes | no (window larger than the block) |
| M4Fil.k | Metal4 | <= 75 % | 42.328 % | yes | no (window larger than the block) |
| M5Fil.k | Metal5 | <= 75 % | 42.328 % | yes | no (window larger than the block) |
| TM1.c | TopMetal1 | >= 25 % | 16.534 % | no | yes |
| TM1.d | TopMetal1 | <= 70 % | 16.534 % | yes | no |
| TM2.c | TopMetal2 | >= 25 % | 16.534 % | no | yes |
| TM2.d | TopMetal2 | <= 70 % | 16.534 % | yes | no |
| LBE.i | LBE | <= 20 % | 0.000 % | yes | no |

## Chain delay

mos_tt, 27 C, VDD 1.2 V, input 20-80 % 84 ps, 16 fF on out, rising edge on in (50 %-50 %).

| chain | out | delay |
|---|---|---|
| post-route (Magic C extraction of the routed GDS) | rises (0.000 -> 1.200 V) | 476.6 ps |
| cell level (cells' own extracted netlists, no routing): sum of stage delays | rises | 424.0 ps |
| ratio post-route / cell-level sum | | 1.124 |

Stage delays, cell level (ps): 97.3, 45.7, 39.2, 34.0, 33.2, 54.6, 40.9, 79.0.

Tie outputs on ports, post-route, at the end of the run: `lo` (thr_tielo, logic 0) 0.000 V.

Capacitance the routing adds per signal net (top-level C of the extracted block, fF; a name INST/a_X_Y# is a cell's internal node, coupled to the routing that passes over the cell): in 4.136, lo 1.911, out 2.510, thr_buf_x2_0/Y 0.487, thr_buf_x2_0/a_72_96# 0.384, thr_buf_x8_0/a_234_96# 0.595, thr_inv_x1_1/A 3.340, thr_inv_x1_1/Y 0.744, thr_inv_x1_2/A 0.726, thr_inv_x4_0/A 0.505, thr_inv_x4_0/Y 2.349, thr_nand2_x1_0/a_166_96# 0.004, thr_tdc_dly_0/A 1.799, thr_tiehi_0/L_HI 2.107, thr_tiehi_0/a_166_656# 0.096, thr_tiehi_0/a_268_96# 0.063, thr_tiehi_0/a_72_96# 0.105, thr_tielo_0/a_140_60# 0.125, thr_tielo_0/a_242_582# 0.018, thr_tielo_0/a_336_96# 0.132.
