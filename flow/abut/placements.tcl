# The abutment check over placements (specification, section 3.7: a cell is DRC clean beside
# any legal neighbour, abutted, in flipped rows sharing a rail, at any site offset, diagonal
# neighbours across a shared rail included, with or without fillers in the gaps; section 8.2:
# the kit's run_drc.py --no_density reports zero errors on an abutment array).
#
#   tclsh flow/abut/placements.tcl --out DIR [--top NAME] [--gds CELL.gds ...] [--filler-gds F.gds ...]
#         [--lib LIB.gds --cells "A B .." --fillers "F4 F2 F1"] [--site-lef FILE.lef --site NAME]
#         [--mp N] [--bare-dx "-2 -1 0 1"] [--fill-dx "-2 -1 0 1 2 3"] [--gaps "1 2 3"]
#
# --gds: a cell under test, one flat cell named as its file; --filler-gds: a filler cell the
# same way. --lib with --cells and --fillers: cells by name from one library GDS (the kit's).
# Every ordered pair (A, B) of the cells, each with itself too, in every orientation pair
# (A N or FN; B N or FN, which a flipped row turns into FS or S), as configurations:
#   row_abut            B abutted right of A in A's row
#   row_fill gap=G      B G sites right of A, the gap filled with fillers
#   vdd_stack/vss_stack B in the flipped row sharing VDD (above) or VSS (below), at A's x
#   vdd_diag_bare dx=D  B in the flipped row, its left edge D sites right of A's right edge,
#   vss_diag_bare dx=D    nothing else around (--bare-dx)
#   vdd_diag_fill dx=D  the same with both rows filled from the leftmost to the rightmost
#   vss_diag_fill dx=D    edge of the pair (--fill-dx)
# A negative D overlaps B with A's span; where D sites exceed either cell's width the
# configuration does not exist. Of configurations that are each other's mirror image (about
# either axis) one is drawn, and each gets its verdict (abut::mirror_twins). Each configuration sits in its own tile, tile_gap of empty
# space from every other, the cells placed as instances in one top cell (flow/abut/place.py);
# one run of the kit's run_drc.py (--no_density, extra rules on, --mp N) in its flat mode,
# in which every marker comes back in the top cell's coordinates (the deep mode reports some
# inside cell variants, whose every instance the report does not list); every marker of its
# *_full.lyrdb is mapped to the tile that holds it (abut::map_markers). Writes
# DIR/placements.json: per configuration its name, verdict and the rules of the markers in its
# tile; the configurations not built (a gap the fillers cannot fill) with the reason; markers
# no tile holds; totals; the run time.
# The verdict is clean only when every configuration is clean and every marker has a tile.
# Sourced (flow/abut/edges.tcl), it runs nothing: its procs are the check's steps.
package require json
package require json::write

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root flow rules.tcl]
source [file join $root template thr_template.tcl]

namespace eval abut {
    # Empty space between tiles (um): wider than the reach of any spacing rule between the
    # layers a core cell draws, so that no marker can come from two tiles; a marker that
    # does reach past its tile's half of the gap is reported as held by no tile.
    variable tile_gap 3.0
    # Tile origins land on this pitch (um): whole microns keep every shape on the kit's grid.
    variable tile_pitch 1.0
    variable kinds {row_abut row_fill vdd_stack vss_stack vdd_diag_bare vss_diag_bare vdd_diag_fill vss_diag_fill}
}

proc abut::die {msg} {
    puts stderr "placements: $msg"
    exit 2
}

# Integer nanometres (the database unit) from microns, and back.
proc abut::nm {um} { return [expr {int(round($um * 1000.0))}] }
proc abut::um {nm} { return [format %.3f [expr {$nm / 1000.0}]] }

proc abut::klayout_python {} {
    if {![info exists ::env(PYTHON_EXE)]} {
        die "nokit: PYTHON_EXE is not set (a Python with the klayout module, for the kit's decks)"
    }
    return $::env(PYTHON_EXE)
}

proc abut::kit_drc {} {
    if {![info exists ::env(PDK_ROOT)]} { die "nokit: PDK_ROOT is not set" }
    set f [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc run_drc.py]
    if {![file readable $f]} { die "nokit: cannot read $f" }
    return $f
}

