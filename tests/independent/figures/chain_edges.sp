* Independent re-measurement of the chain delays reports/block.md prints: one rising and
* one falling edge on `in` of the thr_chain inverter chain, either the routed block's
* extraction as one instance or the cells' own extracted netlists in a row.
* Written for tests/test_figures_independent.py; shares nothing with flow/block/.
* Filled by tests/independent/figures/figcheck.py (Python string.Template; the names
* below appear in the deck as dollar-brace placeholders):
*   corner    cornerMOSlv.lib section       includes  .include lines
*   slew_ps   input 20-80 % time, ps        load_ff   capacitor on out, fF (the report's)
*   chain     the circuit between in, out, vdd and 0, every instance connected by port name
*   holds     a 0 V source on each other input of the circuit (the block's PFD clocks)
*   crossings one .meas per observed node and crossing
*   tstep_ps, tstop_ps  transient step and stop
* Definitions, as the report states them: input a linear ramp, 20-80 % = slew,
* 0-100 % = slew/0.6; delays 50 % to 50 %. Every observed node's 50 % crossing times are
* taken as absolute times (first crossing: the rising input edge; second: the falling one)
* and subtracted in Python: chain delay = out - in, stage delay = node k+1 - node k. The
* falling edge is kept for the planted "swapped edge" case.

.param supply=1.2
.param slew20_80=${slew_ps}p
.param ramp={slew20_80/0.6}
.param tedge=150p half=1.2n
* shunt on every node gives the operating point a DC path (the fill cells' floating GatPoly;
* ms time constants on fF nodes).
.option rshunt=1e12
.temp 27
.lib cornerMOSlv.lib ${corner}
${includes}

Vsupply vdd 0 {supply}
Vstim in 0 PWL(0 0 {tedge} 0 {tedge+ramp} {supply} {tedge+half} {supply} {tedge+half+ramp} 0)
Cload out 0 ${load_ff}f
${holds}

${chain}

.control
set num_threads=1
tran ${tstep_ps}p ${tstop_ps}p
quit
.endc

* out before the first edge and just before the second (settled after the rising edge).
.meas tran v_out_before FIND v(out) AT={tedge/2}
.meas tran v_out_settled FIND v(out) AT={tedge+half-1p}
${crossings}
.end
