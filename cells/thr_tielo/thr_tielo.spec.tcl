# thr_tielo: L_LO = 0 through a device, never a rail strap: MN1 drives L_LO, its gate held
# high by MP1, whose gate MN0 holds low; MP0, a diode, holds MN0's gate high.
dict set spec cell      thr_tielo
dict set spec function  "L_LO = 0"
# pins in .SUBCKT order (the same order in every view): name {direction use}
dict set spec pins      {L_LO {output signal} VDD {inout power} VSS {inout ground}}
# device (named as in the CDL): the seed is sg13g2_tielo's
dict set spec devices   {
    MN0 {kind nmos l 0.13 nf 1 w 0.38 w_min 0.30 w_max 0.60 w_step 0.02}
    MN1 {kind nmos l 0.13 nf 1 w 0.84 w_min 0.50 w_max 0.84 w_step 0.02}
    MP0 {kind pmos l 0.13 nf 1 w 0.30 w_min 0.30 w_max 0.60 w_step 0.02}
    MP1 {kind pmos l 0.13 nf 1 w 1.04 w_min 0.80 w_max 1.24 w_step 0.02}
}
dict set spec chosen    {MN0 0.38 MN1 0.84 MP0 0.30 MP1 1.04}
dict set spec bench     {load_ff 4 slew_ps 84 corners {mos_tt mos_ss}}
dict set spec loop      {candidates 2 seed 1 scale 0.05 skew 0.03 weights {delay 1.0 energy 1.0 area 0.25 ipeak 0.25}}
dict set spec reference {cell sg13g2_tielo max_ratio {tplh 1.05 tphl 1.05 energy 1.05} penalty 20.0}
