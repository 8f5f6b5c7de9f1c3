* Independent Liberty check of a DCO delay stage: (input slew, load, trim code) points of its
* arc, both input edges in one run each, the runs of one input slew in turn in one ngspice
* process. Written for tests/independent/liberty alone; lc_dco.py fills in every dollar-sign
* name (string.Template), the rest is plain SPICE.
*   $netlist  the cell's Magic-extracted netlist     $corner  cornerMOSlv.lib section
*   $instance the cell instance, pins in the extracted .subckt's order: the arc's input on a,
*             the output on y, every power pin P on its own net s_P, ground on g, each trim
*             pin T on t_T, its own source Vt_T (at vdd or 0: the code; its current is not
*             counted as the cell's)
*   (trims)   the trim pins' sources at the first run's code; each run sets its own
*   (supplies) a source for each power pin (at vdd) and for ground, each with a charge
*             integrator (below)
*   $load $pwl  the first run's load (pF) and input (PWL points, s V); each run sets its own
*   $reltol   accuracy of every run
*   (runs)    in the .control block, one dco_edges.run.sp per point: its code, load, ramp,
*             step, .meas
* Half 1: a rises at t0. Half 2: a falls at t0+thalf. Each half lasts until y has settled.
* Charges by integrators (a current-controlled current source into 1 pF: v = charge in pC,
* integrated on the circuit's own time steps): q_P the charge power pin P's source delivers,
* q_g the charge into ground, qload into the load, qin the charge delivered into a.
.param vdd=$vdd
.temp $temp
.options reltol=$reltol
.lib cornerMOSlv.lib $corner
.include $netlist

Va   a   0 PWL($pwl)
$trims
$supplies
$instance
Vload y yl 0
Cload yl 0 ${load}p
Fload 0 qload Vload 1
Cqld  qload 0 1p
Fin   qin   0 Va 1
Cqin  qin   0 1p
.ic v(qload)=0 v(qin)=0

.control
set num_threads=1
$runs
quit
.endc
.end
