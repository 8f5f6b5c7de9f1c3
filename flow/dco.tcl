# The bench and the report of the DCO's delay stage (spec bench kind dco; specification,
# sections 3.8 and 5.1): a ring of its own copies (flow/bench/dco_ring.sp) at every trim code
# on its analog supply VDDA, and the kit's inverter in the same ring, each netlist extracted
# by the same recipe; one ngspice thread a run, the kit's .spiceinit beside each deck.
#   tclsh flow/dco.tcl bench --netlist N --cell C --corner K --out DIR [--spec FILE] [--jobs J]
#       every trim code at the spec's bench.vdda_v, and bench.mid_code at vdda_lo_v and
#       vdda_hi_v, one ngspice run each (J at once, default 1), in DIR/POINT/ (bench.sp,
#       bench.out); DIR/bench.json:
#       {cell, corner, netlist, stages, temp_c, vdd_v, vdda_v, vdda_lo_v, vdda_hi_v, settle,
#        periods, tstep_ps, trim_pins, mid_code, codes: {"0": {f_ghz, period_ps, i_vdda_ua,
#        e_cycle_fj, ipeak_ua}, ..}, supply: {lo: {vdda_v, f_ghz, ..}, hi: {..}}, f_lo_ghz,
#        f_hi_ghz, sens_per_v, range, steps_ghz, step_min_ratio, step_max_ratio, monotonic,
#        equal_codes, power_per_ghz_uw}
#       --spec: the DCO stage's spec (default cells/C/C.spec.tcl)
#   tclsh flow/dco.tcl bench --reference --netlist N --cell KITCELL --corner K --out DIR --spec FILE
#           [--pin-map "IN A OUT Y VDDA VDD"] [--jobs J]      (or: tclsh flow/dco.tcl reference ...)
#       the kit inverter's ring (no trim pins): the same bench.json with the one code "0";
#       its pins through the pin map (our pin -> the kit cell's; default the spec's
#       reference pin_map), so its VDD is the ring's VDDA, varied the same way
#   tclsh flow/dco.tcl report --cell C --build build/C --out reports/C.md [--svg FILE]
#       from build/C/signoff.json (its "bench": {corner: bench.json}) and
#       build/C/ref/reference.json ({corner: the kit ring's bench.json}); the plot of frequency
#       against code (default cells/C/C.freq.svg). Every verdict is flow/gates.py's.
# Sourced (`source flow/dco.tcl`), it defines the procs only; dco::verdict gives the target
# misses of one bench against the kit ring's (the sizing loop's).
package require json
package require json::write

namespace eval dco {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable deck [file join $here bench dco_ring.sp]
    # The transient step (ps): ngspice's largest internal step too. Against 1 ps, at mos_tt
    # (every code of a thr_dco_stage ring, its schematic netlist; the extracted sg13g2_inv_1
    # ring, 3.3 GHz): f within 0.04 %, mean current 0.015 %, energy a cycle 0.022 %, peak
    # current 0.04 %, supply sensitivity 0.04 %; half the CPU time.
    variable tstep_ps 2
    # The run goes on chunk_ps at a time until its window has closed, at most `chunks` times
    # (a run ends at most a chunk past its window): a ring that has not given
    # settle + periods + 1 rising edges in chunks x chunk_ps is refused.
    variable chunk_ps 500
    variable chunks 100
    # Two codes whose frequencies lie within this fraction of each other are listed in
    # equal_codes (a trim bit that does nothing: specification, section 5.1, the cut trim node).
    variable equal_frac 0.005
}
source [file join $dco::here spec.tcl]

proc dco::tool {var default} {
    expr {[info exists ::env($var)] && $::env($var) ne "" ? $::env($var) : $default}
}

proc dco::kit {} {
    if {![info exists ::env(PDK_ROOT)]} { error "nokit: PDK_ROOT is not set (the folder holding ihp-sg13g2)" }
    set k [file join $::env(PDK_ROOT) ihp-sg13g2]
    if {![file readable [file join $k libs.tech ngspice .spiceinit]]} { error "nokit: $k/libs.tech/ngspice/.spiceinit is missing" }
    return $k
}

proc dco::slurp {path} {
    set fh [open $path]
    set t [read $fh]
    close $fh
    return $t
}

proc dco::spit {path text} {
    file mkdir [file dirname $path]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

# A path from the repository root where it lies inside it.
proc dco::rel {path} {
    variable root
    set p [file normalize $path]
    if {[string first $root/ $p] == 0} { return [string range $p [string length $root/] end] }
    return $p
}

# The pins of .subckt cell in netlist, continuation lines joined (Magic orders an extracted
# subcircuit's ports its own way: the ring is wired by name).
proc dco::subckt_pins {netlist cell} {
    if {![file readable $netlist]} { error "netlist $netlist does not exist" }
    regsub -all {\n\+} [slurp $netlist] " " text
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[string tolower [lindex $line 0]] eq ".subckt" && [lindex $line 1] eq $cell} {
            return [lmap p [lrange $line 2 end] {expr {[string match *=* $p] ? [continue] : $p}}]
        }
    }
    error "$netlist: no .subckt $cell"
}

# The spec of a DCO stage (flow/spec.tcl checks it; its errors name file, line and field).
proc dco::load_spec {file} {
    if {![file readable $file]} { error "spec $file does not exist (pass --spec, the DCO stage's spec)" }
    set spec [spec::load $file]
    if {![spec::is_dco $spec]} { error "[spec::where bench.kind]: field bench.kind: not a DCO stage (bench kind dco)" }
    return $spec
}

proc dco::check_corner {corner} {
    if {$corner ni $spec::corners} { error "unknown corner '$corner' (known: $spec::corners)" }
}

