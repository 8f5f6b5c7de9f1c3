* Liberty characterization of the tri-state PFD: one trial of a clock pulse's width (the
* min_pulse_width search, flow/liberty/char_pfd.py). Filled in by char_pfd.py, which replaces:
*   @NETLIST@ @CORNER@ @VDD@ @TEMP@ @LOAD@ (pF) @STEP@ @STOP@ @TMAX@ (ns) @RELTOL@ @TRTOL@ as flow/liberty/pfd_arc.sp
*   @A@ / @B@ the PWL points of the clock under test (net a) and of the other clock (net b)
*   @DUT@ the cell instance: the clock under test on a, its flip-flop's output on qa, the
*         other clock on b, its output on qb
*   @T_FIRED@ when qa must be high (ns): after the pulse, before b rises
*   @T_CLEARED@ when qa and qb must be low again (ns): after b's rise has reset both
* A high pulse on a must set qa (held until b rises) and then reset; after a low pulse on a
* (a falling edge, then a rising one), the rising edge must still set qa.

.param vdd=@VDD@ cl=@LOAD@p
.temp @TEMP@
.options reltol=@RELTOL@ trtol=@TRTOL@
.lib cornerMOSlv.lib @CORNER@
.include @NETLIST@

Vdd vdd 0 {vdd}
Va a 0 PWL(@A@)
Vb b 0 PWL(@B@)
@DUT@
Cqa qa 0 {cl}
Cqb qb 0 {cl}

.control
set num_threads=1
tran @STEP@n @STOP@n 0 @TMAX@n
quit
.endc

.meas tran qa_fired FIND v(qa) AT=@T_FIRED@n
.meas tran qa_cleared FIND v(qa) AT=@T_CLEARED@n
.meas tran qb_cleared FIND v(qb) AT=@T_CLEARED@n
.end
