# thr_nand2_x1 beside sg13g2_nand2_1

Post-layout against post-layout: both cells extracted by the same Magic recipe (C parasitics, flow/magic/extract.tcl) and run through flow/bench/arc_tran.sp at 27 C, VDD 1.2 V, 84 ps input slew (20-80 %). Loads: 4 fF, and FO4 (four copies of the same cell). Energy per transition = VDD charge over one rise+fall cycle x VDD / 2. Cin by charge, Miller included.

Arcs (from the function `Y = !(A & B)`; other inputs held at the first state that lets the input through): A->Y with B=1 (negative unate); B->Y with A=1 (negative unate). Figures are named by the output edge (tpLH: the output rises); each arc is compared with the kit cell's same arc.

Sizes (the spec's chosen, from the sizing loop, reports/loop/thr_nand2_x1.tsv): MN0 W=0.74 um, MN1 W=0.76 um, MP0 W=1.12 um, MP1 W=1.12 um.

| | thr_nand2_x1 | sg13g2_nand2_1 | ratio |
|---|---|---|---|
| area (um2) | 14.515 (2.88 x 5.04) | 7.258 (1.92 x 3.78) | 2.00 |

| corner | load | arc | figure | thr_nand2_x1 | sg13g2_nand2_1 | ratio | target | met |
|---|---|---|---|---|---|---|---|---|
| mos_tt | 4 fF | A->Y | tpLH (ps) | 59.92 | 59.05 | 1.015 | <= 1.05 | yes |
| mos_tt | 4 fF | A->Y | tpHL (ps) | 70.51 | 69.91 | 1.009 | <= 1.05 | yes |
| mos_tt | 4 fF | A->Y | energy/transition (fJ) | 5.58 | 5.41 | 1.031 | <= 1.05 | yes |
| mos_tt | 4 fF | A->Y | peak I(VDD) (uA) | 155.43 | 154.41 | 1.007 | - | - |
| mos_tt | 4 fF | A->Y | Cin (charge, Miller incl.) (fF) | 4.59 | 4.39 | 1.046 | - | - |
| mos_tt | 4 fF | B->Y | tpLH (ps) | 63.97 | 63.44 | 1.008 | <= 1.05 | yes |
| mos_tt | 4 fF | B->Y | tpHL (ps) | 73.11 | 73.27 | 0.998 | <= 1.05 | yes |
| mos_tt | 4 fF | B->Y | energy/transition (fJ) | 6.39 | 6.23 | 1.027 | <= 1.05 | yes |
| mos_tt | 4 fF | B->Y | peak I(VDD) (uA) | 169.12 | 167.53 | 1.009 | - | - |
| mos_tt | 4 fF | B->Y | Cin (charge, Miller incl.) (fF) | 4.33 | 4.19 | 1.033 | - | - |
| mos_tt | FO4 | A->Y | tpLH (ps) | 87.57 | 84.77 | 1.033 | <= 1.05 | yes |
| mos_tt | FO4 | A->Y | tpHL (ps) | 108.20 | 105.06 | 1.030 | <= 1.05 | yes |
| mos_tt | FO4 | A->Y | energy/transition (fJ) | 16.16 | 15.40 | 1.049 | <= 1.05 | yes |
| mos_tt | FO4 | A->Y | peak I(VDD) (uA) | 213.01 | 211.44 | 1.007 | - | - |
| mos_tt | FO4 | A->Y | Cin (charge, Miller incl.) (fF) | 4.59 | 4.39 | 1.046 | - | - |
| mos_tt | FO4 | B->Y | tpLH (ps) | 90.76 | 87.86 | 1.033 | <= 1.05 | yes |
| mos_tt | FO4 | B->Y | tpHL (ps) | 111.15 | 108.27 | 1.027 | <= 1.05 | yes |
| mos_tt | FO4 | B->Y | energy/transition (fJ) | 16.00 | 15.44 | 1.036 | <= 1.05 | yes |
| mos_tt | FO4 | B->Y | peak I(VDD) (uA) | 215.91 | 213.76 | 1.010 | - | - |
| mos_tt | FO4 | B->Y | Cin (charge, Miller incl.) (fF) | 4.33 | 4.19 | 1.033 | - | - |
| mos_ss | 4 fF | A->Y | tpLH (ps) | 69.98 | 69.07 | 1.013 | <= 1.05 | yes |
| mos_ss | 4 fF | A->Y | tpHL (ps) | 80.22 | 79.53 | 1.009 | <= 1.05 | yes |
| mos_ss | 4 fF | A->Y | energy/transition (fJ) | 5.59 | 5.42 | 1.031 | <= 1.05 | yes |
| mos_ss | 4 fF | A->Y | peak I(VDD) (uA) | 148.88 | 148.23 | 1.004 | - | - |
| mos_ss | 4 fF | A->Y | Cin (charge, Miller incl.) (fF) | 4.44 | 4.24 | 1.047 | - | - |
| mos_ss | 4 fF | B->Y | tpLH (ps) | 73.77 | 73.23 | 1.007 | <= 1.05 | yes |
| mos_ss | 4 fF | B->Y | tpHL (ps) | 85.03 | 85.23 | 0.998 | <= 1.05 | yes |
| mos_ss | 4 fF | B->Y | energy/transition (fJ) | 6.36 | 6.20 | 1.026 | <= 1.05 | yes |
| mos_ss | 4 fF | B->Y | peak I(VDD) (uA) | 157.38 | 156.71 | 1.004 | - | - |
| mos_ss | 4 fF | B->Y | Cin (charge, Miller incl.) (fF) | 4.17 | 4.03 | 1.034 | - | - |
| mos_ss | FO4 | A->Y | tpLH (ps) | 100.59 | 97.03 | 1.037 | <= 1.05 | yes |
| mos_ss | FO4 | A->Y | tpHL (ps) | 122.38 | 118.53 | 1.032 | <= 1.05 | yes |
| mos_ss | FO4 | A->Y | energy/transition (fJ) | 15.76 | 14.99 | 1.051 | <= 1.05 | no |
| mos_ss | FO4 | A->Y | peak I(VDD) (uA) | 178.78 | 178.03 | 1.004 | - | - |
| mos_ss | FO4 | A->Y | Cin (charge, Miller incl.) (fF) | 4.45 | 4.24 | 1.047 | - | - |
| mos_ss | FO4 | B->Y | tpLH (ps) | 104.18 | 100.69 | 1.035 | <= 1.05 | yes |
| mos_ss | FO4 | B->Y | tpHL (ps) | 127.76 | 124.24 | 1.028 | <= 1.05 | yes |
| mos_ss | FO4 | B->Y | energy/transition (fJ) | 15.48 | 14.93 | 1.036 | <= 1.05 | yes |
| mos_ss | FO4 | B->Y | peak I(VDD) (uA) | 180.85 | 179.40 | 1.008 | - | - |
| mos_ss | FO4 | B->Y | Cin (charge, Miller incl.) (fF) | 4.17 | 4.03 | 1.034 | - | - |

Worst arc of each figure (the largest over the arcs), ours beside the kit cell's:

| corner | load | figure | thr_nand2_x1 | arc | sg13g2_nand2_1 | arc | ratio |
|---|---|---|---|---|---|---|---|
| mos_tt | 4 fF | tpLH (ps) | 63.97 | B->Y | 63.44 | B->Y | 1.008 |
| mos_tt | 4 fF | tpHL (ps) | 73.11 | B->Y | 73.27 | B->Y | 0.998 |
| mos_tt | 4 fF | energy/transition (fJ) | 6.39 | B->Y | 6.23 | B->Y | 1.027 |
| mos_tt | 4 fF | peak I(VDD) (uA) | 169.12 | B->Y | 167.53 | B->Y | 1.009 |
| mos_tt | 4 fF | Cin (charge, Miller incl.) (fF) | 4.59 | A->Y | 4.39 | A->Y | 1.046 |
| mos_tt | FO4 | tpLH (ps) | 90.76 | B->Y | 87.86 | B->Y | 1.033 |
| mos_tt | FO4 | tpHL (ps) | 111.15 | B->Y | 108.27 | B->Y | 1.027 |
| mos_tt | FO4 | energy/transition (fJ) | 16.16 | A->Y | 15.44 | B->Y | 1.046 |
| mos_tt | FO4 | peak I(VDD) (uA) | 215.91 | B->Y | 213.76 | B->Y | 1.010 |
| mos_tt | FO4 | Cin (charge, Miller incl.) (fF) | 4.59 | A->Y | 4.39 | A->Y | 1.046 |
| mos_ss | 4 fF | tpLH (ps) | 73.77 | B->Y | 73.23 | B->Y | 1.007 |
| mos_ss | 4 fF | tpHL (ps) | 85.03 | B->Y | 85.23 | B->Y | 0.998 |
| mos_ss | 4 fF | energy/transition (fJ) | 6.36 | B->Y | 6.20 | B->Y | 1.026 |
| mos_ss | 4 fF | peak I(VDD) (uA) | 157.38 | B->Y | 156.71 | B->Y | 1.004 |
| mos_ss | 4 fF | Cin (charge, Miller incl.) (fF) | 4.44 | A->Y | 4.24 | A->Y | 1.047 |
| mos_ss | FO4 | tpLH (ps) | 104.18 | B->Y | 100.69 | B->Y | 1.035 |
| mos_ss | FO4 | tpHL (ps) | 127.76 | B->Y | 124.24 | B->Y | 1.028 |
| mos_ss | FO4 | energy/transition (fJ) | 15.76 | A->Y | 14.99 | A->Y | 1.051 |
| mos_ss | FO4 | peak I(VDD) (uA) | 180.85 | B->Y | 179.40 | B->Y | 1.008 |
| mos_ss | FO4 | Cin (charge, Miller incl.) (fF) | 4.45 | A->Y | 4.24 | A->Y | 1.047 |

Sign-off: DRC alone clean, DRC abutted clean, LVS match, planted fault (open_drain) LVS mismatch, as it must.
