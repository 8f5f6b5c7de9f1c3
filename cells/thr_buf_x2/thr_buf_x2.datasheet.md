# thr_buf_x2

Function `Y = A`, a cell of the Thrumline library (IHP SG13G2); its nearest kit cell is `sg13g2_buf_2`.

Written by `flow/datasheet.py` from the committed Liberty files and `reports/thr_buf_x2.md`. Every number on this page stands in a table whose last column names its source: a route into the Liberty file of the column's corner (group by group, e.g. `cell(NAME)/pin(A)/capacitance * 1000`; the factor turns ns to ps, pF to fF, pJ to fJ, exactly), or the report row with the same key cells. Values are printed as the source holds them, not rounded; `tests/test_datasheet.py` looks each one up. In the plots, every point and legend value names its route in its tooltip; axis tick labels are scale marks.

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

Function: `Y = A` (Liberty `function` of pin Y); the spec says `Y = A`.

Pins, with the input capacitance (Liberty `capacitance`) at each corner:

| pin | direction | use | tt | ss | unit | source |
|---|---|---|---|---|---|---|
| A | input | signal | 3.07664 | 2.89645 | fF | `cell(thr_buf_x2)/pin(A)/capacitance * 1000` |
| Y | output | signal | - | - | - | - |
| VDD | inout | power (`pg_pin`, `primary_power`) | - | - | - | - |
| VSS | inout | ground (`pg_pin`, `primary_ground`) | - | - | - | - |

## Area and pin limits

| quantity | tt | ss | unit | source |
|---|---|---|---|---|
| area | 16.9344 | 16.9344 | um² | `cell(thr_buf_x2)/area` |
| A rise_capacitance | 3.11123 | 2.92589 | fF | `cell(thr_buf_x2)/pin(A)/rise_capacitance * 1000` |
| A fall_capacitance | 3.04205 | 2.86701 | fF | `cell(thr_buf_x2)/pin(A)/fall_capacitance * 1000` |
| A max_transition | 2507.4 | 2507.4 | ps | `cell(thr_buf_x2)/pin(A)/max_transition * 1000` |
| Y max_capacitance | 1159.61 | 948.815 | fF | `cell(thr_buf_x2)/pin(Y)/max_capacitance * 1000` |

Footprint `thr_buf`.

## Layout

![layout of thr_buf_x2](thr_buf_x2.layout.svg)

Drawn by `flow/layout_svg.py` from the signed-off layout `build/thr_buf_x2/thr_buf_x2.gds`: each drawn layer of the device and first-metal stack that the cell has (legend) merged into polygons, one colour a layer; the pin names from the Metal1 text; the dashed box is the placement boundary (prBoundary).

## Delay and transition against load

Arc A to Y: `timing_sense` `positive_unate`, `timing_type` `combinational`. Input slews plotted (the smallest, middle and largest `index_1` entry) and the load range (`index_2`):

| quantity | tt | ss | unit | source |
|---|---|---|---|---|
| input slew smallest | 18.6 | 18.6 | ps | `cell(thr_buf_x2)/pin(Y)/timing[related_pin=A]/cell_rise/index_1[0] * 1000` |
| input slew middle | 216 | 216 | ps | `cell(thr_buf_x2)/pin(Y)/timing[related_pin=A]/cell_rise/index_1[3] * 1000` |
| input slew largest | 2507.4 | 2507.4 | ps | `cell(thr_buf_x2)/pin(Y)/timing[related_pin=A]/cell_rise/index_1[6] * 1000` |
| load smallest | 1 | 1 | fF | `cell(thr_buf_x2)/pin(Y)/timing[related_pin=A]/cell_rise/index_2[0] * 1000` |
| load largest | 600 | 600 | fF | `cell(thr_buf_x2)/pin(Y)/timing[related_pin=A]/cell_rise/index_2[6] * 1000` |

![delay A-Y](thr_buf_x2.delay.A-Y.svg)

![transition A-Y](thr_buf_x2.transition.A-Y.svg)

Delay: `cell_rise` / `cell_fall`, from the input crossing to the output crossing at the library's `input_threshold_pct_*` / `output_threshold_pct_*`. Transition: `rise_transition` / `fall_transition` between the `slew_lower_threshold_pct_*` and `slew_upper_threshold_pct_*` (under Corners characterized). Solid lines and filled points: the first corner; dashed lines and open points: the other (legend).

## Energy against load

![energy A-Y](thr_buf_x2.energy.A-Y.svg)

Plotted: the raw `internal_power` tables of pin Y related to A, `rise_power` (Y rises) and `fall_power` (Y falls), in fJ (`pJ * 1000`), and their sum, the internal energy of one full cycle. Neither counts the load's share: the supply energy of a full cycle is `rise_power + fall_power + C_load * VDD^2` (VDD = `nom_voltage`); the Liberty file's header says how the split between the edges is measured.

## Beside sg13g2_buf_2, at the same bench

From `reports/thr_buf_x2.md` (thr_buf_x2 beside sg13g2_buf_2): both cells post-layout, the same Magic extraction and the same ngspice bench; the bench conditions are in the report.

|  | thr_buf_x2 | sg13g2_buf_2 | ratio | source |
|---|---|---|---|---|
| area (um2) | 16.934 (3.36 x 5.04) | 9.072 (2.4 x 3.78) | 1.87 | `reports/thr_buf_x2.md` row `area (um2)` |

