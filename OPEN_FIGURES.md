# Open figures

The one list of figures not yet met. CI prints it at the end of every run. A test whose
figure has a row here is an expected failure (strict) that names the row; no other test
is skipped or expected to fail, and no release is cut while a row stands. When a row's
figure is met, its test passes unexpectedly and fails the run until the row is removed.

| figure | target | measured | what blocks it |
|---|---|---|---|
| block.density.AFil.g | >= 35 % | 25.987 % | the kit's filler fits 2 Activ fill squares (3.4 um) beside the cells and the fillers of a 48 x 30.24 um block, smaller than one 800 um density window |
| block.density.GFil.g | >= 15 % | 12.224 % | the kit's filler fits few GatPoly fill shapes beside the cells of a 48 x 30.24 um block, smaller than one density window |
| block.density.M1.j | >= 35 % | 17.345 % | the kit's filler keeps its metal fill clear of the cells' dense Metal1-3 and the PDN straps; a 48 x 30.24 um block is smaller than one 800 um density window |
| block.density.M2.j | >= 35 % | 25.580 % | the kit's filler keeps its metal fill clear of the cells' dense Metal1-3 and the PDN straps; a 48 x 30.24 um block is smaller than one 800 um density window |
| block.density.M3.j | >= 35 % | 23.145 % | the kit's filler keeps its metal fill clear of the cells' dense Metal1-3 and the PDN straps; a 48 x 30.24 um block is smaller than one 800 um density window |
| block.density.M4.j | >= 35 % | 26.346 % | Metal4 carries the block's routing and the kit's filler only; a 48 x 30.24 um block is smaller than one 800 um density window |
| block.density.M1Fil.h | >= 25 % | 17.345 % | the kit's filler keeps its metal fill clear of the cells' dense Metal1-3 and the PDN straps; a 48 x 30.24 um block is smaller than one 800 um density window |
| block.density.M3Fil.h | >= 25 % | 23.145 % | the kit's filler keeps its metal fill clear of the cells' dense Metal1-3 and the PDN straps; a 48 x 30.24 um block is smaller than one 800 um density window |
| block.sta_vs_spice.limit | STA in -> out within 5 % of ngspice (tt) | -6.09 % (STA 428.9 ps, ngspice 456.7 ps) | the cells' Liberty NLDM tables against real edges, -18.0 ps; STA grounds the 41.9 fF of coupling between signal nets, whose Miller effect costs 5.8 ps in ngspice; OpenRCX with the platform's only rules finds 56.5 fF of wire C where Magic finds 73.8 fF (-4.0 ps). reports/block_timing.md splits it step by step |
| block.sta_vs_spice.target | STA in -> out within 3 % of ngspice (tt) | -6.09 % (STA 428.9 ps, ngspice 456.7 ps) | as block.sta_vs_spice.limit |
| tdc_line.mismatch.mos_tt | rise/fall mismatch <= 2 % (mos_tt) | 4.10 % | in the routed line tpHL 44.5 ps against tpLH 42.7 ps (stages 3..7): thr_tdc_dly is sized for matched edges in its cell bench, an 84 ps ideal ramp on A for both edges; in the line a stage whose output falls is driven by its predecessor's rising edge, the slower one (the kit inverter at the tap load: rise 44 ps, fall 34 ps), so the falls come out slower. Sizing it on a bench that drives each edge with a stage's own edge is the next step (the kit line: 1.00 %) |
| tdc_line.mismatch.mos_ss | rise/fall mismatch <= 2 % (mos_ss) | 4.82 % | as tdc_line.mismatch.mos_tt: tpHL 55.3 ps against tpLH 52.7 ps (the kit line: 2.05 %) |
| tdc_line.lsb_ratio.mos_tt | LSB <= 1.05 x the kit-cell line's (mos_tt) | 1.079x | LSB 43.64 ps against the kit line's 40.45 ps: the slower edge of thr_tdc_dly, its fall (its NMOS is narrower than the kit inverter's so that the rise and fall match in the cell bench), its output wire reaching past its in-cell ties, and, since the rows are filled, the fillers' supply shapes under each tap wire (0.27 fF more to VDD a tap than the same routed line extracted without its fillers: 0.21-0.28 fF of routing C a tap, 0.02 fF or less before); matching the edges in the line (tdc_line.mismatch) is the same work |
| tdc_line.lsb_ratio.mos_ss | LSB <= 1.05 x the kit-cell line's (mos_ss) | 1.082x | as tdc_line.lsb_ratio.mos_tt: 54.00 ps against 49.89 ps |
| thr_tdc_dly.mos_tt.target.tphl_ps | tpHL <= 1.05 x sg13g2_inv_1 at the tap load (2 fF + 1 stage), mos_tt | 1.061x | sized for equal rise and fall (1.6 % apart) rather than for speed: its NMOS (0.68 um) is narrower than the kit inverter's (0.74 um), whose own edges are 6.6 % apart at this load, so its fall is slower; the loop's candidates that meet the fall miss the 2 % mismatch |
| thr_tdc_dly.mos_tt.fo4.tphl_ps | tpHL <= 1.05 x sg13g2_inv_1 at FO4, mos_tt | 1.058x | as thr_tdc_dly.mos_tt.target.tphl_ps |
| thr_tdc_dly.mos_ss.target.tphl_ps | tpHL <= 1.05 x sg13g2_inv_1 at the tap load, mos_ss | 1.058x | as thr_tdc_dly.mos_tt.target.tphl_ps |
| thr_tdc_dly.mos_ss.fo4.tphl_ps | tpHL <= 1.05 x sg13g2_inv_1 at FO4, mos_ss | 1.065x | as thr_tdc_dly.mos_tt.target.tphl_ps |
| thr_tdc_dly.mos_ss.target.mismatch | rise/fall mismatch <= 2 % at the tap load (mos_ss) | 2.95 % | matched at mos_tt (1.6 %), where the loop sizes; at mos_ss the PMOS slows more than the NMOS and the edges part. A loop over both corners is the next step |
| spec.cell.thr_tdc_ff | TDC capture flip-flop with reset beside sg13g2_dfrbp_1 (specification, section 5.2) | not built | the library's first sequential cell: setup/hold characterization is not written yet |
| spec.cell.thr_bbpd | Alexander bang-bang phase detector, four flip-flops, beside 4 x sg13g2_dfrbp_1 + 2 x sg13g2_xor2_1 (specification, section 5.2) | not built | needs thr_tdc_ff's flip-flop and an XOR |
| spec.cell.thr_dco_dec | DCO control decoder beside the same function synthesized onto sg13g2_stdcell (specification, section 5.2) | not built | not drawn yet: it drives thr_dco_stage's trim pins T2..T0 |
| spec.cell.thr_tdc_arb | sense-amplifier arbiter beside sg13g2_dfrbp_1 used as an arbiter (specification, section 5.2) | not built | needs a metastability bench |
| spec.block.pfd_dco_tdc | a routed block of PFD + DCO + 8-stage TDC, STA and post-route ngspice agreeing (specification, section 5.2) | the block has the PFD, a five-stage thr_dco_stage ring on its own VDDA and a chain of the logic cells with three TDC stages; the 8-stage TDC line is its own block | the 8-stage line joins the block once its capture flip-flop (thr_tdc_ff) exists |
| spec.supply_noise | peak and RMS rail current per cell at mos_tt, beside a kit inverter chain of equal drive (specification, section 5.2) | peak I(VDD) per cell only (reports/NAME.md) | the RMS current and the inverter-chain comparison are not measured yet |
| spec.part3.vernier | a Vernier TDC pair, LSB the difference of the two lines' stage delays (specification, section 5.3) | not built | next release |
| spec.part3.monte_carlo | Monte Carlo (mos_tt_mismatch) of delay-line matching (specification, section 5.3) | not built | next release |
| spec.part3.mim_decap | a cap_cmim decap cell at 1.5 fF/um2 between Metal5 and TopMetal1 (specification, section 5.3) | not built | next release |
| lose_nothing.thr_nand2_x1 | every figure beside sg13g2_nand2_1 at most 1 % worse than before the template's new edges | A->Y tpHL 4 fF mos_tt: 69.95 -> 71.72 ps; B->Y tpLH 4 fF mos_tt: 63.78 -> 65.09 ps; B->Y tpHL 4 fF mos_tt: 72.88 -> 74.91 ps; A->Y tpHL FO4 mos_tt: 108.43 -> 110.06 ps; B->Y tpHL FO4 mos_tt: 111.89 -> 113.36 ps; A->Y tpHL 4 fF mos_ss: 79.54 -> 81.75 ps; B->Y tpLH 4 fF mos_ss: 73.57 -> 74.97 ps; B->Y tpHL 4 fF mos_ss: 84.77 -> 87.19 ps; A->Y tpHL FO4 mos_ss: 122.66 -> 124.59 ps; B->Y tpHL FO4 mos_ss: 128.66 -> 130.49 ps | on the regenerated layout the sizing loop (its spec's weights: delay 1.0, energy 1.0, area 0.25, peak current 0.25) chooses smaller devices (MN0 0.70 MN1 0.70 MP0 1.10 MP1 1.04, candidate 1 of reports/loop/thr_nand2_x1.tsv, cost 2.487 against 2.498): energy 1 to 2 % and peak current 2 to 6 % lower, delays 1.3 to 2.8 % longer, every kit target met (the worst, FO4 A->Y tpHL, 1.048x); at the previous sizes (candidate 3) its delays and energy stand within 0.2 % of before |
| thr_nand2_x1.mos_ss.fo4.A->Y.tphl_ps | tpHL <= 1.05 x sg13g2_nand2_1 at FO4, A->Y, mos_ss | 1.051x | as lose_nothing.thr_nand2_x1: the loop sizes at mos_tt only (there 1.048x); at the previous sizes 1.035x |
| thr_nand2_x1.mos_ss.fo4.B->Y.tphl_ps | tpHL <= 1.05 x sg13g2_nand2_1 at FO4, B->Y, mos_ss | 1.050x | as thr_nand2_x1.mos_ss.fo4.A->Y.tphl_ps (1.0504x; mos_tt 1.047x) |
| spec.ci.time | `make test` from a fresh clone under 45 minutes on 2 cores (the specification's limit for the run, section 8.8: 60 minutes) | 3339 s (55.7 min) with `.ci/run` held to two cores on a fresh clone of 240778e, nothing else running (README): stage 1 262 s, stage 2 655 s, stage 3 2422 s (its tests 1062 s on two workers); within the specification's 60 minutes; 3300 s at 8fe2d2f, before the planted faults moved from `make` into the tests; before the placement check by edge classes, the batched ngspice runs and run_drc.py in one process, 6148 s (8395a12, with other work on the machine) | CPU, not waiting (measured step by step at 8fe2d2f): 6353 CPU-s in all, of which the Liberty characterization 1506, the independent Liberty check 1108 (the PFD's 2 x 410 of it in stage 2, where the two corners run side by side on the two cores), sign-off 800, the sizing loops and kit references 531, the blocks 465, the tests 1808. Both ngspice steps are simulation-bound: sharing a process among the points of one input slew took 10-20 % off (ngspice's start and model loading cost about 0.15 s a process here); a step that follows each point's load would cut more but moved internal power by up to 1.35 %, past the 1 % a regenerated Liberty must hold |
