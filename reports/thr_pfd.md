# thr_pfd: tri-state PFD, ours and the kit-cell PFD

Ours: `build/thr_pfd/extract/thr_pfd.spice` (.subckt thr_pfd), Magic's extraction of the layout (C parasitics). The kit-cell PFD: two sg13g2_dfrbp_1 (D tied high, CLK on REF / FB, Q on UP / DN) and one sg13g2_nand2_1 driving both RESET_B from UP and DN, each kit cell extracted from the kit GDS by flow/extract.py, our cells' recipe (`build/thr_pfd/ref/bench/extract/sg13g2_dfrbp_1.spice`, `build/thr_pfd/ref/bench/extract/sg13g2_nand2_1.spice`), wired with our pins.

Bench: flow/pfd/pfd_tran.sp at 27 C, VDD 1.2 V. REF and FB square waves of 2000 ps, 84 ps ramps (20-80 %); FB delayed by the phase (positive: REF leads, UP wider). Load: 2 fF on each of UP and DN. 6 periods, the first 3 left out, 3 measured; time step 2 ps.

UP and DN widths: 50 % rise to 50 % fall, the mean over the measured cycles; UP-DN: their difference. Gain: the least-squares slope of UP-DN against the phase over |phase| <= 200 ps (ideal 1). Dead zone: the smallest swept |phase| from which on every swept phase gives UP-DN of the right sign and at least half the phase (resolution: the smallest nonzero phase swept). Minimum pulse: at 0 ps, the larger of UP's and DN's mean widths (which one in brackets). REF->UP at +200 ps and FB->DN at -200 ps: 50 % to 50 %, rising edges (the output rises alone). Energy per cycle: VDD x the VDD source's charge over the measured cycles / their count, at 0 ps (the 2 x load charge included). Peak I(VDD): the largest |I(VDD)| over the measured cycles at 0 ps. Stuck: an output high where a measured cycle starts or ends, or a pulse as long as a period.

| | ours | kit PFD | ratio | target | met |
|---|---|---|---|---|---|
| area (um2) | 79.834 | 112.493 (2 x sg13g2_dfrbp_1 + 1 x sg13g2_nand2_1, kit LEF) | 0.710 | <= 0.8 x kit | yes |

| corner | figure | ours | kit PFD | ratio | target | met |
|---|---|---|---|---|---|---|
| mos_tt | gain, UP-DN per ps of phase | 0.9978 | 1.0163 | 0.982 | 0.9..1.1 | yes |
| mos_tt | right sign at every phase | yes | yes | - | yes | yes |
| mos_tt | monotonic | yes | yes | - | yes | yes |
| mos_tt | dead zone (ps) | 5.00 | 5.00 | 1.000 | <= 5 ps | yes |
| mos_tt | minimum pulse at 0 ps (ps) | 253.50 (UP) | 453.61 (UP) | 0.559 | <= 1 x kit | yes |
| mos_tt | REF->UP at +200 ps (ps) | 124.65 | 248.01 | 0.503 | <= 1 x kit | yes |
| mos_tt | FB->DN at -200 ps (ps) | 127.95 | 248.46 | 0.515 | - | - |
| mos_tt | energy per cycle at 0 ps (fJ) | 105.870 | 255.621 | 0.414 | <= 1 x kit | yes |
| mos_tt | peak I(VDD) at 0 ps (uA) | 314.07 | 364.18 | 0.862 | - | - |
| mos_tt | stuck output | no | no | - | no | yes |
| mos_ss | gain, UP-DN per ps of phase | 0.9957 | 1.0146 | 0.981 | 0.9..1.1 | yes |
| mos_ss | right sign at every phase | yes | yes | - | yes | yes |
| mos_ss | monotonic | yes | yes | - | yes | yes |
| mos_ss | dead zone (ps) | 5.00 | 5.00 | 1.000 | <= 5 ps | yes |
| mos_ss | minimum pulse at 0 ps (ps) | 313.49 (UP) | 554.65 (UP) | 0.565 | <= 1 x kit | yes |
| mos_ss | REF->UP at +200 ps (ps) | 149.31 | 301.32 | 0.496 | <= 1 x kit | yes |
| mos_ss | FB->DN at -200 ps (ps) | 153.48 | 301.77 | 0.509 | - | - |
| mos_ss | energy per cycle at 0 ps (fJ) | 105.042 | 250.431 | 0.419 | <= 1 x kit | yes |
| mos_ss | peak I(VDD) at 0 ps (uA) | 254.26 | 296.61 | 0.857 | - | - |
| mos_ss | stuck output | no | no | - | no | yes |

## Transfer at mos_tt

