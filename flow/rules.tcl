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