# SITE width and height (nm) from a LEF: the named SITE's SIZE.
proc abut::lef_site {lef name} {
    set fh [open $lef]
    set text [read $fh]
    close $fh
    if {![regexp "\\mSITE\\s+$name\\M(.*?)\\mEND\\s+$name\\M" $text -> body] ||
        ![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $body -> w h]} {
        die "$lef: no SITE $name with a SIZE"
    }
    return [list [nm $w] [nm $h]]
}

# Each cell's prBoundary and shape extent, read by the KLayout script: dict name ->
# {w h l r b t}, the boundary's width and height and how far shapes reach past its left,
# right, bottom and top edges (nm).
proc abut::read_sizes {sources} {
    global here
    set cmd [list [klayout_python] [file join $here place.py] --sizes]
    dict for {name gds} $sources { lappend cmd --cell $name=$gds }
    if {[catch {exec {*}$cmd 2>@1} out]} { die "place.py --sizes: $out" }
    set sizes {}
    foreach line [split [string trim $out] \n] {
        lassign $line name bx0 by0 bx1 by1 ex0 ey0 ex1 ey1
        foreach v {bx0 by0 bx1 by1 ex0 ey0 ex1 ey1} { set $v [nm [set $v]] }
        dict set sizes $name [dict create w [expr {$bx1 - $bx0}] h [expr {$by1 - $by0}] \
            l [expr {max(0, $bx0 - $ex0)}] r [expr {max(0, $ex1 - $bx1)}] \
            b [expr {max(0, $by0 - $ey0)}] t [expr {max(0, $ey1 - $by1)}]]
    }
    return $sizes
}

# The orientation of a cell of an N row (N, FN) in the row flipped about x above or below.
proc abut::flipped {o} { return [dict get {N FS FN S} $o] }

# The extent of one instance {cell orient x y} (its boundary's lower-left at x y):
# {x0 y0 x1 y1} of its shapes.
proc abut::inst_extent {sizes inst} {
    lassign $inst cell o x y
    set s [dict get $sizes $cell]
    dict with s {}
    # past the left/right and bottom/top edges once placed
    lassign [dict get [dict create N [list $l $r $b $t] FN [list $r $l $b $t] \
                        FS [list $l $r $t $b] S [list $r $l $t $b]] $o] pl pr pb pt
    return [list [expr {$x - $pl}] [expr {$y - $pb}] [expr {$x + $w + $pr}] [expr {$y + $h + $pt}]]
}

# Fillers for [x0, x1) in a row at y (orientation o), the widest first (as a placer's filler
# step fills); {} when nothing is to fill, "unfillable" when the widths do not add up.
proc abut::fill {fillers sizes x0 x1 y o} {
    set out {}
    set x $x0
    foreach f $fillers {
        set w [dict get $sizes $f w]
        while {$x + $w <= $x1} {
            lappend out [list $f $o $x $y]
            incr x $w
        }
    }
    if {$x != $x1} { return unfillable }
    return $out
}

# v rounded up to a multiple of p.
proc abut::up {v p} { return [expr {(($v + $p - 1) / $p) * $p}] }

proc abut::dx_label {dx} {
    if {$dx > 0} { return +$dx }
    return $dx
}

# Every ordered pair (A, B) of cells, each with itself too.
proc abut::all_pairs {cells} {
    set pairs {}
    foreach a $cells {
        foreach b $cells { lappend pairs [list $a $b] }
    }
    return $pairs
}

