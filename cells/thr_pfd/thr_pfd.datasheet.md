# thr_pfd

Tri-state phase-frequency detector (PFD) of the Thrumline library (IHP SG13G2), the phase detector of a charge-pump PLL. UP rises on REF's rising edge and DN on FB's; once both are high, the reset clears both. While REF leads, UP is high for the lead, while FB leads, DN; at every edge pair both also pulse together for the minimum pulse, long enough to switch a charge pump, so that a small phase error is not lost in a dead zone. Only rising edges count: the duty cycles of REF and FB do not matter, and a frequency error holds one output high for most of each cycle. The spec: `tri-state PFD: UP rises on REF rising, DN on FB rising, both cleared once both are high`.

Circuit (`cells/thr_pfd/thr_pfd.cdl`): two true-single-phase-clock (TSPC) flip-flops with D tied high, the UP one clocked by REF and the DN one by FB, each with its own reset inverter, both reset by one NAND of UP and DN. Why TSPC, not a static master-slave flip-flop: the reset path is four gate delays (the NAND, the reset inverter, the flip-flop's precharged node and its output stage's input) before the output stage, so the minimum pulse and the energy per cycle stay below those of the same PFD built of kit flip-flops (under Beside the kit-cell PFD). The price: in one clock phase the flip-flops hold their state on floating nodes, so REF and FB must keep toggling, as a PLL's reference and divided feedback do.

In Liberty both inputs are `clock : true`; each output has two `rising_edge` arcs: the set arc from its own clock (`cell_rise`, `rise_transition`) and the reset arc from the other clock (`cell_fall`, `fall_transition`: through the other output, the NAND, the inverter and the flip-flop). No `function` and no `ff` group: the outputs are no Boolean function of the pins, and an `ff` group's clear would have to name the other output.

