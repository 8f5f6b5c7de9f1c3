* Independent re-measurement of the TDC line figures reports/tdc_line.md prints: one rising
* and one falling edge on `in` of a delay line whose tap nodes are t1..tN.
* Written for tests/test_tdc_line.py; shares nothing with flow/block/.
* Filled by tests/independent/figures/tdc_check.py (Python string.Template; the names below
* appear in the deck as dollar-brace placeholders):
*   corner    cornerMOSlv.lib section       includes  .include lines (cell subcircuits)
*   temp_c    temperature, C                vdd_v     supply, V
*   slew_ps   input 20-80 % time, ps        gap_ps    rising to falling edge, ps
*   taploads  one capacitor per tap node (the report's capture-flop load; none for the floor)
*   line      the line between in, t1..tN, vdd and 0: the routed block's top-level body
*             flattened into this deck with its nets renamed, or a row of cell instances
*   crossings one .meas per observed node and crossing, and the level of each before the edges
*   tstep_ps, tstop_ps  transient step and stop
* Definitions, as the report states them: input a linear ramp, 20-80 % = slew, 0-100 % =
* slew/0.6; delays 50 % to 50 %. Every node's 50 % crossing is timed from in's crossing of
* the same edge (first crossing: the rising input edge; second: the falling one), and stage
* delays are the differences, taken in Python; whether a node's edge rises is read from its
* level before the edges, not assumed from the cell.
* The kit's filler cells extract with floating metal (held by capacitors alone); a 1e12 Ohm
* shunt on every node gives the operating point a DC path (ms time constants on fF nodes).

.param supply=${vdd_v}
.param slew20_80=${slew_ps}p
.param ramp={slew20_80/0.6}
.param tedge=150p gap=${gap_ps}p
.option rshunt=1e12
.temp ${temp_c}
.lib cornerMOSlv.lib ${corner}
${includes}

Vsupply vdd 0 {supply}
Vstim in 0 PWL(0 0 {tedge} 0 {tedge+ramp} {supply} {tedge+gap} {supply} {tedge+gap+ramp} 0)
${taploads}

${line}

.control
set num_threads=1
tran ${tstep_ps}p ${tstop_ps}p
quit
.endc

${crossings}
.end
