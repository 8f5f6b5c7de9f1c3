* One run of decks/dco_edges.sp: one point at one trim code. lc_dco.py fills in every
* dollar-sign name and lc_sim.py puts one such block per point into the deck's .control block
* (lines starting with * left out, the tran line's messages sent to a log of the runs).
*   (trim levels) an `alter` of each trim pin's source to its level at the code
*   $load     output load (pF)
*   $pwl      a's PWL points (s V): 0 V until t0, a ramp of slew/0.6 (its 0-100 % time) to
*             vdd, held until t0+thalf, the same ramp back to 0
*   $tstep $tstop $tmax  the run's step and length (tmax its largest step)
*   $v50 $v20 $v80       50 %, 20 % and 80 % of vdd (V)
*   $t0 $t1 $t2 (s)      the edges' start, the end of half 1 (t0+thalf), of half 2 (t0+2 thalf)
*   $t_rise_end $t_fall_end (s)  the ends of a's two ramps
*   (supply meas) each power pin's and ground's integrator at t0, t1 and t2 (q_P_0 .. q_g_2)
$trim_levels
alter cload = $load
alter @va[pwl] = [ $pwl ]
tran $tstep $tstop 0 $tmax
* Delays 50 % in to 50 % out; y's first crossing belongs to half 1, its second to half 2.
meas tran delay_h1 TRIG v(a) VAL=$v50 RISE=1 TARG v(y) VAL=$v50 CROSS=1
meas tran delay_h2 TRIG v(a) VAL=$v50 FALL=1 TARG v(y) VAL=$v50 CROSS=2
* 20 % to 80 % crossing time difference: negative for a falling output.
meas tran slope_h1 TRIG v(y) VAL=$v20 CROSS=1 TARG v(y) VAL=$v80 CROSS=1
meas tran slope_h2 TRIG v(y) VAL=$v20 CROSS=2 TARG v(y) VAL=$v80 CROSS=2
meas tran y_start FIND v(y) AT=$t0
meas tran y_end_h1 FIND v(y) AT=$t1
meas tran y_end_h2 FIND v(y) AT=$t2
meas tran qload_0 FIND v(qload) AT=$t0
meas tran qload_1 FIND v(qload) AT=$t1
meas tran qload_2 FIND v(qload) AT=$t2
meas tran qin_0 FIND v(qin) AT=$t0
meas tran qin_rise_end FIND v(qin) AT=$t_rise_end
meas tran qin_1 FIND v(qin) AT=$t1
meas tran qin_fall_end FIND v(qin) AT=$t_fall_end
$supply_meas