# The net of each .subckt pin of the ring's stage k (1..n): our pin names, through map (our
# pin -> the netlist's) for a kit cell; a pin of the netlist no pin maps to keeps its name.
proc dco::stage_nets {pins k n trims map} {
    set ours [dict create IN n[expr {$k - 1}] OUT n[expr {$k % $n}] VDDA vdda VDD vdd VSS 0]
    foreach t $trims { dict set ours $t [string tolower $t] }
    set nets {}
    foreach p $pins {
        set from [lmap {o t} $map {expr {$t eq $p ? $o : [continue]}}]
        if {![llength $from] && ![dict exists $map $p]} { set from $p }
        if {[llength $from] != 1 || ![dict exists $ours $from]} { return -code error $p }
        lappend nets [dict get $ours $from]
    }
    return $nets
}

# The trim pins of the stage on the netlist's subcircuit (through the map): all of the spec's
# for our stage; none for a kit inverter.
proc dco::ring_trims {spec pins map reference netlist cell} {
    set trims {}
    foreach t [spec::trim_pins $spec] {
        set p [expr {[dict exists $map $t] ? [dict get $map $t] : $t}]
        if {$p in $pins} { lappend trims $t } elseif {!$reference} {
            error "$netlist: .subckt $cell has no trim pin $t (its pins: $pins)"
        }
    }
    foreach p {IN OUT VDDA} {
        set q [expr {[dict exists $map $p] ? [dict get $map $p] : $p}]
        if {$q ni $pins} { error "$netlist: .subckt $cell has no pin $q (for $p; its pins: $pins)" }
    }
    return $trims
}

# The deck of one point: code at vdda.
proc dco::fill {netlist cell corner pins trims map code vdda stages settle periods} {
    variable chunk_ps
    variable chunks
    variable deck
    set ring {}
    for {set k 1} {$k <= $stages} {incr k} {
        if {[catch {stage_nets $pins $k $stages $trims $map} nets]} {
            error "$netlist: pin $nets of .subckt $cell takes no net of the ring (pins: $pins; pin map: [expr {[llength $map] ? $map : {none}}])"
        }
        lappend ring "Xs$k [join $nets] $cell"
    }
    set trim {}
    set j 0
    foreach t $trims {
        lappend trim "V[string tolower $t] [string tolower $t] 0 [expr {($code >> $j) & 1 ? "{vdd}" : 0}]"
        incr j
    }
    if {![llength $trim]} { set trim [list "* no trim pins"] }
    set ic ".ic"
    for {set i 0} {$i < $stages} {incr i} { append ic " v(n$i)=[expr {$i % 2 ? $vdda : 0}]" }
    set subst [list @NETLIST@ [file normalize $netlist] @CORNER@ $corner @VDDA@ $vdda \
                 @HALF@ [expr {$vdda / 2.0}] @RING@ [join $ring \n] @TRIM@ [join $trim \n] @IC@ $ic \
                 @TSTEP@ ${dco::tstep_ps}p @CHUNK@ ${chunk_ps}p @CHUNKS@ $chunks @TMAX@ [expr {$chunk_ps * $chunks}]p \
                 @RISE_A@ [expr {$settle + 1}] @RISE_B@ [expr {$settle + 1 + $periods}] @PERIODS@ $periods]
    set lines {}
    foreach line [split [slurp $deck] \n] {
        # the header names the placeholders
        if {![string match {\**} $line]} { set line [string map $subst $line] }
        lappend lines $line
    }
    return [join $lines \n]
}

# ---------------------------------------------------------------- ngspice, J runs at once
# jobs: {name {dir text}}; every deck run in its own folder, the kit's .spiceinit beside it.
# Returns {name {values}}: the printed NAME = VALUE figures of each run.
proc dco::run_all {jobs maxjobs} {
    variable pool
    set spiceinit [file join [kit] libs.tech ngspice .spiceinit]
    set ::env(PDK) ihp-sg13g2
    set ::env(OMP_NUM_THREADS) 1
    variable bufs
    array unset bufs
    set pool [dict create running 0 done {}]
    set queue [dict keys $jobs]
    set results {}
    while {[llength $queue] || [dict get $pool running]} {
        while {[llength $queue] && [dict get $pool running] < $maxjobs} {
            set name [lindex $queue 0]
            set queue [lrange $queue 1 end]
            lassign [dict get $jobs $name] dir text
            if {[string first "set num_threads=1" $text] < 0} { error "[file join $dir bench.sp]: deck does not set num_threads=1" }
            file mkdir $dir
            file copy -force $spiceinit [file join $dir .spiceinit]
            spit [file join $dir bench.sp] $text
            set here [pwd]
            cd $dir
            set fh [open |[list [tool NGSPICE ngspice] -b bench.sp << "" 2>@1] r]
            cd $here
            fconfigure $fh -blocking 0
            set dco::bufs($fh) ""
            dict incr pool running
            fileevent $fh readable [list dco::collect $fh $name $dir]
        }
        vwait dco::pool
        dict for {name r} [dict get $pool done] { dict set results $name $r }
        dict set pool done {}
    }
    return $results
}

proc dco::collect {fh name dir} {
    variable pool
    variable bufs
    append bufs($fh) [read $fh]
    if {![eof $fh]} { return }
    fconfigure $fh -blocking 1
    set rc [catch {close $fh} msg]
    set log $bufs($fh)
    unset bufs($fh)
    spit [file join $dir bench.out] $log
    set v {}
    foreach {- k x} [regexp -all -inline -line {^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9][-+0-9.eE]*)} $log] {
        dict set v [string tolower $k] $x
    }
    dict incr pool running -1
    dict set pool done $name [dict create rc $rc msg $msg v $v]
}

