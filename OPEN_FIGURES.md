# Open figures

The one list of figures not yet met. CI prints it at the end of every run. A test whose
figure has a row here is an expected failure (strict) that names the row; no other test
is skipped or expected to fail, and no release is cut while a row stands. When a row's
figure is met, its test passes unexpectedly and fails the run until the row is removed.

| figure | target | measured | what blocks it |
|---|---|---|---|
| block.density.AFil.g | >= 35 % | 16.071 % | the kit's filler fits 3 Activ fill squares (3.4 um) beside the cells of a 24 x 25.2 um block, smaller than one 800 um density window |
| block.density.AFil.g2 | >= 25 % | 16.071 % | the kit's filler fits 3 Activ fill squares (3.4 um) beside the cells of a 24 x 25.2 um block, smaller than one 800 um density window |
| block.density.GFil.g | >= 15 % | 6.019 % | the kit's filler fits 3 GatPoly fill shapes beside the cells of a 24 x 25.2 um block, smaller than one density window |
| block.density.M1.j | >= 35 % | 14.918 % | the kit's filler keeps its metal fill clear of the cells' dense Metal1-3 and the PDN straps; a 24 x 25.2 um block is smaller than one 800 um density window |
| block.density.M2.j | >= 35 % | 17.735 % | the kit's filler keeps its metal fill clear of the cells' dense Metal1-3 and the PDN straps; a 24 x 25.2 um block is smaller than one 800 um density window |
| block.density.M3.j | >= 35 % | 27.606 % | the kit's filler keeps its metal fill clear of the cells' dense Metal1-3 and the PDN straps; a 24 x 25.2 um block is smaller than one 800 um density window |
| block.density.M1Fil.h | >= 25 % | 14.918 % | the kit's filler keeps its metal fill clear of the cells' dense Metal1-3 and the PDN straps; a 24 x 25.2 um block is smaller than one 800 um density window |
| block.density.M2Fil.h | >= 25 % | 17.735 % | the kit's filler keeps its metal fill clear of the cells' dense Metal1-3 and the PDN straps; a 24 x 25.2 um block is smaller than one 800 um density window |
| block.density.TM1.c | >= 25 % | 16.534 % | TopMetal fill shapes (5 x 10 um) fit only twice in a 24 x 25.2 um die |
| block.density.TM2.c | >= 25 % | 16.534 % | TopMetal fill shapes (5 x 10 um) fit only twice in a 24 x 25.2 um die |
| block.sta_vs_spice.limit | STA in -> out within 5 % of ngspice (tt) | -5.60 % (STA 443.5 ps, ngspice 469.8 ps) | the cells' Liberty NLDM tables against real edges, -19.6 ps (worst stage thr_buf_x8: 69.3 ps STA vs 78.4 ps ngspice with no wires); STA grounds the 7.7 fF of coupling between signal nets, whose Miller effect costs 3.7 ps in ngspice; OpenRCX with the platform's only rules finds 13.5 fF of wire C where Magic finds 16.4 fF (-3.0 ps). reports/block_timing.md splits it step by step |
| block.sta_vs_spice.target | STA in -> out within 3 % of ngspice (tt) | -5.60 % (STA 443.5 ps, ngspice 469.8 ps) | as block.sta_vs_spice.limit |
| tdc_line.mismatch.mos_tt | rise/fall mismatch <= 2 % (mos_tt) | 4.01 % | in the routed line tpHL 42.24 ps against tpLH 40.58 ps: thr_tdc_dly is sized for matched edges in its cell bench (an 84 ps ideal ramp on A), but in the line each stage is driven by the previous stage's own, faster edge (the kit line: 1.00 %) |
| tdc_line.mismatch.mos_ss | rise/fall mismatch <= 2 % (mos_ss) | 4.65 % | in the routed line tpHL 52.31 ps against tpLH 49.93 ps: thr_tdc_dly is sized for matched edges in its cell bench (an 84 ps ideal ramp on A), but in the line each stage is driven by the previous stage's own, faster edge (the kit line: 2.05 %) |
