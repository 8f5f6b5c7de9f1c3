# thr_pfd: the tri-state PFD. Topology only; the row generator (flow/gen/row.tcl) places and
# routes it. Both rows run: the UP flip-flop (its reset inverter, the clocked stack, the
# output stage) | the NAND | the DN flip-flop mirrored, so that every gate column of one
# row faces the same net's column in the other and each net but rstb stays local. rstb
# runs over the PMOS row; y and DN, whose stripes lie across another net's column, join
# over the NMOS row. The tie gap beside the DN output stage carries the well and substrate
# ties of the cell's right half; spread keeps every signal stripe a column's room from
# its gates.
proc thr_pfd::draw {spec sizes} {
    return [row::cell $spec $sizes {
        MPU_RI  {g rstb s VDD d ru}
        MNU_RI  {g rstb s VSS d ru}
        MPU_RST {g ru s VDD d ua}
        MPU_REF {g REF s ua d uy}
        MPU_Y   {g uy s VDD d uqb}
        MPU_OUT {g uqb s VDD d UP}
        MNU_RST {g ru s VSS d uy}
        MNU_REF {g REF s VSS d uc}
        MNU_Y   {g uy s uc d uqb}
        MNU_OUT {g uqb s VSS d UP}
        MPD_RI  {g rstb s VDD d rd}
        MND_RI  {g rstb s VSS d rd}
        MPD_RST {g rd s VDD d da}
        MPD_FB  {g FB s da d dy}
        MPD_Y   {g dy s VDD d dqb}
        MPD_OUT {g dqb s VDD d DN}
        MND_RST {g rd s VSS d dy}
        MND_FB  {g FB s VSS d dc}
        MND_Y   {g dy s dc d dqb}
        MND_OUT {g dqb s VSS d DN}
        MPR_UP  {g UP s VDD d rstb}
        MPR_DN  {g DN s VDD d rstb}
        MNR_UP  {g UP s VSS d rn}
        MNR_DN  {g DN s rn d rstb}
    } {
        nmos {MNU_RI:f MNU_RST MNU_REF MNU_Y tie MNU_OUT MNR_UP MNR_DN MND_OUT:f tie MND_Y:f MND_FB:f MND_RST:f MND_RI}
        pmos {MPU_RI:f MPU_RST MPU_REF MPU_Y tie MPU_OUT MPR_UP:f MPR_DN MPD_OUT:f tie MPD_Y:f MPD_FB:f MPD_RST:f MPD_RI}
        spread 1
        over {rstb P uy N UP N DN N dy N}
    }]
}
