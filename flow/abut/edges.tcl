# The placement check by edge classes (specification, section 3.7: a cell is DRC clean beside
# any legal neighbour, abutted, in flipped rows sharing a rail, at any SITE offset, diagonal
# neighbours across a shared rail included, with or without fillers in the gaps). It grows with
# the cells, not with their pairs:
#
#   1. The template fixes every edge (section 3). Its edge classes are drawn as cells by the
#      template's own procs (flow/abut/classes.tcl): plain (rails, ptap ring, NWell with its
#      ntap strip and strap, pSD) and vdda (plain and the Metal3 supply track of section 3.8).
#   2. Each cell's four edge bands are compared, layer by layer, with those of each class drawn
#      at the cell's width (flow/abut/bands.py): every edge must equal a class. A layer's band
#      reaches half its interaction distance in from the edge (the variable reach below: the
#      largest of the named rules of the kit's rule table, sg13g2_tech_default.json), and
#      everything past the edge. A cell keeps its own shapes half a rule off its edges, the
#      template's rule for every shape it does not fix (README, template), so two cells' own
#      shapes stand a whole rule apart; what lies nearer an edge is the template's, equal in
#      every cell of a class. A shape of a cell's own that is wider than a wide-metal rule's
#      width keeps that rule less half the narrow space from every edge (variable wide).
#   3. The kit's DRC (run_drc.py, density off, extra rules on, flat) then sees every way two
#      edges meet: every pair of classes in every placement of flow/abut/placements.tcl
#      (`pairs`, once for the library), and each cell alone and beside each class in every
#      placement (`cell`, in each cell's sign-off): a cell's own shapes deeper than its bands
#      meet only a neighbour's template shapes, which a class cell holds.
#   The fillers of the filled placements are plain class cells (every filler's bands are
#   plain: its own band check says so).
#
#   tclsh flow/abut/edges.tcl draw --out DIR
#       the class cells (DIR/cells/thr_edge_CLASS_SITES.gds) and DIR/classes.json: the classes,
#       each layer's reach and band depth with the rules they come from
#   tclsh flow/abut/edges.tcl pairs --classes DIR --out PDIR [--mp N]
#       every pair of class cells in every placement: PDIR/placements.json (as
#       flow/abut/placements.tcl writes it)
#   tclsh flow/abut/edges.tcl cell --classes DIR --out ODIR --gds CELL.gds [--gds ..] [--mp N]
#       each cell's bands, and each cell alone and beside each class in every placement, in one
#       DRC run: ODIR/edges.json, per cell its bands, its lone verdict and its verdict beside
#       the classes (a cell whose band matches no class fails, naming the edge and the first
#       shape that differs)
#   tclsh flow/abut/edges.tcl library --classes DIR --pairs PDIR/placements.json --cell NAME=FILE ... --out FILE
#       the library's verdict: the class pairs and every cell's edges.json (FILE its folder's)
# A run that cannot finish (a tool, a file or a field missing) exits 2 naming what; a verdict
# that fails is written, and `library` exits 1. Sourced, it runs nothing: its procs are the
# check's steps (cmd_cell: cell_setup, abut::judge, cell_write).
package require json
package require json::write

set here [file dirname [file normalize [info script]]]
source [file join $here placements.tcl]
source [file join $here .. common.tcl]

