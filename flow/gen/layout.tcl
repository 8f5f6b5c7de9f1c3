# Drawing procs shared by every cell generator. One proc draws one thing; the numbers
# come from the template (tpl::) and the kit's rule table (rules::). Microns throughout.

namespace eval gen {
    variable psd_hints {}
}

proc gen::rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Grid snap to the kit's 5 nm grid, so derived coordinates never land off-grid.
proc gen::snap {v} {
    set g [rules::um grid]
    return [expr {round($v / $g) * $g}]
}

# A row of contacts of type cnt centred on y, between x1 and x2, at pitch; returns count.
proc gen::contact_row {cnt x1 x2 y pitch} {
    set a [rules::um Cnt.a]
    set n [expr {int(floor(($x2 - $x1 - $a) / $pitch + 1e-9)) + 1}]
    set span [expr {($n - 1) * $pitch + $a}]
    set x0 [snap [expr {($x1 + $x2 - $span) / 2.0}]]
    for {set i 0} {$i < $n} {incr i} {
        set cx [expr {$x0 + $i * $pitch}]
        rect $cnt $cx [expr {$y - $a / 2.0}] [expr {$cx + $a}] [expr {$y + $a / 2.0}]
    }
    return $n
}

# VSS and VDD rails on Metal1, centred on the bottom and top cell edges.
proc gen::rails {w} {
    set h [tpl::height]
    set hw [expr {$tpl::rail_w / 2.0}]
    rect metal1 0 -$hw $w $hw
    rect metal1 0 [expr {$h - $hw}] $w [expr {$h + $hw}]
    port_on metal1 VSS 0 -$hw $w $hw inout ground
    port_on metal1 VDD 0 [expr {$h - $hw}] $w [expr {$h + $hw}] inout power
}

# Continuous ptap ring around the NMOS group. Its bottom strip is contacted to the VSS
# rail at every site; the diffusion carries the tie round the sides and the top strip. The
# side strips sit inside the cell edges with their pSD (a mask hint: Magic's own pSD around
# a tie is narrower than pSD.a) reaching ring_psd_out past them. A cell too narrow for the
# ring's inside to keep Act.b and pSD.b is tied across its whole PWell side.
proc gen::ptap_ring {w} {
    variable psd_hints
    set hw [expr {$tpl::ptap_w / 2.0}]
    set top0 $tpl::ptap_top_y
    set top1 [expr {$top0 + $tpl::ptap_w}]
    set c1 [rules::um pSD.c1]
    set out $tpl::ring_psd_out
    rect psd 0 -$hw $w $hw
    rect psd 0 $top0 $w $top1
    if {[ring_solid $w]} {
        rect psd 0 -$hw $w $top1
        lappend psd_hints -$out [expr {-$hw - $c1}] [expr {$w + $out}] [expr {$top1 + $c1}]
    } else {
        set sw $tpl::ring_side_w
        set in $tpl::ring_psd_in
        rect psd 0 -$hw $sw $top1
        rect psd [expr {$w - $sw}] -$hw $w $top1
        foreach {x1 x2} [list -$out $in [expr {$w - $in}] [expr {$w + $out}]] {
            lappend psd_hints $x1 [expr {-$hw - $c1}] $x2 [expr {$top1 + $c1}]
        }
        foreach {y1 y2} [list -$hw $hw $top0 $top1] {
            lappend psd_hints -$out [expr {$y1 - $c1}] [expr {$w + $out}] [expr {$y2 + $c1}]
        }
    }
    contact_row psc 0 $w 0 $tpl::ptap_cnt_pitch
}

# True when a cell of width w has no room inside its ring: the side strips would stand
# closer than Act.b, or their pSD closer than pSD.b (a one-SITE filler).
proc gen::ring_solid {w} {
    set act_gap [expr {$w - 2 * $tpl::ring_side_w}]
    set psd_gap [expr {$w - 2 * $tpl::ring_psd_in}]
    return [expr {$act_gap < [rules::um Act.b] - 1e-9 || $psd_gap < [rules::um pSD.b] - 1e-9}]
}

# NWell from its fixed edge past the top cell edge and past both sides (template edges),
# the ntap strip along its lower edge across the full width, and the Metal1 strap that ties
# the strip to VDD near the left cell edge.
proc gen::nwell_and_ntap {w} {
    set h [tpl::height]
    set ex $tpl::nwell_ext_x
    rect nwell -$ex $tpl::nwell_y [expr {$w + $ex}] [expr {$h + $tpl::nwell_ext_top}]
    set y0 $tpl::ntap_y
    set y1 [expr {$y0 + $tpl::ntap_w}]
    rect nsd 0 $y0 $w $y1
    set a [rules::um Cnt.a]
    set cy [expr {($y0 + $y1) / 2.0}]
    rect nsc $tpl::ntap_cnt_x [expr {$cy - $a / 2.0}] [expr {$tpl::ntap_cnt_x + $a}] [expr {$cy + $a / 2.0}]
    foreach r [ntap_strap] { rect metal1 {*}$r }
}

