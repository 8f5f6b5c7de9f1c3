# Independent OpenSTA run for the figures reports/block_timing.md prints. Written for
# tests/independent/figures/figcheck.py; shares nothing with flow/block/ (its own SDC,
# written by figcheck.py from the conditions the report prints, and its own read-out).
#   sta -no_splash -exit RUN/run.tcl
# RUN/run.tcl (written by figcheck.py) sets ck(liberty) ck(netlist) ck(top) ck(spef)
# ck(sdc) ck(in) ck(out) ck(sdf) ck(clocked) (pairs: a clock, the output port it sets) and
# then sources this file. ck(spef) "": no parasitics
# (the SDC may then put wire loads on nets); ck(sdf) "": no SDF.
# Everything comes out on stdout as lines `FIG <kind> ...` that figcheck.py parses:
#   FIG point EDGE DELAY PIN T ARRIVAL every point of the one in -> out path that starts with
#                                      EDGE (rise/fall) on in, DELAY max (late) or min (early):
#                                      the pin, its transition T (^ or v) and its arrival in
#                                      seconds, unrounded (the path object's own methods)
#   FIG cpoint CLOCK PORT PIN T ARRIVAL every point of the one max path from CLOCK's rising
#                                      edge to a rise at PORT, as above
#   FIG pulse PIN EDGE REQUIRED ACTUAL the pulse-width checks (ns) on every clock pin
#   FIG slew PIN RISE FALL             max slews (ns) of every pin and port
#   FIG netcap NET TOTAL               the largest total capacitance (pF) on each net
#                                      (pins + wire): what its driver sees; "none" on a net
#                                      report_net gives none for (the unconnected supplies)

read_liberty $ck(liberty)
read_verilog $ck(netlist)
link_design $ck(top)
if {$ck(spef) ne ""} {
    read_spef $ck(spef)
}
read_sdc $ck(sdc)

foreach edge {rise fall} {
    foreach delay {max min} {
        set ends [find_timing_paths -${edge}_from [get_ports $ck(in)] -to [get_ports $ck(out)] \
                      -path_delay $delay]
        if {[llength $ends] != 1} {
            error "$edge $delay: [llength $ends] paths from $ck(in) to $ck(out), expected 1"
        }
        foreach pt [get_property [lindex $ends 0] points] {
            puts "FIG point $edge $delay [get_full_name [$pt pin]] [$pt edge] [$pt arrival]"
        }
    }
}
foreach {clk port} $ck(clocked) {
    set ends [find_timing_paths -from [get_clocks $clk] -rise_to [get_ports $port] -path_delay max]
    if {[llength $ends] != 1} {
        error "$clk -> $port: [llength $ends] paths, expected 1"
    }
    # the path object's points start at the data startpoint (the cell's output); before it: the
    # clock's edge at its port (time 0: the SDC gives it no latency) and its arrival at the one
    # pin its net reaches (a pin property, in ns; a point's arrival is in seconds). The points
    # are read first: a pin's arrival asked for while the path object is held crashed OpenSTA
    # 3.1.0 (the path object does not outlive the query).
    set data {}
    foreach pt [get_property [lindex $ends 0] points] {
        lappend data "[get_full_name [$pt pin]] [$pt edge] [$pt arrival]"
    }
    set ckpins [get_pins -of_objects [get_nets $clk]]
    if {[llength $ckpins] != 1} {
        error "$clk: its net reaches [llength $ckpins] pins, expected the one clock pin"
    }
    puts "FIG cpoint $clk $port $clk ^ 0"
    puts "FIG cpoint $clk $port [get_full_name $ckpins] ^ [expr {[get_property $ckpins arrival_max_rise] * 1e-9}]"
    foreach line $data {
        puts "FIG cpoint $clk $port $line"
    }
}
# the checks as report_check_types lists them, one line a pin and edge, read back here
with_output_to_variable pw {report_check_types -min_pulse_width -format end -max_count 1000 -digits 6}
foreach line [split $pw \n] {
    if {[regexp {^(\S+) \((high|low)\)\s+(\S+)\s+(\S+)} $line -> pin edge req act]} {
        puts "FIG pulse $pin $edge $req $act"
    }
}
foreach p [concat [get_pins -hierarchical *] [get_ports *]] {
    puts "FIG slew [get_full_name $p] [get_property $p slew_max_rise] [get_property $p slew_max_fall]"
}
# report_net prints "Total capacitance: MIN-MAX" (or one value); the max is the one a
# max_capacitance limit is checked against.
foreach n [get_nets *] {
    set name [get_full_name $n]
    # the command as a list: with_output_to_variable runs its body where $name is not seen
    with_output_to_variable text [list report_net -digits 6 $name]
    if {[regexp {Total capacitance:\s*(\S+)} $text -> range]} {
        # MIN-MAX, or one value; capacitances are never negative, so "-" only separates
        puts "FIG netcap $name [lindex [split $range -] end]"
    } else {
        puts "FIG netcap $name none"
    }
}
if {$ck(sdf) ne ""} {
    write_sdf -digits 6 $ck(sdf)
}
