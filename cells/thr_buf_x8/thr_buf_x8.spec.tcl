# thr_buf_x8: Y = A, two inverting stages; the kit's sg13g2_buf_8 beside it.
dict set spec cell      thr_buf_x8
dict set spec function  "Y = A"
# pins in .SUBCKT order (the same order in every view): name {direction use}
dict set spec pins      {A {input signal} Y {output signal} VDD {inout power} VSS {inout ground}}
# device (named as in the CDL): kind, length, fingers, seed width, width range, width step (um);
# w is the total width over all fingers; the seed is sg13g2_buf_8's
dict set spec devices   {
    MN0 {kind nmos l 0.13 nf 3 w 2.22 w_min 1.80 w_max 2.52 w_step 0.06}
    MP0 {kind pmos l 0.13 nf 3 w 3.36 w_min 2.70 w_max 3.72 w_step 0.06}
    MN1 {kind nmos l 0.13 nf 8 w 5.92 w_min 4.80 w_max 6.72 w_step 0.08}
    MP1 {kind pmos l 0.13 nf 8 w 8.96 w_min 7.20 w_max 9.92 w_step 0.08}
}
# the sizing loop's choice (reports/loop/thr_buf_x8.tsv)
dict set spec chosen    {MN0 2.10 MP0 3.18 MN1 5.76 MP1 8.32}
dict set spec bench     {load_ff 32 slew_ps 84 corners {mos_tt mos_ss}}
dict set spec loop      {candidates 4 seed 1 scale 0.05 skew 0.03 weights {delay 1.0 energy 1.0 area 0.25 ipeak 0.25}}
# reference: the kit cell, whose output pin is X
dict set spec reference {cell sg13g2_buf_8 pin_map {Y X} max_ratio {tplh 1.05 tphl 1.05 energy 1.05} penalty 20.0}
