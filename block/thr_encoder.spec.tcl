# thr_encoder: the synthesized block (block/thr_encoder.v, the TDC's thermometer-to-binary
# encoder), in one place: how it is mapped, how it is placed (one run per utilisation) and
# the timing conditions its SDC is written from. Read and checked by flow/synth/synth_spec.tcl
# (an error names this file, the line and the field); make synth_block runs it
# (flow/synth/synth_block.tcl). Times in ns unless the name says ps; loads in fF.
dict set spec block     thr_encoder
dict set spec rtl       block/thr_encoder.v

# Synthesis: Yosys and ABC onto the typical Liberty. dont_use: cells that are no logic gate
# of a block (the PFD, the tap, the fillers and the decap: no function or a placer's; the TDC
# stage: an inverter sized for the delay line, not for logic) and the ties, which reach the
# netlist only through hilomap (a constant held by a device's channel, never by a rail).
# tie: hilomap's cells {cell pin}; buffer: the cell insbuf puts where a port would be wired
# straight to another net.
dict set spec synth {
    liberty  lib/thrumline_tt_1p20V_27C.lib
    dont_use {thr_pfd thr_tap thr_tdc_dly thr_fill_1 thr_fill_2 thr_fill_4 thr_decap thr_tiehi thr_tielo}
    tiehi    {thr_tiehi L_HI}
    tielo    {thr_tielo L_LO}
    buffer   {thr_buf_x2 A Y}
    min_cells 150
}

# Placement runs, one build folder each: the core sized for the mapped cells' area at
# utilisation (square, in whole rows and SITEs), global placement at place_density (above
# the utilisation: the placer spreads the cells to this density, and the Metal2 straps take
# their columns out of every row), then detailed placement, fill and routing.
# strap_pitch_sites: the SITEs between two VDD straps (a VSS strap half-way), few enough that
# the straps keep most of each row for cells.
dict set spec runs {
    u50 {utilisation 0.5 place_density 0.6}
    u70 {utilisation 0.7 place_density 0.8}
}
dict set spec floorplan {margin_sites 5 margin_rows 1 strap_pitch_sites 96 strap_offset_sites 1}
# Rows filled by filler_placement with the decap and the fill cells (specification, section
# 8.5), widest first.
dict set spec fillers   {thr_decap thr_fill_4 thr_fill_2 thr_fill_1}
# Taps where a row is longer than the latch-up distance LU.b (tapcell's pitch).
dict set spec tap       thr_tap

# Timing conditions. The encoder sits between the capture flops of the delay line's taps and
# the register that takes the code, both on the TDC's sampling clock: a virtual clock (the
# block has no clock pin) of the PLL reference's period, 2 ns (the PFD bench's).
dict set spec clock     {name vclk period_ns 2.0}
# Every input (ports, a get_ports pattern): a capture flop's clock-to-output after the edge,
# about 0.1 ns for the kit's sg13g2_dfrbp_1, with the edge of the chain block's inputs (84 ps,
# 20-80 %).
dict set spec input     {ports t[*] delay_ns 0.1 transition_ps 84}
# Every output: required the code register's setup before the next edge (0.2 ns:
# sg13g2_dfrbp_1's setup, 0.12 ns in the kit's Liberty, is larger on its extracted layout),
# loaded with that flop's D pin and its wire, 5 fF.
dict set spec output    {ports code[*] delay_ns 0.2 load_ff 5}
# The routed netlist's supply ports (the PDN's pins): no signal, no constraint.
dict set spec supplies  {VDD VSS}
# Derates as the chain block's: late 1.0 (the corner's delays, no margin: that belongs to the
# chip), early 0.95 (the usual on-chip-variation allowance for min paths).
dict set spec derate    {early {cell 0.95 net 0.95} late {cell 1.0 net 1.0}}
# Design rules on every pin: max_transition 0.5 ns (a logic block's edge: slower edges cost
# delay and crowbar current, not jitter as in the chain); max_capacitance 0.09 pF, the load
# that max_transition sets for the weakest gate ABC maps onto: thr_nand2_x1's output falls in
# 0.5 ns into 0.0905 pF from an 84 ps edge (its fall_transition table in the typical
# Liberty), rounded down.
dict set spec limits    {max_transition_ns 0.5 max_capacitance_pf 0.09}
# The one RC set of the flow platform (as block/thr_chain.spec.tcl states), and the corner
# timed: the typical Liberty with it.
dict set spec rc        {typ {root FLOW_HOME file platforms/ihp-sg13g2/rcx_patterns.rules model_index 0}}
dict set spec corners   {tt {liberty lib/thrumline_tt_1p20V_27C.lib rc typ}}