namespace eval edges {
    # How far a layer's shapes interact across an edge: the largest value of these rules
    # (spacing, enclosure and overlap rules between the layers a core cell draws, by their
    # names in the kit's deck). A band is half of it deep.
    variable reach {
        NWell   {NW.b NW.c NW.d NW.e NW.f}
        Activ   {Act.b Gat.d Cnt.e NW.c NW.d NW.e NW.f pSD.c pSD.d}
        pSD     {pSD.b pSD.c pSD.d pSD.i}
        GatPoly {Gat.b Gat.b1 Gat.d Gat.e Cnt.d Cnt.e}
        Cont    {Cnt.b Cnt.b1 Cnt.e Cnt.g1}
        Metal1  {M1.b}
        Via1    {V1.b V1.b1}
        Metal2  {Mn.b}
        Via2    {Vn.b Vn.b1}
        Metal3  {Mn.b}
    }
    # Wide-metal spacing: layer -> {rule, the width past which it binds, the narrow space}. A
    # cell's own shape wider than the width keeps rule - space/2 from every edge.
    variable wide {
        Metal1 {M1.e M1_e_w M1.b}
        Metal2 {Mn.e Mn_e_w Mn.b}
        Metal3 {Mn.e Mn_e_w Mn.b}
    }
    # The classes, in the order a band is matched (classes.tcl draws them), each with the
    # layers it adds to plain: a cell is placed beside plain, and beside another class only
    # when it draws a layer that class adds (its other shapes are plain's).
    variable classes {plain {} vdda {Metal3 Via2}}
    # Class cells of the pair run, {class SITEs}: plain at one SITE (its ptap ring solid:
    # gen::ring_solid) and at four; vdda at four (its Metal3 strip is under Mn.d's area at one).
    variable pair_cells {{plain 1} {plain 4} {vdda 4}}
    # The class cell each cell is placed beside: wide enough for every diagonal offset.
    variable beside_sites 4
    # The fillers of the filled placements: plain class cells, the widest first.
    variable filler_sites {4 2 1}
}

proc edges::die {msg} {
    puts stderr "edges: $msg"
    exit 2
}

proc edges::name {class sites} { return thr_edge_${class}_$sites }

# Options of a subcommand: a dict of the known ones with their defaults; --gds and --cell
# may repeat (lists).
proc edges::options {argv known} {
    set opt $known
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set k [lindex $argv $i]
        if {![dict exists $known $k]} { die "unknown option $k (known: [dict keys $known])" }
        if {$i + 1 >= [llength $argv]} { die "$k needs a value" }
        set v [lindex $argv [incr i]]
        if {$k in {--gds --cell}} { dict lappend opt $k $v } else { dict set opt $k $v }
    }
    return $opt
}

proc edges::need {opt keys} {
    foreach k $keys {
        if {[dict get $opt $k] eq ""} { die "$k is required" }
    }
}

# Each layer's reach: {layer {um U depth D rules {NAME VALUE ..}}}, from the kit's rule table.
proc edges::reaches {} {
    variable reach
    set out {}
    dict for {layer names} $reach {
        set vals {}
        foreach n $names {
            if {[catch {rules::um $n} v]} { die "reach of $layer: $v" }
            lappend vals $n $v
        }
        set um [tcl::mathfunc::max {*}[dict values $vals]]
        dict set out $layer [dict create um $um depth [snap [expr {$um / 2.0}]] rules $vals]
    }
    return $out
}

# The wide-metal clauses: {layer {rule R width W depth D}}.
proc edges::wides {} {
    variable wide
    set out {}
    dict for {layer spec} $wide {
        lassign $spec rule width narrow
        if {[catch {list [rules::um $rule] [rules::um $width] [rules::um $narrow]} vals]} { die "wide $layer: $vals" }
        lassign $vals r w n
        dict set out $layer [dict create rule $rule width $w depth [snap [expr {$r - $n / 2.0}]]]
    }
    return $out
}

# Up to the kit's grid (a band never shallower than its half rule).
proc edges::snap {um} {
    set g [rules::um grid]
    return [expr {ceil($um / $g - 1e-9) * $g}]
}

