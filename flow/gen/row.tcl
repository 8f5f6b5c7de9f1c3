# The row generator: a cell from its devices' topology and sizes alone.
#
# A cell file hands row::cell its devices (name -> gate, source, drain nets; kind, length
# and fingers come from the spec, widths from the sizes) and optionally the order of each
# row. row::cell then
#   1. orders each row (given, or searched: the order and flips that share the most
#      diffusion between neighbours on the same net and align the most gate columns
#      between the rows), places every device with magic::gencell, shares a source/drain
#      stripe between neighbours on the same net and breaks the diffusion where nets differ;
#   2. contacts every stripe that carries a routed or rail net (a stripe whose net lives on
#      that shared diffusion alone, the middle of a series stack, gets no contact);
#   3. puts one gate contact per device in the gate band facing the ties (fingers joined by
#      a poly bar), at a place free of the other nets;
#   4. routes every net through the channel between the rows: horizontal Metal1 trunks on
#      the channel tracks, vertical Metal1 drops, and Metal2 drops (with Via1) where Metal1
#      cannot pass; found by a bounded search over drop layers, trunk tracks and gate
#      contact places, every candidate checked shape by shape against the kit's spacings;
#   5. lands each signal pin on a Metal1 track x Metal2 track crossing in the pin row;
#   6. draws the template: rails, the ptap ring, the NWell with its ntap strip contacted
#      along its whole length within the kit's latch-up reach (LU.d) and strapped to VDD,
#      and the pSD region.
# A dense cell (the PFD's 24 devices) asks for more in its given orders:
#   tie        in both rows' orders: a break wide enough for the tie columns' Metal1 to
#              pass, where the ties go instead of beside rail stripes (whose neighbours'
#              gate contacts a tie column would block);
#   spread 1   every signal stripe keeps a column's room (Metal1 beside a gate contact,
#              Metal2 beside a via) from its gates, gate contacts stay off signal stripes,
#              input pin gates sit on Metal2 tracks and slack comes in whole sites;
#   over {NET N|P ..}  the net's columns join on a Metal2 trunk over that row (outside the
#              channel and its pin landings), for nets that span other nets' columns.
# A second supply (a power pin other than VDD, the DCO's VDDA; specification, section 3.8)
# is no routed net: its stripes are contacted and each is stacked (Via1, Via2) up to the
# template's Metal3 supply strip, which joins them and is the pin.
# All numbers come from the template (tpl::) and the kit's rule table (rules::).
# Shapes are lists {layer x1 y1 x2 y2 net}, microns.

namespace eval row {
    variable here [file dirname [file normalize [info script]]]
    variable O          ;# the route's options: shapes, box, clash with the fixed, coupling
    variable P          ;# option pairs met in the route's search: {clash coupling}
    variable g          ;# geometry, filled by row::geom
    variable fixed {}   ;# shapes the router must respect
    variable budget 0   ;# search nodes left
    variable relax {}   ;# nets whose stripes keep a Metal1 column's room from the gates beside them
    variable over {}    ;# nets routed over a row: NET -> N|P
    variable ongrid {}  ;# input pins whose gate columns sit on Metal2 tracks
    variable m3nets {}  ;# supplies on the Metal3 strip (power pins other than VDD)
}

# ------------------------------------------------------------------ geometry
proc row::geom {} {
    variable g
    set r rules::um
    set cnt [$r Cnt.a]
    dict set g cnt $cnt
    dict set g cnt_act [$r Cnt.c]                       ;# Activ enclosure of Cont
    dict set g stripe_half [expr {$cnt / 2.0 + [$r M1.c1]}]
    dict set g end_ext [expr {$cnt / 2.0 + [$r Cnt.c]}]  ;# stripe centre to Activ end
    dict set g act_gap [$r Act.b]
    dict set g m1w [$r M1.a]
    dict set g m1s [$r M1.b]
    dict set g m2w [$r Mn.a]
    dict set g m2s [$r Mn.b]
    dict set g v1 [$r V1.a]
    dict set g v1s [$r V1.b]
    dict set g polys [$r Gat.b]
    dict set g gatd [$r Gat.d]
    # Via1 landings: Metal1 side enclosure and end cap, Metal2 the same.
    dict set g v1_m1_side [expr {[$r V1.a] / 2.0 + [$r V1.c]}]
    dict set g v1_m1_end [expr {[$r V1.a] / 2.0 + [$r V1.c1]}]
    dict set g v1_m2_side [expr {[$r V1.a] / 2.0 + [$r Mn.c]}]
    dict set g v1_m2_end [expr {[$r V1.a] / 2.0 + [$r Vn.c1]}]
    # The gate band: poly pad Cont + 2 Cnt.d tall, Gat.d off the Activ.
    dict set g band_h [expr {$cnt + 2 * [$r Cnt.d]}]
    dict set g pad_poly_half [expr {$cnt / 2.0 + [$r Cnt.d]}]
    dict set g pad_m1_half [expr {$cnt / 2.0 + [$r M1.c1]}]
    # Abutment: Metal1 of a cell stays half a space off its edges; beside the VDD strap
    # of the right neighbour (in from its edge) a space less the strap's inset.
    dict set g edge_m1 [expr {[$r M1.b] / 2.0}]
    dict set g edge_m2 [expr {[$r Mn.b] / 2.0}]
    dict set g m1_area [$r M1.d]
    dict set g m2_area [$r Mn.d]
}

proc row::G {k} { variable g; return [dict get $g $k] }

# Gate column pitch half: stripe centre to gate centre for a gate of length l.
proc row::half_pitch {l} {
    return [expr {$l / 2.0 + [rules::um Cnt.f] + [rules::um Cnt.a] / 2.0}]
}

# Stripe centre to gate centre: the contacted pitch, or (a stripe of a net in relax) room
# for the stripe's own Metal1 column beside the gate's contact pad, so that every column of
# a dense cell can cross the channel on Metal1 and Metal2 stays free for long trunks.
proc row::stripe_gate {net l} {
    variable relax
    set d [half_pitch $l]
    if {$net in $relax} {
        # Metal1 beside the contact pad, and Metal2 beside a via's Metal2 landing.
        set m1 [expr {[G m1w] / 2.0 + [G m1s] + [G pad_m1_half]}]
        set m2 [expr {[G m2w] / 2.0 + [G m2s] + [G v1_m2_end]}]
        set d [expr {max($d, [gen::snap [expr {max($m1, $m2)}]])}]
    }
    return $d
}

# ------------------------------------------------------------------ topology
# devs: name -> dict kind g s d l nf wf (finger width). Returns the nets of the stripes of
# device dev in orientation flip (0: source on the left).
proc row::stripe_nets {dev flip} {
    set nets {}
    set a [expr {$flip ? [dict get $dev d] : [dict get $dev s]}]
    set b [expr {$flip ? [dict get $dev s] : [dict get $dev d]}]
    for {set i 0} {$i <= [dict get $dev nf]} {incr i} {
        lappend nets [expr {$i % 2 ? $b : $a}]
    }
    return $nets
}

# A row as items, left to right: {stripe net NET devs {..}} and {gate net NET dev D l L}.
# order: list of {name flip}.
proc row::items {devs order} {
    set items {}
    set prev ""
    foreach o $order {
        lassign $o name flip
        # "tie": a break wide enough for a tie column's Metal1 to pass between the islands.
        if {$name eq "tie"} {
            if {$prev eq ""} { error "row: a tie gap must follow a device of the row" }
            lappend items [dict create type break tie 1]
            set prev ""
            continue
        }
        set d [dict get $devs $name]
        set nets [stripe_nets $d $flip]
        if {$prev ne "" && [lindex $nets 0] eq $prev} {
            # Shared stripe: the last item is that stripe.
            set last [lindex $items end]
            dict lappend last devs $name
            lset items end $last
        } else {
            if {$prev ne ""} { lappend items [dict create type break] }
            lappend items [dict create type stripe net [lindex $nets 0] devs [list $name]]
        }
        for {set i 0} {$i < [dict get $d nf]} {incr i} {
            lappend items [dict create type gate net [dict get $d g] dev $name l [dict get $d l] finger $i]
            lappend items [dict create type stripe net [lindex $nets [expr {$i + 1}]] devs [list $name]]
        }
        set prev [lindex $nets end]
    }
    return $items
}

# x of every item of a row; extra: index -> slack added before that item.
proc row::positions {items x0 extra} {
    variable ongrid
    set xs {}
    set x $x0
    set prev ""
    set i 0
    foreach it $items {
        if {[dict exists $extra $i]} { set x [expr {$x + [dict get $extra $i]}] }
        set t [dict get $it type]
        if {$t eq "break"} {
            lappend xs {}
            if {[dict exists $it tie]} {
                # Stripe to stripe: their Metal1, a wire between, a space each side; the
                # tie's x is the gap's middle.
                set gap [expr {max(2 * [G stripe_half] + 2 * [G m1s] + [G m1w], 2 * [G end_ext] + [G act_gap])}]
                lset xs end [gen::snap [expr {$x + $gap / 2.0}]]
                set x [expr {$x + $gap}]
            } else {
                set x [expr {$x + 2 * [G end_ext] + [G act_gap]}]
            }
            set prev break
            incr i
            continue
        }
        if {$prev eq "stripe" && $t eq "gate"} {
            set x [expr {$x + [stripe_gate $lastnet [dict get $it l]]}]
        } elseif {$prev eq "gate" && $t eq "stripe"} {
            set x [expr {$x + [stripe_gate [dict get $it net] $lastl]}]
        }
        if {$t eq "stripe"} { set lastnet [dict get $it net] }
        if {$t eq "gate"} {
            set lastl [dict get $it l]
            # A spread cell's input pin gates sit on Metal2 tracks: their pins land there.
            if {[dict get $it net] in $ongrid && [dict get $it finger] == 0} {
                set k [expr {ceil(($x - $tpl::m2_track_x0) / $tpl::site_w - 1e-6)}]
                set x [expr {$tpl::m2_track_x0 + $k * $tpl::site_w}]
            }
        }
        lappend xs [gen::snap $x]
        set prev $t
        incr i
    }
    return $xs
}

# Align the gate columns of the two rows where the same gate net follows in the same
# order (longest common subsequence of the device gate nets). Returns {xsN xsP}.
proc row::align {itN itP x0} {
    set gN {}; set gP {}
    set i 0
    foreach it $itN { if {[dict get $it type] eq "gate" && [dict get $it finger] == 0} { lappend gN [list $i [dict get $it net]] }; incr i }
    set i 0
    foreach it $itP { if {[dict get $it type] eq "gate" && [dict get $it finger] == 0} { lappend gP [list $i [dict get $it net]] }; incr i }
    set pairs [lcs_pairs $gN $gP]
    set eN {}; set eP {}
    foreach p $pairs {
        lassign $p iN iP
        set xsN [positions $itN $x0 $eN]
        set xsP [positions $itP $x0 $eP]
        set dx [expr {[lindex $xsP $iP] - [lindex $xsN $iN]}]
        if {abs($dx) < 1e-6} { continue }
        if {$dx > 0} {
            set k [slack_at $itN $iN]
            dict incr eN $k 0
            dict set eN $k [expr {[dict get $eN $k] + $dx}]
        } else {
            set k [slack_at $itP $iP]
            dict incr eP $k 0
            dict set eP $k [expr {[dict get $eP $k] - $dx}]
        }
    }
    return [list [positions $itN $x0 $eN] [positions $itP $x0 $eP] [llength $pairs]]
}

# Where slack before gate i goes: before the gate, unless the stripe before it starts an
# island (then before that stripe, so the diffusion end stays minimal).
proc row::slack_at {items i} {
    set j [expr {$i - 1}]
    if {$j == 0 || [dict get [lindex $items [expr {$j - 1}]] type] eq "break"} { return $j }
    return $i
}

