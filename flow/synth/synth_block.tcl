# The synthesized block (make synth_block; specification, section 8.5: OpenROAD places and
# routes a block that uses the library's cells, its merged GDS passes DRC and LVS): RTL mapped
# by Yosys and ABC onto the typical Liberty, proven equal to the RTL through the cells' Verilog
# models, then placed at each utilisation of the spec, its rows filled, routed, streamed with
# the cells' GDS, signed off with the kit's DRC and LVS (flow/block/run.py's route_and_signoff,
# the chain block's steps), extracted by OpenRCX and timed by OpenSTA.
#
#   tclsh flow/synth/synth_block.tcl synth  SPEC OUT                 mapped netlist, OUT/synth.json
#   tclsh flow/synth/synth_block.tcl equiv  SPEC NETLIST OUT         the proof, OUT/equiv.json
#   tclsh flow/synth/synth_block.tcl run    SPEC RUN SYNTH OUT [-lef F -cdl F -gds F]
#                                                                     one placement run, OUT/run.json
#   tclsh flow/synth/synth_block.tcl sta    SPEC RUNDIR SDC OUT       STA of a routed run with an SDC;
#                                                                     prints what differs from the spec
#   tclsh flow/synth/synth_block.tcl report SPEC BUILD REPORT        BUILD/synth_block.json, the report
#
# SPEC: block/NAME.spec.tcl (flow/synth/synth_spec.tcl). -lef/-cdl/-gds: provisional library
# views (development only; run.json and the report name them). Tools by the Makefile's
# variables: PY, YOSYS, OPENROAD, STA. Every step records its own run time.
package require json
package require json::write

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
cd $root
source [file join $here synth_spec.tcl]
source [file join $here sta_check.tcl]
source [file join $root template thr_template.tcl]

namespace eval sb {
    # OpenROAD threads: CI has two cores (run_drc.py runs in one process: flow/block/settings.py
    # says why)
    variable threads 2
    variable digits 6
}

proc sb::fail {msg} {
    puts stderr "synth_block: $msg"
    exit 1
}

proc sb::tool {var default} {
    expr {[info exists ::env($var)] && $::env($var) ne "" ? $::env($var) : $default}
}

proc sb::rel {path} {
    global root
    set p [file normalize $path]
    if {[string first $root/ $p] == 0} { return [string range $p [string length $root/] end] }
    return $p
}

# The fresh copy (build/fresh/) of a file the repository keeps, by its repository path: the
# spec names the library's files by those paths, the flow reads what make wrote.
proc sb::fresh {path} {
    global root
    return [file normalize [file join $root build fresh $path]]
}

proc sb::slurp {path} {
    set fh [open $path]
    set t [read $fh]
    close $fh
    return $t
}

proc sb::spit {path text} {
    file mkdir [file dirname $path]
    set fh [open $path w]
    puts $fh $text
    close $fh
}

proc sb::cfg_file {path cfg} {
    sb::spit $path [join [lmap {k v} $cfg {list set cfg($k) $v}] \n]
}

# Run a tool with its output into log, env the variables it reads; returns
# {exit seconds}. A tool that fails stops the run unless may_fail.
proc sb::exec_tool {log env may_fail args} {
    set saved {}
    foreach {k v} $env {
        lappend saved $k [expr {[info exists ::env($k)] ? [list $::env($k)] : {}}]
        set ::env($k) $v
    }
    set t0 [clock milliseconds]
    set rc [catch {exec {*}$args >& $log} msg opts]
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    # each variable back as it was (unsetting the whole env array would cut it off the
    # environment children inherit)
    foreach {k v} $saved {
        if {[llength $v]} { set ::env($k) [lindex $v 0] } else { unset ::env($k) }
    }
    set code 0
    if {$rc} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] ne "CHILDSTATUS"} { sb::fail "[lindex $args 0]: $msg (see $log)" }
        set code [lindex $ec 2]
        if {!$may_fail} { sb::fail "[file tail [lindex $args 0]] failed (exit $code); see $log" }
    }
    return [list $code $dt]
}

# JSON of a Tcl value whose kind is stated: str, num, bool, obj (dict of encoded values),
# arr (list of encoded values), raw (already JSON).
proc sb::j {kind v} {
    switch -- $kind {
        str { return [json::write string $v] }
        num { return [expr {$v eq "" ? "null" : $v}] }
        bool { return [expr {$v ? "true" : "false"}] }
        obj { return [json::write object {*}$v] }
        arr { return [json::write array {*}$v] }
        raw { return $v }
    }
}

