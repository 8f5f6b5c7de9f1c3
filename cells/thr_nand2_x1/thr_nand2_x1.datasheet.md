# thr_nand2_x1

Function `Y = !(A & B)`, a cell of the Thrumline library (IHP SG13G2); its nearest kit cell is `sg13g2_nand2_1`.

Written by `flow/datasheet.py` from the committed Liberty files and `reports/thr_nand2_x1.md`. Every number on this page stands in a table whose last column names its source: a route into the Liberty file of the column's corner (group by group, e.g. `cell(NAME)/pin(A)/capacitance * 1000`; the factor turns ns to ps, pF to fF, pJ to fJ, exactly), or the report row with the same key cells. Values are printed as the source holds them, not rounded; `tests/test_datasheet.py` looks each one up. In the plots, every point and legend value names its route in its tooltip; axis tick labels are scale marks.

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

Function: `Y = !(A&B)` (Liberty `function` of pin Y); the spec says `Y = !(A & B)`.

Pins, with the input capacitance (Liberty `capacitance`) at each corner:

| pin | direction | use | tt | ss | unit | source |
|---|---|---|---|---|---|---|
| A | input | signal | 3.60531 | 3.32898 | fF | `cell(thr_nand2_x1)/pin(A)/capacitance * 1000` |
| B | input | signal | 3.58462 | 3.37686 | fF | `cell(thr_nand2_x1)/pin(B)/capacitance * 1000` |
| Y | output | signal | - | - | - | - |
| VDD | inout | power (`pg_pin`, `primary_power`) | - | - | - | - |
| VSS | inout | ground (`pg_pin`, `primary_ground`) | - | - | - | - |

## Area and pin limits

| quantity | tt | ss | unit | source |
|---|---|---|---|---|
| area | 14.5152 | 14.5152 | um² | `cell(thr_nand2_x1)/area` |
| A rise_capacitance | 3.44798 | 3.21212 | fF | `cell(thr_nand2_x1)/pin(A)/rise_capacitance * 1000` |
| A fall_capacitance | 3.76265 | 3.44585 | fF | `cell(thr_nand2_x1)/pin(A)/fall_capacitance * 1000` |
| A max_transition | 2507.4 | 2507.4 | ps | `cell(thr_nand2_x1)/pin(A)/max_transition * 1000` |
| B rise_capacitance | 3.66279 | 3.47567 | fF | `cell(thr_nand2_x1)/pin(B)/rise_capacitance * 1000` |
| B fall_capacitance | 3.50645 | 3.27805 | fF | `cell(thr_nand2_x1)/pin(B)/fall_capacitance * 1000` |
| B max_transition | 2507.4 | 2507.4 | ps | `cell(thr_nand2_x1)/pin(B)/max_transition * 1000` |
| Y max_capacitance | 424.915 | 361.851 | fF | `cell(thr_nand2_x1)/pin(Y)/max_capacitance * 1000` |

Footprint `thr_nand2`.

## Layout

![layout of thr_nand2_x1](thr_nand2_x1.layout.svg)

Drawn by `flow/layout_svg.py` from the signed-off layout `build/thr_nand2_x1/thr_nand2_x1.gds`: each drawn layer of the device and first-metal stack that the cell has (legend) merged into polygons, one colour a layer; the pin names from the Metal1 text; the dashed box is the placement boundary (prBoundary).

## Delay and transition against load

Arc A to Y: `timing_sense` `negative_unate`, `timing_type` `combinational`. Input slews plotted (the smallest, middle and largest `index_1` entry) and the load range (`index_2`):

| quantity | tt | ss | unit | source |
|---|---|---|---|---|
| input slew smallest | 18.6 | 18.6 | ps | `cell(thr_nand2_x1)/pin(Y)/timing[related_pin=A]/cell_rise/index_1[0] * 1000` |
| input slew middle | 216 | 216 | ps | `cell(thr_nand2_x1)/pin(Y)/timing[related_pin=A]/cell_rise/index_1[3] * 1000` |
| input slew largest | 2507.4 | 2507.4 | ps | `cell(thr_nand2_x1)/pin(Y)/timing[related_pin=A]/cell_rise/index_1[6] * 1000` |
| load smallest | 1 | 1 | fF | `cell(thr_nand2_x1)/pin(Y)/timing[related_pin=A]/cell_rise/index_2[0] * 1000` |
| load largest | 300 | 300 | fF | `cell(thr_nand2_x1)/pin(Y)/timing[related_pin=A]/cell_rise/index_2[6] * 1000` |

