# thr_decap: a MOS decoupling capacitor between the rails (specification, section 5.2; the
# kit's sg13g2_decap_4/8): MN0's gate on VDD over its source, drain and bulk on VSS, MP0's
# gate on VSS over its source, drain and bulk on VDD, both channels in inversion at 1.2 V.
# No signal pins; LEF class CORE SPACER, so that a placer's filler placement uses it.
dict set spec cell      thr_decap
dict set spec class     {CORE SPACER}
dict set spec function  ""
# pins in .SUBCKT order (the same order in every view): name {direction use}
dict set spec pins      {VDD {inout power} VSS {inout ground}}
# device (named as in the CDL): kind, length (um), fingers; widths in chosen. Why these:
# - L: a long channel, of the order of the kit decaps' (l = 1 um), as against a logic gate's
#   0.13 um: less gate-edge leakage and oxide stress at a rail's ESD spike; not much longer,
#   for the channel's resistance in series with its capacitance grows with L squared (the
#   quasi-static models do not show it). The template's edges (ring strips, Act.b, the
#   source/drain ends) cost about 1.5 um of every cell's width and each further finger a
#   contacted stripe (0.38 um), so the capacitance per um2 grows with L a finger: 1.46 um is
#   the longest pair of channels in 10 SITEs (4.80 um), gate over 61 % of the width.
# - two fingers: the NMOS gate strap (to VDD) and the PMOS one (to VSS) run in columns of
#   their own, one at each device's outer finger.
# - PMOS 1.24 um a finger, the widest whose gate keeps pSD.i under the PMOS region's pSD
#   edge (tpl::pmos_gate_w_max): the PMOS gate leaks about a sixth of the NMOS gate's per fF
#   (7.8 against 47.5 pW/fF at mos_tt, on the kit's models).
# - NMOS 0.50 um a finger, narrower than its window (0.84): the NMOS is 28 % of the gate area
#   (sg13g2_decap_4: 30 %), so that the leakage per fF stays below the kit decap's while the
#   capacitance per um2 stays above it.
dict set spec devices   {
    MN0 {kind nmos l 1.46 nf 2}
    MP0 {kind pmos l 1.46 nf 2}
}
# widths (um, all fingers), which the layout, the CDL and every view carry; no sizing loop
dict set spec chosen    {MN0 1.00 MP0 2.48}
# bench kind decap (flow/bench/decap_ac.sp, flow/decap.tcl): capacitance and leakage
# between the rails at 1.2 V at each corner
dict set spec bench     {kind decap corners {mos_tt mos_ss}}
# reference: the kit decaps benched beside it the same way, and the one its targets are
# judged against: capacitance per um2 at least min_ratio x, leakage per fF at most
# max_ratio x that cell's
dict set spec reference {cell sg13g2_decap_4 cells {sg13g2_decap_4 sg13g2_decap_8} min_ratio {c_per_um2 1.0} max_ratio {leak_per_ff 1.0}}
