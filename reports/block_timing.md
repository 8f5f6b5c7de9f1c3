# Timing of the routed block: thr_chain

OpenSTA on the routed netlist of `make block` with our Liberty and OpenRCX parasitics; the SDF in an
iverilog gate-level simulation. Conditions: `block/thr_chain.spec.tcl` (the post-route ngspice bench reads the same
file). Written by flow/block/sta.py; figures in build/block_sta/block_sta.json.

## Conditions STA applied

Each value is read back from OpenSTA's own output (report_checks, report_net, report_check_types,
write_sdc) and equals the spec's; tests/test_block_timing.py checks it again, and runs STA on copies of
the SDC with one value changed, which its comparison must flag.

| field | spec | SDC command |
|---|---|---|
| clock | vclk, period 2 ns (virtual: no source pin) | create_clock |
| input delay on in | 0.1 ns | set_input_delay |
| output delay on out | 0.2 ns | set_output_delay |
| input transition (20-80 %) | 84 ps | set_input_transition |
| load on out | 16 fF | set_load |
| clock ref_clk | period 2 ns on port ref_clk | create_clock |
| propagated clock ref_clk | yes | set_propagated_clock |
| input transition on ref_clk (20-80 %) | 84 ps | set_input_transition |
| min pulse width high on ref_clk | 0.12 ns | set_min_pulse_width -high |
| min pulse width low on ref_clk | 0.2 ns | set_min_pulse_width -low |
| clock fb_clk | period 2 ns on port fb_clk | create_clock |
| propagated clock fb_clk | yes | set_propagated_clock |
| input transition on fb_clk (20-80 %) | 84 ps | set_input_transition |
| min pulse width high on fb_clk | 0.12 ns | set_min_pulse_width -high |
| min pulse width low on fb_clk | 0.21 ns | set_min_pulse_width -low |
| output delay on up (clock ref_clk) | 0.2 ns | set_output_delay |
| load on up | 2 fF | set_load |
| output delay on dn (clock fb_clk) | 0.2 ns | set_output_delay |
| load on dn | 2 fF | set_load |
| derate, early, cell delays | 0.95 | set_timing_derate -early -cell_delay |
| derate, early, net delays | 0.95 | set_timing_derate -early -net_delay |
| derate, late, cell delays | 1 | set_timing_derate -late -cell_delay |
| derate, late, net delays | 1 | set_timing_derate -late -net_delay |
| max transition | 0.2 ns | set_max_transition |
| max capacitance | 0.02 pF | set_max_capacitance |
| timing disabled | dco0 IN -> OUT | set_disable_timing |
| case analysis on dco_t0 | 0 | set_case_analysis |
| case analysis on dco_t1 | 0 | set_case_analysis |
| case analysis on dco_t2 | 0 | set_case_analysis |

## Corners and RC data

| corner | Liberty (library read by STA) | RC set | rules | SPEF |
|---|---|---|---|---|
| tt | build/fresh/lib/thrumline_tt_1p20V_27C.lib (thrumline_tt_1p20V_27C) | typ | $FLOW_HOME/platforms/ihp-sg13g2/rcx_patterns.rules (model 0) | build/block_sta/rc/typ/thr_chain.spef |
| ss | build/fresh/lib/thrumline_ss_1p20V_27C.lib (thrumline_ss_1p20V_27C) | typ | $FLOW_HOME/platforms/ihp-sg13g2/rcx_patterns.rules (model 0) | build/block_sta/rc/typ/thr_chain.spef |

RC data that exists for this kit (read from the files by flow/block/sta.py):

