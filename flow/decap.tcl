# The bench and the report of a MOS decoupling capacitor (spec bench kind decap;
# specification, section 5.2): its capacitance and leakage between the rails at 1.2 V, on its
# Magic-extracted layout, beside the kit's decap cells extracted by the same recipe and run
# through the same deck (flow/bench/decap_ac.sp), one ngspice thread, the kit's .spiceinit
# beside the deck.
#   tclsh flow/decap.tcl bench --netlist N --cell C --corner K --out DIR
#       DIR/bench.sp (+ bench.out) and DIR/bench.json:
#       {cell, corner, netlist, vdd_v, temp_c, freq_hz, cap_ff, leak_pa, leak_pw}
#   tclsh flow/decap.tcl report --cell C --build build/C --out reports/C.md
#       from build/C/signoff.json (our bench at every corner, our area) and
#       build/C/ref/reference.json (each kit decap's LEF area and bench): capacitance,
#       leakage, capacitance per um2 of cell area, leakage per fF, and the spec's targets,
#       each judged by flow/gates.py.
package require json
package require json::write

namespace eval decap {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable deck [file join $here bench decap_ac.sp]
}

proc decap::fail {msg} {
    puts stderr "decap: $msg"
    exit 2
}

proc decap::tool {var default} {
    expr {[info exists ::env($var)] && $::env($var) ne "" ? $::env($var) : $default}
}

proc decap::kit {} {
    if {![info exists ::env(PDK_ROOT)]} { fail "nokit: PDK_ROOT is not set (the folder holding ihp-sg13g2)" }
    set k [file join $::env(PDK_ROOT) ihp-sg13g2]
    if {![file readable [file join $k libs.tech ngspice .spiceinit]]} { fail "nokit: $k/libs.tech/ngspice/.spiceinit is missing" }
    return $k
}

proc decap::slurp {path} {
    set fh [open $path]
    set t [read $fh]
    close $fh
    return $t
}

proc decap::spit {path text} {
    file mkdir [file dirname $path]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

proc decap::rel {path} {
    variable root
    set p [file normalize $path]
    if {[string first $root/ $p] == 0} { return [string range $p [string length $root/] end] }
    return $p
}

# The pins of .subckt cell in netlist, continuation lines joined: the deck wires the cell by
# name, never by Magic's port order.
proc decap::subckt_pins {netlist cell} {
    regsub -all {\n\+} [slurp $netlist] " " text
    foreach line [split $text \n] {
        if {[string tolower [lindex $line 0]] eq ".subckt" && [lindex $line 1] eq $cell} {
            return [lmap p [lrange $line 2 end] {expr {[string match *=* $p] ? [continue] : $p}}]
        }
    }
    fail "$netlist: no .subckt $cell"
}

# A .param value of the deck (the deck states its own conditions; the JSON repeats them).
proc decap::deck_value {text pattern what} {
    if {![regexp -line $pattern $text -> v]} { fail "[rel $decap::deck]: cannot read $what" }
    return $v
}

# One cell at one corner: the deck filled in and run; the figures.
proc decap::bench {netlist cell corner out} {
    variable deck
    set conn {VDD vdd VSS 0}
    set pins [subckt_pins $netlist $cell]
    if {[lsort $pins] ne [lsort [dict keys $conn]]} {
        fail "$netlist: .subckt $cell pins {$pins}, the decap bench wires VDD and VSS only"
    }
    set dut "Xdut [join [lmap p $pins {dict get $conn $p}]] $cell"
    set text [slurp $deck]
    set lines {}
    foreach line [split $text \n] {
        # the header names the placeholders
        if {![string match {\**} $line]} {
            set line [string map [list @NETLIST@ [file normalize $netlist] @CORNER@ $corner @DUT@ $dut] $line]
        }
        lappend lines $line
    }
    set v [ngspice [join $lines \n] $out bench]
    foreach k {idd cap} {
        if {![dict exists $v $k]} { fail "$out/bench.sp: ngspice printed no $k; see bench.out" }
    }
    set vdd [deck_value $text {^\.param vdd=([\d.]+)} "vdd"]
    set res [dict create cell $cell corner $corner netlist [rel $netlist] vdd_v $vdd \
                 temp_c [deck_value $text {^\.temp ([\d.]+)} "the temperature"] \
                 freq_hz [format %g [deck_value $text {^\.param .*\mfreq=([\d.eE+]+)} "freq"]] \
                 cap_ff [format %.6g [expr {[dict get $v cap] * 1e15}]] \
                 leak_pa [format %.6g [expr {-[dict get $v idd] * 1e12}]] \
                 leak_pw [format %.6g [expr {-[dict get $v idd] * $vdd * 1e12}]]]
    spit [file join $out bench.json] "[json::write object {*}[dict map {k x} $res {
        if {[string is double -strict $x]} { set x } else { json::write string $x }
    }]]\n"
    return $res
}