# ---------------------------------------------------------------- the bench
# One point's figures from its printed values (SI units in, the JSON's out).
proc dco::point {v} {
    return [dict create \
        f_ghz [format %.6g [expr {[dict get $v f] / 1e9}]] \
        period_ps [format %.6g [expr {[dict get $v period] * 1e12}]] \
        i_vdda_ua [format %.6g [expr {[dict get $v i_vdda] * 1e6}]] \
        e_cycle_fj [format %.6g [expr {[dict get $v e_cycle] * 1e15}]] \
        ipeak_ua [format %.6g [expr {[dict get $v i_peak] * 1e6}]]]
}

# The ring at every point: {name {code vdda}} -> figures.
proc dco::run_points {points netlist cell corner pins trims map stages settle periods out jobs} {
    variable chunk_ps
    variable chunks
    set jl {}
    foreach {name p} $points {
        lassign $p code vdda
        dict set jl $name [list [file join $out $name] \
            [fill $netlist $cell $corner $pins $trims $map $code $vdda $stages $settle $periods]]
    }
    set res {}
    dict for {name r} [run_all $jl $jobs] {
        set sp [file join $out $name bench.sp]
        if {[dict get $r rc]} { error "ngspice failed on $sp: [dict get $r msg]; see bench.out" }
        set v [dict get $r v]
        if {![dict exists $v t_b]} {
            error "$sp: the ring gave no [expr {$settle + 1 + $periods}] rising edges on n0 in [format %g [expr {$chunk_ps * $chunks / 1000.0}]] ns (it does not oscillate, or too slowly); see bench.out"
        }
        foreach k {t_a period f q_vdda i_vdda e_cycle i_peak} {
            if {![dict exists $v $k]} { error "$sp: ngspice printed no $k; see bench.out" }
        }
        dict set res $name [point $v]
    }
    return $res
}

# Figures over the codes (a dict code -> figures, codes 0..n-1), the supply points and the
# mid code: range, steps, their ratios to the mean step, monotonic, equal codes, sensitivity.
proc dco::summary {codes lo hi vlo vhi mid vdda} {
    variable equal_frac
    set f [lmap c [lsort -integer [dict keys $codes]] {dict get $codes $c f_ghz}]
    set n [llength $f]
    set fmid [dict get $codes $mid f_ghz]
    set steps {}
    for {set i 1} {$i < $n} {incr i} { lappend steps [format %.6g [expr {[lindex $f $i] - [lindex $f [expr {$i - 1}]]}]] }
    set s [dict create range [format %.6g [expr {[tcl::mathfunc::max {*}$f] / [tcl::mathfunc::min {*}$f]}]] steps_ghz $steps \
               step_min_ratio null step_max_ratio null monotonic [expr {[llength $steps] ? "true" : "null"}]]
    if {[llength $steps]} {
        set mean [expr {([lindex $f end] - [lindex $f 0]) / ($n - 1)}]
        dict set s mean_step_ghz [format %.6g $mean]
        set r [lmap x $steps {expr {$x / $mean}}]
        dict set s step_ratios [lmap x $r {format %.6g $x}]
        dict set s step_min_ratio [format %.6g [tcl::mathfunc::min {*}$r]]
        dict set s step_max_ratio [format %.6g [tcl::mathfunc::max {*}$r]]
        foreach x $steps { if {$x <= 0} { dict set s monotonic false } }
    }
    set eq {}
    for {set i 0} {$i < $n} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set a [lindex $f $i]
            set b [lindex $f $j]
            if {abs($a - $b) <= $equal_frac * min($a, $b)} { lappend eq [list $i $j] }
        }
    }
    dict set s equal_codes $eq
    dict set s f_lo_ghz [dict get $lo f_ghz]
    dict set s f_hi_ghz [dict get $hi f_ghz]
    dict set s sens_per_v [format %.6g [expr {([dict get $hi f_ghz] - [dict get $lo f_ghz]) / $fmid / ($vhi - $vlo)}]]
    # uW over GHz: the mid code's mean power over its frequency
    set m [dict get $codes $mid]
    dict set s power_per_ghz_uw [format %.6g [expr {[dict get $m i_vdda_ua] * $vdda / [dict get $m f_ghz]}]]
    return $s
}

proc dco::bench {netlist cell corner out spec_file jobs reference {map {}}} {
    variable tstep_ps
    check_corner $corner
    set spec [load_spec $spec_file]
    if {![file readable $netlist]} { error "netlist $netlist does not exist" }
    if {![string is integer -strict $jobs] || $jobs < 1} { error "--jobs '$jobs': must be a whole number >= 1" }
    if {$reference && ![llength $map]} { set map [dict get $spec reference pin_map] }
    if {[llength $map] % 2} { error "--pin-map '$map': must be pairs OUR_PIN KIT_PIN" }
    dict for {o t} $map {
        if {$o ni [dict keys [dict get $spec pins]]} { error "--pin-map '$map': $o is not a pin of [dict get $spec cell]" }
    }
    set b [dict get $spec bench]
    set pins [subckt_pins $netlist $cell]
    set trims [ring_trims $spec $pins $map $reference $netlist $cell]
    set stages [dict get $b stages]
    set vdda [dict get $b vdda_v]
    set vlo [dict get $b vdda_lo_v]
    set vhi [dict get $b vdda_hi_v]
    set mid [expr {[llength $trims] ? [dict get $b mid_code] : 0}]
    set points {}
    for {set c 0} {$c < (1 << [llength $trims])} {incr c} { dict set points code$c [list $c $vdda] }
    dict set points lo [list $mid $vlo]
    dict set points hi [list $mid $vhi]
    set res [run_points $points $netlist $cell $corner $pins $trims $map $stages \
                 [dict get $b settle] [dict get $b periods] $out $jobs]
    set codes {}
    for {set c 0} {$c < (1 << [llength $trims])} {incr c} { dict set codes $c [dict get $res code$c] }
    set text [slurp $dco::deck]
    set r [dict create cell $cell corner $corner netlist [rel $netlist] stages $stages \
               temp_c [deck_value $text {^\.temp ([\d.]+)} "the temperature"] \
               vdd_v [deck_value $text {^\.param .*\mvdd=([\d.]+)} "vdd"] \
               vdda_v $vdda vdda_lo_v $vlo vdda_hi_v $vhi settle [dict get $b settle] periods [dict get $b periods] \
               tstep_ps $tstep_ps trim_pins $trims mid_code $mid]
    if {$reference} { dict set r pin_map $map }
    dict set r codes $codes
    dict set r supply [dict create lo [dict merge [dict create vdda_v $vlo] [dict get $res lo]] \
                                   hi [dict merge [dict create vdda_v $vhi] [dict get $res hi]]]
    set r [dict merge $r [summary $codes [dict get $res lo] [dict get $res hi] $vlo $vhi $mid $vdda]]
    spit [file join $out bench.json] "[to_json $r]\n"
    return $r
}