# One class cell drawn by Magic (flow/abut/classes.tcl), one session a cell.
proc edges::draw_cell {class sites gds} {
    global here
    if {![info exists ::env(PDK_ROOT)]} { die "nokit: PDK_ROOT is not set" }
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    if {![file readable $rc]} { die "nokit: cannot read $rc" }
    file mkdir [file dirname $gds]
    file delete $gds
    set magic [expr {[info exists ::env(MAGIC)] && $::env(MAGIC) ne "" ? $::env(MAGIC) : "magic"}]
    set env [list PDK=ihp-sg13g2 THR_EDGE_CLASS=$class THR_EDGE_SITES=$sites THR_EDGE_GDS=[file normalize $gds]]
    if {[catch {exec env {*}$env $magic -dnull -noconsole -rcfile $rc [file join $here classes.tcl] \
                    < /dev/null 2>@1} out]} {
        die "classes.tcl ($class, $sites SITEs): [string trim $out]"
    }
    if {![regexp -line {^THR_EDGE (\S+) (\S+)$} $out -> n w] || ![file exists $gds]} {
        die "classes.tcl ($class, $sites SITEs) left no [file tail $gds]: [string trim $out]"
    }
}

# A JSON file as a dict; a missing or garbled one stops the step (exit 2), never a verdict.
proc edges::read_file_json {file} {
    if {![file readable $file]} { die "$file is missing" }
    if {[catch {json::json2dict [thr::slurp $file]} d]} { die "$file: not JSON ($d)" }
    return $d
}

# draw: the class cells every other step uses, and what the bands are.
proc edges::cmd_draw {argv} {
    variable classes
    variable pair_cells
    variable beside_sites
    variable filler_sites
    set opt [options $argv {--out ""}]
    need $opt --out
    set out [dict get $opt --out]
    set want $pair_cells
    foreach class [dict keys $classes] { lappend want [list $class $beside_sites] }
    foreach sites $filler_sites { lappend want [list plain $sites] }
    set cells {}
    foreach pair [lsort -unique $want] {
        lassign $pair class sites
        set n [name $class $sites]
        set gds [file join $out cells $n.gds]
        draw_cell $class $sites $gds
        lappend cells $n [json::write object class [abut::jstr $class] sites $sites gds [abut::jstr [file normalize $gds]]]
    }
    json::write indented 1
    set r [reaches]
    set w [wides]
    thr::spit [file join $out classes.json] [json::write object \
        classes [abut::jlist [dict keys $classes]] \
        adds [json::write object {*}[dict map {c l} $classes {abut::jlist $l}]] \
        pair_cells [abut::jlist [lmap p $pair_cells {name {*}$p}]] beside_sites $beside_sites \
        filler_sites [json::write array {*}$filler_sites] \
        cells [json::write object {*}$cells] \
        reach [json::write object {*}[concat {*}[lmap {l d} $r {
            list $l [json::write object um [dict get $d um] depth [dict get $d depth] \
                         rules [json::write object {*}[dict get $d rules]]]}]]] \
        wide [json::write object {*}[concat {*}[lmap {l d} $w {
            list $l [json::write object rule [abut::jstr [dict get $d rule]] width [dict get $d width] depth [dict get $d depth]]}]]]]
    puts "edges: [llength [dict keys [dict create {*}$cells]]] class cells in [file join $out cells]"
}

# The class cells of a draw folder: {name gds}; fails when one is missing.
proc edges::class_cells {dir} {
    set d [read_file_json [file join $dir classes.json]]
    set out {}
    dict for {n c} [dict get $d cells] {
        if {![file exists [dict get $c gds]]} { die "[dict get $c gds] is missing (run `edges.tcl draw` again)" }
        dict set out $n [dict get $c gds]
    }
    return [list $d $out]
}

# The fillers (plain class cells, the widest first) and the site, height and sizes of cells.
proc edges::layout_of {sources} {
    set site [abut::nm $tpl::site_w]
    set h [abut::nm [tpl::height]]
    set sizes [abut::read_sizes $sources]
    dict for {n s} $sizes {
        if {[dict get $s h] != $h} { die "$n is [abut::um [dict get $s h]] um high, not the row's [abut::um $h]" }
        if {[dict get $s w] % $site} { die "$n is [abut::um [dict get $s w]] um wide, not whole sites of [abut::um $site]" }
    }
    return [list $site $h $sizes]
}

