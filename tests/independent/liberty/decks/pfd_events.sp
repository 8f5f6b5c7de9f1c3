* Independent Liberty check of a tri-state PFD: one (input slew, output load) point, every
* edge of the characterization's sequence in one run. Written for tests/independent/liberty
* alone; lc_pfd.py fills in every dollar-sign name (string.Template).
*   $netlist $corner $temp $vdd   the cell's extracted netlist and its conditions
*   $instance the cell: first clock on ca, its output on qa, second clock on cb, its output on qb
*   $pwl_a $pwl_b  the clocks' PWL points          $load  both outputs' load (pF)
*   $w0 .. $w7     the window edges (ns): w0 the end of the preamble, window k from w(k-1) to wk
*   $tramp         each ramp's 0-100 % time (ns)   $tstep $tstop $tmax $reltol $trtol  accuracy
* Windows: 1 ca rises (qa set)   2 cb rises (qa cleared)   3 ca falls   4 cb falls
*          5 cb rises (qb set)   6 ca rises (qb cleared)   7 cb falls
.param vdd=$vdd cl=${load}p tramp=${tramp}n
.temp $temp
.options reltol=$reltol trtol=$trtol
.lib cornerMOSlv.lib $corner
.include $netlist

Vdd vdd 0 {vdd}
Vca ca 0 PWL($pwl_a)
Vcb cb 0 PWL($pwl_b)
$instance
* Each load behind its own 0 V source, for its current.
Vlqa qa qal 0
Clqa qal 0 {cl}
Vlqb qb qbl 0
Clqb qbl 0 {cl}
* Charge integrators (pC on 1 pF, from 0 by .ic): the supply's, each load's, each clock's.
Fsup qsup 0 Vdd 1
Cqsup qsup 0 1p
Fla 0 qla Vlqa 1
Cqla qla 0 1p
Flb 0 qlb Vlqb 1
Cqlb qlb 0 1p
Fca qca 0 Vca 1
Cqca qca 0 1p
Fcb qcb 0 Vcb 1
Cqcb qcb 0 1p
.ic v(qsup)=0 v(qla)=0 v(qlb)=0 v(qca)=0 v(qcb)=0

.control
set num_threads=1
tran $tstep $tstop 0 $tmax
quit
.endc

* 50 % in to 50 % out, each in its window.
.meas tran set_a TRIG v(ca) VAL={vdd/2} TD=${w0}n RISE=1 TARG v(qa) VAL={vdd/2} TD=${w0}n RISE=1
.meas tran clr_a TRIG v(cb) VAL={vdd/2} TD=${w1}n RISE=1 TARG v(qa) VAL={vdd/2} TD=${w1}n FALL=1
.meas tran set_b TRIG v(cb) VAL={vdd/2} TD=${w4}n RISE=1 TARG v(qb) VAL={vdd/2} TD=${w4}n RISE=1
.meas tran clr_b TRIG v(ca) VAL={vdd/2} TD=${w5}n RISE=1 TARG v(qb) VAL={vdd/2} TD=${w5}n FALL=1
* 20 % to 80 % of each of those output edges.
.meas tran set_a_tr TRIG v(qa) VAL={0.2*vdd} TD=${w0}n RISE=1 TARG v(qa) VAL={0.8*vdd} TD=${w0}n RISE=1
.meas tran clr_a_tr TRIG v(qa) VAL={0.8*vdd} TD=${w1}n FALL=1 TARG v(qa) VAL={0.2*vdd} TD=${w1}n FALL=1
.meas tran set_b_tr TRIG v(qb) VAL={0.2*vdd} TD=${w4}n RISE=1 TARG v(qb) VAL={0.8*vdd} TD=${w4}n RISE=1
.meas tran clr_b_tr TRIG v(qb) VAL={0.8*vdd} TD=${w5}n FALL=1 TARG v(qb) VAL={0.2*vdd} TD=${w5}n FALL=1
* The integrators and both outputs at every window edge (and the clocks' charges at ramp ends).
.meas tran sup0 FIND v(qsup) AT=${w0}n
.meas tran sup1 FIND v(qsup) AT=${w1}n
.meas tran sup2 FIND v(qsup) AT=${w2}n
.meas tran sup3 FIND v(qsup) AT=${w3}n
.meas tran sup4 FIND v(qsup) AT=${w4}n
.meas tran sup5 FIND v(qsup) AT=${w5}n
.meas tran sup6 FIND v(qsup) AT=${w6}n
.meas tran sup7 FIND v(qsup) AT=${w7}n
.meas tran la0 FIND v(qla) AT=${w0}n
.meas tran la1 FIND v(qla) AT=${w1}n
.meas tran lb4 FIND v(qlb) AT=${w4}n
.meas tran lb5 FIND v(qlb) AT=${w5}n
.meas tran ca_r0 FIND v(qca) AT=${w0}n
.meas tran ca_r1 FIND v(qca) AT={${w0}n+tramp}
.meas tran ca_f0 FIND v(qca) AT=${w2}n
.meas tran ca_f1 FIND v(qca) AT={${w2}n+tramp}
.meas tran cb_r0 FIND v(qcb) AT=${w4}n
.meas tran cb_r1 FIND v(qcb) AT={${w4}n+tramp}
.meas tran cb_f0 FIND v(qcb) AT=${w6}n
.meas tran cb_f1 FIND v(qcb) AT={${w6}n+tramp}
.meas tran qa_0 FIND v(qa) AT=${w0}n
.meas tran qa_1 FIND v(qa) AT=${w1}n
.meas tran qa_2 FIND v(qa) AT=${w2}n
.meas tran qa_3 FIND v(qa) AT=${w3}n
.meas tran qa_4 FIND v(qa) AT=${w4}n
.meas tran qa_5 FIND v(qa) AT=${w5}n
.meas tran qa_6 FIND v(qa) AT=${w6}n
.meas tran qa_7 FIND v(qa) AT=${w7}n
.meas tran qb_0 FIND v(qb) AT=${w0}n
.meas tran qb_1 FIND v(qb) AT=${w1}n
.meas tran qb_2 FIND v(qb) AT=${w2}n
.meas tran qb_3 FIND v(qb) AT=${w3}n
.meas tran qb_4 FIND v(qb) AT=${w4}n
.meas tran qb_5 FIND v(qb) AT=${w5}n
.meas tran qb_6 FIND v(qb) AT=${w6}n
.meas tran qb_7 FIND v(qb) AT=${w7}n
* The highest each output reached in the clock-fall windows (a falling edge must not set it).
.meas tran qa_max_fall MAX v(qa) FROM=${w2}n TO=${w4}n
.meas tran qb_max_fall MAX v(qb) FROM=${w2}n TO=${w4}n
.meas tran qa_max_fall7 MAX v(qa) FROM=${w6}n TO=${w7}n
.meas tran qb_max_fall7 MAX v(qb) FROM=${w6}n TO=${w7}n
.end
