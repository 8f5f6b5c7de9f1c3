# thr_fill_1 layout: a spacer of the spec's width (flow/gen/spacer.tcl).
proc thr_fill_1::draw {spec sizes} {
    return [spacer::fill $spec]
}
