# The template's edge classes drawn as cells (run by Magic; flow/abut/edges.tcl calls it).
# A cell's edges are the template's (specification, section 3): the rails, the ptap ring, the
# NWell with its ntap strip and strap, the PMOS region's pSD, and, for a cell on a second
# supply, the Metal3 supply track (section 3.8). Each class is those procs alone, drawn by the
# same procs every generator calls (flow/gen/layout.tcl), at a given width in SITEs:
#   plain  the template's edges
#   vdda   the template's edges and the Metal3 supply track
# env: THR_EDGE_CLASS, THR_EDGE_SITES, THR_EDGE_GDS (the output, its cell named
# thr_edge_CLASS_SITES). Prints "THR_EDGE NAME WIDTH". One cell a session: a session that
# loads a second cell writes the first one's pSD mask hints only (Magic 8.3.629).
set here [file dirname [file normalize [info script]]]
source [file join $here .. rules.tcl]
source [file join $here .. .. template thr_template.tcl]
source [file join $here .. gen layout.tcl]

proc fail {msg} { puts stderr "classes.tcl: $msg"; quit -noprompt; exit 1 }

namespace eval edge {
    # class -> the template procs it draws beyond the plain edges
    variable classes {plain {} vdda {m3_supply}}
}

proc edge::draw {class sites} {
    variable classes
    if {![dict exists $classes $class]} { error "unknown edge class '$class' (known: [dict keys $classes])" }
    if {![string is integer -strict $sites] || $sites < 1} { error "class $class: SITES '$sites' is not a whole number of SITEs" }
    set w [expr {$sites * $tpl::site_w}]
    gen::rails $w
    gen::ptap_ring $w
    gen::nwell_and_ntap $w
    gen::psd_region $w
    foreach extra [dict get $classes $class] {
        switch -- $extra {
            m3_supply { gen::m3_supply $w VDDA }
        }
    }
    return $w
}

if {[catch {
    set tfails [tpl::check]
    if {[llength $tfails]} { error "template/thr_template.tcl breaks: [join $tfails {; }]" }
    set class $env(THR_EDGE_CLASS)
    set sites $env(THR_EDGE_SITES)
    set name thr_edge_${class}_$sites
    load $name -quiet
    set w [edge::draw $class $sites]
    gen::finish $name $w $env(THR_EDGE_GDS)
    puts "THR_EDGE $name $w"
} msg]} {
    if {[info exists env(THR_DEBUG)]} { puts stderr $::errorInfo }
    fail $msg
}
quit -noprompt
