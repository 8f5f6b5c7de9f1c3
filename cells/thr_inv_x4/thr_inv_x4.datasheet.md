# thr_inv_x4

Function `Y = !A`, a cell of the Thrumline library (IHP SG13G2); its nearest kit cell is `sg13g2_inv_4`.

Written by `flow/datasheet.py` from the committed Liberty files and `reports/thr_inv_x4.md`. Every number on this page stands in a table whose last column names its source: a route into the Liberty file of the column's corner (group by group, e.g. `cell(NAME)/pin(A)/capacitance * 1000`; the factor turns ns to ps, pF to fF, pJ to fJ, exactly), or the report row with the same key cells. Values are printed as the source holds them, not rounded; `tests/test_datasheet.py` looks each one up. In the plots, every point and legend value names its route in its tooltip; axis tick labels are scale marks.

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

Function: `Y = !A` (Liberty `function` of pin Y); the spec says `Y = !A`.

Pins, with the input capacitance (Liberty `capacitance`) at each corner:

| pin | direction | use | tt | ss | unit | source |
|---|---|---|---|---|---|---|
| A | input | signal | 15.3482 | 14.136 | fF | `cell(thr_inv_x4)/pin(A)/capacitance * 1000` |
| Y | output | signal | - | - | - | - |
| VDD | inout | power (`pg_pin`, `primary_power`) | - | - | - | - |
| VSS | inout | ground (`pg_pin`, `primary_ground`) | - | - | - | - |

## Area and pin limits

| quantity | tt | ss | unit | source |
|---|---|---|---|---|
| area | 16.9344 | 16.9344 | um² | `cell(thr_inv_x4)/area` |
| A rise_capacitance | 15.5728 | 14.4683 | fF | `cell(thr_inv_x4)/pin(A)/rise_capacitance * 1000` |
| A fall_capacitance | 15.1236 | 13.8037 | fF | `cell(thr_inv_x4)/pin(A)/fall_capacitance * 1000` |
| A max_transition | 2507.4 | 2507.4 | ps | `cell(thr_inv_x4)/pin(A)/max_transition * 1000` |
| Y max_capacitance | 2324.28 | 1916.29 | fF | `cell(thr_inv_x4)/pin(Y)/max_capacitance * 1000` |

Footprint `thr_inv`.

## Layout

![layout of thr_inv_x4](thr_inv_x4.layout.svg)

Drawn by `flow/layout_svg.py` from the signed-off layout `build/thr_inv_x4/thr_inv_x4.gds`: each drawn layer of the device and first-metal stack that the cell has (legend) merged into polygons, one colour a layer; the pin names from the Metal1 text; the dashed box is the placement boundary (prBoundary).

## Delay and transition against load

Arc A to Y: `timing_sense` `negative_unate`, `timing_type` `combinational`. Input slews plotted (the smallest, middle and largest `index_1` entry) and the load range (`index_2`):

| quantity | tt | ss | unit | source |
|---|---|---|---|---|
| input slew smallest | 18.6 | 18.6 | ps | `cell(thr_inv_x4)/pin(Y)/timing[related_pin=A]/cell_rise/index_1[0] * 1000` |
| input slew middle | 216 | 216 | ps | `cell(thr_inv_x4)/pin(Y)/timing[related_pin=A]/cell_rise/index_1[3] * 1000` |
| input slew largest | 2507.4 | 2507.4 | ps | `cell(thr_inv_x4)/pin(Y)/timing[related_pin=A]/cell_rise/index_1[6] * 1000` |
| load smallest | 1 | 1 | fF | `cell(thr_inv_x4)/pin(Y)/timing[related_pin=A]/cell_rise/index_2[0] * 1000` |
| load largest | 1200 | 1200 | fF | `cell(thr_inv_x4)/pin(Y)/timing[related_pin=A]/cell_rise/index_2[6] * 1000` |

![delay A-Y](thr_inv_x4.delay.A-Y.svg)

![transition A-Y](thr_inv_x4.transition.A-Y.svg)

Delay: `cell_rise` / `cell_fall`, from the input crossing to the output crossing at the library's `input_threshold_pct_*` / `output_threshold_pct_*`. Transition: `rise_transition` / `fall_transition` between the `slew_lower_threshold_pct_*` and `slew_upper_threshold_pct_*` (under Corners characterized). Solid lines and filled points: the first corner; dashed lines and open points: the other (legend).

## Energy against load

![energy A-Y](thr_inv_x4.energy.A-Y.svg)

Plotted: the raw `internal_power` tables of pin Y related to A, `rise_power` (Y rises) and `fall_power` (Y falls), in fJ (`pJ * 1000`), and their sum, the internal energy of one full cycle. Neither counts the load's share: the supply energy of a full cycle is `rise_power + fall_power + C_load * VDD^2` (VDD = `nom_voltage`); the Liberty file's header says how the split between the edges is measured. Values below zero are in the tables as characterized: by that split, the supply took charge back over that transition.

## Beside sg13g2_inv_4, at the same bench

From `reports/thr_inv_x4.md` (thr_inv_x4 beside sg13g2_inv_4): both cells post-layout, the same Magic extraction and the same ngspice bench; the bench conditions are in the report.

|  | thr_inv_x4 | sg13g2_inv_4 | ratio | source |
|---|---|---|---|---|
| area (um2) | 16.934 (3.36 x 5.04) | 10.886 (2.88 x 3.78) | 1.56 | `reports/thr_inv_x4.md` row `area (um2)` |

