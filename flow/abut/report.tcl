# reports/abut.md: the abutment check over placements (specification, section 3.7), our
# cells beside the kit's reference run, from the verdicts flow/abut/placements.tcl wrote.
#   tclsh flow/abut/report.tcl --ours build/abut_all/placements.json --kit build/abut_kit/placements.json --out reports/abut.md
package require json

namespace eval abutrep {
    variable kinds {row_abut row_fill vdd_stack vss_stack vdd_diag_bare vss_diag_bare vdd_diag_fill vss_diag_fill}
    variable what {
        row_abut      "B abutted right of A in one row"
        row_fill      "B 1, 2 or 3 SITEs right of A, the gap filled"
        vdd_stack     "B in the flipped row above (sharing VDD), at A's x"
        vss_stack     "B in the flipped row below (sharing VSS), at A's x"
        vdd_diag_bare "B diagonal across VDD, nothing else around"
        vss_diag_bare "B diagonal across VSS, nothing else around"
        vdd_diag_fill "B diagonal across VDD, both rows filled"
        vss_diag_fill "B diagonal across VSS, both rows filled"
    }
    # Failing configurations listed by name, at most this many per run (all are in the JSON).
    variable list_max 20
}

proc abutrep::load {file} {
    if {![file readable $file]} { error "report: $file is missing (run flow/abut/placements.tcl first)" }
    set fh [open $file]
    set d [::json::json2dict [read $fh]]
    close $fh
    return $d
}

proc abutrep::dxs {d key} {
    return [join [lmap v [dict get $d $key] {if {$v > 0} {string cat + $v} else {set v}}] ", "]
}

proc abutrep::verdict {d} {
    set t [dict get $d totals]
    if {[dict get $d clean]} {
        return "clean: [dict get $t configurations] configurations, no marker"
    }
    return "FAILS: [dict get $t failing] of [dict get $t configurations] configurations,\
            [dict get $t markers_without_tile] markers outside every tile"
}

# The failing configurations grouped by kind and offset: table rows of their rules, how many
# there are and the cells they hold.
proc abutrep::failing_groups {failing} {
    set groups {}
    foreach c $failing {
        set words [split [dict get $c name]]
        set key [lindex $words 0]
        if {[string match *=* [lindex $words 1]]} { append key " [lindex $words 1]" }
        dict lappend groups $key $c
    }
    set lines {}
    dict for {key cs} $groups {
        set rules {}
        set cells {}
        foreach c $cs {
            foreach r [dict keys [dict get $c rules]] { dict set rules $r 1 }
            foreach i [dict get $c insts] { dict set cells [lindex $i 0] 1 }
        }
        lappend lines "| $key | [join [lsort [dict keys $rules]] {, }] | [llength $cs] |\
            [join [lsort [dict keys $cells]] {, }] |"
    }
    return $lines
}

proc abutrep::run_lines {title d} {
    variable kinds
    variable list_max
    set t [dict get $d totals]
    set dr [dict get $d drc]
    set out {}
    lappend out "## $title" ""
    lappend out "Cells: [join [lmap c [dict get $d cells] {string cat `$c`}] {, }];\
        fillers: [expr {[llength [dict get $d fillers]] ? [join [lmap c [dict get $d fillers] {string cat `$c`}] {, }] : "none"}];\
        SITE [dict get $d site_um] um, rows [dict get $d height_um] um high." ""
    lappend out "Verdict: [verdict $d]." ""
    lappend out "DRC: one run of the kit's run_drc.py (--no_density, extra rules on, --run_mode=flat,\
        --mp=[dict get $dr mp]) over [dict get $t instances] placed cells in\
        [dict get $t drawn] tiles (its run time in the JSON). Of configurations that are each other's mirror\
        image (about either axis) one is drawn and each gets its verdict: [dict get $t drawn] of\
        [dict get $t configurations] drawn." ""
    set failing {}
    foreach c [dict get $d configurations] {
        if {[dict get $c verdict] ne "clean"} { lappend failing $c }
    }
    if {[llength $failing]} {
        lappend out "Failing configurations by kind and offset:" "" \
            "| kind | rules | configurations | cells in them |" "|---|---|---|---|"
        lappend out {*}[failing_groups $failing] ""
        lappend out "Failing configurations[expr {[llength $failing] > $list_max ? " (the first $list_max of [llength $failing])" : ""}]:" ""
        foreach c [lrange $failing 0 [expr {$list_max - 1}]] {
            lappend out "- `[dict get $c name]`: [join [lmap {r n} [dict get $c rules] {string cat "$r x$n"}] {, }]"
        }
        lappend out ""
    }
    if {[llength [dict get $d skipped]]} {
        set why {}
        foreach s [dict get $d skipped] { dict incr why [dict get $s why] }
        lappend out "Not built: [join [lmap {w n} $why {string cat "$n ($w)"}] {; }]." ""
    }
    return $out
}

proc abutrep::main {argv} {
    variable kinds
    variable what
    set opt [dict create --ours "" --kit "" --out ""]
    foreach {k v} $argv {
        if {![dict exists $opt $k]} { error "report: unknown option $k" }
        dict set opt $k $v
    }
    set ours [load [dict get $opt --ours]]
    set kit [load [dict get $opt --kit]]
    set L {}
    lappend L "# Abutment check over placements" ""
    lappend L "Written by \`make\` (flow/abut/report.tcl) from build/abut_all/placements.json (our cells)\
        and build/abut_kit/placements.json (the kit's reference cells), each written by\
        flow/abut/placements.tcl. Specification, section 3.7: a cell is DRC clean beside any legal\
        neighbour, abutted, in flipped rows sharing a rail, at any SITE offset (diagonal neighbours\
        across a shared rail included), with or without fillers in the gaps." ""
    lappend L "Every ordered pair of cells (A, B), each cell with itself too, in every orientation pair\
        (A N or FN; B N or FN, which the flipped row turns into FS or S), each configuration in its\
        own tile [dict get $ours tile_gap_um] um from every other; every marker of the DRC run is\
        mapped to the tile that holds it. Diagonal offsets dx: B's left edge at A's right edge\
        plus dx SITEs (negative: overlapping A's span), bare at [dxs $ours bare_dx], filled (fillers\
        the widest first, both rows from the leftmost to the rightmost edge of the pair) at\
        [dxs $ours fill_dx]; row gaps of [join [dict get $ours gaps] {, }] SITEs filled. An offset\
        whose overlap exceeds either cell's width does not exist." ""
    lappend L "| kind | what | ours: configurations | clean | failing | not built | kit: configurations | clean | failing | not built |"
    lappend L "|---|---|---|---|---|---|---|---|---|---|"
    set sum {}
    foreach k $kinds {
        set row "| $k | [dict get $what $k] |"
        foreach d [list $ours $kit] tag {o k} {
            set b [dict get $d totals by_kind $k]
            foreach f {configurations clean failing skipped} {
                append row " [dict get $b $f] |"
                dict incr sum $tag$f [dict get $b $f]
            }
        }
        lappend L $row
    }
    set row "| all | |"
    foreach tag {o k} { foreach f {configurations clean failing skipped} { append row " [dict get $sum $tag$f] |" } }
    lappend L $row ""
    lappend L {*}[run_lines "Our cells" $ours]
    lappend L {*}[run_lines "The kit's cells (reference)" $kit]
    set fh [open [dict get $opt --out] w]
    puts $fh [join $L \n]
    close $fh
}

abutrep::main $argv
