* Liberty characterization: leakage of one cell in each of its static input states, one DC
* run per state, in turn in one ngspice process. Filled in by flow/liberty/char.py, which
* replaces @NETLIST@ @CORNER@ @VDD@ @TEMP@, @DUT@ (the cell instance, pins by name; input P on
* `in_P`, each output open), @INPUTS@ (per input P a source `Vin_P in_P 0 {lvl_P}`), @LEVELS@
* (lvl_P=0 or VDD for every input: the first state's; none for a cell without inputs) and
* @SHUNT@: empty, but for a filler or a decap (LEF class CORE SPACER) a shunt of 1e15 Ohm
* from every node to ground. A filler's density shapes (GatPoly stripes on no net) are nodes
* no DC path defines: without the shunt ngspice's gmin and source stepping fail on them and the
* supply current it prints is what the failed stepping left (0.4 to 3.3 pW on the fillers,
* as much as one off device of the library at mos_ss, 3.5 pW). With it, a cell without a DC
* path from VDD draws VDD / 1e15 Ohm (1.2 fA) per node at VDD.
* char.py writes the lines between `for each run` and `end of each run` once per state, in
* turn, with @K@ its number and @ALTER@ an `alterparam lvl_P=...` line per input; `reset`
* reads the deck again with those levels. The .meas line prints after each run.
* A DC sweep of an unconnected source over two points gives the operating point to .meas.

.param vdd=@VDD@ @LEVELS@
.temp @TEMP@
.lib cornerMOSlv.lib @CORNER@
.include @NETLIST@
@SHUNT@

Vdd vdd 0 {vdd}
@INPUTS@
@DUT@
Vsweep sweep 0 0

.control
set num_threads=1
* for each run
@ALTER@
reset
echo "run @K@"
dc Vsweep 0 1 1
* end of each run
echo "runs done"
quit
.endc

* Supply current at the operating point (negative: the source delivers it).
.meas dc idd FIND i(vdd) AT=0
.end
