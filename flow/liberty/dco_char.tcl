# Liberty characterization of a DCO delay stage (spec bench kind dco; specification, sections
# 5.1 and 7): the IN->OUT arc at every trim code, on the cell's Magic-extracted netlist, one
# ngspice run per table point holding one transient per code (one thread each, the kit's
# .spiceinit beside each deck).
#   tclsh flow/liberty/dco_char.tcl run --cell C --out DIR [--jobs J] [--spec FILE] [--build DIR]
#                                       [--netlist FILE] [--corners FILE]
#       every corner of flow/liberty/corners.tcl (or FILE, of its form): DIR/<corner>.json, the shape
#       flow/liberty/char.py merge reads ({"lib": the library's attributes, "cell": the cell's
#       entry}; the entry carries its Liberty cell group, its header paragraph and its
#       voltage_map, which the merge splices in), and DIR/char_time.json. Runs in
#       DIR/<corner>/...; J at once (default: THR_JOBS, else 1).
#       --spec: the spec (default cells/C/C.spec.tcl); --build: the signed-off cell's folder
#       (default build/C: signoff.json, extract/C.spice); --netlist: another netlist of the
#       same subcircuit (default BUILD/extract/C.spice)
# What is measured, and how, is the paragraph `header` below (it goes into the Liberty file).
# Table indices: those of the spec's kit reference cell in the kit Liberty of corners.tcl, as
# flow/liberty/char.py takes them (its first cell_rise table's range and number of points,
# spaced geometrically, 4 significant digits), so the stage shares the inverters' templates.
package require json
package require json::write

namespace eval dcochar {
    variable here [file dirname [file normalize [info script]]]
    variable flow [file dirname $here]
    variable root [file dirname $flow]
    variable arc_deck [file join $here dco_arc.sp]
    variable leak_deck [file join $here dco_leak.sp]
    variable tcap_deck [file join $here dco_tcap.sp]
    # Each half period of an arc run: TPER_BASE + two input ramps + TPER_LOAD x load / the
    # largest table load (ns). Code 0 at the largest load and slew, mos_ss, settles within
    # 2 mV of the rail in it; every run checks its output settled (SETTLE_FRAC of VDD).
    variable TPER_BASE 0.2
    variable TPER_LOAD 12.0
    variable SETTLE_FRAC 0.01
    # The transient step (ngspice's largest step too), ns: a floor of the output's 20-80 % time
    # (EDGE_BASE + EDGE_PER_PF x load + EDGE_RAMP x ramp; below the fastest code's at every
    # table point, mos_tt) over STEP_DIV, at least STEP_MIN. The input ramp's corners are
    # ngspice breakpoints, so a fast ramp into a large load needs no small step over the whole
    # run: at 18.6 ps and 0.3 pF (code 0, mos_tt) a 15 ps step moved the delays by 1 ps (0.15 %)
    # from a 1.55 ps step's, in a quarter of the time. Measured on the schematic at mos_tt,
    # codes 0 and 7, table corners and a middle point: every delay and transition within 0.3 ps
    # and 0.5 % of a 0.25 ps step's.
    variable STEP_DIV 20.0
    variable STEP_MIN 0.0005
    variable EDGE_BASE 0.005
    variable EDGE_PER_PF 1.0
    variable EDGE_RAMP 0.05
    # ngspice 45 now and then stops with "Timestep too small" as a step lands a hair before a
    # breakpoint; the same deck at a smaller step runs through (flow/liberty/char.py's retries).
    # In an arc run only the codes whose transient stopped are run again.
    variable STEP_RETRIES {1.0 0.8 0.64}
    # max_capacitance: secant steps from the two largest table loads, stopping within
    # MAXCAP_TOL of max_transition, at most MAXCAP_RUNS runs (char.py's).
    variable MAXCAP_TOL 0.002
    variable MAXCAP_RUNS 8
    # The trim pins' capacitance run: ramps this far apart (ns), at this step (ns).
    variable TCAP_WIN 1.0
    variable TCAP_STEP 0.0005
    # In a leakage run OUT must be within this fraction of VDD of !IN.
    variable LEVEL_FRAC 0.1
    # the pool
    variable queue {}
    variable running 0
    variable maxjobs 1
    variable pending 0
    variable failure ""
    variable runs 0
    variable retries 0
}
source [file join $dcochar::flow spec.tcl]

proc dcochar::tool {var default} {
    expr {[info exists ::env($var)] && $::env($var) ne "" ? $::env($var) : $default}
}

proc dcochar::kit {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "nokit: PDK_ROOT is not set (expected a folder holding ihp-sg13g2)"
    }
    set k [file join $::env(PDK_ROOT) ihp-sg13g2]
    if {![file readable [file join $k libs.tech ngspice .spiceinit]]} {
        error "nokit: $k/libs.tech/ngspice/.spiceinit is missing"
    }
    return $k
}

proc dcochar::slurp {path} {
    set fh [open $path]
    set t [read $fh]
    close $fh
    return $t
}

