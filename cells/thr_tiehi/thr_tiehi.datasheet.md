# thr_tiehi

Function `L_HI = 1`, a cell of the Thrumline library (IHP SG13G2); its nearest kit cell is `sg13g2_tiehi`.

Written by `flow/datasheet.py` from the committed Liberty files and `reports/thr_tiehi.md`. Every number on this page stands in a table whose last column names its source: a route into the Liberty file of the column's corner (group by group, e.g. `cell(NAME)/pin(A)/capacitance * 1000`; the factor turns ns to ps, pF to fF, pJ to fJ, exactly), or the report row with the same key cells. Values are printed as the source holds them, not rounded; `tests/test_datasheet.py` looks each one up.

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

Function: `L_HI = 1` (Liberty `function` of pin L_HI); the spec says `L_HI = 1`.

Pins (no inputs):

| pin | direction | use | tt | ss | unit | source |
|---|---|---|---|---|---|---|
| L_HI | output | signal | - | - | - | - |
| VDD | inout | power (`pg_pin`, `primary_power`) | - | - | - | - |
| VSS | inout | ground (`pg_pin`, `primary_ground`) | - | - | - | - |

## Area and pin limits

| quantity | tt | ss | unit | source |
|---|---|---|---|---|
| area | 16.9344 | 16.9344 | um² | `cell(thr_tiehi)/area` |

Footprint `thr_tiehi`.

## Layout

![layout of thr_tiehi](thr_tiehi.layout.svg)

Drawn by `flow/layout_svg.py` from the signed-off layout `build/thr_tiehi/thr_tiehi.gds`: each drawn layer of the device and first-metal stack that the cell has (legend) merged into polygons, one colour a layer; the pin names from the Metal1 text; the dashed box is the placement boundary (prBoundary).

## Output level

Pin L_HI holds logic `1` (Liberty `function`), the supply VDD (`nom_voltage` under Corners characterized). The cell has no inputs, hence no timing arcs, no delay or energy tables and no `max_capacitance`: its output never switches.

## Beside sg13g2_tiehi, at the same bench

From `reports/thr_tiehi.md` (thr_tiehi beside sg13g2_tiehi): both cells post-layout, the same Magic extraction and the same ngspice bench; the bench conditions are in the report.

|  | thr_tiehi | sg13g2_tiehi | ratio | source |
|---|---|---|---|---|
| area (um2) | 16.934 (3.36 x 5.04) | 7.258 (1.92 x 3.78) | 2.33 | `reports/thr_tiehi.md` row `area (um2)` |

| corner | figure | thr_tiehi | sg13g2_tiehi | ratio | source |
|---|---|---|---|---|---|
| mos_tt | output level, no load (V) | 1.2000 | 1.2000 | 1.000 | `reports/thr_tiehi.md` row `mos_tt · output level, no load (V)` |
| mos_tt | output resistance (kOhm) | 1.6782 | 1.6853 | 0.996 | `reports/thr_tiehi.md` row `mos_tt · output resistance (kOhm)` |
| mos_tt | leakage (pW) | 59.08 | 58.76 | 1.005 | `reports/thr_tiehi.md` row `mos_tt · leakage (pW)` |
| mos_ss | output level, no load (V) | 1.2000 | 1.2000 | 1.000 | `reports/thr_tiehi.md` row `mos_ss · output level, no load (V)` |
| mos_ss | output resistance (kOhm) | 1.9641 | 1.9723 | 0.996 | `reports/thr_tiehi.md` row `mos_ss · output resistance (kOhm)` |
| mos_ss | leakage (pW) | 16.06 | 15.98 | 1.005 | `reports/thr_tiehi.md` row `mos_ss · leakage (pW)` |

## Leakage

Static power from VDD (Liberty `cell_leakage_power`; the cell has no inputs, so this one state is all):

| state | tt | ss | unit | source |
|---|---|---|---|---|
| cell_leakage_power | 59.0752 | 16.0606 | pW | `cell(thr_tiehi)/cell_leakage_power` |
