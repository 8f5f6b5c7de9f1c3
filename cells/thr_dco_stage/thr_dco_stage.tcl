# thr_dco_stage: the DCO's current-starved delay stage. Topology only; the row generator
# (flow/gen/row.tcl) places and routes it, and stacks MP0's VDDA sources up to the
# template's Metal3 supply strip (the VDDA pin).
# NMOS row: the trim bank, MN0 (OUT between its fingers), the base device; every stripe
# shared, so the row has no break. The starved node ns lies on four stripes on both sides
# of OUT's and IN's columns: it joins on a Metal2 trunk over the NMOS row, leaving the
# channel to IN, OUT and the trim pins. MNT1's drain stripe is its own (the row's left end).
# PMOS row: MP0's two fingers over MN0's, and a tie gap after them: the ntap strip's
# contacts reach the cell's right end from there (no VDD source stripe in this row to tie to).
proc thr_dco_stage::draw {spec sizes} {
    return [row::cell $spec $sizes {
        MP0  {g IN s VDDA d OUT}
        MN0  {g IN s ns d OUT}
        MNB  {g IN s VSS d ns}
        MNT0 {g T0 s VSS d ns}
        MNT1 {g T1 s VSS d ns}
        MNT2 {g T2 s VSS d ns}
    } {
        nmos {MNT1:f MNT2 MNT0 MN0 MNB:f}
        pmos {MP0 tie}
        over {ns N}
    }]
}
