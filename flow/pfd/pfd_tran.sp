* Transient bench for a tri-state phase-frequency detector at one phase error.
* Filled in by flow/pfd/bench.py, which replaces:
*   @NETLIST@  the netlist (.include lines)    @CORNER@  cornerMOSlv.lib section
*   @DUT@      the PFD: REF on ref, FB on fb, UP on up, DN on dn, VDD on vdd, VSS on 0
*              (pins by name, in the netlist .subckt's port order)
*   @PERIOD@ @PHASE@ @SLEW@  ps     @LOAD@  fF on each of UP and DN
*   @CYCLES@   periods simulated    @SETTLE@  periods left out before measuring
*   @TSTEP@ @TSTOP@  ps, the transient's step and end (a step past the last cycle's end, where
*              ngspice finds a level AT the end time itself only sometimes)
*   @K@        a line holding it is written once per measured cycle k (settle..cycles-1)
* Inputs: REF and FB square waves of one period, 50 % duty at their 50 % points, linear
*   ramps whose 20-80 % time is slew (0-100 % = slew/0.6, as flow/bench/arc_tran.sp).
*   FB is REF delayed by phase: phase > 0 means REF leads and UP is the wider pulse.
*   REF's k-th rising edge starts at t0 + k x period, t0 = period/2; tfirst: the earlier input's.
* Cycle k (0..cycles-1) is the window of one period from the k-th rising edge of the
*   earlier input (REF, or FB where phase < 0) where its ramp starts: both rising edges of
*   cycle k fall inside it for |phase| < period/2, no output can have answered them at its
*   start, and a working PFD has both outputs low again by the next cycle's start.
* Load: load on UP and on DN to ground (a charge-pump switch gate each).
* Supply: only the VDD pin's charge is counted; the inputs are ideal sources.
* Temperature 27 C, VDD 1.2 V nominal at every corner.

.param vdd=1.2 period=@PERIOD@p phase=@PHASE@p slew=@SLEW@p load=@LOAD@f
.param cycles=@CYCLES@ settle=@SETTLE@
.param tramp={slew/0.6} t0={period/2} tfirst={t0+min(0,phase)}
.temp 27
.lib cornerMOSlv.lib @CORNER@
@NETLIST@

Vdd vdd 0 {vdd}
Vref ref 0 PULSE(0 {vdd} {t0} {tramp} {tramp} {period/2-tramp} {period})
Vfb  fb  0 PULSE(0 {vdd} {t0+phase} {tramp} {tramp} {period/2-tramp} {period})
Cup up 0 {load}
Cdn dn 0 {load}

@DUT@

.control
set num_threads=1
tran @TSTEP@p @TSTOP@p
quit
.endc

* Per measured cycle k: UP and DN pulse widths (50 % rise to the next 50 % fall), REF->UP
* and FB->DN (50 % to 50 %, rising edges), and the outputs' levels at the window's ends
* (flow/pfd/bench.py reads a high level there, or a pulse as long as a period, as a reset
* path that does not clear the outputs: stuck).
.meas tran up_w@K@ TRIG v(up) VAL={vdd/2} RISE=1 TD={tfirst+@K@*period} TARG v(up) VAL={vdd/2} FALL=1 TD={tfirst+@K@*period}
.meas tran dn_w@K@ TRIG v(dn) VAL={vdd/2} RISE=1 TD={tfirst+@K@*period} TARG v(dn) VAL={vdd/2} FALL=1 TD={tfirst+@K@*period}
.meas tran ref_up@K@ TRIG v(ref) VAL={vdd/2} RISE=1 TD={tfirst+@K@*period} TARG v(up) VAL={vdd/2} RISE=1 TD={tfirst+@K@*period}
.meas tran fb_dn@K@ TRIG v(fb) VAL={vdd/2} RISE=1 TD={tfirst+@K@*period} TARG v(dn) VAL={vdd/2} RISE=1 TD={tfirst+@K@*period}
.meas tran up_start@K@ FIND v(up) AT={tfirst+@K@*period}
.meas tran dn_start@K@ FIND v(dn) AT={tfirst+@K@*period}
.meas tran up_end@K@ FIND v(up) AT={tfirst+(@K@+1)*period}
.meas tran dn_end@K@ FIND v(dn) AT={tfirst+(@K@+1)*period}

* Supply energy per cycle: VDD x the charge the VDD source delivers over the measured
* cycles, over their count (i(vdd) is negative while the source delivers current).
.meas tran qdd INTEG i(vdd) FROM={tfirst+settle*period} TO={tfirst+cycles*period}
.meas tran energy PARAM='-qdd*vdd/(cycles-settle)'
* Peak supply current over the measured cycles, either direction.
.meas tran idd_max MAX i(vdd) FROM={tfirst+settle*period} TO={tfirst+cycles*period}
.meas tran idd_min MIN i(vdd) FROM={tfirst+settle*period} TO={tfirst+cycles*period}
.meas tran ipeak PARAM='max(abs(idd_max),abs(idd_min))'
.end
