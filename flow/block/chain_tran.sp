* One rising edge on `in` through the thr_chain chain of stages, 16 fF on `out`.
* Filled in by flow/block/run.py, which replaces:
*   @INCLUDES@  .include lines (the extracted block, or the cells' own extracted netlists)
*   @CORNER@    cornerMOSlv.lib section          @SLEW@  input 20-80 % time, ps
*   @LOAD@      load on out, fF                  @STOP@  end of the transient, ps
*   @CHAIN@     the circuit between nodes in, out, vdd, 0: the routed block as one
*               instance (its other ports on nodes of their names), or the block's cell
*               instances on the nets of block/thr_chain.v (ties included); every instance
*               is connected by pin name (Magic's port order is not the CDL's)
*   @MEAS@      per-stage .meas lines (cell-level chain), tie ports' levels (post-route), and
*               the PFD's edges and end levels (both)
*   @CLOCKS@    the PFD beside the chain: a source on each of its clock ports (a ramp of
*               its port clock's transition / 0.6), the load on each of its outputs (the
*               spec's clocked_outputs)
* Input: ideal ramp with the block timing spec's input transition (block/thr_chain.spec.tcl, as
* the SDC's set_input_transition), full 0-100 % ramp = slew/0.6; @LOAD@ is the spec's output load.
* The PFD's clocks stay low while the chain's edge runs (from tclk on nothing of the chain moves),
* then one window of tlag each: both rise (a PFD's state is unknown until both flip-flops have
* fired; the reset clears both), both fall; the first clock rises with the second low (its set
* arc alone, as the Liberty's), the second rises (the reset); both fall; the second rises with
* the first low, the first rises. Each ramp starts at its window's start. tlag: the set edge
* (about 130 ps at mos_tt) and the reset after it (the PFD's minimum pulse, about 260 ps) end
* inside one window.
* Temperature 27 C, VDD 1.2 V.

.param vdd=1.2 slew=@SLEW@p t0=100p
.param tramp={slew/0.6}
.param tclk=800p tlag=600p
* The fill cells extract with GatPoly stripes that touch nothing (nodes held by capacitors
* alone, a singular matrix at the operating point): 1e12 Ohm from every node to ground holds
* them (a time constant of ms on a fF node; nothing the ps edges see).
.option rshunt=1e12
.temp 27
.lib cornerMOSlv.lib @CORNER@
@INCLUDES@

Vdd vdd 0 {vdd}
Vin in 0 PWL(0 0 {t0} 0 {t0+tramp} {vdd})
Cl out 0 @LOAD@f
@CLOCKS@

@CHAIN@

.control
set num_threads=1
tran 1p @STOP@p
quit
.endc

* Chain delay, 50 %-50 %, rising in to the first crossing of out (either way: the
* polarity is judged from vout_start and vout_end, so a wrong polarity is recorded, not lost).
.meas tran tchain TRIG v(in) VAL={vdd/2} RISE=1 TARG v(out) VAL={vdd/2} CROSS=1
* Polarity: out before the edge and at the end of the run.
.meas tran vout_start FIND v(out) AT={t0/2}
.meas tran vout_end FIND v(out) AT=@STOP@p
@MEAS@
.end
