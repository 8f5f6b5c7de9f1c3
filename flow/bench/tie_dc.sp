* DC bench for a tie cell (no inputs; one output held at a constant level through a device).
* Filled in by flow/bench.py, which replaces:
*   @NETLIST@  extracted netlist (.include)      @CORNER@  cornerMOSlv.lib section
*   @DUT@      the cell: its output on out, VDD on vdd, VSS on 0 (pins by name)
*   @ITEST@    the test load current, uA
*   @IFROM@ @ITO@  the test current's direction: a tie-high sources it (out -> 0, drawn out
*              of the output, as a gate input's leakage or a pull-down fighting it would),
*              a tie-low sinks it (0 -> out, pushed into the output)
* Figures: the output level with no load (v_open), the level under the test current
* (v_loaded): the output resistance is their difference over the current; the leakage is
* VDD x the supply current with no load.
* Temperature 27 C, VDD 1.2 V nominal at every corner.

.param vdd=1.2
.temp 27
.lib cornerMOSlv.lib @CORNER@
.include @NETLIST@

* The output moves by tens of mV under the test current: the default reltol (1e-3 of
* 1.2 V) would leave a mV of that unconverged.
.option reltol=1e-7 vntol=1e-10 abstol=1e-16

Vdd vdd 0 {vdd}
Iload @IFROM@ @ITO@ DC 0

@DUT@

.control
set num_threads=1
dc Iload 0 @ITEST@u @ITEST@u
quit
.endc

.meas dc v_open FIND v(out) AT=0
.meas dc v_loaded FIND v(out) AT=@ITEST@u
* i(vdd) is negative while the source delivers current.
.meas dc idd FIND i(vdd) AT=0
.end
