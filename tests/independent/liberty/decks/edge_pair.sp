* Independent Liberty check: one NLDM table point (input slew, output load) of one timing
* arc of a cell, both input edges in one run. Written for tests/independent/liberty alone.
* lc_sim.py fills in every dollar-sign name (string.Template); the rest is plain SPICE.
*   $netlist  the cell's Magic-extracted netlist     $corner  cornerMOSlv.lib section
*   $instance the cell instance, pins in the extracted .subckt's order: the arc's input on a,
*             its output on y, supply vdd, ground 0, every other input on hi or 0 (the
*             state that lets the arc through; hi is its own source, so that a side input's
*             current is not counted in the supply's charge)
*   $slew     input 20-80 % time (ns)                $load    output load (pF)
*   $span     (upper - lower slew threshold) / 100 = 0.6: the 0-100 % ramp is slew/span
*   $thalf    time each input level is held (ns)      $tmax, $reltol  accuracy of the run
* Half 1: A rises at t0. Half 2: A falls at t0+thalf. Each half lasts until the output has
* settled, so the supply charge of a half is the whole charge of that output edge.
.param vdd=$vdd slew=${slew}n load=${load}p span=$span t0=0.1n thalf=${thalf}n
.param tramp={slew/span}
.temp $temp
.options reltol=$reltol
.lib cornerMOSlv.lib $corner
.include $netlist

Vdd  vdd 0 {vdd}
Vhi  hi  0 {vdd}
Va   a   0 PWL(0 0 {t0} 0 {t0+tramp} {vdd} {t0+thalf} {vdd} {t0+thalf+tramp} 0)
$instance
* A 0 V source in series with the load gives the load's current.
Vload y yl 0
Cload yl 0 {load}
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
tran $tstep $tstop 0 $tmax
quit
.endc

* Delays 50 % in to 50 % out; the output's first crossing belongs to half 1, its second to half 2.
.meas tran delay_h1 TRIG v(a) VAL={vdd/2} RISE=1 TARG v(y) VAL={vdd/2} CROSS=1
.meas tran delay_h2 TRIG v(a) VAL={vdd/2} FALL=1 TARG v(y) VAL={vdd/2} CROSS=2
* Output 20 % to 80 % crossing time difference: negative for a falling output.
.meas tran slope_h1 TRIG v(y) VAL={0.2*vdd} CROSS=1 TARG v(y) VAL={0.8*vdd} CROSS=1
.meas tran slope_h2 TRIG v(y) VAL={0.2*vdd} CROSS=2 TARG v(y) VAL={0.8*vdd} CROSS=2
* Output levels: before the first edge and at the end of each half (direction, settling).
.meas tran y_start FIND v(y) AT={t0}
.meas tran y_end_h1 FIND v(y) AT={t0+thalf}
.meas tran y_end_h2 FIND v(y) AT={t0+2*thalf}
* Integrated charges (pC) at the edges' start, at the end of each half, and at each input ramp's end.
.meas tran qsup_0 FIND v(qsup) AT={t0}
.meas tran qsup_1 FIND v(qsup) AT={t0+thalf}
.meas tran qsup_2 FIND v(qsup) AT={t0+2*thalf}
.meas tran qload_0 FIND v(qload) AT={t0}
.meas tran qload_1 FIND v(qload) AT={t0+thalf}
.meas tran qload_2 FIND v(qload) AT={t0+2*thalf}
.meas tran qint_0 FIND v(qint) AT={t0}
.meas tran qint_1 FIND v(qint) AT={t0+thalf}
.meas tran qint_2 FIND v(qint) AT={t0+2*thalf}
.meas tran qin_0 FIND v(qin) AT={t0}
.meas tran qin_rise_end FIND v(qin) AT={t0+tramp}
.meas tran qin_1 FIND v(qin) AT={t0+thalf}
.meas tran qin_fall_end FIND v(qin) AT={t0+thalf+tramp}
.end
