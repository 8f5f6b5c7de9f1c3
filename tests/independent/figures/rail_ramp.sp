* Independent re-measurement of a decap's capacitance between its rails
* (reports/thr_decap.md, capacitance): VDD ramped slowly through 1.2 V, up and then down at
* the same rate; the supply current at 1.2 V on each ramp is C(1.2 V) dV/dt plus the
* leakage, so half their difference over dV/dt is the capacitance at 1.2 V with the leakage
* taken out. Written for tests/test_spacers_independent.py; shares nothing with flow/bench/
* (whose deck reads it from a small-signal AC analysis).
* Filled by tests/independent/figures/spacer_check.py (Python string.Template; the names
* below appear in the deck as dollar-brace placeholders):
*   corner  cornerMOSlv.lib section      netlist  extracted netlist (.include)
*   dut     the cell instance: VDD on vr, VSS on 0, by port name
* The ramp: 1.1 V to 1.3 V in 200 ns (1 V/us: 1 fF draws 1 nA), held 100 ns at each end.

.param vlo=1.1 vhi=1.3
.temp 27
.lib cornerMOSlv.lib ${corner}
.include ${netlist}

Vramp vr 0 PWL(0 {vlo} 100n {vlo} 300n {vhi} 400n {vhi} 600n {vlo} 700n {vlo})

${dut}

.control
set num_threads=1
tran 0.1n 700n
quit
.endc

* i(Vramp) < 0 while the source delivers current; the ramps cross 1.2 V at 200 ns and 500 ns.
.meas tran i_up FIND i(Vramp) AT=200n
.meas tran i_down FIND i(Vramp) AT=500n
.end
