# Design-rule values, read from the kit's KLayout rule table; nothing here is retyped.
# Names follow the kit's rule names: [rules::um Gat.a] or [rules::um Gat_a].
package require json

namespace eval rules {
    variable table {}
    variable source {}
}

proc rules::load {} {
    variable table
    variable source
    if {[dict size $table] > 0} { return }
    if {![info exists ::env(PDK_ROOT)]} { error "nokit: PDK_ROOT is not set" }
    set source [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc rule_decks sg13g2_tech_default.json]
    if {![file readable $source]} { error "nokit: cannot read $source" }
    set fh [open $source r]
    set text [read $fh]
    close $fh
    set table [dict get [::json::json2dict $text] drc_rules]
}

# Rule value in microns.
proc rules::um {name} {
    variable table
    variable source
    load
    set key [string map {. _} $name]
    if {![dict exists $table $key]} {
        error "rule $name: no field $key in $source"
    }
    return [dict get $table $key]
}

# Source/drain extension from the gate edge that a contacted diffusion needs:
# contact-to-gate space, contact width, diffusion enclosure of contact.
proc rules::sd_extension {} {
    return [expr {[um Cnt.f] + [um Cnt.a] + [um Cnt.c]}]
}

# The kit's deck generates nBuLay under NWell: NWell shrunk by this much (um), then grown
# back by less (ihp-sg13g2.drc, nbulay_gen_sized). An NWell no wider or taller than twice
# this gets none. Read from the deck, as the rule table does not hold it.
proc rules::nbl_gen_shrink {} {
    variable nbl_shrink
    if {[info exists nbl_shrink]} { return $nbl_shrink }
    if {![info exists ::env(PDK_ROOT)]} { error "nokit: PDK_ROOT is not set" }
    set deck [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc ihp-sg13g2.drc]
    if {![file readable $deck]} { error "nokit: cannot read $deck" }
    set fh [open $deck]; set text [read $fh]; close $fh
    if {![regexp {nbulay_gen_sized\s*=\s*nwell_drw\.sized\(-([0-9.]+)\.um\)} $text - v]} {
        error "$deck: no line nbulay_gen_sized = nwell_drw.sized(-X.um) to read the nBuLay generation from"
    }
    return [set nbl_shrink $v]
}
