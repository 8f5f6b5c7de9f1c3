* One run of decks/pfd_events.sp: one (input slew, output load) point. lc_pfd.py fills in every
* dollar-sign name and lc_sim.py puts one such block per point into the deck's .control block
* (lines starting with * left out, the tran line's messages sent to a log of the runs).
*   $pwl_a $pwl_b  the clocks' PWL points          $load  both outputs' load (pF)
*   $w0 .. $w7     the window edges (ns): w0 the end of the preamble, window k from w(k-1) to wk
*   $w0_ramp $w2_ramp $w4_ramp $w6_ramp (s)  the window edge plus one ramp's 0-100 % time
*   $v50 $v20 $v80 50 %, 20 % and 80 % of vdd (V)
*   $tstep $tstop $tmax  the run's step and length
* Windows: 1 ca rises (qa set)   2 cb rises (qa cleared)   3 ca falls   4 cb falls
*          5 cb rises (qb set)   6 ca rises (qb cleared)   7 cb falls
alter clqa = $load
alter clqb = $load
alter @vca[pwl] = [ $pwl_a ]
alter @vcb[pwl] = [ $pwl_b ]
tran $tstep $tstop 0 $tmax
* 50 % in to 50 % out, each in its window.
meas tran set_a TRIG v(ca) VAL=$v50 TD=${w0}n RISE=1 TARG v(qa) VAL=$v50 TD=${w0}n RISE=1
meas tran clr_a TRIG v(cb) VAL=$v50 TD=${w1}n RISE=1 TARG v(qa) VAL=$v50 TD=${w1}n FALL=1
meas tran set_b TRIG v(cb) VAL=$v50 TD=${w4}n RISE=1 TARG v(qb) VAL=$v50 TD=${w4}n RISE=1
meas tran clr_b TRIG v(ca) VAL=$v50 TD=${w5}n RISE=1 TARG v(qb) VAL=$v50 TD=${w5}n FALL=1
* 20 % to 80 % of each of those output edges.
meas tran set_a_tr TRIG v(qa) VAL=$v20 TD=${w0}n RISE=1 TARG v(qa) VAL=$v80 TD=${w0}n RISE=1
meas tran clr_a_tr TRIG v(qa) VAL=$v80 TD=${w1}n FALL=1 TARG v(qa) VAL=$v20 TD=${w1}n FALL=1
meas tran set_b_tr TRIG v(qb) VAL=$v20 TD=${w4}n RISE=1 TARG v(qb) VAL=$v80 TD=${w4}n RISE=1
meas tran clr_b_tr TRIG v(qb) VAL=$v80 TD=${w5}n FALL=1 TARG v(qb) VAL=$v20 TD=${w5}n FALL=1
* The integrators and both outputs at every window edge (and the clocks' charges at ramp ends).
meas tran sup0 FIND v(qsup) AT=${w0}n
meas tran sup1 FIND v(qsup) AT=${w1}n
meas tran sup2 FIND v(qsup) AT=${w2}n
meas tran sup3 FIND v(qsup) AT=${w3}n
meas tran sup4 FIND v(qsup) AT=${w4}n
meas tran sup5 FIND v(qsup) AT=${w5}n
meas tran sup6 FIND v(qsup) AT=${w6}n
meas tran sup7 FIND v(qsup) AT=${w7}n
meas tran la0 FIND v(qla) AT=${w0}n
meas tran la1 FIND v(qla) AT=${w1}n
meas tran lb4 FIND v(qlb) AT=${w4}n
meas tran lb5 FIND v(qlb) AT=${w5}n
meas tran ca_r0 FIND v(qca) AT=${w0}n
meas tran ca_r1 FIND v(qca) AT=$w0_ramp
meas tran ca_f0 FIND v(qca) AT=${w2}n
meas tran ca_f1 FIND v(qca) AT=$w2_ramp
meas tran cb_r0 FIND v(qcb) AT=${w4}n
meas tran cb_r1 FIND v(qcb) AT=$w4_ramp
meas tran cb_f0 FIND v(qcb) AT=${w6}n
meas tran cb_f1 FIND v(qcb) AT=$w6_ramp
meas tran qa_0 FIND v(qa) AT=${w0}n
meas tran qa_1 FIND v(qa) AT=${w1}n
meas tran qa_2 FIND v(qa) AT=${w2}n
meas tran qa_3 FIND v(qa) AT=${w3}n
meas tran qa_4 FIND v(qa) AT=${w4}n
meas tran qa_5 FIND v(qa) AT=${w5}n
meas tran qa_6 FIND v(qa) AT=${w6}n
meas tran qa_7 FIND v(qa) AT=${w7}n
meas tran qb_0 FIND v(qb) AT=${w0}n
meas tran qb_1 FIND v(qb) AT=${w1}n
meas tran qb_2 FIND v(qb) AT=${w2}n
meas tran qb_3 FIND v(qb) AT=${w3}n
meas tran qb_4 FIND v(qb) AT=${w4}n
meas tran qb_5 FIND v(qb) AT=${w5}n
meas tran qb_6 FIND v(qb) AT=${w6}n
meas tran qb_7 FIND v(qb) AT=${w7}n
* The highest each output reached in the clock-fall windows (a falling edge must not set it).
meas tran qa_max_fall MAX v(qa) FROM=${w2}n TO=${w4}n
meas tran qb_max_fall MAX v(qb) FROM=${w2}n TO=${w4}n
meas tran qa_max_fall7 MAX v(qa) FROM=${w6}n TO=${w7}n
meas tran qb_max_fall7 MAX v(qb) FROM=${w6}n TO=${w7}n