# The Metal1 of the ntap contact and of its strap up the left cell edge to VDD, as
# {x1 y1 x2 y2} rectangles (drawn by gen::nwell_and_ntap, kept clear by the row router).
# The pad encloses the contact by M1.c1 on every side; the strap rises from its left end.
proc gen::ntap_strap {} {
    set a [rules::um Cnt.a]
    set cy [expr {$tpl::ntap_y + $tpl::ntap_w / 2.0}]
    set y1 [expr {$cy - $a / 2.0 - [rules::um M1.c1]}]
    set y2 [expr {$cy + $a / 2.0 + [rules::um M1.c1]}]
    set c1 [rules::um M1.c1]
    set x1 [snap [tpl::strap_x]]
    return [list [list $x1 $y1 [snap [expr {$tpl::ntap_cnt_x + $a + $c1}]] $y2] [list $x1 $y1 [expr {$x1 + $tpl::vdd_strap_w}] [tpl::height]]]
}

# The analog supply's Metal3 strip (specification, section 3.8) across the full width on the
# template's track, flush with both edges so that abutted cells' strips join; the supply's pin.
proc gen::m3_supply {w net} {
    set hw [expr {$tpl::m3_supply_w / 2.0}]
    set y1 [snap [expr {$tpl::m3_supply_y - $hw}]]
    set y2 [snap [expr {$tpl::m3_supply_y + $hw}]]
    rect metal3 0 $y1 $w $y2
    port_on metal3 $net 0 $y1 $w $y2 inout power
}

# The PMOS region's pSD, fixed edge to psd_top_gap below the top edge, across the full
# width. Magic derives pSD only around p-diffusion, so the region goes out as a mask hint
# with the GDS.
proc gen::psd_region {w} {
    variable psd_hints
    lappend psd_hints 0 $tpl::psd_y $w [expr {[tpl::height] - $tpl::psd_top_gap}]
}

# One transistor from the kit's generator, placed so that its Activ's lower-left corner
# lands on (x, y). gate is "top" or "bot": the side its gate contacts are on (one a
# finger), or "none": no gate contacts (join the fingers with gen::gate_bar).
# Returns a dict: activ {x1 y1 x2 y2}, gate_x {..} (gate centres), sd_x {..} (S/D stripe
# centres, left to right), pad {y1 y2} (the Metal1 pad on the gate contacts; empty for
# gate "none").
proc gen::mos {kind name w l nf x y gate} {
    set parent [cellname list self]
    # Canonical numbers: the generator names its cells by a hash of the parameter text,
    # and a width like 0.7000000000000001 was seen to take the name of another width's cell.
    set w [format %g [format %.3f $w]]
    set l [format %g [format %.3f $l]]
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$kind $name w $w l $l nf $nf m 1 \
        topc [expr {$gate eq "top"}] botc [expr {$gate eq "bot"}] \
        guard 0 viasrc 0 viadrn 0 viagate 0 doports 0
    # The generated cell: new, or one made before for a device of the same parameters.
    select cell $name
    set devcell [lindex [what -list] 2 0 1]
    delete
    # Measure the device in its own coordinates, then place it and flatten it in.
    load $devcell
    set act [layer_bbox [expr {$kind eq "nmos" ? "ndiff,nmos" : "pdiff,pmos"}]]
    # The generator rounds widths to its own grid: a width it did not draw would pass DRC
    # and fail LVS, so stop here and name it.
    set drawn [expr {[lindex $act 3] - [lindex $act 1]}]
    if {abs($drawn - $w) > 1e-6} {
        error "[string range $name 1 end]: magic::gencell sg13_lv_$kind drew w = [format %.3f $drawn] um a finger for the [format %.3f $w] um asked: give the device a width a finger the generator draws (w_step a multiple of fingers x 0.01 um)"
    }
    set fet [layer_bbox $kind]
    set m1 [layer_bbox m1]
    load $parent
    set dx [expr {$x - [lindex $act 0]}]
    set dy [expr {$y - [lindex $act 1]}]
    box values 0 0 0 0
    # Devices of equal parameters share one generated cell: name this use, so the flatten
    # takes this device and no other.
    getcell $devcell child [lindex $act 0] [lindex $act 1] parent $x $y
    identify use_$name
    select cell use_$name
    flatten -doinplace
    set gate_pitch [expr {$l + 2 * [rules::um Cnt.f] + [rules::um Cnt.a]}]
    set gx {}
    set sdx {}
    set g0 [expr {[lindex $fet 0] + $dx + $l / 2.0}]
    for {set i 0} {$i < $nf} {incr i} { lappend gx [expr {$g0 + $i * $gate_pitch}] }
    for {set i 0} {$i <= $nf} {incr i} {
        lappend sdx [expr {$g0 - $gate_pitch / 2.0 + $i * $gate_pitch}]
    }
    set ay1 [expr {[lindex $act 3] + $dy}]
    if {$gate eq "none"} {
        set pad {}
    } elseif {$gate eq "top"} {
        set pad [list [expr {[lindex $m1 3] + $dy - [rules::um Cnt.a]}] [expr {[lindex $m1 3] + $dy}]]
    } else {
        set pad [list [expr {[lindex $m1 1] + $dy}] [expr {[lindex $m1 1] + $dy + [rules::um Cnt.a]}]]
    }
    return [dict create activ [list $x $y [expr {[lindex $act 2] + $dx}] $ay1] \
                gate_x $gx sd_x $sdx pad $pad]
}

