# thr_decap beside sg13g2_decap_4 and sg13g2_decap_8

Post-layout against post-layout: every cell extracted by the same Magic recipe (C parasitics, flow/magic/extract.tcl) and run through flow/bench/decap_ac.sp at 27 C, VDD 1.2 V. Capacitance: the small-signal capacitance between VDD and VSS at 1 MHz (the imaginary part of the supply current for 1 V of AC, over 2 pi f). Leakage: the supply current at DC, and VDD times it. Per area: over the cell's placement area (ours its width x height, a kit cell's its LEF SIZE).

Devices (the spec's): MN0 nmos W=1.00 um (2 fingers) L=1.46 um, gate on VDD; MP0 pmos W=2.60 um (2 fingers) L=1.46 um, gate on VSS.

| cell | size (um) | area (um2) |
|---|---|---|
| thr_decap | 4.80 x 5.04 | 24.192 |
| sg13g2_decap_4 | 1.92 x 3.78 | 7.258 |
| sg13g2_decap_8 | 3.36 x 3.78 | 12.701 |

| corner | figure | thr_decap | sg13g2_decap_4 | sg13g2_decap_8 |
|---|---|---|---|---|
| mos_tt | capacitance (fF) | 68.073 | 18.899 | 37.459 |
| mos_tt | leakage current (pA) | 1135.93 | 334.06 | 668.13 |
| mos_tt | leakage power (pW) | 1363.11 | 400.88 | 801.76 |
| mos_tt | capacitance per area (fF/um2) | 2.8139 | 2.6041 | 2.9493 |
| mos_tt | leakage per capacitance (pW/fF) | 20.0241 | 21.2113 | 21.4036 |
| mos_ss | capacitance (fF) | 66.197 | 18.383 | 36.427 |
| mos_ss | leakage current (pA) | 319.81 | 92.76 | 185.53 |
| mos_ss | leakage power (pW) | 383.77 | 111.32 | 222.63 |
| mos_ss | capacitance per area (fF/um2) | 2.7363 | 2.5330 | 2.8681 |
| mos_ss | leakage per capacitance (pW/fF) | 5.7974 | 6.0554 | 6.1118 |

Targets (the spec's reference), against sg13g2_decap_4 at every corner:

| corner | target | thr_decap | sg13g2_decap_4 | ratio | met |
|---|---|---|---|---|---|
| mos_tt | capacitance per area (fF/um2) >= 1.00 x | 2.8139 | 2.6041 | 1.081 | yes |
| mos_tt | leakage per capacitance (pW/fF) <= 1.00 x | 20.0241 | 21.2113 | 0.944 | yes |
| mos_ss | capacitance per area (fF/um2) >= 1.00 x | 2.7363 | 2.5330 | 1.080 | yes |
| mos_ss | leakage per capacitance (pW/fF) <= 1.00 x | 5.7974 | 6.0554 | 0.957 | yes |

Sign-off: DRC alone clean, DRC abutted clean, LVS match, planted fault (gate_vss) LVS mismatch, as it must.