proc dcochar::spit {path text} {
    file mkdir [file dirname $path]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

proc dcochar::rel {path} {
    variable root
    set p [file normalize $path]
    if {[string first $root/ $p] == 0} { return [string range $p [string length $root/] end] }
    return $p
}

# Liberty's number format (6 significant digits), as char.py's num().
proc dcochar::num {v} { format %.6g $v }

# ---------------------------------------------------------------- inputs
# flow/liberty/corners.tcl: {name kit_lib corners {c {mos vdd temp lib}}}, checked as char.py does.
proc dcochar::corners {path} {
    set where [rel $path]
    if {[catch {
        set liberty {}
        namespace eval ::dcochar::cfg [list set liberty {}]
        namespace eval ::dcochar::cfg [list source $path]
        set liberty [set ::dcochar::cfg::liberty]
    } msg]} { error "$where: $msg" }
    foreach k {name kit_lib corners} {
        if {![dict exists $liberty $k] || [dict get $liberty $k] eq ""} { error "$where: field $k is missing" }
    }
    set out {}
    dict for {c d} [dict get $liberty corners] {
        if {[llength $d] % 2} { error "$where: field corners.$c = '$d': must be mos M vdd V temp T" }
        foreach k {mos vdd temp} {
            if {![dict exists $d $k]} { error "$where: field corners.$c.$k is missing" }
        }
        if {[dict get $d mos] ni $spec::corners} {
            error "$where: field corners.$c.mos: unknown corner '[dict get $d mos]' (known: $spec::corners)"
        }
        foreach k {vdd temp} {
            if {![string is double -strict [dict get $d $k]]} { error "$where: field corners.$c.$k = '[dict get $d $k]': must be a number" }
        }
        if {[dict get $d vdd] <= 0} { error "$where: field corners.$c.vdd = [dict get $d vdd]: must be positive" }
        set vdd [expr {double([dict get $d vdd])}]
        set temp [expr {double([dict get $d temp])}]
        set lib [format "%s_%s_%sV_%sC" [dict get $liberty name] $c [string map {. p} [format %.2f $vdd]] [string map {- m} [format %g $temp]]]
        dict set out $c [dict create mos [dict get $d mos] vdd $vdd temp $temp lib $lib]
    }
    if {![dict size $out]} { error "$where: field corners is missing or empty" }
    return [dict create name [dict get $liberty name] kit_lib [dict get $liberty kit_lib] corners $out]
}

# index_1 and index_2 of the first cell_rise table of the kit cell, and the file's
# default_max_transition.
proc dcochar::kit_tables {path cell} {
    set text [slurp $path]
    if {![regexp -line -- {^\s*default_max_transition : ([-0-9.eE+]+);} $text -> maxtr]} {
        error "kit Liberty [file tail $path]: no default_max_transition"
    }
    set start [string first "cell ($cell) \{" $text]
    if {$start < 0} { error "kit Liberty [file tail $path]: the kit Liberty has no cell $cell" }
    set body [string range $text $start end]
    set next [string first "\n  cell (" $body 10]
    if {$next > 0} { set body [string range $body 0 $next] }
    if {![regexp {cell_rise \(\w+\) \{\s*index_1 \("([^"]+)"\);\s*index_2 \("([^"]+)"\);} $body -> i1 i2]} {
        error "kit Liberty [file tail $path]: kit cell $cell has no cell_rise table with index_1 and index_2"
    }
    return [list [lmap x [split $i1 ,] {expr {double([string trim $x])}}] \
                 [lmap x [split $i2 ,] {expr {double([string trim $x])}}] [expr {double($maxtr)}]]
}

# n points from first to last (both exact), each the same ratio above the one before, to
# 4 significant digits: char.py's geometric().
proc dcochar::geometric {first last n} {
    set out [list $first]
    for {set k 1} {$k < $n - 1} {incr k} {
        lappend out [expr {double([format %.4g [expr {$first * pow($last / $first, double($k) / ($n - 1))}]])}]
    }
    lappend out $last
    return $out
}

proc dcochar::subckt_pins {netlist cell} {
    if {![file readable $netlist]} { error "$netlist is missing: sign $cell off first" }
    regsub -all {\n\+} [slurp $netlist] " " text
    foreach line [split $text \n] {
        if {[string tolower [lindex $line 0]] eq ".subckt" && [lindex $line 1] eq $cell} {
            return [lmap p [lrange $line 2 end] {expr {[string match *=* $p] ? [continue] : $p}}]
        }
    }
    error "$netlist: no .subckt $cell"
}

# The cell instance, every .subckt pin connected by name through conn.
proc dcochar::instance {netlist cell pins conn} {
    set nets {}
    foreach p $pins {
        if {![dict exists $conn $p]} { error "$netlist: .subckt $cell pin $p has no connection" }
        lappend nets [dict get $conn $p]
    }
    foreach p [dict keys $conn] {
        if {$p ni $pins} { error "$netlist: .subckt $cell has no pin $p (its pins: $pins)" }
    }
    return "Xdut [join $nets] $cell"
}

# The spec's roles: IN, OUT, the trim pins (T0 first), the analog supply VDDA, the other
# power pins (the NWell's: VDD), the ground pins.
proc dcochar::roles {spec} {
    set r [dict create in IN out OUT trims [spec::trim_pins $spec] supply VDDA bias {} ground {}]
    dict for {p d} [dict get $spec pins] {
        lassign $d dir use
        if {$use eq "power" && $p ne "VDDA"} { dict lappend r bias $p }
        if {$use eq "ground"} { dict lappend r ground $p }
    }
    if {[llength [dict get $r ground]] != 1 || [llength [dict get $r bias]] != 1} {
        error "[dict get $spec cell]: a DCO stage has VDDA, one other power pin (the NWell's) and one ground pin"
    }
    return $r
}

# Liberty `when` and `sdf_cond` of a code (MSB first), and the connection of each trim pin.
proc dcochar::code_when {trims code} {
    set w {}
    for {set k [expr {[llength $trims] - 1}]} {$k >= 0} {incr k -1} {
        lappend w [expr {($code >> $k) & 1 ? "" : "!"}][lindex $trims $k]
    }
    return [join $w &]
}

proc dcochar::code_sdf {trims code} {
    set w {}
    for {set k [expr {[llength $trims] - 1}]} {$k >= 0} {incr k -1} {
        lappend w "[lindex $trims $k] == 1'b[expr {($code >> $k) & 1}]"
    }
    return [join $w " && "]
}

proc dcochar::fill {template subs} {
    set out {}
    foreach line [split [string trimright [slurp $template] \n] \n] {
        # the header names the placeholders
        if {![string match {\**} $line]} { set line [string map $subs $line] }
        lappend out $line
    }
    return "[join $out \n]\n"
}

# ---------------------------------------------------------------- ngspice, J runs at once
# A job: {dir DIR name NAME template FILE subs SUBS step STEP codes CODES then SCRIPT}. Without
# codes, SCRIPT is called with the .meas values (a dict) when the run ends. With codes (an arc
# deck: @CODES@, one transient each, each after a line `code = K`), SCRIPT is called with each
# code and its values. A run (or a code's transient) that ngspice stops with "Timestep too
# small" is run again at a smaller step (STEP in the deck text's @STEP@, TMAX none), with only
# the codes that stopped; the stopped run's deck and output are kept as NAME.tryN.sp/.out.
proc dcochar::submit {dir name template subs step then {codes {}}} {
    variable queue
    variable pending
    incr pending
    lappend queue [dict create dir $dir name $name template $template subs $subs step $step try 0 codes $codes \
                       then $then]
    pump
}

proc dcochar::pump {} {
    variable queue
    variable running
    variable maxjobs
    variable failure
    while {$failure eq "" && [llength $queue] && $running < $maxjobs} {
        set job [lindex $queue 0]
        set queue [lrange $queue 1 end]
        if {[catch {start $job} msg]} { set failure $msg; return }
    }
}

proc dcochar::start {job} {
    variable running
    variable STEP_RETRIES
    set dir [dict get $job dir]
    set name [dict get $job name]
    set shrink [lindex $STEP_RETRIES [dict get $job try]]
    set subs [list {*}[dict get $job subs] @STEP@ [format %.6g [expr {[dict get $job step] * $shrink}]]]
    if {[llength [dict get $job codes]]} { lappend subs @CODES@ [join [dict get $job codes]] }
    set text [fill [dict get $job template] $subs]
    if {[string first "set num_threads=1" $text] < 0} { error "$dir/$name.sp: deck does not set num_threads=1" }
    file mkdir $dir
    file copy -force [file join [kit] libs.tech ngspice .spiceinit] [file join $dir .spiceinit]
    spit [file join $dir $name.sp] $text
    set here [pwd]
    cd $dir
    set fh [open |[list [tool NGSPICE ngspice] -b $name.sp << "" 2>@1] r]
    cd $here
    fconfigure $fh -blocking 0
    incr running
    dict set job out ""
    fileevent $fh readable [list dcochar::collect $fh $job]
}

proc dcochar::collect {fh job} {
    variable running
    variable pending
    variable failure
    variable queue
    variable runs
    variable STEP_RETRIES
    append ::dcochar::buf($fh) [read $fh]
    if {![eof $fh]} { return }
    set out $::dcochar::buf($fh)
    unset ::dcochar::buf($fh)
    fconfigure $fh -blocking 1
    set rc [catch {close $fh}]
    incr running -1
    incr runs
    set dir [dict get $job dir]
    set name [dict get $job name]
    spit [file join $dir $name.out] $out
    set codes [dict get $job codes]
    set again [expr {[dict get $job try] < [llength $STEP_RETRIES] - 1}]
    # each code's part of the output (a run without codes: all of it, code "")
    set parts [expr {[llength $codes] ? [code_parts $out] : [dict create {} $out]}]
    set stopped {}
    foreach code [expr {[llength $codes] ? $codes : {{}}}] {
        set where [expr {$code eq "" ? "" : " (code $code)"}]
        set part [expr {[dict exists $parts $code] ? [dict get $parts $code] : ""}]
        # a code that never started (no `code = K` line) stopped with the one before
        set tts [string match "*Timestep too small*" [expr {[dict exists $parts $code] && !$rc ? $part : $out}]]
        if {$tts && $again} {
            lappend stopped $code
            continue
        }
        if {$failure ne ""} { continue }
        set values {}
        foreach {- k v} [regexp -all -inline -line {^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)} $part] {
            dict set values [string tolower $k] [expr {double($v)}]
        }
        set failed [regexp -all -inline -line {^\s*(\w+)\s*=\s*failed\M} $part]
        if {$rc} {
            set failure "ngspice failed on $dir/$name.sp; see $name.out"
        } elseif {$tts} {
            set failure "$dir/$name.sp$where: ngspice stopped with \"Timestep too small\" at each step of STEP_RETRIES; see $name.out"
        } elseif {[llength $failed]} {
            set failure "$dir/$name.sp$where: measurement failed: [join [lmap {a b} $failed {set b}] {, }]"
        } elseif {![dict size $values]} {
            set failure "$dir/$name.sp$where: ngspice printed no .meas value; see $name.out"
        } elseif {[catch {uplevel #0 [list {*}[dict get $job then] {*}$code $values]} msg]} {
            set failure $msg
        }
    }
    if {[llength $stopped] && $failure eq ""} {
        # run again, the stopped run's deck and output kept beside
        foreach ext {sp out} {
            file rename -force [file join $dir $name.$ext] [file join $dir $name.try[dict get $job try].$ext]
        }
        dict incr job try
        dict set job codes [lsearch -all -inline -not -exact $stopped {}]
        incr dcochar::retries
        set queue [linsert $queue 0 $job]
        pump
        return
    }
    incr pending -1
    pump
    if {$pending == 0 || ($failure ne "" && $running == 0)} { set ::dcochar::done 1 }
}

# {code text ..}: an arc run's output split at its `code = K` lines, each code's text up to
# the next such line.
proc dcochar::code_parts {out} {
    set marks [regexp -all -inline -indices -line {^code = (\d+)\s*$} $out]
    set parts {}
    foreach {m k} $marks {next nk} [lrange $marks 2 end] {
        set to [expr {$next eq "" ? "end" : [lindex $next 0] - 1}]
        dict set parts [string range $out {*}$k] [string range $out [expr {[lindex $m 1] + 1}] $to]
    }
    return $parts
}

proc dcochar::wait {} {
    variable pending
    variable failure
    if {$pending > 0} { vwait ::dcochar::done }
    if {$failure ne ""} { error $failure }
}

# ---------------------------------------------------------------- the runs
# The arc run's step (ns) and half period (ns) at a point.
proc dcochar::step_of {slew load} {
    variable STEP_DIV
    variable STEP_MIN
    variable EDGE_BASE
    variable EDGE_PER_PF
    variable EDGE_RAMP
    set tramp [expr {$slew / 0.6}]
    set edge [expr {$EDGE_BASE + $EDGE_PER_PF * $load + $EDGE_RAMP * $tramp}]
    return [expr {max($STEP_MIN, $edge / $STEP_DIV)}]
}

proc dcochar::tper_of {slew load lmax} {
    variable TPER_BASE
    variable TPER_LOAD
    return [expr {$TPER_BASE + 2 * $slew / 0.6 + $TPER_LOAD * $load / $lmax}]
}

# One arc point's deck substitutions (the codes are the job's: @CODES@).
proc dcochar::arc_subs {ctx slew load} {
    set c [dict get $ctx corner]
    set r [dict get $ctx roles]
    set conn [dict create [dict get $r in] in [dict get $r out] out [dict get $r supply] vdda \
                  [dict get $r bias] vnw [dict get $r ground] vss T0 t0 T1 t1 T2 t2]
    set tper [tper_of $slew $load [lindex [dict get $ctx index_2] end]]
    return [list @NETLIST@ [dict get $ctx netlist] @CORNER@ [dict get $c mos] @VDD@ [format %g [dict get $c vdd]] \
                @TEMP@ [format %g [dict get $c temp]] @SLEW@ [format %g $slew] @LOAD@ [format %g $load] \
                @TPER@ [format %.6g $tper] @STOP@ [format %.6g [expr {2 * $tper + 0.3}]] \
                @DUT@ [instance [dict get $ctx netlist] [dict get $ctx cell] [dict get $ctx pins] $conn]]
}

# Every value a callback reads, or an error naming the deck and the value.
proc dcochar::has {dir deck v keys} {
    foreach k $keys {
        if {![dict exists $v $k]} { error "$dir/$deck.sp: ngspice printed no value $k; see $deck.out" }
    }
}

# The Liberty quantities of one arc run (ns, pJ, pF); stops if OUT has not settled.
proc dcochar::arc_result {ctx dir v} {
    variable SETTLE_FRAC
    has $dir arc $v {cell_rise cell_fall rise_transition fall_transition qa1 qa2 qn1 qn2 qg1 qg2 ql1 ql2 qin1 qin2
        vend1 vend2}
    set vdd [dict get $ctx corner vdd]
    foreach {k rail} [list vend1 0.0 vend2 $vdd] {
        if {abs([dict get $v $k] - $rail) > $SETTLE_FRAC * $vdd} {
            error "$dir/arc.sp: OUT at [format %.4f [dict get $v $k]] V, not settled to [format %g $rail] V by the end of the half period"
        }
    }
    set res {}
    foreach q {cell_rise cell_fall rise_transition fall_transition} { dict set res $q [expr {[dict get $v $q] * 1e9}] }
    # internal energy per output edge, as the kit's: VDD x (the charge VDDA and VDD deliver +
    # the charge into VSS) / 2, less half the charge into (or out of) the load
    foreach {edge h} {fall 1 rise 2} {
        set delivered [expr {-([dict get $v qa$h] + [dict get $v qn$h])}]
        dict set res ${edge}_power [expr {$vdd * ($delivered + [dict get $v qg$h] - abs([dict get $v ql$h])) / 2 * 1e12}]
    }
    dict set res rise_capacitance [expr {-[dict get $v qin1] / $vdd * 1e12}]
    dict set res fall_capacitance [expr {[dict get $v qin2] / $vdd * 1e12}]
    return $res
}

proc dcochar::arc_done {ctxvar r c dir code v} {
    upvar #0 $ctxvar ctx
    dict set ctx points $code $r,$c [arc_result $ctx $dir $v]
}

# max_capacitance: the load at which the worse output transition of code reaches max_tr at
# the largest input slew; secant steps from the two largest table loads, one run each.
proc dcochar::maxcap_start {ctxvar code} {
    upvar #0 $ctxvar ctx
    set i1 [dict get $ctx index_1]
    set i2 [dict get $ctx index_2]
    set row [expr {[llength $i1] - 1}]
    set n [llength $i2]
    set maxtr [dict get $ctx max_tr]
    set xs {}
    set ys {}
    foreach c [list [expr {$n - 2}] [expr {$n - 1}]] {
        set p [dict get $ctx points $code $row,$c]
        lappend xs [lindex $i2 $c]
        lappend ys [expr {max([dict get $p rise_transition], [dict get $p fall_transition]) - $maxtr}]
    }
    dict set ctx maxcap [dict create code $code xs $xs ys $ys runs 0]
    maxcap_next $ctxvar
}

proc dcochar::maxcap_next {ctxvar} {
    upvar #0 $ctxvar ctx
    variable MAXCAP_RUNS
    set m [dict get $ctx maxcap]
    set xs [dict get $m xs]
    set ys [dict get $m ys]
    set n [dict get $m runs]
    if {$n >= $MAXCAP_RUNS} {
        error "[dict get $ctx cell]: max_capacitance not found in $MAXCAP_RUNS runs (last [lindex $xs end] pF)"
    }
    lassign [lrange $xs end-1 end] x0 x1
    lassign [lrange $ys end-1 end] y0 y1
    set x [expr {$x1 - $y1 * ($x1 - $x0) / ($y1 - $y0)}]
    if {$x <= 0} { error "[dict get $ctx cell]: max_capacitance search left positive loads ($x pF)" }
    set slew [lindex [dict get $ctx index_1] end]
    set dir [file join [dict get $ctx out] maxcap$n]
    submit $dir arc $dcochar::arc_deck [arc_subs $ctx $slew $x] [step_of $slew $x] \
        [list dcochar::maxcap_done $ctxvar $x $dir] [list [dict get $m code]]
}

# The search's stop: the worse transition within MAXCAP_TOL of max_transition.
proc dcochar::maxcap_found {worse maxtr} {
    expr {abs($worse - $maxtr) <= $dcochar::MAXCAP_TOL * $maxtr}
}

proc dcochar::maxcap_done {ctxvar x dir code v} {
    upvar #0 $ctxvar ctx
    variable MAXCAP_TOL
    set p [arc_result $ctx $dir $v]
    set worse [expr {max([dict get $p rise_transition], [dict get $p fall_transition])}]
    set maxtr [dict get $ctx max_tr]
    dict with ctx maxcap {
        lappend xs $x
        lappend ys [expr {$worse - $maxtr}]
        incr runs
    }
    if {[maxcap_found $worse $maxtr]} {
        dict set ctx max_capacitance [dict create max_capacitance $x slew [lindex [dict get $ctx index_1] end] \
            worse_transition $worse runs [dict get $ctx maxcap runs] code [dict get $ctx maxcap code]]
        return
    }
    maxcap_next $ctxvar
}

proc dcochar::leak_done {ctxvar state dir v} {
    upvar #0 $ctxvar ctx
    has $dir leak $v {p_vdda p_vnw p_in p_t0 p_t1 p_t2 vout}
    set vdd [dict get $ctx corner vdd]
    set want [expr {[dict get $state IN] ? 0.0 : $vdd}]
    if {abs([dict get $v vout] - $want) > $dcochar::LEVEL_FRAC * $vdd} {
        error "$dir/leak.sp: OUT at [format %.4f [dict get $v vout]] V in state $state, not !IN"
    }
    set pw [expr {([dict get $v p_vdda] + [dict get $v p_vnw] + [dict get $v p_in] + [dict get $v p_t0]
                   + [dict get $v p_t1] + [dict get $v p_t2]) * 1e12}]
    dict lappend ctx leakage [dict create state $state pw $pw \
        sources [dict create VDDA [expr {[dict get $v p_vdda] * 1e12}] VDD [expr {[dict get $v p_vnw] * 1e12}] \
                     inputs [expr {$pw - ([dict get $v p_vdda] + [dict get $v p_vnw]) * 1e12}]]]
}

proc dcochar::tcap_done {ctxvar level dir v} {
    upvar #0 $ctxvar ctx
    has $dir tcap $v {q_t0_rise q_t0_fall q_t1_rise q_t1_fall q_t2_rise q_t2_fall vout_min vout_max}
    set vdd [dict get $ctx corner vdd]
    # a trim pin's edge couples a glitch onto OUT (through the starved node and MN0), but
    # never an output edge: OUT stays on its side of VDD / 2
    if {$level ? [dict get $v vout_max] >= $vdd / 2 : [dict get $v vout_min] <= $vdd / 2} {
        error "$dir/tcap.sp: OUT crossed VDD/2 (IN [expr {$level ? "high" : "low"}]: OUT from [dict get $v vout_min] to [dict get $v vout_max] V) as a trim pin moved"
    }
    set k 0
    foreach t [dict get $ctx roles trims] {
        dict set ctx tcap $level $t [dict create rise_capacitance [expr {-[dict get $v q_t${k}_rise] / $vdd * 1e12}] \
                                          fall_capacitance [expr {[dict get $v q_t${k}_fall] / $vdd * 1e12}]]
        incr k
    }
}

# Every run of one corner into the pool; ctxvar names the corner's context (a global dict).
proc dcochar::start_corner {ctxvar} {
    upvar #0 $ctxvar ctx
    set c [dict get $ctx corner]
    set out [dict get $ctx out]
    set trims [dict get $ctx roles trims]
    if {$trims ne {T0 T1 T2}} {
        error "[dict get $ctx cell]: the arc, leakage and trim-capacitance decks drive T0 T1 T2 (the spec has $trims)"
    }
    set ncodes [expr {1 << [llength $trims]}]
    set codes {}
    for {set code 0} {$code < $ncodes} {incr code} { lappend codes $code }
    # every code's entry, in code order
    dict set ctx points {}
    foreach code $codes { dict set ctx points $code {} }
    dict set ctx leakage {}
    # one run per table point, every code in it
    set r 0
    foreach slew [dict get $ctx index_1] {
        set col 0
        foreach load [dict get $ctx index_2] {
            set dir [file join $out p${r}_$col]
            submit $dir arc $dcochar::arc_deck [arc_subs $ctx $slew $load] [step_of $slew $load] \
                [list dcochar::arc_done $ctxvar $r $col $dir] $codes
            incr col
        }
        incr r
    }
    set r [dict get $ctx roles]
    set vdd [format %g [dict get $c vdd]]
    set base [list @NETLIST@ [dict get $ctx netlist] @CORNER@ [dict get $c mos] @VDD@ $vdd @TEMP@ [format %g [dict get $c temp]]]
    set conn [dict create [dict get $r in] in [dict get $r out] out [dict get $r supply] vdda [dict get $r bias] vnw \
                  [dict get $r ground] vss T0 t0 T1 t1 T2 t2]
    set dut [instance [dict get $ctx netlist] [dict get $ctx cell] [dict get $ctx pins] $conn]
    foreach in {0 1} {
        for {set code 0} {$code < $ncodes} {incr code} {
            set state [dict create IN $in T0 [expr {$code & 1}] T1 [expr {($code >> 1) & 1}] T2 [expr {($code >> 2) & 1}]]
            set dir [file join $out leak_IN${in}_code$code]
            set subs [list {*}$base @DUT@ $dut]
            foreach p {IN T0 T1 T2} { lappend subs @$p@ [expr {[dict get $state $p] ? $vdd : 0}] }
            submit $dir leak $dcochar::leak_deck $subs 0 [list dcochar::leak_done $ctxvar $state $dir]
        }
        set slew [lindex [dict get $ctx index_1] 1]
        set dir [file join $out tcap_IN$in]
        set win $dcochar::TCAP_WIN
        set subs [list {*}$base @DUT@ $dut @IN@ [expr {$in ? $vdd : 0}] @SLEW@ [format %g $slew] @WIN@ [format %g $win] \
                      @STOP@ [format %g [expr {6 * $win + 0.2}]]]
        submit $dir tcap $dcochar::tcap_deck $subs $dcochar::TCAP_STEP [list dcochar::tcap_done $ctxvar $in $dir]
    }
}

# ---------------------------------------------------------------- the cell's Liberty group
# Pointwise largest of a table over the codes.
proc dcochar::table_of {ctx code q} {
    set n1 [llength [dict get $ctx index_1]]
    set n2 [llength [dict get $ctx index_2]]
    set rows {}
    for {set r 0} {$r < $n1} {incr r} {
        set row {}
        for {set c 0} {$c < $n2} {incr c} {
            if {$code eq "max"} {
                set v {}
                dict for {k pts} [dict get $ctx points] { lappend v [dict get $pts $r,$c $q] }
                lappend row [tcl::mathfunc::max {*}$v]
            } else {
                lappend row [dict get $ctx points $code $r,$c $q]
            }
        }
        lappend rows $row
    }
    return $rows
}

proc dcochar::table {kind template i1 i2 rows ind} {
    set L [list "$ind$kind ($template) \{" \
               "$ind  index_1 (\"[join [lmap x $i1 {num $x}] {, }]\");" \
               "$ind  index_2 (\"[join [lmap x $i2 {num $x}] {, }]\");" \
               "$ind  values ( \\"]
    set body [lmap row $rows {string cat "$ind    \"" [join [lmap x $row {num $x}] {, }] "\""}]
    lappend L "[join $body ", \\\n"] \\" "$ind  );" "$ind\}"
    return [split [join $L \n] \n]
}

proc dcochar::mean {xs} { expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])} }

