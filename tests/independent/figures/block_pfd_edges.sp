* Independent re-measurement of the PFD figures reports/block.md prints: each clock's set edge
* (the clock rising with the other clock low) and the outputs' levels, either the routed
* block's extraction as one instance (its chain input held low, every port on a node of its
* name) or the PFD's own extracted netlist.
* Written for tests/test_figures_independent.py; shares nothing with flow/block/.
* Filled by tests/independent/figures/figcheck.py (Python string.Template; the names below
* appear in the deck as dollar-brace placeholders):
*   corner     cornerMOSlv.lib section         includes  .include lines
*   dut        the circuit, every instance connected by port name
*   clk_a, clk_b, out_a, out_b   the clocks' nodes and the outputs each sets
*   a_pwl, b_pwl   the clocks' edges, linear ramps of 0-100 % = 20-80 % / 0.6
*   load_a_ff, load_b_ff   a capacitor on each output
*   t_a, t_b   where the measured edges' ramps start (ps); t_end   the last level (ps)
*   tstep_ps, tstop_ps  transient step and stop
* Delays 50 % to 50 %: the clock's first rise from t_x on to its output's first rise from t_x on.

.param supply=1.2
* shunt on every node gives the operating point a DC path (the fill cells' floating GatPoly;
* ms time constants on fF nodes).
.option rshunt=1e12
.temp 27
.lib cornerMOSlv.lib ${corner}
${includes}

Vsupply vdd 0 {supply}
Vhold in 0 0
Vclk_a ${clk_a} 0 PWL(${a_pwl})
Vclk_b ${clk_b} 0 PWL(${b_pwl})
Cload_a ${out_a} 0 ${load_a_ff}f
Cload_b ${out_b} 0 ${load_b_ff}f

${dut}

.control
set num_threads=1
tran ${tstep_ps}p ${tstop_ps}p
quit
.endc

.meas tran d_a TRIG v(${clk_a}) VAL={supply/2} RISE=1 TD=${t_a}p TARG v(${out_a}) VAL={supply/2} RISE=1 TD=${t_a}p
.meas tran d_b TRIG v(${clk_b}) VAL={supply/2} RISE=1 TD=${t_b}p TARG v(${out_b}) VAL={supply/2} RISE=1 TD=${t_b}p
.meas tran va_at_a FIND v(${out_a}) AT=${t_a}p
.meas tran va_at_b FIND v(${out_a}) AT=${t_b}p
.meas tran va_end FIND v(${out_a}) AT=${t_end}p
.meas tran vb_at_a FIND v(${out_b}) AT=${t_a}p
.meas tran vb_at_b FIND v(${out_b}) AT=${t_b}p
.meas tran vb_end FIND v(${out_b}) AT=${t_end}p
.end