# A .param or .temp value of the deck (the deck states its own conditions; the JSON repeats them).
proc dco::deck_value {text pattern what} {
    if {![regexp -line $pattern $text -> v]} { error "[rel $dco::deck]: cannot read $what" }
    return $v
}

# bench.json: keys in order; lists of numbers as arrays, code pairs as arrays of arrays.
proc dco::to_json {r} {
    set s json::write::string
    set o {}
    dict for {k v} $r {
        switch -- $k {
            cell - corner - netlist { lappend o $k [$s $v] }
            trim_pins { lappend o $k [json::write array {*}[lmap t $v {$s $t}]] }
            pin_map { lappend o $k [json::write object {*}[dict map {a b} $v {$s $b}]] }
            steps_ghz - step_ratios { lappend o $k [json::write array {*}$v] }
            equal_codes { lappend o $k [json::write array {*}[lmap p $v {json::write array {*}$p}]] }
            codes { lappend o $k [json::write object {*}[dict map {c f} $v {json::write object {*}$f}]] }
            supply { lappend o $k [json::write object {*}[dict map {c f} $v {json::write object {*}$f}]] }
            default { lappend o $k $v }
        }
    }
    json::write indented 1
    return [json::write object {*}$o]
}

# ---------------------------------------------------------------- targets
# The target misses of one bench (a bench.json dict, or the figures flow/cellflow.py's
# candidate gives: range, step_min_ratio, step_max_ratio, monotonic, sens_per_v) against the
# kit ring's at the same corner (specification, section 5.1; r: the spec's reference): how far
# the tuning range falls short of min_range (1 - range / min_range), how far the smallest
# step's ratio to the mean step lies under step_min and the largest's over step_max (summed),
# 1 for a step of 0 or less (not strictly monotonic), how far |sens| stands over max_ratio
# sens x the kit ring's |sens| (|sens| / limit - 1); each >= 0, and their total. The sizing
# loop adds penalty x total to its cost.
proc dco::verdict {b ref r} {
    set m [dict create range 0.0 steps 0.0 monotonic 0.0 sens 0.0]
    dict set m range [expr {max(0.0, 1.0 - [dict get $b range] / double([dict get $r min_range]))}]
    dict set m steps [expr {max(0.0, [dict get $r step_min] - [dict get $b step_min_ratio])
                            + max(0.0, [dict get $b step_max_ratio] - [dict get $r step_max])}]
    set mono [expr {[dict get $b monotonic] ? 1 : 0}]
    if {[dict exists $b steps_ghz]} { foreach s [dict get $b steps_ghz] { if {$s <= 0} { set mono 0 } } }
    if {!$mono} { dict set m monotonic 1.0 }
    set lim [expr {[dict get $r max_ratio sens] * abs([dict get $ref sens_per_v])}]
    dict set m sens [expr {max(0.0, abs([dict get $b sens_per_v]) / $lim - 1.0)}]
    dict set m total [expr {[dict get $m range] + [dict get $m steps] + [dict get $m monotonic] + [dict get $m sens]}]
    return $m
}

# A verdict of flow/gates.py (every pass/fail limit lives there): GATE applied to the args.
proc dco::gate {name args} {
    variable here
    set out [exec [tool PY python3] [file join $here gates.py] $name {*}$args]
    if {$out ni {true false}} { error "flow/gates.py $name $args: printed '$out'" }
    return $out
}

# The targets of one corner, each judged by flow/gates.py: {key {value limit met}}.
#   monotonic  the smallest step (GHz), failing if at most 0 (gate at_most, negated)
#   range      fmax / fmin over the codes, at least min_range (ratio_at_least)
#   step_min   the smallest step over the mean step, at least step_min (ratio_at_least)
#   step_max   the largest step over the mean step, at most step_max (ratio_ok)
#   sens       |sens| over the kit ring's |sens|, at most max_ratio sens (ratio_ok)
proc dco::judge {b ref r} {
    set f [lmap c [lsort -integer [dict keys [dict get $b codes]]] {dict get $b codes $c f_ghz}]
    set steps [dict get $b steps_ghz]
    set smin [tcl::mathfunc::min {*}$steps]
    set smax [tcl::mathfunc::max {*}$steps]
    set mean [expr {([lindex $f end] - [lindex $f 0]) / ([llength $f] - 1.0)}]
    set fmax [tcl::mathfunc::max {*}$f]
    set fmin [tcl::mathfunc::min {*}$f]
    set s [expr {abs([dict get $b sens_per_v])}]
    set k [expr {abs([dict get $ref sens_per_v])}]
    set out {}
    dict set out monotonic [list $smin 0 [expr {![gate at_most $smin 0]}]]
    dict set out range [list [expr {$fmax / $fmin}] [dict get $r min_range] [gate ratio_at_least $fmax $fmin [dict get $r min_range]]]
    dict set out step_min [list [expr {$smin / $mean}] [dict get $r step_min] [gate ratio_at_least $smin $mean [dict get $r step_min]]]
    dict set out step_max [list [expr {$smax / $mean}] [dict get $r step_max] [gate ratio_ok $smax $mean [dict get $r step_max]]]
    dict set out sens [list [expr {$s / $k}] [dict get $r max_ratio sens] [gate ratio_ok $s $k [dict get $r max_ratio sens]]]
    return $out
}

