* Independent Liberty check of a DCO delay stage: DC states at every trim code, the input swept
* over its two levels, one run per code, the runs in turn in one ngspice process. lc_dco.py
* fills in every dollar-sign name (string.Template). Every pin is on a source of its own: the
* input on a, each trim pin Tk on tk (at 0 or vdd: the code; the first run's here, each run
* sets its own, dco_states.run.sp), each power pin P on s_P, ground on g; the output y is
* unloaded. Leakage is the power every source delivers (one .meas per source and input level
* at the end, made after each run: -v x i, W).
.param vdd=$vdd
.temp $temp
.lib cornerMOSlv.lib $corner
.include $netlist

Va a 0 0
$sources
$instance

.control
set num_threads=1
$runs
quit
.endc

.meas dc y_a0 FIND v(y) AT=0
.meas dc y_a1 FIND v(y) AT=$vdd
$power_meas
.end
