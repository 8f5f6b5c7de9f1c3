# Read and check a synthesized block's spec (block/NAME.spec.tcl, e.g. block/thr_encoder.spec.tcl);
# write its SDC.
#   tclsh flow/synth/synth_spec.tcl block/thr_encoder.spec.tcl          the spec as JSON
#   tclsh flow/synth/synth_spec.tcl block/thr_encoder.spec.tcl sdc      the SDC
#   tclsh flow/synth/synth_spec.tcl block/thr_encoder.spec.tcl runs     the run names
# or `source flow/synth/synth_spec.tcl; set spec [sspec::load PATH]` from Tcl. Errors name the
# file, the line and the field (flow/spec.tcl's spec::need and spec::where).
source [file join [file dirname [file normalize [info script]]] .. spec.tcl]

namespace eval sspec {
    variable roots {FLOW_HOME PDK_ROOT}
}

proc sspec::pos {spec field unit} {
    spec::need $spec $field {[spec::isnum $v] && $v > 0} "must be a positive number ($unit)"
}

proc sspec::name {spec field what} {
    spec::need $spec $field {[regexp {^[A-Za-z_]\w*$} $v]} $what
}

proc sspec::load {file} {
    variable roots
    set spec::path $file
    if {![file readable $file]} { error "$file: spec file not readable" }
    set fh [open $file]
    set spec::lines [split [read $fh] \n]
    close $fh
    set spec {}
    if {[catch {source $file} msg opts]} {
        error "$file:[dict get $opts -errorline]: $msg"
    }
    set block [name $spec block "must name the block"]
    if {$block ne [file rootname [file rootname [file tail $file]]]} {
        error "[spec::where block]: field block = '$block' does not match the file name"
    }
    spec::need $spec rtl {[regexp {^block/[^/]+\.v$} $v]} "must be block/NAME.v"
    # synthesis
    spec::need $spec synth.liberty {[regexp {^lib/[^/]+_tt_[^/]*\.lib$} $v]} \
        "must be lib/NAME_tt_*.lib (the typical Liberty)"
    spec::need $spec synth.dont_use {[llength $v] > 0} "must list the cells ABC leaves alone"
    foreach t {tiehi tielo} {
        spec::need $spec synth.$t {[llength $v] == 2} "must be {cell pin}"
    }
    spec::need $spec synth.buffer {[llength $v] == 3} "must be {cell input output}"
    foreach t {tiehi tielo} {
        set c [lindex [dict get $spec synth $t] 0]
        if {$c ni [dict get $spec synth dont_use]} {
            error "[spec::where synth.$t]: field synth.$t = '[dict get $spec synth $t]': $c must be in synth.dont_use\
                (a tie reaches the netlist through hilomap only)"
        }
    }
    spec::need $spec synth.min_cells {[string is integer -strict $v] && $v > 0} "must be a whole number > 0"
    # placement runs
    spec::need $spec runs {[llength $v] % 2 == 0 && [llength $v] > 0} "must be a dict of runs"
    dict for {run d} [dict get $spec runs] {
        if {![regexp {^[A-Za-z_]\w*$} $run]} {
            error "[spec::where runs.$run]: field runs.$run: a run's name is a folder name (letters, digits, _)"
        }
        set u [spec::need $spec runs.$run.utilisation {[spec::isnum $v] && $v > 0 && $v < 1} \
            "must be a fraction between 0 and 1"]
        spec::need $spec runs.$run.place_density "\[spec::isnum \$v\] && \$v > $u && \$v <= 1" \
            "must be above the run's utilisation ($u) and at most 1"
    }
    foreach f {margin_sites margin_rows strap_pitch_sites strap_offset_sites} {
        spec::need $spec floorplan.$f {[string is integer -strict $v] && $v >= 1} "must be a whole number >= 1"
    }
    spec::need $spec fillers {[llength $v] > 0} "must list the filler cells, widest first"
    spec::need $spec tap {[regexp {^[A-Za-z_]\w*$} $v]} "must name the tap cell"
    # timing
    name $spec clock.name "must be a clock name"
    pos $spec clock.period_ns ns
    foreach side {input output} {
        spec::need $spec $side.ports {[regexp {^[A-Za-z_][\w\[\]*]*$} $v]} "must be a get_ports pattern of the block's ports"
    }
    spec::need $spec supplies {[llength $v] > 0} "must list the routed netlist's supply ports"
    spec::need $spec input.delay_ns {[spec::isnum $v] && $v >= 0} "must be a number >= 0 (ns)"
    pos $spec input.transition_ps ps
    spec::need $spec output.delay_ns {[spec::isnum $v] && $v >= 0} "must be a number >= 0 (ns)"
    pos $spec output.load_ff fF
    foreach when {early late} {
        foreach kind {cell net} {
            # a derate is a factor near 1: below 0.5 or above 2 is a typo, not a margin
            spec::need $spec derate.$when.$kind {[spec::isnum $v] && $v >= 0.5 && $v <= 2.0} \
                "must be a factor from 0.5 to 2"
        }
    }
    pos $spec limits.max_transition_ns ns
    pos $spec limits.max_capacitance_pf pF
    spec::need $spec rc {[llength $v] % 2 == 0 && [llength $v] > 0} "must be a dict of RC sets"
    dict for {n d} [dict get $spec rc] {
        spec::need $spec rc.$n.root "\$v in {$roots}" "must be one of: $roots"
        spec::need $spec rc.$n.file {[string length $v] > 0 && [file pathtype $v] eq "relative"} \
            "must be a file under the root"
        spec::need $spec rc.$n.model_index {[string is integer -strict $v] && $v >= 0} "must be a whole number >= 0"
    }
    # one corner, the typical: the Liberty ABC mapped onto, with an RC set of field rc
    spec::need $spec corners {[dict size $v] == 1 && [dict exists $v tt]} "must hold the one corner tt"
    spec::need $spec corners.tt.liberty "\$v eq {[dict get $spec synth liberty]}" \
        "must be the Liberty of field synth.liberty"
    spec::need $spec corners.tt.rc "\[dict exists {[dict get $spec rc]} \$v\]" \
        "must name an RC set of field rc ([dict keys [dict get $spec rc]])"
    return $spec
}