# The poly band beside a device's Activ on side "top" or "bot" that a gate contact sits
# in: Gat.d off the Activ, as tall as a contact with its poly enclosure. Returns {y1 y2}.
proc gen::gate_band {dev side} {
    set a [dict get $dev activ]
    set h [expr {[rules::um Cnt.a] + 2 * [rules::um Cnt.d]}]
    if {$side eq "top"} {
        set y1 [expr {[lindex $a 3] + [rules::um Gat.d]}]
    } else {
        set y1 [expr {[lindex $a 1] - [rules::um Gat.d] - $h}]
    }
    return [list $y1 [expr {$y1 + $h}]]
}

# A poly bar in the gate band on side that joins the gate ends of a multi-finger device
# (drawn with gate "none") and runs on to x (a gate contact's centre, see gen::gate_contact).
proc gen::gate_bar {dev l side x} {
    lassign [gate_band $dev $side] y1 y2
    set gx [dict get $dev gate_x]
    set pad_half [expr {[rules::um Cnt.a] / 2.0 + [rules::um Cnt.d]}]
    set x1 [expr {min([lindex $gx 0] - $l / 2.0, $x - $pad_half)}]
    set x2 [expr {max([lindex $gx end] + $l / 2.0, $x + $pad_half)}]
    rect poly $x1 $y1 $x2 $y2
}

# One gate contact centred at x in the gate band on side: poly pad, Metal1 pad (end caps
# along x), the contact. Returns the Metal1 pad's {y1 y2}, as gen::mos returns pad.
proc gen::gate_contact {dev side x} {
    lassign [gate_band $dev $side] y1 y2
    set a [rules::um Cnt.a]
    set ph [expr {$a / 2.0 + [rules::um Cnt.d]}]
    set mh [expr {$a / 2.0 + [rules::um M1.c1]}]
    set cy [expr {($y1 + $y2) / 2.0}]
    rect poly [expr {$x - $ph}] $y1 [expr {$x + $ph}] $y2
    rect metal1 [expr {$x - $mh}] [expr {$cy - $a / 2.0}] [expr {$x + $mh}] [expr {$cy + $a / 2.0}]
    rect pc [expr {$x - $a / 2.0}] [expr {$cy - $a / 2.0}] [expr {$x + $a / 2.0}] [expr {$cy + $a / 2.0}]
    return [list [expr {$cy - $a / 2.0}] [expr {$cy + $a / 2.0}]]
}

# Metal1 at the width of a source/drain stripe (contact plus end caps) on stripe i of a
# device, from the middle of its Activ to y (a rail, or a bar the stripe joins).
proc gen::stripe_to {dev i y} {
    set x [lindex [dict get $dev sd_x] $i]
    set a [dict get $dev activ]
    set h [expr {[rules::um Cnt.a] / 2.0 + [rules::um M1.c1]}]
    set ym [expr {([lindex $a 1] + [lindex $a 3]) / 2.0}]
    rect metal1 [expr {$x - $h}] [expr {min($ym, $y)}] [expr {$x + $h}] [expr {max($ym, $y)}]
}

# Bounding box of the given layers in the current edit cell.
proc gen::layer_bbox {layers} {
    select top cell
    select area $layers
    set bb [select bbox]
    select clear
    return $bb
}

# Metal1 label made a port, with its LEF class and use.
proc gen::port_on {layer name x1 y1 x2 y2 class use} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
    port $name class $class
    port $name use $use
}

# A signal pin: a Metal1 landing centred on a Metal2 track at the pin row, wide enough
# for a Via1 with its end-cap enclosure, joined to the pin's bar (x1..x2), made a port.
proc gen::pin_pad {name xt x1 x2 class use} {
    set h [expr {[rules::um V1.a] / 2.0 + [rules::um V1.c1]}]
    set yt [tpl::pin_track_y]
    set px1 [expr {min($x1, $xt - $h)}]
    set px2 [expr {max($x2, $xt + $h)}]
    rect metal1 $px1 [expr {$yt - $h}] $px2 [expr {$yt + $h}]
    port_on metal1 $name $px1 [expr {$yt - $h}] $px2 [expr {$yt + $h}] $class $use
}

# Cell outline, flatten, mask hints, GDS out.
proc gen::finish {cell w gds} {
    variable psd_hints
    select top cell
    property FIXED_BBOX [list 0 0 $w [tpl::height]]
    if {[llength $psd_hints]} { property MASKHINTS_PSD $psd_hints }
    gds datestamp 0
    gds write $gds
}
