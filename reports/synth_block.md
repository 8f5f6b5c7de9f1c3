# Synthesized block: thr_encoder

`block/thr_encoder.v` (the TDC's thermometer-to-binary encoder: 31 taps, each voted with its two neighbours, the 1 -> 0 transition found, one-hot to a 5-bit count), mapped by Yosys and ABC onto `lib/thrumline_tt_1p20V_27C.lib`, proven equal to the RTL through the cells' Verilog models, then placed by OpenROAD at each utilisation of `block/thr_encoder.spec.tcl`, its rows filled, routed, streamed with the cells' GDS and signed off with the kit's KLayout DRC and LVS, extracted by OpenRCX and timed by OpenSTA. Written by flow/synth/synth_block.tcl (make synth_block); figures in build/synth_block/synth_block.json.

## Synthesis

| figure | value |
|---|---|
| mapped cells (netlist build/synth_block/synth/thr_encoder.v; at least 150) | 301 |
| cell area (Liberty) | 3754.60 um2 |
| dont_use (ABC) | thr_pfd, thr_tap, thr_tdc_dly, thr_fill_1, thr_fill_2, thr_fill_4, thr_decap, thr_tiehi, thr_tielo |
| ties | through hilomap only (thr_tiehi, thr_tielo) |
| equivalence with the RTL (Yosys miter -equiv, sat -verify -prove trigger 0; lib/thrumline.v models) | proven |

## Cells by master

Logic cells and taps as the mapped netlist holds them and as each run placed them; the fillers that filler_placement put in the rows' gaps (LEF CLASS CORE SPACER) apart.

| master | mapped netlist | placed, u50 | placed, u70 |
|---|---|---|---|
| thr_inv_x1 | 127 | 127 | 127 |
| thr_nand2_x1 | 174 | 174 | 174 |
| thr_tap | 0 | 38 | 25 |
| filler: thr_decap | - | 67 | 17 |
| filler: thr_fill_1 | - | 115 | 86 |
| filler: thr_fill_2 | - | 109 | 91 |
| filler: thr_fill_4 | - | 120 | 45 |

## Placement and routing

| figure | u50 | u70 |
|---|---|---|
| utilisation asked | 50.0 % | 70.0 % |
| core (SITEs x rows) | 87.84 x 85.68 um (183 x 17) | 71.04 x 75.6 um (148 x 15) |
| die | 92.64 x 95.76 um | 75.84 x 85.68 um |
| global placement density | 0.6 | 0.8 |
| taps inserted (tapcell, thr_tap, at most LU.b apart) | 38 | 25 |
| cell area (logic and taps) | 3938.46 um2 | 3875.56 um2 |
| utilisation reached (cell area / core area) | 52.3 % | 72.2 % |
| filler area (filler_placement) | 3587.67 um2 | 1495.07 um2 |
| one-site gaps between cells | 0 | 0 |
| SITEs of the rows left unfilled | 0 | 0 |
| detailed-route violations | 0 | 0 |

## Sign-off (the kit's KLayout decks)

| figure | u50 | u70 |
|---|---|---|
| DRC, full deck with extra rules, no density, routed GDS | clean | clean |
| LVS (deep, top ports checked) against the block CDL | match | match |

## Timing

OpenSTA on OpenRCX parasitics ($FLOW_HOME/platforms/ihp-sg13g2/rcx_patterns.rules, model 0) at `lib/thrumline_tt_1p20V_27C.lib`; SDC from `block/thr_encoder.spec.tcl`: virtual clock vclk of 2.0 ns, every input (t[*]) 0.1 ns after it, its edge 84 ps (20-80 %), every output (code[*]) required 0.2 ns before the next edge with 5 fF on it. The delay is the worst path's arrival less the input delay.

| figure | u50 | u70 |
|---|---|---|
| worst path: start | `t[23]` | `t[28]` |
| worst path: end | `code[3]` | `code[4]` |
| worst path: delay | 928.2 ps | 905.5 ps |
| slack against the clock | 771.8 ps | 794.5 ps |
| max_transition / max_capacitance violations | 0 | 0 |
| STA applied the spec's SDC, derates, limits and corner-RC pair | yes | yes |

