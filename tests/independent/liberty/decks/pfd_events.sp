* Independent Liberty check of a tri-state PFD: (input slew, output load) points, each in a
* run of its own through every edge of the characterization's sequence, the runs in turn in
* one ngspice process. Written for tests/independent/liberty alone; lc_pfd.py fills in every
* dollar-sign name (string.Template).
*   $netlist $corner $temp $vdd   the cell's extracted netlist and its conditions
*   $instance the cell: first clock on ca, its output on qa, second clock on cb, its output on qb
*   $pwl_a $pwl_b $load  the first run's clocks (PWL points) and both outputs' load (pF);
*                  each run sets its own (pfd_events.run.sp: its clocks, load, step and .meas)
*   $reltol $trtol accuracy of every run
* Windows: 1 ca rises (qa set)   2 cb rises (qa cleared)   3 ca falls   4 cb falls
*          5 cb rises (qb set)   6 ca rises (qb cleared)   7 cb falls
.param vdd=$vdd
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
Clqa qal 0 ${load}p
Vlqb qb qbl 0
Clqb qbl 0 ${load}p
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
$runs
quit
.endc
.end