![delay A-Y](thr_nand2_x1.delay.A-Y.svg)

![transition A-Y](thr_nand2_x1.transition.A-Y.svg)

Delay: `cell_rise` / `cell_fall`, from the input crossing to the output crossing at the library's `input_threshold_pct_*` / `output_threshold_pct_*`. Transition: `rise_transition` / `fall_transition` between the `slew_lower_threshold_pct_*` and `slew_upper_threshold_pct_*` (under Corners characterized). Solid lines and filled points: the first corner; dashed lines and open points: the other (legend).

Arc B to Y: `timing_sense` `negative_unate`, `timing_type` `combinational`. Input slews plotted (the smallest, middle and largest `index_1` entry) and the load range (`index_2`):

| quantity | tt | ss | unit | source |
|---|---|---|---|---|
| input slew smallest | 18.6 | 18.6 | ps | `cell(thr_nand2_x1)/pin(Y)/timing[related_pin=B]/cell_rise/index_1[0] * 1000` |
| input slew middle | 216 | 216 | ps | `cell(thr_nand2_x1)/pin(Y)/timing[related_pin=B]/cell_rise/index_1[3] * 1000` |
| input slew largest | 2507.4 | 2507.4 | ps | `cell(thr_nand2_x1)/pin(Y)/timing[related_pin=B]/cell_rise/index_1[6] * 1000` |
| load smallest | 1 | 1 | fF | `cell(thr_nand2_x1)/pin(Y)/timing[related_pin=B]/cell_rise/index_2[0] * 1000` |
| load largest | 300 | 300 | fF | `cell(thr_nand2_x1)/pin(Y)/timing[related_pin=B]/cell_rise/index_2[6] * 1000` |

![delay B-Y](thr_nand2_x1.delay.B-Y.svg)

![transition B-Y](thr_nand2_x1.transition.B-Y.svg)

Delay: `cell_rise` / `cell_fall`, from the input crossing to the output crossing at the library's `input_threshold_pct_*` / `output_threshold_pct_*`. Transition: `rise_transition` / `fall_transition` between the `slew_lower_threshold_pct_*` and `slew_upper_threshold_pct_*` (under Corners characterized). Solid lines and filled points: the first corner; dashed lines and open points: the other (legend).

## Energy against load

![energy A-Y](thr_nand2_x1.energy.A-Y.svg)

Plotted: the raw `internal_power` tables of pin Y related to A, `rise_power` (Y rises) and `fall_power` (Y falls), in fJ (`pJ * 1000`), and their sum, the internal energy of one full cycle. Neither counts the load's share: the supply energy of a full cycle is `rise_power + fall_power + C_load * VDD^2` (VDD = `nom_voltage`); the Liberty file's header says how the split between the edges is measured. Values below zero are in the tables as characterized: by that split, the supply took charge back over that transition.

![energy B-Y](thr_nand2_x1.energy.B-Y.svg)

Plotted: the raw `internal_power` tables of pin Y related to B, `rise_power` (Y rises) and `fall_power` (Y falls), in fJ (`pJ * 1000`), and their sum, the internal energy of one full cycle. Neither counts the load's share: the supply energy of a full cycle is `rise_power + fall_power + C_load * VDD^2` (VDD = `nom_voltage`); the Liberty file's header says how the split between the edges is measured. Values below zero are in the tables as characterized: by that split, the supply took charge back over that transition.

## Beside sg13g2_nand2_1, at the same bench

From `reports/thr_nand2_x1.md` (thr_nand2_x1 beside sg13g2_nand2_1): both cells post-layout, the same Magic extraction and the same ngspice bench; the bench conditions are in the report.

|  | thr_nand2_x1 | sg13g2_nand2_1 | ratio | source |
|---|---|---|---|---|
| area (um2) | 14.515 (2.88 x 5.04) | 7.258 (1.92 x 3.78) | 2.00 | `reports/thr_nand2_x1.md` row `area (um2)` |

