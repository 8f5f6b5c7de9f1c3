# thr_tdc_dly: the delay cell of the TDC line, Y = !A.
# Inverting, because a single-line TDC resolves one stage delay: an inverter stage is the
# shortest stage there is (a buffer's two stages would double the LSB). The price is that
# consecutive taps alternate in sense (the capture logic reads every other tap inverted)
# and that the line's linearity rests on the rising and falling stage delays being equal:
# the sizes are chosen for matched rise and fall at the tap load, not for speed alone.
dict set spec cell      thr_tdc_dly
dict set spec function  "Y = !A"
# pins in .SUBCKT order (the same order in every view): name {direction use}
dict set spec pins      {A {input signal} Y {output signal} VDD {inout power} VSS {inout ground}}
# device (named as in the CDL): kind, length, fingers, seed width, width range, width step (um)
dict set spec devices   {
    MN0 {kind nmos l 0.13 nf 1 w 0.74 w_min 0.50 w_max 0.84 w_step 0.02}
    MP0 {kind pmos l 0.13 nf 1 w 1.24 w_min 0.90 w_max 1.24 w_step 0.02}
}
# the sizing loop's choice (reports/loop/thr_tdc_dly.tsv)
dict set spec chosen    {MN0 0.68 MP0 1.14}
# bench: the TDC tap load: the next stage (load_cells 1) and a capture-flop input, 2 fF
# until the capture flop exists
dict set spec bench     {load_ff 2 load_cells 1 slew_ps 84 corners {mos_tt mos_ss}}
dict set spec loop      {candidates 8 seed 1 scale 0.08 skew 0.08 weights {delay 1.0 energy 0.5 area 0.25 ipeak 0.25}}
# reference: the kit inverter (the stage of the kit-cell line); max_mismatch: |tplh - tphl|
# over their mean at the target load
dict set spec reference {cell sg13g2_inv_1 max_ratio {tplh 1.05 tphl 1.05 energy 1.05} max_mismatch 0.02 penalty 20.0}