- $FLOW_HOME/platforms/ihp-sg13g2/IHP_rcx_patterns.rules: OpenRCX rules, 1 process model(s) (0).
- $FLOW_HOME/platforms/ihp-sg13g2/rcx_patterns.rules: a symbolic link to IHP_rcx_patterns.rules.
- The platform's rules files are byte-identical (md5 bdc5a2bc1a3464df7295eb3ae3f69fb9).
- $FLOW_HOME/platforms/ihp-sg13g2/setRC.tcl: 5 layers, 6 vias, 2 set_wire_rc: per-unit-length R and C for estimates before routing, not an extraction of routed wires.
- $PDK_ROOT/ihp-sg13g2/libs.tech/librelane/openrcx/IHP_rcx_patterns.rules: OpenRCX rules, 1 process model(s), the same file as the platform's; used in the kit's LibreLane config ($PDK_ROOT/ihp-sg13g2/libs.tech/librelane/config.tcl).
- $PDK_ROOT/ihp-sg13g2/libs.tech/librelane/openrcx/ihp-sg13g2.max.magic.rules: OpenRCX rules, 1 process model(s); commented out in the kit's LibreLane config ($PDK_ROOT/ihp-sg13g2/libs.tech/librelane/config.tcl).
- $PDK_ROOT/ihp-sg13g2/libs.tech/librelane/openrcx/ihp-sg13g2.min.magic.rules: OpenRCX rules, 1 process model(s); commented out in the kit's LibreLane config ($PDK_ROOT/ihp-sg13g2/libs.tech/librelane/config.tcl).
- $PDK_ROOT/ihp-sg13g2/libs.tech/librelane/openrcx/ihp-sg13g2.nom.magic.rules: OpenRCX rules, 1 process model(s); commented out in the kit's LibreLane config ($PDK_ROOT/ihp-sg13g2/libs.tech/librelane/config.tcl).
- **No min/max RC corner exists in the platform**: one rules file with one model, and both Liberty
  corners are timed with that one RC set. The kit's own folder holds min/nom/max rules
  (`ihp-sg13g2.{min,nom,max}.magic.rules`, above), which its LibreLane config does not use; they are
  not used here either.
  What they would give on this block, for the record (wire C summed over the nets, STA in -> out at tt):

| rules | wire C | STA |
|---|---|---|
| the platform's (used) | 56.50 fF | 428.9 ps |
| kit ihp-sg13g2.max.magic.rules | 154.07 fF | 443.6 ps |
| kit ihp-sg13g2.min.magic.rules | 121.04 fF | 436.7 ps |
| kit ihp-sg13g2.nom.magic.rules | 138.65 fF | 440.3 ps |
| (Magic's C extraction, the ngspice reference) | 73.76 fF | 432.9 ps |

## Path delay in -> out

50 % in to 50 % out, the input delay taken off the arrival; max paths (late derate).

| corner | in rises (out rises) | in falls (out falls) | out transition (rise) | worst slack: max transition, max capacitance | pins violating a limit |
|---|---|---|---|---|---|
| tt | 428.9 ps | 437.4 ps | 24.5 ps | 38.9 ps, 1.68 fF | 0 |
| ss | 510.8 ps | 525.3 ps | 29.0 ps | 13.2 ps, 1.68 fF | 0 |

## PFD paths

Each port clock's rising edge (time 0 at its port; propagated: the wire to the clock pin is timed) through the PFD's set arc to the output it sets; max paths (late derate). Arc: report_checks' increment at the output pin. Liberty: report_dcalc of the same arc, the corner's table at the clock pin's slew and the load the delay calculator put on the output (the effective load of the output net: its wire's resistance shields a little of its capacitance).

| corner | path | port -> clock pin | arc | Liberty table (slew, load) | output pin -> port | at the port | output transition |
|---|---|---|---|---|---|---|---|
| tt | `ref_clk` -> p0 REF->UP -> `up` | 0.143 ps | 141.241 ps | 141.241 ps (84.286 ps, 4.404 fF) | 0.261 ps | 141.645 ps | 58.831 ps |
| tt | `fb_clk` -> p0 FB->DN -> `dn` | 0.149 ps | 144.257 ps | 144.257 ps (84.298 ps, 4.104 fF) | 0.243 ps | 144.649 ps | 57.073 ps |
| ss | `ref_clk` -> p0 REF->UP -> `up` | 0.138 ps | 169.645 ps | 169.645 ps (84.275 ps, 4.406 fF) | 0.261 ps | 170.043 ps | 69.768 ps |
| ss | `fb_clk` -> p0 FB->DN -> `dn` | 0.144 ps | 173.582 ps | 173.582 ps (84.287 ps, 4.106 fF) | 0.243 ps | 173.969 ps | 68.115 ps |

Minimum pulse width on the clock pins: the SDC's set_min_pulse_width (`port_clocks` of the spec: the pins' min_pulse_width tables at the clock's transition, the larger corner, rounded up to 10 ps; OpenSTA 3.1.0 derives no width check on a clock pin that clocks no setup or hold check) against the clocks' own pulses (report_check_types -min_pulse_width).

| corner | pin | high: required, actual, slack | low: required, actual, slack |
|---|---|---|---|
| tt | p0/REF | 0.120, 1.000, 0.880 ns | 0.200, 1.000, 0.800 ns |
| tt | p0/FB | 0.120, 1.000, 0.880 ns | 0.210, 1.000, 0.790 ns |
| ss | p0/REF | 0.120, 1.000, 0.880 ns | 0.200, 1.000, 0.800 ns |
| ss | p0/FB | 0.120, 1.000, 0.880 ns | 0.210, 1.000, 0.790 ns |

