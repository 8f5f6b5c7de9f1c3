# OpenSTA on a routed synthesized block: the corner's Liberty, the SPEF of its RC set, the SDC
# written from the block's spec. Reports what STA applied and the worst path.
#   sta -no_splash -exit flow/synth/sta.tcl     with THR_STA_SETTINGS=<dir>/sta_settings.tcl
# The settings file (written by flow/synth/synth_block.tcl) sets cfg(*): liberty, netlist,
# top, spef, rc_name, scene, sdc, digits, report, sdc_out.
# The report is one file of sections, each opened by a line `### NAME`; flow/synth/sta_check.tcl
# reads it (and so do the tests): every figure there is STA's own output.

source $::env(THR_STA_SETTINGS)
set d $cfg(digits)

read_liberty $cfg(liberty)
read_verilog $cfg(netlist)
link_design $cfg(top)
# The scene pairs the corner's Liberty with its RC set's SPEF; the SDC after it (set_load read
# before define_scene stays with the default scene and is lost).
read_spef -name $cfg(rc_name) $cfg(spef)
define_scene $cfg(scene) -mode default -liberty $cfg(liberty) -spef $cfg(rc_name)
read_sdc $cfg(sdc)

set rpt [open $cfg(report) w]
proc section {name} {
    global rpt
    puts $rpt "### $name"
}
proc put {text} {
    global rpt
    puts $rpt $text
}
# report_* commands print to stdout; each is appended to the report.
proc capture {args} {
    global rpt cfg
    flush $rpt
    close $rpt
    {*}$args >> $cfg(report)
    set rpt [open $cfg(report) a]
}

section scene
foreach s [get_scenes *] {
    put "scene $s"
}
section liberty
foreach lib [get_libs *] {
    put "liberty [get_name $lib] [get_property $lib filename]"
}
section spef
put "spef $cfg(rc_name)"
section ports
foreach p [all_inputs] { put "input [get_full_name $p]" }
foreach p [all_outputs] { put "output [get_full_name $p]" }
section parasitic_annotation
capture report_parasitic_annotation -report_unannotated
section worst_path
capture report_checks -path_delay max -group_path_count 1 -format full_clock_expanded \
    -fields {slew cap input_pin} -digits $d
section limits
capture report_check_types -max_slew -max_capacitance -verbose -digits $d
section limit_violations
capture report_check_types -max_slew -max_capacitance -violators -digits $d
# STA's own dump of the constraints it holds (derates have no report_* command).
write_sdc -digits $d -no_timestamp $cfg(sdc_out)
section write_sdc
set fh [open $cfg(sdc_out)]
put [string trimright [read $fh]]
close $fh
close $rpt
