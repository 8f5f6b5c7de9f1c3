* Liberty characterization: one input slew of one timing arc of one cell, one run per load
* of the table, in turn in one ngspice process (its start and the reading of the models paid
* once). Filled in by flow/liberty/char.py, which replaces:
*   @NETLIST@ extracted netlist (.include)     @CORNER@ cornerMOSlv.lib section
*   @VDD@ supply (V)   @TEMP@ temperature (C)   @SLEW@ input 20-80 % time (ns)
*   @DUT@ the cell instance, pins connected by name: the arc's input on `in`, its output on
*         `out`, every other input on `hi` or `lo` (the state that lets the arc through)
*   @OUT1@ / @OUT2@ the output edge (RISE or FALL) after the input's rise / fall
* and writes the lines between `for each run` and `end of each run` once per run, in turn,
* with that run's:
*   @K@ its number   @LOAD@ load (pF)   @STEP@ transient step, @STOP@ its end (ns)
*   @TPER@ time from each input edge to the next (ns), long enough for the output to settle
* (the first run's @LOAD@ and @TPER@ also in the .param line). `alterparam` and `reset` read
* the deck again with the run's load and half period, so that the input source and the
* .meas lines follow them; the .meas lines print after each run (none for a run that stopped
* short: char.py runs it again at a smaller step), then `destroy all` frees its vectors.
* Each run is the run a deck of its own would make, to the last printed digit.
* Input: an ideal linear ramp; its 0-100 % time is the 20-80 % slew / 0.6, so the Liberty's
* slew thresholds (20/80 %) with slew_derate_from_library 1 describe it exactly. The input
* rises at t0 and falls at t0 + tper.
* The load is a capacitor behind a 0 V source (vload), so that the charge it takes is
* integrated on the same time steps as the supply's charge and the two cancel exactly.

.param vdd=@VDD@ slew=@SLEW@n cl=@LOAD@p tper=@TPER@n t0=0.1n
.param tramp={slew/0.6}
.temp @TEMP@
.lib cornerMOSlv.lib @CORNER@
.include @NETLIST@

Vdd vdd 0 {vdd}
Vhi hi 0 {vdd}
Vlo lo 0 0
Vin in 0 PWL(0 0 {t0} 0 {t0+tramp} {vdd} {t0+tper} {vdd} {t0+tper+tramp} 0)
@DUT@
Vload out outl 0
Cload outl 0 {cl}

.control
set num_threads=1
* for each run
alterparam cl=@LOAD@p
alterparam tper=@TPER@n
reset
echo "run @K@"
tran @STEP@n @STOP@n
destroy all
* end of each run
echo "runs done"
quit
.endc

* Delays 50 % to 50 %: the output's first crossing follows the input's rise, its second the fall.
.meas tran delay1 TRIG v(in) VAL={vdd/2} RISE=1 TARG v(out) VAL={vdd/2} CROSS=1
.meas tran delay2 TRIG v(in) VAL={vdd/2} FALL=1 TARG v(out) VAL={vdd/2} CROSS=2
* Output transitions 20-80 %, in the direction of each output edge.
.meas tran lo1 WHEN v(out)={0.2*vdd} @OUT1@=1
.meas tran hi1 WHEN v(out)={0.8*vdd} @OUT1@=1
.meas tran lo2 WHEN v(out)={0.2*vdd} @OUT2@=1
.meas tran hi2 WHEN v(out)={0.8*vdd} @OUT2@=1
.meas tran trans1 PARAM='abs(hi1-lo1)'
.meas tran trans2 PARAM='abs(hi2-lo2)'
* Charge from VDD and into the load over each half period (source currents are negative
* while a source delivers charge; vload's is positive while the load charges).
.meas tran qdd1 INTEG i(vdd) FROM={t0} TO={t0+tper}
.meas tran qdd2 INTEG i(vdd) FROM={t0+tper} TO={t0+2*tper}
.meas tran qload1 INTEG i(vload) FROM={t0} TO={t0+tper}
.meas tran qload2 INTEG i(vload) FROM={t0+tper} TO={t0+2*tper}
* Charge into the input over its own ramp (rise, then fall): the pin capacitance.
.meas tran qin1 INTEG i(vin) FROM={t0} TO={t0+tramp}
.meas tran qin2 INTEG i(vin) FROM={t0+tper} TO={t0+tper+tramp}
* The output at the end of each half period: it must have settled.
.meas tran vend1 FIND v(out) AT={t0+tper}
.meas tran vend2 FIND v(out) AT={t0+2*tper}
.end
