# thr_inv_x1: Y = !A. Topology only; the row generator (flow/gen/row.tcl) places, contacts
# and routes it.
proc thr_inv_x1::draw {spec sizes} {
    return [row::cell $spec $sizes {
        MN0 {g A s VSS d Y}
        MP0 {g A s VDD d Y}
    } {}]
}