proc row::lcs_pairs {a b} {
    set n [llength $a]; set m [llength $b]
    for {set i 0} {$i <= $n} {incr i} { for {set j 0} {$j <= $m} {incr j} { set L($i,$j) 0 } }
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        for {set j [expr {$m - 1}]} {$j >= 0} {incr j -1} {
            if {[lindex $a $i 1] eq [lindex $b $j 1]} {
                set L($i,$j) [expr {$L([expr {$i+1}],[expr {$j+1}]) + 1}]
            } else {
                set L($i,$j) [expr {max($L([expr {$i+1}],$j), $L($i,[expr {$j+1}]))}]
            }
        }
    }
    set pairs {}
    set i 0; set j 0
    while {$i < $n && $j < $m} {
        if {[lindex $a $i 1] eq [lindex $b $j 1]} {
            lappend pairs [list [lindex $a $i 0] [lindex $b $j 0]]
            incr i; incr j
        } elseif {$L([expr {$i+1}],$j) >= $L($i,[expr {$j+1}])} { incr i } else { incr j }
    }
    return $pairs
}

# ------------------------------------------------------------------ ordering
# Every order and flip of a row's devices (up to max_exhaustive devices; beyond, the
# given order with the best flips), scored by diffusion breaks.
proc row::row_orders {devs names} {
    set out {}
    if {[llength $names] <= 5} { set perms [permutations $names] } else { set perms [list $names] }
    foreach p $perms {
        set n [llength $p]
        for {set f 0} {$f < (1 << $n)} {incr f} {
            set o {}
            for {set k 0} {$k < $n} {incr k} { lappend o [list [lindex $p $k] [expr {($f >> $k) & 1}]] }
            set breaks 0
            set prev ""
            foreach e $o {
                set nets [stripe_nets [dict get $devs [lindex $e 0]] [lindex $e 1]]
                if {$prev ne "" && [lindex $nets 0] ne $prev} { incr breaks }
                set prev [lindex $nets end]
            }
            lappend out [list $breaks $o]
        }
    }
    return [lsort -integer -index 0 $out]
}

proc row::permutations {l} {
    if {[llength $l] <= 1} { return [list $l] }
    set out {}
    for {set i 0} {$i < [llength $l]} {incr i} {
        set rest [lreplace $l $i $i]
        foreach p [permutations $rest] { lappend out [concat [list [lindex $l $i]] $p] }
    }
    return $out
}

# Candidate (N order, P order) pairs, best first: fewest breaks, then most aligned gate
# columns, then narrowest.
proc row::orders {devs given} {
    set ns {}; set ps {}
    dict for {name d} $devs { if {[dict get $d kind] eq "nmos"} { lappend ns $name } else { lappend ps $name } }
    if {[dict exists $given nmos]} { set oN [list [list 0 [lmap n [dict get $given nmos] {parse_o $n}]]] } else { set oN [row_orders $devs $ns] }
    if {[dict exists $given pmos]} { set oP [list [list 0 [lmap n [dict get $given pmos] {parse_o $n}]]] } else { set oP [row_orders $devs $ps] }
    set x0 [expr {$tpl::dev_x + [G end_ext]}]
    set cands {}
    set seen {}
    foreach a [lrange $oN 0 63] {
        foreach b [lrange $oP 0 63] {
            set key [list [lindex $a 1] [lindex $b 1]]
            set itN [items $devs [lindex $a 1]]
            set itP [items $devs [lindex $b 1]]
            lassign [align $itN $itP $x0] xsN xsP nal
            set span [expr {max([lindex $xsN end], [lindex $xsP end])}]
            lappend cands [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {-$nal}] $span $key]
        }
    }
    set cands [lsort -real -index 2 $cands]
    set cands [lsort -integer -index 1 $cands]
    set cands [lsort -integer -index 0 $cands]
    return [lmap c $cands {lindex $c 3}]
}

# "MN0" or "MN0:f" (flipped: drain on the left).
proc row::parse_o {s} {
    if {[string match *:f $s]} { return [list [string range $s 0 end-2] 1] }
    return [list $s 0]
}

# ------------------------------------------------------------------ shapes
proc row::R {layer x1 y1 x2 y2 net} {
    return [list $layer [gen::snap $x1] [gen::snap $y1] [gen::snap $x2] [gen::snap $y2] $net]
}

proc row::space_of {layer} {
    switch -- $layer {
        m1 { return [G m1s] }
        m2 { return [G m2s] }
        via1 { return [G v1s] }
        default { return 0 }
    }
}

# 1 when shapes a and b break a spacing rule (or short two nets).
proc row::clash {a b} {
    lassign $a la ax1 ay1 ax2 ay2 na
    lassign $b lb bx1 by1 bx2 by2 nb
    if {$la ne $lb} { return 0 }
    set dx [expr {max($bx1 - $ax2, $ax1 - $bx2)}]
    set dy [expr {max($by1 - $ay2, $ay1 - $by2)}]
    set touch [expr {$dx <= 1e-6 && $dy <= 1e-6}]
    if {$touch} {
        if {$la eq "via1"} { return [expr {!($ax1 == $bx1 && $ay1 == $by1 && $ax2 == $bx2 && $ay2 == $by2)}] }
        return [expr {$na ne $nb}]
    }
    # One net's metal near itself is a notch, which fill_notches closes.
    if {$na eq $nb && $la ne "via1"} { return 0 }
    set s [space_of $la]
    if {$dx > 0 && $dy > 0} { set d [expr {hypot($dx, $dy)}] } else { set d [expr {max($dx, $dy)}] }
    return [expr {$d < $s - 1e-6}]
}

proc row::clashes {shapes placed} {
    if {![llength $shapes]} { return 0 }
    # Only what lies near the shapes' bounding box can clash.
    set bx1 1e9; set by1 1e9; set bx2 -1e9; set by2 -1e9
    foreach s $shapes {
        lassign $s - x1 y1 x2 y2
        set bx1 [expr {min($bx1, $x1)}]; set by1 [expr {min($by1, $y1)}]
        set bx2 [expr {max($bx2, $x2)}]; set by2 [expr {max($by2, $y2)}]
    }
    set r 0.3
    foreach p $placed {
        lassign $p - px1 py1 px2 py2
        if {$px1 > $bx2 + $r || $px2 < $bx1 - $r || $py1 > $by2 + $r || $py2 < $by1 - $r} { continue }
        foreach s $shapes {
            if {[clash $s $p]} { return 1 }
        }
    }
    return 0
}

# A Via1 at (x, y) with its landings; dir "v": Metal2 runs vertically from it (end caps
# along y on Metal2, along x on Metal1), "h": Metal2 runs horizontally.
proc row::via {x y net {m1dir h} {m2dir v}} {
    set h [expr {[G v1] / 2.0 + [rules::um Mn.c]}]
    set s [list [R via1 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}] $net]]
    if {$m1dir eq "h"} {
        lappend s [R m1 [expr {$x - [G v1_m1_end]}] [expr {$y - [G v1_m1_side]}] [expr {$x + [G v1_m1_end]}] [expr {$y + [G v1_m1_side]}] $net]
    } else {
        lappend s [R m1 [expr {$x - [G v1_m1_side]}] [expr {$y - [G v1_m1_end]}] [expr {$x + [G v1_m1_side]}] [expr {$y + [G v1_m1_end]}] $net]
    }
    if {$m2dir eq "v"} {
        lappend s [R m2 [expr {$x - [G v1_m2_side]}] [expr {$y - [G v1_m2_end]}] [expr {$x + [G v1_m2_side]}] [expr {$y + [G v1_m2_end]}] $net]
    } else {
        lappend s [R m2 [expr {$x - [G v1_m2_end]}] [expr {$y - [G v1_m2_side]}] [expr {$x + [G v1_m2_end]}] [expr {$y + [G v1_m2_side]}] $net]
    }
    return $s
}

proc row::vwire {layer x y1 y2 net} {
    set h [expr {($layer eq "m1" ? [G m1w] : [G m2w]) / 2.0}]
    return [R $layer [expr {$x - $h}] [expr {min($y1, $y2)}] [expr {$x + $h}] [expr {max($y1, $y2)}] $net]
}
proc row::hwire {layer y x1 x2 net} {
    set h [expr {($layer eq "m1" ? [G m1w] : [G m2w]) / 2.0}]
    return [R $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}] $net]
}

proc row::cost_of {shapes} {
    set c 0.0
    foreach s $shapes {
        lassign $s l x1 y1 x2 y2
        set len [expr {max($x2 - $x1, $y2 - $y1)}]
        switch -- $l { m1 { set c [expr {$c + $len}] } m2 { set c [expr {$c + 1.2 * $len}] } via1 { set c [expr {$c + 0.3}] } }
    }
    return $c
}

# ------------------------------------------------------------------ the layout model
# One candidate order placed: rows, stripes, gate groups, bands, tracks.
proc row::model {devs order pins rails {slack {}}} {
    lassign $order oN oP
    set itN [items $devs $oN]
    set itP [items $devs $oP]
    lassign [align $itN $itP [expr {$tpl::dev_x + [G end_ext]}]] xsN xsP
    # Slack: room for one more Metal1 column after each boundary x in slack (or before
    # everything, for "start"), in both rows.
    set d [expr {[G m1w] + [G m1s]}]
    # Whole sites where gates sit on Metal2 tracks, so that they stay there.
    variable ongrid
    if {[llength $ongrid]} { set d [expr {ceil($d / $tpl::site_w - 1e-9) * $tpl::site_w}] }
    foreach X $slack {
        foreach v {xsN xsP} its [list $itN $itP] {
            set xs [set $v]
            # Everything right of X moves; a stripe at X that starts an island moves with it.
            set cut [llength $xs]
            for {set i 0} {$i < [llength $xs]} {incr i} {
                set x [lindex $xs $i]
                if {$x ne "" && ($X eq "start" || $x > $X + 1e-6)} { set cut $i; break }
            }
            set j [expr {$cut - 1}]
            if {$j >= 0 && [dict get [lindex $its $j] type] eq "stripe" && ($j == 0 || [dict get [lindex $its [expr {$j - 1}]] type] eq "break")} {
                set cut $j
            }
            set $v [concat [lrange $xs 0 [expr {$cut - 1}]] [lmap x [lrange $xs $cut end] {expr {$x eq "" ? "" : [gen::snap [expr {$x + $d}]]}}]]
        }
    }
    set m [dict create devs $devs stripes {} groups {} dev_x {} gaps {N {} P {}} alone {}]
    set maxw [dict create N 0 P 0]
    dict for {name d} $devs {
        set r [expr {[dict get $d kind] eq "nmos" ? "N" : "P"}]
        dict set maxw $r [expr {max([dict get $maxw $r], [dict get $d wf])}]
    }
    dict set m maxw $maxw
    foreach r {N P} its [list $itN $itP] xs [list $xsN $xsP] {
        set y0 [expr {$r eq "N" ? $tpl::nmos_y : $tpl::pmos_y}]
        set rail [dict get $rails $r]
        set n [llength $its]
        for {set i 0} {$i < $n} {incr i} {
            set it [lindex $its $i]
            set x [lindex $xs $i]
            switch -- [dict get $it type] {
                break {
                    if {[dict exists $it tie]} { dict set m gaps $r [concat [dict get $m gaps $r] [list $x]] }
                }
                stripe {
                    set h [tcl::mathfunc::min {*}[lmap d [dict get $it devs] {dict get $devs $d wf}]]
                    set end none
                    if {$i == 0} { set end left } elseif {$i == $n - 1} { set end right }
                    set cc [G cnt_act]
                    dict lappend m stripes [dict create row $r x $x net [dict get $it net] devs [dict get $it devs] \
                        h $h y0 $y0 ylo [expr {$y0 + $cc}] yhi [expr {$y0 + $h - $cc}] end $end \
                        rail [expr {[dict get $it net] eq $rail}]]
                }
                gate {
                    set dev [dict get $it dev]
                    if {[dict get $it finger] == 0} {
                        dict set m dev_x $dev $x
                        dict set m groups $dev [dict create row $r net [dict get $it net] dev $dev l [dict get $it l] fingers {}]
                    }
                    dict set m groups $dev fingers [concat [dict get $m groups $dev fingers] [list $x]]
                }
            }
        }
    }
    # Gate bands: N above the tallest NMOS, P below the PMOS (bottom-aligned).
    set bh [G band_h]
    set n1 [expr {$tpl::nmos_y + [dict get $maxw N] + [G gatd]}]
    set p2 [expr {$tpl::pmos_y - [G gatd]}]
    dict set m band N [list $n1 [expr {$n1 + $bh}]]
    dict set m band P [list [expr {$p2 - $bh}] $p2]
    # Channel tracks: the pin row, the next Metal1 track, and the highest track that clears
    # the PMOS gate contacts.
    set t0 [tpl::pin_track_y]
    set t1 [expr {$t0 + $tpl::track_pitch}]
    set pad_lo [expr {$p2 - $bh + [rules::um Cnt.d]}]
    set t2 [gen::snap [expr {$pad_lo - [G m1s] - [G m1w] / 2.0}]]
    set npad_hi [expr {$n1 + $bh - [rules::um Cnt.d]}]
    if {$t0 - [G m1w] / 2.0 - $npad_hi < [G m1s] - 1e-9} { error "row: the NMOS gate contacts reach into the pin row" }
    set tracks [list $t0 $t1]
    if {$t2 - $t1 >= [G m1w] + [G m1s] - 1e-9} { lappend tracks $t2 }
    dict set m tracks $tracks
    dict set m wbase [tpl::sites_for [expr {[activ_right $m] + $tpl::dev_x}]]
    # Nets: stripes with contacts, internal stripes, routed nets and their terminals.
    variable m3nets
    set count {}
    foreach s [dict get $m stripes] {
        if {[dict get $s net] in $m3nets} {
            if {[dict get $s row] ne "P"} { error "row: an NMOS stripe on [dict get $s net]: a Metal3 supply reaches PMOS sources alone" }
            continue
        }
        if {![dict get $s rail]} { dict lappend count [dict get $s net] s }
    }
    dict for {dev gr} [dict get $m groups] { dict lappend count [dict get $gr net] g }
    foreach p $pins { dict lappend count $p p }
    set routed {}
    dict for {net c} $count {
        if {$net in [dict values $rails]} { continue }
        if {[llength $c] >= 2 || "p" in $c} { lappend routed $net }
        if {$c eq "g"} { error "row: net $net is only a gate: nothing drives it" }
    }
    dict set m routed $routed
    foreach s [dict get $m stripes] {
        set other [dict get $rails [expr {[dict get $s row] eq "N" ? "P" : "N"}]]
        if {[dict get $s net] eq $other} { error "row: a [dict get $s row]MOS stripe on $other: only the row's own rail is drawn" }
    }
    dict set m stripes [lmap s [dict get $m stripes] {
        set net [dict get $s net]
        dict set s m3 [expr {$net in $m3nets}]
        dict set s contact [expr {[dict get $s rail] || $net in $routed || [dict get $s m3]}]
        set s
    }]
    return $m
}

