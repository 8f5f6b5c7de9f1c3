# thr_tiehi: L_HI = 1 through a device, never a rail strap: MP1 drives L_HI, its gate held
# low by MN1, whose gate MP0 holds high; MN0, a diode, holds MP0's gate low. A gate-oxide
# short or an ESD event on L_HI meets a transistor's channel, not the VDD rail.
dict set spec cell      thr_tiehi
dict set spec function  "L_HI = 1"
# pins in .SUBCKT order (the same order in every view): name {direction use}
dict set spec pins      {L_HI {output signal} VDD {inout power} VSS {inout ground}}
# device (named as in the CDL): the seed is sg13g2_tiehi's
dict set spec devices   {
    MN0 {kind nmos l 0.13 nf 1 w 0.30 w_min 0.30 w_max 0.50 w_step 0.02}
    MN1 {kind nmos l 0.13 nf 1 w 0.80 w_min 0.50 w_max 0.84 w_step 0.02}
    MP0 {kind pmos l 0.13 nf 1 w 0.66 w_min 0.50 w_max 1.00 w_step 0.02}
    MP1 {kind pmos l 0.13 nf 1 w 1.16 w_min 0.80 w_max 1.24 w_step 0.02}
}
dict set spec chosen    {MN0 0.30 MN1 0.80 MP0 0.66 MP1 1.16}
dict set spec bench     {load_ff 4 slew_ps 84 corners {mos_tt mos_ss}}
dict set spec loop      {candidates 2 seed 1 scale 0.05 skew 0.03 weights {delay 1.0 energy 1.0 area 0.25 ipeak 0.25}}
dict set spec reference {cell sg13g2_tiehi max_ratio {tplh 1.05 tphl 1.05 energy 1.05} penalty 20.0}
