# thr_fill_1

Filler of the Thrumline library (IHP SG13G2), LEF class `CORE SPACER`, no devices, no signal pins: the template's rails, ties, NWell and pSD with GatPoly for density, which a placer's filler placement puts in the gaps of a row. Liberty marks it `is_filler_cell : true` and `dont_use : true`.

Written by `flow/datasheet.py` from the committed Liberty files. Every number on this page stands in a table whose last column names its source: a route into the Liberty file of the column's corner (group by group, e.g. `cell(NAME)/pin(A)/capacitance * 1000`; the factor turns ns to ps, pF to fF, pJ to fJ, exactly). Values are printed as the source holds them, not rounded; `tests/test_datasheet.py` looks each one up.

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
| area | 2.4192 | 2.4192 | um² | `cell(thr_fill_1)/area` |

Footprint `thr_fill`.

## Layout

![layout of thr_fill_1](thr_fill_1.layout.svg)

Drawn by `flow/layout_svg.py` from the signed-off layout `build/thr_fill_1/thr_fill_1.gds`: each drawn layer of the device and first-metal stack that the cell has (legend) merged into polygons, one colour a layer; the pin names from the Metal1 text; the dashed box is the placement boundary (prBoundary).

## Leakage

Static power from VDD (Liberty `cell_leakage_power`; the cell has no inputs, so this one state is all):

| state | tt | ss | unit | source |
|---|---|---|---|---|
| cell_leakage_power | 0.00144 | 0.00144 | pW | `cell(thr_fill_1)/cell_leakage_power` |
