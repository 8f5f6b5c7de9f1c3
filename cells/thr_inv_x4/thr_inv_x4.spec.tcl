# thr_inv_x4: Y = !A, four times the drive of thr_inv_x1. Topology, devices, size ranges,
# bench conditions, loop budget.
dict set spec cell      thr_inv_x4
dict set spec function  "Y = !A"
# pins in .SUBCKT order (the same order in every view): name {direction use}
dict set spec pins      {A {input signal} Y {output signal} VDD {inout power} VSS {inout ground}}
# device (named as in the CDL): kind, length, fingers, seed width, width range, width step (um);
# w is the total width over all fingers (the template allows 0.84 um a finger for nmos,
# 1.38 um for pmos); the seed is sg13g2_inv_4's
dict set spec devices   {
    MN0 {kind nmos l 0.13 nf 4 w 2.96 w_min 2.00 w_max 3.36 w_step 0.04}
    MP0 {kind pmos l 0.13 nf 4 w 4.48 w_min 3.20 w_max 4.96 w_step 0.04}
}
# the sizing loop's choice (reports/loop/thr_inv_x4.tsv), which the layout, the CDL and
# every other view carry; a test holds it equal to what the loop chooses
dict set spec chosen    {MN0 2.76 MP0 4.24}
# bench: the target load, and the input slew (20-80 %) the cell is judged at
dict set spec bench     {load_ff 16 slew_ps 84 corners {mos_tt mos_ss}}
# loop: candidates tried (by count, the seed size first), RNG seed, draw spread around the
# seed (common scale, N/P skew), cost weights against the seed
dict set spec loop      {candidates 4 seed 1 scale 0.05 skew 0.03 weights {delay 1.0 energy 1.0 area 0.25 ipeak 0.25}}
# reference: the kit cell this one is judged against, post-layout, same bench; the loop
# penalises any figure over max_ratio x the reference's (at the target load, mos_tt)
dict set spec reference {cell sg13g2_inv_4 max_ratio {tplh 1.05 tphl 1.05 energy 1.05} penalty 20.0}
