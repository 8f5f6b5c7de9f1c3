* Decap bench: the capacitance and the leakage between the rails of a MOS decoupling
* capacitor (a cell without signal pins; spec bench kind decap; specification, section 5.2).
* Filled in by flow/decap.tcl, which replaces:
*   @NETLIST@  extracted netlist (.include)      @CORNER@  cornerMOSlv.lib section
*   @DUT@      the cell: VDD on vdd, VSS on 0 (pins by name)
* Figures:
*   idd  the supply current at DC (negative: the source delivers it); the leakage is
*        VDD x its magnitude: the gates' tunnelling current and what the junctions leak.
*   cap  the small-signal capacitance at VDD: the imaginary part of the supply current for
*        1 V of AC at freq, over 2 pi freq. freq lies far below the channels' own RC corner
*        (GHz for a channel of about a micron), so the whole gate counts; the AC sweep spans
*        a decade either side of it.
* Temperature 27 C, VDD 1.2 V at every corner.

.param vdd=1.2 freq=1e6
.temp 27
.lib cornerMOSlv.lib @CORNER@
.include @NETLIST@

Vdd vdd 0 DC {vdd} AC 1
* the supply current as a voltage (1 V per A), which .meas reads in an AC analysis
Hsense isense 0 Vdd 1
@DUT@
Vsweep sweep 0 0

.control
set num_threads=1
dc Vsweep 0 1 1
ac dec 10 1e5 1e7
quit
.endc

.meas dc idd FIND i(vdd) AT=0
.meas ac iac_im FIND vi(isense) AT={freq}
.meas ac cap PARAM='-iac_im/(2*3.141592653589793*freq)'
.end
