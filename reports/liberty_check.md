# Liberty against independent simulation

Written by `tests/independent/liberty/lc_report.py` from `tests/independent/liberty/check.py`,
which shares no code with the characterizer or `flow/`: its own decks with `.meas`
(`decks/edge_pair.sp`: one input slew and load, both edges, charges by in-circuit integrators;
`decks/dc_states.sp`: DC states), its own ngspice runner and its own Liberty parser.

Simulated per cell and corner: every DC input state (function, leakage), which also tells which inputs move the output and at which state of the other inputs (the first, counting from all low); then per such arc the four table corners plus 4 interior points per table type (seed `thrumline-libcheck-1`), each compared for all six table types; the capacitance point (index_1[1], index_2[0]); max_capacitance re-derived (the load where the worse output 20-80 % time reaches the kit's default_max_transition at the largest index_1; the output's is the smallest over its arcs). The points come from the Liberty's indices only. A cell without inputs (a tie): its DC state alone, and no arc, table or max_capacitance may be in its Liberty entry.

Limits: delay and transition ±5 %, power and capacitance ±10 %; rise/fall order of every table pair where the simulated gap exceeds 2 %; max_transition equal to the kit's default_max_transition; the checker's own step halving ±1 %.
Ratio = Liberty / simulation (step_halving: half-step result / normal-step result); worst = farthest from 1.

