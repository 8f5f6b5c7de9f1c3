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
| mos_tt | minimum pulse at 0 ps (ps) | 258.95 (UP) | 453.61 (UP) | 0.571 | <= 1 x kit | yes |
| mos_tt | REF->UP at +200 ps (ps) | 131.98 | 248.01 | 0.532 | <= 1 x kit | yes |
| mos_tt | FB->DN at -200 ps (ps) | 136.07 | 248.46 | 0.548 | - | - |
| mos_tt | energy per cycle at 0 ps (fJ) | 98.008 | 255.622 | 0.383 | <= 1 x kit | yes |
| mos_tt | peak I(VDD) at 0 ps (uA) | 276.62 | 364.18 | 0.760 | - | - |
| mos_tt | stuck output | no | no | - | no | yes |
| mos_ss | gain, UP-DN per ps of phase | 0.9969 | 1.0150 | 0.982 | 0.9..1.1 | yes |
| mos_ss | right sign at every phase | yes | yes | - | yes | yes |
| mos_ss | monotonic | yes | yes | - | yes | yes |
| mos_ss | dead zone (ps) | 5.00 | 5.00 | 1.000 | <= 5 ps | yes |
| mos_ss | minimum pulse at 0 ps (ps) | 320.87 (UP) | 554.65 (UP) | 0.579 | <= 1 x kit | yes |
| mos_ss | REF->UP at +200 ps (ps) | 158.31 | 301.32 | 0.525 | <= 1 x kit | yes |
| mos_ss | FB->DN at -200 ps (ps) | 163.59 | 301.77 | 0.542 | - | - |
| mos_ss | energy per cycle at 0 ps (fJ) | 97.233 | 250.432 | 0.388 | <= 1 x kit | yes |
| mos_ss | peak I(VDD) at 0 ps (uA) | 223.63 | 296.61 | 0.754 | - | - |
| mos_ss | stuck output | no | no | - | no | yes |

## Transfer at mos_tt

| phase (ps) | ours UP (ps) | ours DN (ps) | ours UP-DN (ps) | kit UP (ps) | kit DN (ps) | kit UP-DN (ps) |
|---|---|---|---|---|---|---|
| -400 | 246.50 | 644.63 | -398.14 | 441.14 | 845.44 | -404.30 |
| -200 | 246.03 | 444.18 | -198.15 | 441.18 | 644.27 | -203.09 |
| -100 | 245.29 | 342.47 | -97.18 | 441.54 | 544.01 | -102.47 |
| -20 | 250.96 | 268.04 | -17.08 | 446.22 | 466.61 | -20.38 |
| -10 | 254.06 | 261.95 | -7.90 | 448.98 | 458.97 | -9.99 |
| -5 | 256.25 | 259.54 | -3.29 | 451.06 | 455.88 | -4.82 |
| 0 | 258.95 | 257.59 | 1.36 | 453.61 | 453.40 | 0.21 |
| 5 | 262.12 | 256.01 | 6.12 | 456.63 | 451.51 | 5.12 |
| 10 | 265.67 | 254.71 | 10.97 | 460.11 | 450.11 | 10.00 |
| 20 | 273.53 | 252.77 | 20.76 | 468.05 | 448.23 | 19.82 |
| 100 | 350.16 | 248.19 | 101.97 | 547.14 | 445.06 | 102.08 |
| 200 | 450.05 | 247.98 | 202.07 | 648.26 | 445.39 | 202.87 |
| 400 | 650.02 | 247.99 | 402.03 | 849.89 | 445.66 | 404.23 |

## Transfer at mos_ss

| phase (ps) | ours UP (ps) | ours DN (ps) | ours UP-DN (ps) | kit UP (ps) | kit DN (ps) | kit UP-DN (ps) |
|---|---|---|---|---|---|---|
| -400 | 306.56 | 704.30 | -397.74 | 541.10 | 992.44 | -451.33 |
| -200 | 305.93 | 503.54 | -197.61 | 540.55 | 743.57 | -203.02 |
| -100 | 305.18 | 400.71 | -95.53 | 541.19 | 643.64 | -102.46 |
| -20 | 312.29 | 328.93 | -16.64 | 547.20 | 567.34 | -20.14 |
| -10 | 315.66 | 323.19 | -7.53 | 550.16 | 559.98 | -9.82 |
| -5 | 318.02 | 321.00 | -2.99 | 552.18 | 556.95 | -4.77 |
| 0 | 320.87 | 319.27 | 1.59 | 554.65 | 554.50 | 0.16 |
| 5 | 324.13 | 317.90 | 6.23 | 557.62 | 552.59 | 5.02 |
| 10 | 327.70 | 316.75 | 10.96 | 561.04 | 551.16 | 9.88 |
| 20 | 335.46 | 314.80 | 20.66 | 568.84 | 549.21 | 19.62 |
| 100 | 410.81 | 308.99 | 101.83 | 646.79 | 545.30 | 101.49 |
| 200 | 511.01 | 308.50 | 202.52 | 748.28 | 545.68 | 202.60 |
| 400 | 711.07 | 308.49 | 402.58 | 1002.80 | 546.53 | 456.27 |

![UP-DN against phase](thr_pfd.transfer.svg)

Sizes (the spec's chosen, from the sizing loop, reports/loop/thr_pfd.tsv): MPU_RI W=0.64 um, MNU_RI W=0.46 um, MPU_RST W=0.48 um, MPU_REF W=0.42 um, MPU_Y W=1.00 um, MPU_OUT W=0.92 um, MNU_RST W=0.64 um, MNU_REF W=0.64 um, MNU_Y W=0.72 um, MNU_OUT W=0.70 um, MPD_RI W=0.64 um, MND_RI W=0.46 um, MPD_RST W=0.48 um, MPD_FB W=0.42 um, MPD_Y W=1.00 um, MPD_OUT W=0.92 um, MND_RST W=0.64 um, MND_FB W=0.64 um, MND_Y W=0.72 um, MND_OUT W=0.70 um, MPR_UP W=0.98 um, MPR_DN W=0.98 um, MNR_UP W=0.72 um, MNR_DN W=0.72 um.

Layout: 15.84 x 5.04 um. Sign-off: DRC alone clean, DRC abutted clean, LVS match (alone and as an instance bound by position).
