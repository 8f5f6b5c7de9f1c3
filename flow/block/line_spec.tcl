# Read and check the TDC delay line's spec (block/thr_tdc_line.spec.tcl).
#   tclsh flow/block/line_spec.tcl block/thr_tdc_line.spec.tcl      the spec as JSON
# Errors name the file, the line and the field (flow/spec.tcl's spec::need and spec::where).
source [file join [file dirname [file normalize [info script]]] .. spec.tcl]

namespace eval lspec {
    # corner name -> the ngspice section of the kit's cornerMOSlv.lib
    variable corners {tt mos_tt ff mos_ff ss mos_ss fs mos_fs sf mos_sf}
}

proc lspec::name {spec field} {
    spec::need $spec $field {[regexp {^[A-Za-z_]\w*$} $v]} "must be a name"
}

proc lspec::pos {spec field unit} {
    spec::need $spec $field {[spec::isnum $v] && $v > 0} "must be a positive number ($unit)"
}

proc lspec::load {file} {
    variable corners
    set spec::path $file
    if {![file readable $file]} { error "$file: spec file not readable" }
    set fh [open $file]
    set spec::lines [split [read $fh] \n]
    close $fh
    set spec {}
    if {[catch {source $file} msg opts]} {
        error "$file:[dict get $opts -errorline]: $msg"
    }
    set block [name $spec block]
    if {$block ne [file rootname [file rootname [file tail $file]]]} {
        error "[spec::where block]: field block = '$block' does not match the file name"
    }
    name $spec stage
    name $spec reference.stage
    name $spec floor.cell
    set n [spec::need $spec stages {[string is integer -strict $v] && $v >= 3} \
        "must be a whole number >= 3 (a first and a last stage around the measured ones)"]
    spec::need $spec measure.first {[string is integer -strict $v] && $v >= 2} \
        "must be a stage number >= 2 (stage 1 is driven by the ideal ramp)"
    set first [dict get $spec measure first]
    spec::need $spec measure.last "\[string is integer -strict \$v\] && \$v >= $first && \$v < $n" \
        "must be a stage number from measure.first ($first) to stages - 1 ([expr {$n - 1}])"
    name $spec input.port
    name $spec output.port
    pos $spec input.transition_ps ps
    pos $spec input.gap_ps ps
    pos $spec tap.load_ff fF
    spec::need $spec corners {[llength $v] % 2 == 0 && [llength $v] > 0} "must be a dict of corners"
    dict for {c s} [dict get $spec corners] {
        if {![dict exists $corners $c]} {
            error "[spec::where corners.$c]: field corners.$c: unknown corner '$c' (one of: [dict keys $corners])"
        }
        spec::need $spec corners.$c "\$v eq {[dict get $corners $c]}" \
            "must be [dict get $corners $c], the ngspice section of corner $c"
    }
    spec::need $spec conditions.temp_c {[spec::isnum $v] && $v >= -55 && $v <= 175} \
        "must be a temperature from -55 to 175 (C)"
    pos $spec conditions.vdd_v V
    # a ratio target below 1 or above 2 is a typo, not a target
    spec::need $spec targets.lsb_ratio {[spec::isnum $v] && $v >= 1.0 && $v <= 2.0} \
        "must be a ratio from 1 to 2"
    spec::need $spec targets.mismatch {[spec::isnum $v] && $v > 0 && $v < 0.5} \
        "must be a fraction above 0 and below 0.5"
    return $spec
}

proc lspec::json {spec} {
    set s json::write::string
    set o [list block [$s [dict get $spec block]] stage [$s [dict get $spec stage]] \
        reference [json::write object stage [$s [dict get $spec reference stage]]] \
        stages [dict get $spec stages] \
        measure [json::write object first [dict get $spec measure first] last [dict get $spec measure last]] \
        input [json::write object port [$s [dict get $spec input port]] \
            transition_ps [dict get $spec input transition_ps] gap_ps [dict get $spec input gap_ps]] \
        output [json::write object port [$s [dict get $spec output port]]] \
        tap [json::write object load_ff [dict get $spec tap load_ff]] \
        corners [json::write object {*}[dict map {c v} [dict get $spec corners] {$s $v}]] \
        conditions [json::write object {*}[dict get $spec conditions]] \
        targets [json::write object {*}[dict get $spec targets]] \
        floor [json::write object cell [$s [dict get $spec floor cell]]]]
    return [json::write object {*}$o]
}

if {[info exists argv0] && [file tail $argv0] eq "line_spec.tcl"} {
    if {[catch {puts [lspec::json [lspec::load [lindex $argv 0]]]} msg]} {
        puts stderr $msg
        exit 2
    }
}