proc dcochar::liberty_cell {ctx} {
    set spec [dict get $ctx spec]
    set cell [dict get $spec cell]
    set r [dict get $ctx roles]
    set trims [dict get $r trims]
    set in [dict get $r in]
    set out [dict get $r out]
    set gnd [dict get $r ground]
    set bias [dict get $r bias]
    set maxtr [dict get $ctx max_tr]
    set i1 [dict get $ctx index_1]
    set i2 [dict get $ctx index_2]
    set ncodes [expr {1 << [llength $trims]}]
    set leaks [lsort -command dcochar::state_order [dict get $ctx leakage]]
    regsub {_x\d+$} $cell "" foot
    set L [list "  cell ($cell) \{" "    area : [num [dict get $ctx area]];" "    cell_footprint : \"$foot\";" \
               "    cell_leakage_power : [num [mean [lmap lk $leaks {dict get $lk pw}]]];" "    dont_use : true;"]
    foreach lk $leaks {
        set st [dict get $lk state]
        set when [join [lmap p [list $in {*}[lreverse $trims]] {expr {[dict get $st $p] ? $p : "!$p"}}] &]
        lappend L "    leakage_power () \{" "      value : [num [dict get $lk pw]];" "      when : \"$when\";" "    \}"
    }
    foreach {p type vname} [list VDDA primary_power VDDA $bias primary_power VDD $gnd primary_ground VSS] {
        lappend L "    pg_pin ($p) \{" "      pg_type : $type;" "      voltage_name : $vname;" "    \}"
    }
    # IN: the largest capacitance over the codes at (index_1[1], index_2[0])
    set rc [tcl::mathfunc::max {*}[lmap k [dict keys [dict get $ctx points]] {dict get $ctx points $k 1,0 rise_capacitance}]]
    set fc [tcl::mathfunc::max {*}[lmap k [dict keys [dict get $ctx points]] {dict get $ctx points $k 1,0 fall_capacitance}]]
    set pins [list [list $in VDDA $rc $fc]]
    foreach t $trims {
        lappend pins [list $t $bias \
            [expr {max([dict get $ctx tcap 0 $t rise_capacitance], [dict get $ctx tcap 1 $t rise_capacitance])}] \
            [expr {max([dict get $ctx tcap 0 $t fall_capacitance], [dict get $ctx tcap 1 $t fall_capacitance])}]]
    }
    foreach p $pins {
        lassign $p name pwr rc fc
        lappend L "    pin ($name) \{" "      direction : input;" "      related_power_pin : $pwr;" \
            "      related_ground_pin : $gnd;" "      capacitance : [num [expr {($rc + $fc) / 2}]];" \
            "      rise_capacitance : [num $rc];" "      fall_capacitance : [num $fc];" \
            "      max_transition : [num $maxtr];" "    \}"
    }
    lappend L "    pin ($out) \{" "      direction : output;" "      related_power_pin : VDDA;" \
        "      related_ground_pin : $gnd;" "      function : \"!$in\";" \
        "      max_capacitance : [num [dict get $ctx max_capacitance max_capacitance]];"
    set groups {}
    for {set code 0} {$code < $ncodes} {incr code} { lappend groups $code }
    lappend groups max
    foreach g $groups {
        lappend L "      timing () \{" "        related_pin : \"$in\";"
        if {$g ne "max"} { lappend L "        sdf_cond : \"[code_sdf $trims $g]\";" }
        lappend L "        timing_sense : negative_unate;" "        timing_type : combinational;"
        if {$g ne "max"} { lappend L "        when : \"[code_when $trims $g]\";" }
        foreach q {cell_rise rise_transition cell_fall fall_transition} {
            lappend L {*}[table $q @DELAY_TEMPLATE@ $i1 $i2 [table_of $ctx $g $q] "        "]
        }
        lappend L "      \}"
    }
    foreach g $groups {
        lappend L "      internal_power () \{" "        related_pin : \"$in\";"
        if {$g ne "max"} { lappend L "        when : \"[code_when $trims $g]\";" }
        foreach q {rise_power fall_power} {
            lappend L {*}[table $q @POWER_TEMPLATE@ $i1 $i2 [table_of $ctx $g $q] "        "]
        }
        lappend L "      \}"
    }
    lappend L "    \}" "  \}"
    return $L
}

