* One rising and then one falling edge on `in` through the TDC delay line (block/thr_tdc_line.v),
* every tap loaded as a capture flop would load it. Filled in by flow/block/tdc_line.py,
* which replaces:
*   @INCLUDES@  .include lines (the extracted routed line, taps made ports; or a cell's
*               own extracted netlist for the FO1 floor)
*   @CORNER@    cornerMOSlv.lib section     @TEMP@ temperature, C     @VDD@ supply, V
*   @SLEW@      input 20-80 % time, ps      @GAP@  time from the rising to the falling edge, ps
*   @TAPLOAD@   capacitance on every tap, fF (the capture-flop input; 0 for the FO1 floor)
*   @STOP@      end of the transient, ps
*   @LINE@      the line between nodes in, t1..t8, vdd, 0: the routed block as one instance
*               (its out port is t8), connected by pin name (Magic's port order is not the CDL's)
* Input: ideal ramps, full 0-100 % ramp = slew/0.6. The stages invert: with in low, odd taps
* are high. After the rising edge odd taps fall and even taps rise; after the falling edge
* the reverse. The .meas lines ask for exactly those senses, so a line that does not
* invert, or a tap that glitches, fails a measurement instead of giving a wrong number.
* Stage k's delay is the 50 % crossing of tap k after the 50 % crossing of tap k-1 (tap 0
* is in): d<k>_r after the rising input edge, d<k>_f after the falling one. Stage k's
* output rises in d<k>_r when k is even, in d<k>_f when k is odd.

.param vdd=@VDD@ slew=@SLEW@p t0=100p gap=@GAP@p ctap=@TAPLOAD@f
.param tramp={slew/0.6}
.temp @TEMP@
.lib cornerMOSlv.lib @CORNER@
@INCLUDES@

Vdd vdd 0 {vdd}
Vin in 0 PWL(0 0 {t0} 0 {t0+tramp} {vdd} {t0+gap} {vdd} {t0+gap+tramp} 0)

* the capture-flop input on every tap
Ct1 t1 0 {ctap}
Ct2 t2 0 {ctap}
Ct3 t3 0 {ctap}
Ct4 t4 0 {ctap}
Ct5 t5 0 {ctap}
Ct6 t6 0 {ctap}
Ct7 t7 0 {ctap}
Ct8 t8 0 {ctap}

@LINE@

* The kit's filler cells extract with pieces of metal that touch nothing (nodes held by
* capacitors alone, a singular matrix at the operating point): 1e12 Ohm from every node to
* ground holds them (a time constant of ms on a fF node; nothing the ps edges see).
.option rshunt=1e12

.control
set num_threads=1
* 0.5 ps: the mismatch target is 2 % of a ~30 ps stage (0.6 ps); a 0.5 ps step moves no
* stage delay by more than 0.02 ps against a 0.1 ps step (first run, mos_tt)
tran 0.5p @STOP@p
quit
.endc

* after the rising edge on in
.meas tran d1_r TRIG v(in) VAL={vdd/2} RISE=1 TARG v(t1) VAL={vdd/2} FALL=1
.meas tran d2_r TRIG v(t1) VAL={vdd/2} FALL=1 TARG v(t2) VAL={vdd/2} RISE=1
.meas tran d3_r TRIG v(t2) VAL={vdd/2} RISE=1 TARG v(t3) VAL={vdd/2} FALL=1
.meas tran d4_r TRIG v(t3) VAL={vdd/2} FALL=1 TARG v(t4) VAL={vdd/2} RISE=1
.meas tran d5_r TRIG v(t4) VAL={vdd/2} RISE=1 TARG v(t5) VAL={vdd/2} FALL=1
.meas tran d6_r TRIG v(t5) VAL={vdd/2} FALL=1 TARG v(t6) VAL={vdd/2} RISE=1
.meas tran d7_r TRIG v(t6) VAL={vdd/2} RISE=1 TARG v(t7) VAL={vdd/2} FALL=1
.meas tran d8_r TRIG v(t7) VAL={vdd/2} FALL=1 TARG v(t8) VAL={vdd/2} RISE=1
* after the falling edge on in
.meas tran d1_f TRIG v(in) VAL={vdd/2} FALL=1 TARG v(t1) VAL={vdd/2} RISE=1
.meas tran d2_f TRIG v(t1) VAL={vdd/2} RISE=1 TARG v(t2) VAL={vdd/2} FALL=1
.meas tran d3_f TRIG v(t2) VAL={vdd/2} FALL=1 TARG v(t3) VAL={vdd/2} RISE=1
.meas tran d4_f TRIG v(t3) VAL={vdd/2} RISE=1 TARG v(t4) VAL={vdd/2} FALL=1
.meas tran d5_f TRIG v(t4) VAL={vdd/2} FALL=1 TARG v(t5) VAL={vdd/2} RISE=1
.meas tran d6_f TRIG v(t5) VAL={vdd/2} RISE=1 TARG v(t6) VAL={vdd/2} FALL=1
.meas tran d7_f TRIG v(t6) VAL={vdd/2} FALL=1 TARG v(t7) VAL={vdd/2} RISE=1
.meas tran d8_f TRIG v(t7) VAL={vdd/2} RISE=1 TARG v(t8) VAL={vdd/2} FALL=1

* Levels: t8 before the first edge, between the edges, at the end (each settled).
.meas tran v8_before FIND v(t8) AT={t0/2}
.meas tran v8_between FIND v(t8) AT={t0+gap-1p}
.meas tran v8_end FIND v(t8) AT=@STOP@p
.end