| phase (ps) | ours UP (ps) | ours DN (ps) | ours UP-DN (ps) | kit UP (ps) | kit DN (ps) | kit UP-DN (ps) |
|---|---|---|---|---|---|---|
| -400 | 241.97 | 640.89 | -398.93 | 441.14 | 845.44 | -404.30 |
| -300 | 241.82 | 540.74 | -298.92 | 441.15 | 744.28 | -303.13 |
| -200 | 241.56 | 440.49 | -198.94 | 441.18 | 644.27 | -203.09 |
| -100 | 240.84 | 339.18 | -98.34 | 441.54 | 544.01 | -102.47 |
| -50 | 241.89 | 288.81 | -46.92 | 442.97 | 494.26 | -51.30 |
| -20 | 245.99 | 263.87 | -17.88 | 446.22 | 466.61 | -20.38 |
| -10 | 248.85 | 257.50 | -8.65 | 448.98 | 458.97 | -9.99 |
| -5 | 250.92 | 254.96 | -4.05 | 451.06 | 455.88 | -4.82 |
| 0 | 253.50 | 252.90 | 0.61 | 453.61 | 453.40 | 0.21 |
| 5 | 256.60 | 251.25 | 5.35 | 456.63 | 451.51 | 5.12 |
| 10 | 260.10 | 249.90 | 10.20 | 460.11 | 450.11 | 10.00 |
| 20 | 267.90 | 247.88 | 20.02 | 468.05 | 448.23 | 19.82 |
| 50 | 294.77 | 244.65 | 50.12 | 495.98 | 445.64 | 50.34 |
| 100 | 344.39 | 243.23 | 101.16 | 547.14 | 445.06 | 102.08 |
| 200 | 444.22 | 243.06 | 201.15 | 648.26 | 445.39 | 202.87 |
| 300 | 544.19 | 243.07 | 301.13 | 748.47 | 445.57 | 302.90 |
| 400 | 644.20 | 243.07 | 401.13 | 849.89 | 445.66 | 404.23 |

## Transfer at mos_ss

| phase (ps) | ours UP (ps) | ours DN (ps) | ours UP-DN (ps) | kit UP (ps) | kit DN (ps) | kit UP-DN (ps) |
|---|---|---|---|---|---|---|
| -400 | 300.30 | 699.05 | -398.75 | 541.10 | 992.44 | -451.33 |
| -300 | 300.12 | 598.84 | -298.72 | 540.35 | 844.75 | -304.40 |
| -200 | 299.75 | 498.49 | -198.75 | 540.55 | 743.57 | -203.02 |
| -100 | 298.94 | 396.17 | -97.22 | 541.19 | 643.64 | -102.46 |
| -50 | 300.94 | 347.19 | -46.25 | 543.24 | 594.15 | -50.91 |
| -20 | 305.49 | 323.20 | -17.71 | 547.20 | 567.34 | -20.14 |
| -10 | 308.57 | 317.12 | -8.55 | 550.16 | 559.98 | -9.82 |
| -5 | 310.76 | 314.75 | -3.99 | 552.18 | 556.95 | -4.77 |
| 0 | 313.49 | 312.90 | 0.59 | 554.65 | 554.50 | 0.16 |
| 5 | 316.68 | 311.44 | 5.23 | 557.62 | 552.59 | 5.02 |
| 10 | 320.19 | 310.23 | 9.96 | 561.04 | 551.16 | 9.88 |
| 20 | 327.86 | 308.18 | 19.68 | 568.84 | 549.21 | 19.62 |
| 50 | 353.93 | 304.38 | 49.55 | 596.07 | 546.34 | 49.73 |
| 100 | 403.06 | 302.16 | 100.91 | 646.79 | 545.30 | 101.49 |
| 200 | 503.06 | 301.76 | 201.30 | 748.28 | 545.68 | 202.60 |
| 300 | 602.98 | 301.76 | 301.23 | 849.17 | 545.78 | 303.39 |
| 400 | 703.01 | 301.76 | 401.25 | 1002.80 | 546.53 | 456.27 |

![UP-DN against phase](thr_pfd.transfer.svg)
Sizes (the spec's chosen, from the sizing loop, reports/loop/thr_pfd.tsv): MPU_RI W=0.74 um, MNU_RI W=0.50 um, MPU_RST W=0.50 um, MPU_REF W=0.50 um, MPU_Y W=1.12 um, MPU_OUT W=1.12 um, MNU_RST W=0.74 um, MNU_REF W=0.74 um, MNU_Y W=0.74 um, MNU_OUT W=0.74 um, MPD_RI W=0.74 um, MND_RI W=0.50 um, MPD_RST W=0.50 um, MPD_FB W=0.50 um, MPD_Y W=1.12 um, MPD_OUT W=1.12 um, MND_RST W=0.74 um, MND_FB W=0.74 um, MND_Y W=0.74 um, MND_OUT W=0.74 um, MPR_UP W=1.12 um, MPR_DN W=1.12 um, MNR_UP W=0.74 um, MNR_DN W=0.74 um.

Layout: 15.84 x 5.04 um. Sign-off: DRC alone clean, DRC abutted clean, LVS match, planted fault (swap_ref_fb: REF clocks the DN flip-flop, FB the UP one) LVS mismatch, as it must; the same fault extracted and benched at mos_tt: right sign no, gain -0.9978 (caught, as it must be).
