# thr_pfd: the tri-state phase-frequency detector of the PLL. UP rises on REF's rising edge,
# DN on FB's; once both are high the reset (rstb = !(UP & DN), inverted) clears both.
# Flip-flop style: true single-phase clock with D tied high (eight devices a flip-flop, no
# clock inverters) and its own reset inverter from the NAND's rstb: the reset path is four
# gate delays (NAND, inverter, y, qb) before the output stage, so the minimum UP/DN pulse
# and the energy per cycle stay below a static master-slave flip-flop's. Its nodes y and qb
# are dynamic in one phase: REF and FB must keep toggling.
dict set spec cell      thr_pfd
dict set spec function  "tri-state PFD: UP rises on REF rising, DN on FB rising, both cleared once both are high"
# pins in .SUBCKT order (the same order in every view): name {direction use}
dict set spec pins      {REF {input signal} FB {input signal} UP {output signal} DN {output signal} VDD {inout power} VSS {inout ground}}
# device (named as in the CDL): kind, length, fingers, seed width, width range, width step (um)
dict set spec devices   {
    MPU_RI  {kind pmos l 0.13 nf 1 w 0.74 w_min 0.50 w_max 1.00 w_step 0.02}
    MNU_RI  {kind nmos l 0.13 nf 1 w 0.50 w_min 0.40 w_max 0.74 w_step 0.02}
    MPU_RST {kind pmos l 0.13 nf 1 w 0.50 w_min 0.40 w_max 0.74 w_step 0.02}
    MPU_REF {kind pmos l 0.13 nf 1 w 0.50 w_min 0.40 w_max 0.74 w_step 0.02}
    MPU_Y   {kind pmos l 0.13 nf 1 w 1.12 w_min 0.80 w_max 1.24 w_step 0.02}
    MPU_OUT {kind pmos l 0.13 nf 1 w 1.12 w_min 0.80 w_max 1.24 w_step 0.02}
    MNU_RST {kind nmos l 0.13 nf 1 w 0.74 w_min 0.50 w_max 0.84 w_step 0.02}
    MNU_REF {kind nmos l 0.13 nf 1 w 0.74 w_min 0.50 w_max 0.84 w_step 0.02}
    MNU_Y   {kind nmos l 0.13 nf 1 w 0.74 w_min 0.50 w_max 0.84 w_step 0.02}
    MNU_OUT {kind nmos l 0.13 nf 1 w 0.74 w_min 0.50 w_max 0.84 w_step 0.02}
    MPD_RI  {kind pmos l 0.13 nf 1 w 0.74 w_min 0.50 w_max 1.00 w_step 0.02}
    MND_RI  {kind nmos l 0.13 nf 1 w 0.50 w_min 0.40 w_max 0.74 w_step 0.02}
    MPD_RST {kind pmos l 0.13 nf 1 w 0.50 w_min 0.40 w_max 0.74 w_step 0.02}
    MPD_FB  {kind pmos l 0.13 nf 1 w 0.50 w_min 0.40 w_max 0.74 w_step 0.02}
    MPD_Y   {kind pmos l 0.13 nf 1 w 1.12 w_min 0.80 w_max 1.24 w_step 0.02}
    MPD_OUT {kind pmos l 0.13 nf 1 w 1.12 w_min 0.80 w_max 1.24 w_step 0.02}
    MND_RST {kind nmos l 0.13 nf 1 w 0.74 w_min 0.50 w_max 0.84 w_step 0.02}
    MND_FB  {kind nmos l 0.13 nf 1 w 0.74 w_min 0.50 w_max 0.84 w_step 0.02}
    MND_Y   {kind nmos l 0.13 nf 1 w 0.74 w_min 0.50 w_max 0.84 w_step 0.02}
    MND_OUT {kind nmos l 0.13 nf 1 w 0.74 w_min 0.50 w_max 0.84 w_step 0.02}
    MPR_UP  {kind pmos l 0.13 nf 1 w 1.12 w_min 0.80 w_max 1.24 w_step 0.02}
    MPR_DN  {kind pmos l 0.13 nf 1 w 1.12 w_min 0.80 w_max 1.24 w_step 0.02}
    MNR_UP  {kind nmos l 0.13 nf 1 w 0.74 w_min 0.50 w_max 0.84 w_step 0.02}
    MNR_DN  {kind nmos l 0.13 nf 1 w 0.74 w_min 0.50 w_max 0.84 w_step 0.02}
}
# the sizing loop's choice (reports/loop/thr_pfd.tsv)
dict set spec chosen    {
    MPU_RI 0.64 MNU_RI 0.46 MPU_RST 0.48 MPU_REF 0.42 MPU_Y 1.00 MPU_OUT 0.92 MNU_RST 0.64 MNU_REF 0.64
    MNU_Y 0.72 MNU_OUT 0.70 MPD_RI 0.64 MND_RI 0.46 MPD_RST 0.48 MPD_FB 0.42 MPD_Y 1.00 MPD_OUT 0.92
    MND_RST 0.64 MND_FB 0.64 MND_Y 0.72 MND_OUT 0.70 MPR_UP 0.98 MPR_DN 0.98 MNR_UP 0.72 MNR_DN 0.72
}
# bench (flow/pfd/): REF and FB square waves of period_ps, FB delayed by each phase of
# phases_ps (positive: REF leads, UP wider); UP and DN each loaded with load_ff (a charge
# pump switch gate); slew_ps the inputs' 20-80 % time; cycles periods, the first settle left
# out (2: the measured periods agree with the third to sixth of a 6-period run within 0.001 ps)
dict set spec bench     {kind pfd load_ff 2 slew_ps 84 period_ps 2000 cycles 4 settle 2
    phases_ps {-400 -200 -100 -20 -10 -5 0 5 10 20 100 200 400}
    corners {mos_tt mos_ss}}
# loop: every draw keeps the DN flip-flop (and the NAND's DN devices) matched to the UP one's:
# a mismatch between the halves is a static phase offset, which the dead zone target sees
dict set spec loop      {candidates 3 seed 1 scale 0.10 skew 0.10 weights {delay 1.0 energy 1.0 area 0.25 ipeak 0.25}
    match {MPD_RI MPU_RI MND_RI MNU_RI MPD_RST MPU_RST MPD_FB MPU_REF MPD_Y MPU_Y MPD_OUT MPU_OUT
           MND_RST MNU_RST MND_FB MNU_REF MND_Y MNU_Y MND_OUT MNU_OUT MPR_DN MPR_UP MNR_DN MNR_UP}}
# reference: the same PFD of kit cells (two sg13g2_dfrbp_1, D high, reset by one
# sg13g2_nand2_1), through the same bench; targets: minimum pulse, REF->UP delay and energy
# per cycle at most the kit PFD's, area at most 0.8x the kit cells' sum, gain within
# gain_min..gain_max, the right sign and half the ideal magnitude from dead_zone_ps on
dict set spec reference {cell sg13g2_dfrbp_1 kind pfd cells {sg13g2_dfrbp_1 sg13g2_dfrbp_1 sg13g2_nand2_1}
    max_ratio {min_pulse 1.0 ref_up 1.0 energy 1.0 area 0.8} gain_min 0.9 gain_max 1.1 dead_zone_ps 5 penalty 20.0}