# ---------------------------------------------------------------- report
# A field of a JSON file (keys a path), named by file, line and field when missing or not a
# number (num 1). The line: each key found at or below the line of the key before it.
proc dco::field {d path keys {num 1}} {
    if {![dict exists $d {*}$keys]} { error "[jwhere $path $keys]: field [join $keys .] is missing" }
    set v [dict get $d {*}$keys]
    if {$num && ![string is double -strict $v]} { error "[jwhere $path $keys]: field [join $keys .] = '$v' is not a number" }
    return $v
}

proc dco::jwhere {path keys} {
    set at 0
    set lines [split [slurp $path] \n]
    foreach k $keys {
        set n 0
        foreach ln $lines {
            incr n
            if {$n > $at && [string first "\"$k\"" $ln] >= 0} { set at $n; break }
        }
    }
    return [expr {$at ? "$path:$at" : $path}]
}

proc dco::load_json {path} {
    if {![file readable $path]} { error "$path is missing: run `make` first" }
    if {[catch {json::json2dict [slurp $path]} d]} { error "$path: not JSON ($d)" }
    return $d
}

# One corner's bench from a JSON file (under prefix keys), every figure the report prints
# checked present and numeric; the codes 0..n-1.
proc dco::check_bench {d path prefix ours} {
    set b [field $d $path $prefix 0]
    foreach k {stages temp_c vdd_v vdda_v vdda_lo_v vdda_hi_v settle periods tstep_ps mid_code f_lo_ghz f_hi_ghz sens_per_v power_per_ghz_uw} {
        field $d $path [concat $prefix $k]
    }
    set codes [field $d $path [concat $prefix codes] 0]
    set n [dict size $codes]
    if {$ours && $n < 2} { error "[jwhere $path [concat $prefix codes]]: field [join [concat $prefix codes] .] has $n code(s)" }
    for {set c 0} {$c < $n} {incr c} {
        foreach k {f_ghz period_ps i_vdda_ua e_cycle_fj ipeak_ua} { field $d $path [concat $prefix codes $c $k] }
    }
    if {$ours} {
        foreach k {range} { field $d $path [concat $prefix $k] }
        foreach k {steps_ghz step_ratios} {
            set v [field $d $path [concat $prefix $k] 0]
            if {[llength $v] != $n - 1} { error "[jwhere $path [concat $prefix $k]]: field [join [concat $prefix $k] .] has [llength $v] entries, not [expr {$n - 1}]" }
        }
    }
    return $b
}

proc dco::netlist_kind {b} {
    set p [file join $dco::root [dict get $b netlist]]
    if {[file readable $p] && [string match "* NGSPICE file created from*" [lindex [split [slurp $p] \n] 0]]} {
        return "Magic's extraction of the layout by flow/magic/extract.tcl (C parasitics)"
    }
    return "a schematic netlist (no layout parasitics)"
}

proc dco::yesno {x} { expr {$x ? "yes" : "no"} }
# The trim levels of code c, MSB first.
proc dco::bits {c n} {
    set out {}
    for {set j [expr {$n - 1}]} {$j >= 0} {incr j -1} { lappend out [expr {($c >> $j) & 1}] }
    return [join $out " "]
}

