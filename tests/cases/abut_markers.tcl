# A test driver of the placement check's mapping of markers onto configurations
# (abut::map_markers, flow/abut/placements.tcl): the run's cells and configurations set up and
# laid out in tiles by the check's own procs, the markers read from the given marker database
# (no GDS drawn, no DRC run), the result written by the check's own writer.
#
#   tclsh tests/cases/abut_markers.tcl placements --markers FILE.lyrdb OPTIONS..
#       OPTIONS as flow/abut/placements.tcl takes them; writes OUT/placements.json
#   tclsh tests/cases/abut_markers.tcl cell --markers FILE.lyrdb OPTIONS..
#       OPTIONS as `flow/abut/edges.tcl cell` takes them (the bands are computed as there);
#       writes OUT/edges.json
#
# The database's markers must sit in the run's top cell (thr_abut unless --top; thr_edge_cells
# for cell). The drc fields of the JSON hold no exit and no run time (null).
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] flow abut edges.tcl]

proc markers_main {argv} {
    set sub [lindex $argv 0]
    set rest {}
    set lyrdb ""
    for {set i 1} {$i < [llength $argv]} {incr i} {
        if {[lindex $argv $i] eq "--markers"} {
            set lyrdb [lindex $argv [incr i]]
        } else {
            lappend rest [lindex $argv $i]
        }
    }
    if {$lyrdb eq "" || ![file readable $lyrdb]} {
        puts stderr "abut_markers: --markers FILE is required and must be readable (given: '$lyrdb')"
        exit 2
    }
    switch -- $sub {
        placements {
            set run [abut::setup $rest]
            set top [dict get $run top]
            set write {abut::write_placements}
        }
        cell {
            set run [edges::cell_setup $rest]
            set top thr_edge_cells
            set write {edges::cell_write}
        }
        default {
            puts stderr "abut_markers: usage: abut_markers.tcl placements|cell --markers FILE ..."
            exit 2
        }
    }
    set confs [dict get $run confs]
    set lay [abut::layout $confs [dict get $run sizes] [dict get $run fillers]]
    set r [abut::map_markers $confs $lay $lyrdb $top]
    {*}$write $run [dict merge $r [dict create rc "" seconds ""]]
}

markers_main $argv
