# thr_row: the routed block of CI's first stage (specification, section 8.1), built from the
# central cells' views alone (flow/block/row_block.tcl): block/thr_row.v, ten thr_inv_x1 in
# a chain, placed in two rows with the library's tap where a row is longer than the
# latch-up distance (LU.b) and its fillers in every gap, routed, and signed off with the
# kit's DRC (density off) and LVS. Counts in SITEs and rows.
dict set spec block      thr_row
dict set spec netlist    block/thr_row.v
# The cells the block is made of: its library views are merged from these alone.
dict set spec cells      {thr_inv_x1 thr_tap thr_fill_1 thr_fill_2 thr_fill_4}
dict set spec tap        thr_tap
dict set spec fillers    {thr_fill_4 thr_fill_2 thr_fill_1}
# Two rows of 60 SITEs (28.8 um, longer than LU.b, so that the rows need taps); the Metal2
# straps one SITE in from the core's left edge and three from its right.
dict set spec floorplan  {core_sites 60 core_rows 2 margin_sites 5 margin_rows 1 strap_offset_sites 1}
dict set spec pin_sides  {in left out right}
