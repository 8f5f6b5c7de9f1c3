# thr_inv_x1

Function `Y = !A`, a cell of the Thrumline library (IHP SG13G2); its nearest kit cell is `sg13g2_inv_1`.

Written by `flow/datasheet.py` from the committed Liberty files and `reports/thr_inv_x1.md`. Every number on this page stands in a table whose last column names its source: a route into the Liberty file of the column's corner (group by group, e.g. `cell(NAME)/pin(A)/capacitance * 1000`; the factor turns ns to ps, pF to fF, pJ to fJ, exactly), or the report row with the same key cells. Values are printed as the source holds them, not rounded; `tests/test_datasheet.py` looks each one up. In the plots, every point and legend value names its route in its tooltip; axis tick labels are scale marks.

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
| A | input | signal | 3.73798 | 3.3993 | fF | `cell(thr_inv_x1)/pin(A)/capacitance * 1000` |
| Y | output | signal | - | - | - | - |
| VDD | inout | power (`pg_pin`, `primary_power`) | - | - | - | - |
| VSS | inout | ground (`pg_pin`, `primary_ground`) | - | - | - | - |

## Area and pin limits

| quantity | tt | ss | unit | source |
|---|---|---|---|---|
| area | 9.6768 | 9.6768 | um² | `cell(thr_inv_x1)/area` |
| A rise_capacitance | 3.8139 | 3.46463 | fF | `cell(thr_inv_x1)/pin(A)/rise_capacitance * 1000` |
| A fall_capacitance | 3.66205 | 3.33397 | fF | `cell(thr_inv_x1)/pin(A)/fall_capacitance * 1000` |
| A max_transition | 2507.4 | 2507.4 | ps | `cell(thr_inv_x1)/pin(A)/max_transition * 1000` |
| Y max_capacitance | 580.487 | 478.48 | fF | `cell(thr_inv_x1)/pin(Y)/max_capacitance * 1000` |

Footprint `thr_inv`.

## Layout

![layout of thr_inv_x1](thr_inv_x1.layout.svg)

Drawn by `flow/layout_svg.py` from the signed-off layout `build/thr_inv_x1/thr_inv_x1.gds`: each drawn layer of the device and first-metal stack that the cell has (legend) merged into polygons, one colour a layer; the pin names from the Metal1 text; the dashed box is the placement boundary (prBoundary).

## Delay and transition against load

Arc A to Y: `timing_sense` `negative_unate`, `timing_type` `combinational`. Input slews plotted (the smallest, middle and largest `index_1` entry) and the load range (`index_2`):

| quantity | tt | ss | unit | source |
|---|---|---|---|---|
| input slew smallest | 18.6 | 18.6 | ps | `cell(thr_inv_x1)/pin(Y)/timing[related_pin=A]/cell_rise/index_1[0] * 1000` |
| input slew middle | 216 | 216 | ps | `cell(thr_inv_x1)/pin(Y)/timing[related_pin=A]/cell_rise/index_1[3] * 1000` |
| input slew largest | 2507.4 | 2507.4 | ps | `cell(thr_inv_x1)/pin(Y)/timing[related_pin=A]/cell_rise/index_1[6] * 1000` |
| load smallest | 1 | 1 | fF | `cell(thr_inv_x1)/pin(Y)/timing[related_pin=A]/cell_rise/index_2[0] * 1000` |
| load largest | 300 | 300 | fF | `cell(thr_inv_x1)/pin(Y)/timing[related_pin=A]/cell_rise/index_2[6] * 1000` |

![delay A-Y](thr_inv_x1.delay.A-Y.svg)

![transition A-Y](thr_inv_x1.transition.A-Y.svg)

Delay: `cell_rise` / `cell_fall`, from the input crossing to the output crossing at the library's `input_threshold_pct_*` / `output_threshold_pct_*`. Transition: `rise_transition` / `fall_transition` between the `slew_lower_threshold_pct_*` and `slew_upper_threshold_pct_*` (under Corners characterized). Solid lines and filled points: the first corner; dashed lines and open points: the other (legend).

## Energy against load

![energy A-Y](thr_inv_x1.energy.A-Y.svg)

Plotted: the raw `internal_power` tables of pin Y related to A, `rise_power` (Y rises) and `fall_power` (Y falls), in fJ (`pJ * 1000`), and their sum, the internal energy of one full cycle. Neither counts the load's share: the supply energy of a full cycle is `rise_power + fall_power + C_load * VDD^2` (VDD = `nom_voltage`); the Liberty file's header says how the split between the edges is measured. Values below zero are in the tables as characterized: by that split, the supply took charge back over that transition.

## Beside sg13g2_inv_1, at the same bench

From `reports/thr_inv_x1.md` (thr_inv_x1 beside sg13g2_inv_1): both cells post-layout, the same Magic extraction and the same ngspice bench; the bench conditions are in the report.

|  | thr_inv_x1 | sg13g2_inv_1 | ratio | source |
|---|---|---|---|---|
| area (um2) | 9.677 (1.92 x 5.04) | 5.443 (1.44 x 3.78) | 1.78 | `reports/thr_inv_x1.md` row `area (um2)` |

