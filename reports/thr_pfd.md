# thr_pfd: tri-state PFD, ours and the kit-cell PFD

Ours: `build/thr_pfd/extract/thr_pfd.spice` (.subckt thr_pfd), Magic's extraction of the layout (C parasitics). The kit-cell PFD: two sg13g2_dfrbp_1 (D tied high, CLK on REF / FB, Q on UP / DN) and one sg13g2_nand2_1 driving both RESET_B from UP and DN, each kit cell extracted from the kit GDS by flow/extract.py, our cells' recipe (`build/thr_pfd/ref/bench/extract/sg13g2_dfrbp_1.spice`, `build/thr_pfd/ref/bench/extract/sg13g2_nand2_1.spice`), wired with our pins.

Bench: flow/pfd/pfd_tran.sp at 27 C, VDD 1.2 V. REF and FB square waves of 2000 ps, 84 ps ramps (20-80 %); FB delayed by the phase (positive: REF leads, UP wider). Load: 2 fF on each of UP and DN. 4 periods, the first 2 left out, 2 measured; time step 2 ps.

UP and DN widths: 50 % rise to 50 % fall, the mean over the measured cycles; UP-DN: their difference. Gain: the least-squares slope of UP-DN against the phase over |phase| <= 200 ps (ideal 1). Dead zone: the smallest swept |phase| from which on every swept phase gives UP-DN of the right sign and at least half the phase (resolution: the smallest nonzero phase swept). Minimum pulse: at 0 ps, the larger of UP's and DN's mean widths (which one in brackets). REF->UP at +200 ps and FB->DN at -200 ps: 50 % to 50 %, rising edges (the output rises alone). Energy per cycle: VDD x the VDD source's charge over the measured cycles / their count, at 0 ps (the 2 x load charge included). Peak I(VDD): the largest |I(VDD)| over the measured cycles at 0 ps. Stuck: an output high where a measured cycle starts or ends, or a pulse as long as a period.

| | ours | kit PFD | ratio | target | met |
|---|---|---|---|---|---|
| area (um2) | 79.834 | 112.493 (2 x sg13g2_dfrbp_1 + 1 x sg13g2_nand2_1, kit LEF) | 0.710 | <= 0.8 x kit | yes |

| corner | figure | ours | kit PFD | ratio | target | met |
|---|---|---|---|---|---|---|
| mos_tt | gain, UP-DN per ps of phase | 0.9990 | 1.0163 | 0.983 | 0.9..1.1 | yes |
| mos_tt | right sign at every phase | yes | yes | - | yes | yes |
| mos_tt | monotonic | yes | yes | - | yes | yes |
| mos_tt | dead zone (ps) | 5.00 | 5.00 | 1.000 | <= 5 ps | yes |
| mos_tt | minimum pulse at 0 ps (ps) | 258.03 (UP) | 453.61 (UP) | 0.569 | <= 1 x kit | yes |
| mos_tt | REF->UP at +200 ps (ps) | 131.64 | 248.01 | 0.531 | <= 1 x kit | yes |
| mos_tt | FB->DN at -200 ps (ps) | 135.78 | 248.46 | 0.546 | - | - |
| mos_tt | energy per cycle at 0 ps (fJ) | 97.664 | 255.622 | 0.382 | <= 1 x kit | yes |
| mos_tt | peak I(VDD) at 0 ps (uA) | 276.75 | 364.18 | 0.760 | - | - |
| mos_tt | stuck output | no | no | - | no | yes |
| mos_ss | gain, UP-DN per ps of phase | 0.9970 | 1.0150 | 0.982 | 0.9..1.1 | yes |
| mos_ss | right sign at every phase | yes | yes | - | yes | yes |
| mos_ss | monotonic | yes | yes | - | yes | yes |
| mos_ss | dead zone (ps) | 5.00 | 5.00 | 1.000 | <= 5 ps | yes |
| mos_ss | minimum pulse at 0 ps (ps) | 319.71 (UP) | 554.65 (UP) | 0.576 | <= 1 x kit | yes |
| mos_ss | REF->UP at +200 ps (ps) | 157.87 | 301.32 | 0.524 | <= 1 x kit | yes |
| mos_ss | FB->DN at -200 ps (ps) | 163.22 | 301.77 | 0.541 | - | - |
| mos_ss | energy per cycle at 0 ps (fJ) | 96.891 | 250.432 | 0.387 | <= 1 x kit | yes |
| mos_ss | peak I(VDD) at 0 ps (uA) | 223.37 | 296.61 | 0.753 | - | - |
| mos_ss | stuck output | no | no | - | no | yes |

