# thr_nand2_x1 beside sg13g2_nand2_1

Post-layout against post-layout: both cells extracted by the same Magic recipe (C parasitics, flow/magic/extract.tcl) and run through flow/bench/arc_tran.sp at 27 C, VDD 1.2 V, 84 ps input slew (20-80 %). Loads: 4 fF, and FO4 (four copies of the same cell). Energy per transition = VDD charge over one rise+fall cycle x VDD / 2. Cin by charge, Miller included.

Arcs (from the function `Y = !(A & B)`; other inputs held at the first state that lets the input through): A->Y with B=1 (negative unate); B->Y with A=1 (negative unate). Figures are named by the output edge (tpLH: the output rises); each arc is compared with the kit cell's same arc.

Sizes (the spec's chosen, from the sizing loop, reports/loop/thr_nand2_x1.tsv): MN0 W=0.74 um, MN1 W=0.76 um, MP0 W=1.12 um, MP1 W=1.12 um.

| | thr_nand2_x1 | sg13g2_nand2_1 | ratio |
|---|---|---|---|
| area (um2) | 14.515 (2.88 x 5.04) | 7.258 (1.92 x 3.78) | 2.00 |

| corner | load | arc | figure | thr_nand2_x1 | sg13g2_nand2_1 | ratio | target | met |
|---|---|---|---|---|---|---|---|---|
| mos_tt | 4 fF | A->Y | tpLH (ps) | 59.45 | 59.05 | 1.007 | <= 1.05 | yes |
| mos_tt | 4 fF | A->Y | tpHL (ps) | 69.95 | 69.91 | 1.001 | <= 1.05 | yes |
| mos_tt | 4 fF | A->Y | energy/transition (fJ) | 5.51 | 5.41 | 1.018 | <= 1.05 | yes |
| mos_tt | 4 fF | A->Y | peak I(VDD) (uA) | 154.79 | 154.41 | 1.002 | - | - |
| mos_tt | 4 fF | A->Y | Cin (charge, Miller incl.) (fF) | 4.59 | 4.39 | 1.046 | - | - |
| mos_tt | 4 fF | B->Y | tpLH (ps) | 63.78 | 63.44 | 1.005 | <= 1.05 | yes |
| mos_tt | 4 fF | B->Y | tpHL (ps) | 72.88 | 73.27 | 0.995 | <= 1.05 | yes |
| mos_tt | 4 fF | B->Y | energy/transition (fJ) | 6.34 | 6.23 | 1.018 | <= 1.05 | yes |
| mos_tt | 4 fF | B->Y | peak I(VDD) (uA) | 168.34 | 167.53 | 1.005 | - | - |
| mos_tt | 4 fF | B->Y | Cin (charge, Miller incl.) (fF) | 4.40 | 4.19 | 1.052 | - | - |
| mos_tt | FO4 | A->Y | tpLH (ps) | 87.77 | 84.77 | 1.035 | <= 1.05 | yes |
| mos_tt | FO4 | A->Y | tpHL (ps) | 108.43 | 105.06 | 1.032 | <= 1.05 | yes |
| mos_tt | FO4 | A->Y | energy/transition (fJ) | 16.08 | 15.40 | 1.044 | <= 1.05 | yes |
| mos_tt | FO4 | A->Y | peak I(VDD) (uA) | 213.58 | 211.44 | 1.010 | - | - |
| mos_tt | FO4 | A->Y | Cin (charge, Miller incl.) (fF) | 4.59 | 4.39 | 1.046 | - | - |
| mos_tt | FO4 | B->Y | tpLH (ps) | 91.25 | 87.86 | 1.039 | <= 1.05 | yes |
| mos_tt | FO4 | B->Y | tpHL (ps) | 111.89 | 108.27 | 1.033 | <= 1.05 | yes |
| mos_tt | FO4 | B->Y | energy/transition (fJ) | 16.17 | 15.44 | 1.047 | <= 1.05 | yes |
| mos_tt | FO4 | B->Y | peak I(VDD) (uA) | 216.04 | 213.76 | 1.011 | - | - |
| mos_tt | FO4 | B->Y | Cin (charge, Miller incl.) (fF) | 4.40 | 4.19 | 1.052 | - | - |
| mos_ss | 4 fF | A->Y | tpLH (ps) | 69.46 | 69.07 | 1.006 | <= 1.05 | yes |
| mos_ss | 4 fF | A->Y | tpHL (ps) | 79.54 | 79.53 | 1.000 | <= 1.05 | yes |
| mos_ss | 4 fF | A->Y | energy/transition (fJ) | 5.52 | 5.42 | 1.018 | <= 1.05 | yes |
| mos_ss | 4 fF | A->Y | peak I(VDD) (uA) | 148.40 | 148.23 | 1.001 | - | - |
| mos_ss | 4 fF | A->Y | Cin (charge, Miller incl.) (fF) | 4.44 | 4.24 | 1.047 | - | - |
| mos_ss | 4 fF | B->Y | tpLH (ps) | 73.57 | 73.23 | 1.005 | <= 1.05 | yes |
| mos_ss | 4 fF | B->Y | tpHL (ps) | 84.77 | 85.23 | 0.995 | <= 1.05 | yes |
| mos_ss | 4 fF | B->Y | energy/transition (fJ) | 6.31 | 6.20 | 1.017 | <= 1.05 | yes |
| mos_ss | 4 fF | B->Y | peak I(VDD) (uA) | 156.93 | 156.71 | 1.001 | - | - |
| mos_ss | 4 fF | B->Y | Cin (charge, Miller incl.) (fF) | 4.25 | 4.03 | 1.053 | - | - |
| mos_ss | FO4 | A->Y | tpLH (ps) | 100.84 | 97.03 | 1.039 | <= 1.05 | yes |
| mos_ss | FO4 | A->Y | tpHL (ps) | 122.66 | 118.53 | 1.035 | <= 1.05 | yes |
| mos_ss | FO4 | A->Y | energy/transition (fJ) | 15.68 | 14.99 | 1.045 | <= 1.05 | yes |
| mos_ss | FO4 | A->Y | peak I(VDD) (uA) | 179.24 | 178.03 | 1.007 | - | - |
| mos_ss | FO4 | A->Y | Cin (charge, Miller incl.) (fF) | 4.44 | 4.24 | 1.047 | - | - |
| mos_ss | FO4 | B->Y | tpLH (ps) | 104.79 | 100.69 | 1.041 | <= 1.05 | yes |
| mos_ss | FO4 | B->Y | tpHL (ps) | 128.66 | 124.24 | 1.036 | <= 1.05 | yes |
| mos_ss | FO4 | B->Y | energy/transition (fJ) | 15.65 | 14.93 | 1.048 | <= 1.05 | yes |
| mos_ss | FO4 | B->Y | peak I(VDD) (uA) | 180.81 | 179.40 | 1.008 | - | - |
| mos_ss | FO4 | B->Y | Cin (charge, Miller incl.) (fF) | 4.25 | 4.03 | 1.053 | - | - |

Worst arc of each figure (the largest over the arcs), ours beside the kit cell's:

| corner | load | figure | thr_nand2_x1 | arc | sg13g2_nand2_1 | arc | ratio |
|---|---|---|---|---|---|---|---|
| mos_tt | 4 fF | tpLH (ps) | 63.78 | B->Y | 63.44 | B->Y | 1.005 |
| mos_tt | 4 fF | tpHL (ps) | 72.88 | B->Y | 73.27 | B->Y | 0.995 |
| mos_tt | 4 fF | energy/transition (fJ) | 6.34 | B->Y | 6.23 | B->Y | 1.018 |
| mos_tt | 4 fF | peak I(VDD) (uA) | 168.34 | B->Y | 167.53 | B->Y | 1.005 |
| mos_tt | 4 fF | Cin (charge, Miller incl.) (fF) | 4.59 | A->Y | 4.39 | A->Y | 1.046 |
| mos_tt | FO4 | tpLH (ps) | 91.25 | B->Y | 87.86 | B->Y | 1.039 |
| mos_tt | FO4 | tpHL (ps) | 111.89 | B->Y | 108.27 | B->Y | 1.033 |
| mos_tt | FO4 | energy/transition (fJ) | 16.17 | B->Y | 15.44 | B->Y | 1.047 |
| mos_tt | FO4 | peak I(VDD) (uA) | 216.04 | B->Y | 213.76 | B->Y | 1.011 |
| mos_tt | FO4 | Cin (charge, Miller incl.) (fF) | 4.59 | A->Y | 4.39 | A->Y | 1.046 |
| mos_ss | 4 fF | tpLH (ps) | 73.57 | B->Y | 73.23 | B->Y | 1.005 |
| mos_ss | 4 fF | tpHL (ps) | 84.77 | B->Y | 85.23 | B->Y | 0.995 |
| mos_ss | 4 fF | energy/transition (fJ) | 6.31 | B->Y | 6.20 | B->Y | 1.017 |
| mos_ss | 4 fF | peak I(VDD) (uA) | 156.93 | B->Y | 156.71 | B->Y | 1.001 |
| mos_ss | 4 fF | Cin (charge, Miller incl.) (fF) | 4.44 | A->Y | 4.24 | A->Y | 1.047 |
| mos_ss | FO4 | tpLH (ps) | 104.79 | B->Y | 100.69 | B->Y | 1.041 |
| mos_ss | FO4 | tpHL (ps) | 128.66 | B->Y | 124.24 | B->Y | 1.036 |
| mos_ss | FO4 | energy/transition (fJ) | 15.68 | A->Y | 14.99 | A->Y | 1.045 |
| mos_ss | FO4 | peak I(VDD) (uA) | 180.81 | B->Y | 179.40 | B->Y | 1.008 |
| mos_ss | FO4 | Cin (charge, Miller incl.) (fF) | 4.44 | A->Y | 4.24 | A->Y | 1.047 |

Sign-off: DRC alone clean, DRC abutted clean, LVS match, planted fault (open_drain) LVS mismatch, as it must.
