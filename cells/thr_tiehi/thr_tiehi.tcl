# thr_tiehi: L_HI = 1 through MP1. Topology only; the row generator builds it.
proc thr_tiehi::draw {spec sizes} {
    return [row::cell $spec $sizes {
        MN0 {g net1 s VSS d net1}
        MN1 {g net2 s VSS d net3}
        MP0 {g net1 s VDD d net2}
        MP1 {g net3 s VDD d L_HI}
    } {}]
}