# Leakage states in the order of their `when`: IN, then the code.
proc dcochar::state_order {a b} {
    set ka [list [dict get $a state IN] [dict get $a state T2] [dict get $a state T1] [dict get $a state T0]]
    set kb [list [dict get $b state IN] [dict get $b state T2] [dict get $b state T1] [dict get $b state T0]]
    string compare $ka $kb
}

# The Liberty header's paragraph on this kind of cell (char.py puts it in the file's header).
proc dcochar::header {} {
    return {   A DCO delay stage (bench kind dco; flow/liberty/dco_char.tcl with dco_arc.sp, dco_leak.sp,
   dco_tcap.sp): the inverter runs from its analog supply VDDA (pg_pin VDDA, voltage_name VDDA
   at the corner's voltage: voltage_map VDDA), the related power pin of IN and OUT; VDD biases
   the NWell and is the level of the trim pins (their related power pin). Its IN->OUT arc at
   every trim code on the same table indices: a timing and an internal_power group per code,
   whose `when` and `sdf_cond` name it (T2 the most significant bit), and a default group
   without `when` whose every table entry is the largest over the codes (STA without a case
   on the trim pins is pessimistic for max delay). Each run has VDDA, VDD, VSS and the trim
   pins on sources of their own. internal_power as the kit's: per output edge, VDD x (the
   charge VDDA and VDD deliver + the charge into VSS) / 2, less half the charge into (or out
   of) the load, over the half period (rise + fall + C_load VDD^2 is still one cycle's supply
   energy). IN's capacitances: the largest over the codes. The trim pins' capacitances: the
   charge over their own ramp at index_1[1] / VDD, IN low and high, the larger; they have no
   timing arc (they set a DC current; OUT stays on its side of VDD/2 while they move).
   max_capacitance: from the code with the slowest output transition at the last table
   point. leakage_power per state of IN and the trim pins: the power VDDA, VDD and each input
   held high deliver (the kit's Liberty counts the inputs' gate current); cell_leakage_power
   their mean. dont_use: the stage is placed by hand in its ring, never picked by synthesis or
   a resizer as an inverter (its trim pins and VDDA would be left open).}
}

