# thr_inv_x1 beside sg13g2_inv_1

Post-layout against post-layout: both cells extracted by the same Magic recipe (C parasitics, flow/magic/extract.tcl) and run through flow/bench/arc_tran.sp at 27 C, VDD 1.2 V, 84 ps input slew (20-80 %). Loads: 4 fF, and FO4 (four copies of the same cell). Energy per transition = VDD charge over one rise+fall cycle x VDD / 2. Cin by charge, Miller included.

Arcs (from the function `Y = !A`; other inputs held at the first state that lets the input through): A->Y (negative unate). Figures are named by the output edge (tpLH: the output rises); each arc is compared with the kit cell's same arc.

Sizes (the spec's chosen, from the sizing loop, reports/loop/thr_inv_x1.tsv): MN0 W=0.70 um, MP0 W=1.06 um.

| | thr_inv_x1 | sg13g2_inv_1 | ratio |
|---|---|---|---|
| area (um2) | 9.677 (1.92 x 5.04) | 5.443 (1.44 x 3.78) | 1.78 |

| corner | load | figure | thr_inv_x1 | sg13g2_inv_1 | ratio | target | met |
|---|---|---|---|---|---|---|---|
| mos_tt | 4 fF | tpLH (ps) | 57.21 | 55.04 | 1.040 | <= 1.05 | yes |
| mos_tt | 4 fF | tpHL (ps) | 54.06 | 52.06 | 1.039 | <= 1.05 | yes |
| mos_tt | 4 fF | energy/transition (fJ) | 4.84 | 4.73 | 1.023 | <= 1.05 | yes |
| mos_tt | 4 fF | peak I(VDD) (uA) | 143.66 | 145.29 | 0.989 | - | - |
| mos_tt | 4 fF | Cin (charge, Miller incl.) (fF) | 4.12 | 4.18 | 0.986 | - | - |
| mos_tt | FO4 | tpLH (ps) | 83.47 | 80.92 | 1.032 | <= 1.05 | yes |
| mos_tt | FO4 | tpHL (ps) | 75.62 | 73.32 | 1.031 | <= 1.05 | yes |
| mos_tt | FO4 | energy/transition (fJ) | 13.99 | 14.05 | 0.996 | <= 1.05 | yes |
| mos_tt | FO4 | peak I(VDD) (uA) | 200.57 | 209.80 | 0.956 | - | - |
| mos_tt | FO4 | Cin (charge, Miller incl.) (fF) | 4.12 | 4.18 | 0.987 | - | - |
| mos_ss | 4 fF | tpLH (ps) | 67.14 | 64.89 | 1.035 | <= 1.05 | yes |
| mos_ss | 4 fF | tpHL (ps) | 62.75 | 60.51 | 1.037 | <= 1.05 | yes |
| mos_ss | 4 fF | energy/transition (fJ) | 4.84 | 4.72 | 1.025 | <= 1.05 | yes |
| mos_ss | 4 fF | peak I(VDD) (uA) | 138.76 | 141.44 | 0.981 | - | - |
| mos_ss | 4 fF | Cin (charge, Miller incl.) (fF) | 3.98 | 4.03 | 0.988 | - | - |
| mos_ss | FO4 | tpLH (ps) | 95.24 | 91.99 | 1.035 | <= 1.05 | yes |
| mos_ss | FO4 | tpHL (ps) | 85.25 | 82.27 | 1.036 | <= 1.05 | yes |
| mos_ss | FO4 | energy/transition (fJ) | 13.62 | 13.65 | 0.998 | <= 1.05 | yes |
| mos_ss | FO4 | peak I(VDD) (uA) | 169.28 | 177.57 | 0.953 | - | - |
| mos_ss | FO4 | Cin (charge, Miller incl.) (fF) | 3.98 | 4.03 | 0.988 | - | - |

Sign-off: DRC alone clean, DRC abutted clean, LVS match (alone and as an instance bound by position).