proc sspec::json {spec} {
    set s json::write::string
    set strs {x {json::write array {*}[lmap e $x {json::write::string $e}]}}
    set sy [dict get $spec synth]
    set o [list block [$s [dict get $spec block]] rtl [$s [dict get $spec rtl]]]
    lappend o synth [json::write object liberty [$s [dict get $sy liberty]] \
        dont_use [apply $strs [dict get $sy dont_use]] tiehi [apply $strs [dict get $sy tiehi]] \
        tielo [apply $strs [dict get $sy tielo]] buffer [apply $strs [dict get $sy buffer]] \
        min_cells [dict get $sy min_cells]]
    lappend o runs [json::write object {*}[dict map {r d} [dict get $spec runs] {json::write object {*}$d}]]
    lappend o floorplan [json::write object {*}[dict get $spec floorplan]]
    lappend o fillers [apply $strs [dict get $spec fillers]] tap [$s [dict get $spec tap]]
    lappend o clock [json::write object name [$s [dict get $spec clock name]] period_ns [dict get $spec clock period_ns]]
    foreach side {input output} {
        lappend o $side [json::write object {*}[dict map {k v} [dict get $spec $side] {
            expr {[spec::isnum $v] ? $v : [$s $v]}
        }]]
    }
    lappend o supplies [apply $strs [dict get $spec supplies]]
    lappend o derate [json::write object {*}[dict map {w d} [dict get $spec derate] {json::write object {*}$d}]]
    lappend o limits [json::write object {*}[dict get $spec limits]]
    lappend o rc [json::write object {*}[dict map {n d} [dict get $spec rc] {
        json::write object root [$s [dict get $d root]] file [$s [dict get $d file]] model_index [dict get $d model_index]
    }]]
    lappend o corners [json::write object {*}[dict map {c d} [dict get $spec corners] {
        json::write object {*}[dict map {k v} $d {$s $v}]
    }]]
    return [json::write object {*}$o]
}

# A number in the SDC's units (ns, pF): a spec value times a unit factor, shortest form.
proc sspec::num {v {scale 1.0}} {
    return [format %.12g [expr {$v * $scale}]]
}

# The SDC. Units: the Liberty's (time_unit 1ns, capacitive_load_unit 1pF), which OpenSTA
# takes from the first Liberty it reads. Every input port of input.ports alike, and every
# output port of output.ports.
proc sspec::sdc {spec} {
    set clk [dict get $spec clock name]
    set in [dict get $spec input ports]
    set out [dict get $spec output ports]
    set L [list "# [dict get $spec block]: written from $spec::path by flow/synth/synth_spec.tcl; do not edit." \
        "# Units: ns, pF (the Liberty's)." \
        "create_clock -name $clk -period [num [dict get $spec clock period_ns]]" \
        "set_input_delay [num [dict get $spec input delay_ns]] -clock $clk \[get_ports {$in}\]" \
        "set_input_transition [num [dict get $spec input transition_ps] 1e-3] \[get_ports {$in}\]" \
        "set_output_delay [num [dict get $spec output delay_ns]] -clock $clk \[get_ports {$out}\]" \
        "set_load [num [dict get $spec output load_ff] 1e-3] \[get_ports {$out}\]"]
    foreach when {early late} {
        foreach kind {cell net} {
            lappend L "set_timing_derate -$when -${kind}_delay [num [dict get $spec derate $when $kind]]"
        }
    }
    lappend L "set_max_transition [num [dict get $spec limits max_transition_ns]] \[current_design\]" \
        "set_max_capacitance [num [dict get $spec limits max_capacitance_pf]] \[current_design\]"
    return [join $L \n]
}

if {[info exists argv0] && [file tail $argv0] eq "synth_spec.tcl"} {
    if {[catch {
        set spec [sspec::load [lindex $argv 0]]
        switch -- [lindex $argv 1] {
            "" { puts [sspec::json $spec] }
            sdc { puts [sspec::sdc $spec] }
            runs { puts [dict keys [dict get $spec runs]] }
            default { error "synth_spec.tcl: unknown output '[lindex $argv 1]' (none for JSON, sdc or runs)" }
        }
    } msg]} {
        puts stderr $msg
        exit 2
    }
}