# The verdict of a set of configurations: {configurations N failing N violations {rule n}
# first_failing NAME} (violations summed over the failing configurations).
proc edges::verdict_of {confs idx r} {
    set hits [dict get $r hits]
    set failing 0
    set viol {}
    set first ""
    foreach i $idx {
        if {![dict exists $hits $i]} { continue }
        incr failing
        if {$first eq ""} { set first [lindex $confs $i 0] }
        dict for {rule n} [dict get $hits $i] { dict incr viol $rule $n }
    }
    return [dict create configurations [llength $idx] failing $failing violations $viol first_failing $first]
}

proc edges::jviol {d} { return [json::write object {*}[dict map {k v} $d {set v}]] }

# pairs: every pair of class cells in every placement.
proc edges::cmd_pairs {argv} {
    variable pair_cells
    variable filler_sites
    set opt [options $argv {--classes "" --out "" --mp 1}]
    need $opt {--classes --out}
    lassign [class_cells [dict get $opt --classes]] info sources
    set cells [lmap p $pair_cells {name {*}$p}]
    set fillers [lmap s $filler_sites {name plain $s}]
    lassign [layout_of $sources] site h sizes
    set out [dict get $opt --out]
    set bare {-2 -1 0 1}
    set filled {-2 -1 0 1 2 3}
    set gaps {1 2 3}
    lassign [abut::configurations [abut::all_pairs $cells] $fillers $sizes $site $h $bare $filled $gaps] confs skipped
    set r [abut::judge $confs $sources $sizes $fillers $out thr_edge_pairs [dict get $opt --mp]]
    json::write indented 0
    lassign [abut::conf_items $confs $skipped $r] items failing ninst by_kind
    set stray [dict get $r stray]
    set seconds [dict get $r seconds]
    set clean [expr {$failing == 0 && [llength $stray] == 0 && [llength $skipped] == 0}]
    abut::write_json [file join $out placements.json] [list \
        clean [expr {$clean ? "true" : "false"}] \
        top [abut::jstr thr_edge_pairs] \
        cells [abut::jlist $cells] fillers [abut::jlist $fillers] \
        widths_sites [json::write object {*}[concat {*}[lmap n [lsort -unique [concat $cells $fillers]] {
            list $n [expr {[dict get $sizes $n w] / $site}]}]]] \
        site_um [abut::um $site] height_um [abut::um $h] tile_gap_um $abut::tile_gap \
        bare_dx [json::write array {*}$bare] fill_dx [json::write array {*}$filled] gaps [json::write array {*}$gaps] \
        {*}[abut::run_fields $confs $skipped $r [dict get $opt --mp] $failing $ninst $by_kind]] $items
    puts "edges pairs: [llength $confs] configurations of [llength $cells] class cells ([llength [dict get $r drawn]] drawn),\
          $failing failing, [llength $stray] markers without a tile[expr {$seconds eq "" ? "" : ", DRC $seconds s"}]"
}

# The twins of a cell width: the class cells at that width, drawn into dir unless the class
# folder has them.
proc edges::twins {classdir dir sites} {
    variable classes
    set out {}
    foreach class [dict keys $classes] {
        set n [name $class $sites]
        set gds [file join $classdir cells $n.gds]
        if {![file exists $gds]} {
            set gds [file join $dir twins $n.gds]
            draw_cell $class $sites $gds
        }
        dict set out $class $gds
    }
    return $out
}

