* Liberty characterization of the tri-state PFD: one input slew, its four edge arcs in one
* run per load of the table, the runs in turn in one ngspice process. Filled in by
* flow/liberty/char_pfd.py, which replaces:
*   @NETLIST@ extracted netlist (.include)     @CORNER@ cornerMOSlv.lib section
*   @VDD@ supply (V)   @TEMP@ temperature (C)   @SLEW@ input 20-80 % time (ns)
*   @RELTOL@ @TRTOL@ the accuracy of ngspice's own step control (char_pfd.py says why)
*   @DUT@ the cell instance, pins connected by name (REF ref, FB fb, UP up, DN dn)
* and writes the lines between `for each run` and `end of each run` once per run, in turn,
* with that run's (the first run's also in the .param line and the clocks' sources):
*   @K@ its number   @LOAD@ load (pF)
*   @TPER@ the length of each window (ns), long enough for every output to settle
*   @T1@ the end of the preamble (ns), whose rise is fast whatever the slew
*   @STEP@ transient step, @STOP@ its end, @TMAX@ its largest step (ns)
*   @REF@ / @FB@ the clocks' PWL points (every ramp 0-100 % in slew / 0.6)
* `alterparam` and `reset` read the deck again with the run's load and windows (the .meas
* lines follow them), `alter` sets the clocks' points; the .meas lines print after each run
* (none for a run that stopped short: char.py runs it again at a smaller step), then
* `destroy all` frees its vectors. Each run is the run a deck of its own would make, to the
* last printed digit.
* Both outputs carry the load (a charge pump's two switches alike). The clocks rise together
* first (both flip-flops fire, the reset clears them), FB falls, REF falls a window before w1
* (as FB does in w4); then one window each:
*   w1 REF rises, FB low: UP rises alone (the set arc REF->UP)
*   w2 FB rises: DN rises, the reset clears both (the reset arc FB->UP)
*   w3 REF falls, FB high (its flip-flop precharges)   w4 FB falls
*   w5 FB rises, REF low: DN rises alone (FB->DN)   w6 REF rises: the reset (REF->DN)
*   w7 FB falls, REF high (its flip-flop precharges)
* Each load is a capacitor behind a 0 V source, so that its charge is integrated on the same
* time steps as the supply's.

.param vdd=@VDD@ slew=@SLEW@n cl=@LOAD@p tper=@TPER@n t1=@T1@n
.param tramp={slew/0.6}
.param t2={t1+tper} t3={t1+2*tper} t4={t1+3*tper} t5={t1+4*tper} t6={t1+5*tper} t7={t1+6*tper} t8={t1+7*tper}
.temp @TEMP@
.options reltol=@RELTOL@ trtol=@TRTOL@
.lib cornerMOSlv.lib @CORNER@
.include @NETLIST@

Vdd vdd 0 {vdd}
Vref ref 0 PWL(@REF@)
Vfb fb 0 PWL(@FB@)
@DUT@
Vlup up upl 0
Clup upl 0 {cl}
Vldn dn dnl 0
Cldn dnl 0 {cl}

.control
set num_threads=1
* for each run
alterparam cl=@LOAD@p
alterparam tper=@TPER@n
alterparam t1=@T1@n
reset
alter @vref[pwl] = [ @REF@ ]
alter @vfb[pwl] = [ @FB@ ]
echo "run @K@"
tran @STEP@n @STOP@n 0 @TMAX@n
destroy all
* end of each run
echo "runs done"
quit
.endc

* Delays 50 % to 50 %, each in its own window.
.meas tran d_ref_up TRIG v(ref) VAL={vdd/2} TD={t1} RISE=1 TARG v(up) VAL={vdd/2} TD={t1} RISE=1
.meas tran d_fb_up TRIG v(fb) VAL={vdd/2} TD={t2} RISE=1 TARG v(up) VAL={vdd/2} TD={t2} FALL=1
.meas tran d_fb_dn TRIG v(fb) VAL={vdd/2} TD={t5} RISE=1 TARG v(dn) VAL={vdd/2} TD={t5} RISE=1
.meas tran d_ref_dn TRIG v(ref) VAL={vdd/2} TD={t6} RISE=1 TARG v(dn) VAL={vdd/2} TD={t6} FALL=1
* Output transitions 20-80 %.
.meas tran up_r20 WHEN v(up)={0.2*vdd} TD={t1} RISE=1
.meas tran up_r80 WHEN v(up)={0.8*vdd} TD={t1} RISE=1
.meas tran up_f80 WHEN v(up)={0.8*vdd} TD={t2} FALL=1
.meas tran up_f20 WHEN v(up)={0.2*vdd} TD={t2} FALL=1
.meas tran dn_r20 WHEN v(dn)={0.2*vdd} TD={t5} RISE=1
.meas tran dn_r80 WHEN v(dn)={0.8*vdd} TD={t5} RISE=1
.meas tran dn_f80 WHEN v(dn)={0.8*vdd} TD={t6} FALL=1
.meas tran dn_f20 WHEN v(dn)={0.2*vdd} TD={t6} FALL=1
.meas tran t_ref_up PARAM='up_r80-up_r20'
.meas tran t_fb_up PARAM='up_f20-up_f80'
.meas tran t_fb_dn PARAM='dn_r80-dn_r20'
.meas tran t_ref_dn PARAM='dn_f20-dn_f80'
* Charge from VDD over each window (negative while the source delivers), into each load over
* its set window.
.meas tran qdd1 INTEG i(vdd) FROM={t1} TO={t2}
.meas tran qdd2 INTEG i(vdd) FROM={t2} TO={t3}
.meas tran qdd3 INTEG i(vdd) FROM={t3} TO={t4}
.meas tran qdd4 INTEG i(vdd) FROM={t4} TO={t5}
.meas tran qdd5 INTEG i(vdd) FROM={t5} TO={t6}
.meas tran qdd6 INTEG i(vdd) FROM={t6} TO={t7}
.meas tran qdd7 INTEG i(vdd) FROM={t7} TO={t8}
.meas tran qup1 INTEG i(vlup) FROM={t1} TO={t2}
.meas tran qdn5 INTEG i(vldn) FROM={t5} TO={t6}
* Charge into each clock over its own ramp: rise in its set window, fall after a reset with
* the other clock high.
.meas tran qref_r INTEG i(vref) FROM={t1} TO={t1+tramp}
.meas tran qref_f INTEG i(vref) FROM={t3} TO={t3+tramp}
.meas tran qfb_r INTEG i(vfb) FROM={t5} TO={t5+tramp}
.meas tran qfb_f INTEG i(vfb) FROM={t7} TO={t7+tramp}
* The outputs at the end of the preamble and of each window: each must have settled, the other
* must not have moved.
.meas tran up_e0 FIND v(up) AT={t1}
.meas tran dn_e0 FIND v(dn) AT={t1}
.meas tran up_e1 FIND v(up) AT={t2}
.meas tran dn_e1 FIND v(dn) AT={t2}
.meas tran up_e2 FIND v(up) AT={t3}
.meas tran dn_e2 FIND v(dn) AT={t3}
.meas tran up_e3 FIND v(up) AT={t4}
.meas tran dn_e3 FIND v(dn) AT={t4}
.meas tran up_e4 FIND v(up) AT={t5}
.meas tran dn_e4 FIND v(dn) AT={t5}
.meas tran up_e5 FIND v(up) AT={t6}
.meas tran dn_e5 FIND v(dn) AT={t6}
.meas tran up_e6 FIND v(up) AT={t7}
.meas tran dn_e6 FIND v(dn) AT={t7}
.meas tran up_e7 FIND v(up) AT={t8}
.meas tran dn_e7 FIND v(dn) AT={t8}
.end
