* Independent Liberty check: DC states of a cell (function, leakage), one state of the
* other inputs per run. lc_sim.py fills in every dollar-sign name (string.Template); the rest
* is plain SPICE. The instance has the first input on a (swept over its two logic levels),
* the other inputs on hi (their own source, so their current is not the cell's supply
* current) or 0, the output on y (unloaded). A cell without inputs leaves a unconnected.
.param vdd=$vdd
.temp $temp
.lib cornerMOSlv.lib $corner
.include $netlist

Vdd vdd 0 {vdd}
Vhi hi  0 {vdd}
Va  a   0 0
$instance

.control
set num_threads=1
dc Va 0 $vdd $vdd
quit
.endc

* i(vdd) < 0 while the supply delivers.
.meas dc i_vdd_a0 FIND i(vdd) AT=0
.meas dc i_vdd_a1 FIND i(vdd) AT=$vdd
.meas dc y_a0 FIND v(y) AT=0
.meas dc y_a1 FIND v(y) AT=$vdd
.end
