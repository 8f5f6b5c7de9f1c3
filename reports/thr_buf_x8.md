# thr_buf_x8 beside sg13g2_buf_8

Post-layout against post-layout: both cells extracted by the same Magic recipe (C parasitics, flow/magic/extract.tcl) and run through flow/bench/arc_tran.sp at 27 C, VDD 1.2 V, 84 ps input slew (20-80 %). Loads: 32 fF, and FO4 (four copies of the same cell). Energy per transition = VDD charge over one rise+fall cycle x VDD / 2. Cin by charge, Miller included.

Arcs (from the function `Y = A`; other inputs held at the first state that lets the input through): A->Y (positive unate). Figures are named by the output edge (tpLH: the output rises); each arc is compared with the kit cell's same arc.

Sizes (the spec's chosen, from the sizing loop, reports/loop/thr_buf_x8.tsv): MN0 W=2.10 um, MP0 W=3.18 um, MN1 W=5.76 um, MP1 W=8.32 um.

| | thr_buf_x8 | sg13g2_buf_8 | ratio |
|---|---|---|---|
| area (um2) | 38.707 (7.68 x 5.04) | 23.587 (6.24 x 3.78) | 1.64 |

| corner | load | figure | thr_buf_x8 | sg13g2_buf_8 | ratio | target | met |
|---|---|---|---|---|---|---|---|
| mos_tt | 32 fF | tpLH (ps) | 104.47 | 101.89 | 1.025 | <= 1.05 | yes |
| mos_tt | 32 fF | tpHL (ps) | 111.86 | 110.54 | 1.012 | <= 1.05 | yes |
| mos_tt | 32 fF | energy/transition (fJ) | 63.59 | 65.08 | 0.977 | <= 1.05 | yes |
| mos_tt | 32 fF | peak I(VDD) (uA) | 1137.06 | 1201.56 | 0.946 | - | - |
| mos_tt | 32 fF | Cin (charge, Miller incl.) (fF) | 12.05 | 12.43 | 0.969 | - | - |
| mos_tt | FO4 | tpLH (ps) | 105.62 | 103.20 | 1.023 | <= 1.05 | yes |
| mos_tt | FO4 | tpHL (ps) | 112.66 | 111.53 | 1.010 | <= 1.05 | yes |
| mos_tt | FO4 | energy/transition (fJ) | 75.36 | 77.98 | 0.966 | <= 1.05 | yes |
| mos_tt | FO4 | peak I(VDD) (uA) | 1156.08 | 1227.61 | 0.942 | - | - |
| mos_tt | FO4 | Cin (charge, Miller incl.) (fF) | 12.05 | 12.43 | 0.969 | - | - |
| mos_ss | 32 fF | tpLH (ps) | 121.89 | 118.71 | 1.027 | <= 1.05 | yes |
| mos_ss | 32 fF | tpHL (ps) | 132.16 | 130.47 | 1.013 | <= 1.05 | yes |
| mos_ss | 32 fF | energy/transition (fJ) | 63.01 | 64.49 | 0.977 | <= 1.05 | yes |
| mos_ss | 32 fF | peak I(VDD) (uA) | 943.00 | 1000.99 | 0.942 | - | - |
| mos_ss | 32 fF | Cin (charge, Miller incl.) (fF) | 11.63 | 11.99 | 0.970 | - | - |
| mos_ss | FO4 | tpLH (ps) | 122.61 | 119.63 | 1.025 | <= 1.05 | yes |
| mos_ss | FO4 | tpHL (ps) | 132.41 | 130.95 | 1.011 | <= 1.05 | yes |
| mos_ss | FO4 | energy/transition (fJ) | 73.54 | 76.08 | 0.967 | <= 1.05 | yes |
| mos_ss | FO4 | peak I(VDD) (uA) | 951.72 | 1013.11 | 0.939 | - | - |
| mos_ss | FO4 | Cin (charge, Miller incl.) (fF) | 11.63 | 11.99 | 0.970 | - | - |

Sign-off: DRC alone clean, DRC abutted clean, LVS match (alone and as an instance bound by position).