| corner | load | arc | figure | thr_nand2_x1 | sg13g2_nand2_1 | ratio | target | met | source |
|---|---|---|---|---|---|---|---|---|---|
| mos_tt | 4 fF | A->Y | tpLH (ps) | 59.33 | 59.05 | 1.005 | <= 1.05 | yes | `reports/thr_nand2_x1.md` row `mos_tt · 4 fF · A->Y · tpLH (ps)` |
| mos_tt | 4 fF | A->Y | tpHL (ps) | 71.72 | 69.91 | 1.026 | <= 1.05 | yes | `reports/thr_nand2_x1.md` row `mos_tt · 4 fF · A->Y · tpHL (ps)` |
| mos_tt | 4 fF | A->Y | energy/transition (fJ) | 5.40 | 5.41 | 0.998 | <= 1.05 | yes | `reports/thr_nand2_x1.md` row `mos_tt · 4 fF · A->Y · energy/transition (fJ)` |
| mos_tt | 4 fF | A->Y | peak I(VDD) (uA) | 151.54 | 154.41 | 0.981 | - | - | `reports/thr_nand2_x1.md` row `mos_tt · 4 fF · A->Y · peak I(VDD) (uA)` |
| mos_tt | 4 fF | A->Y | Cin (charge, Miller incl.) (fF) | 4.35 | 4.39 | 0.991 | - | - | `reports/thr_nand2_x1.md` row `mos_tt · 4 fF · A->Y · Cin (charge, Miller incl.) (fF)` |
| mos_tt | 4 fF | B->Y | tpLH (ps) | 65.09 | 63.44 | 1.026 | <= 1.05 | yes | `reports/thr_nand2_x1.md` row `mos_tt · 4 fF · B->Y · tpLH (ps)` |
| mos_tt | 4 fF | B->Y | tpHL (ps) | 74.91 | 73.27 | 1.022 | <= 1.05 | yes | `reports/thr_nand2_x1.md` row `mos_tt · 4 fF · B->Y · tpHL (ps)` |
| mos_tt | 4 fF | B->Y | energy/transition (fJ) | 6.17 | 6.23 | 0.990 | <= 1.05 | yes | `reports/thr_nand2_x1.md` row `mos_tt · 4 fF · B->Y · energy/transition (fJ)` |
| mos_tt | 4 fF | B->Y | peak I(VDD) (uA) | 160.56 | 167.53 | 0.958 | - | - | `reports/thr_nand2_x1.md` row `mos_tt · 4 fF · B->Y · peak I(VDD) (uA)` |
| mos_tt | 4 fF | B->Y | Cin (charge, Miller incl.) (fF) | 4.11 | 4.19 | 0.981 | - | - | `reports/thr_nand2_x1.md` row `mos_tt · 4 fF · B->Y · Cin (charge, Miller incl.) (fF)` |
| mos_tt | FO4 | A->Y | tpLH (ps) | 86.18 | 84.77 | 1.017 | <= 1.05 | yes | `reports/thr_nand2_x1.md` row `mos_tt · FO4 · A->Y · tpLH (ps)` |
| mos_tt | FO4 | A->Y | tpHL (ps) | 110.06 | 105.06 | 1.048 | <= 1.05 | yes | `reports/thr_nand2_x1.md` row `mos_tt · FO4 · A->Y · tpHL (ps)` |
| mos_tt | FO4 | A->Y | energy/transition (fJ) | 15.27 | 15.40 | 0.991 | <= 1.05 | yes | `reports/thr_nand2_x1.md` row `mos_tt · FO4 · A->Y · energy/transition (fJ)` |
| mos_tt | FO4 | A->Y | peak I(VDD) (uA) | 208.26 | 211.44 | 0.985 | - | - | `reports/thr_nand2_x1.md` row `mos_tt · FO4 · A->Y · peak I(VDD) (uA)` |
| mos_tt | FO4 | A->Y | Cin (charge, Miller incl.) (fF) | 4.35 | 4.39 | 0.991 | - | - | `reports/thr_nand2_x1.md` row `mos_tt · FO4 · A->Y · Cin (charge, Miller incl.) (fF)` |
| mos_tt | FO4 | B->Y | tpLH (ps) | 91.94 | 87.86 | 1.046 | <= 1.05 | yes | `reports/thr_nand2_x1.md` row `mos_tt · FO4 · B->Y · tpLH (ps)` |
| mos_tt | FO4 | B->Y | tpHL (ps) | 113.36 | 108.27 | 1.047 | <= 1.05 | yes | `reports/thr_nand2_x1.md` row `mos_tt · FO4 · B->Y · tpHL (ps)` |
| mos_tt | FO4 | B->Y | energy/transition (fJ) | 15.13 | 15.44 | 0.980 | <= 1.05 | yes | `reports/thr_nand2_x1.md` row `mos_tt · FO4 · B->Y · energy/transition (fJ)` |
| mos_tt | FO4 | B->Y | peak I(VDD) (uA) | 201.50 | 213.76 | 0.943 | - | - | `reports/thr_nand2_x1.md` row `mos_tt · FO4 · B->Y · peak I(VDD) (uA)` |
| mos_tt | FO4 | B->Y | Cin (charge, Miller incl.) (fF) | 4.11 | 4.19 | 0.981 | - | - | `reports/thr_nand2_x1.md` row `mos_tt · FO4 · B->Y · Cin (charge, Miller incl.) (fF)` |
| mos_ss | 4 fF | A->Y | tpLH (ps) | 69.33 | 69.07 | 1.004 | <= 1.05 | yes | `reports/thr_nand2_x1.md` row `mos_ss · 4 fF · A->Y · tpLH (ps)` |
| mos_ss | 4 fF | A->Y | tpHL (ps) | 81.75 | 79.53 | 1.028 | <= 1.05 | yes | `reports/thr_nand2_x1.md` row `mos_ss · 4 fF · A->Y · tpHL (ps)` |
| mos_ss | 4 fF | A->Y | energy/transition (fJ) | 5.41 | 5.42 | 0.998 | <= 1.05 | yes | `reports/thr_nand2_x1.md` row `mos_ss · 4 fF · A->Y · energy/transition (fJ)` |
| mos_ss | 4 fF | A->Y | peak I(VDD) (uA) | 145.30 | 148.23 | 0.980 | - | - | `reports/thr_nand2_x1.md` row `mos_ss · 4 fF · A->Y · peak I(VDD) (uA)` |
| mos_ss | 4 fF | A->Y | Cin (charge, Miller incl.) (fF) | 4.21 | 4.24 | 0.992 | - | - | `reports/thr_nand2_x1.md` row `mos_ss · 4 fF · A->Y · Cin (charge, Miller incl.) (fF)` |
| mos_ss | 4 fF | B->Y | tpLH (ps) | 74.97 | 73.23 | 1.024 | <= 1.05 | yes | `reports/thr_nand2_x1.md` row `mos_ss · 4 fF · B->Y · tpLH (ps)` |
| mos_ss | 4 fF | B->Y | tpHL (ps) | 87.19 | 85.23 | 1.023 | <= 1.05 | yes | `reports/thr_nand2_x1.md` row `mos_ss · 4 fF · B->Y · tpHL (ps)` |
| mos_ss | 4 fF | B->Y | energy/transition (fJ) | 6.13 | 6.20 | 0.989 | <= 1.05 | yes | `reports/thr_nand2_x1.md` row `mos_ss · 4 fF · B->Y · energy/transition (fJ)` |
| mos_ss | 4 fF | B->Y | peak I(VDD) (uA) | 148.15 | 156.71 | 0.945 | - | - | `reports/thr_nand2_x1.md` row `mos_ss · 4 fF · B->Y · peak I(VDD) (uA)` |
| mos_ss | 4 fF | B->Y | Cin (charge, Miller incl.) (fF) | 3.96 | 4.03 | 0.982 | - | - | `reports/thr_nand2_x1.md` row `mos_ss · 4 fF · B->Y · Cin (charge, Miller incl.) (fF)` |
| mos_ss | FO4 | A->Y | tpLH (ps) | 98.88 | 97.03 | 1.019 | <= 1.05 | yes | `reports/thr_nand2_x1.md` row `mos_ss · FO4 · A->Y · tpLH (ps)` |
| mos_ss | FO4 | A->Y | tpHL (ps) | 124.59 | 118.53 | 1.051 | <= 1.05 | no | `reports/thr_nand2_x1.md` row `mos_ss · FO4 · A->Y · tpHL (ps)` |
| mos_ss | FO4 | A->Y | energy/transition (fJ) | 14.88 | 14.99 | 0.992 | <= 1.05 | yes | `reports/thr_nand2_x1.md` row `mos_ss · FO4 · A->Y · energy/transition (fJ)` |
| mos_ss | FO4 | A->Y | peak I(VDD) (uA) | 175.04 | 178.03 | 0.983 | - | - | `reports/thr_nand2_x1.md` row `mos_ss · FO4 · A->Y · peak I(VDD) (uA)` |
| mos_ss | FO4 | A->Y | Cin (charge, Miller incl.) (fF) | 4.21 | 4.24 | 0.992 | - | - | `reports/thr_nand2_x1.md` row `mos_ss · FO4 · A->Y · Cin (charge, Miller incl.) (fF)` |
| mos_ss | FO4 | B->Y | tpLH (ps) | 105.67 | 100.69 | 1.049 | <= 1.05 | yes | `reports/thr_nand2_x1.md` row `mos_ss · FO4 · B->Y · tpLH (ps)` |
| mos_ss | FO4 | B->Y | tpHL (ps) | 130.49 | 124.24 | 1.050 | <= 1.05 | no | `reports/thr_nand2_x1.md` row `mos_ss · FO4 · B->Y · tpHL (ps)` |
| mos_ss | FO4 | B->Y | energy/transition (fJ) | 14.65 | 14.93 | 0.981 | <= 1.05 | yes | `reports/thr_nand2_x1.md` row `mos_ss · FO4 · B->Y · energy/transition (fJ)` |
| mos_ss | FO4 | B->Y | peak I(VDD) (uA) | 168.66 | 179.40 | 0.940 | - | - | `reports/thr_nand2_x1.md` row `mos_ss · FO4 · B->Y · peak I(VDD) (uA)` |
| mos_ss | FO4 | B->Y | Cin (charge, Miller incl.) (fF) | 3.96 | 4.03 | 0.983 | - | - | `reports/thr_nand2_x1.md` row `mos_ss · FO4 · B->Y · Cin (charge, Miller incl.) (fF)` |

