# thr_decap beside sg13g2_decap_4 and sg13g2_decap_8

Post-layout against post-layout: every cell extracted by the same Magic recipe (C parasitics, flow/magic/extract.tcl) and run through flow/bench/decap_ac.sp at 27 C, VDD 1.2 V. Capacitance: the small-signal capacitance between VDD and VSS at 1 MHz (the imaginary part of the supply current for 1 V of AC, over 2 pi f). Leakage: the supply current at DC, and VDD times it. Per area: over the cell's placement area (ours its width x height, a kit cell's its LEF SIZE).

Devices (the spec's): MN0 nmos W=1.00 um (2 fingers) L=1.46 um, gate on VDD; MP0 pmos W=2.48 um (2 fingers) L=1.46 um, gate on VSS.

| cell | size (um) | area (um2) |
|---|---|---|
| thr_decap | 4.80 x 5.04 | 24.192 |
| sg13g2_decap_4 | 1.92 x 3.78 | 7.258 |
| sg13g2_decap_8 | 3.36 x 3.78 | 12.701 |

| corner | figure | thr_decap | sg13g2_decap_4 | sg13g2_decap_8 |
|---|---|---|---|---|
| mos_tt | capacitance (fF) | 65.883 | 18.899 | 37.459 |
| mos_tt | leakage current (pA) | 1121.74 | 334.06 | 668.13 |
| mos_tt | leakage power (pW) | 1346.08 | 400.88 | 801.76 |
| mos_tt | capacitance per area (fF/um2) | 2.7233 | 2.6041 | 2.9493 |
| mos_tt | leakage per capacitance (pW/fF) | 20.4314 | 21.2113 | 21.4036 |
| mos_ss | capacitance (fF) | 64.062 | 18.383 | 36.427 |
| mos_ss | leakage current (pA) | 315.11 | 92.76 | 185.53 |
| mos_ss | leakage power (pW) | 378.13 | 111.32 | 222.63 |
| mos_ss | capacitance per area (fF/um2) | 2.6481 | 2.5330 | 2.8681 |
| mos_ss | leakage per capacitance (pW/fF) | 5.9026 | 6.0554 | 6.1118 |

Targets (the spec's reference), against sg13g2_decap_4 at every corner:

| corner | target | thr_decap | sg13g2_decap_4 | ratio | met |
|---|---|---|---|---|---|
| mos_tt | capacitance per area (fF/um2) >= 1.00 x | 2.7233 | 2.6041 | 1.046 | yes |
| mos_tt | leakage per capacitance (pW/fF) <= 1.00 x | 20.4314 | 21.2113 | 0.963 | yes |
| mos_ss | capacitance per area (fF/um2) >= 1.00 x | 2.6481 | 2.5330 | 1.045 | yes |
| mos_ss | leakage per capacitance (pW/fF) <= 1.00 x | 5.9026 | 6.0554 | 0.975 | yes |

Sign-off: DRC alone clean, DRC abutted clean, LVS match (alone and as an instance bound by position).
