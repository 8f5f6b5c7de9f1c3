# The CI run in stages (specification, section 8.1): each stage a make target (stage-N in the
# Makefile) that builds its part of the library and then runs its own tests; a stage runs
# only when every stage before it has passed, and the first that fails stops the run with
# its name. The stages share the cores through make's job server (this script is called
# from `make test`, whose -j every stage's make inherits).
#
#   tclsh flow/stages.tcl run [--make CMD] [--from N] [--to N] [--times FILE]
#       the stages in order; prints each stage's time, and writes them to FILE (JSON,
#       default build/stages/times.json)
#   tclsh flow/stages.tcl list
#       the stages: number, name, what it holds
#
# The stages (their targets and tests are the Makefile's stage-N):
#   1 central     the kit check, every cell spec read, the central cells (thr_inv_x1, the tap,
#                 the fillers) through sign-off and their views, a routed block of them
#   2 sequential  the sequential cells (thr_pfd) through sign-off, their Liberty arcs and
#                 the independent check of those arcs
#   3 library     every other cell, the merged library, the placement check, the routed
#                 block of every cell, its timing, the TDC line, the synthesized block
package require json::write

namespace eval stages {
    variable table {
        1 central    "kit check, specs, central cells signed off with their views, a routed block of them"
        2 sequential "sequential cells signed off, their Liberty arcs and its independent check"
        3 library    "every other cell, the library, the placement check, the blocks, block timing, the TDC line"
    }
}

proc stages::die {msg} {
    puts stderr "stages: $msg"
    exit 2
}

proc stages::names {} {
    variable table
    set out {}
    foreach {n name what} $table { lappend out $n $name }
    return $out
}

proc stages::list_stages {} {
    variable table
    foreach {n name what} $table { puts "$n $name: $what" }
}

# One stage: `make stage-N`, its output passed through; returns {exit_code seconds}.
proc stages::run_one {make n} {
    set t0 [clock milliseconds]
    set code 0
    if {[catch {exec {*}$make stage-$n >@ stdout 2>@ stderr} msg opts]} {
        set err [dict get $opts -errorcode]
        set code [expr {[lindex $err 0] eq "CHILDSTATUS" ? [lindex $err 2] : 1}]
        if {[lindex $err 0] ne "CHILDSTATUS"} { puts stderr "stages: $msg" }
    }
    return [list $code [expr {([clock milliseconds] - $t0) / 1000.0}]]
}

proc stages::run {argv} {
    set make [expr {[info exists ::env(MAKE)] && $::env(MAKE) ne "" ? $::env(MAKE) : "make"}]
    set from 1
    set to [lindex [names] end-1]
    set times_file build/stages/times.json
    foreach {k v} $argv {
        switch -- $k {
            --make { set make $v }
            --from { set from $v }
            --to { set to $v }
            --times { set times_file $v }
            default { die "unknown option $k (--make, --from, --to, --times)" }
        }
    }
    set times {}
    foreach {n name} [names] {
        if {$n < $from || $n > $to} { continue }
        puts "== stage $n ($name) =="
        flush stdout
        lassign [run_one $make $n] code dt
        lappend times $n [list $name $dt $code]
        write_times $times_file $times
        if {$code != 0} {
            puts stderr "ci: stage $n ($name) failed after [format %.0f $dt] s (make stage-$n, exit $code)"
            exit 1
        }
        puts "ci: stage $n ($name) passed in [format %.0f $dt] s"
        flush stdout
    }
}

proc stages::write_times {file times} {
    file mkdir [file dirname $file]
    set items {}
    foreach {n v} $times {
        lassign $v name dt code
        lappend items [json::write object stage $n name [json::write string $name] seconds [format %.1f $dt] \
            exit $code]
    }
    set fh [open $file w]
    puts $fh [json::write array {*}$items]
    close $fh
}

switch -- [lindex $argv 0] {
    run { stages::run [lrange $argv 1 end] }
    list { stages::list_stages }
    default { stages::die "usage: tclsh flow/stages.tcl run|list [options]" }
}
