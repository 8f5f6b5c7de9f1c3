# thr_nand2_x1: Y = !(A & B): a series NMOS stack (A next to Y, B next to VSS, as the kit's
# sg13g2_nand2_1) and two parallel PMOS.
dict set spec cell      thr_nand2_x1
dict set spec function  "Y = !(A & B)"
# pins in .SUBCKT order (the same order in every view): name {direction use}
dict set spec pins      {A {input signal} B {input signal} Y {output signal} VDD {inout power} VSS {inout ground}}
# device (named as in the CDL): kind, length, fingers, seed width, width range, width step (um);
# the seed is sg13g2_nand2_1's
dict set spec devices   {
    MN0 {kind nmos l 0.13 nf 1 w 0.74 w_min 0.50 w_max 0.84 w_step 0.02}
    MN1 {kind nmos l 0.13 nf 1 w 0.74 w_min 0.50 w_max 0.84 w_step 0.02}
    MP0 {kind pmos l 0.13 nf 1 w 1.12 w_min 0.80 w_max 1.24 w_step 0.02}
    MP1 {kind pmos l 0.13 nf 1 w 1.12 w_min 0.80 w_max 1.24 w_step 0.02}
}
# the sizing loop's choice (reports/loop/thr_nand2_x1.tsv)
dict set spec chosen    {MN0 0.70 MN1 0.70 MP0 1.10 MP1 1.04}
dict set spec bench     {load_ff 4 slew_ps 84 corners {mos_tt mos_ss}}
dict set spec loop      {candidates 4 seed 1 scale 0.05 skew 0.03 weights {delay 1.0 energy 1.0 area 0.25 ipeak 0.25}}
dict set spec reference {cell sg13g2_nand2_1 max_ratio {tplh 1.05 tphl 1.05 energy 1.05} penalty 20.0}