# Where slack may go: x of stripes shared by two devices in both rows, and the row start.
proc row::boundaries {m} {
    set at {}
    foreach s [dict get $m stripes] {
        if {[llength [dict get $s devs]] == 2} { dict lappend at [dict get $s row] [dict get $s x] }
    }
    set out {}
    if {[dict exists $at N] && [dict exists $at P]} {
        foreach x [dict get $at N] { if {[lsearch -real -exact [dict get $at P] $x] >= 0} { lappend out $x } }
    }
    return [concat $out start]
}

# Right end of the device rows (largest Activ x).
proc row::activ_right {m} {
    set x 0
    foreach s [dict get $m stripes] { set x [expr {max($x, [dict get $s x] + [G end_ext])}] }
    return $x
}

# Shapes the router must respect that do not depend on its choices: rails, contacted
# stripes, their rail straps, the ntap strap and contact of the template, tie columns.
proc row::fixed_shapes {m wmax ties} {
    set h [tpl::height]
    set hw [expr {$tpl::rail_w / 2.0}]
    set f [list [R m1 -1 -$hw $wmax $hw VSS] [R m1 -1 [expr {$h - $hw}] $wmax [expr {$h + $hw}] VDD]]
    set sh [G stripe_half]
    foreach s [dict get $m stripes] {
        if {![dict get $s contact]} { continue }
        set x [dict get $s x]
        lappend f [R m1 [expr {$x - $sh}] [dict get $s ylo] [expr {$x + $sh}] [dict get $s yhi] [dict get $s net]]
        if {[dict get $s rail]} {
            set ym [expr {([dict get $s ylo] + [dict get $s yhi]) / 2.0}]
            if {[dict get $s row] eq "N"} { lappend f [R m1 [expr {$x - $sh}] 0 [expr {$x + $sh}] $ym VSS] } \
            else { lappend f [R m1 [expr {$x - $sh}] $ym [expr {$x + $sh}] $h VDD] }
        }
        if {[dict get $s m3]} { lappend f {*}[m3_stack $s] }
    }
    # The template's ntap contact and VDD strap at the left edge.
    foreach r [gen::ntap_strap] { lappend f [R m1 {*}$r VDD] }
    return [concat $f [tie_shapes $m $ties]]
}

# Tie columns: ntap contacts under VDD stripes, ptap top-strip contacts over VSS stripes,
# each strapped to its stripe on Metal1. ties: {ntap {x ..} ptap {x ..}}.
# A stripe's Metal1, bottom and top: over its contacts; a signal stripe whose net leaves it
# on a Metal2 via alone (no routed Metal1 of its net touches it: alone 1) and too short for
# Metal1's minimum area (a narrow device's) lengthened away from the channel, towards its rail.
proc row::stripe_m1_y {s alone} {
    set y1 [dict get $s ylo]
    set y2 [dict get $s yhi]
    set need [expr {[G m1_area] / (2.0 * [G stripe_half])}]
    if {[dict exists $s m3] && [dict get $s m3]} {
        # Up (or down) to the stack's Via1 on the Metal3 supply track.
        set h [tpl::m3_stack_half]
        return [list [gen::snap [expr {min($y1, $tpl::m3_supply_y - $h)}]] [gen::snap [expr {max($y2, $tpl::m3_supply_y + $h)}]]]
    }
    if {[dict get $s rail] || !$alone || $y2 - $y1 >= $need - 1e-9} { return [list $y1 $y2] }
    set g [rules::um grid]
    set more [expr {ceil(($need - ($y2 - $y1)) / $g - 1e-9) * $g}]
    # Towards the rail as far as M1.b from it allows, the rest the other way.
    if {[dict get $s row] eq "N"} {
        set lo [expr {max($y1 - $more, $tpl::rail_w / 2.0 + [G m1s])}]
        set y2 [expr {$y2 + ($more - ($y1 - $lo))}]
        set y1 $lo
    } else {
        set hi [expr {min($y2 + $more, [tpl::height] - $tpl::rail_w / 2.0 - [G m1s])}]
        set y1 [expr {$y1 - ($more - ($hi - $y2))}]
        set y2 $hi
    }
    return [list [gen::snap $y1] [gen::snap $y2]]
}

# Contacted signal stripes ("ROW X") that no routed Metal1 of their net touches.
proc row::alone_stripes {m shapes} {
    set sh [G stripe_half]
    set out {}
    foreach s [dict get $m stripes] {
        if {![dict get $s contact] || [dict get $s rail] || [dict get $s m3]} { continue }
        set x [dict get $s x]
        set a [R m1 [expr {$x - $sh}] [dict get $s ylo] [expr {$x + $sh}] [dict get $s yhi] [dict get $s net]]
        set touched 0
        foreach b $shapes {
            if {[lindex $b 0] ne "m1" || [lindex $b 5] ne [dict get $s net]} { continue }
            lassign $b - bx1 by1 bx2 by2
            if {$bx1 <= [lindex $a 3] + 1e-6 && $bx2 >= [lindex $a 1] - 1e-6 && $by1 <= [lindex $a 4] + 1e-6 && $by2 >= [lindex $a 2] - 1e-6 \
                    && !($bx1 >= [lindex $a 1] - 1e-6 && $bx2 <= [lindex $a 3] + 1e-6 && $by1 >= [lindex $a 2] - 1e-6 && $by2 <= [lindex $a 4] + 1e-6)} {
                # A Via1's own landing on a narrow stripe leaves the joined Metal1 below
                # M1.d: that stripe counts as alone, and is lengthened.
                lassign $a - ax1 ay1 ax2 ay2
                set ov [expr {max(0.0, min($ax2, $bx2) - max($ax1, $bx1)) * max(0.0, min($ay2, $by2) - max($ay1, $by1))}]
                set joined [expr {($ax2 - $ax1) * ($ay2 - $ay1) + ($bx2 - $bx1) * ($by2 - $by1) - $ov}]
                if {$joined >= [G m1_area] - 1e-9} { set touched 1; break }
            }
        }
        if {!$touched} { lappend out "[dict get $s row] $x" }
    }
    return $out
}

# The stack of a supply stripe up to the Metal3 strip: the stripe's Metal1 to the track, a
# Via1, a Metal2 pad of Metal2's minimum area (vertical, its end caps along y), a Via2 on it.
proc row::m3_stack {s} {
    set x [dict get $s x]
    set y $tpl::m3_supply_y
    set net [dict get $s net]
    lassign [stripe_m1_y $s 0] y1 y2
    set sh [G stripe_half]
    set out [list [R m1 [expr {$x - $sh}] $y1 [expr {$x + $sh}] $y2 $net]]
    # Magic's contact areas: the cut plus its border (the kit's cifoutput: Mn.c each side).
    set v [expr {[G v1] / 2.0 + [rules::um Mn.c]}]
    lappend out [R via1 [expr {$x - $v}] [expr {$y - $v}] [expr {$x + $v}] [expr {$y + $v}] $net]
    set side [G v1_m2_side]
    set half [expr {max([G v1_m2_end], ceil([G m2_area] / (4.0 * $side) / [rules::um grid] - 1e-9) * [rules::um grid])}]
    lappend out [R m2 [expr {$x - $side}] [expr {$y - $half}] [expr {$x + $side}] [expr {$y + $half}] $net]
    set v2 [expr {[rules::um Vn.a] / 2.0 + [rules::um Mn.c]}]
    lappend out [R via2 [expr {$x - $v2}] [expr {$y - $v2}] [expr {$x + $v2}] [expr {$y + $v2}] $net]
    return $out
}

# The Metal3 supply strip across the cell, made the supply's pin (a power port).
proc row::draw_m3_supply {m w} {
    variable m3nets
    set nets [lsort -unique [lmap s [dict get $m stripes] {expr {[dict get $s m3] ? [dict get $s net] : [continue]}}]]
    foreach net $m3nets {
        if {$net ni $nets} { error "row: supply $net reaches no PMOS source stripe" }
    }
    if {[llength $m3nets] > 1} { error "row: one Metal3 supply track, but supplies [join $m3nets {, }]" }
    foreach s [dict get $m stripes] {
        if {![dict get $s m3]} { continue }
        foreach r [m3_stack $s] {
            lassign $r l x1 y1 x2 y2
            if {$l in {via1 m2 via2}} { paint [dict get {via1 via1 m2 metal2 via2 via2} $l] $x1 $y1 $x2 $y2 }
        }
    }
    foreach net $m3nets { gen::m3_supply $w $net }
}

