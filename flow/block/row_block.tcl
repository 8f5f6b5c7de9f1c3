# The routed block of CI's first stage (specification, section 8.1): a block of the central
# cells only, built from their views before any other cell exists. Its spec
# (block/thr_row.spec.tcl) names the netlist, the cells, the floorplan counts, the tap and
# the fillers; the library views of those cells are merged on their own (flow/views.py lib),
# then the block goes through the routed blocks' steps (flow/block/run.py signoff: OpenROAD
# place and route, GDS, the kit's DRC with density off, LVS).
#
#   tclsh flow/block/row_block.tcl SPEC OUT [--views DIR]
#       OUT/lib/ (the cells' merged LEF, CDL, Verilog, GDS), OUT/signoff/ (the run),
#       OUT/row_block.json (the verdict). A miss (DRC markers, an LVS mismatch, routing
#       violations, no tap or filler placed) stops it with exit 1
#       and a message naming the check (and for DRC the rule and place); a broken spec with
#       exit 2 naming its file, line and field.
#       --views: the folder of the cells' views (default cells/)
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root flow common.tcl]
source [file join $root flow spec.tcl]
cd $root

namespace eval rowblk {
    variable floorplan_keys {core_sites core_rows margin_sites margin_rows strap_offset_sites}
}

proc rowblk::die {code msg} {
    puts stderr "row_block: $msg"
    exit $code
}

# Field checks of the spec (conditions of spec::need).
proc rowblk::are_cells {names} {
    foreach c $names {
        if {![file isfile [file join cells $c $c.spec.tcl]]} { return 0 }
    }
    expr {[llength $names] > 0}
}

proc rowblk::among {names pool} {
    foreach c $names {
        if {$c ni $pool} { return 0 }
    }
    expr {[llength $names] > 0}
}

# The spec, checked field by field; an error names the file, the line and the field (flow/spec.tcl's
# spec::need and spec::where, as the other block specs').
proc rowblk::load {file} {
    variable floorplan_keys
    set spec::path $file
    if {![file readable $file]} { error "$file: cannot read the block spec" }
    set spec::lines [split [thr::slurp $file] \n]
    set spec {}
    if {[catch {source $file} msg opts]} { error "$file:[dict get $opts -errorline]: $msg" }
    spec::need $spec block {[regexp {^[A-Za-z_]\w*$} $v]} "must be a name"
    spec::need $spec netlist {[file isfile $v]} "must be a netlist file"
    set cells [spec::need $spec cells {[rowblk::are_cells $v]} "must be cells under cells/ (NAME/NAME.spec.tcl)"]
    foreach f {tap fillers} {
        spec::need $spec $f "\[rowblk::among \$v [list $cells]\]" "must be of the block's cells"
    }
    foreach k $floorplan_keys {
        set min [expr {$k in {margin_rows margin_sites} ? 0 : 1}]
        spec::need $spec floorplan.$k "\[string is integer -strict \$v\] && \$v >= $min" "must be a whole count >= $min"
    }
    set core [dict get $spec floorplan core_sites]
    spec::need $spec floorplan.strap_offset_sites "\$v < $core - 4" "leaves no room in core_sites ($core)"
    spec::need $spec pin_sides {[llength $v] % 2 == 0} "must be a list of pin side pairs"
    return $spec
}

proc rowblk::block_json {spec out} {
    set fp [dict get $spec floorplan]
    set core [dict get $fp core_sites]
    set sides {}
    foreach {pin side} [dict get $spec pin_sides] { lappend sides $pin [json::write string $side] }
    json::write object top [json::write string [dict get $spec block]] \
        netlist [json::write string [file normalize [dict get $spec netlist]]] \
        core_sites $core core_rows [dict get $fp core_rows] \
        margin_sites [dict get $fp margin_sites] margin_rows [dict get $fp margin_rows] \
        tap_master [json::write string [dict get $spec tap]] \
        strap_pitch_sites [expr {2 * ($core - 4)}] strap_offset_sites [dict get $fp strap_offset_sites] \
        pin_sides [json::write object {*}$sides] \
        fillers [json::write array {*}[lmap f [dict get $spec fillers] {json::write string $f}]] \
        drc_threads 1
}

# The misses of a sign-off (flow/block/run.py's signoff.json): each a line naming its check.
proc rowblk::misses {so} {
    set out {}
    set drc [dict get $so drc]
    if {![dict get $drc clean]} {
        foreach {rule n} [dict get $drc violations] {
            set at ""
            if {[dict exists $drc first_marker_um $rule]} {
                lassign [dict get $drc first_marker_um $rule] l b r t
                set at " at ($l, $b)..($r, $t) um"
            }
            lappend out "DRC $rule x$n$at"
        }
    }
    if {![dict get $so lvs match]} { lappend out "LVS does not match the block's CDL" }
    set pnr [dict get $so pnr]
    if {[dict get $pnr drvs] != 0} { lappend out "[dict get $pnr drvs] routing violations" }
    if {[dict get $pnr taps_inserted] < 1} { lappend out "no tap placed" }
    if {![dict size [dict get $pnr fillers]]} { lappend out "no filler placed" }
    return $out
}

proc rowblk::main {argv} {
    if {[llength $argv] < 2} { die 2 "usage: tclsh flow/block/row_block.tcl SPEC OUT \[--views DIR\]" }
    lassign $argv spec_file out
    set views cells
    foreach {k v} [lrange $argv 2 end] {
        if {$k ne "--views"} { die 2 "unknown option $k (--views)" }
        set views $v
    }
    if {[catch {thr::kit} msg]} { die 2 $msg }
    if {[catch {load $spec_file} spec]} { die 2 $spec }
    set cells [dict get $spec cells]
    file delete -force $out
    file mkdir $out
    set py [thr::tool PY python3]
    if {[catch {
        thr::run_tool $out/lib.log $py flow/views.py lib --cells $cells --views $views --out $out/lib \
            --gds $out/lib/thrumline.gds
        thr::spit $out/block.json [block_json $spec $out]
        thr::run_tool $out/signoff.log $py flow/block/run.py signoff --block [file normalize $out/block.json] \
            --out [file normalize $out/signoff] --lef [file normalize $out/lib/thrumline.lef] \
            --cdl [file normalize $out/lib/thrumline.cdl] --gds [file normalize $out/lib/thrumline.gds]
    } msg]} { die 1 $msg }
    set so [thr::read_json $out/signoff/signoff.json]
    set bad [misses $so]
    set pnr [dict get $so pnr]
    thr::spit $out/row_block.json [json::write object \
        block [json::write string [dict get $spec block]] spec [json::write string [thr::rel $spec_file]] \
        cells [json::write array {*}[lmap c $cells {json::write string $c}]] \
        masters [json::write object {*}[concat {*}[lmap {m n} [dict get $pnr masters] {list $m $n}]]] \
        taps_inserted [dict get $pnr taps_inserted] drvs [dict get $pnr drvs] \
        drc_clean [expr {[dict get $so drc clean] ? "true" : "false"}] \
        lvs_match [expr {[dict get $so lvs match] ? "true" : "false"}] \
        misses [json::write array {*}[lmap m $bad {json::write string $m}]]]\n
    if {[llength $bad]} { die 1 "[dict get $spec block]: [join $bad {; }] (see [thr::rel $out/signoff])" }
    puts "row_block: [dict get $spec block] routed and signed off: DRC clean, LVS match,\
          [dict get $pnr taps_inserted] taps"
}

# Sourced, it defines the procs only (the tests judge sign-offs of their own with rowblk::misses).
if {[file normalize $::argv0] eq [file normalize [info script]]} { rowblk::main $argv }