# Run a deck in its own folder, the kit's .spiceinit beside it; the .meas values by name.
# A measurement ngspice could not make stops the bench.
proc decap::ngspice {text dir name} {
    if {[string first "set num_threads=1" $text] < 0} { fail "$name.sp: deck does not set num_threads=1" }
    file mkdir $dir
    file copy -force [file join [kit] libs.tech ngspice .spiceinit] [file join $dir .spiceinit]
    spit [file join $dir $name.sp] $text
    set ::env(PDK) ihp-sg13g2
    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $dir
    set rc [catch {exec [tool NGSPICE ngspice] -b $name.sp >& $name.out} msg]
    cd $here
    set log [slurp [file join $dir $name.out]]
    if {$rc} { fail "ngspice failed on [file join $dir $name.sp]: $msg; see $name.out" }
    set failed [regexp -all -inline -line {^\s*(\w+)\s*=\s*failed} $log]
    if {[llength $failed]} { fail "[file join $dir $name.sp]: measurement failed: [lindex $failed 1]" }
    set v {}
    foreach {- k x} [regexp -all -inline -line {^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$} $log] {
        dict set v [string tolower $k] $x
    }
    return $v
}

# ---------------------------------------------------------------- report
proc decap::load_json {path} {
    if {![file readable $path]} { fail "$path is missing: run `make` first" }
    return [json::json2dict [slurp $path]]
}

# A verdict of flow/gates.py (every pass/fail limit lives there): GATE applied to the args.
proc decap::gate {name args} {
    variable here
    set out [exec [tool PY python3] [file join $here gates.py] $name {*}$args]
    if {$out ni {true false}} { fail "flow/gates.py $name $args: printed '$out'" }
    return $out
}

proc decap::spec {cell} {
    variable root
    set out [exec [tool TCLSH tclsh] [file join $root flow spec.tcl] [file join $root cells $cell $cell.spec.tcl]]
    return [json::json2dict $out]
}

# The figures of one bench result, over an area (um2).
proc decap::figures {b area} {
    set c [dict get $b cap_ff]
    return [dict create cap_ff $c leak_pa [dict get $b leak_pa] leak_pw [dict get $b leak_pw] \
                c_per_um2 [expr {$c / $area}] leak_per_ff [expr {[dict get $b leak_pw] / $c}]]
}