proc row::tie_shapes {m ties} {
    set f {}
    set a [rules::um Cnt.a]
    set ph [G pad_m1_half]
    set ncy [expr {$tpl::ntap_y + $tpl::ntap_w / 2.0}]
    set pcy [expr {$tpl::ptap_top_y + $tpl::ptap_w / 2.0}]
    foreach x [dict get $ties ntap] {
        lappend f [R m1 [expr {$x - $ph}] [expr {$ncy - $a / 2.0}] [expr {$x + $ph}] [expr {$ncy + $a / 2.0}] VDD]
        # Up to the VDD stripe above, or through a tie gap to the rail.
        set y2 [expr {[lsearch -real -exact [dict get $m gaps P] $x] >= 0 ? [tpl::height] : $tpl::pmos_y + [G cnt_act] + 0.01}]
        lappend f [vwire m1 $x $ncy $y2 VDD]
    }
    foreach x [dict get $ties ptap] {
        lappend f [R m1 [expr {$x - $ph}] [expr {$pcy - $a / 2.0}] [expr {$x + $ph}] [expr {$pcy + $a / 2.0}] VSS]
        if {[lsearch -real -exact [dict get $m gaps N] $x] >= 0} {
            lappend f [vwire m1 $x 0 $pcy VSS]
            continue
        }
        set top [tcl::mathfunc::min {*}[lmap s [dict get $m stripes] {expr {[dict get $s row] eq "N" && abs([dict get $s x] - $x) < 1e-6 ? [dict get $s yhi] : 99}}]]
        lappend f [vwire m1 $x [expr {$top - 0.01}] $pcy VSS]
    }
    return $f
}

# Latch-up: contacts on the ntap strip (and on the ptap ring's top strip) so that no point
# of either tie Activ lies farther than LU.d from a contact, measured along the diffusion.
# The template's left contact covers the start of the ntap strip; the ptap ring's top strip
# is reached from the bottom strip's contacts through the side strips. Further contacts sit
# on rail stripes (VDD above the ntap strip, VSS below the ptap top strip), chosen left to right.
proc row::choose_ties {m w} {
    set reach [rules::um LU.d]
    set a [rules::um Cnt.a]
    set nvdd {}; set nvss {}
    foreach s [dict get $m stripes] {
        if {![dict get $s rail]} { continue }
        if {[dict get $s row] eq "P"} { lappend nvdd [dict get $s x] } else { lappend nvss [dict get $s x] }
    }
    # A row with tie gaps (asked for by the cell) ties there alone: its rail stripes sit
    # between gates whose contacts a tie column would block.
    if {[llength [dict get $m gaps P]]} { set nvdd [dict get $m gaps P] }
    if {[llength [dict get $m gaps N]]} { set nvss [dict get $m gaps N] }
    set ties [dict create ntap {} ptap {}]
    # ntap strip across the full width; the template contact's right edge covers to there + reach.
    set end $w
    set covered [expr {$tpl::ntap_cnt_x + $a + $reach}]
    while {$covered < $end} {
        set pick {}
        foreach x [lsort -real $nvdd] { if {$x - $a / 2.0 - $reach <= $covered && $x + $a / 2.0 + $reach > $covered} { set pick $x } }
        if {$pick eq ""} { error "row: no VDD stripe within LU.d of x = [format %.2f $covered] to tie the ntap strip to" }
        dict lappend ties ntap $pick
        set covered [expr {$pick + $a / 2.0 + $reach}]
    }
    # ptap top strip: reached from the corners through the side strips.
    set rise [expr {$tpl::ptap_top_y + $tpl::ptap_w / 2.0}]
    set covered [expr {$reach - $rise}]
    set end [expr {$w - ($reach - $rise)}]
    while {$covered < $end} {
        set pick {}
        foreach x [lsort -real $nvss] { if {$x - $a / 2.0 - $reach <= $covered && $x + $a / 2.0 + $reach > $covered} { set pick $x } }
        if {$pick eq ""} { error "row: no VSS stripe within LU.d of x = [format %.2f $covered] to tie the ptap ring's top strip to" }
        dict lappend ties ptap $pick
        set covered [expr {$pick + $a / 2.0 + $reach}]
    }
    return $ties
}

# ------------------------------------------------------------------ gate contacts
# Where a device's gate contact may sit: over each of its fingers and each of its stripes.
proc row::pad_candidates {m dev} {
    set gr [dict get $m groups $dev]
    set xs [dict get $gr fingers]
    foreach s [dict get $m stripes] { if {$dev in [dict get $s devs]} { lappend xs [dict get $s x] } }
    set exact $xs
    # Nearest to where the gate's net comes from (its stripes), else the device's middle.
    set from [lmap t [dict get $m stripes] {expr {[dict get $t net] eq [dict get $gr net] ? [dict get $t x] : [continue]}}]
    if {[llength $from]} {
        set c [expr {[tcl::mathop::+ {*}$from] / double([llength $from])}]
    } else {
        set c [expr {([lindex [dict get $gr fingers] 0] + [lindex [dict get $gr fingers] end]) / 2.0}]
    }
    # Between the columns too, where slack left room: every grid step of a contact pad's
    # half width around the fingers.
    set step [gen::snap [expr {[G pad_m1_half] / 2.0}]]
    for {set x [expr {[lindex [dict get $gr fingers] 0] - 0.26}]} {$x <= [lindex [dict get $gr fingers] end] + 0.26} {set x [expr {$x + $step}]} {
        lappend xs [gen::snap $x]
    }
    set scored {}
    # A spread cell keeps every signal stripe's Metal1 column free: no contact beside one.
    variable relax
    set clear [expr {[G pad_m1_half] + [G m1s] + [G m1w] / 2.0 - 1e-6}]
    foreach x [lsort -real -unique $xs] {
        if {[llength $relax]} {
            set blocked 0
            foreach s [dict get $m stripes] {
                if {[dict get $s contact] && ![dict get $s rail] && [dict get $s net] ne [dict get $gr net] \
                        && abs([dict get $s x] - $x) < $clear} { set blocked 1; break }
            }
            if {$blocked} { continue }
        }
        # Fewer routed stripes of other nets close by first (they would need Metal2), then
        # nearer the device's middle.
        set near 0
        foreach s [dict get $m stripes] {
            if {[dict get $s row] eq [dict get $gr row] && [dict get $s contact] && ![dict get $s rail] \
                    && [dict get $s end] eq "none" && [dict get $s net] ne [dict get $gr net] && abs([dict get $s x] - $x) < 0.39} { incr near }
        }
        set grid [expr {[lsearch -real -exact $exact $x] < 0}]
        lappend scored [list $near $grid [expr {abs($x - $c)}] $x]
    }
    set scored [lsort -real -index 2 $scored]
    set scored [lsort -integer -index 0 $scored]
    # Distinct places only (a contact's width apart), at most six; a spread cell's fingers
    # first (its contacts at the contacted pitch clear each other).
    set out {}
    if {[llength $relax]} {
        set out [lmap s $scored {expr {[lindex $s 1] == 0 && [lsearch -real -exact [dict get $gr fingers] [lindex $s 3]] >= 0 ? [lindex $s 3] : [continue]}}]
    }
    foreach s $scored {
        set x [lindex $s 3]
        set far 1
        foreach o $out { if {abs($o - $x) < 2 * [G pad_m1_half] - 1e-6} { set far 0; break } }
        if {$far} { lappend out $x }
        if {[llength $out] >= 6} { break }
    }
    # The device's two end stripes always: the classic place, clear of its own drains; first
    # for a multi-finger device whose gate comes from outside the cell (an input pin).
    set ends [lsort -real [lmap t [dict get $m stripes] {expr {$dev in [dict get $t devs] ? [dict get $t x] : [continue]}}]]
    set ends [list [lindex $ends end] [lindex $ends 0]]
    if {[llength $relax]} {
        set ends [lmap x $ends {
            set keep 1
            foreach s [dict get $m stripes] {
                if {[dict get $s contact] && ![dict get $s rail] && [dict get $s net] ne [dict get $gr net] \
                        && abs([dict get $s x] - $x) < $clear} { set keep 0; break }
            }
            expr {$keep ? $x : [continue]}
        }]
    }
    set rest [lmap x $out {expr {[lsearch -real -exact $ends $x] < 0 ? $x : [continue]}}]
    if {[llength [dict get $gr fingers]] > 1 && ![llength $from]} { return [concat $ends $rest] }
    return [concat $rest $ends]
}

proc row::pad_cy {m row} {
    lassign [dict get $m band $row] y1 y2
    return [expr {($y1 + $y2) / 2.0}]
}

proc row::poly_extent {m dev x} {
    set gr [dict get $m groups $dev]
    set l [dict get $gr l]
    set pp [G pad_poly_half]
    return [list [expr {min([lindex [dict get $gr fingers] 0] - $l / 2.0, $x - $pp)}] \
                 [expr {max([lindex [dict get $gr fingers] end] + $l / 2.0, $x + $pp)}]]
}

proc row::pad_m1 {m dev x} {
    set gr [dict get $m groups $dev]
    set cy [pad_cy $m [dict get $gr row]]
    set h [G pad_m1_half]
    set a [expr {[rules::um Cnt.a] / 2.0}]
    return [R m1 [expr {$x - $h}] [expr {$cy - $a}] [expr {$x + $h}] [expr {$cy + $a}] [dict get $gr net]]
}

# Legal combinations of gate contact places (dict dev -> x), best first (the least sum of
# each device's preference rank), at most limit. Enumerated rank sum by rank sum, each
# partial combination checked against the devices already placed, so an illegal pair cuts
# every combination that holds it (a wide cell has many devices and few legal products).
proc row::pad_combos {m fixed limit} {
    set devs [lsort -command [list row::by_x $m] [dict keys [dict get $m groups]]]
    # Fewer places a device the more devices there are, to bound the product.
    set n [llength $devs]
    set per [expr {$n <= 4 ? 6 : ($n <= 6 ? 4 : 3)}]
    set lists {}
    foreach d $devs {
        set legal {}
        foreach x [pad_candidates $m $d] {
            if {![clashes [list [pad_m1 $m $d $x]] $fixed]} { lappend legal $x }
        }
        lappend lists [lrange $legal 0 [expr {$per - 1}]]
    }
    set out {}
    set most [tcl::mathop::+ 0 {*}[lmap l $lists {expr {[llength $l] - 1}}]]
    set visits 20000
    for {set r 0} {$r <= $most && [llength $out] < $limit && $visits > 0} {incr r} {
        pads_at $m $devs $lists 0 $r {} out $limit visits
    }
    if {[llength $out]} {
        return [lmap xs $out {
            set chosen {}
            foreach d $devs x $xs { dict set chosen $d $x }
            set chosen
        }]
    }
    # Many devices whose best places clash in many pairs leave no legal combination among
    # the first few rank sums: then each row apart (the bands never meet), depth first
    # with each device's places in rank order, and the rows' combinations paired best first.
    set per_row {}
    foreach r {N P} {
        set rdevs {}; set rlists {}
        foreach d $devs l $lists {
            if {[dict get $m groups $d row] eq $r} { lappend rdevs $d; lappend rlists $l }
        }
        set found {}
        set visits 20000
        pads_at $m $rdevs $rlists 0 -1 {} found $limit visits
        if {![llength $found]} { return {} }
        lappend per_row [lmap xs $found {
            set chosen {}
            foreach d $rdevs x $xs { dict set chosen $d $x }
            set chosen
        }]
    }
    return [lmap pair [product $per_row $limit] {dict merge {*}$pair}]
}
proc row::pads_at {m devs lists i r prefix outvar limit visitsvar} {
    upvar $outvar out $visitsvar visits
    if {[llength $out] >= $limit || [incr visits -1] <= 0} { return }
    if {$i == [llength $lists]} {
        if {$r <= 0} { lappend out $prefix }
        return
    }
    set l [lindex $lists $i]
    set d [lindex $devs $i]
    # r < 0: any rank sum (depth first).
    for {set k 0} {($r < 0 || $k <= $r) && $k < [llength $l]} {incr k} {
        set x [lindex $l $k]
        if {![pad_fits $m $devs $prefix $d $x]} { continue }
        pads_at $m $devs $lists [expr {$i + 1}] [expr {$r < 0 ? -1 : $r - $k}] [concat $prefix [list $x]] out $limit visits
    }
}
proc row::by_x {m a b} {
    set xa [dict get $m dev_x $a]; set xb [dict get $m dev_x $b]
    if {$xa < $xb} { return -1 } elseif {$xa > $xb} { return 1 } else { return [string compare $a $b] }
}
# Gate contacts of one band keep the poly and Metal1 spacings of different nets (and close
# the gap within one net's poly): device d's contact at x against those placed (devs'
# first ones at xs).
proc row::pad_fits {m devs xs d x} {
    set gr [dict get $m groups $d]
    lassign [poly_extent $m $d $x] a1 a2
    set pm [pad_m1 $m $d $x]
    foreach o $devs ox $xs {
        if {$ox eq ""} { break }
        set go [dict get $m groups $o]
        if {[dict get $go row] ne [dict get $gr row]} { continue }
        lassign [poly_extent $m $o $ox] b1 b2
        set gap [expr {max($b1 - $a2, $a1 - $b2)}]
        if {([dict get $go net] ne [dict get $gr net] || $gap > 1e-6) && $gap < [G polys] - 1e-6} { return 0 }
        if {[clash $pm [pad_m1 $m $o $ox]]} { return 0 }
        # Two contacts of one net's pads: one place, or Cnt.b apart.
        set dx [expr {abs($x - $ox)}]
        if {$dx > 1e-6 && $dx < [G cnt] + [rules::um Cnt.b] - 1e-6} { return 0 }
    }
    return 1
}

