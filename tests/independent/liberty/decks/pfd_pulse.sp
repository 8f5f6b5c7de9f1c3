* Independent Liberty check of a tri-state PFD: one trial pulse on a clock (lc_pfd.py's
* min_pulse_width search). Written for tests/independent/liberty alone; lc_pfd.py fills in
* every dollar-sign name (string.Template).
*   $netlist $corner $temp $vdd $load (pF)  as decks/pfd_events.sp
*   $instance the cell: the clock under test on ca, its output on qa, the other on cb and qb
*   $pwl_a $pwl_b  the clocks' PWL points
*   $t_set (ns)    when qa must be high: after the pulse, before cb rises
*   $t_clear (ns)  when qa and qb must be low: after cb's rise has cleared both
.param vdd=$vdd cl=${load}p
.temp $temp
.options reltol=$reltol trtol=$trtol
.lib cornerMOSlv.lib $corner
.include $netlist

Vdd vdd 0 {vdd}
Vca ca 0 PWL($pwl_a)
Vcb cb 0 PWL($pwl_b)
$instance
Clqa qa 0 {cl}
Clqb qb 0 {cl}

.control
set num_threads=1
tran $tstep $tstop 0 $tmax
quit
.endc

.meas tran qa_set FIND v(qa) AT=${t_set}n
.meas tran qa_clear FIND v(qa) AT=${t_clear}n
.meas tran qb_clear FIND v(qb) AT=${t_clear}n
.end
