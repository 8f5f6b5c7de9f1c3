# thr_buf_x2 beside sg13g2_buf_2

Post-layout against post-layout: both cells extracted by the same Magic recipe (C parasitics, flow/magic/extract.tcl) and run through flow/bench/arc_tran.sp at 27 C, VDD 1.2 V, 84 ps input slew (20-80 %). Loads: 8 fF, and FO4 (four copies of the same cell). Energy per transition = VDD charge over one rise+fall cycle x VDD / 2. Cin by charge, Miller included.

Arcs (from the function `Y = A`; other inputs held at the first state that lets the input through): A->Y (positive unate). Figures are named by the output edge (tpLH: the output rises); each arc is compared with the kit cell's same arc.

Sizes (the spec's chosen, from the sizing loop, reports/loop/thr_buf_x2.tsv): MN0 W=0.60 um, MP0 W=0.96 um, MN1 W=1.44 um, MP1 W=2.08 um.

| | thr_buf_x2 | sg13g2_buf_2 | ratio |
|---|---|---|---|
| area (um2) | 16.934 (3.36 x 5.04) | 9.072 (2.4 x 3.78) | 1.87 |

| corner | load | figure | thr_buf_x2 | sg13g2_buf_2 | ratio | target | met |
|---|---|---|---|---|---|---|---|
| mos_tt | 8 fF | tpLH (ps) | 106.79 | 104.07 | 1.026 | <= 1.05 | yes |
| mos_tt | 8 fF | tpHL (ps) | 110.64 | 110.40 | 1.002 | <= 1.05 | yes |
| mos_tt | 8 fF | energy/transition (fJ) | 17.32 | 17.59 | 0.985 | <= 1.05 | yes |
| mos_tt | 8 fF | peak I(VDD) (uA) | 289.19 | 310.24 | 0.932 | - | - |
| mos_tt | 8 fF | Cin (charge, Miller incl.) (fF) | 3.70 | 3.99 | 0.926 | - | - |
| mos_tt | FO4 | tpLH (ps) | 112.58 | 109.01 | 1.033 | <= 1.05 | yes |
| mos_tt | FO4 | tpHL (ps) | 115.44 | 114.73 | 1.006 | <= 1.05 | yes |
| mos_tt | FO4 | energy/transition (fJ) | 22.33 | 23.45 | 0.952 | <= 1.05 | yes |
| mos_tt | FO4 | peak I(VDD) (uA) | 310.76 | 332.03 | 0.936 | - | - |
| mos_tt | FO4 | Cin (charge, Miller incl.) (fF) | 3.70 | 3.99 | 0.926 | - | - |
| mos_ss | 8 fF | tpLH (ps) | 125.29 | 121.86 | 1.028 | <= 1.05 | yes |
| mos_ss | 8 fF | tpHL (ps) | 131.05 | 130.72 | 1.003 | <= 1.05 | yes |
| mos_ss | 8 fF | energy/transition (fJ) | 17.20 | 17.47 | 0.984 | <= 1.05 | yes |
| mos_ss | 8 fF | peak I(VDD) (uA) | 238.97 | 256.89 | 0.930 | - | - |
| mos_ss | 8 fF | Cin (charge, Miller incl.) (fF) | 3.57 | 3.86 | 0.926 | - | - |
| mos_ss | FO4 | tpLH (ps) | 131.54 | 127.04 | 1.035 | <= 1.05 | yes |
| mos_ss | FO4 | tpHL (ps) | 136.15 | 135.19 | 1.007 | <= 1.05 | yes |
| mos_ss | FO4 | energy/transition (fJ) | 21.85 | 22.95 | 0.952 | <= 1.05 | yes |
| mos_ss | FO4 | peak I(VDD) (uA) | 256.04 | 272.91 | 0.938 | - | - |
| mos_ss | FO4 | Cin (charge, Miller incl.) (fF) | 3.57 | 3.86 | 0.926 | - | - |

Sign-off: DRC alone clean, DRC abutted clean, LVS match (alone and as an instance bound by position).