# ------------------------------------------------------------------ routing
# Terminals of net: {kind stripe|pad row N|P x .. ylo/yhi (stripe) cy (pad) end ..}.
proc row::terminals {m pads net} {
    set t {}
    foreach s [dict get $m stripes] {
        if {[dict get $s net] ne $net || ![dict get $s contact]} { continue }
        lappend t [dict create kind stripe row [dict get $s row] x [dict get $s x] ylo [dict get $s ylo] \
                       yhi [dict get $s yhi] end [dict get $s end]]
    }
    dict for {dev x} $pads {
        set gr [dict get $m groups $dev]
        if {[dict get $gr net] ne $net} { continue }
        lappend t [dict create kind pad row [dict get $gr row] x $x cy [pad_cy $m [dict get $gr row]]]
    }
    return $t
}

# The ways one terminal can reach track y (or, for "end", the y it must reach), each a
# list {x shapes}: x is where the drop meets the track.
proc row::drop_choices {m term y net order} {
    if {[dict get $term kind] eq "column"} { return [column_choices $term $net] }
    set x [dict get $term x]
    set N [expr {[dict get $term row] eq "N"}]
    set dir [expr {$N ? 1 : -1}]
    set hw [expr {[G m1w] / 2.0}]
    set out {}
    foreach how $order {
        switch -- $how {
            m1 {
                if {[dict get $term kind] eq "stripe"} {
                    set y0 [expr {$N ? [dict get $term yhi] - $hw : [dict get $term ylo] + $hw}]
                } else { set y0 [dict get $term cy] }
                lappend out [list $x m1 [list [vwire m1 $x $y0 [expr {$y + $dir * $hw}] $net]]]
            }
            m2 {
                if {[dict get $term kind] eq "stripe"} {
                    set len [expr {[dict get $term yhi] - [dict get $term ylo]}]
                    if {$len < 2 * [G v1_m1_end] - 1e-9} { continue }
                    set yv [expr {$N ? [dict get $term yhi] - [G v1_m1_end] : [dict get $term ylo] + [G v1_m1_end]}]
                    set s [via $x $yv $net v]
                } else {
                    set yv [dict get $term cy]
                    # The gate pad grows to carry the via, to at least Metal1's minimum area.
                    set hx [G v1_m1_end]
                    set g [rules::um grid]
                    set hy [expr {max([G v1_m1_side], ceil([G m1_area] / (4.0 * $hx) / $g - 1e-9) * $g)}]
                    set s [concat [list [R m1 [expr {$x - $hx}] [expr {$yv - $hy}] [expr {$x + $hx}] [expr {$yv + $hy}] $net]] \
                               [lrange [via $x $yv $net h] 0 0] [lrange [via $x $yv $net v] 2 2]]
                }
                # Metal2 long enough for its minimum area.
                set ylen [expr {abs($y - $yv)}]
                if {[G m2w] * ($ylen + 2 * [G v1_m2_end]) < [G m2_area] - 1e-9} { continue }
                lappend s [vwire m2 $x $yv [expr {$y + $dir * [G m2w] / 2.0}] $net]
                lappend out [list $x m2 $s]
            }
            exit {
                if {[dict get $term kind] ne "stripe" || [dict get $term end] eq "none"} { continue }
                set e [dict get $term end]
                set ym [expr {([dict get $term ylo] + [dict get $term yhi]) / 2.0}]
                set sgn [expr {$e eq "right" ? 1 : -1}]
                # Farthest first within the cell's width (away from the gates: less Miller
                # coupling), then outwards beyond it.
                set inside {}; set outside {}
                # Half a space off the edges, as every shape; in the PMOS row clear of the
                # cell's own VDD strap on the left and of the right neighbour's on the right.
                if {$ym < $tpl::ptap_top_y} {
                    set lclear [set rclear [G edge_m1]]
                } else {
                    set lclear [expr {[tpl::strap_x] + $tpl::vdd_strap_w + [G m1s]}]
                    set rclear [expr {max([tpl::strap_clear], [G edge_m1])}]
                }
                for {set d 0.34} {$d < 1.5} {set d [expr {$d + 0.05}]} {
                    set xe [gen::snap [expr {$x + $sgn * $d}]]
                    if {$xe - $hw >= $lclear - 1e-6 && $xe + $hw <= [dict get $m wbase] - $rclear + 1e-6} { set inside [linsert $inside 0 $xe] } \
                    else { lappend outside $xe }
                }
                # The edge of the cell's own width itself.
                set xmax [expr {$sgn > 0 ? [dict get $m wbase] - $rclear - $hw : $lclear + $hw}]
                if {$sgn * ($xmax - $x) >= 0.34 - 1e-6} { set inside [linsert $inside 0 [gen::snap $xmax]] }
                # Beyond the right edge the cell grows; never beyond the left one.
                if {$sgn < 0} { set outside {} }
                # One place inside the width (the farthest: the route's cost would pull it
                # back towards the gates), and beyond it on the right.
                foreach xe [concat [lrange $inside 0 0] [lrange $outside 0 1]] {
                    lappend out [list $xe m1 [list [hwire m1 $ym $x $xe $net] [vwire m1 $xe $ym [expr {$y + $dir * $hw}] $net]]]
                }
            }
        }
    }
    return $out
}

# A column: an NMOS-side and a PMOS-side terminal of one net at the same x, joined by one
# vertical through the whole channel (Metal1, or Metal2 with a via at each end); a trunk
# meets it wherever it crosses.
proc row::column_choices {term net} {
    set a [dict get $term a]
    set b [dict get $term b]
    set x [dict get $a x]
    set hw [expr {[G m1w] / 2.0}]
    set ya [expr {[dict get $a kind] eq "stripe" ? [dict get $a yhi] - $hw : [dict get $a cy]}]
    set yb [expr {[dict get $b kind] eq "stripe" ? [dict get $b ylo] + $hw : [dict get $b cy]}]
    set out [list [list $x m1 [list [vwire m1 $x $ya $yb $net]]]]
    if {[dict get $a kind] eq "stripe" && [dict get $b kind] eq "stripe" \
            && [dict get $a yhi] - [dict get $a ylo] >= 2 * [G v1_m1_end] - 1e-9 \
            && [dict get $b yhi] - [dict get $b ylo] >= 2 * [G v1_m1_end] - 1e-9} {
        set y1 [expr {[dict get $a yhi] - [G v1_m1_end]}]
        set y2 [expr {[dict get $b ylo] + [G v1_m1_end]}]
        lappend out [list $x m2 [concat [via $x $y1 $net v] [via $x $y2 $net v] [list [vwire m2 $x $y1 $y2 $net]]]]
    }
    return $out
}

# Terminals with their columns merged (see column_choices), for nets of more than two.
proc row::units {terms} {
    if {[llength $terms] <= 2} { return $terms }
    set out {}
    set used {}
    set n [llength $terms]
    for {set i 0} {$i < $n} {incr i} {
        if {$i in $used} { continue }
        set a [lindex $terms $i]
        set pair -1
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set b [lindex $terms $j]
            if {$j ni $used && [dict get $b row] ne [dict get $a row] && abs([dict get $b x] - [dict get $a x]) < 1e-6} { set pair $j; break }
        }
        if {$pair < 0} { lappend out $a; continue }
        lappend used $pair
        set b [lindex $terms $pair]
        if {[dict get $a row] eq "P"} { lassign [list $b $a] a b }
        lappend out [dict create kind column row C x [dict get $a x] a $a b $b]
    }
    return $out
}

# The options of one net: {cost shapes}, cheapest first.
proc row::net_options {m net terms placed_fixed is_pin} {
    set opts {}
    set t0 [lindex [dict get $m tracks] 0]
    # Direct: one NMOS-side and one PMOS-side terminal in the same column.
    if {[llength $terms] == 2} {
        lassign $terms a b
        if {[dict get $a row] ne [dict get $b row] && abs([dict get $a x] - [dict get $b x]) < 1e-6} {
            if {[dict get $a row] eq "P"} { lassign [list $b $a] a b }
            set x [dict get $a x]
            set hw [expr {[G m1w] / 2.0}]
            set ya [expr {[dict get $a kind] eq "stripe" ? [dict get $a yhi] - $hw : [dict get $a cy]}]
            set yb [expr {[dict get $b kind] eq "stripe" ? [dict get $b ylo] + $hw : [dict get $b cy]}]
            lappend opts [list [vwire m1 $x $ya $yb $net]]
            # On Metal2, a via at each end (stripes long enough to carry one).
            set ends {}
            foreach t [list $a $b] N {1 0} {
                if {[dict get $t kind] eq "stripe"} {
                    if {[dict get $t yhi] - [dict get $t ylo] < 2 * [G v1_m1_end] - 1e-9} { set ends {}; break }
                    set yv [expr {$N ? [dict get $t yhi] - [G v1_m1_end] : [dict get $t ylo] + [G v1_m1_end]}]
                    lappend ends [list $yv [via $x $yv $net v]]
                } else { set ends {}; break }
            }
            if {[llength $ends] == 2} {
                set sh [concat [lindex $ends 0 1] [lindex $ends 1 1] [list [vwire m2 $x [lindex $ends 0 0] [lindex $ends 1 0] $net]]]
                if {![clashes $sh $placed_fixed]} { lappend opts $sh }
            }
        }
    }
    set single [expr {[llength $terms] == 1}]
    set class {}
    set own [lmap p $placed_fixed {expr {[lindex $p 5] eq $net ? $p : [continue]}}]
    foreach y [dict get $m tracks] {
        foreach tl {m1 m2} {
            set opts_key "$y $tl"
            # Each terminal's ways to the trunk that keep clear of the fixed shapes.
            set per {}
            set ok 1
            foreach term [units $terms] {
                set cs {}
                foreach c [drop_choices $m $term $y $net {m1 exit m2}] {
                    lassign $c cx cl sh
                    # A drop that arrives on the other layer than the trunk's lands on a via.
                    if {$cl ne $tl} {
                        set sh [concat $sh [expr {$tl eq "m1" ? [via $cx $y $net h v] : [via $cx $y $net v h]}]]
                    }
                    set sh [with_fills $sh $own]
                    if {[clashes $sh $placed_fixed] || [self_clash $sh]} { continue }
                    lappend cs [list $cx $sh]
                    if {[llength $cs] >= 5} { break }
                }
                if {![llength $cs]} { set ok 0; break }
                lappend per $cs
            }
            if {!$ok} { continue }
            foreach combo [product $per 24] {
                set shapes {}
                set xs {}
                foreach c $combo { lappend xs [lindex $c 0]; set shapes [concat $shapes [lindex $c 1]] }
                set xs [lsort -real -unique $xs]
                if {[llength $xs] > 1} {
                    lappend shapes [hwire $tl $y [lindex $xs 0] [lindex $xs end] $net]
                } elseif {$tl eq "m2"} { continue }
                if {$single && $y != $t0 && !$is_pin} { continue }
                set shapes [with_fills $shapes $own]
                if {[self_clash $shapes] || [clashes $shapes $placed_fixed]} { continue }
                lappend opts $shapes
                dict lappend class $opts_key [llength $opts]
            }
        }
    }
    set out {}
    # Pin landings for the cheapest routes of each track and trunk layer only (so that the
    # dearer Metal2 trunks stay among the choices when Metal1 ones block other nets).
    set keep {}
    set ndirect [expr {[llength $opts] - [llength [concat {*}[dict values $class]]]}]
    for {set i 0} {$i < $ndirect} {incr i} { lappend keep [lindex $opts $i] }
    dict for {k idx} $class {
        set group [lmap i $idx {set o [lindex $opts [expr {$i - 1}]]; list [cost_of $o] $o}]
        foreach o [lrange [lsort -real -index 0 $group] 0 2] { lappend keep [lindex $o 1] }
    }
    set opts [lsort -unique $keep]
    foreach shapes $opts {
        if {$is_pin} {
            foreach l [landings $m $net $shapes $placed_fixed] { lappend out [list [cost_of [concat $shapes $l]] [concat $shapes $l]] }
        } else {
            lappend out [list [cost_of $shapes] $shapes]
        }
    }
    return [lrange [lsort -real -index 0 $out] 0 39]
}

