# The synthesized block's report (reports/synth_block.md) and its figures in one JSON
# (BUILD/synth_block.json), from the steps' own JSON files: BUILD/synth/synth.json,
# BUILD/equiv/equiv.json and BUILD/RUN/run.json per run of the spec. Sourced by
# flow/synth/synth_block.tcl (step report).

proc sb::pct {x} { format %.1f [expr {100.0 * $x}] }

# One value per run: script evaluated in the caller's scope with r the run's figures.
proc sb::each_run {script} {
    set body "set r \[dict get \$runs \$__n\]\n$script"
    uplevel 1 [list lmap __n [uplevel 1 {set names}] $body]
}

proc sb::report {spec_file build report} {
    set spec [sspec::load $spec_file]
    set top [dict get $spec block]
    set syn [sb::read_json $build/synth/synth.json]
    set eq [sb::read_json $build/equiv/equiv.json]
    set names [dict keys [dict get $spec runs]]
    set runs [dict create]
    set raw {}
    foreach n $names {
        dict set runs $n [sb::read_json $build/$n/run.json]
        lappend raw $n [sb::j raw [string trim [sb::slurp $build/$n/run.json]]]
    }
    sb::spit $build/synth_block.json [sb::j obj [list spec [sb::j str $spec_file] \
        synth [sb::j raw [string trim [sb::slurp $build/synth/synth.json]]] \
        equiv [sb::j raw [string trim [sb::slurp $build/equiv/equiv.json]]] runs [sb::j obj $raw]]]

    set yes {b {expr {$b ? "yes" : "no"}}}
    proc row {args} { return "| [join $args { | }] |" }
    set hdr [concat [list figure] [lmap n $names {set n}]]
    set sep "|[string repeat ---| [llength $hdr]]"
    set prov [lsort -unique [concat {*}[lmap n $names {dict get $runs $n provisional_views}]]]

    set L [list "# Synthesized block: $top" ""]
    if {[llength $prov]} {
        lappend L "**Provisional views** ([join $prov {, }]): these figures are not the library's." ""
    }
    lappend L "`[dict get $spec rtl]` (the TDC's thermometer-to-binary encoder: 31 taps, each voted with its two\
neighbours, the 1 -> 0 transition found, one-hot to a 5-bit count), mapped by Yosys and ABC onto\
`[dict get $syn liberty]`, proven equal to the RTL through the cells' Verilog models, then placed by\
OpenROAD at each utilisation of `$spec_file`, its rows filled, routed, streamed with the cells' GDS and\
signed off with the kit's KLayout DRC and LVS, extracted by OpenRCX and timed by OpenSTA. Written by\
flow/synth/synth_block.tcl (make synth_block); figures in build/synth_block/synth_block.json." ""

    lappend L "## Synthesis" "" "| figure | value |" "|---|---|"
    lappend L [row "mapped cells (netlist [dict get $syn netlist]; at least [dict get $spec synth min_cells])" [dict get $syn cells]]
    lappend L [row "cell area (Liberty)" "[format %.2f [dict get $syn area_um2]] um2"]
    lappend L [row "dont_use (ABC)" [join [dict get $syn dont_use] {, }]]
    lappend L [row "ties" "through hilomap only ([lindex [dict get $spec synth tiehi] 0], [lindex [dict get $spec synth tielo] 0])"]
    lappend L [row "equivalence with the RTL (Yosys miter -equiv, sat -verify -prove trigger 0; lib/thrumline.v models)" \
        [dict get $eq verdict]]
    lappend L ""

    lappend L "## Cells by master" "" \
        "Logic cells and taps as the mapped netlist holds them and as each run placed them; the fillers that\
filler_placement put in the rows' gaps (LEF CLASS CORE SPACER) apart." ""
    lappend L [row master "mapped netlist" {*}[lmap n $names {string cat "placed, $n"}]] \
        "|[string repeat ---| [expr {2 + [llength $names]}]]"
    set masters {}
    foreach n $names {
        set p [dict get $runs $n signoff pnr]
        foreach m [dict keys [dict get $p masters]] {
            if {![dict exists $p fillers $m]} { lappend masters $m }
        }
    }
    set masters [lsort -unique [concat $masters [dict keys [dict get $syn by_master]]]]
    foreach m $masters {
        set mapped [expr {[dict exists $syn by_master $m] ? [dict get $syn by_master $m] : 0}]
        lappend L [row $m $mapped {*}[sb::each_run {
            expr {[dict exists $r signoff pnr masters $m] ? [dict get $r signoff pnr masters $m] : 0}
        }]]
    }
    set fillers [lsort -unique [concat {*}[lmap n $names {dict keys [dict get $runs $n signoff pnr fillers]}]]]
    foreach m $fillers {
        lappend L [row "filler: $m" - {*}[sb::each_run {
            expr {[dict exists $r signoff pnr fillers $m] ? [dict get $r signoff pnr fillers $m] : 0}
        }]]
    }
    lappend L ""

    lappend L "## Placement and routing" "" [row {*}$hdr] $sep
    lappend L [row "utilisation asked" {*}[sb::each_run {string cat [sb::pct [dict get $r utilisation_asked]] " %"}]]
    lappend L [row "core (SITEs x rows)" {*}[sb::each_run {
        set c [dict get $r signoff pnr core_um]
        format "%g x %g um (%d x %d)" [expr {[lindex $c 2] - [lindex $c 0]}] [expr {[lindex $c 3] - [lindex $c 1]}] \
            [dict get $r core_sites] [dict get $r core_rows]
    }]]
    lappend L [row "die" {*}[sb::each_run {
        set c [dict get $r signoff pnr die_um]
        format "%g x %g um" [expr {[lindex $c 2] - [lindex $c 0]}] [expr {[lindex $c 3] - [lindex $c 1]}]
    }]]
    lappend L [row "global placement density" {*}[sb::each_run {dict get $r place_density}]]
    lappend L [row "taps inserted (tapcell, [dict get $spec tap], at most LU.b apart)" {*}[sb::each_run {dict get $r signoff pnr taps_inserted}]]
    lappend L [row "cell area (logic and taps)" {*}[sb::each_run {format "%g um2" [dict get $r signoff pnr cell_area_um2]}]]
    lappend L [row "utilisation reached (cell area / core area)" {*}[sb::each_run {string cat [sb::pct [dict get $r signoff pnr utilisation]] " %"}]]
    lappend L [row "filler area (filler_placement)" {*}[sb::each_run {format "%g um2" [dict get $r signoff pnr filler_area_um2]}]]
    lappend L [row "one-site gaps between cells" {*}[sb::each_run {dict get $r signoff def one_site_gaps}]]
    lappend L [row "SITEs of the rows left unfilled" {*}[sb::each_run {format %g [dict get $r signoff def unfilled_sites]}]]
    lappend L [row "detailed-route violations" {*}[sb::each_run {dict get $r signoff pnr drvs}]]
    lappend L ""

    lappend L "## Sign-off (the kit's KLayout decks)" "" [row {*}$hdr] $sep
    lappend L [row "DRC, full deck with extra rules, no density, routed GDS" {*}[sb::each_run {
        expr {[dict get $r signoff drc clean] ? "clean" : "FAIL [dict get $r signoff drc violations]"}
    }]]
    lappend L [row "LVS (deep, top ports checked) against the block CDL" {*}[sb::each_run {
        expr {[dict get $r signoff lvs match] ? "match" : "MISMATCH"}
    }]]
    lappend L ""

    set c [dict get $spec clock]
    lappend L "## Timing" "" \
        "OpenSTA on OpenRCX parasitics (\$[dict get $spec rc [dict get $spec corners tt rc] root]/[dict get $spec rc \
[dict get $spec corners tt rc] file], model [dict get $spec rc [dict get $spec corners tt rc] model_index]) at\
`[dict get $spec corners tt liberty]`; SDC from `$spec_file`: virtual clock [dict get $c name] of\
[dict get $c period_ns] ns, every input ([dict get $spec input ports]) [dict get $spec input delay_ns] ns after it, its\
edge [dict get $spec input transition_ps] ps (20-80 %), every output ([dict get $spec output ports]) required [dict get $spec output delay_ns] ns\
before the next edge with [dict get $spec output load_ff] fF on it. The delay is the worst path's arrival less the\
input delay." "" [row {*}$hdr] $sep
    lappend L [row "worst path: start" {*}[sb::each_run {string cat "`" [dict get $r worst_path start] "`"}]]
    lappend L [row "worst path: end" {*}[sb::each_run {string cat "`" [dict get $r worst_path end] "`"}]]
    lappend L [row "worst path: delay" {*}[sb::each_run {format "%.1f ps" [expr {1e3 * [dict get $r worst_path delay_ns]}]}]]
    lappend L [row "slack against the clock" {*}[sb::each_run {format "%.1f ps" [expr {1e3 * [dict get $r worst_path slack_ns]}]}]]
    lappend L [row "max_transition / max_capacitance violations" {*}[sb::each_run {dict get $r limit_violations}]]
    lappend L [row "STA applied the spec's SDC, derates, limits and corner-RC pair" {*}[sb::each_run {
        expr {[llength [dict get $r sta_mismatches]] ? "NO" : "yes"}
    }]]
    lappend L ""

    # Run times are a machine's, not the block's: printed by the run, kept out of the report
    # so that it is the same on every machine.
    set total [expr {[dict get $syn seconds] + [dict get $eq seconds]}]
    foreach n $names {
        dict for {k v} [dict get $runs $n seconds] { set total [expr {$total + $v}] }
    }
    puts "synth_block: all steps, one after the other, [format %.1f $total] s (build/synth_block/synth_block.json has each)"
    sb::spit $report [join $L \n]
}