| corner | load | figure | thr_nand2_x1 | arc | sg13g2_nand2_1 | arc | ratio | source |
|---|---|---|---|---|---|---|---|---|
| mos_tt | 4 fF | tpLH (ps) | 65.09 | B->Y | 63.44 | B->Y | 1.026 | `reports/thr_nand2_x1.md` row `mos_tt · 4 fF · tpLH (ps)` |
| mos_tt | 4 fF | tpHL (ps) | 74.91 | B->Y | 73.27 | B->Y | 1.022 | `reports/thr_nand2_x1.md` row `mos_tt · 4 fF · tpHL (ps)` |
| mos_tt | 4 fF | energy/transition (fJ) | 6.17 | B->Y | 6.23 | B->Y | 0.990 | `reports/thr_nand2_x1.md` row `mos_tt · 4 fF · energy/transition (fJ)` |
| mos_tt | 4 fF | peak I(VDD) (uA) | 160.56 | B->Y | 167.53 | B->Y | 0.958 | `reports/thr_nand2_x1.md` row `mos_tt · 4 fF · peak I(VDD) (uA)` |
| mos_tt | 4 fF | Cin (charge, Miller incl.) (fF) | 4.35 | A->Y | 4.39 | A->Y | 0.991 | `reports/thr_nand2_x1.md` row `mos_tt · 4 fF · Cin (charge, Miller incl.) (fF)` |
| mos_tt | FO4 | tpLH (ps) | 91.94 | B->Y | 87.86 | B->Y | 1.046 | `reports/thr_nand2_x1.md` row `mos_tt · FO4 · tpLH (ps)` |
| mos_tt | FO4 | tpHL (ps) | 113.36 | B->Y | 108.27 | B->Y | 1.047 | `reports/thr_nand2_x1.md` row `mos_tt · FO4 · tpHL (ps)` |
| mos_tt | FO4 | energy/transition (fJ) | 15.27 | A->Y | 15.44 | B->Y | 0.989 | `reports/thr_nand2_x1.md` row `mos_tt · FO4 · energy/transition (fJ)` |
| mos_tt | FO4 | peak I(VDD) (uA) | 208.26 | A->Y | 213.76 | B->Y | 0.974 | `reports/thr_nand2_x1.md` row `mos_tt · FO4 · peak I(VDD) (uA)` |
| mos_tt | FO4 | Cin (charge, Miller incl.) (fF) | 4.35 | A->Y | 4.39 | A->Y | 0.991 | `reports/thr_nand2_x1.md` row `mos_tt · FO4 · Cin (charge, Miller incl.) (fF)` |
| mos_ss | 4 fF | tpLH (ps) | 74.97 | B->Y | 73.23 | B->Y | 1.024 | `reports/thr_nand2_x1.md` row `mos_ss · 4 fF · tpLH (ps)` |
| mos_ss | 4 fF | tpHL (ps) | 87.19 | B->Y | 85.23 | B->Y | 1.023 | `reports/thr_nand2_x1.md` row `mos_ss · 4 fF · tpHL (ps)` |
| mos_ss | 4 fF | energy/transition (fJ) | 6.13 | B->Y | 6.20 | B->Y | 0.989 | `reports/thr_nand2_x1.md` row `mos_ss · 4 fF · energy/transition (fJ)` |
| mos_ss | 4 fF | peak I(VDD) (uA) | 148.15 | B->Y | 156.71 | B->Y | 0.945 | `reports/thr_nand2_x1.md` row `mos_ss · 4 fF · peak I(VDD) (uA)` |
| mos_ss | 4 fF | Cin (charge, Miller incl.) (fF) | 4.21 | A->Y | 4.24 | A->Y | 0.992 | `reports/thr_nand2_x1.md` row `mos_ss · 4 fF · Cin (charge, Miller incl.) (fF)` |
| mos_ss | FO4 | tpLH (ps) | 105.67 | B->Y | 100.69 | B->Y | 1.049 | `reports/thr_nand2_x1.md` row `mos_ss · FO4 · tpLH (ps)` |
| mos_ss | FO4 | tpHL (ps) | 130.49 | B->Y | 124.24 | B->Y | 1.050 | `reports/thr_nand2_x1.md` row `mos_ss · FO4 · tpHL (ps)` |
| mos_ss | FO4 | energy/transition (fJ) | 14.88 | A->Y | 14.99 | A->Y | 0.992 | `reports/thr_nand2_x1.md` row `mos_ss · FO4 · energy/transition (fJ)` |
| mos_ss | FO4 | peak I(VDD) (uA) | 175.04 | A->Y | 179.40 | B->Y | 0.976 | `reports/thr_nand2_x1.md` row `mos_ss · FO4 · peak I(VDD) (uA)` |
| mos_ss | FO4 | Cin (charge, Miller incl.) (fF) | 4.21 | A->Y | 4.24 | A->Y | 0.992 | `reports/thr_nand2_x1.md` row `mos_ss · FO4 · Cin (charge, Miller incl.) (fF)` |

## Leakage

Static power from VDD at each input state (Liberty `leakage_power`), and `cell_leakage_power`:

| state | tt | ss | unit | source |
|---|---|---|---|---|
| when `!A&!B` | 45.6786 | 13.0065 | pW | `cell(thr_nand2_x1)/leakage_power[when=!A&!B]/value` |
| when `!A&B` | 41.0293 | 7.59148 | pW | `cell(thr_nand2_x1)/leakage_power[when=!A&B]/value` |
| when `A&!B` | 37.3897 | 7.00224 | pW | `cell(thr_nand2_x1)/leakage_power[when=A&!B]/value` |
| when `A&B` | 115.123 | 7.11486 | pW | `cell(thr_nand2_x1)/leakage_power[when=A&B]/value` |
| cell_leakage_power | 59.8053 | 8.67877 | pW | `cell(thr_nand2_x1)/cell_leakage_power` |