# Combinations of one item from each list, best first: by the sum of the items' places in
# their lists (all first items, then one second item, ...), at most limit of them.
proc row::product {lists {limit 1000000}} {
    set out {}
    set most [tcl::mathop::+ 0 {*}[lmap l $lists {expr {[llength $l] - 1}}]]
    for {set r 0} {$r <= $most && [llength $out] < $limit} {incr r} {
        product_at $lists 0 $r {} out $limit
    }
    return $out
}
proc row::product_at {lists i r prefix outvar limit} {
    upvar $outvar out
    if {[llength $out] >= $limit} { return }
    if {$i == [llength $lists]} {
        if {$r == 0} { lappend out $prefix }
        return
    }
    set l [lindex $lists $i]
    for {set k 0} {$k <= $r && $k < [llength $l]} {incr k} {
        product_at $lists [expr {$i + 1}] [expr {$r - $k}] [concat $prefix [list [lindex $l $k]]] out $limit
    }
}

# Same-net shapes on one layer that face each other closer than the spacing form a notch:
# fill the gap between them (over their common span, at least a wire wide). Returns the
# shapes with the fills.
# shapes plus the fills that close their notches, with each other and with own (the same
# net's shapes already drawn).
proc row::with_fills {shapes own} {
    set all [fill_notches [concat $own $shapes]]
    return [concat $shapes [lrange $all [expr {[llength $own] + [llength $shapes]}] end]]
}

proc row::fill_notches {shapes} {
    set n [llength $shapes]
    set add {}
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $shapes $i] la ax1 ay1 ax2 ay2 na
        if {$la ni {m1 m2}} { continue }
        set mw [expr {$la eq "m1" ? [G m1w] : [G m2w]}]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $shapes $j] lb bx1 by1 bx2 by2 nb
            if {$lb ne $la || $nb ne $na} { continue }
            set dx [expr {max($bx1 - $ax2, $ax1 - $bx2)}]
            set dy [expr {max($by1 - $ay2, $ay1 - $by2)}]
            if {($dx <= 1e-6 && $dy <= 1e-6) || max($dx, $dy) >= [space_of $la] - 1e-6} { continue }
            set ox1 [expr {max($ax1, $bx1)}]; set ox2 [expr {min($ax2, $bx2)}]
            set oy1 [expr {max($ay1, $by1)}]; set oy2 [expr {min($ay2, $by2)}]
            if {$ox2 > $ox1 + 1e-6} {
                if {$ox2 - $ox1 < $mw} { set c [expr {($ox1 + $ox2) / 2.0}]; set ox1 [expr {$c - $mw / 2.0}]; set ox2 [expr {$c + $mw / 2.0}] }
                lappend add [R $la $ox1 [expr {min($ay2, $by2)}] $ox2 [expr {max($ay1, $by1)}] $na]
            } elseif {$oy2 > $oy1 + 1e-6} {
                if {$oy2 - $oy1 < $mw} { set c [expr {($oy1 + $oy2) / 2.0}]; set oy1 [expr {$c - $mw / 2.0}]; set oy2 [expr {$c + $mw / 2.0}] }
                lappend add [R $la [expr {min($ax2, $bx2)}] $oy1 [expr {max($ax1, $bx1)}] $oy2 $na]
            }
        }
    }
    return [concat $shapes $add]
}

# Same-net shapes that neither touch nor keep the spacing (a notch).
proc row::self_clash {shapes} {
    set n [llength $shapes]
    for {set i 0} {$i < $n} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            if {[clash [lindex $shapes $i] [lindex $shapes $j]]} { return 1 }
        }
    }
    return 0
}

# Pin landings on the pin row (the first channel track) at a Metal2 track: a Via1-sized
# Metal1 square, joined to the net's Metal1 where it crosses the row, with the Metal2 of a
# router's via kept clear. Returns shape lists, best three.
proc row::landings {m net shapes fixed} {
    set hw [expr {[G m1w] / 2.0}]
    set h [G v1_m1_end]
    set own [lmap p $fixed {expr {[lindex $p 5] eq $net ? $p : [continue]}}]
    set out {}
    # The two lowest channel tracks are Metal1 tracks of the template's grid.
    foreach t0 [lrange [dict get $m tracks] 0 1] {
        set pres {}
        foreach s $shapes {
            lassign $s l x1 y1 x2 y2
            if {$l eq "m1" && $y1 <= $t0 - $hw + 1e-6 && $y2 >= $t0 + $hw - 1e-6} { lappend pres [list $x1 $x2 {}] }
            # A Metal2 drop crossing the track comes down on a via.
            if {$l eq "m2" && $x2 - $x1 <= [G m2w] + 1e-6 && $y1 <= $t0 - [G v1_m2_end] + 1e-6 && $y2 >= $t0 + [G v1_m2_end] - 1e-6} {
                set xv [expr {($x1 + $x2) / 2.0}]
                lappend pres [list [expr {$xv - $hw}] [expr {$xv + $hw}] [via $xv $t0 $net h v]]
            }
        }
        foreach p $pres {
            lassign $p a b vs
            # The Metal2 tracks just outside the crossing and the one inside it, if any.
            set kl [expr {int(floor(($a - $tpl::m2_track_x0) / $tpl::site_w))}]
            set kr [expr {int(ceil(($b - $tpl::m2_track_x0) / $tpl::site_w))}]
            foreach k [lsort -integer -unique [list [expr {$kl - 1}] $kl [expr {$kl + 1}] $kr [expr {$kr + 1}]]] {
                if {$k < 0} { continue }
                set xt [expr {$tpl::m2_track_x0 + $k * $tpl::site_w}]
                set xc [expr {min(max($xt, $a + $hw), $b - $hw)}]
                set l [list [concat [R m1 [expr {$xt - $h}] [expr {$t0 - $h}] [expr {$xt + $h}] [expr {$t0 + $h}] $net] pin]]
                if {abs($xc - $xt) > 1e-6} { lappend l [hwire m1 $t0 $xc $xt $net] }
                set l [with_fills [concat $l $vs] [concat $own $shapes]]
                set keep [R m2 [expr {$xt - [G v1_m2_side]}] [expr {$t0 - [G v1_m2_end]}] [expr {$xt + [G v1_m2_side]}] [expr {$t0 + [G v1_m2_end]}] "pin:$net"]
                if {[clashes $l $fixed] || [self_clash [concat $shapes $l]] || [clashes [list $keep] $shapes]} { continue }
                lappend out [list [cost_of $l] [concat $l [list $keep]]]
            }
        }
    }
    return [lmap o [lrange [lsort -real -index 0 $out] 0 3] {lindex $o 1}]
}

# Branch and bound over the nets' options; returns {cost shapes} or {}.
proc row::route {m pads fixed pins} {
    set nets {}
    foreach net [dict get $m routed] {
        set terms [terminals $m $pads $net]
        if {![llength $terms]} { continue }
        lappend nets [list $net $terms]
    }
    set padshapes {}
    dict for {dev x} $pads { lappend padshapes [pad_m1 $m $dev $x] }
    set base [concat $fixed $padshapes]
    # Nets routed over the PMOS row go first, as fixed shapes for the channel's nets.
    variable over
    set over_shapes {}
    set channel_nets {}
    foreach n $nets {
        lassign $n net terms
        if {![dict exists $over $net]} { lappend channel_nets $n; continue }
        lassign [over_route $m $net $terms $base [dict get $over $net] [expr {$net in $pins}]] sh rest
        if {![llength $sh]} { return {} }
        set base [concat $base $sh]
        set over_shapes [concat $over_shapes $sh]
        if {[llength $rest]} { lappend channel_nets [list $net $rest] }
    }
    set opts {}
    foreach n $channel_nets {
        lassign $n net terms
        set o [net_options $m $net $terms $base [expr {$net in $pins}]]
        if {![llength $o]} { return {} }
        lappend opts [list [llength $o] $net $o]
    }
    # Fewest options first.
    set opts [lsort -integer -index 0 $opts]
    # Every option already keeps clear of the fixed shapes and contacts it was made
    # against; what the search adds is each option against the ones chosen before it,
    # worked out once a pair (route_pair) and looked up from then on.
    variable O
    variable P
    array unset O
    array unset P
    set i 0
    foreach o $opts {
        set k 0
        foreach opt [lindex $o 2] {
            lassign $opt c shapes
            set O($i,$k) $shapes
            set O($i,$k,bb) [bbox $shapes]
            set O($i,$k,clash) [clashes $shapes $base]
            set O($i,$k,terms) [lmap s $shapes {coupling_terms $s $base}]
            incr k
        }
        incr i
    }
    set best [list 1e9 {}]
    route_dfs $opts 0 0.0 {} best
    array unset O
    array unset P
    if {[lindex $best 0] >= 1e9} { return {} }
    if {![llength $over_shapes]} { return $best }
    return [list [expr {[lindex $best 0] + [cost_of $over_shapes]}] [concat $over_shapes [lindex $best 1]]]
}

