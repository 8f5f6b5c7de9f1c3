# thr_tdc_dly: Y = !A. Topology only; the row generator (flow/gen/row.tcl) builds it.
proc thr_tdc_dly::draw {spec sizes} {
    return [row::cell $spec $sizes {
        MN0 {g A s VSS d Y}
        MP0 {g A s VDD d Y}
    } {}]
}
