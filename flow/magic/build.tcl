# Build one cell's layout in Magic and write its GDS.
# env: THR_CELL (name), THR_CELLDIR (folder with NAME.spec.tcl and NAME.tcl),
#      THR_SIZES (dict "dev width ..."; default: the spec's chosen widths),
#      THR_GDS (output path).
set here [file dirname [file normalize [info script]]]
source [file join $here .. rules.tcl]
source [file join $here .. .. template thr_template.tcl]
source [file join $here .. gen layout.tcl]
source [file join $here .. gen row.tcl]
source [file join $here .. gen spacer.tcl]

proc fail {msg} { puts stderr "build.tcl: $msg"; quit -noprompt; exit 1 }

if {[catch {
    set cell $env(THR_CELL)
    set dir $env(THR_CELLDIR)
    set gds $env(THR_GDS)
    set tfails [tpl::check]
    if {[llength $tfails]} { error "template/thr_template.tcl breaks: [join $tfails {; }]" }
    set spec {}
    source [file join $dir $cell.spec.tcl]
    namespace eval ::$cell {}
    source [file join $dir $cell.tcl]
    set sizes [expr {[dict exists $spec chosen] ? [dict get $spec chosen] : {}}]
    if {[info exists env(THR_SIZES)] && $env(THR_SIZES) ne ""} {
        dict for {dev w} $env(THR_SIZES) {
            if {![dict exists $spec devices $dev]} { error "THR_SIZES: device '$dev' is not in $cell.spec.tcl devices" }
            dict set sizes $dev $w
        }
    }
    dict for {dev w} $sizes {
        set kind [dict get $spec devices $dev kind]
        set nf [dict get $spec devices $dev nf]
        set room [tpl::${kind}_w_max]
        set wf [expr {$w / $nf}]
        if {abs($wf - [gen::snap $wf]) > 1e-9} {
            error "$cell.spec.tcl: device $dev w = $w over $nf fingers is off the kit's grid a finger ([rules::um grid] um): make devices.$dev w and w_step whole grid steps a finger"
        }
        if {$w / $nf > $room + 1e-9} {
            error "$cell.spec.tcl: device $dev w = $w over $nf finger(s) exceeds the template's $kind window ($room um a finger)"
        }
    }
    load $cell
    if {[catch {${cell}::draw $spec $sizes} w]} { error "$cell.tcl: $w" }
    gen::finish $cell $w $gds
    puts "THR_WIDTH $w"
} msg]} {
    if {[info exists env(THR_DEBUG)]} { puts stderr $::errorInfo }
    fail $msg
}
quit -noprompt
