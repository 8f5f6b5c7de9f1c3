# Spacer cells (LEF CLASS CORE SPACER): the template's edges, rails and ties with nothing
# between them but density shapes. A placer's filler_placement puts them in every gap of a
# row, so that NWell, pSD and the tie strips run on unbroken (specification, sections 3.7
# and 5.2). One interface for the kind: spacer::fill draws one; the spec names its width.

namespace eval spacer {}

# A filler of the spec's sites: rails, the ptap ring (tied across the whole PWell side
# where the cell is too narrow for the ring's inside), NWell with its ntap strip and
# strap, the PMOS region's pSD, GatPoly for density. fault "rail_short" joins VSS to VDD
# on Metal1 (the planted LVS fault). Returns the width.
proc spacer::fill {spec fault} {
    set w [expr {[dict get $spec sites] * $tpl::site_w}]
    gen::rails $w
    gen::ptap_ring $w
    gen::nwell_and_ntap $w
    gen::psd_region $w
    density_poly $w
    if {$fault eq "rail_short"} {
        gen::rail_short $w
    } elseif {$fault ne ""} {
        error "spacer: unknown fault '$fault' (known: rail_short)"
    }
    return $w
}

# One GatPoly stripe in the middle of each SITE, over the NWell between the ntap strip and
# the PMOS region's top: density for GFil without a device (it crosses no Activ). Its width
# is Gat.a; stripes of neighbouring SITEs stand a SITE less Gat.a apart (>= Gat.b).
proc spacer::density_poly {w} {
    set hw [expr {[rules::um Gat.a] / 2.0}]
    set y1 [expr {$tpl::ntap_y + $tpl::ntap_w + [rules::um Gat.d]}]
    set y2 [tpl::pmos_top]
    for {set x [expr {$tpl::site_w / 2.0}]} {$x < $w} {set x [expr {$x + $tpl::site_w}]} {
        gen::rect poly [gen::snap [expr {$x - $hw}]] $y1 [gen::snap [expr {$x + $hw}]] $y2
    }
}