proc dco::report {cell build out svg} {
    variable root
    set spec [load_spec [file join $root cells $cell $cell.spec.tcl]]
    set sop [file join $build signoff.json]
    set refp [file join $build ref reference.json]
    set so [load_json $sop]
    set ref [load_json $refp]
    set r [dict get $spec reference]
    set kit [dict get $r cell]
    set corners [dict get $spec bench corners]
    set mid [dict get $spec bench mid_code]
    set ours {}
    set kits {}
    foreach c $corners {
        dict set ours $c [check_bench $so $sop [list bench $c] 1]
        dict set kits $c [check_bench $ref $refp [list $c] 0]
    }
    set b0 [dict get $ours [lindex $corners 0]]
    set k0 [dict get $kits [lindex $corners 0]]
    set n [dict size [dict get $b0 codes]]
    set trims [dict get $b0 trim_pins]
    set stages [dict get $b0 stages]
    set P [dict get $b0 periods]
    set vdda [dict get $b0 vdda_v]
    set vlo [dict get $b0 vdda_lo_v]
    set vhi [dict get $b0 vdda_hi_v]
    set ring "$kit ring"
    set L {}
    lappend L "# $cell: the DCO's delay stage beside a ring of $kit" ""
    lappend L "The DCO's current-starved inverting stage with a [llength $trims]-bit binary trim ([lindex $trims end] the MSB)\
        on its own analog supply VDDA (specification, sections 3.8 and 5.1), measured in a ring of $stages of its\
        copies beside a ring of $stages $kit ([join [lmap {o t} [dict get $k0 pin_map] {string cat "its $t on our $o"}] {, }]:\
        the kit inverter runs from VDDA too). Ours: `[dict get $b0 netlist]`, [netlist_kind $b0]; the kit ring's:\
        `[dict get $k0 netlist]`, [netlist_kind $k0]." ""
    lappend L "Bench: flow/bench/dco_ring.sp at [dict get $b0 temp_c] C, VDDA $vdda V, VDD [dict get $b0 vdd_v] V (a trim pin at\
        VDD for a set bit, at 0 V otherwise); each stage wired by its pin names, the ring started from alternate\
        levels; [dict get $b0 settle] periods left out, the next $P measured; time step [dict get $b0 tstep_ps] ps.\
        The supply sensitivity at code $mid from VDDA $vlo V and $vhi V (the kit ring's VDD the same)." ""
    lappend L "Definitions: f, the window's $P periods over its length, the window opened and closed by rising\
        crossings of VDDA / 2 at one node of the ring. I(VDDA): the mean current VDDA delivers over the window. Energy per\
        cycle: VDDA x its charge over the window / $P, the mean power over f, for the whole ring of $stages stages.\
        Peak I(VDDA): the largest |I(VDDA)| in the window. Step: f at the next code less f at this one; the mean\
        step, (f at code [expr {$n - 1}] - f at code 0) / [expr {$n - 1}]. Supply sensitivity: (f at $vhi V - f at $vlo V)\
        / f at $vdda V / [format %g [expr {$vhi - $vlo}]] V, at code $mid. Power per GHz: the mean VDDA power at code\
        $mid over its f." ""
    foreach c $corners {
        set b [dict get $ours $c]
        set k [dict get $kits $c]
        lappend L "## $c" ""
        lappend L "| code | [join [lreverse $trims] { }] | f (GHz) | period (ps) | I(VDDA) (uA) | energy per cycle (fJ) |\
            peak I(VDDA) (uA) | step to next code (GHz) | step / mean step |" "|---|---|---|---|---|---|---|---|---|"
        for {set i 0} {$i < $n} {incr i} {
            set x [dict get $b codes $i]
            set st -
            set sr -
            if {$i < $n - 1} {
                set st [format %.4f [lindex [dict get $b steps_ghz] $i]]
                set sr [format %.3f [lindex [dict get $b step_ratios] $i]]
            }
            lappend L "| $i | [bits $i [llength $trims]] | [format %.4f [dict get $x f_ghz]] | [format %.2f [dict get $x period_ps]] |\
                [format %.2f [dict get $x i_vdda_ua]] | [format %.3f [dict get $x e_cycle_fj]] | [format %.2f [dict get $x ipeak_ua]] | $st | $sr |"
        }
        set x [dict get $k codes 0]
        lappend L "| $ring | - | [format %.4f [dict get $x f_ghz]] | [format %.2f [dict get $x period_ps]] |\
            [format %.2f [dict get $x i_vdda_ua]] | [format %.3f [dict get $x e_cycle_fj]] | [format %.2f [dict get $x ipeak_ua]] | - | - |"
        lappend L ""
    }
    lappend L "## Beside the kit ring" ""
    lappend L "| corner | figure | $cell | $ring | ratio |" "|---|---|---|---|---|"
    foreach c $corners {
        set b [dict get $ours $c]
        set k [dict get $kits $c]
        set fk [dict get $k codes 0 f_ghz]
        foreach i [list 0 $mid [expr {$n - 1}]] {
            set fo [dict get $b codes $i f_ghz]
            lappend L "| $c | f at code $i (GHz) | [format %.4f $fo] | [format %.4f $fk] | [format %.3f [expr {$fo / $fk}]] |"
        }
        lappend L "| $c | tuning range, fmax / fmin | [format %.3f [dict get $b range]] | - | - |"
        lappend L "| $c | mean step (GHz) | [format %.4f [dict get $b mean_step_ghz]] | - | - |"
        foreach {key v} [list f_lo_ghz $vlo f_hi_ghz $vhi] {
            lappend L "| $c | f at VDDA $v V, code $mid (GHz) | [format %.4f [dict get $b $key]] | [format %.4f [dict get $k $key]] |\
                [format %.3f [expr {[dict get $b $key] / [dict get $k $key]}]] |"
        }
        lappend L "| $c | supply sensitivity at code $mid (%/V) | [format %.2f [expr {100 * [dict get $b sens_per_v]}]] |\
            [format %.2f [expr {100 * [dict get $k sens_per_v]}]] | [format %.3f [expr {[dict get $b sens_per_v] / [dict get $k sens_per_v]}]] |"
        lappend L "| $c | power per GHz at code $mid (uW/GHz) | [format %.3f [dict get $b power_per_ghz_uw]] |\
            [format %.3f [dict get $k power_per_ghz_uw]] | [format %.3f [expr {[dict get $b power_per_ghz_uw] / [dict get $k power_per_ghz_uw]}]] |"
        set eq [dict get $b equal_codes]
        lappend L "| $c | codes within [format %g [expr {100 * $dco::equal_frac}]] % of each other in f |\
            [expr {[llength $eq] ? [join [lmap p $eq {join $p { and }}] {; }] : "none"}] | - | - |"
    }
    lappend L ""
    lappend L "## Targets (specification, section 5.1)" ""
    lappend L "Judged by flow/gates.py at every corner; the supply sensitivity against the kit ring's at the same corner." ""
    lappend L "| corner | target | $cell | limit | met |" "|---|---|---|---|---|"
    set labels [dict create monotonic {{strictly monotonic in code: the smallest step (GHz)} > %.4f} \
                    range {{tuning range, fmax / fmin} >= %.3f} \
                    step_min {{smallest step / mean step} >= %.3f} \
                    step_max {{largest step / mean step} <= %.3f} \
                    sens [list "supply sensitivity at code $mid, ours over the $ring's (magnitudes)" <= %.3f]]
    foreach c $corners {
        dict for {key j} [judge [dict get $ours $c] [dict get $kits $c] $r] {
            lassign $j v lim met
            lassign [dict get $labels $key] label sense fmt
            lappend L "| $c | $label | [format $fmt $v] | $sense $lim | [yesno $met] |"
        }
    }
    lappend L ""
    set lines {}
    foreach k {drc drc_abut} { if {[dict exists $so $k clean]} { lappend lines "DRC[expr {$k eq "drc" ? " alone" : " abutted"}] [expr {[dict get $so $k clean] ? "clean" : "VIOLATIONS"}]" } }
    if {[dict exists $so lvs match]} {
        lappend lines "LVS [expr {[dict get $so lvs match] ? "match" : "MISMATCH"}] (alone and as an instance bound by position)"
    }
    if {[llength $lines]} { lappend L "Sign-off: [join $lines {, }]." "" }
    lappend L "!\[frequency against code\](../cells/$cell/$cell.freq.svg)"
    spit $out "[join $L \n]\n"
    spit $svg [freq_svg $cell $corners $ours $kits $ring reports/$cell.md]
}

