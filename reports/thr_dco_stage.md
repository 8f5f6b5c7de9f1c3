# thr_dco_stage: the DCO's delay stage beside a ring of sg13g2_inv_1

The DCO's current-starved inverting stage with a 3-bit binary trim (T2 the MSB) on its own analog supply VDDA (specification, sections 3.8 and 5.1), measured in a ring of 5 of its copies beside a ring of 5 sg13g2_inv_1 (its A on our IN, its Y on our OUT, its VDD on our VDDA: the kit inverter runs from VDDA too). Ours: `build/thr_dco_stage/extract/thr_dco_stage.spice`, Magic's extraction of the layout by flow/magic/extract.tcl (C parasitics); the kit ring's: `build/thr_dco_stage/ref/extract/sg13g2_inv_1.spice`, Magic's extraction of the layout by flow/magic/extract.tcl (C parasitics).

Bench: flow/bench/dco_ring.sp at 27 C, VDDA 1.2 V, VDD 1.2 V (a trim pin at VDD for a set bit, at 0 V otherwise); each stage wired by its pin names, the ring started from alternate levels; 4 periods left out, the next 4 measured; time step 2 ps. The supply sensitivity at code 3 from VDDA 1.14 V and 1.26 V (the kit ring's VDD the same).

Definitions: f, the window's 4 periods over its length, the window opened and closed by rising crossings of VDDA / 2 at one node of the ring. I(VDDA): the mean current VDDA delivers over the window. Energy per cycle: VDDA x its charge over the window / 4, the mean power over f, for the whole ring of 5 stages. Peak I(VDDA): the largest |I(VDDA)| in the window. Step: f at the next code less f at this one; the mean step, (f at code 7 - f at code 0) / 7. Supply sensitivity: (f at 1.26 V - f at 1.14 V) / f at 1.2 V / 0.12 V, at code 3. Power per GHz: the mean VDDA power at code 3 over its f.

## mos_tt

| code | T2 T1 T0 | f (GHz) | period (ps) | I(VDDA) (uA) | energy per cycle (fJ) | peak I(VDDA) (uA) | step to next code (GHz) | step / mean step |
|---|---|---|---|---|---|---|---|---|
| 0 | 0 0 0 | 1.1131 | 898.37 | 93.30 | 100.586 | 138.96 | 0.2395 | 1.652 |
| 1 | 0 0 1 | 1.3526 | 739.32 | 111.94 | 99.310 | 159.34 | 0.2088 | 1.440 |
| 2 | 0 1 0 | 1.5614 | 640.46 | 128.45 | 98.720 | 176.14 | 0.1601 | 1.105 |
| 3 | 0 1 1 | 1.7215 | 580.89 | 141.21 | 98.434 | 187.97 | 0.1314 | 0.906 |
| 4 | 1 0 0 | 1.8529 | 539.70 | 151.76 | 98.287 | 196.97 | 0.1068 | 0.737 |
| 5 | 1 0 1 | 1.9597 | 510.28 | 160.37 | 98.199 | 203.87 | 0.0912 | 0.629 |
| 6 | 1 1 0 | 2.0509 | 487.58 | 167.75 | 98.152 | 209.49 | 0.0768 | 0.530 |
| 7 | 1 1 1 | 2.1277 | 469.98 | 173.98 | 98.121 | 214.01 | - | - |
| sg13g2_inv_1 ring | - | 3.2685 | 305.95 | 137.05 | 50.318 | 161.79 | - | - |

## mos_ss

| code | T2 T1 T0 | f (GHz) | period (ps) | I(VDDA) (uA) | energy per cycle (fJ) | peak I(VDDA) (uA) | step to next code (GHz) | step / mean step |
|---|---|---|---|---|---|---|---|---|
| 0 | 0 0 0 | 0.9004 | 1110.56 | 72.94 | 97.204 | 115.40 | 0.1965 | 1.608 |
| 1 | 0 0 1 | 1.0969 | 911.62 | 88.24 | 96.525 | 131.63 | 0.1840 | 1.506 |
| 2 | 0 1 0 | 1.2810 | 780.67 | 102.67 | 96.177 | 146.17 | 0.1347 | 1.102 |
| 3 | 0 1 1 | 1.4157 | 706.37 | 113.32 | 96.052 | 155.80 | 0.1128 | 0.923 |
| 4 | 1 0 0 | 1.5285 | 654.24 | 122.30 | 96.020 | 163.23 | 0.0881 | 0.721 |
| 5 | 1 0 1 | 1.6166 | 618.58 | 129.34 | 96.010 | 168.70 | 0.0769 | 0.629 |
| 6 | 1 1 0 | 1.6935 | 590.49 | 135.51 | 96.021 | 173.21 | 0.0625 | 0.511 |
| 7 | 1 1 1 | 1.7560 | 569.48 | 140.52 | 96.030 | 176.72 | - | - |
| sg13g2_inv_1 ring | - | 2.6508 | 377.24 | 109.32 | 49.488 | 130.94 | - | - |

## Beside the kit ring

| corner | figure | thr_dco_stage | sg13g2_inv_1 ring | ratio |
|---|---|---|---|---|
| mos_tt | f at code 0 (GHz) | 1.1131 | 3.2685 | 0.341 |
| mos_tt | f at code 3 (GHz) | 1.7215 | 3.2685 | 0.527 |
| mos_tt | f at code 7 (GHz) | 2.1277 | 3.2685 | 0.651 |
| mos_tt | tuning range, fmax / fmin | 1.911 | - | - |
| mos_tt | mean step (GHz) | 0.1449 | - | - |
| mos_tt | f at VDDA 1.14 V, code 3 (GHz) | 1.5455 | 2.9310 | 0.527 |
| mos_tt | f at VDDA 1.26 V, code 3 (GHz) | 1.8956 | 3.6010 | 0.526 |
| mos_tt | supply sensitivity at code 3 (%/V) | 169.47 | 170.81 | 0.992 |
| mos_tt | power per GHz at code 3 (uW/GHz) | 98.435 | 50.318 | 1.956 |
| mos_tt | codes within 0.5 % of each other in f | none | - | - |
| mos_ss | f at code 0 (GHz) | 0.9004 | 2.6508 | 0.340 |
| mos_ss | f at code 3 (GHz) | 1.4157 | 2.6508 | 0.534 |
| mos_ss | f at code 7 (GHz) | 1.7560 | 2.6508 | 0.662 |
| mos_ss | tuning range, fmax / fmin | 1.950 | - | - |
| mos_ss | mean step (GHz) | 0.1222 | - | - |
| mos_ss | f at VDDA 1.14 V, code 3 (GHz) | 1.2561 | 2.3460 | 0.535 |
| mos_ss | f at VDDA 1.26 V, code 3 (GHz) | 1.5736 | 2.9519 | 0.533 |
| mos_ss | supply sensitivity at code 3 (%/V) | 186.87 | 190.47 | 0.981 |
| mos_ss | power per GHz at code 3 (uW/GHz) | 96.052 | 49.488 | 1.941 |
| mos_ss | codes within 0.5 % of each other in f | none | - | - |

## Targets (specification, section 5.1)

Judged by flow/gates.py at every corner; the supply sensitivity against the kit ring's at the same corner.

| corner | target | thr_dco_stage | limit | met |
|---|---|---|---|---|
| mos_tt | strictly monotonic in code: the smallest step (GHz) | 0.0768 | > 0 | yes |
| mos_tt | tuning range, fmax / fmin | 1.912 | >= 1.5 | yes |
| mos_tt | smallest step / mean step | 0.530 | >= 0.5 | yes |
| mos_tt | largest step / mean step | 1.652 | <= 2.0 | yes |
| mos_tt | supply sensitivity at code 3, ours over the sg13g2_inv_1 ring's (magnitudes) | 0.992 | <= 1.0 | yes |
| mos_ss | strictly monotonic in code: the smallest step (GHz) | 0.0625 | > 0 | yes |
| mos_ss | tuning range, fmax / fmin | 1.950 | >= 1.5 | yes |
| mos_ss | smallest step / mean step | 0.511 | >= 0.5 | yes |
| mos_ss | largest step / mean step | 1.608 | <= 2.0 | yes |
| mos_ss | supply sensitivity at code 3, ours over the sg13g2_inv_1 ring's (magnitudes) | 0.981 | <= 1.0 | yes |

Sign-off: DRC alone clean, DRC abutted clean, LVS match (alone and as an instance bound by position).

![frequency against code](../cells/thr_dco_stage/thr_dco_stage.freq.svg)