## STA against ngspice

The post-route ngspice run of `make block` (Magic C extraction of the routed GDS, mos_tt, input 84 ps, 16 fF on out, rising edge on in) against STA at tt, the same edge and load.

| figure | value |
|---|---|
| STA (tt, OpenRCX SPEF) | 428.9 ps |
| ngspice post-route | 456.7 ps |
| error STA / ngspice - 1 | -6.09 % (limit 5 %, target 3 %) |

Where the difference comes from, step by step from the ngspice figure to the STA figure (same corner,
edge and load):

| run | in -> out | step |
|---|---|---|
| ngspice, post-route (Magic C extraction as extracted) | 456.7 ps | |
| ngspice, the same with the 432 capacitors between signal nets (41.94 fF) each split into two to VSS, as STA grounds coupling | 450.9 ps | -5.8 ps: the coupling's Miller effect, which STA does not see |
| STA, Magic's capacitance per net (coupling counted to ground) as wire load | 432.9 ps | -18.0 ps: the cells' timing model (Liberty NLDM tables) |
| STA, OpenRCX SPEF (the figure above) | 428.9 ps | -4.0 ps: OpenRCX's wire capacitance against Magic's on the same routing |

The cells' timing model without any wire: STA with no parasitics against the ngspice chain of the cells' own netlists (no routing), 412.0 ps against 425.3 ps (-3.14 %).

Stage delays, no parasitics, STA / ngspice (ps): 97.9/97.3, 47.9/47.1, 38.4/39.7, 30.4/33.9, 31.2/33.0, 57.6/54.4, 38.2/40.8, 70.3/79.1.

Wire capacitance per net (fF), OpenRCX / Magic: dco_n0 2.57/3.72, dco_n1 2.71/3.44, dco_n2 3.38/5.17, dco_n3 1.68/2.42, dco_n4 3.53/5.60, dco_out 2.19/2.17, dco_t0 7.64/11.17, dco_t1 5.80/6.72, dco_t2 7.74/10.65, dn 2.12/2.57, fb_clk 2.35/2.73, hi 0.27/0.12, in 1.91/1.99, lo 1.47/1.51, n1 0.45/0.71, n2 0.84/0.90, n3 0.26/0.41, n4 0.26/0.43, n5 0.18/0.27, n6 1.13/1.53, n7 0.63/0.78, out 2.32/2.64, ref_clk 2.68/2.98, up 2.42/3.13; total 56.50/73.76.

## SDF

OpenSTA `write_sdf` at tt: 59 IOPATH and 37 INTERCONNECT entries, TIMESCALE 1ns, 6 decimals (1 fs). iverilog `-gspecify -ginterconnect -Tmax` simulates the block netlist with lib/thrumline.v (`timescale 1ns/1fs) and `$sdf_annotate`; one rising edge on in.

| simulation | in -> out | against STA |
|---|---|---|
| with SDF | 428.863 ps | -0.002 ps (limit 1 ps) |
| without SDF (the views' specify delays, typical Liberty at each header's point) | 557.858 ps | +128.993 ps: each cell's specify delay, no wire delay |
| with SDF, without -ginterconnect | 423.729 ps | -5.136 ps: the INTERCONNECT entries (5.134 ps on this path) are dropped, 37 SDF errors |

SDF messages with -ginterconnect: 0 errors, 1 warnings ("TIMINGCHECK not supported.": iverilog runs no timing checks; the SDF's only ones are the PFD's WIDTH entries, which OpenSTA 3.1.0 writes as 0).

The SDF's IOPATH entries of p0 (thr_pfd), as written (ps; one value: every edge, (): none): REF -> DN () (398.646), REF -> UP (141.241), FB -> DN (144.257), FB -> UP () (402.684).

The PFD's set edges in the same simulations: its first clock rises with the second low, later the second with the first low (the model's state is unknown until both clocks have risen once: both rise and fall first).

| simulation | `ref_clk` -> `up` | against STA | `fb_clk` -> `dn` | against STA |
|---|---|---|---|---|
| with SDF | 141.645 ps | +0.000 ps (limit 1 ps) | 144.649 ps | +0.000 ps (limit 1 ps) |
| without SDF (the views' specify delays, typical Liberty at each header's point) | 131.665 ps | -9.980 ps (the set path's specify delay, no wire delay) | 135.756 ps | -8.893 ps (the set path's specify delay, no wire delay) |
