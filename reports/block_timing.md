# Timing of the routed block: thr_chain

OpenSTA on the routed netlist of `make block` with our Liberty and OpenRCX parasitics; the SDF in an
iverilog gate-level simulation. Conditions: `block/thr_chain.spec.tcl` (the post-route ngspice bench reads the same
file). Written by flow/block/sta.py; figures in build/block_sta/block_sta.json.

## Conditions STA applied

Each value is read back from OpenSTA's own output (report_checks, report_net, report_check_types,
write_sdc) and equals the spec's; tests/test_block_timing.py checks it again and plants a changed SDC.

| field | spec | SDC command |
|---|---|---|
| clock | vclk, period 2 ns (virtual: no source pin) | create_clock |
| input delay on in | 0.1 ns | set_input_delay |
| output delay on out | 0.2 ns | set_output_delay |
| input transition (20-80 %) | 84 ps | set_input_transition |
| load on out | 16 fF | set_load |
| derate, early, cell delays | 0.95 | set_timing_derate -early -cell_delay |
| derate, early, net delays | 0.95 | set_timing_derate -early -net_delay |
| derate, late, cell delays | 1 | set_timing_derate -late -cell_delay |
| derate, late, net delays | 1 | set_timing_derate -late -net_delay |
| max transition | 0.2 ns | set_max_transition |
| max capacitance | 0.02 pF | set_max_capacitance |

## Corners and RC data

| corner | Liberty (library read by STA) | RC set | rules | SPEF |
|---|---|---|---|---|
| tt | lib/thrumline_tt_1p20V_27C.lib (thrumline_tt_1p20V_27C) | typ | $FLOW_HOME/platforms/ihp-sg13g2/rcx_patterns.rules (model 0) | build/block_sta/rc/typ/thr_chain.spef |
| ss | lib/thrumline_ss_1p20V_27C.lib (thrumline_ss_1p20V_27C) | typ | $FLOW_HOME/platforms/ihp-sg13g2/rcx_patterns.rules (model 0) | build/block_sta/rc/typ/thr_chain.spef |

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
| the platform's (used) | 15.39 fF | 444.4 ps |
| kit ihp-sg13g2.max.magic.rules | 41.27 fF | 492.8 ps |
| kit ihp-sg13g2.min.magic.rules | 32.46 fF | 475.1 ps |
| kit ihp-sg13g2.nom.magic.rules | 37.11 fF | 484.5 ps |
| (Magic's C extraction, the ngspice reference) | 20.61 fF | 451.0 ps |

## Path delay in -> out

50 % in to 50 % out, the input delay taken off the arrival; max paths (late derate).

| corner | in rises (out rises) | in falls (out falls) | out transition (rise) | worst slack: max transition, max capacitance | pins violating a limit |
|---|---|---|---|---|---|
| tt | 444.4 ps | 451.8 ps | 24.2 ps | 115.5 ps, 2.38 fF | 0 |
| ss | 530.2 ps | 543.4 ps | 28.5 ps | 113.0 ps, 2.38 fF | 0 |

## STA against ngspice

The post-route ngspice run of `make block` (Magic C extraction of the routed GDS, mos_tt, input 84 ps, 16 fF on out, rising edge on in) against STA at tt, the same edge and load.

| figure | value |
|---|---|
| STA (tt, OpenRCX SPEF) | 444.4 ps |
| ngspice post-route | 476.6 ps |
| error STA / ngspice - 1 | -6.76 % (limit 5 %, target 3 %) |

Where the difference comes from, step by step from the ngspice figure to the STA figure (same corner,
edge and load):

| run | in -> out | step |
|---|---|---|
| ngspice, post-route (Magic C extraction as extracted) | 476.6 ps | |
| ngspice, the same with the 88 capacitors between signal nets (9.92 fF) each split into two to VSS, as STA grounds coupling | 471.8 ps | -4.9 ps: the coupling's Miller effect, which STA does not see |
| STA, Magic's capacitance per net (coupling counted to ground) as wire load | 451.0 ps | -20.7 ps: the cells' timing model (Liberty NLDM tables) |
| STA, OpenRCX SPEF (the figure above) | 444.4 ps | -6.7 ps: OpenRCX's wire capacitance against Magic's on the same routing |

The cells' timing model without any wire: STA with no parasitics against the ngspice chain of the cells' own netlists (no routing), 410.5 ps against 424.0 ps (-3.20 %).

Stage delays, no parasitics, STA / ngspice (ps): 98.0/97.3, 46.4/45.7, 37.8/39.2, 30.5/34.0, 31.5/33.2, 57.7/54.6, 38.3/40.9, 70.2/79.0.

Wire capacitance per net (fF), OpenRCX / Magic: hi 1.58/2.11, in 2.88/4.14, lo 1.35/1.91, n1 0.42/0.49, n2 1.76/1.80, n3 2.06/3.34, n4 0.78/0.74, n5 0.86/0.73, n6 0.51/0.50, n7 1.56/2.35, out 1.62/2.51; total 15.39/20.61.

## SDF

OpenSTA `write_sdf` at tt: 9 IOPATH and 11 INTERCONNECT entries, TIMESCALE 1ns, 6 decimals (1 fs). iverilog `-gspecify -ginterconnect -Tmax` simulates the block netlist with lib/thrumline.v (`timescale 1ns/1fs) and `$sdf_annotate`; one rising edge on in.

| simulation | in -> out | against STA |
|---|---|---|
| with SDF | 444.374 ps | -0.001 ps (limit 1 ps) |
| without SDF (specify placeholders) | 0.000 ps | zero delays: the annotation is what moves the edge |
| with SDF, without -ginterconnect | 440.125 ps | -4.250 ps: the INTERCONNECT entries (4.249 ps on this path) are dropped, 11 SDF errors |

SDF messages with -ginterconnect: 0 errors, 0 warnings.
