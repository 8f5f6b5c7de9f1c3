# Spacer cells (LEF CLASS CORE SPACER): the template's edges, rails and ties with nothing
# between them but density shapes. A placer's filler_placement puts them in every gap of a
# row, so that NWell, pSD and the tie strips run on unbroken (specification, sections 3.7
# and 5.2). One interface for the kind: spacer::fill draws one; the spec names its width.

namespace eval spacer {}

# A filler of the spec's sites: rails, the ptap ring (tied across the whole PWell side
# where the cell is too narrow for the ring's inside), NWell with its ntap strip and
# strap, the PMOS region's pSD, GatPoly for density. Returns the width.
proc spacer::fill {spec} {
    set w [expr {[dict get $spec sites] * $tpl::site_w}]
    gen::rails $w
    gen::ptap_ring $w
    gen::nwell_and_ntap $w
    gen::psd_region $w
    density_poly $w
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

# A MOS decoupling capacitor (a spacer with devices; spec bench kind decap): the template's
# rails, ring, NWell with its ntap strip and pSD around one NMOS and one PMOS from the kit's
# generator, each a channel of gate capacitance between the rails in inversion. nets is the
# cell file's topology, {DEV {g NET s NET d NET} ..}: one nmos with its gate on VDD over
# VSS, one pmos with its gate on VSS over VDD (the only connection this proc draws; any
# other is refused). sizes: DEV -> width, all fingers. Returns the width.
proc spacer::decap {spec sizes nets} {
    set devs [decap_devices $spec $sizes $nets]
    set n [dict get $devs nmos]
    set p [dict get $devs pmos]
    set room [expr {min([tpl::pmos_w_max], [tpl::pmos_gate_w_max])}]
    if {[dict get $p wf] > $room + 1e-9} {
        error "decap: [dict get $p name] w = [format %.3f [dict get $p wf]] um a finger exceeds the PMOS window with its gate's pSD.i ([format %.3f $room] um)"
    }
    set nd [gen::mos nmos [dict get $n name] [dict get $n wf] [dict get $n l] [dict get $n nf] $tpl::dev_x $tpl::nmos_y none]
    set pd [gen::mos pmos [dict get $p name] [dict get $p wf] [dict get $p l] [dict get $p nf] $tpl::dev_x $tpl::pmos_y none]
    # Inside the ring's right strip as far as the devices are from its left one; whole sites.
    set right [expr {max([lindex [dict get $nd activ] 2], [lindex [dict get $pd activ] 2])}]
    set w [tpl::sites_for [expr {$right + $tpl::dev_x}]]
    # Source and drain stripes to their rails.
    for {set i 0} {$i < [llength [dict get $nd sd_x]]} {incr i} { gen::stripe_to $nd $i 0 }
    for {set i 0} {$i < [llength [dict get $pd sd_x]]} {incr i} { gen::stripe_to $pd $i [tpl::height] }
    # One gate contact a device, the NMOS's at its first finger and the PMOS's at its last:
    # their straps run a pad and a space apart (M1.b) through the ties.
    set xn [lindex [dict get $nd gate_x] 0]
    set xp [lindex [dict get $pd gate_x] end]
    set pad [expr {[rules::um Cnt.a] / 2.0 + [rules::um M1.c1]}]
    if {$xp - $xn < 2 * $pad + [rules::um M1.b] - 1e-9} {
        error "decap: the NMOS gate contact (x = [format %.3f $xn]) and the PMOS one (x = [format %.3f $xp]) stand closer than two pads and M1.b: give the devices two fingers or more"
    }
    foreach {dev d} [list $nd $n $pd $p] {
        set side [expr {[dict get $d kind] eq "nmos" ? "top" : "bot"}]
        set x [expr {[dict get $d kind] eq "nmos" ? $xn : $xp}]
        decap_gate_clear $dev [dict get $d l] $pad
        gen::gate_bar $dev [dict get $d l] $side $x
        gen::gate_contact $dev $side $x
    }
    decap_strap_vdd $nd $xn
    set ntaps [list $xn]
    decap_strap_vss $pd $nd $xp
    decap_latchup $w $ntaps [list $xp]
    gen::rails $w
    gen::ptap_ring $w
    gen::nwell_and_ntap $w
    gen::psd_region $w
    return $w
}

# The cell file's devices checked against the one topology a decap has: {nmos {name kind l
# nf wf} pmos {..}}, wf the width a finger.
proc spacer::decap_devices {spec sizes nets} {
    set want {nmos {g VDD s VSS d VSS} pmos {g VSS s VDD d VDD}}
    set out {}
    dict for {name conn} $nets {
        if {![dict exists $spec devices $name]} { error "decap: device $name is not in the spec's devices" }
        set d [dict get $spec devices $name]
        set kind [dict get $d kind]
        if {[dict exists $out $kind]} { error "decap: two devices of kind $kind ($name and [dict get $out $kind name])" }
        dict for {t net} [dict get $want $kind] {
            if {![dict exists $conn $t] || [dict get $conn $t] ne $net} {
                error "decap: $name ($kind) must have $t on $net (its gate across the rails), has {$conn}"
            }
        }
        if {![dict exists $sizes $name]} { error "decap: no width for $name (the spec's chosen)" }
        dict set out $kind [dict create name $name kind $kind l [dict get $d l] nf [dict get $d nf] \
                                wf [expr {[dict get $sizes $name] / [dict get $d nf]}]]
    }
    foreach kind {nmos pmos} {
        if {![dict exists $out $kind]} { error "decap: no $kind device in the cell file's topology" }
    }
    return $out
}

# A gate contact at a finger's centre keeps M1.b from the Metal1 of the stripes beside it.
proc spacer::decap_gate_clear {dev l pad} {
    set inner [expr {$l / 2.0 + [rules::um Cnt.f] + [rules::um Cnt.a] / 2.0 - $pad}]
    if {$inner - $pad < [rules::um M1.b] - 1e-9} {
        error "decap: l = $l um leaves the gate contact closer than M1.b to its stripes' Metal1: a decap wants a long channel"
    }
}

# The NMOS gate (contact above its Activ) strapped up on Metal1, over the ring's top strip,
# to an ntap contact and across the strip to the template's ntap contact and VDD strap.
proc spacer::decap_strap_vdd {nd x} {
    lassign [gen::gate_band $nd top] b1 b2
    set a [rules::um Cnt.a]
    set pad [expr {$a / 2.0 + [rules::um M1.c1]}]
    lassign [lindex [gen::ntap_strap] 0] sx1 sy1 sx2 sy2
    set cy [expr {$tpl::ntap_y + $tpl::ntap_w / 2.0}]
    gen::rect metal1 [expr {$x - $pad}] [expr {($b1 + $b2 - $a) / 2.0}] [expr {$x + $pad}] $sy2
    gen::rect metal1 $sx1 $sy1 [expr {$x + $pad}] $sy2
    gen::rect nsc [expr {$x - $a / 2.0}] [expr {$cy - $a / 2.0}] [expr {$x + $a / 2.0}] [expr {$cy + $a / 2.0}]
}

# The PMOS gate (contact below its Activ) strapped down on Metal1, over the ntap strip, to a
# ptap contact on the ring's top strip, and along the strip to the NMOS's last stripe, which
# runs up from the VSS rail to meet it: VSS on Metal1 all the way.
proc spacer::decap_strap_vss {pd nd x} {
    lassign [gen::gate_band $pd bot] b1 b2
    set a [rules::um Cnt.a]
    set pad [expr {$a / 2.0 + [rules::um M1.c1]}]
    set cy [expr {$tpl::ptap_top_y + $tpl::ptap_w / 2.0}]
    set xs [lindex [dict get $nd sd_x] end]
    gen::rect metal1 [expr {$x - $pad}] [expr {$cy - $a / 2.0}] [expr {$x + $pad}] [expr {($b1 + $b2 + $a) / 2.0}]
    gen::rect metal1 [expr {$x - $pad}] [expr {$cy - $a / 2.0}] [expr {$xs + $pad}] [expr {$cy + $a / 2.0}]
    gen::stripe_to $nd [expr {[llength [dict get $nd sd_x]] - 1}] [expr {$cy + $a / 2.0}]
    gen::rect psc [expr {$x - $a / 2.0}] [expr {$cy - $a / 2.0}] [expr {$x + $a / 2.0}] [expr {$cy + $a / 2.0}]
}

# Latch-up: no point of the ntap strip or of the ring's top strip farther than LU.d from a
# contact: the template's ntap contact, the ring's bottom contacts (reaching the top strip
# through its side strips) and the straps' contacts at xs_ntap and xs_ptap. A wider decap
# stops here rather than be drawn without the ties it needs.
proc spacer::decap_latchup {w xs_ntap xs_ptap} {
    set reach [rules::um LU.d]
    set a [rules::um Cnt.a]
    set rise [expr {$tpl::ptap_top_y + $tpl::ptap_w / 2.0}]
    set r [expr {$reach + $a / 2.0}]
    set spans(ntap) [lmap x [concat [expr {$tpl::ntap_cnt_x + $a / 2.0}] $xs_ntap] {list [expr {$x - $r}] [expr {$x + $r}]}]
    set spans(ptap) [concat [list [list -1 [expr {$reach - $rise}]] [list [expr {$w - ($reach - $rise)}] [expr {$w + 1}]]] \
                         [lmap x $xs_ptap {list [expr {$x - $r}] [expr {$x + $r}]}]]
    foreach what {ntap ptap} {
        set covered 0
        foreach s [lsort -real -index 0 $spans($what)] {
            if {[lindex $s 0] > $covered + 1e-9} { break }
            set covered [expr {max($covered, [lindex $s 1])}]
        }
        if {$covered < $w - 1e-9} {
            error "decap: its $what strip lies farther than LU.d ($reach um) from every contact past x = [format %.3f $covered] um"
        }
    }
}