| corner | load | figure | thr_inv_x4 | sg13g2_inv_4 | ratio | target | met | source |
|---|---|---|---|---|---|---|---|---|
| mos_tt | 16 fF | tpLH (ps) | 54.72 | 53.79 | 1.017 | <= 1.05 | yes | `reports/thr_inv_x4.md` row `mos_tt · 16 fF · tpLH (ps)` |
| mos_tt | 16 fF | tpHL (ps) | 52.30 | 50.90 | 1.028 | <= 1.05 | yes | `reports/thr_inv_x4.md` row `mos_tt · 16 fF · tpHL (ps)` |
| mos_tt | 16 fF | energy/transition (fJ) | 17.64 | 17.93 | 0.984 | <= 1.05 | yes | `reports/thr_inv_x4.md` row `mos_tt · 16 fF · energy/transition (fJ)` |
| mos_tt | 16 fF | peak I(VDD) (uA) | 560.13 | 582.96 | 0.961 | - | - | `reports/thr_inv_x4.md` row `mos_tt · 16 fF · peak I(VDD) (uA)` |
| mos_tt | 16 fF | Cin (charge, Miller incl.) (fF) | 15.80 | 16.55 | 0.955 | - | - | `reports/thr_inv_x4.md` row `mos_tt · 16 fF · Cin (charge, Miller incl.) (fF)` |
| mos_tt | FO4 | tpLH (ps) | 79.84 | 79.01 | 1.011 | <= 1.05 | yes | `reports/thr_inv_x4.md` row `mos_tt · FO4 · tpLH (ps)` |
| mos_tt | FO4 | tpHL (ps) | 73.11 | 71.79 | 1.018 | <= 1.05 | yes | `reports/thr_inv_x4.md` row `mos_tt · FO4 · tpHL (ps)` |
| mos_tt | FO4 | energy/transition (fJ) | 52.26 | 54.73 | 0.955 | <= 1.05 | yes | `reports/thr_inv_x4.md` row `mos_tt · FO4 · energy/transition (fJ)` |
| mos_tt | FO4 | peak I(VDD) (uA) | 798.28 | 839.22 | 0.951 | - | - | `reports/thr_inv_x4.md` row `mos_tt · FO4 · peak I(VDD) (uA)` |
| mos_tt | FO4 | Cin (charge, Miller incl.) (fF) | 15.80 | 16.54 | 0.955 | - | - | `reports/thr_inv_x4.md` row `mos_tt · FO4 · Cin (charge, Miller incl.) (fF)` |
| mos_ss | 16 fF | tpLH (ps) | 64.48 | 63.53 | 1.015 | <= 1.05 | yes | `reports/thr_inv_x4.md` row `mos_ss · 16 fF · tpLH (ps)` |
| mos_ss | 16 fF | tpHL (ps) | 60.74 | 59.27 | 1.025 | <= 1.05 | yes | `reports/thr_inv_x4.md` row `mos_ss · 16 fF · tpHL (ps)` |
| mos_ss | 16 fF | energy/transition (fJ) | 17.55 | 17.82 | 0.985 | <= 1.05 | yes | `reports/thr_inv_x4.md` row `mos_ss · 16 fF · energy/transition (fJ)` |
| mos_ss | 16 fF | peak I(VDD) (uA) | 544.72 | 565.47 | 0.963 | - | - | `reports/thr_inv_x4.md` row `mos_ss · 16 fF · peak I(VDD) (uA)` |
| mos_ss | 16 fF | Cin (charge, Miller incl.) (fF) | 15.24 | 15.95 | 0.956 | - | - | `reports/thr_inv_x4.md` row `mos_ss · 16 fF · Cin (charge, Miller incl.) (fF)` |
| mos_ss | FO4 | tpLH (ps) | 90.48 | 89.41 | 1.012 | <= 1.05 | yes | `reports/thr_inv_x4.md` row `mos_ss · FO4 · tpLH (ps)` |
| mos_ss | FO4 | tpHL (ps) | 81.89 | 80.19 | 1.021 | <= 1.05 | yes | `reports/thr_inv_x4.md` row `mos_ss · FO4 · tpHL (ps)` |
| mos_ss | FO4 | energy/transition (fJ) | 50.69 | 53.07 | 0.955 | <= 1.05 | yes | `reports/thr_inv_x4.md` row `mos_ss · FO4 · energy/transition (fJ)` |
| mos_ss | FO4 | peak I(VDD) (uA) | 677.56 | 712.99 | 0.950 | - | - | `reports/thr_inv_x4.md` row `mos_ss · FO4 · peak I(VDD) (uA)` |
| mos_ss | FO4 | Cin (charge, Miller incl.) (fF) | 15.25 | 15.96 | 0.956 | - | - | `reports/thr_inv_x4.md` row `mos_ss · FO4 · Cin (charge, Miller incl.) (fF)` |

## Leakage

Static power from VDD at each input state (Liberty `leakage_power`), and `cell_leakage_power`:

| state | tt | ss | unit | source |
|---|---|---|---|---|
| when `!A` | 159.313 | 29.2502 | pW | `cell(thr_inv_x4)/leakage_power[when=!A]/value` |
| when `A` | 228.534 | 14.1109 | pW | `cell(thr_inv_x4)/leakage_power[when=A]/value` |
| cell_leakage_power | 193.924 | 21.6806 | pW | `cell(thr_inv_x4)/cell_leakage_power` |
