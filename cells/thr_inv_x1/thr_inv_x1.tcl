# thr_inv_x1 layout: one NMOS in the ptap ring, one PMOS above the ntap strip, gates
# contacted towards each other and joined by the A bar; Y joins the drains on a bar
# near the right edge. Pins land on Metal2 tracks in the template's pin row.
# fault "open_drain" leaves the NMOS drain off Y (the planted LVS fault).
proc thr_inv_x1::draw {spec sizes {fault ""}} {
    set n [gen::mos nmos xn [dict get $sizes MN0] [dict get $spec devices MN0 l] 1 $tpl::dev_x $tpl::nmos_y top]
    set p [gen::mos pmos xp [dict get $sizes MP0] [dict get $spec devices MP0 l] 1 $tpl::dev_x $tpl::pmos_y bot]

    set m1w [rules::um M1.a]
    set g [lindex [dict get $n gate_x] 0]
    set pad_half [expr {[rules::um Cnt.a] / 2.0 + [rules::um M1.c1]}]
    set na [dict get $n activ]
    set pa [dict get $p activ]

    # A: gate pad to gate pad, across both tie strips (no contacts there).
    set ax1 [expr {$g - $m1w / 2.0}]
    set ax2 [expr {$g + $m1w / 2.0}]
    gen::rect metal1 $ax1 [lindex [dict get $n pad] 0] $ax2 [lindex [dict get $p pad] 1]

    # Width: the ring's right strip keeps its pSD clear of the NMOS Activ.
    set ring_in [expr {$tpl::ptap_w / 2.0 + [rules::um pSD.c1] + [rules::um pSD.d]}]
    set w [tpl::sites_for [expr {max([lindex $na 2], [lindex $pa 2]) + $ring_in}]]

    # Y: a bar as far right as the neighbour's VDD strap allows, away from A to cut the
    # A-Y (Miller) coupling, joined to each drain stripe by a jog inside the Activ span;
    # its pin lands on the Metal2 track beyond it, below the strap.
    set yx2 [expr {$w - $tpl::vdd_strap_w - [rules::um M1.b]}]
    set yx1 [expr {$yx2 - $m1w}]
    set yt [tpl::m2_track_near $yx2]
    set dx [lindex [dict get $n sd_x] 1]
    set ybot [expr {[lindex $na 1] + [rules::um Cnt.c]}]
    set ytop [expr {[lindex $pa 3] - [rules::um Cnt.c]}]
    set jog_h [rules::um Cnt.a]
    foreach a [list $na $pa] {
        if {$fault eq "open_drain" && $a eq $na} { continue }
        set jy [expr {([lindex $a 1] + [lindex $a 3] - $jog_h) / 2.0}]
        gen::rect metal1 $dx $jy $yx2 [expr {$jy + $jog_h}]
    }
    if {$fault eq "open_drain"} {
        set ybot [expr {[lindex $na 3] + [rules::um M1.b]}]
    }
    gen::rect metal1 $yx1 $ybot $yx2 $ytop

    # Sources to the rails, overlapping the source stripes.
    set sx [lindex [dict get $n sd_x] 0]
    set sx1 [expr {$sx - $pad_half}]
    set sx2 [expr {$sx + $pad_half}]
    gen::rect metal1 $sx1 0 $sx2 [expr {([lindex $na 1] + [lindex $na 3]) / 2.0}]
    gen::rect metal1 $sx1 [expr {([lindex $pa 1] + [lindex $pa 3]) / 2.0}] $sx2 [tpl::height]

    gen::rails $w
    gen::ptap_ring $w
    gen::nwell_and_ntap $w
    gen::psd_region $w
    gen::pin_pad A [tpl::m2_track_near $g] $ax1 $ax2 input signal
    gen::pin_pad Y $yt $yx1 $yx2 output signal
    return $w
}
