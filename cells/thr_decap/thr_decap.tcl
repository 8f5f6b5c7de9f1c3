# thr_decap layout: one NMOS with its gate on VDD and one PMOS with its gate on VSS, each a
# channel of gate capacitance across the rails; flow/gen/spacer.tcl draws them in the
# template. Topology only: the sizes are the spec's.
proc thr_decap::draw {spec sizes} {
    return [spacer::decap $spec $sizes {
        MN0 {g VDD s VSS d VSS}
        MP0 {g VSS s VDD d VDD}
    }]
}
