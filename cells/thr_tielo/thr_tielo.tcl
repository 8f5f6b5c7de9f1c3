# thr_tielo: L_LO = 0 through MN1. Topology only; the row generator builds it.
proc thr_tielo::draw {spec sizes} {
    return [row::cell $spec $sizes {
        MN0 {g net2 s VSS d net3}
        MN1 {g net1 s VSS d L_LO}
        MP0 {g net2 s VDD d net2}
        MP1 {g net3 s VDD d net1}
    } {}]
}