| corner | entry type | compared | worst ratio | at | limit | verdict |
|---|---|---|---|---|---|---|
| mos_tt | cell_rise | 251 | 1.0015 | thr_nand2_x1 B->Y 2.5074ns@0.001pF | ±5 % | pass |
| mos_tt | cell_fall | 251 | 1.0012 | thr_nand2_x1 B->Y 0.0186ns@0.1159pF | ±5 % | pass |
| mos_tt | rise_transition | 251 | 0.9872 | thr_buf_x2 A->Y 2.5074ns@0.02449pF | ±5 % | pass |
| mos_tt | fall_transition | 251 | 0.9904 | thr_buf_x2 A->Y 2.5074ns@0.02449pF | ±5 % | pass |
| mos_tt | rise_power | 251 | 0.9911 | thr_nand2_x1 B->Y 0.09537ns@0.3pF | ±10 % | pass |
| mos_tt | fall_power | 251 | 1.0257 | thr_nand2_x1 A->Y 0.09537ns@0.3pF | ±10 % | pass |
| mos_tt | capacitance | 9 | 0.9995 | thr_buf_x2 pin A at 0.04212ns@0.001pF | ±10 % | pass |
| mos_tt | rise_capacitance | 9 | 0.9995 | thr_buf_x2 pin A at 0.04212ns@0.001pF | ±10 % | pass |
| mos_tt | fall_capacitance | 9 | 0.9996 | thr_buf_x2 pin A at 0.04212ns@0.001pF | ±10 % | pass |
| mos_tt | max_capacitance | 8 | 0.9981 | thr_nand2_x1 pin Y | ±10 % | pass |
| mos_tt | leakage_power | 26 | 0.9832 | thr_pfd when REF&!FB&UP&!DN | ±10 % | pass |
| mos_tt | cell_leakage_power | 9 | 1.0013 | thr_pfd cell | ±10 % | pass |
| mos_tt | rise_constraint | 6 | 0.9930 | thr_pfd pin FB high pulse at 0.0186 ns (limit used 11%) | ±5 % + allowance | pass |
| mos_tt | fall_constraint | 6 | 0.9967 | thr_pfd pin REF low pulse at 0.0186 ns (limit used 6%) | ±5 % + allowance | pass |
| mos_tt | pin_fall_power | 8 | 0.9993 | thr_pfd pin FB 0.489ns@0.001pF | ±10 % | pass |
| mos_tt | step_halving | 136 | 0.9969 | thr_nand2_x1 B->Y 2.5074ns@0.3pF fall_power | ±1 % | pass |
| mos_tt | max_transition | 10 | - | all equal | | pass |
| mos_tt | timing_arc | 11 | - | all equal | | pass |
| mos_tt | timing_sense | 11 | - | all equal | | pass |
| mos_tt | timing_type | 47 | - | all equal | | pass |
| mos_tt | clock | 2 | - | all judged | | pass |
| mos_tt | function | 16 | - | all equal | | pass |
| mos_tt | order cell_rise/cell_fall | 179 | - | 158 judged | | pass |
| mos_tt | order rise_transition/fall_transition | 179 | - | 163 judged | | pass |
| mos_tt | order rise_power/fall_power | 179 | - | all judged | | pass |
| mos_tt | library | 17 | - | all equal | | pass |
| mos_tt | settled | 215 | - | all judged | | pass |
| mos_tt | not simulated | 5 | - | thr_decap, thr_fill_1, thr_fill_2, thr_fill_4, thr_tap: no signal pins: nothing to simulate | | pass |
| mos_ss | cell_rise | 251 | 1.0018 | thr_nand2_x1 B->Y 0.0186ns@0.04481pF | ±5 % | pass |
| mos_ss | cell_fall | 251 | 1.0018 | thr_buf_x8 A->Y 0.0186ns@0.6559pF | ±5 % | pass |
| mos_ss | rise_transition | 251 | 0.9904 | thr_buf_x8 A->Y 2.5074ns@0.003659pF | ±5 % | pass |
| mos_ss | fall_transition | 251 | 0.9927 | thr_buf_x8 A->Y 2.5074ns@0.003659pF | ±5 % | pass |
| mos_ss | rise_power | 251 | 0.9904 | thr_nand2_x1 B->Y 0.04212ns@0.3pF | ±10 % | pass |
| mos_ss | fall_power | 251 | 1.0182 | thr_inv_x1 A->Y 2.5074ns@0.04481pF | ±10 % | pass |
| mos_ss | capacitance | 9 | 0.9995 | thr_buf_x2 pin A at 0.04212ns@0.001pF | ±10 % | pass |
| mos_ss | rise_capacitance | 9 | 0.9994 | thr_buf_x2 pin A at 0.04212ns@0.001pF | ±10 % | pass |
| mos_ss | fall_capacitance | 9 | 0.9995 | thr_inv_x4 pin A at 0.04212ns@0.001pF | ±10 % | pass |
| mos_ss | max_capacitance | 8 | 1.0019 | thr_buf_x8 pin Y | ±10 % | pass |
| mos_ss | leakage_power | 26 | 0.9863 | thr_pfd when !REF&FB&UP&!DN | ±10 % | pass |
| mos_ss | cell_leakage_power | 9 | 1.0038 | thr_pfd cell | ±10 % | pass |
| mos_ss | rise_constraint | 6 | 0.9959 | thr_pfd pin REF high pulse at 0.0186 ns (limit used 7%) | ±5 % + allowance | pass |
| mos_ss | fall_constraint | 6 | 0.9973 | thr_pfd pin FB low pulse at 0.0186 ns (limit used 5%) | ±5 % + allowance | pass |
| mos_ss | pin_fall_power | 8 | 1.0018 | thr_pfd pin REF 0.0186ns@0.001pF | ±10 % | pass |
| mos_ss | step_halving | 136 | 1.0020 | thr_nand2_x1 A->Y 2.5074ns@0.3pF fall_power | ±1 % | pass |
| mos_ss | max_transition | 10 | - | all equal | | pass |
| mos_ss | timing_arc | 11 | - | all equal | | pass |
| mos_ss | timing_sense | 11 | - | all equal | | pass |
| mos_ss | timing_type | 47 | - | all equal | | pass |
| mos_ss | clock | 2 | - | all judged | | pass |
| mos_ss | function | 16 | - | all equal | | pass |
| mos_ss | order cell_rise/cell_fall | 179 | - | 159 judged | | pass |
| mos_ss | order rise_transition/fall_transition | 179 | - | 164 judged | | pass |
| mos_ss | order rise_power/fall_power | 179 | - | all judged | | pass |
| mos_ss | library | 17 | - | all equal | | pass |
| mos_ss | settled | 215 | - | all judged | | pass |
| mos_ss | not simulated | 5 | - | thr_decap, thr_fill_1, thr_fill_2, thr_fill_4, thr_tap: no signal pins: nothing to simulate | | pass |

