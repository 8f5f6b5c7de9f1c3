* Independent re-measurement of the figures a cell report (reports/CELL.md) prints for one
* timing arc of a cell: one full input cycle on the arc's input (node a), the other inputs
* held where they let it through (high on vside_hi, low on 0), one load per run. Written for
* tests/test_figures_independent.py; shares nothing with flow/bench/.
* Filled by tests/independent/figures/figcheck.py (Python string.Template; the names below
* appear in the deck as dollar-brace placeholders):
*   corner    cornerMOSlv.lib section          netlist  extracted netlist (.include)
*   slew_ps   input 20-80 % time, ps (the report's)
*   dut       the cell instance: the arc's input on a, its output on y, VDD on vdd_dut, VSS on
*             0, side inputs on vside_hi or 0; ordered by port name
*   load      the load on y: a capacitor (and copies of the cell), or four copies of the cell,
*             each with the arc's input on y, on their own supply
*   tstep_ps, tstop_ps  transient step and stop
* Definitions, as the report states them:
*   delays 50 % in to 50 % out; the input a linear ramp, 20-80 % = slew, 0-100 % = slew/0.6;
*   energy per transition = VDD x (charge the DUT's VDD pin takes over one full
*   rise+fall cycle) / 2; peak I(VDD) = max |I(VDD)| over that cycle; Cin = charge into A
*   over an input edge (edge start to the next edge, so Y has settled, Miller included) / VDD,
*   mean of the rising and falling edge.
* Structure (unlike the flow's bench): the supply and the input each drive the DUT through
* a 0 V ammeter, crossings are taken as absolute times (WHEN) and subtracted in Python, and
* |I(VDD)| is a behavioural node so that its max and its min are plain .meas MAX/MIN.

.param supply=1.2
.param slew20_80=${slew_ps}p
.param ramp={slew20_80/0.6}
.param tedge=200p half=1.2n
.temp 27
.lib cornerMOSlv.lib ${corner}
.include ${netlist}

* Supply of the DUT, through the ammeter: i(vmeter_vdd) > 0 while the DUT's VDD pin draws.
Vsupply  vsup     0        {supply}
Vmeter_vdd vsup   vdd_dut  0
* Supply of the FO4 load cells (their own, so their energy is not the DUT's).
Vsupply_load vdd_load 0 {supply}

* Side inputs held high: a source of their own, so the DUT's VDD pin is the only charge counted.
Vside_hi vside_hi 0 {supply}

* a: low, rises at tedge, falls at tedge+half; the cycle is [tedge, tedge+2*half]. Which
* crossing of y follows which of a is the arc's sense, applied in figcheck.py.
Vstim  astim 0 PWL(0 0 {tedge} 0 {tedge+ramp} {supply} {tedge+half} {supply} {tedge+half+ramp} 0)
Vmeter_a astim a 0

${dut}
${load}

* I(VDD) squared as a node voltage, (I / 1 mA)^2 V: its max and min are max and min |I(VDD)|
* squared. (An abs() source is linearised at the zero crossing and can read slightly below 0.)
Bisq isq 0 V=(i(Vmeter_vdd)*1e3)*(i(Vmeter_vdd)*1e3)

.control
set num_threads=1
tran ${tstep_ps}p ${tstop_ps}p
quit
.endc

* Absolute 50 % crossing times.
.meas tran t_a_up   WHEN v(a)={supply/2} RISE=1
.meas tran t_y_down WHEN v(y)={supply/2} FALL=1
.meas tran t_a_down WHEN v(a)={supply/2} FALL=1
.meas tran t_y_up   WHEN v(y)={supply/2} RISE=1
* Charge into the DUT's VDD pin over the full cycle, and into A over each edge.
.meas tran q_vdd_cycle INTEG i(Vmeter_vdd) FROM={tedge} TO={tedge+2*half}
.meas tran q_a_up      INTEG i(Vmeter_a)   FROM={tedge} TO={tedge+half}
.meas tran q_a_down    INTEG i(Vmeter_a)   FROM={tedge+half} TO={tedge+2*half}
* |I(VDD)| over the cycle: the max is the report's peak; the min is kept for the planted
* "min taken for a max" case.
.meas tran isq_max MAX v(isq) FROM={tedge} TO={tedge+2*half}
.meas tran isq_min MIN v(isq) FROM={tedge} TO={tedge+2*half}
* Signed I(VDD): its most negative value is the largest current back into the supply
* (the Miller kick), kept for a planted "wrong extreme" case.
.meas tran i_min MIN i(Vmeter_vdd) FROM={tedge} TO={tedge+2*half}
.end