# Every configuration of the ordered pairs {A B}: a list of {name kind insts} (insts
# relative to A's lower-left) and the skipped ones as {name reason}.
proc abut::configurations {pairs fillers sizes site h bare_dx fill_dx gaps} {
    set confs {}
    set skipped {}
    foreach pair $pairs {
        lassign $pair a b
        set wa [dict get $sizes $a w]
        set wb [dict get $sizes $b w]
        foreach oa {N FN} {
            foreach ob {N FN} {
                set label "$a:$oa $b:"
                set ia [list $a $oa 0 0]
                lappend confs [list "row_abut $label$ob" row_abut [list $ia [list $b $ob $wa 0]]]
                foreach g $gaps {
                    set name "row_fill gap=$g $label$ob"
                    set xb [expr {$wa + $g * $site}]
                    set f [fill $fillers $sizes $wa $xb 0 N]
                    if {$f eq "unfillable"} {
                        lappend skipped [list $name "a $g-site gap is not filled by [list $fillers]"]
                        continue
                    }
                    lappend confs [list $name row_fill [list $ia {*}$f [list $b $ob $xb 0]]]
                }
                set obf [flipped $ob]
                foreach rail {vdd vss} yb [list $h [expr {-$h}]] {
                    lappend confs [list "${rail}_stack $label$obf" ${rail}_stack [list $ia [list $b $obf 0 $yb]]]
                    foreach {how dxs} [list bare $bare_dx fill $fill_dx] {
                        foreach dx $dxs {
                            # B cannot overlap A's span by more sites than either cell has.
                            if {$dx < 0 && (-$dx * $site > $wa || -$dx * $site > $wb)} { continue }
                            set name "${rail}_diag_$how dx=[dx_label $dx] $label$obf"
                            set xb [expr {$wa + $dx * $site}]
                            set insts [list $ia [list $b $obf $xb $yb]]
                            if {$how eq "fill"} {
                                set x0 [expr {min(0, $xb)}]
                                set x1 [expr {max($wa, $xb + $wb)}]
                                set parts [list [fill $fillers $sizes $x0 0 0 N] \
                                                [fill $fillers $sizes $wa $x1 0 N] \
                                                [fill $fillers $sizes $x0 $xb $yb $obf] \
                                                [fill $fillers $sizes [expr {$xb + $wb}] $x1 $yb $obf]]
                                if {"unfillable" in $parts} {
                                    lappend skipped [list $name "the rows' gaps are not filled by [list $fillers]"]
                                    continue
                                }
                                foreach p $parts { lappend insts {*}$p }
                            }
                            lappend confs [list $name ${rail}_diag_$how $insts]
                        }
                    }
                }
            }
        }
    }
    return [list $confs $skipped]
}

# A configuration mirrored about a vertical or a horizontal line, or turned by 180 degrees,
# is often another configuration of the list (the ordered pair the other way round, the
# rows swapped, the orientations changed with them). The kit's deck checks them alike, so
# one of each such set is drawn: returns the indices of confs to draw and a dict
# index -> the drawn twin's index. A configuration's key: its cells with their orientations
# and places, and per row the spans its fillers fill (the fillers' order within a span may
# differ between twins), all from the lower left; its canonical key the least of the four.
proc abut::mirror_twins {confs fillers sizes} {
    set drawn {}
    set twin {}
    set seen {}
    set i 0
    foreach c $confs {
        set key [canonical_key [lindex $c 2] $fillers $sizes]
        if {[dict exists $seen $key]} {
            dict set twin $i [dict get $seen $key]
        } else {
            dict set seen $key $i
            lappend drawn $i
        }
        incr i
    }
    return [list $drawn $twin]
}
proc abut::canonical_key {insts fillers sizes} {
    set keys {}
    foreach {mx my} {0 0 1 0 0 1 1 1} {
        set t [lmap inst $insts {
            lassign $inst cell o x y
            set w [dict get $sizes $cell w]
            set h [dict get $sizes $cell h]
            if {$mx} { set x [expr {-($x + $w)}]; set o [dict get {N FN FN N S FS FS S} $o] }
            if {$my} { set y [expr {-($y + $h)}]; set o [dict get {N FS FS N FN S S FN} $o] }
            list $cell $o $x $y
        }]
        lappend keys [conf_key $t $fillers $sizes]
    }
    return [lindex [lsort $keys] 0]
}
proc abut::conf_key {insts fillers sizes} {
    set x0 [tcl::mathfunc::min {*}[lmap inst $insts {lindex $inst 2}]]
    set y0 [tcl::mathfunc::min {*}[lmap inst $insts {lindex $inst 3}]]
    set cells {}
    set spans {}
    foreach inst $insts {
        lassign $inst cell o x y
        set x [expr {$x - $x0}]
        set y [expr {$y - $y0}]
        if {$cell in $fillers} {
            dict lappend spans $y [list $x [expr {$x + [dict get $sizes $cell w]}]]
        } else {
            lappend cells [list $cell $o $x $y]
        }
    }
    set merged {}
    foreach y [lsort -integer [dict keys $spans]] {
        set cur {}
        foreach sp [lsort -integer -index 0 [dict get $spans $y]] {
            if {[llength $cur] && [lindex $sp 0] == [lindex $cur 1]} {
                lset cur 1 [lindex $sp 1]
            } else {
                if {[llength $cur]} { lappend merged [list $y {*}$cur] }
                set cur $sp
            }
        }
        lappend merged [list $y {*}$cur]
    }
    return [list [lsort $cells] $merged]
}

