* Independent re-measurement of the figures a tie cell's report (reports/CELL.md) prints:
* its output level with no load, the output's change under a DC test current (the output
* resistance), and its leakage. Written for tests/test_figures_independent.py; shares
* nothing with flow/bench/.
* Filled by tests/independent/figures/figcheck.py (Python string.Template; the names below
* appear in the deck as dollar-brace placeholders):
*   corner    cornerMOSlv.lib section          netlist  extracted netlist (.include)
*   dut       the cell instance: its output on o, VDD on vdd_dut, VSS on 0, by port name
*   itest_ua  the test current the report states, uA
*   isrc      the current source's nodes: "o 0" draws the current out of o (a tie-high),
*             "0 o" pushes it in (a tie-low)
* Structure (unlike the flow's bench): the supply feeds the DUT through a 0 V ammeter, and
* the test current is swept in three steps, the end points read.

.param supply=1.2
.temp 27
.lib cornerMOSlv.lib ${corner}
.include ${netlist}

* The output moves by tens of mV under the test current: the default reltol (1e-3 of
* 1.2 V) would leave a mV of that unconverged.
.option reltol=1e-7 vntol=1e-10 abstol=1e-16

Vsupply    vsup 0       {supply}
Vmeter_vdd vsup vdd_dut 0
Itest ${isrc} DC 0

${dut}

.control
set num_threads=1
dc Itest 0 ${itest_ua}u ${istep_ua}u
quit
.endc

.meas dc v_unloaded FIND v(o) AT=0
.meas dc v_at_itest FIND v(o) AT=${itest_ua}u
* i(Vmeter_vdd) > 0 while the DUT's VDD pin draws.
.meas dc i_vdd_unloaded FIND i(Vmeter_vdd) AT=0
.end
