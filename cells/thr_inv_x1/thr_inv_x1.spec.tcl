# thr_inv_x1: Y = !A. Topology, devices, size ranges, bench conditions, loop budget.
dict set spec cell      thr_inv_x1
dict set spec function  "Y = !A"
# pins in .SUBCKT order (the same order in every view): name {direction use}
dict set spec pins      {A {input signal} Y {output signal} VDD {inout power} VSS {inout ground}}
# device (named as in the CDL): kind, length, fingers, seed width, width range, width step (um);
# w is the total width over all fingers
dict set spec devices   {
    MN0 {kind nmos l 0.13 nf 1 w 0.74 w_min 0.50 w_max 0.84 w_step 0.02}
    MP0 {kind pmos l 0.13 nf 1 w 1.12 w_min 0.80 w_max 1.24 w_step 0.02}
}
# the sizing loop's choice (reports/loop/thr_inv_x1.tsv), which the layout, the CDL and
# every other view carry; a test holds it equal to what the loop chooses
dict set spec chosen    {MN0 0.70 MP0 1.06}
# bench: the target load, and the input slew (20-80 %) the cell is judged at
dict set spec bench     {load_ff 4 slew_ps 84 corners {mos_tt mos_ss}}
# loop: candidates tried (by count, the seed size first), RNG seed, draw spread around the
# seed (common scale, N/P skew), cost weights against the seed
dict set spec loop      {candidates 3 seed 1 scale 0.05 skew 0.03 weights {delay 1.0 energy 1.0 area 0.25 ipeak 0.25}}
# reference: the kit cell this one is judged against, post-layout, same bench; the loop
# penalises any figure over max_ratio x the reference's (at the target load, mos_tt)
dict set spec reference {cell sg13g2_inv_1 max_ratio {tplh 1.05 tphl 1.05 energy 1.05} penalty 20.0}
