# thr_inv_x4 beside sg13g2_inv_4

Post-layout against post-layout: both cells extracted by the same Magic recipe (C parasitics, flow/magic/extract.tcl) and run through flow/bench/arc_tran.sp at 27 C, VDD 1.2 V, 84 ps input slew (20-80 %). Loads: 16 fF, and FO4 (four copies of the same cell). Energy per transition = VDD charge over one rise+fall cycle x VDD / 2. Cin by charge, Miller included.

Arcs (from the function `Y = !A`; other inputs held at the first state that lets the input through): A->Y (negative unate). Figures are named by the output edge (tpLH: the output rises); each arc is compared with the kit cell's same arc.

Sizes (the spec's chosen, from the sizing loop, reports/loop/thr_inv_x4.tsv): MN0 W=2.76 um, MP0 W=4.24 um.

| | thr_inv_x4 | sg13g2_inv_4 | ratio |
|---|---|---|---|
| area (um2) | 16.934 (3.36 x 5.04) | 10.886 (2.88 x 3.78) | 1.56 |

| corner | load | figure | thr_inv_x4 | sg13g2_inv_4 | ratio | target | met |
|---|---|---|---|---|---|---|---|
| mos_tt | 16 fF | tpLH (ps) | 54.72 | 53.79 | 1.017 | <= 1.05 | yes |
| mos_tt | 16 fF | tpHL (ps) | 52.30 | 50.90 | 1.028 | <= 1.05 | yes |
| mos_tt | 16 fF | energy/transition (fJ) | 17.64 | 17.93 | 0.984 | <= 1.05 | yes |
| mos_tt | 16 fF | peak I(VDD) (uA) | 560.13 | 582.96 | 0.961 | - | - |
| mos_tt | 16 fF | Cin (charge, Miller incl.) (fF) | 15.80 | 16.55 | 0.955 | - | - |
| mos_tt | FO4 | tpLH (ps) | 79.84 | 79.01 | 1.011 | <= 1.05 | yes |
| mos_tt | FO4 | tpHL (ps) | 73.11 | 71.79 | 1.018 | <= 1.05 | yes |
| mos_tt | FO4 | energy/transition (fJ) | 52.26 | 54.73 | 0.955 | <= 1.05 | yes |
| mos_tt | FO4 | peak I(VDD) (uA) | 798.28 | 839.22 | 0.951 | - | - |
| mos_tt | FO4 | Cin (charge, Miller incl.) (fF) | 15.80 | 16.54 | 0.955 | - | - |
| mos_ss | 16 fF | tpLH (ps) | 64.48 | 63.53 | 1.015 | <= 1.05 | yes |
| mos_ss | 16 fF | tpHL (ps) | 60.74 | 59.27 | 1.025 | <= 1.05 | yes |
| mos_ss | 16 fF | energy/transition (fJ) | 17.55 | 17.82 | 0.985 | <= 1.05 | yes |
| mos_ss | 16 fF | peak I(VDD) (uA) | 544.72 | 565.47 | 0.963 | - | - |
| mos_ss | 16 fF | Cin (charge, Miller incl.) (fF) | 15.24 | 15.95 | 0.956 | - | - |
| mos_ss | FO4 | tpLH (ps) | 90.48 | 89.41 | 1.012 | <= 1.05 | yes |
| mos_ss | FO4 | tpHL (ps) | 81.89 | 80.19 | 1.021 | <= 1.05 | yes |
| mos_ss | FO4 | energy/transition (fJ) | 50.69 | 53.07 | 0.955 | <= 1.05 | yes |
| mos_ss | FO4 | peak I(VDD) (uA) | 677.56 | 712.99 | 0.950 | - | - |
| mos_ss | FO4 | Cin (charge, Miller incl.) (fF) | 15.25 | 15.96 | 0.956 | - | - |

Sign-off: DRC alone clean, DRC abutted clean, LVS match (alone and as an instance bound by position).