# A net routed over a row (given over {NET N|P ..}): each of its columns crosses the
# channel on Metal1, and each of its terminals on that row's side reaches, on Metal2, a
# trunk over the row at the height of a via in the net's own stripes there, clear of the
# channel's tracks and pin landings. Terminals on the other side alone are left to the
# channel, with the nearest column: returns {shapes channel_terminals} (shapes {} if they
# clash; no channel terminals when the trunk joins them all).
proc row::over_route {m net terms base row is_pin} {
    set ends {}
    set left {}
    set columns {}
    set shapes {}
    foreach u [units $terms] {
        if {[dict get $u kind] eq "column"} {
            lassign [lindex [column_choices $u $net] 0] - - sh
            set shapes [concat $shapes $sh]
            lappend ends [dict get $u [expr {$row eq "N" ? "a" : "b"}]]
            lappend columns $u
        } elseif {[dict get $u row] eq $row} {
            lappend ends $u
        } else {
            lappend left $u
        }
    }
    set channel {}
    if {[llength $left]} {
        # No column to join the other side here (another contact place may give one).
        if {![llength $columns]} { return [list {} {}] }
        set mx [expr {[tcl::mathop::+ {*}[lmap u $left {dict get $u x}]] / double([llength $left])}]
        set anchor [lindex [lsort -real -index 1 [lmap c $columns {list $c [expr {abs([dict get $c x] - $mx)}]}]] 0 0]
        set channel [concat $left [list [dict get $anchor a] [dict get $anchor b]]]
    }
    set ys [lmap t $ends {
        if {[dict get $t kind] ne "stripe"} { continue }
        expr {$row eq "P" ? [dict get $t yhi] - [G v1_m1_end] : [dict get $t ylo] + [G v1_m1_end]}
    }]
    if {![llength $ys]} { return [list {} {}] }
    set y [expr {$row eq "P" ? [tcl::mathfunc::min {*}$ys] : [tcl::mathfunc::max {*}$ys]}]
    set xs {}
    foreach t $ends {
        set x [dict get $t x]
        lappend xs $x
        if {[dict get $t kind] eq "stripe"} {
            set shapes [concat $shapes [via $x $y $net v v]]
        } else {
            set cy [dict get $t cy]
            # The Metal1 landing lies along the band, clear of the stripes above and below.
            set shapes [concat $shapes [via $x $cy $net h v] [list [vwire m2 $x $cy $y $net]]]
        }
    }
    set xs [lsort -real $xs]
    lappend shapes [hwire m2 $y [lindex $xs 0] [lindex $xs end] $net]
    set shapes [with_fills $shapes {}]
    if {[clashes $shapes $base] || [self_clash $shapes]} { return [list {} {}] }
    # A pin lands where its columns cross the pin row (with the channel's part, if any).
    if {$is_pin && ![llength $channel]} {
        set l [lindex [landings $m $net $shapes $base] 0]
        if {![llength $l]} { return [list {} {}] }
        set shapes [concat $shapes $l]
    }
    return [list $shapes $channel]
}

proc row::route_dfs {opts i cost chosen bestvar} {
    variable budget
    variable O
    upvar $bestvar best
    if {$i == [llength $opts]} {
        if {$cost < [lindex $best 0]} {
            set shapes {}
            foreach ik $chosen { set shapes [concat $shapes $O($ik)] }
            set best [list $cost $shapes]
        }
        return
    }
    # Lower bound: the cheapest option of every net left.
    set lb $cost
    foreach o [lrange $opts $i end] { set lb [expr {$lb + [lindex $o 2 0 0]}] }
    if {$lb >= [lindex $best 0]} { return }
    set k -1
    foreach opt [lindex $opts $i 2] {
        incr k
        if {[incr budget -1] <= 0} { return }
        set c [lindex $opt 0]
        if {$cost + $c >= [lindex $best 0]} { break }
        if {$O($i,$k,clash)} { continue }
        set ok 1
        foreach jk $chosen {
            if {[lindex [route_pair $i,$k $jk] 0]} { set ok 0; break }
        }
        if {!$ok} { continue }
        # The coupling to the fixed shapes and then to each chosen option, summed in the
        # order of the shapes as drawn.
        set cp 0.0
        set n [llength $O($i,$k,terms)]
        for {set s 0} {$s < $n} {incr s} {
            foreach v [lindex $O($i,$k,terms) $s] { set cp [expr {$cp + $v}] }
            foreach jk $chosen {
                set pt [lindex [route_pair $i,$k $jk] 1]
                if {[llength $pt]} { foreach v [lindex $pt $s] { set cp [expr {$cp + $v}] } }
            }
        }
        set c [expr {$c + $cp}]
        route_dfs $opts [expr {$i + 1}] [expr {$cost + $c}] [concat $chosen [list $i,$k]] best
    }
}
# Option a against option b (chosen before it): {clash terms}, terms the coupling of each
# shape of a to b's shapes (empty when they lie too far apart to matter).
proc row::route_pair {a b} {
    variable O
    variable P
    if {[info exists P($a,$b)]} { return $P($a,$b) }
    lassign $O($a,bb) ax1 ay1 ax2 ay2
    lassign $O($b,bb) bx1 by1 bx2 by2
    set r [expr {max(0.3, 2 * [G m1s] + [G m1w])}]
    if {$bx1 > $ax2 + $r || $bx2 < $ax1 - $r || $by1 > $ay2 + $r || $by2 < $ay1 - $r} {
        return [set P($a,$b) {0 {}}]
    }
    set clash [clashes $O($a) $O($b)]
    set terms [lmap s $O($a) {coupling_terms $s $O($b)}]
    return [set P($a,$b) [list $clash $terms]]
}
proc row::bbox {shapes} {
    set bx1 1e9; set by1 1e9; set bx2 -1e9; set by2 -1e9
    foreach s $shapes {
        lassign $s - x1 y1 x2 y2
        set bx1 [expr {min($bx1, $x1)}]; set by1 [expr {min($by1, $y1)}]
        set bx2 [expr {max($bx2, $x2)}]; set by2 [expr {max($by2, $y2)}]
    }
    return [list $bx1 $by1 $bx2 $by2]
}

# Signal nets side by side on one layer, closer than a reach: their coupling capacitance
# priced at twice the wire's (the Miller charge of an input beside an output swings it by
# two rails), so the cheapest route keeps nets apart where it can; so does a run of one
# signal's Metal1 under another's Metal2 (their overlap). A signal beside a supply shape (a
# stripe, the VDD strap) counts as wire: its capacitance loads the net, with no Miller
# charge.
# The terms: one shape against each placed shape it runs beside, in the placed order.
proc row::coupling_terms {s placed} {
    variable m3nets
    set supplies [concat VDD VSS $m3nets]
    set reach [expr {2 * [G m1s] + [G m1w]}]
    set out {}
    lassign $s l ax1 ay1 ax2 ay2 na
    if {$l ni {m1 m2} || $na in $supplies} { return $out }
    foreach p $placed {
        lassign $p lp bx1 by1 bx2 by2 nb
        if {$nb eq $na || [string match pin:* $nb]} { continue }
        set k [expr {$nb in $supplies ? 1.0 : 2.0}]
        set dx [expr {max($bx1 - $ax2, $ax1 - $bx2)}]
        set dy [expr {max($by1 - $ay2, $ay1 - $by2)}]
        if {$lp ne $l} {
            # Metal1 under another signal's Metal2: coupled over their overlap's run.
            if {$lp in {m1 m2} && $nb ni $supplies && $dx < 0 && $dy < 0} { lappend out [expr {$k * max(-$dx, -$dy)}] }
            continue
        }
        if {$dx > 0 && $dy <= 0 && $dx < $reach} {
            lappend out [expr {$k * (-$dy) * ($reach - $dx) / $reach}]
        } elseif {$dy > 0 && $dx <= 0 && $dy < $reach} {
            lappend out [expr {$k * (-$dx) * ($reach - $dy) / $reach}]
        }
    }
    return $out
}

# ------------------------------------------------------------------ drawing
proc row::paint {layer x1 y1 x2 y2} {
    gen::rect $layer [gen::snap $x1] [gen::snap $y1] [gen::snap $x2] [gen::snap $y2]
}

proc row::draw_devices {m} {
    set devs [dict get $m devs]
    set ext [rules::sd_extension]
    set placed {}
    dict for {name d} $devs {
        set r [expr {[dict get $d kind] eq "nmos" ? "N" : "P"}]
        set y0 [expr {$r eq "N" ? $tpl::nmos_y : $tpl::pmos_y}]
        set gx [dict get $m dev_x $name]
        set ax [gen::snap [expr {$gx - [dict get $d l] / 2.0 - $ext}]]
        dict set placed $name [gen::mos [dict get $d kind] x$name [dict get $d wf] [dict get $d l] [dict get $d nf] $ax $y0 none]
    }
    # The generator's own source/drain contacts go: shared stripes of devices of different
    # widths, stacks without contacts and the router's drops need them redrawn per stripe.
    foreach r {N P} {
        set y0 [expr {$r eq "N" ? $tpl::nmos_y : $tpl::pmos_y}]
        set diff [expr {$r eq "N" ? "ndiff" : "pdiff"}]
        set top [expr {$y0 + [dict get $m maxw $r]}]
        box values -1 $y0 [expr {[activ_right $m] + 1}] $top
        erase ndc
        erase pdc
        erase metal1
        # Every device's source/drain regions back to diffusion.
        dict for {name dv} $placed {
            set d [dict get $devs $name]
            if {($r eq "N") != ([dict get $d kind] eq "nmos")} { continue }
            lassign [dict get $dv activ] ax1 ay1 ax2 ay2
            set l [dict get $d l]
            set edges [list $ax1]
            foreach g [dict get $dv gate_x] { lappend edges [expr {$g - $l / 2.0}] [expr {$g + $l / 2.0}] }
            lappend edges $ax2
            foreach {a b} $edges { paint $diff $a $ay1 $b $ay2 }
        }
    }
    # A spread cell's stripes lie farther from their gates than the generator's contacts:
    # each device's diffusion reaches out to its stripes' ends.
    variable relax
    if {[llength $relax]} {
        set ee [G end_ext]
        dict for {name dv} $placed {
            set d [dict get $devs $name]
            set xs [lmap s [dict get $m stripes] {expr {$name in [dict get $s devs] ? [dict get $s x] : [continue]}}]
            set diff [expr {[dict get $d kind] eq "nmos" ? "ndiff" : "pdiff"}]
            lassign [dict get $dv activ] ax1 ay1 ax2 ay2
            paint $diff [expr {min($ax1, [tcl::mathfunc::min {*}$xs] - $ee)}] $ay1 [expr {max($ax2, [tcl::mathfunc::max {*}$xs] + $ee)}] $ay2
        }
    }
    # Shared stripes: fill any slack between the two devices at the lower height, and keep
    # the taller device's diffusion Gat.d clear of the shorter one's gate above its height.
    foreach s [dict get $m stripes] {
        set ds [dict get $s devs]
        if {[llength $ds] != 2} { continue }
        lassign $ds d1 d2
        set diff [expr {[dict get $s row] eq "N" ? "ndiff" : "pdiff"}]
        set a1 [dict get $placed $d1 activ]
        set a2 [dict get $placed $d2 activ]
        set y0 [dict get $s y0]
        set h [dict get $s h]
        if {[lindex $a2 0] > [lindex $a1 2] + 1e-6} { paint $diff [lindex $a1 2] $y0 [lindex $a2 0] [expr {$y0 + $h}] }
        set h1 [dict get $devs $d1 wf]
        set h2 [dict get $devs $d2 wf]
        if {abs($h1 - $h2) < 1e-6} { continue }
        set gd [G gatd]
        if {$h1 < $h2} {
            set g [expr {[lindex [dict get $placed $d1 gate_x] end] + [dict get $devs $d1 l] / 2.0}]
            box values $g [expr {$y0 + $h1}] [expr {$g + $gd}] [expr {$y0 + $h2}]
        } else {
            set g [expr {[lindex [dict get $placed $d2 gate_x] 0] - [dict get $devs $d2 l] / 2.0}]
            box values [expr {$g - $gd}] [expr {$y0 + $h2}] $g [expr {$y0 + $h1}]
        }
        erase $diff
    }
    # Contacts and Metal1 of every stripe that carries a rail or a routed net.
    set sh [G stripe_half]
    set a2 [expr {[rules::um Cnt.a] / 2.0}]
    set h [tpl::height]
    foreach s [dict get $m stripes] {
        set x [dict get $s x]
        if {![dict get $s contact]} { continue }
        set cnt [expr {[dict get $s row] eq "N" ? "ndc" : "pdc"}]
        set alone [expr {[lsearch -exact [dict get $m alone] "[dict get $s row] $x"] >= 0}]
        lassign [stripe_m1_y $s $alone] y1 y2
        paint metal1 [expr {$x - $sh}] $y1 [expr {$x + $sh}] $y2
        paint $cnt [expr {$x - $a2}] [dict get $s ylo] [expr {$x + $a2}] [dict get $s yhi]
        if {[dict get $s rail]} {
            set ym [expr {([dict get $s ylo] + [dict get $s yhi]) / 2.0}]
            if {[dict get $s row] eq "N"} { paint metal1 [expr {$x - $sh}] 0 [expr {$x + $sh}] $ym } \
            else { paint metal1 [expr {$x - $sh}] $ym [expr {$x + $sh}] $h }
        }
    }
}

