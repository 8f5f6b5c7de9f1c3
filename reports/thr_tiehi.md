# thr_tiehi beside sg13g2_tiehi

Post-layout against post-layout: both cells extracted by the same Magic recipe (C parasitics, flow/magic/extract.tcl) and run through flow/bench/tie_dc.sp at 27 C, VDD 1.2 V. Output level with no load; output resistance = the output's change under a 10 uA DC load current (drawn out of L_HI) over that current; leakage = VDD x supply current with no load.

No delay or energy targets: a tie cell has no inputs, hence no timing arcs.

Sizes (the spec's chosen, from the sizing loop, reports/loop/thr_tiehi.tsv): MN0 W=0.30 um, MN1 W=0.80 um, MP0 W=0.66 um, MP1 W=1.16 um.

| | thr_tiehi | sg13g2_tiehi | ratio |
|---|---|---|---|
| area (um2) | 16.934 (3.36 x 5.04) | 7.258 (1.92 x 3.78) | 2.33 |

| corner | figure | thr_tiehi | sg13g2_tiehi | ratio |
|---|---|---|---|---|
| mos_tt | output level, no load (V) | 1.2000 | 1.2000 | 1.000 |
| mos_tt | output resistance (kOhm) | 1.6782 | 1.6853 | 0.996 |
| mos_tt | leakage (pW) | 59.08 | 58.76 | 1.005 |
| mos_ss | output level, no load (V) | 1.2000 | 1.2000 | 1.000 |
| mos_ss | output resistance (kOhm) | 1.9641 | 1.9723 | 0.996 |
| mos_ss | leakage (pW) | 16.06 | 15.98 | 1.005 |

Sign-off: DRC alone clean, DRC abutted clean, LVS match (alone and as an instance bound by position).
