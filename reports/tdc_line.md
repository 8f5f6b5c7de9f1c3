# TDC delay line: thr_tdc_line

`in` -> 8 x thr_tdc_dly -> `out` (block/thr_tdc_line.v), beside the same netlist of 8 x sg13g2_inv_1. Conditions and targets: block/thr_tdc_line.spec.tcl. Written by flow/block/tdc_line.py; figures in build/tdc_line/tdc_line.json.

Both lines are placed and routed by the same OpenROAD script (flow/block/pnr.tcl), ours from lib/thrumline.lef, the kit's from its own LEF (libs.ref/sg13g2_stdcell/lef); their GDS merged from build/lib/thrumline.gds and from the kit's GDS; both extracted by the same Magic recipe (flow/extract.py, C only) and run through the same deck (flow/block/tdc_line_tran.sp).

Placement: one row, `in` held to the die's left edge and `out` to its right so that the stages are placed in their order, Metal2 power straps at the two ends of the row only (placement keeps cells from under a strap: a strap inside the row would split the line). No tap cells: every stage carries its own ties. The kit line's gaps hold the kit's filler cells (sg13g2_fill_1, sg13g2_fill_2, sg13g2_fill_4, sg13g2_fill_8): the kit cells' NWell reaches past their edges, and a two-site gap violates NW.b. Our line's gaps hold ours (thr_fill_4, thr_fill_2, thr_fill_1) for the same reason: our cells' NWell reaches half a SITE past their edges too.

Tap load: the taps t1..t7 are internal nets of the block and tap 8 is `out`. They are not block ports: a port would run a wire from every tap to the die edge, a load that no capture flop beside the line puts on it, and unequal from tap to tap. In the ngspice deck of the extracted routed block, each tap net (found by following the line from `in`, stage by stage) is brought out and carries a 2 fF capacitor to ground: the capture-flop input, 2 fF until the capture flop exists. The next stage's input is on it besides, in the extracted netlist.

Edges: one rising and, 1000 ps later, one falling edge on `in`, 20-80 % 84 ps; 27 C, VDD 1.2 V. Stage k's delay = t50(tap k) - t50(tap k-1) (tap 0 is `in`). The figures are taken over the middle six stages (2..7; stage 1 is driven by the ideal ramp, stage 8 drives `out`'s wire to the die edge) and both edges: tpLH = the stage delays whose output rises, tpHL = those whose output falls (six of each), LSB = the mean of all twelve, rise/fall mismatch = |mean tpLH - mean tpHL| / LSB.

## Sign-off (the kit's KLayout decks)

| check | ours (thr_tdc_dly) | kit (sg13g2_inv_1) |
|---|---|---|
| DRC, full deck with extra rules, density off, routed GDS | clean | clean |
| LVS (deep, top ports checked) against the block CDL | match | match |

## Placement and routing

| figure | ours (thr_tdc_dly) | kit (sg13g2_inv_1) |
|---|---|---|
| cells | thr_fill_1 2, thr_fill_2 7, thr_fill_4 3, thr_tdc_dly 8 | sg13g2_fill_1 6, sg13g2_fill_2 4, sg13g2_fill_4 2, sg13g2_inv_1 8 |
| die | 33.6 x 15.12 um | 26.88 x 11.34 um |
| rows | 1 on SITE ThrumSite | 1 on SITE CoreSite |
| detailed-route violations | 0 | 0 |
| tap nets | thr_tdc_dly_4/Y, thr_tdc_dly_3/Y, thr_tdc_dly_2/Y, thr_tdc_dly_1/Y, thr_tdc_dly_6/A, thr_tdc_dly_6/Y, thr_tdc_dly_7/A, out | sg13g2_inv_1_7/Y, sg13g2_inv_1_6/Y, sg13g2_inv_1_5/Y, sg13g2_inv_1_4/Y, sg13g2_inv_1_3/Y, sg13g2_inv_1_2/Y, sg13g2_inv_1_1/Y, out |
| capacitance the routing adds per tap, t1..t8 (top-level C of the extracted block, fF) | 0.221, 0.262, 0.261, 0.268, 0.209, 0.270, 0.280, 0.836 | 0.072, 0.074, 0.067, 0.065, 0.144, 0.067, 0.078, 0.456 |

## Figures

Target: LSB <= 1.05 x the kit line's, rise/fall mismatch <= 2 %, at every corner.

| corner | line | mean tpLH | mean tpHL | LSB | LSB / kit line's | mismatch | LSB / floor | met |
|---|---|---|---|---|---|---|---|---|
| mos_tt | ours (thr_tdc_dly) | 42.74 ps | 44.53 ps | 43.64 ps | 1.079 | 4.10 % | 1.418 | no (LSB, mismatch) |
| mos_tt | kit (sg13g2_inv_1) | 40.25 ps | 40.65 ps | 40.45 ps | 1 | 1.00 % | 1.314 | - |
| mos_ss | ours (thr_tdc_dly) | 52.70 ps | 55.30 ps | 54.00 ps | 1.082 | 4.82 % | 1.436 | no (LSB, mismatch) |
| mos_ss | kit (sg13g2_inv_1) | 49.38 ps | 50.40 ps | 49.89 ps | 1 | 2.05 % | 1.327 | - |

## Stage delays (ps)

Stage k, output edge: after the rising input edge even stages' outputs rise; after the falling edge odd stages' outputs rise.

| corner | line | edge | stage 2 | stage 3 | stage 4 | stage 5 | stage 6 | stage 7 |
|---|---|---|---|---|---|---|---|---|
| mos_tt | ours (thr_tdc_dly) | tpLH | 41.74 | 42.91 | 43.01 | 42.87 | 42.97 | 42.97 |
| mos_tt | ours (thr_tdc_dly) | tpHL | 44.16 | 44.56 | 44.66 | 44.54 | 44.61 | 44.66 |
| mos_tt | kit (sg13g2_inv_1) | tpLH | 39.69 | 40.27 | 40.33 | 40.54 | 40.39 | 40.25 |
| mos_tt | kit (sg13g2_inv_1) | tpHL | 40.54 | 40.56 | 40.63 | 40.83 | 40.74 | 40.60 |
| mos_ss | ours (thr_tdc_dly) | tpLH | 50.38 | 53.13 | 53.24 | 53.08 | 53.18 | 53.18 |
| mos_ss | ours (thr_tdc_dly) | tpHL | 53.94 | 55.54 | 55.63 | 55.49 | 55.56 | 55.62 |
| mos_ss | kit (sg13g2_inv_1) | tpLH | 47.28 | 49.70 | 49.76 | 50.02 | 49.85 | 49.65 |
| mos_ss | kit (sg13g2_inv_1) | tpHL | 49.20 | 50.53 | 50.59 | 50.82 | 50.73 | 50.53 |

## The floor

The physical floor of a single-line TDC's LSB: the FO1 stage delay of sg13g2_inv_1 post-layout (its GDS in the kit extracted with the same Magic recipe), in the same deck: 8 stages, each driving the next one alone (no routing, no tap load), the mean over stages 2..7 and both edges.

| corner | mean tpLH | mean tpHL | FO1 stage delay (floor) |
|---|---|---|---|
| mos_tt | 30.55 ps | 31.02 ps | 30.78 ps |
| mos_ss | 37.17 ps | 38.03 ps | 37.60 ps |