## Transfer at mos_tt

| phase (ps) | ours UP (ps) | ours DN (ps) | ours UP-DN (ps) | kit UP (ps) | kit DN (ps) | kit UP-DN (ps) |
|---|---|---|---|---|---|---|
| -400 | 245.66 | 643.69 | -398.03 | 441.14 | 845.44 | -404.30 |
| -200 | 245.20 | 443.23 | -198.03 | 441.18 | 644.27 | -203.09 |
| -100 | 244.44 | 341.53 | -97.08 | 441.54 | 544.01 | -102.47 |
| -20 | 250.04 | 267.02 | -16.98 | 446.22 | 466.61 | -20.38 |
| -10 | 253.13 | 260.92 | -7.79 | 448.98 | 458.97 | -9.99 |
| -5 | 255.33 | 258.52 | -3.19 | 451.06 | 455.88 | -4.82 |
| 0 | 258.03 | 256.56 | 1.48 | 453.61 | 453.40 | 0.21 |
| 5 | 261.20 | 254.97 | 6.23 | 456.63 | 451.51 | 5.12 |
| 10 | 264.76 | 253.68 | 11.08 | 460.11 | 450.11 | 10.00 |
| 20 | 272.62 | 251.74 | 20.88 | 468.05 | 448.23 | 19.82 |
| 100 | 349.26 | 247.17 | 102.09 | 547.14 | 445.06 | 102.08 |
| 200 | 449.15 | 246.97 | 202.18 | 648.26 | 445.39 | 202.87 |
| 400 | 649.12 | 246.97 | 402.15 | 849.89 | 445.66 | 404.23 |

## Transfer at mos_ss

| phase (ps) | ours UP (ps) | ours DN (ps) | ours UP-DN (ps) | kit UP (ps) | kit DN (ps) | kit UP-DN (ps) |
|---|---|---|---|---|---|---|
| -400 | 305.50 | 703.09 | -397.59 | 541.10 | 992.44 | -451.33 |
| -200 | 304.87 | 502.35 | -197.47 | 540.55 | 743.57 | -203.02 |
| -100 | 304.10 | 399.51 | -95.41 | 541.19 | 643.64 | -102.46 |
| -20 | 311.13 | 327.64 | -16.51 | 547.20 | 567.34 | -20.14 |
| -10 | 314.50 | 321.89 | -7.40 | 550.16 | 559.98 | -9.82 |
| -5 | 316.85 | 319.71 | -2.85 | 552.18 | 556.95 | -4.77 |
| 0 | 319.71 | 317.98 | 1.73 | 554.65 | 554.50 | 0.16 |
| 5 | 322.97 | 316.61 | 6.37 | 557.62 | 552.59 | 5.02 |
| 10 | 326.55 | 315.45 | 11.10 | 561.04 | 551.16 | 9.88 |
| 20 | 334.31 | 313.50 | 20.81 | 568.84 | 549.21 | 19.62 |
| 100 | 409.68 | 307.70 | 101.99 | 646.79 | 545.30 | 101.49 |
| 200 | 509.87 | 307.21 | 202.66 | 748.28 | 545.68 | 202.60 |
| 400 | 709.91 | 307.21 | 402.70 | 1002.80 | 546.53 | 456.27 |

![UP-DN against phase](thr_pfd.transfer.svg)

Sizes (the spec's chosen, from the sizing loop, reports/loop/thr_pfd.tsv): MPU_RI W=0.64 um, MNU_RI W=0.46 um, MPU_RST W=0.48 um, MPU_REF W=0.42 um, MPU_Y W=1.00 um, MPU_OUT W=0.92 um, MNU_RST W=0.64 um, MNU_REF W=0.64 um, MNU_Y W=0.72 um, MNU_OUT W=0.70 um, MPD_RI W=0.64 um, MND_RI W=0.46 um, MPD_RST W=0.48 um, MPD_FB W=0.42 um, MPD_Y W=1.00 um, MPD_OUT W=0.92 um, MND_RST W=0.64 um, MND_FB W=0.64 um, MND_Y W=0.72 um, MND_OUT W=0.70 um, MPR_UP W=0.98 um, MPR_DN W=0.98 um, MNR_UP W=0.72 um, MNR_DN W=0.72 um.

Layout: 15.84 x 5.04 um. Sign-off: DRC alone clean, DRC abutted clean, LVS match, planted fault (swap_ref_fb: REF clocks the DN flip-flop, FB the UP one) LVS mismatch, as it must; the same fault extracted and benched at mos_tt: right sign no, gain -0.9990 (caught, as it must be).
