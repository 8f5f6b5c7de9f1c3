* Liberty characterization of the tri-state PFD: leakage in one state of its clocks and
* outputs. Filled in by flow/liberty/char_pfd.py, which replaces @NETLIST@ @CORNER@ @VDD@
* @TEMP@ @STEP@ @STOP@ @TMAX@ (ns) @RELTOL@ @TRTOL@ as flow/liberty/pfd_arc.sp, @DUT@ (REF
* ref, FB fb, UP up, DN dn, outputs open), @REF@ / @FB@ (the clocks' PWL points: the edges
* that put the flip-flops in the state, a long hold before @T_END@) and @AVG@ (ns).
* The flip-flops keep their state on dynamic nodes, so the state is set by edges and the
* supply current averaged over the last @AVG@ ns of the hold, not found at DC.

.param vdd=@VDD@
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
tran @STEP@n @STOP@n 0 @TMAX@n
quit
.endc

* Supply current (negative while the source delivers) and the state reached.
.meas tran idd AVG i(vdd) FROM={@T_END@n-@AVG@n} TO=@T_END@n
.meas tran up_end FIND v(up) AT=@T_END@n
.meas tran dn_end FIND v(dn) AT=@T_END@n
.end