| corner | load | figure | thr_inv_x1 | sg13g2_inv_1 | ratio | target | met | source |
|---|---|---|---|---|---|---|---|---|
| mos_tt | 4 fF | tpLH (ps) | 57.21 | 55.04 | 1.040 | <= 1.05 | yes | `reports/thr_inv_x1.md` row `mos_tt · 4 fF · tpLH (ps)` |
| mos_tt | 4 fF | tpHL (ps) | 54.06 | 52.06 | 1.039 | <= 1.05 | yes | `reports/thr_inv_x1.md` row `mos_tt · 4 fF · tpHL (ps)` |
| mos_tt | 4 fF | energy/transition (fJ) | 4.84 | 4.73 | 1.023 | <= 1.05 | yes | `reports/thr_inv_x1.md` row `mos_tt · 4 fF · energy/transition (fJ)` |
| mos_tt | 4 fF | peak I(VDD) (uA) | 143.66 | 145.29 | 0.989 | - | - | `reports/thr_inv_x1.md` row `mos_tt · 4 fF · peak I(VDD) (uA)` |
| mos_tt | 4 fF | Cin (charge, Miller incl.) (fF) | 4.12 | 4.18 | 0.986 | - | - | `reports/thr_inv_x1.md` row `mos_tt · 4 fF · Cin (charge, Miller incl.) (fF)` |
| mos_tt | FO4 | tpLH (ps) | 83.47 | 80.92 | 1.032 | <= 1.05 | yes | `reports/thr_inv_x1.md` row `mos_tt · FO4 · tpLH (ps)` |
| mos_tt | FO4 | tpHL (ps) | 75.62 | 73.32 | 1.031 | <= 1.05 | yes | `reports/thr_inv_x1.md` row `mos_tt · FO4 · tpHL (ps)` |
| mos_tt | FO4 | energy/transition (fJ) | 13.99 | 14.05 | 0.996 | <= 1.05 | yes | `reports/thr_inv_x1.md` row `mos_tt · FO4 · energy/transition (fJ)` |
| mos_tt | FO4 | peak I(VDD) (uA) | 200.57 | 209.80 | 0.956 | - | - | `reports/thr_inv_x1.md` row `mos_tt · FO4 · peak I(VDD) (uA)` |
| mos_tt | FO4 | Cin (charge, Miller incl.) (fF) | 4.12 | 4.18 | 0.987 | - | - | `reports/thr_inv_x1.md` row `mos_tt · FO4 · Cin (charge, Miller incl.) (fF)` |
| mos_ss | 4 fF | tpLH (ps) | 67.14 | 64.89 | 1.035 | <= 1.05 | yes | `reports/thr_inv_x1.md` row `mos_ss · 4 fF · tpLH (ps)` |
| mos_ss | 4 fF | tpHL (ps) | 62.75 | 60.51 | 1.037 | <= 1.05 | yes | `reports/thr_inv_x1.md` row `mos_ss · 4 fF · tpHL (ps)` |
| mos_ss | 4 fF | energy/transition (fJ) | 4.84 | 4.72 | 1.025 | <= 1.05 | yes | `reports/thr_inv_x1.md` row `mos_ss · 4 fF · energy/transition (fJ)` |
| mos_ss | 4 fF | peak I(VDD) (uA) | 138.76 | 141.44 | 0.981 | - | - | `reports/thr_inv_x1.md` row `mos_ss · 4 fF · peak I(VDD) (uA)` |
| mos_ss | 4 fF | Cin (charge, Miller incl.) (fF) | 3.98 | 4.03 | 0.988 | - | - | `reports/thr_inv_x1.md` row `mos_ss · 4 fF · Cin (charge, Miller incl.) (fF)` |
| mos_ss | FO4 | tpLH (ps) | 95.24 | 91.99 | 1.035 | <= 1.05 | yes | `reports/thr_inv_x1.md` row `mos_ss · FO4 · tpLH (ps)` |
| mos_ss | FO4 | tpHL (ps) | 85.25 | 82.27 | 1.036 | <= 1.05 | yes | `reports/thr_inv_x1.md` row `mos_ss · FO4 · tpHL (ps)` |
| mos_ss | FO4 | energy/transition (fJ) | 13.62 | 13.65 | 0.998 | <= 1.05 | yes | `reports/thr_inv_x1.md` row `mos_ss · FO4 · energy/transition (fJ)` |
| mos_ss | FO4 | peak I(VDD) (uA) | 169.28 | 177.57 | 0.953 | - | - | `reports/thr_inv_x1.md` row `mos_ss · FO4 · peak I(VDD) (uA)` |
| mos_ss | FO4 | Cin (charge, Miller incl.) (fF) | 3.98 | 4.03 | 0.988 | - | - | `reports/thr_inv_x1.md` row `mos_ss · FO4 · Cin (charge, Miller incl.) (fF)` |

## Leakage

Static power from VDD at each input state (Liberty `leakage_power`), and `cell_leakage_power`:

| state | tt | ss | unit | source |
|---|---|---|---|---|
| when `!A` | 40.1948 | 7.33428 | pW | `cell(thr_inv_x1)/leakage_power[when=!A]/value` |
| when `A` | 57.1335 | 3.52776 | pW | `cell(thr_inv_x1)/leakage_power[when=A]/value` |
| cell_leakage_power | 48.6642 | 5.43102 | pW | `cell(thr_inv_x1)/cell_leakage_power` |
