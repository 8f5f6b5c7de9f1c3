# Read and check a cell spec (cells/NAME/NAME.spec.tcl). Errors name the file and field.
#   tclsh flow/spec.tcl cells/NAME/NAME.spec.tcl     prints the spec as JSON
# or `source flow/spec.tcl; set spec [spec::load PATH]` from Tcl.

namespace eval spec {
    variable corners {mos_tt mos_ff mos_ss mos_fs mos_sf}
    variable kinds {nmos pmos}
}

# cond is an expr over $v, the field's value.
proc spec::need {path d field cond what} {
    set keys [split $field .]
    if {![dict exists $d {*}$keys]} { error "$path: field $field is missing" }
    set v [dict get $d {*}$keys]
    if {[catch {apply [list v [list expr $cond]] $v} ok] || !$ok} {
        error "$path: field $field = '$v': $what"
    }
    return $v
}

proc spec::isnum {v} { string is double -strict $v }

proc spec::load {path} {
    variable corners
    variable kinds
    if {![file readable $path]} { error "$path: spec file not readable" }
    set spec {}
    if {[catch {source $path} msg]} { error "$path: $msg" }
    set cell [need $path $spec cell {[string length $v] > 0} "must name the cell"]
    if {$cell ne [file rootname [file rootname [file tail $path]]]} {
        error "$path: field cell = '$cell' does not match the file name"
    }
    need $path $spec pins {[llength $v] % 2 == 0 && [llength $v] > 0} "must be a list of pin {direction use}"
    need $path $spec devices {[llength $v] % 2 == 0 && [llength $v] > 0} "must be a dict of devices"
    dict for {dev d} [dict get $spec devices] {
        set f devices.$dev
        need $path $spec $f.kind "\$v in {$kinds}" "must be one of: $kinds"
        foreach k {l w w_min w_max w_step} {
            need $path $spec $f.$k {[spec::isnum $v] && $v > 0} "must be a positive number (um)"
        }
        set w [dict get $d w]
        if {$w < [dict get $d w_min] || $w > [dict get $d w_max]} {
            error "$path: field $f.w = $w lies outside w_min..w_max"
        }
    }
    need $path $spec bench.load_ff {[spec::isnum $v] && $v > 0} "must be a positive load in fF"
    need $path $spec bench.slew_ps {[spec::isnum $v] && $v > 0} "must be a positive slew in ps"
    need $path $spec bench.corners "\[llength \$v\] > 0 && \[llength \[lmap c \$v {expr {\$c in {$corners} ? \[continue\] : \$c}}\]\] == 0" \
        "every corner must be one of: $corners"
    need $path $spec loop.candidates {[string is integer -strict $v] && $v >= 1} "must be a whole number >= 1"
    need $path $spec loop.seed {[string is integer -strict $v] && $v >= 0} "must be a whole number >= 0"
    foreach k {scale skew} {
        need $path $spec loop.$k {[spec::isnum $v] && $v >= 0 && $v < 1} "must be a fraction from 0 to below 1"
    }
    foreach k {delay energy area ipeak} {
        need $path $spec loop.weights.$k {[spec::isnum $v] && $v >= 0} "must be a number >= 0"
    }
    need $path $spec reference.cell {[string length $v] > 0} "must name the kit reference cell"
    foreach k {tplh tphl energy} {
        need $path $spec reference.max_ratio.$k {[spec::isnum $v] && $v > 0} "must be a positive ratio"
    }
    need $path $spec reference.penalty {[spec::isnum $v] && $v >= 0} "must be a number >= 0"
    return $spec
}

# Plain JSON for the Python side: dicts nest, lists of words stay strings.
proc spec::json {spec} {
    set out {}
    dict for {k v} $spec {
        if {$k in {devices bench loop pins reference}} {
            lappend out "\"$k\": [json_dict $v]"
        } else {
            lappend out "\"$k\": \"$v\""
        }
    }
    return "{[join $out {, }]}"
}

proc spec::json_dict {d} {
    set out {}
    dict for {k v} $d {
        if {[llength $v] > 1 && [llength $v] % 2 == 0 && $k ni {corners}} {
            lappend out "\"$k\": [json_dict $v]"
        } elseif {$k eq "corners"} {
            lappend out "\"$k\": \[[join [lmap c $v {string cat \" $c \"}] {, }]\]"
        } elseif {[string is double -strict $v]} {
            lappend out "\"$k\": $v"
        } else {
            lappend out "\"$k\": \"$v\""
        }
    }
    return "{[join $out {, }]}"
}

if {[info exists argv0] && [file tail $argv0] eq "spec.tcl"} {
    if {[catch {puts [spec::json [spec::load [lindex $argv 0]]]} msg]} {
        puts stderr $msg
        exit 2
    }
}