# A cell (N) surrounded by the class cell k: k in the cell's row on both sides (orientation
# o), and the flipped rows sharing VDD and VSS filled with k from shift SITEs left of the
# left one to past the right one: over shifts 0 .. k's SITEs, k's edges meet the cell's top
# and bottom at every SITE offset.
proc edges::surround {a k o shift sizes site h} {
    set wa [dict get $sizes $a w]
    set wk [dict get $sizes $k w]
    set insts [list [list $a N 0 0] [list $k $o [expr {-$wk}] 0] [list $k $o $wa 0]]
    set of [abut::flipped $o]
    foreach y [list $h [expr {-$h}]] {
        for {set x [expr {-$wk - $shift * $site}]} {$x < $wa + $wk} {incr x $wk} {
            lappend insts [list $k $of $x $y]
        }
    }
    return [list "surround shift=$shift $a:N $k:$o" surround $insts]
}

# cell: each cell's bands, and the cell alone and beside each class, in one DRC run.
proc edges::cmd_cell {argv} {
    set run [cell_setup $argv]
    dict with run {}
    cell_write $run [abut::judge $confs $sources $sizes $fillers $out thr_edge_cells [dict get $opt --mp]]
}

# The cells' bands and their configurations (alone, and beside each class), from the command
# line: a dict of opt (the options), out, cells, sources (name -> GDS, the class cells' too),
# sizes, fillers, bands (per cell, bands.py's), groups (per cell: the index of its alone
# configuration, the classes it is placed beside and the indices of those configurations),
# confs and skipped.
proc edges::cell_setup {argv} {
    global here
    variable classes
    variable beside_sites
    variable filler_sites
    set opt [options $argv {--classes "" --out "" --gds "" --mp 1}]
    need $opt {--classes --out --gds}
    set classdir [dict get $opt --classes]
    set out [dict get $opt --out]
    lassign [class_cells $classdir] info sources
    set cells {}
    foreach g [dict get $opt --gds] {
        set n [file rootname [file tail $g]]
        if {$n in $cells || [dict exists $sources $n]} { die "a cell is named twice: $n" }
        dict set sources $n $g
        lappend cells $n
    }
    lassign [layout_of $sources] site h sizes

    # 1. The bands, against each class drawn at the cell's width.
    set cmd [list [abut::klayout_python] [file join $here bands.py] --site $tpl::site_w --out [file join $out bands.json]]
    foreach n $cells {
        set sites [expr {[dict get $sizes $n w] / $site}]
        lappend cmd --cell $n=[file normalize [dict get $sources $n]]
        dict for {class gds} [twins $classdir $out $sites] { lappend cmd --class $class:$sites=[file normalize $gds] }
    }
    dict for {layer d} [dict get $info reach] { lappend cmd --depth $layer=[dict get $d depth] }
    dict for {layer d} [dict get $info wide] { lappend cmd --wide $layer=[dict get $d width]:[dict get $d depth] }
    file mkdir $out
    if {[catch {exec {*}$cmd 2>@1} msg]} { die "bands.py: $msg" }
    set bands [dict get [read_file_json [file join $out bands.json]] cells]

    # 2. Alone, and beside each class: abutted, stacked and diagonal with nothing else around
    #    (either cell on the left or below), and surrounded (the class in its row on both sides
    #    and filling the flipped rows at every SITE offset); one DRC run.
    set fillers [lmap s $filler_sites {name plain $s}]
    set confs {}
    set skipped {}
    set groups {}
    foreach n $cells {
        dict set groups $n alone [llength $confs]
        lappend confs [list "alone $n:N" alone [list [list $n N 0 0]]]
        set layers [dict get $bands $n layers]
        set beside {}
        dict for {class adds} $classes {
            if {![llength $beside] || [llength [lmap l $adds {expr {$l in $layers ? $l : [continue]}}]]} {
                lappend beside [name $class $beside_sites]
            }
        }
        dict set groups $n classes $beside
        set c {}
        foreach k $beside {
            lassign [abut::configurations [list [list $n $k] [list $k $n]] $fillers $sizes $site $h {-2 -1 0 1} {} {}] bare s
            lappend c {*}$bare
            lappend skipped {*}$s
            foreach o {N FN} {
                for {set shift 0} {$shift < [dict get $sizes $k w] / $site} {incr shift} {
                    lappend c [surround $n $k $o $shift $sizes $site $h]
                }
            }
        }
        set idx {}
        for {set j 0} {$j < [llength $c]} {incr j} { lappend idx [expr {[llength $confs] + $j}] }
        dict set groups $n beside $idx
        lappend confs {*}$c
    }
    return [dict create opt $opt out $out cells $cells sources $sources sizes $sizes fillers $fillers \
                bands $bands groups $groups confs $confs skipped $skipped]
}