Written by `flow/datasheet.py` from the committed Liberty files, `reports/thr_pfd.md` and the LEF `cells/thr_pfd/thr_pfd.lef`. Every number on this page stands in a table whose last column names its source: a route into the Liberty file of the column's corner (group by group, e.g. `cell(NAME)/pin(A)/capacitance * 1000`; the factor turns ns to ps, pF to fF, pJ to fJ, exactly), the report row with the same key cells, or a LEF statement (`MACRO(NAME)/SIZE[0]`: the first number of the macro's SIZE). Values are printed as the source holds them, not rounded; `tests/test_datasheet.py` looks each one up. In the plots, every point and legend value names its source in its tooltip (a Liberty route, or the report's table, row and column); axis tick labels are scale marks.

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

Pins, with the input capacitance (Liberty `capacitance`) at each corner:

| pin | direction | use | tt | ss | unit | source |
|---|---|---|---|---|---|---|
| REF | input | signal, `clock : true` | 2.12838 | 2.03283 | fF | `cell(thr_pfd)/pin(REF)/capacitance * 1000` |
| FB | input | signal, `clock : true` | 2.0944 | 2.00127 | fF | `cell(thr_pfd)/pin(FB)/capacitance * 1000` |
| UP | output | signal | - | - | - | - |
| DN | output | signal | - | - | - | - |
| VDD | inout | power (`pg_pin`, `primary_power`) | - | - | - | - |
| VSS | inout | ground (`pg_pin`, `primary_ground`) | - | - | - | - |

## Area and pin limits

| quantity | tt | ss | unit | source |
|---|---|---|---|---|
| area | 79.8336 | 79.8336 | um² | `cell(thr_pfd)/area` |
| REF rise_capacitance | 2.28338 | 2.17043 | fF | `cell(thr_pfd)/pin(REF)/rise_capacitance * 1000` |
| REF fall_capacitance | 1.97339 | 1.89523 | fF | `cell(thr_pfd)/pin(REF)/fall_capacitance * 1000` |
| REF max_transition | 2507.4 | 2507.4 | ps | `cell(thr_pfd)/pin(REF)/max_transition * 1000` |
| FB rise_capacitance | 2.24593 | 2.13528 | fF | `cell(thr_pfd)/pin(FB)/rise_capacitance * 1000` |
| FB fall_capacitance | 1.94288 | 1.86725 | fF | `cell(thr_pfd)/pin(FB)/fall_capacitance * 1000` |
| FB max_transition | 2507.4 | 2507.4 | ps | `cell(thr_pfd)/pin(FB)/max_transition * 1000` |
| UP max_capacitance | 511.305 | 416.521 | fF | `cell(thr_pfd)/pin(UP)/max_capacitance * 1000` |
| DN max_capacitance | 511.711 | 416.801 | fF | `cell(thr_pfd)/pin(DN)/max_capacitance * 1000` |

Footprint `thr_pfd`.

Size from the LEF (class `CORE`, site `ThrumSite`, symmetry `X Y`):

| quantity | value | unit | source |
|---|---|---|---|
| width | 15.84 | um | `cells/thr_pfd/thr_pfd.lef` `MACRO(thr_pfd)/SIZE[0]` |
| height | 5.04 | um | `cells/thr_pfd/thr_pfd.lef` `MACRO(thr_pfd)/SIZE[1]` |

## Layout

![layout of thr_pfd](thr_pfd.layout.svg)

Drawn by `flow/layout_svg.py` from the signed-off layout `build/thr_pfd/thr_pfd.gds`: each drawn layer of the device and first-metal stack that the cell has (legend) merged into polygons, one colour a layer; the pin names from the Metal1 text; the dashed box is the placement boundary (prBoundary).

## Timing arcs

Every arc is `timing_type : rising_edge` with `timing_sense` `non_unate`. At the middle point of the tables (`index_1[3]`, `index_2[3]`; both outputs carry the load): delay and output transition at the library's thresholds (under Corners characterized), internal energy per arc (`internal_power`, pJ to fJ), and each clock's falling edge:

| arc | kind | quantity | tt | ss | unit | source |
|---|---|---|---|---|---|---|
| table point | - | input slew | 216 | 216 | ps | `cell(thr_pfd)/pin(UP)/timing[related_pin=REF]/cell_rise/index_1[3] * 1000` |
| table point | - | load on each output | 17.32 | 17.32 | fF | `cell(thr_pfd)/pin(UP)/timing[related_pin=REF]/cell_rise/index_2[3] * 1000` |
| REF->UP | set (UP rises) | delay | 229.807 | 279.939 | ps | `cell(thr_pfd)/pin(UP)/timing[related_pin=REF]/cell_rise/values[3,3] * 1000` |
| REF->UP | set (UP rises) | transition | 120.207 | 144.71 | ps | `cell(thr_pfd)/pin(UP)/timing[related_pin=REF]/rise_transition/values[3,3] * 1000` |
| REF->UP | set (UP rises) | energy | 9.43632 | 8.2404 | fJ | `cell(thr_pfd)/pin(UP)/internal_power[related_pin=REF]/rise_power/values[3,3] * 1000` |
| FB->UP | reset (UP falls) | delay | 550.32 | 680.959 | ps | `cell(thr_pfd)/pin(UP)/timing[related_pin=FB]/cell_fall/values[3,3] * 1000` |
| FB->UP | reset (UP falls) | transition | 76.928 | 93.4058 | ps | `cell(thr_pfd)/pin(UP)/timing[related_pin=FB]/fall_transition/values[3,3] * 1000` |
| FB->UP | reset (UP falls) | energy | 97.8852 | 96.7565 | fJ | `cell(thr_pfd)/pin(UP)/internal_power[related_pin=FB]/fall_power/values[3,3] * 1000` |
| FB->DN | set (DN rises) | delay | 234.625 | 285.56 | ps | `cell(thr_pfd)/pin(DN)/timing[related_pin=FB]/cell_rise/values[3,3] * 1000` |
| FB->DN | set (DN rises) | transition | 119.091 | 143.954 | ps | `cell(thr_pfd)/pin(DN)/timing[related_pin=FB]/rise_transition/values[3,3] * 1000` |
| FB->DN | set (DN rises) | energy | 9.26148 | 8.34672 | fJ | `cell(thr_pfd)/pin(DN)/internal_power[related_pin=FB]/rise_power/values[3,3] * 1000` |
| REF->DN | reset (DN falls) | delay | 544.189 | 675.181 | ps | `cell(thr_pfd)/pin(DN)/timing[related_pin=REF]/cell_fall/values[3,3] * 1000` |
| REF->DN | reset (DN falls) | transition | 81.1773 | 97.603 | ps | `cell(thr_pfd)/pin(DN)/timing[related_pin=REF]/fall_transition/values[3,3] * 1000` |
| REF->DN | reset (DN falls) | energy | 98.5364 | 97.3474 | fJ | `cell(thr_pfd)/pin(DN)/internal_power[related_pin=REF]/fall_power/values[3,3] * 1000` |
| REF falls | precharge | energy | 5.15755 | 5.14423 | fJ | `cell(thr_pfd)/pin(REF)/internal_power/fall_power/values[3] * 1000` |
| FB falls | precharge | energy | 5.08406 | 5.06705 | fJ | `cell(thr_pfd)/pin(FB)/internal_power/fall_power/values[3] * 1000` |

A set arc's energy is `rise_power`: VDD x (supply charge - charge into its load); a reset arc's is `fall_power`: VDD x supply charge, the other output's reset pulse included; a clock's falling edge (no related pin; load `index_2[0]`) is its flip-flop's precharge after a reset. The supply energy of one set-and-reset of an output adds its load's share, C x VDD². The Liberty file's header says how each run is sequenced.

Minimum pulse widths (`timing_type : min_pulse_width` on each clock, related to itself; one-dimensional tables over the clock's own transition), at the table's slew nearest the ramp of the report's bench (`index_1[1]`): the narrowest high pulse (`rise_constraint`) after which the output is set and then resets, and the narrowest low pulse (`fall_constraint`) after which the next rising edge still sets it:

| clock | pulse | quantity | tt | ss | unit | source |
|---|---|---|---|---|---|---|
| REF | - | clock transition | 95.37 | 95.37 | ps | `cell(thr_pfd)/pin(REF)/timing[timing_type=min_pulse_width]/rise_constraint/index_1[1] * 1000` |
| REF | high | min_pulse_width | 108.109 | 125.484 | ps | `cell(thr_pfd)/pin(REF)/timing[timing_type=min_pulse_width]/rise_constraint/values[1] * 1000` |
| REF | low | min_pulse_width | 175.034 | 208.496 | ps | `cell(thr_pfd)/pin(REF)/timing[timing_type=min_pulse_width]/fall_constraint/values[1] * 1000` |
| FB | - | clock transition | 95.37 | 95.37 | ps | `cell(thr_pfd)/pin(FB)/timing[timing_type=min_pulse_width]/rise_constraint/index_1[1] * 1000` |
| FB | high | min_pulse_width | 108.752 | 126.127 | ps | `cell(thr_pfd)/pin(FB)/timing[timing_type=min_pulse_width]/rise_constraint/values[1] * 1000` |
| FB | low | min_pulse_width | 176.321 | 209.783 | ps | `cell(thr_pfd)/pin(FB)/timing[timing_type=min_pulse_width]/fall_constraint/values[1] * 1000` |

`OpenSTA 3.1.0` reads these tables but computes a width check only on a clock pin that also clocks a setup or hold check, which a PFD's inputs do not: on its own it reports a required width of zero (and `write_sdf` a `WIDTH` of zero). Constrain the widths yourself, with `set_min_pulse_width` from this file's tables.

## Set arcs against load

![delay REF-UP](thr_pfd.delay.REF-UP.svg)

![delay FB-DN](thr_pfd.delay.FB-DN.svg)

Each set arc's `cell_rise` and `rise_transition` tables against the load on both outputs, at the smallest, middle and largest input slew (`index_1`; the legend names each). Solid lines and filled points: the first corner; dashed lines and open points: the other (legend).

## Beside the kit-cell PFD, at the same bench

From `reports/thr_pfd.md`: ours and the same PFD built of kit cells (`sg13g2_dfrbp_1`, `sg13g2_dfrbp_1`, `sg13g2_nand2_1`), both post-layout, the same Magic extraction and the same ngspice bench (REF and FB square waves, FB delayed by the phase, UP and DN loaded as by a charge pump's switches; the report says its conditions and how each figure is measured).

|  | ours | kit PFD | ratio | target | met | source |
|---|---|---|---|---|---|---|
| area (um2) | 79.834 | 112.493 (2 x sg13g2_dfrbp_1 + 1 x sg13g2_nand2_1, kit LEF) | 0.710 | <= 0.8 x kit | yes | `reports/thr_pfd.md` row `area (um2)` |

| corner | figure | ours | kit PFD | ratio | target | met | source |
|---|---|---|---|---|---|---|---|
| mos_tt | gain, UP-DN per ps of phase | 0.9990 | 1.0163 | 0.983 | 0.9..1.1 | yes | `reports/thr_pfd.md` row `mos_tt · gain, UP-DN per ps of phase` |
| mos_tt | dead zone (ps) | 5.00 | 5.00 | 1.000 | <= 5 ps | yes | `reports/thr_pfd.md` row `mos_tt · dead zone (ps)` |
| mos_tt | minimum pulse at 0 ps (ps) | 258.95 (UP) | 453.61 (UP) | 0.571 | <= 1 x kit | yes | `reports/thr_pfd.md` row `mos_tt · minimum pulse at 0 ps (ps)` |
| mos_tt | REF->UP at +200 ps (ps) | 131.98 | 248.01 | 0.532 | <= 1 x kit | yes | `reports/thr_pfd.md` row `mos_tt · REF->UP at +200 ps (ps)` |
| mos_tt | FB->DN at -200 ps (ps) | 136.07 | 248.46 | 0.548 | - | - | `reports/thr_pfd.md` row `mos_tt · FB->DN at -200 ps (ps)` |
| mos_tt | energy per cycle at 0 ps (fJ) | 98.008 | 255.622 | 0.383 | <= 1 x kit | yes | `reports/thr_pfd.md` row `mos_tt · energy per cycle at 0 ps (fJ)` |
| mos_tt | peak I(VDD) at 0 ps (uA) | 276.62 | 364.18 | 0.760 | - | - | `reports/thr_pfd.md` row `mos_tt · peak I(VDD) at 0 ps (uA)` |
| mos_ss | gain, UP-DN per ps of phase | 0.9969 | 1.0150 | 0.982 | 0.9..1.1 | yes | `reports/thr_pfd.md` row `mos_ss · gain, UP-DN per ps of phase` |
| mos_ss | dead zone (ps) | 5.00 | 5.00 | 1.000 | <= 5 ps | yes | `reports/thr_pfd.md` row `mos_ss · dead zone (ps)` |
| mos_ss | minimum pulse at 0 ps (ps) | 320.87 (UP) | 554.65 (UP) | 0.579 | <= 1 x kit | yes | `reports/thr_pfd.md` row `mos_ss · minimum pulse at 0 ps (ps)` |
| mos_ss | REF->UP at +200 ps (ps) | 158.31 | 301.32 | 0.525 | <= 1 x kit | yes | `reports/thr_pfd.md` row `mos_ss · REF->UP at +200 ps (ps)` |
| mos_ss | FB->DN at -200 ps (ps) | 163.59 | 301.77 | 0.542 | - | - | `reports/thr_pfd.md` row `mos_ss · FB->DN at -200 ps (ps)` |
| mos_ss | energy per cycle at 0 ps (fJ) | 97.233 | 250.432 | 0.388 | <= 1 x kit | yes | `reports/thr_pfd.md` row `mos_ss · energy per cycle at 0 ps (fJ)` |
| mos_ss | peak I(VDD) at 0 ps (uA) | 223.63 | 296.61 | 0.754 | - | - | `reports/thr_pfd.md` row `mos_ss · peak I(VDD) at 0 ps (uA)` |

The report's verdicts (right sign at every phase, monotonic, stuck output): met at every corner.

![UP-DN against phase](thr_pfd.transfer.svg)

UP-DN (the mean UP width less the mean DN width) against the phase, from the report's transfer tables (each point names its table, row and column in its tooltip); the dashed grey line is the ideal, UP-DN = phase.

## Leakage

Static power from VDD in each state of the clocks and outputs (Liberty `leakage_power`; each state set by clock edges and held on the flip-flops' floating nodes, the supply current averaged after a hold, as the Liberty header says; a clock high with its own output set draws a static current through the PMOS its floating node drives), and `cell_leakage_power`, their mean:

| state | tt | ss | unit | source |
|---|---|---|---|---|
| when `!REF&!FB&!UP&!DN` | 1036.82 | 450.707 | pW | `cell(thr_pfd)/leakage_power[when=!REF&!FB&!UP&!DN]/value` |
| when `!REF&!FB&UP&!DN` | 660.397 | 131.937 | pW | `cell(thr_pfd)/leakage_power[when=!REF&!FB&UP&!DN]/value` |
| when `!REF&!FB&!UP&DN` | 689.788 | 287.651 | pW | `cell(thr_pfd)/leakage_power[when=!REF&!FB&!UP&DN]/value` |
| when `!REF&FB&!UP&!DN` | 741.628 | 370.114 | pW | `cell(thr_pfd)/leakage_power[when=!REF&FB&!UP&!DN]/value` |
| when `!REF&FB&UP&!DN` | 362.983 | 49.7113 | pW | `cell(thr_pfd)/leakage_power[when=!REF&FB&UP&!DN]/value` |
| when `!REF&FB&!UP&DN` | 265827 | 19665.9 | pW | `cell(thr_pfd)/leakage_power[when=!REF&FB&!UP&DN]/value` |
| when `REF&!FB&!UP&!DN` | 862.157 | 396.265 | pW | `cell(thr_pfd)/leakage_power[when=REF&!FB&!UP&!DN]/value` |
| when `REF&!FB&UP&!DN` | 265154 | 19568.9 | pW | `cell(thr_pfd)/leakage_power[when=REF&!FB&UP&!DN]/value` |
| when `REF&!FB&!UP&DN` | 512.124 | 230.825 | pW | `cell(thr_pfd)/leakage_power[when=REF&!FB&!UP&DN]/value` |
| when `REF&FB&!UP&!DN` | 567.067 | 315.797 | pW | `cell(thr_pfd)/leakage_power[when=REF&FB&!UP&!DN]/value` |
| when `REF&FB&UP&!DN` | 269720 | 19853.9 | pW | `cell(thr_pfd)/leakage_power[when=REF&FB&UP&!DN]/value` |
| when `REF&FB&!UP&DN` | 265404 | 19595.8 | pW | `cell(thr_pfd)/leakage_power[when=REF&FB&!UP&DN]/value` |
| cell_leakage_power | 89294.8 | 6743.12 | pW | `cell(thr_pfd)/cell_leakage_power` |
