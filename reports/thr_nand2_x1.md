# thr_nand2_x1 beside sg13g2_nand2_1

Post-layout against post-layout: both cells extracted by the same Magic recipe (C parasitics, flow/magic/extract.tcl) and run through flow/bench/arc_tran.sp at 27 C, VDD 1.2 V, 84 ps input slew (20-80 %). Loads: 4 fF, and FO4 (four copies of the same cell). Energy per transition = VDD charge over one rise+fall cycle x VDD / 2. Cin by charge, Miller included.

Arcs (from the function `Y = !(A & B)`; other inputs held at the first state that lets the input through): A->Y with B=1 (negative unate); B->Y with A=1 (negative unate). Figures are named by the output edge (tpLH: the output rises); each arc is compared with the kit cell's same arc.

Sizes (the spec's chosen, from the sizing loop, reports/loop/thr_nand2_x1.tsv): MN0 W=0.74 um, MN1 W=0.76 um, MP0 W=1.12 um, MP1 W=1.12 um.

| | thr_nand2_x1 | sg13g2_nand2_1 | ratio |
|---|---|---|---|
| area (um2) | 14.515 (2.88 x 5.04) | 7.258 (1.92 x 3.78) | 2.00 |

| corner | load | arc | figure | thr_nand2_x1 | sg13g2_nand2_1 | ratio | target | met |
|---|---|---|---|---|---|---|---|---|
| mos_tt | 4 fF | A->Y | tpLH (ps) | 59.31 | 59.05 | 1.004 | <= 1.05 | yes |
| mos_tt | 4 fF | A->Y | tpHL (ps) | 69.77 | 69.91 | 0.998 | <= 1.05 | yes |
| mos_tt | 4 fF | A->Y | energy/transition (fJ) | 5.50 | 5.41 | 1.016 | <= 1.05 | yes |
| mos_tt | 4 fF | A->Y | peak I(VDD) (uA) | 153.71 | 154.41 | 0.995 | - | - |
| mos_tt | 4 fF | A->Y | Cin (charge, Miller incl.) (fF) | 4.47 | 4.39 | 1.018 | - | - |
| mos_tt | 4 fF | B->Y | tpLH (ps) | 63.67 | 63.44 | 1.004 | <= 1.05 | yes |
| mos_tt | 4 fF | B->Y | tpHL (ps) | 72.74 | 73.27 | 0.993 | <= 1.05 | yes |
| mos_tt | 4 fF | B->Y | energy/transition (fJ) | 6.33 | 6.23 | 1.016 | <= 1.05 | yes |
| mos_tt | 4 fF | B->Y | peak I(VDD) (uA) | 168.11 | 167.53 | 1.003 | - | - |
| mos_tt | 4 fF | B->Y | Cin (charge, Miller incl.) (fF) | 4.38 | 4.19 | 1.046 | - | - |
| mos_tt | FO4 | A->Y | tpLH (ps) | 86.60 | 84.77 | 1.022 | <= 1.05 | yes |
| mos_tt | FO4 | A->Y | tpHL (ps) | 106.66 | 105.06 | 1.015 | <= 1.05 | yes |
| mos_tt | FO4 | A->Y | energy/transition (fJ) | 15.71 | 15.40 | 1.020 | <= 1.05 | yes |
| mos_tt | FO4 | A->Y | peak I(VDD) (uA) | 212.01 | 211.44 | 1.003 | - | - |
| mos_tt | FO4 | A->Y | Cin (charge, Miller incl.) (fF) | 4.47 | 4.39 | 1.018 | - | - |
| mos_tt | FO4 | B->Y | tpLH (ps) | 91.12 | 87.86 | 1.037 | <= 1.05 | yes |
| mos_tt | FO4 | B->Y | tpHL (ps) | 111.69 | 108.27 | 1.032 | <= 1.05 | yes |
| mos_tt | FO4 | B->Y | energy/transition (fJ) | 16.09 | 15.44 | 1.042 | <= 1.05 | yes |
| mos_tt | FO4 | B->Y | peak I(VDD) (uA) | 216.21 | 213.76 | 1.011 | - | - |
| mos_tt | FO4 | B->Y | Cin (charge, Miller incl.) (fF) | 4.38 | 4.19 | 1.046 | - | - |
| mos_ss | 4 fF | A->Y | tpLH (ps) | 69.30 | 69.07 | 1.003 | <= 1.05 | yes |
| mos_ss | 4 fF | A->Y | tpHL (ps) | 79.33 | 79.53 | 0.997 | <= 1.05 | yes |
| mos_ss | 4 fF | A->Y | energy/transition (fJ) | 5.50 | 5.42 | 1.015 | <= 1.05 | yes |
| mos_ss | 4 fF | A->Y | peak I(VDD) (uA) | 147.36 | 148.23 | 0.994 | - | - |
| mos_ss | 4 fF | A->Y | Cin (charge, Miller incl.) (fF) | 4.32 | 4.24 | 1.019 | - | - |
| mos_ss | 4 fF | B->Y | tpLH (ps) | 73.45 | 73.23 | 1.003 | <= 1.05 | yes |
| mos_ss | 4 fF | B->Y | tpHL (ps) | 84.59 | 85.23 | 0.993 | <= 1.05 | yes |
| mos_ss | 4 fF | B->Y | energy/transition (fJ) | 6.29 | 6.20 | 1.015 | <= 1.05 | yes |
| mos_ss | 4 fF | B->Y | peak I(VDD) (uA) | 156.85 | 156.71 | 1.001 | - | - |
| mos_ss | 4 fF | B->Y | Cin (charge, Miller incl.) (fF) | 4.22 | 4.03 | 1.047 | - | - |
| mos_ss | FO4 | A->Y | tpLH (ps) | 99.38 | 97.03 | 1.024 | <= 1.05 | yes |
| mos_ss | FO4 | A->Y | tpHL (ps) | 120.58 | 118.53 | 1.017 | <= 1.05 | yes |
| mos_ss | FO4 | A->Y | energy/transition (fJ) | 15.30 | 14.99 | 1.020 | <= 1.05 | yes |
| mos_ss | FO4 | A->Y | peak I(VDD) (uA) | 178.08 | 178.03 | 1.000 | - | - |
| mos_ss | FO4 | A->Y | Cin (charge, Miller incl.) (fF) | 4.32 | 4.24 | 1.018 | - | - |
| mos_ss | FO4 | B->Y | tpLH (ps) | 104.64 | 100.69 | 1.039 | <= 1.05 | yes |
| mos_ss | FO4 | B->Y | tpHL (ps) | 128.42 | 124.24 | 1.034 | <= 1.05 | yes |
| mos_ss | FO4 | B->Y | energy/transition (fJ) | 15.57 | 14.93 | 1.043 | <= 1.05 | yes |
| mos_ss | FO4 | B->Y | peak I(VDD) (uA) | 181.04 | 179.40 | 1.009 | - | - |
| mos_ss | FO4 | B->Y | Cin (charge, Miller incl.) (fF) | 4.22 | 4.03 | 1.048 | - | - |

Worst arc of each figure (the largest over the arcs), ours beside the kit cell's:

| corner | load | figure | thr_nand2_x1 | arc | sg13g2_nand2_1 | arc | ratio |
|---|---|---|---|---|---|---|---|
| mos_tt | 4 fF | tpLH (ps) | 63.67 | B->Y | 63.44 | B->Y | 1.004 |
| mos_tt | 4 fF | tpHL (ps) | 72.74 | B->Y | 73.27 | B->Y | 0.993 |
| mos_tt | 4 fF | energy/transition (fJ) | 6.33 | B->Y | 6.23 | B->Y | 1.016 |
| mos_tt | 4 fF | peak I(VDD) (uA) | 168.11 | B->Y | 167.53 | B->Y | 1.003 |
| mos_tt | 4 fF | Cin (charge, Miller incl.) (fF) | 4.47 | A->Y | 4.39 | A->Y | 1.018 |
| mos_tt | FO4 | tpLH (ps) | 91.12 | B->Y | 87.86 | B->Y | 1.037 |
| mos_tt | FO4 | tpHL (ps) | 111.69 | B->Y | 108.27 | B->Y | 1.032 |
| mos_tt | FO4 | energy/transition (fJ) | 16.09 | B->Y | 15.44 | B->Y | 1.042 |
| mos_tt | FO4 | peak I(VDD) (uA) | 216.21 | B->Y | 213.76 | B->Y | 1.011 |
| mos_tt | FO4 | Cin (charge, Miller incl.) (fF) | 4.47 | A->Y | 4.39 | A->Y | 1.018 |
| mos_ss | 4 fF | tpLH (ps) | 73.45 | B->Y | 73.23 | B->Y | 1.003 |
| mos_ss | 4 fF | tpHL (ps) | 84.59 | B->Y | 85.23 | B->Y | 0.993 |
| mos_ss | 4 fF | energy/transition (fJ) | 6.29 | B->Y | 6.20 | B->Y | 1.015 |
| mos_ss | 4 fF | peak I(VDD) (uA) | 156.85 | B->Y | 156.71 | B->Y | 1.001 |
| mos_ss | 4 fF | Cin (charge, Miller incl.) (fF) | 4.32 | A->Y | 4.24 | A->Y | 1.019 |
| mos_ss | FO4 | tpLH (ps) | 104.64 | B->Y | 100.69 | B->Y | 1.039 |
| mos_ss | FO4 | tpHL (ps) | 128.42 | B->Y | 124.24 | B->Y | 1.034 |
| mos_ss | FO4 | energy/transition (fJ) | 15.57 | B->Y | 14.99 | A->Y | 1.038 |
| mos_ss | FO4 | peak I(VDD) (uA) | 181.04 | B->Y | 179.40 | B->Y | 1.009 |
| mos_ss | FO4 | Cin (charge, Miller incl.) (fF) | 4.32 | A->Y | 4.24 | A->Y | 1.018 |

Sign-off: DRC alone clean, DRC abutted clean, LVS match, planted fault (open_drain) LVS mismatch, as it must.
