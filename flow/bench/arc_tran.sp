* Transient bench for one timing arc of a single-output cell: one input driven, the other
* inputs held at the levels that let it through, one output.
* Filled in by flow/bench.py, which replaces:
*   @NETLIST@  extracted netlist (.include)
*   @CORNER@   cornerMOSlv.lib section (mos_tt, mos_ss, ...)   @SLEW@  input 20-80% time, ps
*   @DUT@      the cell: the arc's input on in, its output on out, VDD on vdd, VSS on 0, a
*              side input held high on hi, held low on 0; pins put in the extracted
*              .subckt's order (Magic's port order is not the CDL's)
*   @LOAD@     the load on out (one load per ngspice run), see below
*   @OUT_AFTER_RISE@ / @OUT_AFTER_FALL@  the output edge (RISE or FALL) that follows the
*              input's rise / fall: FALL / RISE for a negative-unate arc (an inverter, a
*              NAND2), RISE / FALL for a positive-unate one (a buffer)
* Loads: target = the spec's load_ff to ground on out, plus (spec bench load_cells) that
*   many copies of the cell with the arc's input on out. fo4 = four copies of the cell with
*   the arc's input on out. Load copies have their outputs unloaded (only their own
*   extracted parasitics), so the Miller charge of the load gates is counted; their side
*   inputs sit at the same levels as the DUT's, and they run on their own supply vddl so
*   their energy is not charged to the DUT. Side inputs held high sit on their own source
*   hi for the same reason: the DUT's VDD pin is the only charge counted.
* Input: ideal ramp on in with a fixed 20-80% time (param slew, from the cell's spec), so
*   the in source's charge is the pin's. 84 ps is the fixed point of the kit sg13g2_inv_1 (extracted)
*   in FO4 at mos_tt: driven with 84 ps it puts out 84 ps (mean of its 20-80% rise and
*   fall), i.e. the slew a cell sees inside an FO4 chain. Kept fixed at every corner
*   and for every cell so results compare. Full 0-100% ramp = slew/0.6.
* Temperature 27 C, VDD 1.2 V nominal at every corner.

.param vdd=1.2 slew=@SLEW@p tper=1n t0=100p
.param tramp={slew/0.6}
.temp 27
.lib cornerMOSlv.lib @CORNER@
.include @NETLIST@

Vdd  vdd  0 {vdd}
Vddl vddl 0 {vdd}
Vhi  hi   0 {vdd}
* in rises at t0, falls at t0+tper; one full cycle is [t0, t0+2*tper].
Vin in 0 PWL(0 0 {t0} 0 {t0+tramp} {vdd} {t0+tper} {vdd} {t0+tper+tramp} 0)

@DUT@
@LOAD@

.control
set num_threads=1
tran 5p 2.1n
quit
.endc

* 50%-50% delays, from the input's rise and from its fall to the output edge each causes;
* flow/bench.py names them by the output edge (tplh: the output rises).
.meas tran t_in_rise TRIG v(in) VAL={vdd/2} RISE=1 TARG v(out) VAL={vdd/2} @OUT_AFTER_RISE@=1
.meas tran t_in_fall TRIG v(in) VAL={vdd/2} FALL=1 TARG v(out) VAL={vdd/2} @OUT_AFTER_FALL@=1
* Output 20-80% transitions (the source of the slew value above).
.meas tran tf_out TRIG v(out) VAL={0.8*vdd} FALL=1 TARG v(out) VAL={0.2*vdd} FALL=1
.meas tran tr_out TRIG v(out) VAL={0.2*vdd} RISE=1 TARG v(out) VAL={0.8*vdd} RISE=1
* Energy per transition: VDD charge over one rising+falling cycle times VDD, halved.
* i(vdd) is negative while the source delivers current. Includes 2 ns of leakage.
.meas tran qdd INTEG i(vdd) FROM={t0} TO={t0+2*tper}
.meas tran energy PARAM='-qdd*vdd/2'
.meas tran idd_max MAX i(vdd) FROM={t0} TO={t0+2*tper}
.meas tran idd_min MIN i(vdd) FROM={t0} TO={t0+2*tper}
.meas tran ipeak PARAM='max(abs(idd_max),abs(idd_min))'
* Input capacitance: charge through the in source over each full input transition
* (edge start until the next edge, so the output has settled) over VDD; Miller charge of
* the gate-drain overlap is included. Rise and fall are averaged.
.meas tran qa_rise INTEG i(vin) FROM={t0} TO={t0+tper}
.meas tran qa_fall INTEG i(vin) FROM={t0+tper} TO={t0+2*tper}
.meas tran cin PARAM='(qa_fall-qa_rise)/(2*vdd)'
.end