| corner | load | figure | thr_buf_x2 | sg13g2_buf_2 | ratio | target | met | source |
|---|---|---|---|---|---|---|---|---|
| mos_tt | 8 fF | tpLH (ps) | 106.79 | 104.07 | 1.026 | <= 1.05 | yes | `reports/thr_buf_x2.md` row `mos_tt · 8 fF · tpLH (ps)` |
| mos_tt | 8 fF | tpHL (ps) | 110.64 | 110.40 | 1.002 | <= 1.05 | yes | `reports/thr_buf_x2.md` row `mos_tt · 8 fF · tpHL (ps)` |
| mos_tt | 8 fF | energy/transition (fJ) | 17.32 | 17.59 | 0.985 | <= 1.05 | yes | `reports/thr_buf_x2.md` row `mos_tt · 8 fF · energy/transition (fJ)` |
| mos_tt | 8 fF | peak I(VDD) (uA) | 289.19 | 310.24 | 0.932 | - | - | `reports/thr_buf_x2.md` row `mos_tt · 8 fF · peak I(VDD) (uA)` |
| mos_tt | 8 fF | Cin (charge, Miller incl.) (fF) | 3.70 | 3.99 | 0.926 | - | - | `reports/thr_buf_x2.md` row `mos_tt · 8 fF · Cin (charge, Miller incl.) (fF)` |
| mos_tt | FO4 | tpLH (ps) | 112.58 | 109.01 | 1.033 | <= 1.05 | yes | `reports/thr_buf_x2.md` row `mos_tt · FO4 · tpLH (ps)` |
| mos_tt | FO4 | tpHL (ps) | 115.44 | 114.73 | 1.006 | <= 1.05 | yes | `reports/thr_buf_x2.md` row `mos_tt · FO4 · tpHL (ps)` |
| mos_tt | FO4 | energy/transition (fJ) | 22.33 | 23.45 | 0.952 | <= 1.05 | yes | `reports/thr_buf_x2.md` row `mos_tt · FO4 · energy/transition (fJ)` |
| mos_tt | FO4 | peak I(VDD) (uA) | 310.76 | 332.03 | 0.936 | - | - | `reports/thr_buf_x2.md` row `mos_tt · FO4 · peak I(VDD) (uA)` |
| mos_tt | FO4 | Cin (charge, Miller incl.) (fF) | 3.70 | 3.99 | 0.926 | - | - | `reports/thr_buf_x2.md` row `mos_tt · FO4 · Cin (charge, Miller incl.) (fF)` |
| mos_ss | 8 fF | tpLH (ps) | 125.29 | 121.86 | 1.028 | <= 1.05 | yes | `reports/thr_buf_x2.md` row `mos_ss · 8 fF · tpLH (ps)` |
| mos_ss | 8 fF | tpHL (ps) | 131.05 | 130.72 | 1.003 | <= 1.05 | yes | `reports/thr_buf_x2.md` row `mos_ss · 8 fF · tpHL (ps)` |
| mos_ss | 8 fF | energy/transition (fJ) | 17.20 | 17.47 | 0.984 | <= 1.05 | yes | `reports/thr_buf_x2.md` row `mos_ss · 8 fF · energy/transition (fJ)` |
| mos_ss | 8 fF | peak I(VDD) (uA) | 238.97 | 256.89 | 0.930 | - | - | `reports/thr_buf_x2.md` row `mos_ss · 8 fF · peak I(VDD) (uA)` |
| mos_ss | 8 fF | Cin (charge, Miller incl.) (fF) | 3.57 | 3.86 | 0.926 | - | - | `reports/thr_buf_x2.md` row `mos_ss · 8 fF · Cin (charge, Miller incl.) (fF)` |
| mos_ss | FO4 | tpLH (ps) | 131.54 | 127.04 | 1.035 | <= 1.05 | yes | `reports/thr_buf_x2.md` row `mos_ss · FO4 · tpLH (ps)` |
| mos_ss | FO4 | tpHL (ps) | 136.15 | 135.19 | 1.007 | <= 1.05 | yes | `reports/thr_buf_x2.md` row `mos_ss · FO4 · tpHL (ps)` |
| mos_ss | FO4 | energy/transition (fJ) | 21.85 | 22.95 | 0.952 | <= 1.05 | yes | `reports/thr_buf_x2.md` row `mos_ss · FO4 · energy/transition (fJ)` |
| mos_ss | FO4 | peak I(VDD) (uA) | 256.04 | 272.91 | 0.938 | - | - | `reports/thr_buf_x2.md` row `mos_ss · FO4 · peak I(VDD) (uA)` |
| mos_ss | FO4 | Cin (charge, Miller incl.) (fF) | 3.57 | 3.86 | 0.926 | - | - | `reports/thr_buf_x2.md` row `mos_ss · FO4 · Cin (charge, Miller incl.) (fF)` |

## Leakage

Static power from VDD at each input state (Liberty `leakage_power`), and `cell_leakage_power`:

| state | tt | ss | unit | source |
|---|---|---|---|---|
| when `!A` | 196.652 | 25.7798 | pW | `cell(thr_buf_x2)/leakage_power[when=!A]/value` |
| when `A` | 133.81 | 17.724 | pW | `cell(thr_buf_x2)/leakage_power[when=A]/value` |
| cell_leakage_power | 165.231 | 21.7519 | pW | `cell(thr_buf_x2)/cell_leakage_power` |