# ---------------------------------------------------------------- main
proc dcochar::json_entry {ctx lines} {
    set s json::write::string
    set num_array {apply {{xs} { json::write array {*}$xs }}}
    set codes {}
    dict for {code pts} [dict get $ctx points] {
        set rows {}
        set n1 [llength [dict get $ctx index_1]]
        set n2 [llength [dict get $ctx index_2]]
        for {set r 0} {$r < $n1} {incr r} {
            set row {}
            for {set c 0} {$c < $n2} {incr c} { lappend row [json::write object {*}[dict get $pts $r,$c]] }
            lappend rows [json::write array {*}$row]
        }
        lappend codes $code [json::write object when [$s [code_when [dict get $ctx roles trims] $code]] \
                                 points [json::write array {*}$rows]]
    }
    set leaks [lmap lk [lsort -command dcochar::state_order [dict get $ctx leakage]] {
        json::write object state [json::write object {*}[dict get $lk state]] pw [dict get $lk pw] \
            sources [json::write object {*}[dict get $lk sources]]
    }]
    set tcap {}
    foreach lvl {0 1} {
        lappend tcap IN$lvl [json::write object {*}[dict map {t d} [dict get $ctx tcap $lvl] {json::write object {*}$d}]]
    }
    set mc [dict get $ctx max_capacitance]
    return [json::write object kind [$s dco] area [dict get $ctx area] reference [$s [dict get $ctx reference]] \
                index_1 [{*}$num_array [dict get $ctx index_1]] index_2 [{*}$num_array [dict get $ctx index_2]] \
                codes [json::write object {*}$codes] leakage [json::write array {*}$leaks] \
                trim_capacitance [json::write object {*}$tcap] max_capacitance [json::write object {*}$mc] \
                voltage_map [json::write object VDDA [dict get $ctx corner vdd]] \
                header [json::write array {*}[lmap l [split [header] \n] {$s $l}]] \
                liberty [json::write array {*}[lmap l $lines {$s $l}]]]
}

