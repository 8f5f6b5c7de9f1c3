# thr_tielo

Function `L_LO = 0`, a cell of the Thrumline library (IHP SG13G2); its nearest kit cell is `sg13g2_tielo`.

Written by `flow/datasheet.py` from the committed Liberty files and `reports/thr_tielo.md`. Every number on this page stands in a table whose last column names its source: a route into the Liberty file of the column's corner (group by group, e.g. `cell(NAME)/pin(A)/capacitance * 1000`; the factor turns ns to ps, pF to fF, pJ to fJ, exactly), or the report row with the same key cells. Values are printed as the source holds them, not rounded; `tests/test_datasheet.py` looks each one up.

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

Function: `L_LO = 0` (Liberty `function` of pin L_LO); the spec says `L_LO = 0`.

Pins (no inputs):

| pin | direction | use | tt | ss | unit | source |
|---|---|---|---|---|---|---|
| L_LO | output | signal | - | - | - | - |
| VDD | inout | power (`pg_pin`, `primary_power`) | - | - | - | - |
| VSS | inout | ground (`pg_pin`, `primary_ground`) | - | - | - | - |

## Area and pin limits

| quantity | tt | ss | unit | source |
|---|---|---|---|---|
| area | 14.5152 | 14.5152 | um² | `cell(thr_tielo)/area` |

Footprint `thr_tielo`.

## Layout

![layout of thr_tielo](thr_tielo.layout.svg)

Drawn by `flow/layout_svg.py` from the signed-off layout `build/thr_tielo/thr_tielo.gds`: each drawn layer of the device and first-metal stack that the cell has (legend) merged into polygons, one colour a layer; the pin names from the Metal1 text; the dashed box is the placement boundary (prBoundary).

## Output level

Pin L_LO holds logic `0` (Liberty `function`), the ground VSS. The cell has no inputs, hence no timing arcs, no delay or energy tables and no `max_capacitance`: its output never switches.

## Beside sg13g2_tielo, at the same bench

From `reports/thr_tielo.md` (thr_tielo beside sg13g2_tielo): both cells post-layout, the same Magic extraction and the same ngspice bench; the bench conditions are in the report.

|  | thr_tielo | sg13g2_tielo | ratio | source |
|---|---|---|---|---|
| area (um2) | 14.515 (2.88 x 5.04) | 7.258 (1.92 x 3.78) | 2.00 | `reports/thr_tielo.md` row `area (um2)` |

| corner | figure | thr_tielo | sg13g2_tielo | ratio | source |
|---|---|---|---|---|---|
| mos_tt | output level, no load (V) | 0.0000 | 0.0000 | - | `reports/thr_tielo.md` row `mos_tt · output level, no load (V)` |
| mos_tt | output resistance (kOhm) | 0.8512 | 0.8089 | 1.052 | `reports/thr_tielo.md` row `mos_tt · output resistance (kOhm)` |
| mos_tt | leakage (pW) | 56.61 | 58.57 | 0.967 | `reports/thr_tielo.md` row `mos_tt · leakage (pW)` |
| mos_ss | output level, no load (V) | 0.0000 | 0.0000 | - | `reports/thr_tielo.md` row `mos_ss · output level, no load (V)` |
| mos_ss | output resistance (kOhm) | 0.9036 | 0.8579 | 1.053 | `reports/thr_tielo.md` row `mos_ss · output resistance (kOhm)` |
| mos_ss | leakage (pW) | 14.80 | 15.28 | 0.969 | `reports/thr_tielo.md` row `mos_ss · leakage (pW)` |

## Leakage

Static power from VDD (Liberty `cell_leakage_power`; the cell has no inputs, so this one state is all):

| state | tt | ss | unit | source |
|---|---|---|---|---|
| cell_leakage_power | 56.6068 | 14.8046 | pW | `cell(thr_tielo)/cell_leakage_power` |
