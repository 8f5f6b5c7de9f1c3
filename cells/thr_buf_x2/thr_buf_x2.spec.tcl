# thr_buf_x2: Y = A, two inverting stages; the kit's sg13g2_buf_2 beside it.
dict set spec cell      thr_buf_x2
dict set spec function  "Y = A"
# pins in .SUBCKT order (the same order in every view): name {direction use}
dict set spec pins      {A {input signal} Y {output signal} VDD {inout power} VSS {inout ground}}
# device (named as in the CDL): kind, length, fingers, seed width, width range, width step (um);
# w is the total width over all fingers; the seed is sg13g2_buf_2's
dict set spec devices   {
    MN0 {kind nmos l 0.13 nf 1 w 0.64 w_min 0.50 w_max 0.84 w_step 0.02}
    MP0 {kind pmos l 0.13 nf 1 w 1.00 w_min 0.80 w_max 1.24 w_step 0.02}
    MN1 {kind nmos l 0.13 nf 2 w 1.48 w_min 1.20 w_max 1.68 w_step 0.04}
    MP1 {kind pmos l 0.13 nf 2 w 2.24 w_min 1.80 w_max 2.48 w_step 0.04}
}
# the sizing loop's choice (reports/loop/thr_buf_x2.tsv)
dict set spec chosen    {MN0 0.60 MP0 0.96 MN1 1.44 MP1 2.08}
dict set spec bench     {load_ff 8 slew_ps 84 corners {mos_tt mos_ss}}
dict set spec loop      {candidates 4 seed 1 scale 0.05 skew 0.03 weights {delay 1.0 energy 1.0 area 0.25 ipeak 0.25}}
# reference: the kit cell, whose output pin is X
dict set spec reference {cell sg13g2_buf_2 pin_map {Y X} max_ratio {tplh 1.05 tphl 1.05 energy 1.05} penalty 20.0}
