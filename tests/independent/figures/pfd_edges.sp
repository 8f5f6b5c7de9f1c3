* Independent re-measurement of the PFD figures reports/thr_pfd.md prints: REF and FB
* edges written out one by one, the waveforms written to a file and read in Python.
* Written for tests/test_pfd_bench.py; shares nothing with flow/pfd/.
* Filled by tests/independent/figures/pfd_check.py (Python string.Template; the names below
* appear in the deck as dollar-brace placeholders):
*   corner     cornerMOSlv.lib section        temp_c, vdd_v  conditions the report states
*   includes   .include lines                 dut  the PFD between ref fb up dn vsupply 0
*   load_ff    capacitor on each of up and dn
*   ref_pwl, fb_pwl  every edge of the run: a linear ramp of 0-100 % = 20-80 % / 0.6
*   tstep_ps, tstop_ps  transient step and stop      wave  the file wrdata writes
* No .meas: pfd_check.py finds the 50 % crossings by linear interpolation between the
* written points, integrates the supply current by the trapezoid rule and takes its peak.

.temp ${temp_c}
.lib cornerMOSlv.lib ${corner}
${includes}

Vsupply vsupply 0 ${vdd_v}
Vref ref 0 PWL(${ref_pwl})
Vfb fb 0 PWL(${fb_pwl})
Cload_up up 0 ${load_ff}f
Cload_dn dn 0 ${load_ff}f

${dut}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran ${tstep_ps}p ${tstop_ps}p
wrdata ${wave} v(ref) v(fb) v(up) v(dn) i(vsupply)
quit
.endc
.end
