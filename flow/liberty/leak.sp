* Liberty characterization: leakage of one cell in one static input state.
* Filled in by flow/liberty/char.py, which replaces @NETLIST@ @CORNER@ @VDD@ @TEMP@ and
* @DUT@ (the cell instance, pins by name; each input on `hi` or `lo`, each output open),
* and @SHUNT@: empty, but for a filler or a decap (LEF class CORE SPACER) a shunt of 1e15 Ohm
* from every node to ground. A filler's density shapes (GatPoly stripes on no net) are nodes
* no DC path defines: without the shunt ngspice's gmin and source stepping fail on them and the
* supply current it prints is what the failed stepping left (0.4 to 3.3 pW on the fillers,
* as much as one off device of the library at mos_ss, 3.5 pW). With it, a cell without a DC
* path from VDD draws VDD / 1e15 Ohm (1.2 fA) per node at VDD.
* A DC sweep of an unconnected source over two points gives the operating point to .meas.

.param vdd=@VDD@
.temp @TEMP@
.lib cornerMOSlv.lib @CORNER@
.include @NETLIST@
@SHUNT@

Vdd vdd 0 {vdd}
Vhi hi 0 {vdd}
Vlo lo 0 0
@DUT@
Vsweep sweep 0 0

.control
set num_threads=1
dc Vsweep 0 1 1
quit
.endc

* Supply current at the operating point (negative: the source delivers it).
.meas dc idd FIND i(vdd) AT=0
.end