proc dcochar::run {cell out jobs specfile build netlist cornersfile} {
    variable root
    variable here
    variable maxjobs
    set maxjobs $jobs
    set ::env(PDK) ihp-sg13g2
    set ::env(OMP_NUM_THREADS) 1
    set spec [spec::load $specfile]
    if {![spec::is_dco $spec]} { error "$specfile: field bench.kind: not a DCO stage (bench kind dco)" }
    if {[dict get $spec cell] ne $cell} { error "$specfile: the spec is of cell [dict get $spec cell], not $cell" }
    set roles [roles $spec]
    set lspec [corners $cornersfile]
    set kitlib [file join [kit] libs.ref sg13g2_stdcell lib [dict get $lspec kit_lib]]
    if {![file readable $kitlib]} { error "[rel $cornersfile]: field kit_lib: $kitlib does not exist" }
    set ref [dict get $spec reference cell]
    lassign [kit_tables $kitlib $ref] k1 k2 maxtr
    set i1 [geometric [lindex $k1 0] [lindex $k1 end] [llength $k1]]
    set i2 [geometric [lindex $k2 0] [lindex $k2 end] [llength $k2]]
    set signoff [file join $build signoff.json]
    if {![file readable $signoff]} { error "$signoff is missing: sign $cell off first" }
    set signed [json::json2dict [slurp $signoff]]
    set h [expr {[dict exists $signed height_um] ? [dict get $signed height_um] : [template_height]}]
    set area [expr {round([dict get $signed width_um] * $h * 1e6) / 1e6}]
    set netlist [file normalize $netlist]
    set pins [subckt_pins $netlist $cell]
    set t0 [clock milliseconds]
    set ctxs {}
    dict for {cname c} [dict get $lspec corners] {
        set var ::dcochar::ctx_$cname
        set $var [dict create cell $cell spec $spec roles $roles corner $c netlist $netlist pins $pins \
                      index_1 $i1 index_2 $i2 max_tr $maxtr area $area reference $ref out [file join $out $cname]]
        lappend ctxs $cname $var
        start_corner $var
    }
    wait
    # each corner's max_capacitance search, on the code with the slowest output transition at
    # the last table point (the chains of the corners at once)
    dict for {cname var} $ctxs {
        upvar #0 $var ctx
        set last "[expr {[llength $i1] - 1}],[expr {[llength $i2] - 1}]"
        set worst 0
        set wv -1
        dict for {code pts} [dict get $ctx points] {
            set w [expr {max([dict get $pts $last rise_transition], [dict get $pts $last fall_transition])}]
            if {$w > $wv} { set wv $w; set worst $code }
        }
        maxcap_start $var $worst
    }
    wait
    set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
    file mkdir $out
    dict for {cname var} $ctxs {
        upvar #0 $var ctx
        set c [dict get $lspec corners $cname]
        set lib [json::write object name [json::write string [dict get $c lib]] corner [json::write string $cname] \
                     mos [json::write string [dict get $c mos]] vdd [dict get $c vdd] temp [dict get $c temp] \
                     lib [json::write string [dict get $c lib]] default_max_transition $maxtr \
                     kit_lib [json::write string [dict get $lspec kit_lib]]]
        spit [file join $out $cname.json] "[json::write object lib $lib cell [json_entry $ctx [liberty_cell $ctx]]]\n"
    }
    spit [file join $out char_time.json] "[json::write object cell [json::write string $cell] wall_s [format %.1f $wall] \
        jobs $maxjobs runs $dcochar::runs retries $dcochar::retries corners [json::write array {*}[lmap c [dict keys $ctxs] {json::write string $c}]]]\n"
    return [format {{"cell": "%s", "wall_s": %.1f, "runs": %d}} $cell $wall $dcochar::runs]
}

