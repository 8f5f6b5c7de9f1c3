# thr_fill_4: a filler of 4 SITE(s) (specification, section 5.2): rails, the template's
# ties, NWell and pSD, GatPoly for density; no devices, no signal pins.
dict set spec cell      thr_fill_4
dict set spec class     {CORE SPACER}
dict set spec function  ""
# pins in .SUBCKT order (the same order in every view): name {direction use}
dict set spec pins      {VDD {inout power} VSS {inout ground}}
# width in SITEs
dict set spec sites     4
# the kit's LVS drops a circuit without devices: this cell is compared beside thr_inv_x1
dict set spec lvs_context thr_inv_x1