# ---------------------------------------------------------------- the plot
# flow/datasheet.py's look: linear axes on 1-2-5 ticks, the corners by dash, ours filled
# points, the kit ring a line at its frequency; every point and line carries its source.
proc dco::lin_ticks {lo hi} {
    set span [expr {$hi > $lo ? $hi - $lo : (abs($hi) > 0 ? abs($hi) : 1.0)}]
    set e0 [expr {int(floor(log10($span)))}]
    for {set e [expr {$e0 - 1}]} {$e <= $e0 + 1} {incr e} {
        foreach m {1 2 5} {
            set step [expr {$m * pow(10, $e)}]
            set a [expr {floor($lo / $step + 1e-9) * $step}]
            set b [expr {ceil($hi / $step - 1e-9) * $step}]
            set k [expr {int(round(($b - $a) / $step))}]
            if {$k <= 8} {
                set ticks {}
                for {set i 0} {$i <= $k} {incr i} { lappend ticks [expr {$a + $step * $i}] }
                return [list $a $b $ticks]
            }
        }
    }
    error "no tick step for $lo..$hi"
}

proc dco::num {v} {
    set s [format %.6f $v]
    set s [string trimright [string trimright $s 0] .]
    expr {$s in {-0 ""} ? 0 : $s}
}

proc dco::f1 {v} {
    set s [format %.1f $v]
    expr {$s eq "-0.0" ? "0.0" : $s}
}

proc dco::esc {s} { string map {& &amp; < &lt; > &gt;} $s }

