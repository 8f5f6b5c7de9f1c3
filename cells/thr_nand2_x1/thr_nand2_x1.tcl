# thr_nand2_x1: Y = !(A & B). Topology only; the row generator (flow/gen/row.tcl) orders,
# places and routes it (the stack's middle node n1 lives on shared diffusion alone).
proc thr_nand2_x1::draw {spec sizes} {
    return [row::cell $spec $sizes {
        MN0 {g A s n1 d Y}
        MN1 {g B s VSS d n1}
        MP0 {g A s VDD d Y}
        MP1 {g B s VDD d Y}
    } {}]
}
