* Liberty characterization of the tri-state PFD: leakage in each state of its clocks and
* outputs, one run per state, in turn in one ngspice process. Filled in by
* flow/liberty/char_pfd.py, which replaces @NETLIST@ @CORNER@ @VDD@ @TEMP@ @RELTOL@ @TRTOL@ as
* flow/liberty/pfd_arc.sp, @DUT@ (REF ref, FB fb, UP up, DN dn, outputs open) and @AVG@ (ns),
* and writes the lines between `for each run` and `end of each run` once per state, in turn,
* with that state's (the first state's also in the .param line and the clocks' sources):
* @K@ its number, @REF@ / @FB@ (the clocks' PWL points: the edges that put the flip-flops in
* the state, a long hold before @T_END@, ns), @STEP@ @STOP@ @TMAX@ (ns). `alterparam` and
* `reset` read the deck again with the state's @T_END@ (the .meas lines follow it), `alter`
* sets the clocks' points; the .meas lines print after each run, then `destroy all` frees
* its vectors.
* The flip-flops keep their state on dynamic nodes, so the state is set by edges and the
* supply current averaged over the last @AVG@ ns of the hold, not found at DC.

.param vdd=@VDD@ tend=@T_END@n avg=@AVG@n
.temp @TEMP@
.options reltol=@RELTOL@ trtol=@TRTOL@
.lib cornerMOSlv.lib @CORNER@
.include @NETLIST@

Vdd vdd 0 {vdd}
Vref ref 0 PWL(@REF@)
Vfb fb 0 PWL(@FB@)
@DUT@

.control
set num_threads=1
* for each run
alterparam tend=@T_END@n
reset
alter @vref[pwl] = [ @REF@ ]
alter @vfb[pwl] = [ @FB@ ]
echo "run @K@"
tran @STEP@n @STOP@n 0 @TMAX@n
destroy all
* end of each run
echo "runs done"
quit
.endc

* Supply current (negative while the source delivers) and the state reached.
.meas tran idd AVG i(vdd) FROM={tend-avg} TO={tend}
.meas tran up_end FIND v(up) AT={tend}
.meas tran dn_end FIND v(dn) AT={tend}
.end
