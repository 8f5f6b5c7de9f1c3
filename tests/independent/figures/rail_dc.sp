* Independent re-measurement of a filler's or a decap's leakage (reports/thr_decap.md and
* the Liberty's cell_leakage_power): the supply current with VDD at 1.2 V, read at 1.2 V
* from a DC sweep of the supply itself. Written for tests/test_spacers_independent.py;
* shares nothing with flow/. The Liberty header states the condition of these cells'
* leakage runs: every node shunted to ground by 1e15 Ohm (a filler's density shapes are on
* no net, and a DC solution needs every node defined); the same here.
* Filled by tests/independent/figures/spacer_check.py (Python string.Template):
*   corner  cornerMOSlv.lib section      netlist  extracted netlist (.include)
*   dut     the cell instance: VDD on vr, VSS on 0, by port name

.temp 27
.lib cornerMOSlv.lib ${corner}
.include ${netlist}
.option rshunt=1e15

Vrail vr 0 1.2

${dut}

.control
set num_threads=1
dc Vrail 1.1 1.3 0.1
quit
.endc

* i(Vrail) < 0 while the source delivers current.
.meas dc i_rail FIND i(Vrail) AT=1.2
.end