# Tiles in shelves of equal height, left to right, about as wide as high in all: a list of
# {x0 y0 x1 y1} (the tile's extent, absolute) per configuration, and each configuration's
# offset {ox oy} (where its A lands).
proc abut::pack {confs sizes} {
    variable tile_gap
    variable tile_pitch
    set gap [nm $tile_gap]
    set pitch [nm $tile_pitch]
    set boxes {}
    set area 0
    foreach c $confs {
        set e {}
        foreach inst [lindex $c 2] {
            set b [inst_extent $sizes $inst]
            if {$e eq ""} { set e $b; continue }
            set e [list [expr {min([lindex $e 0], [lindex $b 0])}] [expr {min([lindex $e 1], [lindex $b 1])}] \
                        [expr {max([lindex $e 2], [lindex $b 2])}] [expr {max([lindex $e 3], [lindex $b 3])}]]
        }
        lappend boxes $e
        set area [expr {$area + double([lindex $e 2] - [lindex $e 0] + $gap) * ([lindex $e 3] - [lindex $e 1] + $gap)}]
    }
    set width [expr {max(int(sqrt($area)), 1)}]
    # tallest first, so that a shelf holds tiles of one height
    set keyed {}
    set i 0
    foreach e $boxes {
        lappend keyed [list [expr {[lindex $e 3] - [lindex $e 1]}] $i]
        incr i
    }
    set order {}
    foreach k [lsort -integer -decreasing -index 0 $keyed] { lappend order [lindex $k 1] }
    set tiles [lrepeat [llength $boxes] {}]
    set offsets [lrepeat [llength $boxes] {}]
    set cx 0
    set shelf_y 0
    set shelf_top 0
    foreach i $order {
        lassign [lindex $boxes $i] x0 y0 x1 y1
        set ox [up [expr {$cx - $x0}] $pitch]
        if {$cx > 0 && $ox + $x1 > $width} {
            set cx 0
            set shelf_y [expr {$shelf_top + $gap}]
            set ox [up [expr {-$x0}] $pitch]
        }
        set oy [up [expr {$shelf_y - $y0}] $pitch]
        lset tiles $i [list [expr {$ox + $x0}] [expr {$oy + $y0}] [expr {$ox + $x1}] [expr {$oy + $y1}]]
        lset offsets $i [list $ox $oy]
        set cx [expr {$ox + $x1 + $gap}]
        set shelf_top [expr {max($shelf_top, $oy + $y1)}]
    }
    return [list $tiles $offsets]
}

# The placement list for flow/abut/place.py.
proc abut::write_list {file sources confs offsets} {
    set fh [open $file w]
    puts $fh "# one line per source cell, then one per instance (um); flow/abut/placements.tcl"
    dict for {name gds} $sources { puts $fh "cell $name [file normalize $gds]" }
    set i 0
    foreach c $confs off $offsets {
        lassign $off ox oy
        puts $fh "tile [incr i]"
        foreach inst [lindex $c 2] {
            lassign $inst cell o x y
            puts $fh "inst $cell $o [um [expr {$ox + $x}]] [um [expr {$oy + $y}]]"
        }
    }
    close $fh
}

