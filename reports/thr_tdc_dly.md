# thr_tdc_dly beside sg13g2_inv_1

Post-layout against post-layout: both cells extracted by the same Magic recipe (C parasitics, flow/magic/extract.tcl) and run through flow/bench/arc_tran.sp at 27 C, VDD 1.2 V, 84 ps input slew (20-80 %). Loads: 2 fF plus 1 x thr_tdc_dly (each its own supply), and FO4 (four copies of the same cell). Energy per transition = VDD charge over one rise+fall cycle x VDD / 2. Cin by charge, Miller included.

Arcs (from the function `Y = !A`; other inputs held at the first state that lets the input through): A->Y (negative unate). Figures are named by the output edge (tpLH: the output rises); each arc is compared with the kit cell's same arc.

Sizes (the spec's chosen, from the sizing loop, reports/loop/thr_tdc_dly.tsv): MN0 W=0.68 um, MP0 W=1.14 um.

| | thr_tdc_dly | sg13g2_inv_1 | ratio |
|---|---|---|---|
| area (um2) | 9.677 (1.92 x 5.04) | 5.443 (1.44 x 3.78) | 1.78 |

| corner | load | figure | thr_tdc_dly | sg13g2_inv_1 | ratio | target | met |
|---|---|---|---|---|---|---|---|
| mos_tt | 2 fF + 1 x cell | tpLH (ps) | 59.47 | 58.91 | 1.010 | <= 1.05 | yes |
| mos_tt | 2 fF + 1 x cell | tpHL (ps) | 58.53 | 55.15 | 1.061 | <= 1.05 | no |
| mos_tt | 2 fF + 1 x cell | energy/transition (fJ) | 6.53 | 6.33 | 1.032 | <= 1.05 | yes |
| mos_tt | 2 fF + 1 x cell | peak I(VDD) (uA) | 163.51 | 160.57 | 1.018 | - | - |
| mos_tt | 2 fF + 1 x cell | Cin (charge, Miller incl.) (fF) | 4.23 | 4.18 | 1.013 | - | - |
| mos_tt | FO4 | tpLH (ps) | 81.59 | 80.92 | 1.008 | <= 1.05 | yes |
| mos_tt | FO4 | tpHL (ps) | 77.59 | 73.32 | 1.058 | <= 1.05 | no |
| mos_tt | FO4 | energy/transition (fJ) | 14.37 | 14.05 | 1.023 | <= 1.05 | yes |
| mos_tt | FO4 | peak I(VDD) (uA) | 213.53 | 209.80 | 1.018 | - | - |
| mos_tt | FO4 | Cin (charge, Miller incl.) (fF) | 4.23 | 4.18 | 1.013 | - | - |
| mos_ss | 2 fF + 1 x cell | tpLH (ps) | 68.91 | 68.25 | 1.010 | <= 1.05 | yes |
| mos_ss | 2 fF + 1 x cell | tpHL (ps) | 66.91 | 63.26 | 1.058 | <= 1.05 | no |
| mos_ss | 2 fF + 1 x cell | energy/transition (fJ) | 6.43 | 6.22 | 1.034 | <= 1.05 | yes |
| mos_ss | 2 fF + 1 x cell | peak I(VDD) (uA) | 153.64 | 150.99 | 1.018 | - | - |
| mos_ss | 2 fF + 1 x cell | Cin (charge, Miller incl.) (fF) | 4.09 | 4.03 | 1.014 | - | - |
| mos_ss | FO4 | tpLH (ps) | 93.03 | 91.99 | 1.011 | <= 1.05 | yes |
| mos_ss | FO4 | tpHL (ps) | 87.63 | 82.27 | 1.065 | <= 1.05 | no |
| mos_ss | FO4 | energy/transition (fJ) | 13.98 | 13.65 | 1.025 | <= 1.05 | yes |
| mos_ss | FO4 | peak I(VDD) (uA) | 180.61 | 177.57 | 1.017 | - | - |
| mos_ss | FO4 | Cin (charge, Miller incl.) (fF) | 4.09 | 4.03 | 1.014 | - | - |

Rise/fall mismatch at the target load, |tpLH - tpHL| / their mean (a target of its own, not a ratio to the kit cell):

| corner | arc | thr_tdc_dly (%) | sg13g2_inv_1 (%) | target (%) | met |
|---|---|---|---|---|---|
| mos_tt | A->Y | 1.59 | 6.59 | <= 2.00 | yes |
| mos_ss | A->Y | 2.95 | 7.58 | <= 2.00 | no |

Sign-off: DRC alone clean, DRC abutted clean, LVS match (alone and as an instance bound by position).
