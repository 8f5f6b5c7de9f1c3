# thr_tdc_line: the bench conditions and targets of the TDC delay line (block/thr_tdc_line.v),
# in one place. flow/block/tdc_line.py builds the line twice from it, once of our stage cell
# and once of the kit's, places and routes both with the same OpenROAD script, extracts both
# with the same Magic recipe and runs both through the same deck (flow/block/tdc_line_tran.sp).
# Read and checked by flow/block/line_spec.tcl: an error names this file, the line and the
# field. Times in ps, loads in fF.
dict set spec block     thr_tdc_line

# The stage: thr_tdc_dly, the library's TDC delay cell (inverting, sized for matched rise and
# fall at the tap load; pins A Y VDD VSS).
dict set spec stage     thr_tdc_dly
# The same line of the kit's cells. thr_tdc_dly inverts, so the kit's inverter.
dict set spec reference {stage sg13g2_inv_1}
# 8 stages; the figures are taken over the middle six (2..7): stage 1 is driven by the
# bench's ideal ramp, stage 8 drives the out port (its wire to the die edge) besides its tap.
dict set spec stages    8
dict set spec measure   {first 2 last 7}

# in: one rising and then one falling edge, 20-80 % (the ramp is 0-100 % = 20-80 % / 0.6),
# the block timing spec's input edge; only stage 1 sees it. The second edge comes
# gap_ps after the first: the line has settled by then at every corner (8 stages of at most
# 60 ps at mos_ss).
dict set spec input     {port in transition_ps 84 gap_ps 1000}
dict set spec output    {port out}
# Each tap (t1..t7 and out) carries the input of a capture flop: 2 fF until the capture
# flop exists (the specification's figure; its own input capacitance replaces it then). The next
# stage's input is there besides, in the extracted netlist.
dict set spec tap       {load_ff 2}

# ngspice sections of the kit's cornerMOSlv.lib; 27 C, 1.2 V (the Liberty corners').
dict set spec corners   {tt mos_tt ss mos_ss}
dict set spec conditions {temp_c 27 vdd_v 1.2}

# Targets, at every corner: our LSB over the kit line's at most lsb_ratio; rise/fall
# mismatch |mean tpLH - mean tpHL| / LSB at most mismatch (a TDC's linearity rests on it).
dict set spec targets   {lsb_ratio 1.05 mismatch 0.02}

# The physical floor of a single-line TDC's LSB: the FO1 stage delay of the kit's
# inverter, post-layout (the kit cell's GDS extracted with the same Magic recipe, no
# routing, no tap load), at every corner of field corners.
dict set spec floor     {cell sg13g2_inv_1}