# Markers of a KLayout report database: a list of {rule cell x0 y0 x1 y1} (nm), the box
# around every point of the marker's values.
proc abut::read_lyrdb {file} {
    set fh [open $file]
    set text [read $fh]
    close $fh
    set items [string first <items> $text]
    if {$items < 0} { die "$file: no <items> section" }
    set markers {}
    set num {-?[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?}
    foreach {- body} [regexp -all -inline -start $items {<item>(.*?)</item>} $text] {
        if {![regexp {<category>([^<]*)</category>} $body -> rule] || ![regexp {<cell>([^<]*)</cell>} $body -> cell]} {
            die "$file: an item without category or cell"
        }
        set rule [string trim [string map {&apos; ' &quot; \"} $rule] ']
        set xs {}
        set ys {}
        foreach {- x y} [regexp -all -inline "($num),($num)" [join [regexp -all -inline {<value>[^<]*</value>} $body]]] {
            lappend xs [nm $x]
            lappend ys [nm $y]
        }
        if {![llength $xs]} { die "$file: a $rule marker without coordinates" }
        lappend markers [list $rule $cell [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                                          [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
    }
    return $markers
}

# Each marker to the configuration whose tile (grown by half the gap) holds all of it:
# returns {per-configuration dict index -> {rule count}, list of markers no tile holds,
# dict index -> {rule {x0 y0 x1 y1}} of each rule's first marker there (nm)}.
proc abut::assign {markers tiles top} {
    variable tile_gap
    set half [expr {[nm $tile_gap] / 2}]
    set bucket [nm 20.0]
    set grid {}
    set i 0
    foreach t $tiles {
        lassign $t x0 y0 x1 y1
        for {set bx [expr {($x0 - $half) / $bucket}]} {$bx <= ($x1 + $half) / $bucket} {incr bx} {
            for {set by [expr {($y0 - $half) / $bucket}]} {$by <= ($y1 + $half) / $bucket} {incr by} {
                dict lappend grid $bx,$by $i
            }
        }
        incr i
    }
    set hits {}
    set stray {}
    set first {}
    foreach m $markers {
        lassign $m rule cell x0 y0 x1 y1
        set home ""
        if {$cell eq $top} {
            set key [expr {(($x0 + $x1) / 2) / $bucket}],[expr {(($y0 + $y1) / 2) / $bucket}]
            if {[dict exists $grid $key]} {
                foreach i [dict get $grid $key] {
                    lassign [lindex $tiles $i] tx0 ty0 tx1 ty1
                    if {$x0 >= $tx0 - $half && $y0 >= $ty0 - $half && $x1 <= $tx1 + $half && $y1 <= $ty1 + $half} {
                        set home $i
                        break
                    }
                }
            }
        }
        if {$home eq ""} {
            lappend stray [list $rule $cell [um $x0] [um $y0] [um $x1] [um $y1]]
            continue
        }
        set n [expr {[dict exists $hits $home $rule] ? [dict get $hits $home $rule] + 1 : 1}]
        dict set hits $home $rule $n
        if {$n == 1} { dict set first $home $rule [list $x0 $y0 $x1 $y1] }
    }
    return [list $hits $stray $first]
}

proc abut::run_drc {gds top run_dir mp} {
    file mkdir $run_dir
    foreach old [glob -nocomplain -directory $run_dir *.lyrdb] { file delete $old }
    set cmd [list [klayout_python] [kit_drc] --path=[file normalize $gds] --topcell=$top \
                 --run_dir=[file normalize $run_dir] --no_density --density_thr=1 --run_mode=flat]
    if {$mp > 1} { lappend cmd --mp=$mp }
    set t0 [clock milliseconds]
    set rc 0
    if {[catch {exec {*}$cmd >& [file join $run_dir drc.out]} msg opts]} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} { die "run_drc.py did not run: $msg" }
        set rc [lindex $code 2]
    }
    set seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
    set full [glob -nocomplain -directory $run_dir *_full.lyrdb]
    if {$rc ni {0 1} || [llength $full] != 1} {
        die "run_drc.py on $gds did not finish (exit $rc); see $run_dir/drc.out"
    }
    return [list [lindex $full 0] $rc $seconds]
}

# One more in a count of a dict of dicts.
proc abut::bump {var k1 k2} {
    upvar 1 $var d
    dict set d $k1 $k2 [expr {[dict get $d $k1 $k2] + 1}]
}

proc abut::jstr {s} { return [json::write string $s] }
proc abut::jlist {items} { return [json::write array {*}[lmap s $items {jstr $s}]] }
proc abut::jrules {d} { return [json::write object {*}[dict map {k v} $d {set v}]] }

# The tiles of a set of configurations: one of each set of mirror images drawn, packed in
# tiles. Returns a dict: drawn (indices of confs drawn), twin (index -> drawn twin), tiles
# (one per drawn configuration, absolute {x0 y0 x1 y1}), offsets (one per drawn
# configuration, {ox oy}: where its A's lower-left lands).
proc abut::layout {confs sizes fillers} {
    lassign [mirror_twins $confs $fillers $sizes] drawn twin
    lassign [pack [lmap i $drawn {lindex $confs $i}] $sizes] tiles offsets
    return [dict create drawn $drawn twin $twin tiles $tiles offsets $offsets]
}

# The markers of a marker database mapped onto the configurations laid out by abut::layout
# (lay): each marker to the drawn configuration whose tile holds it, and every configuration
# given its drawn twin's tile and markers. Returns a dict: drawn, twin, tiles and hits per
# configuration (its own where drawn, else its twin's; hits: index -> {rule count}), first
# (index -> {rule box}: each rule's first marker, nm), placed (index of a drawn configuration
# -> {ox oy}, where its A's lower-left landed), stray (markers no tile holds), markers and
# lyrdb (the database read).
proc abut::map_markers {confs lay lyrdb top} {
    set drawn [dict get $lay drawn]
    set twin [dict get $lay twin]
    set drawn_tiles [dict get $lay tiles]
    set offsets [dict get $lay offsets]
    set markers [read_lyrdb $lyrdb]
    lassign [assign $markers $drawn_tiles $top] drawn_hits stray drawn_first
    # Every configuration's tile and markers: its own where drawn, else its twin's.
    set at {}
    set k 0
    foreach i $drawn { dict set at $i $k; incr k }
    set tiles {}
    set hits {}
    set first {}
    set placed {}
    for {set i 0} {$i < [llength $confs]} {incr i} {
        set k [dict get $at [expr {[dict exists $twin $i] ? [dict get $twin $i] : $i}]]
        lappend tiles [lindex $drawn_tiles $k]
        if {[dict exists $drawn_hits $k]} { dict set hits $i [dict get $drawn_hits $k] }
        if {[dict exists $drawn_first $k]} { dict set first $i [dict get $drawn_first $k] }
        if {![dict exists $twin $i]} { dict set placed $i [lindex $offsets $k] }
    }
    return [dict create drawn $drawn twin $twin tiles $tiles hits $hits stray $stray \
                markers $markers lyrdb $lyrdb first $first placed $placed]
}

# Configurations laid out in tiles (abut::layout), placed in one GDS (flow/abut/place.py),
# run through the kit's deck once and every marker mapped to its tile (abut::map_markers).
# Returns map_markers' dict with gds, rc (the deck's exit) and seconds.
proc abut::judge {confs sources sizes fillers out top mp} {
    global here
    set lay [layout $confs $sizes $fillers]
    file mkdir $out
    set listing [file join $out $top.placements]
    write_list $listing $sources [lmap i [dict get $lay drawn] {lindex $confs $i}] [dict get $lay offsets]
    set gds [file join $out $top.gds]
    if {[catch {exec [klayout_python] [file join $here place.py] --placements $listing --out $gds --top $top 2>@1} msg]} {
        die "place.py: $msg"
    }
    lassign [run_drc $gds $top [file join $out drc] $mp] lyrdb rc seconds
    set r [map_markers $confs $lay $lyrdb $top]
    set n [llength [dict get $r markers]]
    if {($rc == 0) != ($n == 0)} {
        die "run_drc.py exit $rc disagrees with $lyrdb ($n markers)"
    }
    return [dict merge $r [dict create gds $gds rc $rc seconds $seconds]]
}

# The per-configuration JSON objects (one a line), the count failing, the instances drawn
# and the totals by kind, from judge's result r.
proc abut::conf_items {confs skipped r} {
    variable kinds
    set twin [dict get $r twin]
    set hits [dict get $r hits]
    set by_kind {}
    foreach k $kinds { dict set by_kind $k [dict create configurations 0 clean 0 failing 0 skipped 0] }
    set items {}
    set failing 0
    set ninst 0
    set i 0
    foreach c $confs t [dict get $r tiles] {
        lassign $c name kind insts
        set rules [expr {[dict exists $hits $i] ? [dict get $hits $i] : {}}]
        set verdict [expr {[dict size $rules] ? "fail" : "clean"}]
        if {![dict exists $by_kind $kind]} { dict set by_kind $kind [dict create configurations 0 clean 0 failing 0 skipped 0] }
        bump by_kind $kind configurations
        bump by_kind $kind [expr {$verdict eq "clean" ? "clean" : "failing"}]
        if {$verdict eq "fail"} { incr failing }
        if {![dict exists $twin $i]} { incr ninst [llength $insts] }
        set as [expr {[dict exists $twin $i] ? [lindex $confs [dict get $twin $i] 0] : $name}]
        lappend items [json::write object name [jstr $name] kind [jstr $kind] verdict [jstr $verdict] \
            rules [jrules $rules] drawn_as [jstr $as] tile [json::write array {*}[lmap v $t {um $v}]] \
            insts [json::write array {*}[lmap inst $insts {
                lassign $inst cell o x y
                json::write array [jstr $cell] [jstr $o] [um $x] [um $y]
            }]]]
        incr i
    }
    foreach s $skipped {
        bump by_kind [lindex [split [lindex $s 0]] 0] skipped
    }
    return [list $items $failing $ninst $by_kind]
}

# The fields every run of configurations writes beside them: its DRC run, the totals (by kind
# too), the configurations not built and the markers that no tile holds.
proc abut::run_fields {confs skipped r mp failing ninst by_kind} {
    set seconds [dict get $r seconds]
    set rc [dict get $r rc]
    set stray [dict get $r stray]
    return [list \
        drc [json::write object mp $mp run_mode [jstr flat] \
                 seconds [expr {$seconds eq "" ? "null" : $seconds}] \
                 exit [expr {$rc eq "" ? "null" : $rc}] lyrdb [jstr [file tail [dict get $r lyrdb]]]] \
        totals [json::write object configurations [llength $confs] drawn [llength [dict get $r drawn]] \
                    clean [expr {[llength $confs] - $failing}] failing $failing skipped [llength $skipped] \
                    instances $ninst markers [llength [dict get $r markers]] markers_without_tile [llength $stray] \
                    by_kind [json::write object {*}[dict map {k d} $by_kind {json::write object {*}$d}]]] \
        skipped [json::write array {*}[lmap s $skipped {
            json::write object name [jstr [lindex $s 0]] why [jstr [lindex $s 1]]}]] \
        markers_without_tile [json::write array {*}[lmap m $stray {
            json::write object rule [jstr [lindex $m 0]] cell [jstr [lindex $m 1]] \
                box [json::write array {*}[lrange $m 2 end]]}]]]
}

# A JSON object of the given fields (name, JSON text) and its "configurations" array, one
# configuration a line.
proc abut::write_json {file fields items} {
    set fh [open $file w]
    puts $fh "\{"
    foreach {k v} $fields { puts $fh "[jstr $k]: $v," }
    puts $fh "\"configurations\": \["
    puts $fh [join $items ",\n"]
    puts $fh "\]\n\}"
    close $fh
}

# A run's options, cells and configurations, from the command line: a dict of opt (the
# options), out, top, sources (name -> GDS), cells, fillers (the widest first), site and h
# (nm), sizes (abut::read_sizes), confs and skipped (abut::configurations).
proc abut::setup {argv} {
    set opt [dict create --out "" --top thr_abut --lib "" --cells "" --fillers "" --site-lef "" --site "" \
                 --mp 1 --bare-dx {-2 -1 0 1} --fill-dx {-2 -1 0 1 2 3} --gaps {1 2 3}]
    set gds {}
    set filler_gds {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set k [lindex $argv $i]
        if {$i + 1 >= [llength $argv]} { die "$k needs a value" }
        set v [lindex $argv [incr i]]
        switch -- $k {
            --gds { lappend gds $v }
            --filler-gds { lappend filler_gds $v }
            default {
                if {![dict exists $opt $k]} { die "unknown option $k" }
                dict set opt $k $v
            }
        }
    }
    set out [dict get $opt --out]
    if {$out eq ""} { die "--out DIR is required" }
    set top [dict get $opt --top]
    # name -> source file, cells under test and fillers (the widest first)
    set sources {}
    set cells {}
    foreach g $gds {
        set n [file rootname [file tail $g]]
        dict set sources $n $g
        lappend cells $n
    }
    set lib [dict get $opt --lib]
    foreach n [dict get $opt --cells] {
        if {$lib eq ""} { die "--cells needs --lib" }
        dict set sources $n $lib
        lappend cells $n
    }
    set fillers {}
    foreach g $filler_gds {
        set n [file rootname [file tail $g]]
        dict set sources $n $g
        lappend fillers $n
    }
    foreach n [dict get $opt --fillers] {
        if {$lib eq ""} { die "--fillers needs --lib" }
        dict set sources $n $lib
        lappend fillers $n
    }
    if {![llength $cells]} { die "no cells (--gds or --lib with --cells)" }
    if {[llength [lsort -unique $cells]] != [llength $cells]} { die "a cell is named twice" }

    # The SITE: the kit LEF's for the kit's cells, the template's for ours (section 3.1).
    if {[dict get $opt --site-lef] ne ""} {
        lassign [lef_site [dict get $opt --site-lef] [dict get $opt --site]] site h
    } else {
        set site [nm $tpl::site_w]
        set h [nm [tpl::height]]
    }
    set sizes [read_sizes $sources]
    dict for {n s} $sizes {
        if {[dict get $s h] != $h} { die "$n is [um [dict get $s h]] um high, not the row's [um $h]" }
        if {[dict get $s w] % $site} { die "$n is [um [dict get $s w]] um wide, not whole sites of [um $site]" }
    }
    set fillers [lsort -command [list apply {{sizes a b} {
        expr {[dict get $sizes $b w] - [dict get $sizes $a w]}
    }} $sizes] $fillers]

    lassign [configurations [all_pairs $cells] $fillers $sizes $site $h \
                 [dict get $opt --bare-dx] [dict get $opt --fill-dx] [dict get $opt --gaps]] confs skipped
    return [dict create opt $opt out $out top $top sources $sources cells $cells fillers $fillers \
                site $site h $h sizes $sizes confs $confs skipped $skipped]
}

# DIR/placements.json of a run (abut::setup) from its configurations' verdicts r (abut::judge),
# and a line on stdout.
proc abut::write_placements {run r} {
    variable tile_gap
    dict with run {}
    set drawn [dict get $r drawn]
    set stray [dict get $r stray]
    set seconds [dict get $r seconds]
    json::write indented 0
    lassign [conf_items $confs $skipped $r] items failing ninst by_kind
    set clean [expr {$failing == 0 && [llength $stray] == 0}]
    set fields [list \
        clean [expr {$clean ? "true" : "false"}] \
        top [jstr $top] \
        cells [jlist $cells] \
        fillers [jlist $fillers] \
        widths_sites [json::write object {*}[concat {*}[lmap n [lsort -unique [concat $cells $fillers]] {
            list $n [expr {[dict get $sizes $n w] / $site}]}]]] \
        site_um [um $site] height_um [um $h] tile_gap_um $tile_gap \
        bare_dx [json::write array {*}[dict get $opt --bare-dx]] \
        fill_dx [json::write array {*}[dict get $opt --fill-dx]] \
        gaps [json::write array {*}[dict get $opt --gaps]] \
        {*}[run_fields $confs $skipped $r [dict get $opt --mp] $failing $ninst $by_kind]]
    write_json [file join $out placements.json] $fields $items
    puts "placements: [llength $confs] configurations ([llength $drawn] drawn, the others their mirror images), $failing failing, [llength $skipped] not built,\
          [llength $stray] markers without a tile[expr {$seconds eq "" ? "" : ", DRC $seconds s"}]"
}

proc abut::main {argv} {
    set run [setup $argv]
    dict with run {}
    write_placements $run [judge $confs $sources $sizes $fillers $out $top [dict get $opt --mp]]
}

# Run as a script (not sourced by flow/abut/edges.tcl, which reuses the procs above).
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    abut::main $argv
}
