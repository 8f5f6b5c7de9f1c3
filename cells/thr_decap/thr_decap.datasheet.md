# thr_decap

MOS decoupling capacitor of the Thrumline library (IHP SG13G2), LEF class `CORE SPACER`, no signal pins: an NMOS with its gate on VDD and a PMOS with its gate on VSS, their gate capacitance between the rails; its nearest kit cells are `sg13g2_decap_4` and `sg13g2_decap_8`. Liberty marks it `is_decap_cell : true` and `dont_use : true`.

Written by `flow/datasheet.py` from the committed Liberty files and `reports/thr_decap.md`. Every number on this page stands in a table whose last column names its source: a route into the Liberty file of the column's corner (group by group, e.g. `cell(NAME)/pin(A)/capacitance * 1000`; the factor turns ns to ps, pF to fF, pJ to fJ, exactly), or the report row with the same key cells. Values are printed as the source holds them, not rounded; `tests/test_datasheet.py` looks each one up.

## Corners characterized

| corner | Liberty file | library | operating conditions |
|---|---|---|---|
| tt | `lib/thrumline_tt_1p20V_27C.lib` | `thrumline_tt_1p20V_27C` | `thrumline_tt_1p20V_27C` |
| ss | `lib/thrumline_ss_1p20V_27C.lib` | `thrumline_ss_1p20V_27C` | `thrumline_ss_1p20V_27C` |

| quantity | tt | ss | unit | source |
|---|---|---|---|---|
| nom_voltage | 1.2 | 1.2 | V | `nom_voltage` |
| nom_temperature | 27 | 27 | C | `nom_temperature` |
| nom_process | 1 | 1 |  | `nom_process` |
| default_max_transition | 2507.4 | 2507.4 | ps | `default_max_transition * 1000` |
| input_threshold_pct_rise | 50 | 50 | % | `input_threshold_pct_rise` |
| input_threshold_pct_fall | 50 | 50 | % | `input_threshold_pct_fall` |
| output_threshold_pct_rise | 50 | 50 | % | `output_threshold_pct_rise` |
| output_threshold_pct_fall | 50 | 50 | % | `output_threshold_pct_fall` |
| slew_lower_threshold_pct_rise | 20 | 20 | % | `slew_lower_threshold_pct_rise` |
| slew_upper_threshold_pct_rise | 80 | 80 | % | `slew_upper_threshold_pct_rise` |
| slew_lower_threshold_pct_fall | 20 | 20 | % | `slew_lower_threshold_pct_fall` |
| slew_upper_threshold_pct_fall | 80 | 80 | % | `slew_upper_threshold_pct_fall` |
| slew_derate_from_library | 1 | 1 |  | `slew_derate_from_library` |

## Function and pins

Pins (power and ground only):

| pin | direction | use | tt | ss | unit | source |
|---|---|---|---|---|---|---|
| VDD | inout | power (`pg_pin`, `primary_power`) | - | - | - | - |
| VSS | inout | ground (`pg_pin`, `primary_ground`) | - | - | - | - |

## Area and pin limits

| quantity | tt | ss | unit | source |
|---|---|---|---|---|
| area | 24.192 | 24.192 | um² | `cell(thr_decap)/area` |

Footprint `thr_decap`.

## Layout

![layout of thr_decap](thr_decap.layout.svg)

Drawn by `flow/layout_svg.py` from the signed-off layout `build/thr_decap/thr_decap.gds`: each drawn layer of the device and first-metal stack that the cell has (legend) merged into polygons, one colour a layer; the pin names from the Metal1 text; the dashed box is the placement boundary (prBoundary).

## Beside sg13g2_decap_4 and sg13g2_decap_8, at the same bench

From `reports/thr_decap.md` (thr_decap beside sg13g2_decap_4 and sg13g2_decap_8): every cell post-layout, the same Magic extraction and the same ngspice bench; the bench conditions are in the report.

| cell | size (um) | area (um2) | source |
|---|---|---|---|
| thr_decap | 4.80 x 5.04 | 24.192 | `reports/thr_decap.md` row `thr_decap` |
| sg13g2_decap_4 | 1.92 x 3.78 | 7.258 | `reports/thr_decap.md` row `sg13g2_decap_4` |
| sg13g2_decap_8 | 3.36 x 3.78 | 12.701 | `reports/thr_decap.md` row `sg13g2_decap_8` |

| corner | figure | thr_decap | sg13g2_decap_4 | sg13g2_decap_8 | source |
|---|---|---|---|---|---|
| mos_tt | capacitance (fF) | 65.883 | 18.899 | 37.459 | `reports/thr_decap.md` row `mos_tt · capacitance (fF)` |
| mos_tt | leakage current (pA) | 1121.74 | 334.06 | 668.13 | `reports/thr_decap.md` row `mos_tt · leakage current (pA)` |
| mos_tt | leakage power (pW) | 1346.08 | 400.88 | 801.76 | `reports/thr_decap.md` row `mos_tt · leakage power (pW)` |
| mos_tt | capacitance per area (fF/um2) | 2.7233 | 2.6041 | 2.9493 | `reports/thr_decap.md` row `mos_tt · capacitance per area (fF/um2)` |
| mos_tt | leakage per capacitance (pW/fF) | 20.4314 | 21.2113 | 21.4036 | `reports/thr_decap.md` row `mos_tt · leakage per capacitance (pW/fF)` |
| mos_ss | capacitance (fF) | 64.062 | 18.383 | 36.427 | `reports/thr_decap.md` row `mos_ss · capacitance (fF)` |
| mos_ss | leakage current (pA) | 315.11 | 92.76 | 185.53 | `reports/thr_decap.md` row `mos_ss · leakage current (pA)` |
| mos_ss | leakage power (pW) | 378.13 | 111.32 | 222.63 | `reports/thr_decap.md` row `mos_ss · leakage power (pW)` |
| mos_ss | capacitance per area (fF/um2) | 2.6481 | 2.5330 | 2.8681 | `reports/thr_decap.md` row `mos_ss · capacitance per area (fF/um2)` |
| mos_ss | leakage per capacitance (pW/fF) | 5.9026 | 6.0554 | 6.1118 | `reports/thr_decap.md` row `mos_ss · leakage per capacitance (pW/fF)` |

| corner | target | thr_decap | sg13g2_decap_4 | ratio | met | source |
|---|---|---|---|---|---|---|
| mos_tt | capacitance per area (fF/um2) >= 1.00 x | 2.7233 | 2.6041 | 1.046 | yes | `reports/thr_decap.md` row `mos_tt · capacitance per area (fF/um2) >= 1.00 x` |
| mos_tt | leakage per capacitance (pW/fF) <= 1.00 x | 20.4314 | 21.2113 | 0.963 | yes | `reports/thr_decap.md` row `mos_tt · leakage per capacitance (pW/fF) <= 1.00 x` |
| mos_ss | capacitance per area (fF/um2) >= 1.00 x | 2.6481 | 2.5330 | 1.045 | yes | `reports/thr_decap.md` row `mos_ss · capacitance per area (fF/um2) >= 1.00 x` |
| mos_ss | leakage per capacitance (pW/fF) <= 1.00 x | 5.9026 | 6.0554 | 0.975 | yes | `reports/thr_decap.md` row `mos_ss · leakage per capacitance (pW/fF) <= 1.00 x` |

## Leakage

Static power from VDD (Liberty `cell_leakage_power`; the cell has no inputs, so this one state is all):

| state | tt | ss | unit | source |
|---|---|---|---|---|
| cell_leakage_power | 1346.09 | 378.137 | pW | `cell(thr_decap)/cell_leakage_power` |