proc decap::report {cell build out} {
    set spec [spec $cell]
    set so [load_json [file join $build signoff.json]]
    set ref [load_json [file join $build ref reference.json]]
    set r [dict get $spec reference]
    set judge [dict get $r cell]
    set kits [dict get $r cells]
    set corners [dict get $spec bench corners]
    set area [dict get $so area_um2]
    set b0 [dict get $so bench [lindex $corners 0]]
    set L {}
    lappend L "# $cell beside [join $kits { and }]" ""
    lappend L "Post-layout against post-layout: every cell extracted by the same Magic recipe (C parasitics,\
        flow/magic/extract.tcl) and run through flow/bench/decap_ac.sp at [dict get $b0 temp_c] C, VDD\
        [dict get $b0 vdd_v] V. Capacitance: the small-signal capacitance between VDD and VSS at\
        [format %g [expr {[dict get $b0 freq_hz] / 1e6}]] MHz (the imaginary part of the supply current for 1 V\
        of AC, over 2 pi f). Leakage: the supply current at DC, and VDD times it. Per area: over the cell's\
        placement area (ours its width x height, a kit cell's its LEF SIZE)." ""
    set devs {}
    dict for {dev d} [dict get $spec devices] {
        set gate [expr {[dict get $d kind] eq "nmos" ? "VDD" : "VSS"}]
        lappend devs "$dev [dict get $d kind] W=[format %.2f [dict get $spec chosen $dev]] um\
            ([dict get $d nf] finger[expr {[dict get $d nf] > 1 ? "s" : ""}]) L=[format %.2f [dict get $d l]] um, gate on $gate"
    }
    lappend L "Devices (the spec's): [join $devs {; }]." ""
    lappend L "| cell | size (um) | area (um2) |" "|---|---|---|"
    lappend L "| $cell | [format %.2f [dict get $so width_um]] x [format %.2f [dict get $so height_um]] | [format %.3f $area] |"
    foreach k $kits {
        lappend L "| $k | [dict get $ref cells $k size] | [format %.3f [dict get $ref cells $k area_um2]] |"
    }
    lappend L ""
    set names {cap_ff {{capacitance} fF %.3f} leak_pa {{leakage current} pA %.2f} leak_pw {{leakage power} pW %.2f}
               c_per_um2 {{capacitance per area} fF/um2 %.4f} leak_per_ff {{leakage per capacitance} pW/fF %.4f}}
    lappend L "| corner | figure | $cell | [join $kits { | }] |" "|[string repeat ---| [expr {3 + [llength $kits]}]]"
    set figs {}
    foreach c $corners {
        dict set figs $c $cell [figures [dict get $so bench $c] $area]
        foreach k $kits { dict set figs $c $k [figures [dict get $ref cells $k bench $c] [dict get $ref cells $k area_um2]] }
        dict for {key d} $names {
            lassign $d label unit fmt
            lappend L "| $c | $label ($unit) | [join [lmap x [concat [list $cell] $kits] {format $fmt [dict get $figs $c $x $key]}] { | }] |"
        }
    }
    lappend L ""
    set minr [dict get $r min_ratio c_per_um2]
    set maxr [dict get $r max_ratio leak_per_ff]
    lappend L "Targets (the spec's reference), against $judge at every corner:" ""
    lappend L "| corner | target | $cell | $judge | ratio | met |" "|---|---|---|---|---|---|"
    foreach c $corners {
        set o [dict get $figs $c $cell]
        set k [dict get $figs $c $judge]
        foreach {key lim gatename sense} [list c_per_um2 $minr ratio_at_least >= leak_per_ff $maxr ratio_ok <=] {
            lassign [dict get $names $key] label unit fmt
            set ok [gate $gatename [dict get $o $key] [dict get $k $key] $lim]
            lappend L "| $c | $label ($unit) $sense [format %.2f $lim] x | [format $fmt [dict get $o $key]] |\
                [format $fmt [dict get $k $key]] | [format %.3f [expr {[dict get $o $key] / [dict get $k $key]}]] |\
                [expr {$ok ? "yes" : "no"}] |"
        }
    }
    lappend L ""
    set lvs [expr {[dict get $so lvs match] ? "match" : "MISMATCH"}]
    lappend L "Sign-off: DRC alone [expr {[dict get $so drc clean] ? "clean" : "VIOLATIONS"}], DRC abutted\
        [expr {[dict get $so drc_abut clean] ? "clean" : "VIOLATIONS"}], LVS $lvs (alone and as an instance bound by position)."
    spit $out "[join $L \n]\n"
}

proc decap::main {argv} {
    set cmd [lindex $argv 0]
    set opts {}
    foreach {k v} [lrange $argv 1 end] {
        if {![string match --* $k] || $v eq ""} { fail "usage: flow/decap.tcl bench|report --OPTION VALUE ..." }
        dict set opts [string range $k 2 end] $v
    }
    proc opt {opts k} {
        if {![dict exists $opts $k]} { fail "missing --$k" }
        return [dict get $opts $k]
    }
    switch -- $cmd {
        bench {
            set r [bench [opt $opts netlist] [opt $opts cell] [opt $opts corner] [opt $opts out]]
            puts [json::write object cap_ff [dict get $r cap_ff] leak_pw [dict get $r leak_pw]]
        }
        report { report [opt $opts cell] [opt $opts build] [opt $opts out] }
        default { fail "unknown command '$cmd' (bench, report)" }
    }
}

decap::main $argv
