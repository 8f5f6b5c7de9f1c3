* Independent Liberty check of a tri-state PFD: trial pulses on a clock (lc_pfd.py's
* min_pulse_width search), each in a run of its own, the runs in turn in one ngspice process
* (the next trial of every search of one clock). Written for tests/independent/liberty alone;
* lc_pfd.py fills in every dollar-sign name (string.Template).
*   $netlist $corner $temp $vdd  as decks/pfd_events.sp
*   $instance the cell: the clock under test on ca, its output on qa, the other on cb and qb
*   $pwl_a $pwl_b $load  the first run's clocks (PWL points) and both outputs' load (pF);
*                  each run sets its own (pfd_pulse.run.sp: its clocks, load, step and .meas)
.param vdd=$vdd
.temp $temp
.options reltol=$reltol trtol=$trtol
.lib cornerMOSlv.lib $corner
.include $netlist

Vdd vdd 0 {vdd}
Vca ca 0 PWL($pwl_a)
Vcb cb 0 PWL($pwl_b)
$instance
Clqa qa 0 ${load}p
Clqb qb 0 ${load}p

.control
set num_threads=1
$runs
quit
.endc
.end
