* Independent Liberty check: NLDM table points (input slew, output load) of one timing arc
* of a cell, both input edges in one run each, the points of one input slew in turn in one
* ngspice process. Written for tests/independent/liberty alone.
* lc_sim.py fills in every dollar-sign name (string.Template); the rest is plain SPICE.
*   $netlist  the cell's Magic-extracted netlist     $corner  cornerMOSlv.lib section
*   $instance the cell instance, pins in the extracted .subckt's order: the arc's input on a,
*             its output on y, supply vdd, ground 0, every other input on hi or 0 (the
*             state that lets the arc through; hi is its own source, so that a side input's
*             current is not counted in the supply's charge)
*   $reltol   accuracy of every run
*   (runs)    in the .control block, one edge_pair.run.sp per point: load, ramp, step, meas
*   $load $pwl  the first run's load (pF) and input (PWL points, s V); each run sets its own
* Half 1: A rises at t0. Half 2: A falls at t0+thalf. Each half lasts until the output has
* settled, so the supply charge of a half is the whole charge of that output edge.
.param vdd=$vdd
.temp $temp
.options reltol=$reltol
.lib cornerMOSlv.lib $corner
.include $netlist

Vdd  vdd 0 {vdd}
Vhi  hi  0 {vdd}
Va   a   0 PWL($pwl)
$instance
* A 0 V source in series with the load gives the load's current.
Vload y yl 0
Cload yl 0 ${load}p
* Charge integrators: a current-controlled current source into a 1 pF capacitor, so v(q..) is
* the charge in pC, integrated by the simulator's own integration formula on the same time
* steps as the circuit's charges (exact charge balance; post-processing i(vdd) with .meas
* INTEG drifted by 5 % on small fall energies at large loads). Each starts at 0 (.ic).
*   qsup: charge the supply delivered          qload: charge into the load
*   qint: their difference, integrated as one current, so the small internal charge of a
*         rising output is not the difference of two large printed numbers
*   qin:  charge the input source delivered into A
Fsup  qsup  0 Vdd 1
Cqsup qsup  0 1p
Fload 0 qload Vload 1
Cqld  qload 0 1p
Fint1 qint  0 Vdd 1
Fint2 qint  0 Vload 1
Cqint qint  0 1p
Fin   qin   0 Va 1
Cqin  qin   0 1p
.ic v(qsup)=0 v(qload)=0 v(qint)=0 v(qin)=0

.control
set num_threads=1
$runs
quit
.endc
.end
