* Independent Liberty check of a tri-state PFD: its supply current in held states (leakage),
* each state in a run of its own, the runs in turn in one ngspice process. Written for
* tests/independent/liberty alone; lc_pfd.py fills in every dollar-sign name (string.Template).
*   $netlist $corner $temp $vdd  as decks/pfd_events.sp; outputs unloaded
*   $instance the cell: first clock on ca, its output on qa, second clock on cb and qb
*   $pwl_a $pwl_b  the first run's clocks (PWL points); each run sets its own (pfd_hold.run.sp:
*                  the edges that put the cell in its state, its step and .meas)
* The state lives on floating nodes: the current is a transient's average, not a DC point.
.param vdd=$vdd
.temp $temp
.options reltol=$reltol trtol=$trtol
.lib cornerMOSlv.lib $corner
.include $netlist

Vdd vdd 0 {vdd}
Vca ca 0 PWL($pwl_a)
Vcb cb 0 PWL($pwl_b)
$instance
* the supply's charge integrated on 1 pF (pC), from 0 by .ic
Fsup qsup 0 Vdd 1
Cqsup qsup 0 1p
.ic v(qsup)=0

.control
set num_threads=1
$runs
quit
.endc
.end