# ODIR/edges.json of a run (edges::cell_setup) from its configurations' verdicts r
# (abut::judge), and a line on stdout.
proc edges::cell_write {run r} {
    dict with run {}
    set hits [dict get $r hits]
    set first [dict get $r first]
    json::write indented 0
    set per {}
    set all_clean 1
    foreach n $cells {
        set b [dict get $bands $n]
        set i [dict get $groups $n alone]
        # the alone tile's markers in the cell's own coordinates
        set viol [expr {[dict exists $hits $i] ? [dict get $hits $i] : {}}]
        set at {}
        if {[dict exists $first $i]} {
            lassign [dict get [dict get $r placed] $i] ox oy
            dict for {rule box} [dict get $first $i] {
                lassign $box x0 y0 x1 y1
                dict set at $rule [json::write array {*}[lmap v [list [expr {$x0 - $ox}] [expr {$y0 - $oy}] \
                                                                       [expr {$x1 - $ox}] [expr {$y1 - $oy}]] {abut::um $v}]]
            }
        }
        set v [verdict_of $confs [dict get $groups $n beside] $r]
        set matched [expr {[llength [lmap e [dict values [dict get $b edges]] {
            expr {[dict get $e class] eq "null" || [dict get $e class] eq "" ? [continue] : 1}}]] == 4}]
        set bands_ok [expr {$matched && [dict get $b wide] in {null {}}}]
        set clean [expr {$bands_ok && ![dict size $viol] && [dict get $v failing] == 0}]
        if {!$clean} { set all_clean 0 }
        lappend per $n [json::write object \
            clean [expr {$clean ? "true" : "false"}] \
            sites [dict get $b sites] \
            bands [json::write object clean [expr {$bands_ok ? "true" : "false"}] \
                       edges [json::write object {*}[concat {*}[lmap {e d} [dict get $b edges] {
                           list $e [edge_json $d]}]]] \
                       wide [wide_json [dict get $b wide]]] \
            alone [json::write object clean [expr {[dict size $viol] ? "false" : "true"}] \
                       violations [jviol $viol] first_marker_um [json::write object {*}$at]] \
            beside [json::write object clean [expr {[dict get $v failing] ? "false" : "true"}] \
                        classes [abut::jlist [dict get $groups $n classes]] configurations [dict get $v configurations] \
                        failing [dict get $v failing] violations [jviol [dict get $v violations]] \
                        first_failing [abut::jstr [dict get $v first_failing]]]]
    }
    lassign [abut::conf_items $confs $skipped $r] items failing ninst by_kind
    set stray [dict get $r stray]
    set seconds [dict get $r seconds]
    set clean [expr {$all_clean && [llength $stray] == 0 && [llength $skipped] == 0}]
    abut::write_json [file join $out edges.json] [list \
        clean [expr {$clean ? "true" : "false"}] \
        cells [json::write object {*}$per] \
        {*}[abut::run_fields $confs $skipped $r [dict get $opt --mp] $failing $ninst $by_kind]] $items
    puts "edges: [join $cells {, }]: [llength $confs] configurations ([llength [dict get $r drawn]] drawn), $failing failing,\
          [llength $stray] markers without a tile[expr {$seconds eq "" ? "" : ", DRC $seconds s"}]"
}

