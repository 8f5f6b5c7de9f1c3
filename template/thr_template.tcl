# Thrumline cell template: every number of the template, in microns.
# Cells read these; no cell file repeats one. Rule values are never typed here:
# tpl::check proves the template against the kit's rule table (flow/rules.tcl).

namespace eval tpl {
    # Placement grid
    variable track_pitch   0.42   ;# Metal1 horizontal track pitch
    variable tracks        12     ;# cell height in Metal1 tracks
    variable site_w        0.48   ;# our SITE width, also the Metal2 vertical track pitch
    variable m1_track_y0   0.21   ;# first Metal1 track above the cell origin (half pitch: tracks stay inside cells)
    variable m2_track_x0   0.24   ;# first Metal2 track right of the cell origin
    variable site_name     ThrumSite

    # Supply rails: Metal1, centred on the bottom (VSS) and top (VDD) cell edges so that
    # rows flipped about x share them.
    variable rail_w        0.44

    # Substrate tie ring (ptap) around the NMOS group: bottom strip centred under the VSS
    # rail, side strips centred on the left and right cell edges (shared on abutment),
    # top strip below the NWell edge. Width is the Activ width of each strip.
    variable ptap_w        0.30
    variable ptap_top_y    1.76   ;# bottom edge of the top strip's Activ
    variable ptap_cnt_pitch 0.48  ;# contacts of the bottom strip, one per site, under the rail

    # NWell: fixed lower edge, up to the top cell edge (flipped rows merge wells).
    variable nwell_y       2.30

    # Well tie (ntap) strip along the PWell-facing NWell edge, full cell width less the
    # NWell enclosure; contacted at its left end, tied up to VDD by a Metal1 strap on the
    # left cell edge.
    variable ntap_w        0.30
    variable ntap_y        2.54   ;# bottom edge of the ntap Activ
    variable ntap_cnt_x    0.31   ;# left edge of the ntap contact
    variable vdd_strap_w   0.16   ;# x from 0 (cell edge) to this

    # pSD: fixed lower edge of the PMOS region; pSD runs from here to the top edge and
    # across the whole cell width, so abutted cells never leave a pSD.b gap.
    variable psd_y         2.88

    # Device windows: Activ bottom edges. NMOS Activ sits between the ring strips,
    # PMOS Activ above the ntap strip; gate contacts face each other across the ties.
    variable nmos_y        0.48
    variable pmos_y        3.28
    variable dev_x         0.36   ;# left edge of the first Activ (NMOS and PMOS aligned)
}

proc tpl::height {} {
    variable track_pitch
    variable tracks
    return [expr {$track_pitch * $tracks}]
}

# Nearest Metal1 (horizontal) track to y, nearest Metal2 (vertical) track to x.
proc tpl::m1_track_near {y} {
    variable track_pitch
    variable m1_track_y0
    return [expr {$m1_track_y0 + round(($y - $m1_track_y0) / $track_pitch) * $track_pitch}]
}
proc tpl::m2_track_near {x} {
    variable site_w
    variable m2_track_x0
    return [expr {$m2_track_x0 + round(($x - $m2_track_x0) / $site_w) * $site_w}]
}
# The pin row: the Metal1 track over the ptap ring's top strip, clear of every device pad.
proc tpl::pin_track_y {} {
    variable ptap_top_y
    variable ptap_w
    return [m1_track_near [expr {$ptap_top_y + $ptap_w / 2.0}]]
}

# Round a width up to whole sites.
proc tpl::sites_for {w} {
    variable site_w
    return [expr {int(ceil($w / $site_w - 1e-9)) * $site_w}]
}

# Largest NMOS and PMOS Activ heights (device widths, one finger) the template leaves room for.
proc tpl::nmos_w_max {} {
    variable ptap_top_y
    variable nmos_y
    return [expr {$ptap_top_y - [gate_pad_reach] - $nmos_y}]
}
proc tpl::pmos_w_max {} {
    variable pmos_y
    variable rail_w
    set stripe_over [expr {[rules::um M1.c1] - [rules::um Cnt.c]}]
    set top_limit [expr {[height] - $rail_w / 2.0 - [rules::um M1.b] - $stripe_over}]
    return [expr {$top_limit - $pmos_y}]
}

# Distance from the Activ edge to the far side of a gate contact pad on poly, then to
# the next Activ: Cnt.e + Cnt.a + Cnt.d + Gat.d.
proc tpl::gate_pad_reach {} {
    return [expr {[rules::um Cnt.e] + [rules::um Cnt.a] + [rules::um Cnt.d] + [rules::um Gat.d]}]
}

# Each template number against the rule it must satisfy; returns a list of failures.
proc tpl::check {} {
    variable ptap_w
    variable ptap_top_y
    variable nwell_y
    variable ntap_w
    variable ntap_y
    variable psd_y
    variable nmos_y
    variable pmos_y
    variable dev_x
    variable rail_w
    variable ntap_cnt_x
    set fails {}
    set cnt_strip [expr {[rules::um Cnt.a] + 2 * [rules::um Cnt.c]}]
    set checks [list \
        "ptap_w >= Cnt.a + 2 Cnt.c"            [expr {$ptap_w >= $cnt_strip - 1e-9}] \
        "ntap_w >= Cnt.a + 2 Cnt.c"            [expr {$ntap_w >= $cnt_strip - 1e-9}] \
        "rail_w >= M1.a"                        [expr {$rail_w >= [rules::um M1.a]}] \
        "nmos_y: pSD.j from ptap pSD"           [expr {$nmos_y - $ptap_w/2.0 - [rules::um pSD.c1] >= [rules::um pSD.j] - 1e-9}] \
        "dev_x: pSD.d from ptap side pSD"       [expr {$dev_x - $ptap_w/2.0 - [rules::um pSD.c1] >= [rules::um pSD.d] - 1e-9}] \
        "dev_x: NW.c for PMOS at the cell edge"  [expr {$dev_x >= [rules::um NW.c] - 1e-9}] \
        "nwell_y: NW.f above ptap top strip"    [expr {$nwell_y - ($ptap_top_y + $ptap_w) >= [rules::um NW.f] - 1e-9}] \
        "ntap_y: NW.e inside NWell"             [expr {$ntap_y - $nwell_y >= [rules::um NW.e] - 1e-9}] \
        "ntap_cnt_x: NW.e + Cnt.c"              [expr {$ntap_cnt_x >= [rules::um NW.e] + [rules::um Cnt.c] - 1e-9}] \
        "psd_y: pSD.d1 above ntap"              [expr {$psd_y - ($ntap_y + $ntap_w) >= [rules::um pSD.d1] - 1e-9}] \
        "pmos_y: gate pad above ntap"           [expr {$pmos_y - ($ntap_y + $ntap_w) >= [gate_pad_reach] - 1e-9}] \
        "pmos_y: pSD.i below PMOS gate"         [expr {$pmos_y - $psd_y >= [rules::um pSD.i] - 1e-9}] \
        "nmos_w_max >= Act.a"                   [expr {[nmos_w_max] >= [rules::um Act.a]}] \
        "pmos_w_max >= Act.a"                   [expr {[pmos_w_max] >= [rules::um Act.a]}] \
    ]
    foreach {what ok} $checks {
        if {!$ok} { lappend fails $what }
    }
    return $fails
}
