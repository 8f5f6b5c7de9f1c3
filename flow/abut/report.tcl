# reports/abut.md: the placement check (specification, section 3.7), our cells beside the kit's
# reference run.
#   tclsh flow/abut/report.tcl --edges build/abut_edges/edges.json --pairs build/edge_classes/pairs/placements.json \
#       --kit build/abut_kit/placements.json --out reports/abut.md
#       the check by edge classes (flow/abut/edges.tcl): each cell's bands and its DRC alone and
#       beside each class, every pair of classes in every placement
#   tclsh flow/abut/report.tcl --ours build/abut_all/placements.json --kit build/abut_kit/placements.json --out FILE
#       the all-pairs check (flow/abut/placements.tcl: every pair of cells in every placement)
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

# The table of configurations by kind, ours beside the kit's.
proc abutrep::kind_table {ours kit} {
    variable kinds
    variable what
    set L {}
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
    return $L
}

proc abutrep::placements_text {d} {
    return "Every ordered pair of cells (A, B), each cell with itself too, in every orientation pair\
        (A N or FN; B N or FN, which the flipped row turns into FS or S), each configuration in its\
        own tile [dict get $d tile_gap_um] um from every other; every marker of the DRC run is\
        mapped to the tile that holds it. Diagonal offsets dx: B's left edge at A's right edge\
        plus dx SITEs (negative: overlapping A's span), bare at [dxs $d bare_dx], filled (fillers\
        the widest first, both rows from the leftmost to the rightmost edge of the pair) at\
        [dxs $d fill_dx]; row gaps of [join [dict get $d gaps] {, }] SITEs filled. An offset\
        whose overlap exceeds either cell's width does not exist."
}

# The check by edge classes: what the bands are, each cell's verdicts, the class pairs.
proc abutrep::edge_lines {edges pairs kit} {
    set L {}
    lappend L "Written by \`make\` (flow/abut/report.tcl) from build/abut_edges/edges.json (flow/abut/edges.tcl\
        library: each cell's own check, run in its sign-off, and the class pairs), build/edge_classes/pairs/placements.json\
        and build/abut_kit/placements.json (the kit's reference cells, flow/abut/placements.tcl). Specification,\
        section 3.7: a cell is DRC clean beside any legal neighbour, abutted, in flipped rows sharing a rail,\
        at any SITE offset (diagonal neighbours across a shared rail included), with or without fillers in\
        the gaps." ""
    lappend L "Verdict: [expr {[dict get $edges clean] ? "clean" : "FAILS ([join [dict get $edges failing_cells] {, }])"}]." ""
    lappend L "## Edge classes" ""
    lappend L "The template fixes every edge (section 3). Its edge classes, drawn as cells by the template's own\
        procs (flow/abut/classes.tcl): [join [lmap c [dict get $edges classes] {string cat `$c`}] {, }]\
        (plain: rails, ptap ring, NWell with its ntap strip and strap, pSD; vdda: plain and the Metal3\
        supply track of section 3.8). Each edge of every cell (left, right, bottom, top) must equal a\
        class drawn at the cell's width in every layer's band: from half the layer's reach inside the\
        edge to everything past it. A cell keeps its own shapes half a rule off its edges, so two cells'\
        own shapes stand a whole rule apart; what lies nearer is the template's. A layer's reach is the\
        largest of the rules named below, read from the kit's rule table (sg13g2_tech_default.json)." ""
    lappend L "| layer | reach (um) | band depth (um) | rules |" "|---|---|---|---|"
    dict for {layer d} [dict get $edges reach] {
        lappend L "| $layer | [dict get $d um] | [dict get $d depth] | [join [lmap {r v} [dict get $d rules] {string cat "$r $v"}] {, }] |"
    }
    lappend L ""
    lappend L "A cell's own shape wider than a wide-metal rule's width keeps that rule less half the narrow\
        space from every edge: [join [lmap {l d} [dict get $edges wide] {string cat "$l ([dict get $d rule], wider than [dict get $d width] um: [dict get $d depth] um)"}] {; }]." ""
    lappend L "## Each cell" ""
    lappend L "In each cell's sign-off (flow/abut/edges.tcl cell, one DRC run of the kit's run_drc.py,\
        --no_density, extra rules on, flat): its bands, the cell alone, and the cell beside each class it\
        may meet (plain, and another class where the cell draws a layer that class adds): abutted either\
        side, stacked and diagonal across each rail at dx -2 .. +1 with nothing else around, and\
        surrounded (the class on both sides in its row and filling the flipped rows above and below, at\
        every SITE offset). The cell's shapes deeper than its bands meet only a neighbour's template\
        shapes, which a class cell holds." ""
    lappend L "| cell | SITEs | left | right | bottom | top | alone | beside: configurations | failing |" "|---|---|---|---|---|---|---|---|---|"
    dict for {n c} [dict get $edges cells] {
        set e [dict get $c edges]
        lappend L "| $n | [dict get $c sites] | [join [lmap k {left right bottom top} {
            expr {[dict get $e $k] eq "null" ? "NONE" : [dict get $e $k]}}] { | }] |\
            [expr {[dict get $c alone_clean] ? "clean" : "FAILS"}] | [dict get $c beside_configurations] | [dict get $c beside_failing] |"
    }
    lappend L ""
    lappend L "## Every pair of classes" ""
    lappend L "Class cells: [join [lmap c [dict get $pairs cells] {string cat `$c`}] {, }]; fillers, plain class\
        cells: [join [lmap c [dict get $pairs fillers] {string cat `$c`}] {, }]. [placements_text $pairs]" ""
    lappend L {*}[kind_table $pairs $kit]
    lappend L {*}[run_lines "The class pairs" $pairs]
    lappend L {*}[run_lines "The kit's cells (reference)" $kit]
    return $L
}

proc abutrep::main {argv} {
    set opt [dict create --ours "" --edges "" --pairs "" --kit "" --out ""]
    foreach {k v} $argv {
        if {![dict exists $opt $k]} { error "report: unknown option $k" }
        dict set opt $k $v
    }
    set kit [load [dict get $opt --kit]]
    set L {}
    if {[dict get $opt --edges] ne ""} {
        lappend L "# Placement check by edge classes" ""
        lappend L {*}[edge_lines [load [dict get $opt --edges]] [load [dict get $opt --pairs]] $kit]
    } else {
        set ours [load [dict get $opt --ours]]
        lappend L "# Abutment check over placements" ""
        lappend L "Written by flow/abut/report.tcl from [dict get $opt --ours] (our cells, every pair: \`make abut_all\`)\
            and [dict get $opt --kit] (the kit's reference cells), each written by flow/abut/placements.tcl." ""
        lappend L [placements_text $ours] ""
        lappend L {*}[kind_table $ours $kit]
        lappend L {*}[run_lines "Our cells" $ours]
        lappend L {*}[run_lines "The kit's cells (reference)" $kit]
    }
    set fh [open [dict get $opt --out] w]
    puts $fh [join $L \n]
    close $fh
}

abutrep::main $argv
