# thr_tielo beside sg13g2_tielo

Post-layout against post-layout: both cells extracted by the same Magic recipe (C parasitics, flow/magic/extract.tcl) and run through flow/bench/tie_dc.sp at 27 C, VDD 1.2 V. Output level with no load; output resistance = the output's change under a 10 uA DC load current (pushed into L_LO) over that current; leakage = VDD x supply current with no load.

No delay or energy targets: a tie cell has no inputs, hence no timing arcs.

Sizes (the spec's chosen, from the sizing loop, reports/loop/thr_tielo.tsv): MN0 W=0.38 um, MN1 W=0.84 um, MP0 W=0.30 um, MP1 W=1.04 um.

| | thr_tielo | sg13g2_tielo | ratio |
|---|---|---|---|
| area (um2) | 14.515 (2.88 x 5.04) | 7.258 (1.92 x 3.78) | 2.00 |

| corner | figure | thr_tielo | sg13g2_tielo | ratio |
|---|---|---|---|---|
| mos_tt | output level, no load (V) | 0.0000 | 0.0000 | - |
| mos_tt | output resistance (kOhm) | 0.8512 | 0.8089 | 1.052 |
| mos_tt | leakage (pW) | 56.61 | 58.57 | 0.967 |
| mos_ss | output level, no load (V) | 0.0000 | 0.0000 | - |
| mos_ss | output resistance (kOhm) | 0.9036 | 0.8579 | 1.053 |
| mos_ss | leakage (pW) | 14.80 | 15.28 | 0.969 |

Sign-off: DRC alone clean, DRC abutted clean, LVS match (alone and as an instance bound by position).