| corner | Liberty | cell | arc | other inputs | sense (DC) | points simulated | max_capacitance found (pF) | verdict |
|---|---|---|---|---|---|---|---|---|
| mos_tt | thrumline_tt_1p20V_27C.lib | thr_buf_x2 | A->Y | - | positive_unate | 25 | 1.16 | pass |
| mos_tt | thrumline_tt_1p20V_27C.lib | thr_buf_x8 | A->Y | - | positive_unate | 28 | 4.639 | pass |
| mos_tt | thrumline_tt_1p20V_27C.lib | thr_inv_x1 | A->Y | - | negative_unate | 23 | 0.5805 | pass |
| mos_tt | thrumline_tt_1p20V_27C.lib | thr_inv_x4 | A->Y | - | negative_unate | 25 | 2.324 | pass |
| mos_tt | thrumline_tt_1p20V_27C.lib | thr_nand2_x1 | A->Y | B=1 | negative_unate | 26 | 0.4257 | pass |
| mos_tt | thrumline_tt_1p20V_27C.lib | thr_nand2_x1 | B->Y | A=1 | negative_unate | 26 | 0.4265 | pass |
| mos_tt | thrumline_tt_1p20V_27C.lib | thr_pfd | REF->UP | rising_edge (set) | - | 36 | 0.5105 | pass |
| mos_tt | thrumline_tt_1p20V_27C.lib | thr_pfd | FB->UP | rising_edge (clear) | - | 36 | 0.5105 | pass |
| mos_tt | thrumline_tt_1p20V_27C.lib | thr_pfd | FB->DN | rising_edge (set) | - | 36 | 0.5108 | pass |
| mos_tt | thrumline_tt_1p20V_27C.lib | thr_pfd | REF->DN | rising_edge (clear) | - | 36 | 0.5108 | pass |
| mos_tt | thrumline_tt_1p20V_27C.lib | thr_tdc_dly | A->Y | - | negative_unate | 26 | 0.623 | pass |
| mos_tt | thrumline_tt_1p20V_27C.lib | thr_tiehi | none: L_HI constant | - | - | 1 DC state | - | pass |
| mos_tt | thrumline_tt_1p20V_27C.lib | thr_tielo | none: L_LO constant | - | - | 1 DC state | - | pass |
| mos_ss | thrumline_ss_1p20V_27C.lib | thr_buf_x2 | A->Y | - | positive_unate | 25 | 0.9475 | pass |
| mos_ss | thrumline_ss_1p20V_27C.lib | thr_buf_x8 | A->Y | - | positive_unate | 28 | 3.791 | pass |
| mos_ss | thrumline_ss_1p20V_27C.lib | thr_inv_x1 | A->Y | - | negative_unate | 23 | 0.4784 | pass |
| mos_ss | thrumline_ss_1p20V_27C.lib | thr_inv_x4 | A->Y | - | negative_unate | 25 | 1.916 | pass |
| mos_ss | thrumline_ss_1p20V_27C.lib | thr_nand2_x1 | A->Y | B=1 | negative_unate | 26 | 0.362 | pass |
| mos_ss | thrumline_ss_1p20V_27C.lib | thr_nand2_x1 | B->Y | A=1 | negative_unate | 26 | 0.3623 | pass |
| mos_ss | thrumline_ss_1p20V_27C.lib | thr_pfd | REF->UP | rising_edge (set) | - | 36 | 0.4164 | pass |
| mos_ss | thrumline_ss_1p20V_27C.lib | thr_pfd | FB->UP | rising_edge (clear) | - | 36 | 0.4164 | pass |
| mos_ss | thrumline_ss_1p20V_27C.lib | thr_pfd | FB->DN | rising_edge (set) | - | 36 | 0.4166 | pass |
| mos_ss | thrumline_ss_1p20V_27C.lib | thr_pfd | REF->DN | rising_edge (clear) | - | 36 | 0.4166 | pass |
| mos_ss | thrumline_ss_1p20V_27C.lib | thr_tdc_dly | A->Y | - | negative_unate | 26 | 0.5135 | pass |
| mos_ss | thrumline_ss_1p20V_27C.lib | thr_tiehi | none: L_HI constant | - | - | 1 DC state | - | pass |
| mos_ss | thrumline_ss_1p20V_27C.lib | thr_tielo | none: L_LO constant | - | - | 1 DC state | - | pass |

Verdict: **pass** (5206 comparisons, 0 misses).
