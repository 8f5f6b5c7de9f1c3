# thr_buf_x2: Y = A: the input stage drives the internal node mid, the output stage Y. Topology
# only; the row generator (flow/gen/row.tcl) builds it.
proc thr_buf_x2::draw {spec sizes} {
    return [row::cell $spec $sizes {
        MN0 {g A s VSS d mid}
        MP0 {g A s VDD d mid}
        MN1 {g mid s VSS d Y}
        MP1 {g mid s VDD d Y}
    } {nmos {MN0:f MN1} pmos {MP0:f MP1}}]
}
