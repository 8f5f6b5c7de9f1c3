# Procs every Tcl step of the flow needs alike: a tool from its environment variable, the
# kit's folder (a missing kit is an error starting nokit:), files in and out, paths
# relative to the repository, a tool run with its output into a log.
#   source flow/common.tcl
package require json
package require json::write

namespace eval thr {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc thr::tool {var default} {
    expr {[info exists ::env($var)] && $::env($var) ne "" ? $::env($var) : $default}
}

proc thr::kit {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "nokit: PDK_ROOT is not set (the folder holding ihp-sg13g2)"
    }
    set k [file join $::env(PDK_ROOT) ihp-sg13g2]
    if {![file isdirectory $k]} { error "nokit: $k does not exist (PDK_ROOT must hold ihp-sg13g2)" }
    return $k
}

proc thr::slurp {path} {
    set fh [open $path]
    set t [read $fh]
    close $fh
    return $t
}

proc thr::spit {path text} {
    file mkdir [file dirname $path]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

proc thr::read_json {path} { json::json2dict [slurp $path] }

# A path relative to the repository when it lies inside it.
proc thr::rel {path} {
    variable root
    set p [file normalize $path]
    if {[string first $root/ $p] == 0} { return [string range $p [string length $root/] end] }
    return $p
}

# Run a tool, its output into log; returns the seconds it took. A tool that fails raises an
# error naming it and its log.
proc thr::run_tool {log args} {
    file mkdir [file dirname $log]
    set t0 [clock milliseconds]
    if {[catch {exec {*}$args >& $log} msg opts]} {
        set ec [dict get $opts -errorcode]
        set why [expr {[lindex $ec 0] eq "CHILDSTATUS" ? "exit [lindex $ec 2]" : $msg}]
        error "[file tail [lindex $args 0]] failed ($why); see [rel $log]"
    }
    return [expr {([clock milliseconds] - $t0) / 1000.0}]
}
