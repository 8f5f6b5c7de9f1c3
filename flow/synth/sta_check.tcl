# What OpenSTA applied to a synthesized block, read from its own report (flow/synth/sta.tcl),
# against the block's spec: the SDC's clock, input and output delays, input transitions and
# loads on every port, the derates and limits, and the corner's Liberty and RC set. A check of
# the flow (flow/synth/synth_block.tcl stops on any difference), which the tests also run on
# copies of the SDC with a value changed.
#   tclsh flow/synth/sta_check.tcl SPEC REPORT      the differences as JSON, [] when none
# or `source flow/synth/sta_check.tcl` and call stachk::compare from Tcl.
package require json::write
source [file join [file dirname [file normalize [info script]]] synth_spec.tcl]

namespace eval stachk {
    variable num {-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?}
    # the last digit STA prints (its -digits 6): 1e-6 ns, 1e-6 pF
    variable digits 6
}

# The report's sections, by the name on their `### NAME` line.
proc stachk::sections {text} {
    set out [dict create]
    set name ""
    foreach ln [split $text \n] {
        if {[regexp {^### (\S+)$} $ln -> n]} {
            set name $n
            dict set out $name {}
        } elseif {$name ne ""} {
            dict lappend out $name $ln
        }
    }
    return [dict map {k v} $out {join $v \n}]
}

# A port or pin name of a get_ports/get_clocks argument: {t[0]} or t[0] or {vclk}.
proc stachk::obj {ln kind} {
    if {[regexp "\\\[$kind \\{(\[^\}\]+)\\}\\\]" $ln -> n]} { return $n }
    if {[regexp "\\\[$kind (\\S+)\\\]" $ln -> n]} { return $n }
    return ""
}

# OpenSTA's write_sdc: clocks, per-port input and output delays (with their clock), input
# transitions and loads, derates (a line without a type sets cell and net delays; a factor
# not written is 1.0; a factor for one edge or path kind only is no single factor: NaN),
# limits. A port constrained by a line with -rise, -fall, -min or -max gets NaN (the spec
# states one value for every edge).
proc stachk::write_sdc {text} {
    variable num
    set d [dict create clocks {} input_delay {} input_clock {} output_delay {} output_clock {} \
        input_transition {} load {} max_transition "" max_capacitance ""]
    set written [dict create]
    foreach ln [split $text \n] {
        set f [regexp -all -inline {\S+} $ln]
        if {![llength $f] || [string match #* [lindex $f 0]]} { continue }
        set cmd [lindex $f 0]
        set value ""
        foreach x [lrange $f 1 end] {
            if {[regexp "^$num\$" $x]} { set value $x; break }
        }
        set split [expr {[lsearch -regexp $f {^-(rise|fall|min|max)$}] >= 0}]
        if {$split} { set value NaN }
        switch -- $cmd {
            create_clock {
                dict set d clocks [lindex $f [expr {[lsearch $f -name] + 1}]] \
                    [lindex $f [expr {[lsearch $f -period] + 1}]]
            }
            set_input_delay - set_output_delay {
                set side [expr {$cmd eq "set_input_delay" ? "input" : "output"}]
                set port [obj $ln get_ports]
                dict set d ${side}_delay $port $value
                dict set d ${side}_clock $port [obj $ln get_clocks]
            }
            set_input_transition { dict set d input_transition [obj $ln get_ports] $value }
            set_load { dict set d load [obj $ln get_ports] $value }
            set_timing_derate {
                set when [expr {"-early" in $f ? "early" : "late"}]
                set kinds {}
                if {"-cell_delay" in $f} { lappend kinds cell }
                if {"-net_delay" in $f} { lappend kinds net }
                if {![llength $kinds] && "-cell_check" ni $f} { set kinds {cell net} }
                set v [expr {[lsearch -regexp $f {^-(rise|fall|clock|data)$}] >= 0 ? "NaN" : [lindex $f end]}]
                foreach k $kinds { dict lappend written $when.$k $v }
            }
            set_max_transition { dict set d max_transition $value }
            set_max_capacitance { dict set d max_capacitance $value }
        }
    }
    foreach w {early late} {
        foreach k {cell net} {
            dict set d derate $w.$k [expr {[dict exists $written $w.$k] ? [lsort -unique [dict get $written $w.$k]] : 1.0}]
        }
    }
    return $d
}

# The worst path of report_checks -format full_clock_expanded: start and end points, the
# launch and capture clock edges, the external delays, the start point's slew, the arrival
# and the slack.
proc stachk::path {text} {
    variable num
    if {![regexp {Startpoint: (\S+)} $text -> start] || ![regexp {Endpoint: (\S+)} $text -> end]} {
        error "sta_check: no path in the report"
    }
    set p [dict create start $start end $end edges {}]
    foreach ln [split $text \n] {
        if {[regexp "^\\s*(?:$num\\s+)?($num)\\s+($num)\\s+clock (\\S+) \\((rise|fall) edge\\)\\s*\$" $ln -> incr t clk]} {
            dict lappend p edges [list $clk $t]
        } elseif {[regexp "^\\s*($num)\\s+($num)\\s+(?:\[\\^v\]\\s+)?(input|output) external delay\\s*\$" $ln -> incr t side]} {
            dict set p $side $incr
        } elseif {[regexp "^\\s*($num)?\\s+($num)\\s+($num)\\s+($num)\\s+(\[\\^v\])\\s+(\\S+)\\s+\\((\\S+)\\)\\s*\$" \
                $ln -> cap slew incr t edge pin cell]} {
            if {![dict exists $p start_slew] && $pin eq $start} { dict set p start_slew $slew }
        } elseif {[regexp "^\\s*($num)\\s+data arrival time\\s*\$" $ln -> t] && ![dict exists $p arrival]} {
            dict set p arrival $t
        } elseif {[regexp "^\\s*($num)\\s+slack \\((MET|VIOLATED)\\)" $ln -> s]} {
            dict set p slack $s
        }
    }
    foreach k {input output start_slew arrival slack} {
        if {![dict exists $p $k]} { error "sta_check: the worst path has no $k" }
    }
    if {[llength [dict get $p edges]] != 2} { error "sta_check: the worst path has not both clock edges" }
    lassign [dict get $p edges] launch capture
    dict set p clock [lindex $capture 0]
    dict set p period [expr {[lindex $capture 1] - [lindex $launch 1]}]
    # the block's own delay: the arrival less the launch edge and the input delay
    dict set p delay [expr {[dict get $p arrival] - [lindex $launch 1] - [dict get $p input]}]
    # the output external delay is printed as its negative on the required side
    dict set p output [expr {-[dict get $p output]}]
    return $p
}

# Everything the comparison reads, from the report text.
proc stachk::parse {text} {
    variable num
    set s [sections $text]
    foreach k {scene liberty spef ports parasitic_annotation worst_path limits limit_violations write_sdc} {
        if {![dict exists $s $k]} { error "sta_check: the report has no section $k" }
    }
    set r [dict create scenes [regexp -all -inline -line {^scene (\S+)} [dict get $s scene]]]
    dict set r scenes [lmap {- n} [dict get $r scenes] {set n}]
    dict set r liberty [lmap {- n f} [regexp -all -inline -line {^liberty (\S+) (\S+)} [dict get $s liberty]] {list $n $f}]
    dict set r spef [lmap {- n} [regexp -all -inline -line {^spef (\S+)} [dict get $s spef]] {set n}]
    dict set r inputs [lmap {- n} [regexp -all -inline -line {^input (\S+)} [dict get $s ports]] {set n}]
    dict set r outputs [lmap {- n} [regexp -all -inline -line {^output (\S+)} [dict get $s ports]] {set n}]
    # the drivers without parasitics, by name (the supply nets are none of STA's)
    if {![regexp {Found (\d+) unannotated drivers\.\n((?:[ \t]+\S+\n?)*)} [dict get $s parasitic_annotation] -> un names]} {
        error "sta_check: no count of unannotated drivers"
    }
    set names [regexp -all -inline {\S+} $names]
    if {[llength $names] != $un} { error "sta_check: $un unannotated drivers, [llength $names] named" }
    dict set r unannotated [lmap n $names {expr {$n in {VDD VSS} ? [continue] : $n}}]
    dict set r path [path [dict get $s worst_path]]
    foreach {kind key} {{max slew} max_transition {max capacitance} max_capacitance} {
        dict set r limit_$key [expr {[regexp -line "^$kind\\s+($num)\\s*\$" [dict get $s limits] -> v] ? $v : ""}]
    }
    dict set r limit_violations [regexp -all {\(VIOLATED\)} [dict get $s limit_violations]]
    dict set r sdc [write_sdc [dict get $s write_sdc]]
    return $r
}

# What STA applied, keyed as the spec's fields (ns, pF; the spec's ps and fF converted): per
# field the list of every value read, from the path, from the limits report and from
# write_sdc (one per port where the spec's value is every port's). A port without a value
# gives "" (never equal to a number).
proc stachk::get {d k} {
    expr {[dict exists $d $k] ? [dict get $d $k] : ""}
}

proc stachk::applied {r spec} {
    set sdc [dict get $r sdc]
    set p [dict get $r path]
    set ms {x {expr {$x eq "" || $x eq "NaN" ? $x : $x * 1e3}}}
    set a [dict create]
    dict set a clock.period_ns [list [dict get $p period] [get [dict get $sdc clocks] [dict get $spec clock name]]]
    dict set a input.delay_ns [concat [list [dict get $p input]] \
        [lmap q [dict get $r inputs] {get [dict get $sdc input_delay] $q}]]
    dict set a input.transition_ps [concat [list [apply $ms [dict get $p start_slew]]] \
        [lmap q [dict get $r inputs] {apply $ms [get [dict get $sdc input_transition] $q]}]]
    dict set a output.delay_ns [concat [list [dict get $p output]] \
        [lmap q [dict get $r outputs] {get [dict get $sdc output_delay] $q}]]
    dict set a output.load_ff [lmap q [dict get $r outputs] {apply $ms [get [dict get $sdc load] $q]}]
    foreach w {early late} {
        foreach k {cell net} {
            dict set a derate.$w.$k [dict get $sdc derate $w.$k]
        }
    }
    dict set a limits.max_transition_ns [list [dict get $r limit_max_transition] [dict get $sdc max_transition]]
    dict set a limits.max_capacitance_pf [list [dict get $r limit_max_capacitance] [dict get $sdc max_capacitance]]
    return $a
}

# A get_ports pattern against a port name: * any characters, every other character itself
# (brackets are a bus's, not a character class).
proc stachk::matches {pattern name} {
    set re [join [lmap part [split $pattern *] {regsub -all {[][\\.^$+?(){}|]} $part {\\&}}] .*]
    return [regexp "^$re\$" $name]
}

proc stachk::spec_values {spec} {
    set v [dict create clock.period_ns [dict get $spec clock period_ns] \
        input.delay_ns [dict get $spec input delay_ns] input.transition_ps [dict get $spec input transition_ps] \
        output.delay_ns [dict get $spec output delay_ns] output.load_ff [dict get $spec output load_ff] \
        limits.max_transition_ns [dict get $spec limits max_transition_ns] \
        limits.max_capacitance_pf [dict get $spec limits max_capacitance_pf]]
    foreach w {early late} {
        foreach k {cell net} {
            dict set v derate.$w.$k [dict get $spec derate $w $k]
        }
    }
    return $v
}

# A value STA applied equals the spec's when within half the last digit STA prints (the
# rule of flow/gates.py same_value); a ps or fF field is ns or pF x 1e3.
proc stachk::same {applied want field} {
    variable digits
    if {![string is double -strict $applied] || $applied eq "NaN"} { return 0 }
    set res [expr {10.0 ** -$digits * ([regexp {_(ps|ff)$} $field] ? 1e3 : 1.0)}]
    return [expr {abs($applied - $want) <= $res / 2.0}]
}

# Every field where what STA applied differs from the spec: a list of {field spec applied};
# then the clock every port's delay refers to, and the corner: the one scene, the one Liberty
# read (its file: the spec's), the SPEF of the corner's RC set with every driver annotated.
proc stachk::compare {r spec root} {
    set bad {}
    # the signal ports: every port but the supplies, each of its side's pattern
    foreach side {input output} {
        set ports [lmap q [dict get $r ${side}s] {expr {$q in [dict get $spec supplies] ? [continue] : $q}}]
        set off [lmap q $ports {expr {[matches [dict get $spec $side ports] $q] ? [continue] : $q}}]
        if {![llength $ports] || [llength $off]} {
            lappend bad [list $side.ports [dict get $spec $side ports] $off]
        }
        dict set r ${side}s $ports
    }
    set want [spec_values $spec]
    dict for {field got} [applied $r $spec] {
        set ok [expr {[llength $got] > 0}]
        foreach g $got {
            if {![same $g [dict get $want $field] $field]} { set ok 0 }
        }
        if {!$ok} { lappend bad [list $field [dict get $want $field] $got] }
    }
    set clk [dict get $spec clock name]
    set sdc [dict get $r sdc]
    set clocks [concat [dict keys [dict get $sdc clocks]] [dict values [dict get $sdc input_clock]] \
        [dict values [dict get $sdc output_clock]] [list [dict get $r path clock]]]
    if {[lsort -unique $clocks] ne [list $clk]} { lappend bad [list clock.name $clk [lsort -unique $clocks]] }
    if {[dict get $r scenes] ne {tt}} { lappend bad [list corners (scene) tt [dict get $r scenes]] }
    set lib [file normalize [file join $root build fresh [dict get $spec corners tt liberty]]]
    set files [lmap x [dict get $r liberty] {file normalize [lindex $x 1]}]
    if {$files ne [list $lib]} { lappend bad [list corners.tt.liberty [dict get $spec corners tt liberty] $files] }
    if {[dict get $r spef] ne [list [dict get $spec corners tt rc]]} {
        lappend bad [list corners.tt.rc [dict get $spec corners tt rc] [dict get $r spef]]
    }
    if {[llength [dict get $r unannotated]]} {
        lappend bad [list "corners.tt.rc (unannotated drivers)" {} [dict get $r unannotated]]
    }
    return $bad
}

proc stachk::json {bad} {
    set s json::write::string
    return [json::write array {*}[lmap b $bad {
        json::write object field [$s [lindex $b 0]] spec [$s [lindex $b 1]] applied [$s [lindex $b 2]]
    }]]
}

if {[info exists argv0] && [file tail $argv0] eq "sta_check.tcl"} {
    if {[catch {
        lassign $argv spec_file report
        set spec [sspec::load $spec_file]
        set fh [open $report]
        set text [read $fh]
        close $fh
        puts [stachk::json [stachk::compare [stachk::parse $text] $spec [pwd]]]
    } msg]} {
        puts stderr $msg
        exit 2
    }
}
