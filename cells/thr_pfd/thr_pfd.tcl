# thr_pfd: the tri-state PFD. Topology only; the row generator (flow/gen/row.tcl) places and
# routes it. The rows run UP flip-flop | NAND and inverter | DN flip-flop, mirrored, so every
# gate column of one row faces the same net's column in the other and rst, the one net
# that spans the cell, runs alone on its track.
# fault "swap_ref_fb": REF clocks the DN flip-flop and FB the UP one (the pins keep their
# places), a planted fault that the transfer curve's sign and LVS must catch.
proc thr_pfd::draw {spec sizes {fault ""}} {
    set ref REF; set fb FB
    if {$fault eq "swap_ref_fb"} { set ref FB; set fb REF; set fault "" }
    return [row::cell $spec $sizes [subst {
        MPU_REF {g $ref s VDD d ua}
        MPU_RST {g rst s ua d uy}
        MPU_Y   {g uy s VDD d uqb}
        MPU_OUT {g uqb s VDD d UP}
        MNU_RST {g rst s VSS d uy}
        MNU_REF {g $ref s VSS d uc}
        MNU_Y   {g uy s uc d uqb}
        MNU_OUT {g uqb s VSS d UP}
        MPD_FB  {g $fb s VDD d da}
        MPD_RST {g rst s da d dy}
        MPD_Y   {g dy s VDD d dqb}
        MPD_OUT {g dqb s VDD d DN}
        MND_RST {g rst s VSS d dy}
        MND_FB  {g $fb s VSS d dc}
        MND_Y   {g dy s dc d dqb}
        MND_OUT {g dqb s VSS d DN}
        MPR_UP  {g UP s VDD d rstb}
        MPR_DN  {g DN s VDD d rstb}
        MNR_UP  {g UP s VSS d rn}
        MNR_DN  {g DN s rn d rstb}
        MPR_INV {g rstb s VDD d rst}
        MNR_INV {g rstb s VSS d rst}
    }] {
        nmos {MNU_RST MNU_REF MNU_Y MNU_OUT MNR_UP MNR_DN MNR_INV MND_OUT MND_Y MND_FB MND_RST}
        pmos {MPU_RST MPU_REF MPU_Y MPU_OUT MPR_UP MPR_DN MPR_INV MPD_OUT MPD_Y MPD_FB MPD_RST}
    } $fault]
}