proc dco::freq_svg {cell corners ours kits ring md} {
    set W 300; set H 240; set L 62; set R 14; set T 34; set B 44
    set dashes {"" "6 3" "2 2" "8 2 2 2" "1 3"}
    set n [dict size [dict get $ours [lindex $corners 0] codes]]
    set ys {}
    foreach c $corners {
        for {set i 0} {$i < $n} {incr i} { lappend ys [dict get $ours $c codes $i f_ghz] }
        lappend ys [dict get $kits $c codes 0 f_ghz]
    }
    lassign [lin_ticks 0 [expr {$n - 1}]] x0 x1 xt
    lassign [lin_ticks [expr {min(0.0, [tcl::mathfunc::min {*}$ys])}] [tcl::mathfunc::max {*}$ys]] y0 y1 yt
    set X [list v [string map [list @L $L @W $W @X0 $x0 @X1 $x1] {expr {@L + @W * ($v - @X0) / (@X1 - @X0)}}]]
    set Y [list v [string map [list @T $T @H $H @Y0 $y0 @Y1 $y1] {expr {@T + @H * (1 - ($v - @Y0) / (@Y1 - @Y0))}}]]
    set legend {}
    set i 0
    foreach c $corners {
        lappend legend [list #1f77b4 [lindex $dashes $i] 1 "$cell, $c" "ours at $c: table $c of $md"]
        incr i
    }
    set i 0
    foreach c $corners {
        lappend legend [list #d62728 [lindex $dashes $i] "" "$ring, $c" "the kit ring at $c: table $c of $md"]
        incr i
    }
    set width [expr {$L + $W + $R}]
    set height [expr {$T + $H + $B + 18 * [llength $legend] + 10}]
    set o {}
    lappend o "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$width\" height=\"$height\" viewBox=\"0 0 $width $height\" font-family=\"sans-serif\" font-size=\"11\">"
    lappend o "<title>[esc "$cell: ring frequency against trim code, beside the $ring"]</title>"
    lappend o "<rect x=\"0\" y=\"0\" width=\"$width\" height=\"$height\" fill=\"#ffffff\"/>"
    set b0 [dict get $ours [lindex $corners 0]]
    lappend o "<text x=\"[f1 [expr {$L + $W / 2.0}]]\" y=\"[expr {$T - 12}]\" text-anchor=\"middle\" font-weight=\"bold\">[esc "the ring's frequency at each trim code"]</text>"
    foreach t $xt {
        set x [f1 [apply $X $t]]
        lappend o "<line x1=\"$x\" y1=\"$T\" x2=\"$x\" y2=\"[expr {$T + $H}]\" stroke=\"#dddddd\"/>"
    }
    foreach t $xt {
        lappend o "<text class=\"tick\" x=\"[f1 [apply $X $t]]\" y=\"[expr {$T + $H + 14}]\" text-anchor=\"middle\">[num $t]</text>"
    }
    foreach t $yt {
        set y [f1 [apply $Y $t]]
        lappend o "<line x1=\"$L\" y1=\"$y\" x2=\"[expr {$L + $W}]\" y2=\"$y\" stroke=\"#dddddd\"/>"
    }
    foreach t $yt {
        lappend o "<text class=\"tick\" x=\"[expr {$L - 5}]\" y=\"[f1 [apply $Y $t]]\" text-anchor=\"end\" dominant-baseline=\"middle\">[num $t]</text>"
    }
    # the kit ring: one frequency a corner, a line across the codes
    set i 0
    foreach c $corners {
        set fk [dict get $kits $c codes 0 f_ghz]
        set y [f1 [apply $Y $fk]]
        set d [lindex $dashes $i]
        lappend o "<line x1=\"$L\" y1=\"$y\" x2=\"[expr {$L + $W}]\" y2=\"$y\" stroke=\"#d62728\" stroke-width=\"1.5\"[expr {$d ne "" ? " stroke-dasharray=\"$d\"" : ""}]><title>[esc "$md, table $c, row $ring, column f (GHz) = [format %.4f $fk]"]</title></line>"
        incr i
    }
    lappend o "<rect x=\"$L\" y=\"$T\" width=\"$W\" height=\"$H\" fill=\"none\" stroke=\"#000000\"/>"
    lappend o "<text x=\"[f1 [expr {$L + $W / 2.0}]]\" y=\"[expr {$T + $H + 32}]\" text-anchor=\"middle\">[esc "trim code ([join [lreverse [dict get $b0 trim_pins]] { }])"]</text>"
    set i 0
    foreach c $corners {
        set d [lindex $dashes $i]
        set pts {}
        for {set k 0} {$k < $n} {incr k} { lappend pts "[f1 [apply $X $k]],[f1 [apply $Y [dict get $ours $c codes $k f_ghz]]]" }
        lappend o "<polyline points=\"[join $pts { }]\" fill=\"none\" stroke=\"#1f77b4\" stroke-width=\"1.5\"[expr {$d ne "" ? " stroke-dasharray=\"$d\"" : ""}]/>"
        for {set k 0} {$k < $n} {incr k} {
            set f [dict get $ours $c codes $k f_ghz]
            lappend o "<circle cx=\"[f1 [apply $X $k]]\" cy=\"[f1 [apply $Y $f]]\" r=\"2.5\" stroke=\"#1f77b4\" fill=\"#1f77b4\"><title>[esc "$md, table $c, row $k, column f (GHz) = [format %.4f $f]"]</title></circle>"
        }
        incr i
    }
    lappend o "<text transform=\"translate(14,[f1 [expr {$T + $H / 2.0}]]) rotate(-90)\" text-anchor=\"middle\">frequency (GHz)</text>"
    set i 0
    foreach e $legend {
        lassign $e colour dash filled text tip
        set y [expr {$T + $H + $B + 8 + 18 * $i}]
        # no tooltip: the legend names a series; its numbers are the points' own
        lappend o "<g>"
        lappend o "<line x1=\"$L\" y1=\"$y\" x2=\"[expr {$L + 30}]\" y2=\"$y\" stroke=\"$colour\" stroke-width=\"1.5\"[expr {$dash ne "" ? " stroke-dasharray=\"$dash\"" : ""}]/>"
        if {$filled ne ""} { lappend o "<circle cx=\"[expr {$L + 15}]\" cy=\"$y\" r=\"2.5\" stroke=\"$colour\" fill=\"$colour\"/>" }
        lappend o "<text x=\"[expr {$L + 38}]\" y=\"$y\" dominant-baseline=\"middle\">[esc $text]</text></g>"
        incr i
    }
    lappend o "</svg>"
    return "[join $o \n]\n"
}

# ---------------------------------------------------------------- command line
proc dco::main {argv} {
    variable root
    set cmd [lindex $argv 0]
    set opts {}
    set rest [lrange $argv 1 end]
    # --reference takes no value (bench --reference is the reference command)
    if {[set i [lsearch -exact $rest --reference]] >= 0} {
        set rest [lreplace $rest $i $i]
        if {$cmd eq "bench"} { set cmd reference } else { error "--reference goes with bench" }
    }
    foreach {k v} $rest {
        if {![string match --* $k] || $v eq ""} { error "usage: flow/dco.tcl bench|reference|report --OPTION VALUE ... (bench: also --reference)" }
        dict set opts [string range $k 2 end] $v
    }
    set opt {{opts k} {
        if {![dict exists $opts $k]} { error "missing --$k" }
        return [dict get $opts $k]
    }}
    set get {{opts k default} { expr {[dict exists $opts $k] ? [dict get $opts $k] : $default} }}
    switch -- $cmd {
        bench - reference {
            set cell [apply $opt $opts cell]
            set spec [expr {$cmd eq "bench" ? [apply $get $opts spec [file join $root cells $cell $cell.spec.tcl]] : [apply $opt $opts spec]}]
            set r [bench [apply $opt $opts netlist] $cell [apply $opt $opts corner] [apply $opt $opts out] $spec \
                       [apply $get $opts jobs 1] [expr {$cmd eq "reference"}] [apply $get $opts pin-map {}]]
            puts [json::write object f_lo_ghz [dict get $r f_lo_ghz] f_hi_ghz [dict get $r f_hi_ghz] \
                      range [dict get $r range] sens_per_v [dict get $r sens_per_v]]
        }
        report {
            set cell [apply $opt $opts cell]
            report $cell [apply $opt $opts build] [apply $opt $opts out] \
                [apply $get $opts svg [file join $root cells $cell $cell.freq.svg]]
        }
        default { error "unknown command '$cmd' (bench, reference, report)" }
    }
}

# Run as a script; sourced (the sizing loop, the tests), only the procs are defined.
if {[info exists argv0] && [file tail $argv0] eq "dco.tcl"} {
    if {[catch {dco::main $argv} msg]} {
        puts stderr [expr {[string match nokit:* $msg] ? $msg : "dco: $msg"}]
        exit 2
    }
}
