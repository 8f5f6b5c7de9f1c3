* Independent Liberty check: DC states of a cell (function, leakage), every state of the other
* inputs in one run. lc_sim.py fills in every dollar-sign name (string.Template); the rest is
* plain SPICE. (duts) holds one instance of the cell per state of the other inputs, each on a
* supply of its own ((supplies): vdd_k, so that its current is its own leakage) and its own
* output y_k (unloaded); every instance has the first input on a (swept over its two logic
* levels), the other inputs on hi (their own source, so their current is not a supply
* current) or 0. A cell without inputs leaves a unconnected. (meas), at the end: per
* instance k, i_vdd_a0_k and i_vdd_a1_k (i(vdd_k) at a = 0 and at a = vdd), y_a0_k, y_a1_k.
.param vdd=$vdd
.temp $temp
.lib cornerMOSlv.lib $corner
.include $netlist

$supplies
Vhi hi  0 {vdd}
Va  a   0 0
$duts

.control
set num_threads=1
dc Va 0 $vdd $vdd
quit
.endc

* i(vdd_k) < 0 while the supply delivers.
$meas
.end
