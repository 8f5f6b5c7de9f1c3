# thr_nand2_x1 beside sg13g2_nand2_1

Post-layout against post-layout: both cells extracted by the same Magic recipe (C parasitics, flow/magic/extract.tcl) and run through flow/bench/arc_tran.sp at 27 C, VDD 1.2 V, 84 ps input slew (20-80 %). Loads: 4 fF, and FO4 (four copies of the same cell). Energy per transition = VDD charge over one rise+fall cycle x VDD / 2. Cin by charge, Miller included.

Arcs (from the function `Y = !(A & B)`; other inputs held at the first state that lets the input through): A->Y with B=1 (negative unate); B->Y with A=1 (negative unate). Figures are named by the output edge (tpLH: the output rises); each arc is compared with the kit cell's same arc.

Sizes (the spec's chosen, from the sizing loop, reports/loop/thr_nand2_x1.tsv): MN0 W=0.70 um, MN1 W=0.70 um, MP0 W=1.10 um, MP1 W=1.04 um.

| | thr_nand2_x1 | sg13g2_nand2_1 | ratio |
|---|---|---|---|
| area (um2) | 14.515 (2.88 x 5.04) | 7.258 (1.92 x 3.78) | 2.00 |

| corner | load | arc | figure | thr_nand2_x1 | sg13g2_nand2_1 | ratio | target | met |
|---|---|---|---|---|---|---|---|---|
| mos_tt | 4 fF | A->Y | tpLH (ps) | 59.33 | 59.05 | 1.005 | <= 1.05 | yes |
| mos_tt | 4 fF | A->Y | tpHL (ps) | 71.72 | 69.91 | 1.026 | <= 1.05 | yes |
| mos_tt | 4 fF | A->Y | energy/transition (fJ) | 5.40 | 5.41 | 0.998 | <= 1.05 | yes |
| mos_tt | 4 fF | A->Y | peak I(VDD) (uA) | 151.54 | 154.41 | 0.981 | - | - |
| mos_tt | 4 fF | A->Y | Cin (charge, Miller incl.) (fF) | 4.35 | 4.39 | 0.991 | - | - |
| mos_tt | 4 fF | B->Y | tpLH (ps) | 65.09 | 63.44 | 1.026 | <= 1.05 | yes |
| mos_tt | 4 fF | B->Y | tpHL (ps) | 74.91 | 73.27 | 1.022 | <= 1.05 | yes |
| mos_tt | 4 fF | B->Y | energy/transition (fJ) | 6.17 | 6.23 | 0.990 | <= 1.05 | yes |
| mos_tt | 4 fF | B->Y | peak I(VDD) (uA) | 160.56 | 167.53 | 0.958 | - | - |
| mos_tt | 4 fF | B->Y | Cin (charge, Miller incl.) (fF) | 4.11 | 4.19 | 0.981 | - | - |
| mos_tt | FO4 | A->Y | tpLH (ps) | 86.18 | 84.77 | 1.017 | <= 1.05 | yes |
| mos_tt | FO4 | A->Y | tpHL (ps) | 110.06 | 105.06 | 1.048 | <= 1.05 | yes |
| mos_tt | FO4 | A->Y | energy/transition (fJ) | 15.27 | 15.40 | 0.991 | <= 1.05 | yes |
| mos_tt | FO4 | A->Y | peak I(VDD) (uA) | 208.26 | 211.44 | 0.985 | - | - |
| mos_tt | FO4 | A->Y | Cin (charge, Miller incl.) (fF) | 4.35 | 4.39 | 0.991 | - | - |
| mos_tt | FO4 | B->Y | tpLH (ps) | 91.94 | 87.86 | 1.046 | <= 1.05 | yes |
| mos_tt | FO4 | B->Y | tpHL (ps) | 113.36 | 108.27 | 1.047 | <= 1.05 | yes |
| mos_tt | FO4 | B->Y | energy/transition (fJ) | 15.13 | 15.44 | 0.980 | <= 1.05 | yes |
| mos_tt | FO4 | B->Y | peak I(VDD) (uA) | 201.50 | 213.76 | 0.943 | - | - |
| mos_tt | FO4 | B->Y | Cin (charge, Miller incl.) (fF) | 4.11 | 4.19 | 0.981 | - | - |
| mos_ss | 4 fF | A->Y | tpLH (ps) | 69.33 | 69.07 | 1.004 | <= 1.05 | yes |
| mos_ss | 4 fF | A->Y | tpHL (ps) | 81.75 | 79.53 | 1.028 | <= 1.05 | yes |
| mos_ss | 4 fF | A->Y | energy/transition (fJ) | 5.41 | 5.42 | 0.998 | <= 1.05 | yes |
| mos_ss | 4 fF | A->Y | peak I(VDD) (uA) | 145.30 | 148.23 | 0.980 | - | - |
| mos_ss | 4 fF | A->Y | Cin (charge, Miller incl.) (fF) | 4.21 | 4.24 | 0.992 | - | - |
| mos_ss | 4 fF | B->Y | tpLH (ps) | 74.97 | 73.23 | 1.024 | <= 1.05 | yes |
| mos_ss | 4 fF | B->Y | tpHL (ps) | 87.19 | 85.23 | 1.023 | <= 1.05 | yes |
| mos_ss | 4 fF | B->Y | energy/transition (fJ) | 6.13 | 6.20 | 0.989 | <= 1.05 | yes |
| mos_ss | 4 fF | B->Y | peak I(VDD) (uA) | 148.15 | 156.71 | 0.945 | - | - |
| mos_ss | 4 fF | B->Y | Cin (charge, Miller incl.) (fF) | 3.96 | 4.03 | 0.982 | - | - |
| mos_ss | FO4 | A->Y | tpLH (ps) | 98.88 | 97.03 | 1.019 | <= 1.05 | yes |
| mos_ss | FO4 | A->Y | tpHL (ps) | 124.59 | 118.53 | 1.051 | <= 1.05 | no |
| mos_ss | FO4 | A->Y | energy/transition (fJ) | 14.88 | 14.99 | 0.992 | <= 1.05 | yes |
| mos_ss | FO4 | A->Y | peak I(VDD) (uA) | 175.04 | 178.03 | 0.983 | - | - |
| mos_ss | FO4 | A->Y | Cin (charge, Miller incl.) (fF) | 4.21 | 4.24 | 0.992 | - | - |
| mos_ss | FO4 | B->Y | tpLH (ps) | 105.67 | 100.69 | 1.049 | <= 1.05 | yes |
| mos_ss | FO4 | B->Y | tpHL (ps) | 130.49 | 124.24 | 1.050 | <= 1.05 | no |
| mos_ss | FO4 | B->Y | energy/transition (fJ) | 14.65 | 14.93 | 0.981 | <= 1.05 | yes |
| mos_ss | FO4 | B->Y | peak I(VDD) (uA) | 168.66 | 179.40 | 0.940 | - | - |
| mos_ss | FO4 | B->Y | Cin (charge, Miller incl.) (fF) | 3.96 | 4.03 | 0.983 | - | - |

Worst arc of each figure (the largest over the arcs), ours beside the kit cell's:

| corner | load | figure | thr_nand2_x1 | arc | sg13g2_nand2_1 | arc | ratio |
|---|---|---|---|---|---|---|---|
| mos_tt | 4 fF | tpLH (ps) | 65.09 | B->Y | 63.44 | B->Y | 1.026 |
| mos_tt | 4 fF | tpHL (ps) | 74.91 | B->Y | 73.27 | B->Y | 1.022 |
| mos_tt | 4 fF | energy/transition (fJ) | 6.17 | B->Y | 6.23 | B->Y | 0.990 |
| mos_tt | 4 fF | peak I(VDD) (uA) | 160.56 | B->Y | 167.53 | B->Y | 0.958 |
| mos_tt | 4 fF | Cin (charge, Miller incl.) (fF) | 4.35 | A->Y | 4.39 | A->Y | 0.991 |
| mos_tt | FO4 | tpLH (ps) | 91.94 | B->Y | 87.86 | B->Y | 1.046 |
| mos_tt | FO4 | tpHL (ps) | 113.36 | B->Y | 108.27 | B->Y | 1.047 |
| mos_tt | FO4 | energy/transition (fJ) | 15.27 | A->Y | 15.44 | B->Y | 0.989 |
| mos_tt | FO4 | peak I(VDD) (uA) | 208.26 | A->Y | 213.76 | B->Y | 0.974 |
| mos_tt | FO4 | Cin (charge, Miller incl.) (fF) | 4.35 | A->Y | 4.39 | A->Y | 0.991 |
| mos_ss | 4 fF | tpLH (ps) | 74.97 | B->Y | 73.23 | B->Y | 1.024 |
| mos_ss | 4 fF | tpHL (ps) | 87.19 | B->Y | 85.23 | B->Y | 1.023 |
| mos_ss | 4 fF | energy/transition (fJ) | 6.13 | B->Y | 6.20 | B->Y | 0.989 |
| mos_ss | 4 fF | peak I(VDD) (uA) | 148.15 | B->Y | 156.71 | B->Y | 0.945 |
| mos_ss | 4 fF | Cin (charge, Miller incl.) (fF) | 4.21 | A->Y | 4.24 | A->Y | 0.992 |
| mos_ss | FO4 | tpLH (ps) | 105.67 | B->Y | 100.69 | B->Y | 1.049 |
| mos_ss | FO4 | tpHL (ps) | 130.49 | B->Y | 124.24 | B->Y | 1.050 |
| mos_ss | FO4 | energy/transition (fJ) | 14.88 | A->Y | 14.99 | A->Y | 0.992 |
| mos_ss | FO4 | peak I(VDD) (uA) | 175.04 | A->Y | 179.40 | B->Y | 0.976 |
| mos_ss | FO4 | Cin (charge, Miller incl.) (fF) | 4.21 | A->Y | 4.24 | A->Y | 0.992 |

Sign-off: DRC alone clean, DRC abutted clean, LVS match (alone and as an instance bound by position).