# Gates: every finger carried into its band, a device's fingers and its contact joined by
# a poly bar, the contact itself (poly pad, contact, Metal1 pad).
proc row::draw_gates {m pads} {
    set cnt2 [expr {[rules::um Cnt.a] / 2.0}]
    set pp [G pad_poly_half]
    dict for {dev x} $pads {
        set gr [dict get $m groups $dev]
        set r [dict get $gr row]
        lassign [dict get $m band $r] b1 b2
        set l [dict get $gr l]
        set d [dict get $m devs $dev]
        set wf [dict get $d wf]
        foreach f [dict get $gr fingers] {
            if {$r eq "N"} { paint poly [expr {$f - $l / 2.0}] [expr {$tpl::nmos_y + $wf}] [expr {$f + $l / 2.0}] $b2 } \
            else { paint poly [expr {$f - $l / 2.0}] $b1 [expr {$f + $l / 2.0}] $tpl::pmos_y }
        }
        lassign [poly_extent $m $dev $x] p1 p2
        paint poly $p1 $b1 $p2 $b2
        set cy [expr {($b1 + $b2) / 2.0}]
        lassign [pad_m1 $m $dev $x] - mx1 my1 mx2 my2
        paint metal1 $mx1 $my1 $mx2 $my2
        paint pc [expr {$x - $cnt2}] [expr {$cy - $cnt2}] [expr {$x + $cnt2}] [expr {$cy + $cnt2}]
    }
}

proc row::draw_shapes {shapes} {
    foreach l {m1 m2 via1} {
        foreach s $shapes {
            lassign $s sl x1 y1 x2 y2 net
            if {$sl ne $l || [string match pin:* $net]} { continue }
            paint [dict get {m1 metal1 m2 metal2 via1 via1} $l] $x1 $y1 $x2 $y2
        }
    }
}

proc row::draw_ties {m ties} {
    set a [rules::um Cnt.a]
    set ncy [expr {$tpl::ntap_y + $tpl::ntap_w / 2.0}]
    set pcy [expr {$tpl::ptap_top_y + $tpl::ptap_w / 2.0}]
    foreach x [dict get $ties ntap] { paint nsc [expr {$x - $a / 2.0}] [expr {$ncy - $a / 2.0}] [expr {$x + $a / 2.0}] [expr {$ncy + $a / 2.0}] }
    foreach x [dict get $ties ptap] { paint psc [expr {$x - $a / 2.0}] [expr {$pcy - $a / 2.0}] [expr {$x + $a / 2.0}] [expr {$pcy + $a / 2.0}] }
    draw_shapes [tie_shapes $m $ties]
}

# Cell width: the devices inside the ptap ring's right strip (as far from it as the first
# device from the left one), every Metal1 and Metal2 shape half a space off the edge and off
# a neighbour's VDD strap (template: tpl::strap_clear); whole sites.
proc row::width {m shapes} {
    set w [expr {[activ_right $m] + $tpl::dev_x}]
    set strap_lo [expr {$tpl::ntap_y + $tpl::ntap_w / 2.0 - [rules::um Cnt.a] / 2.0 - [rules::um M1.c1]}]
    foreach s $shapes {
        lassign $s l x1 y1 x2 y2 net
        if {[string match pin:* $net]} { continue }
        switch -- $l {
            m1 {
                # Within a spacing of the neighbour's strap (from its lower end up).
                set e [expr {$y2 > $strap_lo - [G m1s] ? max([tpl::strap_clear], [G edge_m1]) : [G edge_m1]}]
                set w [expr {max($w, $x2 + $e)}]
            }
            m2 { set w [expr {max($w, $x2 + [G edge_m2])}] }
        }
    }
    return [tpl::sites_for $w]
}

# ------------------------------------------------------------------ the cell
# devnets: device -> {g NET s NET d NET}; given: {nmos {MN0 MN1:f} pmos {..}} or {}.
# Returns the cell width.
proc row::cell {spec sizes devnets {given {}}} {
    variable budget
    geom
    set pins {}
    set outs {}
    variable m3nets {}
    dict for {p pd} [dict get $spec pins] {
        if {[lindex $pd 1] eq "signal"} { lappend pins $p }
        if {[lindex $pd 0] eq "output"} { lappend outs $p }
        if {[lindex $pd 1] eq "power" && $p ne "VDD"} { lappend m3nets $p }
    }
    variable relax [relax_nets $given $devnets $pins]
    # given over {NET N|P ..}: nets whose trunk runs over a row (see over_route).
    variable over [expr {[dict exists $given over] ? [dict get $given over] : {}}]
    variable ongrid {}
    if {[llength $relax]} {
        dict for {p pd} [dict get $spec pins] { if {[lindex $pd 0] eq "input" && [lindex $pd 1] eq "signal"} { lappend ongrid $p } }
    }
    set seed_sizes [dict map {name d} [dict get $spec devices] {dict get $d w}]
    set devs [devices $spec $seed_sizes $devnets]
    # The plan (order, slack, gate contact places) is searched at the seed sizes, so every
    # size the loop tries is laid out the same way and compared fairly; it is replayed at
    # the sizes asked for, searched afresh only where it no longer routes there.
    set plan [cached_plan $devs $given $pins $outs]
    set devs [devices $spec $sizes $devnets]
    if {[catch {replay $devs $plan $pins} best]} {
        set best [search $devs $given $pins $outs]
    }
    lassign $best cost shapes pads m order ties slack
    dict set m alone [alone_stripes $m $shapes]
    set w [width $m $shapes]
    # The ties were chosen for the estimated width; the final one must still be covered:
    # a narrower cell may need fewer of them, never another.
    set ties2 [choose_ties $m $w]
    foreach k {ntap ptap} {
        foreach x [dict get $ties2 $k] {
            if {[lsearch -real -exact [dict get $ties $k] $x] < 0} { error "row: tie columns changed with the final width $w" }
        }
    }
    draw_devices $m
    draw_gates $m $pads
    draw_shapes $shapes
    draw_ties $m $ties
    foreach s $shapes {
        lassign $s l x1 y1 x2 y2 net
        if {[lindex $s 6] eq "pin"} {
            set dir [lindex [dict get $spec pins $net] 0]
            gen::port_on metal1 $net $x1 $y1 $x2 $y2 $dir signal
        }
    }
    gen::rails $w
    if {[llength $m3nets]} { draw_m3_supply $m $w }
    gen::ptap_ring $w
    gen::nwell_and_ntap $w
    gen::psd_region $w
    puts "row: order $order, slack {$slack}, ties $ties, routing cost [format %.3f $cost]"
    return $w
}

# given spread 1: the signal nets whose stripes keep a Metal1 column's room from their
# gates (every net a gate or pin uses, or on more than one stripe pair; not the rails and
# not a stack's middle node).
proc row::relax_nets {given devnets pins} {
    if {![dict exists $given spread] || ![dict get $given spread]} { return {} }
    set seen {}
    dict for {dev n} $devnets { foreach k {g s d} { dict lappend seen [dict get $n $k] $k } }
    foreach p $pins { dict lappend seen $p p }
    set out {}
    dict for {net ks} $seen {
        variable m3nets
        if {$net in [concat VDD VSS $m3nets]} { continue }
        if {"g" in $ks || "p" in $ks || [llength $ks] > 2} { lappend out $net }
    }
    return $out
}

# Devices with their nets and finger widths at sizes (device -> total width).
proc row::devices {spec sizes devnets} {
    set devs {}
    dict for {name nets} $devnets {
        if {![dict exists $spec devices $name]} { error "row: device $name is not in the spec's devices" }
        set d [dict get $spec devices $name]
        set nf [dict get $d nf]
        dict set devs $name [dict create kind [dict get $d kind] l [dict get $d l] nf $nf \
            wf [gen::snap [expr {[dict get $sizes $name] / $nf}]] \
            g [dict get $nets g] s [dict get $nets s] d [dict get $nets d]]
    }
    dict for {name d} [dict get $spec devices] {
        if {![dict exists $devs $name]} { error "row: spec device $name has no nets in the cell file" }
    }
    return $devs
}

# The plan {order slack pads} for devs, from the plan folder (THR_PLAN_DIR) when a run with
# the same inputs and the same generator already found it; the search is deterministic,
# so a stored plan is exactly what a new search would find.
proc row::cached_plan {devs given pins outs} {
    variable here
    set key [list $devs $given $pins $outs]
    foreach f [list [file join $here row.tcl] [file join $here layout.tcl] [file join $here .. .. template thr_template.tcl]] {
        set fh [open $f]; lappend key [read $fh]; close $fh
    }
    lappend key $rules::source
    set file ""
    if {[info exists ::env(THR_PLAN_DIR)] && $::env(THR_PLAN_DIR) ne "" && ![catch {package require md5}]} {
        file mkdir $::env(THR_PLAN_DIR)
        set file [file join $::env(THR_PLAN_DIR) [string tolower [md5::md5 -hex $key]].plan]
        if {[file readable $file]} {
            set fh [open $file]; set plan [read $fh]; close $fh
            return $plan
        }
    }
    lassign [search $devs $given $pins $outs] - - pads - order - slack
    set plan [list $order $slack $pads]
    if {$file ne ""} {
        set tmp $file.[pid]
        set fh [open $tmp w]; puts -nonewline $fh $plan; close $fh
        file rename -force $tmp $file
    }
    return $plan
}

# The plan laid out at devs' sizes: the same order, slack and contact places, routed anew.
proc row::replay {devs plan pins} {
    variable budget
    lassign $plan order slack pads
    set m [model $devs $order $pins {N VSS P VDD} $slack]
    set w0 [tpl::sites_for [expr {[activ_right $m] + 1.0}]]
    set ties [choose_ties $m $w0]
    set fixed [fixed_shapes $m [expr {$w0 + 2.0}] $ties]
    set budget 20000
    set r [route $m $pads $fixed $pins]
    if {![llength $r]} { error "plan does not route at these sizes" }
    return [list [lindex $r 0] [lindex $r 1] $pads $m $order $ties $slack]
}

# The search: orders, slack, gate contact places, routes. Returns
# {cost shapes pads model order ties slack} of the cheapest layout at the least slack.
proc row::search {devs given pins outs} {
    variable budget
    set rails {N VSS P VDD}
    set why "no order"
    set orders [lrange [orders $devs $given] 0 5]
    # Zero slack first; then one extra column at each device boundary, then at the start.
    set levels [list {}]
    if {![catch {model $devs [lindex $orders 0] $pins $rails} m0]} {
        foreach b [boundaries $m0] { lappend levels [list $b] }
    }
    set best {}
    set routed_orders 0
    foreach slack $levels {
        foreach order $orders {
            if {[catch {model $devs $order $pins $rails $slack} m]} { set why $m; continue }
            set w0 [tpl::sites_for [expr {[activ_right $m] + 1.0}]]
            if {[catch {choose_ties $m $w0} ties]} { set why $ties; continue }
            set fixed [fixed_shapes $m [expr {$w0 + 2.0}] $ties]
            set budget 20000
            set found 0
            foreach pads [pad_combos $m $fixed 12] {
                set r [route $m $pads $fixed $pins]
                if {[llength $r]} {
                    incr found
                    if {[llength $best] == 0 || [lindex $r 0] < [lindex $best 0]} {
                        set best [list [lindex $r 0] [lindex $r 1] $pads $m $order $ties $slack]
                    }
                }
                # The first few contact places that route are enough for one order.
                if {$found >= 4 || $budget <= 0} { break }
            }
            if {$found} { incr routed_orders }
            if {$routed_orders >= 3} { break }
        }
        if {[llength $best]} { break }
        set why "no routing found"
    }
    if {![llength $best]} { error "row: cannot build the cell: $why" }
    return $best
}