proc edges::edge_json {d} {
    set c [dict get $d class]
    if {$c ne "null" && $c ne ""} { return [json::write object class [abut::jstr $c]] }
    set f [dict get $d differs]
    return [json::write object class null differs [json::write object layer [abut::jstr [dict get $f layer]] \
        box_um [json::write array {*}[dict get $f box_um]] in [abut::jstr [dict get $f in]]]]
}

proc edges::wide_json {w} {
    if {$w in {null {}}} { return null }
    return [json::write object edge [abut::jstr [dict get $w edge]] layer [abut::jstr [dict get $w layer]] \
        box_um [json::write array {*}[dict get $w box_um]]]
}

# library: the class pairs and every cell's own edges.json, one verdict.
proc edges::cmd_library {argv} {
    set opt [options $argv {--classes "" --pairs "" --cell "" --out ""}]
    need $opt {--classes --pairs --cell --out}
    set info [read_file_json [file join [dict get $opt --classes] classes.json]]
    set pairs [read_file_json [dict get $opt --pairs]]
    set cells {}
    set bad {}
    foreach spec [dict get $opt --cell] {
        lassign [split $spec =] n file
        set d [read_file_json $file]
        if {![dict exists $d cells $n]} { die "$file holds no cell $n" }
        set c [dict get $d cells $n]
        dict set cells $n $c
        if {![dict get $c clean]} { lappend bad $n }
    }
    set clean [expr {[dict get $pairs clean] && ![llength $bad]}]
    json::write indented 1
    set pt [dict get $pairs totals]
    thr::spit [dict get $opt --out] [json::write object \
        clean [expr {$clean ? "true" : "false"}] \
        failing_cells [abut::jlist $bad] \
        classes [abut::jlist [dict get $info classes]] \
        reach [json::write object {*}[dict map {l d} [dict get $info reach] {
            json::write object um [dict get $d um] depth [dict get $d depth] rules [json::write object {*}[dict get $d rules]]}]] \
        wide [json::write object {*}[dict map {l d} [dict get $info wide] {
            json::write object rule [abut::jstr [dict get $d rule]] width [dict get $d width] depth [dict get $d depth]}]] \
        pairs [json::write object clean [expr {[dict get $pairs clean] ? "true" : "false"}] \
                   cells [abut::jlist [dict get $pairs cells]] configurations [dict get $pt configurations] \
                   drawn [dict get $pt drawn] failing [dict get $pt failing] skipped [dict get $pt skipped] \
                   markers_without_tile [dict get $pt markers_without_tile]] \
        cells [json::write object {*}[dict map {n c} $cells {
            json::write object clean [expr {[dict get $c clean] ? "true" : "false"}] sites [dict get $c sites] \
                edges [json::write object {*}[dict map {e d} [dict get $c bands edges] {
                    expr {[dict get $d class] in {null {}} ? "null" : [abut::jstr [dict get $d class]]}}]] \
                bands_clean [expr {[dict get $c bands clean] ? "true" : "false"}] \
                alone_clean [expr {[dict get $c alone clean] ? "true" : "false"}] \
                beside_configurations [dict get $c beside configurations] beside_failing [dict get $c beside failing]}]]]
    puts "edges library: [dict size $cells] cells, [expr {$clean ? "clean" : "FAILS ([join $bad {, }])"}]"
    if {!$clean} { exit 1 }
}

# Run as a script (not sourced).
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    switch -- [lindex $argv 0] {
        draw { edges::cmd_draw [lrange $argv 1 end] }
        pairs { edges::cmd_pairs [lrange $argv 1 end] }
        cell { edges::cmd_cell [lrange $argv 1 end] }
        library { edges::cmd_library [lrange $argv 1 end] }
        default { edges::die "usage: edges.tcl draw|pairs|cell|library ... (see the file's header)" }
    }
}
