# thr_fill_4 layout: a spacer of the spec's width (flow/gen/spacer.tcl).
proc thr_fill_4::draw {spec sizes} {
    return [spacer::fill $spec]
}