proc dcochar::template_height {} {
    variable root
    uplevel #0 [list source [file join $root flow rules.tcl]]
    uplevel #0 [list source [file join $root template thr_template.tcl]]
    return [::tpl::height]
}

proc dcochar::main {argv} {
    variable root
    variable here
    set cmd [lindex $argv 0]
    if {$cmd ne "run"} { error "usage: tclsh flow/liberty/dco_char.tcl run --cell C --out DIR \[--jobs J\] \[--spec FILE\] \[--build DIR\] \[--netlist FILE\] \[--corners FILE\]" }
    set opts [dict create --jobs [expr {[info exists ::env(THR_JOBS)] && $::env(THR_JOBS) ne "" ? $::env(THR_JOBS) : 1}]]
    foreach {k v} [lrange $argv 1 end] {
        if {$k ni {--cell --out --jobs --spec --build --netlist --corners}} { error "unknown option $k" }
        dict set opts $k $v
    }
    foreach k {--cell --out} { if {![dict exists $opts $k]} { error "$k is required" } }
    set cell [dict get $opts --cell]
    if {![string is integer -strict [dict get $opts --jobs]] || [dict get $opts --jobs] < 1} {
        error "--jobs [dict get $opts --jobs]: must be a whole number >= 1"
    }
    set specfile [expr {[dict exists $opts --spec] ? [dict get $opts --spec] : [file join $root cells $cell $cell.spec.tcl]}]
    if {![file readable $specfile]} { error "$specfile does not exist" }
    set build [file normalize [expr {[dict exists $opts --build] ? [dict get $opts --build] : [file join $root build $cell]}]]
    set netlist [expr {[dict exists $opts --netlist] ? [dict get $opts --netlist] : [file join $build extract $cell.spice]}]
    kit
    set cornersfile [expr {[dict exists $opts --corners] ? [dict get $opts --corners] : [file join $here corners.tcl]}]
    if {![file readable $cornersfile]} { error "$cornersfile does not exist" }
    puts [run $cell [file normalize [dict get $opts --out]] [dict get $opts --jobs] $specfile $build $netlist $cornersfile]
}

if {[info exists argv0] && [file tail $argv0] eq "dco_char.tcl"} {
    if {[catch {dcochar::main $argv} msg]} {
        # a missing or wrong kit says so first (nokit:)
        puts stderr [expr {[string match nokit:* $msg] ? $msg : "dco_char: $msg"}]
        exit 2
    }
}