proc sb::counts_json {d} {
    return [sb::j obj [dict map {k v} $d {set v}]]
}

proc sb::read_json {path} {
    return [json::json2dict [sb::slurp $path]]
}

# ---------------------------------------------------------------- synthesis
proc sb::synth {spec_file out} {
    set spec [sspec::load $spec_file]
    file delete -force $out
    file mkdir $out
    set sy [dict get $spec synth]
    set top [dict get $spec block]
    set netlist [file normalize $out/$top.v]
    sb::cfg_file $out/synth_settings.tcl [list rtl [file normalize [dict get $spec rtl]] top $top \
        liberty [sb::fresh [dict get $sy liberty]] dont_use [dict get $sy dont_use] \
        tiehi [dict get $sy tiehi] tielo [dict get $sy tielo] buffer [dict get $sy buffer] \
        netlist $netlist stat [file normalize $out/stat.txt] stat_json [file normalize $out/stat.json]]
    lassign [sb::exec_tool $out/synth.log [list THR_SYNTH_SETTINGS [file normalize $out/synth_settings.tcl]] 0 \
        [sb::tool YOSYS yosys] -q -c [file join $::here synth.tcl]] - dt
    set stat [dict get [sb::read_json $out/stat.json] design]
    set by [dict get $stat num_cells_by_type]
    set n [dict get $stat num_cells]
    # the count the netlist holds, counted again from its text: Yosys's stat is not taken on trust
    set inst [regexp -all -line -inline {^\s*(thr_\w+)\s+\S+\s*\(} [sb::slurp $netlist]]
    set text_counts [dict create]
    foreach {- c} $inst { dict incr text_counts $c }
    if {[lsort -stride 2 $text_counts] ne [lsort -stride 2 $by]} {
        sb::fail "$netlist: cells $text_counts, Yosys's stat says $by"
    }
    if {$n < [dict get $sy min_cells]} {
        sb::fail "[dict get $spec rtl] maps to $n cells, fewer than field synth.min_cells ([dict get $sy min_cells])"
    }
    # the dont_use cells stay out, the ties but through hilomap (its cells on constants only)
    set ties [list [lindex [dict get $sy tiehi] 0] [lindex [dict get $sy tielo] 0]]
    foreach c [dict keys $by] {
        if {$c in [dict get $sy dont_use] && $c ni $ties} { sb::fail "$netlist: $c is in synth.dont_use" }
    }
    set o [list block [sb::j str $top] rtl [sb::j str [dict get $spec rtl]] liberty [sb::j str [dict get $sy liberty]] \
        netlist [sb::j str [sb::rel $netlist]] cells [sb::j num $n] by_master [sb::counts_json $by] \
        area_um2 [sb::j num [dict get $stat area]] seconds [sb::j num $dt] \
        dont_use [sb::j arr [lmap c [dict get $sy dont_use] {sb::j str $c}]]]
    sb::spit $out/synth.json [sb::j obj $o]
    puts "synth: $n cells ([join [lmap {k v} $by {string cat "$v $k"}] {, }]), $dt s"
}

# ---------------------------------------------------------------- equivalence
# The proof's verdict from Yosys's own words: sat -verify stops with "proof did fail" on a
# counterexample and says SUCCESS when none exists; anything else is no verdict.
proc sb::prove {spec_file netlist out} {
    set spec [sspec::load $spec_file]
    file mkdir $out
    sb::cfg_file $out/equiv_settings.tcl [list rtl [file normalize [dict get $spec rtl]] top [dict get $spec block] \
        netlist [file normalize $netlist] cells [sb::fresh lib/thrumline.v]]
    lassign [sb::exec_tool $out/equiv.log [list THR_EQUIV_SETTINGS [file normalize $out/equiv_settings.tcl]] 1 \
        [sb::tool YOSYS yosys] -c [file join $::here equiv.tcl]] code dt
    set log [sb::slurp $out/equiv.log]
    if {$code == 0 && [regexp {SAT proof finished - no model found: SUCCESS!} $log]} {
        set verdict proven
    } elseif {$code != 0 && [regexp {ERROR: Called with -verify and proof did fail!} $log]} {
        set verdict failed
    } else {
        sb::fail "equivalence of $netlist gave no verdict (exit $code); see $out/equiv.log"
    }
    return [list $verdict $dt]
}

proc sb::equiv {spec_file netlist out} {
    file delete -force $out
    lassign [sb::prove $spec_file $netlist $out] verdict dt
    sb::spit $out/equiv.json [sb::j obj [list netlist [sb::j str [sb::rel $netlist]] \
        cells [sb::j str lib/thrumline.v] verdict [sb::j str $verdict] seconds [sb::j num $dt]]]
    puts "equiv: $verdict, $dt s"
}

# ---------------------------------------------------------------- one placement run
# The core for the mapped cells' area at the utilisation: square as near as whole rows allow,
# then as many SITEs as the area needs (the reached utilisation is at most the asked one, less
# by under one column of SITEs; the taps tapcell adds come on top).
proc sb::core {area util} {
    set w $tpl::site_w
    set h [tpl::height]
    set need [expr {$area / $util}]
    set rows [expr {max(1, round(sqrt($need) / $h))}]
    set sites [expr {int(ceil($need / ($rows * $h) / $w - 1e-9))}]
    return [list $sites $rows]
}

# Run STA with an SDC on a routed run's netlist and its SPEF, at the spec's corner (its
# Liberty, the SPEF of its RC set); returns the parsed report.
proc sb::sta_run {spec rundir sdc out} {
    set top [dict get $spec block]
    set rc [dict get $spec corners tt rc]
    set liberty [sb::fresh [dict get $spec corners tt liberty]]
    set spef [file normalize $rundir/rc/$rc/$top.spef]
    file mkdir $out
    sb::cfg_file $out/sta_settings.tcl [list liberty $liberty \
        netlist [file normalize $rundir/signoff/$top.v] top $top spef $spef \
        rc_name $rc scene tt sdc [file normalize $sdc] digits $sb::digits report [file normalize $out/sta.rpt] \
        sdc_out [file normalize $out/applied.sdc]]
    lassign [sb::exec_tool $out/sta.log [list THR_STA_SETTINGS [file normalize $out/sta_settings.tcl]] 0 \
        [sb::tool STA sta] -no_init -no_splash -exit [file join $::here sta.tcl]] - dt
    # OpenSTA reports many input errors as messages and goes on: any is a failure here
    foreach ln [split [sb::slurp $out/sta.log] \n] {
        if {[regexp {^\s*(Error|Warning)\M} $ln]} { sb::fail "OpenSTA: $ln (see $out/sta.log)" }
    }
    return [list [stachk::parse [sb::slurp $out/sta.rpt]] $dt]
}

proc sb::run {spec_file name synth out views} {
    set spec [sspec::load $spec_file]
    if {![dict exists $spec runs $name]} { sb::fail "$spec_file: no run $name in field runs" }
    set r [dict get $spec runs $name]
    set top [dict get $spec block]
    set syn [sb::read_json $synth/synth.json]
    set netlist [file normalize [dict get $syn netlist]]
    file delete -force $out
    file mkdir $out
    set times [dict create]

    # 1-4. place, fill, route, GDS, DRC, LVS: the chain block's steps
    lassign [sb::core [dict get $syn area_um2] [dict get $r utilisation]] sites rows
    set fp [dict get $spec floorplan]
    set block [sb::j obj [list top [sb::j str $top] netlist [sb::j str $netlist] \
        core_sites [sb::j num $sites] core_rows [sb::j num $rows] \
        margin_sites [sb::j num [dict get $fp margin_sites]] margin_rows [sb::j num [dict get $fp margin_rows]] \
        tap_master [sb::j str [dict get $spec tap]] strap_pitch_sites [sb::j num [dict get $fp strap_pitch_sites]] \
        strap_offset_sites [sb::j num [dict get $fp strap_offset_sites]] \
        pin_sides [sb::j obj {}] \
        fillers [sb::j arr [lmap f [dict get $spec fillers] {sb::j str $f}]] \
        place_density [sb::j num [dict get $r place_density]] drc_threads 1]]
    sb::spit $out/block.json $block
    set extra {}
    foreach {k v} $views { lappend extra --$k [file normalize $v] }
    lassign [sb::exec_tool $out/signoff.log {} 0 [sb::tool PY python3] flow/block/run.py signoff \
        --block [file normalize $out/block.json] --out [file normalize $out/signoff] {*}$extra] - dt
    dict set times place_route_signoff $dt
    set so [sb::read_json $out/signoff/signoff.json]

    # 5. OpenRCX with the corner's RC set's rules (a run-time copy), as the chain block's
    set rcname [dict get $spec corners tt rc]
    set rcd [dict get $spec rc $rcname]
    set rroot [dict get $rcd root]
    if {![info exists ::env($rroot)]} { sb::fail "$rroot is not set ($spec_file: field rc.$rcname.root)" }
    set src [file join $::env($rroot) [dict get $rcd file]]
    if {![file isfile $src]} { sb::fail "$spec_file: field rc.$rcname: $src is missing" }
    set rcdir $out/rc/$rcname
    file mkdir $rcdir
    # the file's bytes (the platform's rules file is a symbolic link, which file copy would copy as one)
    set in [open $src rb]
    set cp [open $rcdir/[file tail $src] wb]
    fcopy $in $cp
    close $in
    close $cp
    sb::cfg_file $rcdir/rcx_settings.tcl [list odb [file normalize $out/signoff/$top.odb] \
        rules [file normalize $rcdir/[file tail $src]] model_index [dict get $rcd model_index] rc_name $rcname \
        spef [file normalize $rcdir/$top.spef]]
    lassign [sb::exec_tool $rcdir/rcx.log [list THR_RCX_SETTINGS [file normalize $rcdir/rcx_settings.tcl] \
        OMP_NUM_THREADS 1] 0 [sb::tool OPENROAD openroad] -exit -no_init -no_splash flow/block/rcx.tcl] - dt
    dict set times rcx $dt

    # 6. the SDC from the spec, STA at the typical corner, what it applied against the spec
    sb::spit $out/$top.sdc [sspec::sdc $spec]
    lassign [sb::sta_run $spec $out $out/$top.sdc $out/sta] rep dt
    dict set times sta $dt
    set bad [stachk::compare $rep $spec $::root]
    if {[llength $bad]} { sb::fail "STA applied other values than $spec_file: $bad" }
    set p [dict get $rep path]

    set pnr [dict get $so pnr]
    set o [list run [sb::j str $name] utilisation_asked [sb::j num [dict get $r utilisation]] \
        place_density [sb::j num [dict get $r place_density]] core_sites [sb::j num $sites] core_rows [sb::j num $rows] \
        provisional_views [sb::j arr [lmap v [dict get $so provisional_views] {sb::j str $v}]] \
        signoff [sb::j raw [string trim [sb::slurp $out/signoff/signoff.json]]] \
        rc [sb::j obj [list name [sb::j str $rcname] rules [sb::j str [dict get $rcd file]] \
            root [sb::j str [dict get $rcd root]] spef [sb::j str [sb::rel $rcdir/$top.spef]]]] \
        sdc [sb::j str [sb::rel $out/$top.sdc]] \
        worst_path [sb::j obj [list start [sb::j str [dict get $p start]] end [sb::j str [dict get $p end]] \
            delay_ns [sb::j num [dict get $p delay]] arrival_ns [sb::j num [dict get $p arrival]] \
            slack_ns [sb::j num [dict get $p slack]]]] \
        limit_violations [sb::j num [dict get $rep limit_violations]] sta_mismatches [sb::j arr {}] \
        seconds [sb::j obj [dict map {k v} $times {set v}]]]
    sb::spit $out/run.json [sb::j obj $o]
    puts "run $name: utilisation [dict get $pnr utilisation], [dict get $pnr drvs] route violations,\
        DRC [expr {[dict get $so drc clean] ? "clean" : "FAIL"}], LVS [expr {[dict get $so lvs match] ? "match" : "MISMATCH"}],\
        worst path [dict get $p start] -> [dict get $p end] [dict get $p delay] ns ($times)"
}

# STA of a routed run (RUNDIR: its signoff/ netlist, its rc/ SPEF) with any SDC: prints the
# differences from the spec.
proc sb::sta_cli {spec_file rundir sdc out args} {
    if {[llength $args]} { error "usage: synth_block.tcl sta SPEC RUNDIR SDC OUT" }
    set spec [sspec::load $spec_file]
    lassign [sb::sta_run $spec $rundir $sdc $out] rep -
    puts [stachk::json [stachk::compare $rep $spec $::root]]
}

# ---------------------------------------------------------------- main
if {[catch {
    set args [lassign $argv step spec_file]
    switch -- $step {
        synth { sb::synth $spec_file {*}$args }
        equiv { sb::equiv $spec_file {*}$args }
        run {
            lassign $args name synth out
            set views {}
            foreach {k v} [lrange $args 3 end] {
                if {$k ni {-lef -cdl -gds}} { error "run: unknown option $k (-lef, -cdl, -gds)" }
                lappend views [string range $k 1 end] $v
            }
            sb::run $spec_file $name $synth $out $views
        }
        sta { sb::sta_cli $spec_file {*}$args }
        report { source [file join $here report.tcl]; sb::report $spec_file {*}$args }
        default { error "unknown step '$step' (synth, equiv, run, sta, report)" }
    }
} msg]} {
    puts stderr "synth_block: $msg"
    exit 1
}
