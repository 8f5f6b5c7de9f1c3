# The routed block's DCO ring (the ring field of block/NAME.spec.tcl; specification, sections
# 3.8 and 5.2), under tclsh:
#   tclsh flow/block/dco_ring.tcl check SPEC NETLIST
#       the ring field checked and the ring found in the block's Verilog netlist, as JSON: the
#       stages in ring order with their nets, the trim ports, the supply, the observing buffer
#       and its port, every instance of the ring (flow/block/run.py keeps them out of the
#       chain), the levels that hold the ring still in the chain's runs
#   tclsh flow/block/dco_ring.tcl pnr SPEC
#       the OpenROAD settings of the ring (cfg(ring_*), Tcl lines for flow/block/vdda.tcl)
#   tclsh flow/block/dco_ring.tcl sim SPEC NETLIST BLOCK_SPICE TOP OUT
#       the post-route runs of the ring (flow/block/dco_tran.sp) at each code of the spec, on the
#       extracted block; OUT/ring_sim.json
#   tclsh flow/block/dco_ring.tcl apart SPEC LVS_DIR TOP
#       the supply kept apart, as JSON: the block LVS run's extracted layout netlist (LVS_DIR)
#       holds the supply as a top port apart from VDD, on the supply pins of the stages (their
#       VDD pins on VDD) and on no pin of any other instance
#   tclsh flow/block/dco_ring.tcl report SPEC SIM_JSON APART_JSON [provisional]
#       the report section (markdown) of the ring: the supply's check (apart's JSON), its
#       post-route frequencies beside the cell bench's (ring.bench of the spec; required
#       unless the views are provisional)
# Errors name the file, the line and the field (flow/spec.tcl's spec::need and spec::where).
set ::ring_here [file dirname [file normalize [info script]]]
source [file join $::ring_here block_spec.tcl]
package require json
package require json::write

namespace eval ring {
    variable root [file normalize [file join $::ring_here .. ..]]
    variable corners {mos_tt mos_ff mos_ss mos_fs mos_sf}
}

proc ring::name_ok {v} { regexp {^[A-Za-z_]\w*$} $v }

# The spec's ring field, checked.
proc ring::load {file} {
    variable corners
    set spec [bspec::load $file]
    set r [spec::need $spec ring {[llength $v] % 2 == 0} "must be a dict (block/thr_chain.spec.tcl)"]
    spec::need $spec ring.cell {[ring::name_ok $v]} "must name the stage cell"
    set stages [spec::need $spec ring.stages {[llength $v] >= 3 && [llength $v] % 2 == 1 \
        && [llength [lsort -unique $v]] == [llength $v]} "must be an odd number (3 or more) of distinct instance names"]
    foreach s $stages {
        if {![name_ok $s]} { error "[spec::where ring.stages]: field ring.stages: '$s' is not an instance name" }
    }
    set trim [spec::need $spec ring.trim {[llength $v] % 2 == 0 && [llength $v] > 0} "must be pairs PIN PORT"]
    set i 0
    foreach {pin port} $trim {
        if {$pin ne "T$i" || ![name_ok $port]} {
            error "[spec::where ring.trim]: field ring.trim: pair $i is '$pin $port', expected T$i and a port name"
        }
        incr i
    }
    spec::need $spec ring.supply.pin {[ring::name_ok $v] && $v ni {VDD VSS}} "must name the stages' own supply pin (not VDD or VSS)"
    spec::need $spec ring.supply.v {[spec::isnum $v] && $v > 0 && $v <= 1.5} "must be a supply level in V (0 to 1.5)"
    foreach k {inst net port} {
        spec::need $spec ring.observe.$k {[ring::name_ok $v]} "must be a name"
    }
    spec::need $spec ring.observe.load_ff {[spec::isnum $v] && $v >= 0} "must be a load in fF (>= 0)"
    spec::need $spec ring.place.order "\[lsort \$v\] eq {[lsort $stages]}" "must be the stages of ring.stages, each once"
    spec::need $spec ring.place.row {[string is integer -strict $v] && $v >= 0} "must be a row index (0: the bottom row)"
    spec::need $spec ring.place.first_site {[string is integer -strict $v] && $v >= 0} "must be a SITE count >= 0"
    spec::need $spec ring.sta_break.inst "\$v in {$stages}" "must be one of the stages"
    spec::need $spec ring.sta_break.from {[ring::name_ok $v]} "must be the stage's input pin"
    spec::need $spec ring.sta_break.to {[ring::name_ok $v]} "must be the stage's output pin"
    set n [expr {[llength $trim] / 2}]
    spec::need $spec ring.sta_code "\[string is integer -strict \$v\] && \$v >= 0 && \$v < [expr {1 << $n}]" \
        "must be a trim code from 0 to [expr {(1 << $n) - 1}]"
    spec::need $spec ring.sim.spice "\$v in {$corners}" "must be one of: $corners"
    spec::need $spec ring.sim.codes "\[llength \$v\] > 0 && \[llength \[lsort -unique \$v\]\] == \[llength \$v\] \
        && \[llength \[lmap c \$v {expr {\[string is integer -strict \$c\] && \$c >= 0 && \$c < [expr {1 << $n}] ? \[continue\] : \$c}}\]\] == 0" \
        "must be distinct trim codes from 0 to [expr {(1 << $n) - 1}]"
    foreach k {settle periods} {
        spec::need $spec ring.sim.$k {[string is integer -strict $v] && $v >= 1} "must be a whole number of periods >= 1"
    }
    spec::need $spec ring.sim.tstep_ps {[spec::isnum $v] && $v > 0 && $v <= 10} "must be a step in ps (above 0, at most 10)"
    spec::need $spec ring.sim.tstop_ns {[spec::isnum $v] && $v > 0} "must be a time in ns above 0"
    spec::need $spec ring.bench.json {[string length $v] > 0 && [file pathtype $v] eq "relative"} \
        "must be a path under the repository"
    spec::need $spec ring.bench.path {[llength $v] > 0 && [lsearch -exact $v {CODE}] >= 0} \
        "must be the keys down to a code's frequency, {CODE} among them"
    return $spec
}

# ---------------------------------------------------------------- the netlist
# Instances of the block's module: {name cell conn} with conn a dict pin -> net; power pins
# included (the `ifdef USE_POWER_PINS lines kept, the directives dropped).
proc ring::netlist {file} {
    if {![file readable $file]} { error "$file: netlist not readable" }
    set fh [open $file]
    set text [read $fh]
    close $fh
    regsub -all -line {^\s*`(ifdef|ifndef|else|endif)\M.*$} $text {} text
    regsub -all {//[^\n]*} $text {} text
    if {![regexp {module\s+(\w+)\s*\((.*?)\);(.*)endmodule} $text -> top head body]} {
        error "$file: no module"
    }
    set ports {}
    foreach {- dir name} [regexp -all -inline {(input|output|inout)\s+(\w+)} $head] { dict set ports $name $dir }
    set insts {}
    foreach {- cell name conns} [regexp -all -inline {(\w+)\s+(\w+)\s*\(([^;]*?)\)\s*;} $body] {
        if {$cell in {wire input output inout module}} { continue }
        set conn {}
        foreach {- pin net} [regexp -all -inline {\.(\w+)\s*\(\s*(\w+)\s*\)} $conns] { dict set conn $pin $net }
        dict set insts $name [dict create cell $cell conn $conn]
    }
    return [dict create top $top ports $ports insts $insts]
}

# "FILE:LINE" of the line that opens instance name in the netlist file (FILE alone if none).
proc ring::at {file name} {
    set n 0
    foreach ln [split [slurp $file] \n] {
        incr n
        if {[regexp "^\\s*\\w+\\s+$name\\s*\\(" $ln]} { return "$file:$n" }
    }
    return $file
}

# A cell's signal pins by direction, from its spec.
proc ring::cell_pins {cell} {
    variable root
    set saved [list $spec::path $spec::lines]
    set s [spec::load [file join $root cells $cell $cell.spec.tcl]]
    lassign $saved spec::path spec::lines
    set out {input {} output {} power {}}
    dict for {p d} [dict get $s pins] {
        lassign $d dir use
        if {$use eq "signal"} { dict lappend out $dir $p } else { dict lappend out power $p }
    }
    return $out
}

# The ring in the netlist, checked against the spec: each stage of the cell, its IN on its
# own net and its OUT on the next stage's IN (the last on the first's), its trim pins on the
# spec's ports (block inputs), its supply pin on the supply net (a block inout of that name),
# VDD and VSS on theirs; each ring net read by the next stage alone, but for the observed net,
# which the observing buffer reads too, its output on the observing port (a block output).
proc ring::check {spec nlfile} {
    set nl [netlist $nlfile]
    set ports [dict get $nl ports]
    set insts [dict get $nl insts]
    set cell [dict get $spec ring cell]
    set stages [dict get $spec ring stages]
    set pins [cell_pins $cell]
    foreach p {IN OUT} {
        if {$p ni [dict get $pins [expr {$p eq "IN" ? "input" : "output"}]]} {
            error "cells/$cell/$cell.spec.tcl: a ring stage has signal pins IN (input) and OUT (output)"
        }
    }
    set supply [dict get $spec ring supply pin]
    if {$supply ni [dict get $pins power]} {
        error "[spec::where ring.supply.pin]: field ring.supply.pin = '$supply': not a power pin of $cell"
    }
    if {![dict exists $ports $supply] || [dict get $ports $supply] ne "inout"} {
        error "$nlfile: the module has no inout port $supply (the ring's supply, under USE_POWER_PINS)"
    }
    set trim [dict get $spec ring trim]
    set tpins [lsort [dict keys $trim]]
    if {$tpins ne [lsort [lsearch -all -inline -not -exact [dict get $pins input] IN]]} {
        error "[spec::where ring.trim]: field ring.trim: pins $tpins, but $cell's inputs other than IN are\
            [lsearch -all -inline -not -exact [dict get $pins input] IN]"
    }
    dict for {pin port} $trim {
        if {![dict exists $ports $port] || [dict get $ports $port] ne "input"} {
            error "$nlfile: the trim port $port (ring.trim $pin) is not an input of the module"
        }
    }
    set n [llength $stages]
    set out {}
    for {set k 0} {$k < $n} {incr k} {
        set s [lindex $stages $k]
        if {![dict exists $insts $s]} { error "$nlfile: no instance $s (ring.stages)" }
        if {[dict get $insts $s cell] ne $cell} {
            error "[at $nlfile $s]: $s is a [dict get $insts $s cell], not a $cell (ring.cell)"
        }
        set c [dict get $insts $s conn]
        foreach p [concat IN OUT $tpins $supply VDD VSS] {
            if {![dict exists $c $p]} { error "[at $nlfile $s]: $s ($cell) leaves pin $p unconnected" }
        }
        dict for {pin port} $trim {
            if {[dict get $c $pin] ne $port} { error "[at $nlfile $s]: $s.$pin is on net [dict get $c $pin], not on the trim port $port" }
        }
        foreach p [list $supply VDD VSS] {
            if {[dict get $c $p] ne $p} { error "[at $nlfile $s]: $s.$p is on net [dict get $c $p], not on $p" }
        }
        lappend out [list $s [dict get $c IN] [dict get $c OUT]]
    }
    set nets [lmap x $out {lindex $x 1}]
    if {[llength [lsort -unique $nets]] != $n} { error "$nlfile: the ring's stages share an input net ($nets)" }
    for {set k 0} {$k < $n} {incr k} {
        lassign [lindex $out $k] s in o
        set next [lindex $out [expr {($k + 1) % $n}]]
        if {$o ne [lindex $next 1]} {
            error "[at $nlfile $s]: $s.OUT is on net $o, not on [lindex $next 0].IN (net [lindex $next 1]): the ring is broken"
        }
        if {[dict exists $ports $o]} { error "$nlfile: the ring's net $o is a port: observe it through ring.observe" }
    }
    # the observer
    set ob [dict get $spec ring observe]
    set oi [dict get $ob inst]
    if {![dict exists $insts $oi]} { error "$nlfile: no instance $oi (ring.observe.inst)" }
    set ocell [dict get $insts $oi cell]
    set op [cell_pins $ocell]
    if {[llength [dict get $op input]] != 1 || [llength [dict get $op output]] != 1} {
        error "[spec::where ring.observe.inst]: $oi is a $ocell: the observer has one input and one output"
    }
    set oin [lindex [dict get $op input] 0]
    set oout [lindex [dict get $op output] 0]
    set oc [dict get $insts $oi conn]
    if {[dict get $ob net] ni $nets} {
        error "[spec::where ring.observe.net]: field ring.observe.net = '[dict get $ob net]': not a net of the ring ($nets)"
    }
    if {[dict get $oc $oin] ne [dict get $ob net]} {
        error "[at $nlfile $oi]: $oi.$oin is on net [dict get $oc $oin], not on [dict get $ob net] (ring.observe.net)"
    }
    if {[dict get $oc $oout] ne [dict get $ob port] || ![dict exists $ports [dict get $ob port]] \
            || [dict get $ports [dict get $ob port]] ne "output"} {
        error "[at $nlfile $oi]: $oi.$oout is on net [dict get $oc $oout]: the observer drives the output port [dict get $ob port] (ring.observe.port)"
    }
    # nothing else on the ring's nets, on its trim ports, on the observed port or on its supply
    set own [concat $stages [list $oi]]
    dict for {name d} $insts {
        if {$name in $own} { continue }
        dict for {p net} [dict get $d conn] {
            if {$net in $nets || $net in [dict values $trim] || $net eq [dict get $ob port] || $net eq $supply} {
                error "[at $nlfile $name]: $name.$p is on the ring's net $net: only the ring's stages and its observer ($oi) may be"
            }
        }
    }
    return [dict create top [dict get $nl top] cell $cell supply $supply \
        stages [lmap x $out {dict create inst [lindex $x 0] in [lindex $x 1] out [lindex $x 2]}] nets $nets \
        trim $trim observe [dict create inst $oi cell $ocell input $oin output $oout net [dict get $ob net] \
            port [dict get $ob port] load_ff [dict get $ob load_ff]] \
        instances $own ports [concat [dict values $trim] [list [dict get $ob port]]]]
}

proc ring::check_json {spec r} {
    set s json::write::string
    set held {}
    foreach p [dict values [dict get $r trim]] { lappend held $p 0 }
    lappend held [dict get $r supply] 0
    return [json::write object \
        top [$s [dict get $r top]] cell [$s [dict get $r cell]] supply [$s [dict get $r supply]] \
        supply_v [dict get $spec ring supply v] \
        stages [json::write array {*}[lmap x [dict get $r stages] {
            json::write object inst [$s [dict get $x inst]] in [$s [dict get $x in]] out [$s [dict get $x out]]
        }]] \
        nets [json::write array {*}[lmap x [dict get $r nets] {$s $x}]] \
        trim [json::write object {*}[dict map {k v} [dict get $r trim] {$s $v}]] \
        observe [json::write object {*}[dict map {k v} [dict get $r observe] {
            expr {[spec::isnum $v] ? $v : [$s $v]}
        }]] \
        instances [json::write array {*}[lmap x [dict get $r instances] {$s $x}]] \
        ports [json::write array {*}[lmap x [dict get $r ports] {$s $x}]] \
        held_in_chain_runs_v [json::write object {*}$held] \
        place_order [json::write array {*}[lmap x [dict get $spec ring place order] {$s $x}]] \
        sta_break [json::write object {*}[dict map {k v} [dict get $spec ring sta_break] {$s $v}]]]
}

# ---------------------------------------------------------------- OpenROAD settings
# The strip's layer: the template's supply strip is a Metal3 strip (tpl::m3_supply_*).
proc ring::pnr {spec} {
    variable root
    namespace eval ::tpl {}
    source [file join $root template thr_template.tcl]
    set L {}
    foreach {k v} [list ring_cell [dict get $spec ring cell] ring_order [dict get $spec ring place order] \
            ring_row [dict get $spec ring place row] ring_first_site [dict get $spec ring place first_site] \
            ring_supply [dict get $spec ring supply pin] ring_strip_layer Metal3 \
            ring_strip_y $tpl::m3_supply_y ring_strip_w $tpl::m3_supply_w] {
        lappend L "set cfg($k) {$v}"
    }
    return [join $L \n]
}

# ---------------------------------------------------------------- tools
proc ring::env {name default} {
    expr {[info exists ::env($name)] && $::env($name) ne "" ? $::env($name) : $default}
}

proc ring::kit {} {
    if {![info exists ::env(PDK_ROOT)]} { error "nokit: PDK_ROOT is not set (expected a folder holding ihp-sg13g2)" }
    set k [file join $::env(PDK_ROOT) ihp-sg13g2]
    if {![file exists [file join $k libs.tech ngspice .spiceinit]]} { error "nokit: $k/libs.tech/ngspice/.spiceinit is missing" }
    return $k
}

proc ring::slurp {f} {
    set fh [open $f]
    set t [read $fh]
    close $fh
    return $t
}

proc ring::spit {f text} {
    file mkdir [file dirname $f]
    set fh [open $f w]
    puts -nonewline $fh $text
    close $fh
}

proc ring::json_file {f} { json::json2dict [slurp $f] }

# The ports of .subckt top in a SPICE netlist, in order (+ continuation lines joined).
proc ring::subckt_pins {file top} {
    set text [string map [list "\n+" " "] [slurp $file]]
    if {![regexp -line -nocase "^\\.subckt\\s+[string map {. \\.} $top]\\s+(.*)\$" $text -> pins]} {
        error "$file: no .subckt $top"
    }
    return [lsearch -all -inline -not -glob $pins *=*]
}

# ngspice in batch mode on deck text in DIR/NAME.sp (the kit's .spiceinit beside it), started
# in the background: returns the pipe; ring::spice_wait reads its .meas values.
proc ring::spice_start {dir name deck} {
    if {[string first "num_threads=1" $deck] < 0} { error "$name.sp: the deck does not set num_threads=1" }
    file mkdir $dir
    file copy -force [file join [kit] libs.tech ngspice .spiceinit] [file join $dir .spiceinit]
    spit [file join $dir $name.sp] $deck
    set ::env(PDK) ihp-sg13g2
    set ::env(OMP_NUM_THREADS) 1
    set cwd [pwd]
    cd $dir
    set fh [open "|[list [env NGSPICE ngspice] -b $name.sp] 2>@1" r]
    cd $cwd
    return [list $fh $dir $name]
}

proc ring::spice_wait {job} {
    lassign $job fh dir name
    set out [read $fh]
    set status [catch {close $fh} msg]
    spit [file join $dir $name.out] $out
    if {$status} { error "ngspice failed on $dir/$name.sp; see $name.out" }
    set failed [regexp -all -inline -line -nocase {^\s*(\w+)\s*=\s*failed\M} $out]
    if {[llength $failed]} {
        error "$dir/$name.sp: measurement failed: [join [lmap {- n} $failed {set n}] {, }] (the ring gave too few\
            periods before the end of the run: ring.sim.tstop_ns); see $name.out"
    }
    set v {}
    foreach {- k val} [regexp -all -inline -line {^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)} $out] {
        dict set v [string tolower $k] $val
    }
    return $v
}

# ---------------------------------------------------------------- post-route runs
# Every code of ring.sim at once (one ngspice run each, one thread each): the extracted block,
# the trim ports at the code, the other inputs at 0, the ring on its supply; the rising
# crossings of the observed port give the periods after the settle periods.
proc ring::sim {spec r nlfile block_spice top out} {
    variable root
    kit
    set sim [dict get $spec ring sim]
    set supply [dict get $r supply]
    set port [dict get $r observe port]
    set ports [dict get [netlist $nlfile] ports]
    set pins [subckt_pins $block_spice $top]
    foreach p [list VDD VSS $supply $port] {
        if {$p ni $pins} { error "$block_spice: .subckt $top has no pin $p (pins: $pins)" }
    }
    set inst "Xblock [join [lmap p $pins {expr {$p eq "VDD" ? "vdd" : $p eq "VSS" ? "0" : $p eq $supply ? "vdda" : $p}}] { }] $top"
    set settle [dict get $sim settle]
    set periods [dict get $sim periods]
    set meas {}
    for {set k 0} {$k <= $periods} {incr k} {
        lappend meas ".meas tran t$k WHEN v($port)={vdd/2} RISE=[expr {$settle + 1 + $k}]"
    }
    set tpl [slurp [file join $root flow block dco_tran.sp]]
    set jobs {}
    set trim [dict get $r trim]
    foreach code [dict get $sim codes] {
        set holds {}
        dict for {p dir} $ports {
            if {$dir ne "input"} { continue }
            set bit [lsearch -exact [dict values $trim] $p]
            set v [expr {$bit >= 0 && (($code >> $bit) & 1) ? "{vdd}" : 0}]
            lappend holds "Vin_$p $p 0 $v"
        }
        set deck [string map [list @BLOCK@ [file normalize $block_spice] @CORNER@ [dict get $sim spice] \
            @VDDA@ [dict get $spec ring supply v] @LOAD@ [dict get $r observe load_ff] @PORT@ $port \
            @INST@ $inst @HOLDS@ [join $holds \n] @TSTEP@ [dict get $sim tstep_ps] @TSTOP@ [dict get $sim tstop_ns] \
            @MEAS@ [join $meas \n]] $tpl]
        # the header names the placeholders: put it back
        set deck [join [lmap a [split $tpl \n] b [split $deck \n] {expr {[string match {\**} $a] ? $a : $b}}] \n]
        lappend jobs $code [spice_start [file join $out code$code] ring $deck]
    }
    set codes {}
    foreach {code job} $jobs {
        set v [spice_wait $job]
        set t [lmap k [lsort -integer [lmap x [dict keys $v] {expr {[regexp {^t(\d+)$} $x -> k] ? $k : [continue]}}]] {
            dict get $v t$k
        }]
        if {[llength $t] != $periods + 1} {
            error "$out/code$code/ring.out: [llength $t] crossings of $port measured, not [expr {$periods + 1}]: the ring\
                gave too few periods before the end of the run (ring.sim.tstop_ns)"
        }
        set per [lmap a [lrange $t 0 end-1] b [lrange $t 1 end] {expr {($b - $a) * 1e12}}]
        set mean [expr {([lindex $t end] - [lindex $t 0]) * 1e12 / $periods}]
        set spread [expr {([tcl::mathfunc::max {*}$per] - [tcl::mathfunc::min {*}$per]) / $mean}]
        dict set codes $code [dict create f_ghz [format %.6g [expr {1e3 / $mean}]] period_ps [format %.6g $mean] \
            periods_ps [lmap x $per {format %.6g $x}] spread [format %.4g $spread] \
            t_first_ns [format %.6g [expr {[lindex $t 0] * 1e9}]]]
    }
    set s json::write::string
    spit [file join $out ring_sim.json] [json::write object \
        corner [$s [dict get $sim spice]] temp_c 27 vdd_v 1.2 vdda_v [dict get $spec ring supply v] \
        port [$s $port] load_ff [dict get $r observe load_ff] settle $settle periods $periods \
        tstep_ps [dict get $sim tstep_ps] tstop_ns [dict get $sim tstop_ns] \
        stages [llength [dict get $r stages]] cell [$s [dict get $r cell]] \
        codes [json::write object {*}[dict map {c d} $codes {
            json::write object f_ghz [dict get $d f_ghz] period_ps [dict get $d period_ps] \
                periods_ps [json::write array {*}[dict get $d periods_ps]] spread [dict get $d spread] \
                t_first_ns [dict get $d t_first_ns]
        }]]]\n
}

# ---------------------------------------------------------------- the supply apart
# The supply in the LVS's extracted layout netlist (TOP_extracted.cir of the block's LVS run):
# a port of the top circuit apart from VDD; on the supply pin of every stage and on no pin of
# any other instance; every stage's VDD pin on VDD.
proc ring::apart {spec lvs_dir top} {
    set supply [dict get $spec ring supply pin]
    set cell [dict get $spec ring cell]
    set f [file join $lvs_dir ${top}_extracted.cir]
    if {![file readable $f]} { error "$f: no extracted layout netlist (the block's LVS run)" }
    set text [string map [list "\n+" " "] [slurp $f]]
    if {![regexp -line -nocase "^\\.SUBCKT\\s+$cell\\s+(.*)\$" $text -> cpins]} { error "$f: no .SUBCKT $cell" }
    set ks [lsearch -exact $cpins $supply]
    set kd [lsearch -exact $cpins VDD]
    if {$ks < 0 || $kd < 0} { error "$f: .SUBCKT $cell has no pin $supply or VDD ($cpins)" }
    # the top circuit's lines, from its .SUBCKT line to its .ENDS
    set body {}
    set in 0
    set tpins {}
    foreach ln [split $text \n] {
        if {[regexp -nocase "^\\.SUBCKT\\s+$top\\s+(.*)\$" $ln -> tpins]} { set in 1; continue }
        if {$in && [regexp -nocase {^\.ENDS} $ln]} { break }
        if {$in} { lappend body $ln }
    }
    if {!$in} { error "$f: no .SUBCKT $top" }
    set stages 0
    set others {}
    set bad {}
    foreach ln $body {
        set w [regexp -all -inline {\S+} $ln]
        if {![llength $w] || ![string match -nocase X* [lindex $w 0]]} {
            if {$supply in $w} { lappend others [lindex $w 0] }
            continue
        }
        if {[lindex $w end] eq $cell} {
            incr stages
            set nets [lrange $w 1 end-1]
            if {[lindex $nets $ks] ne $supply || [lindex $nets $kd] ne "VDD"} { lappend bad [lindex $w 0] }
        } elseif {$supply in [lrange $w 1 end-1]} {
            lappend others [lindex $w 0]
        }
    }
    return [dict create file $f port [expr {$supply in $tpins && "VDD" in $tpins}] stages $stages \
        stages_wrong $bad others $others]
}

# ---------------------------------------------------------------- report
# The cell bench's frequency of a code (ring.bench), or "" when its JSON is missing.
proc ring::bench_f {spec code} {
    variable root
    set f [file join $root [dict get $spec ring bench json]]
    if {![file readable $f]} { return "" }
    set d [json_file $f]
    set keys [lmap k [dict get $spec ring bench path] {expr {$k eq "CODE" ? $code : $k}}]
    if {![dict exists $d {*}$keys]} {
        error "$f: no [join $keys { -> }] (ring.bench.path of [spec::where ring.bench.path])"
    }
    return [dict get $d {*}$keys]
}

proc ring::report {spec sim_json apart_json provisional} {
    set r [json_file $sim_json]
    set a [json_file $apart_json]
    set rg [dict get $spec ring]
    set stages [dict get $rg stages]
    set b [dict get $rg bench json]
    set L [list "## DCO ring" ""]
    lappend L "`[join [dict values [dict get $rg trim]] {`, `}]` -> [llength $stages] x [dict get $rg cell]\
        ([join $stages { -> }] -> [lindex $stages 0]) on [dict get $rg supply pin]; [dict get $rg observe net] ->\
        [dict get $r port] through [dict get $rg observe inst] (block/thr_chain.v). The stages abutted in row\
        [dict get $rg place row], left to right [join [dict get $rg place order] {, }], FIXED and dont_touch; their\
        Metal3 supply strips join, and one Metal3 wire of [dict get $rg supply pin] lies over them from the die's left\
        edge to its right, the block's pin [dict get $rg supply pin] (flow/block/vdda.tcl). In the chain's runs\
        above the ring is held still ([dict get $rg supply pin] and the trim ports at 0 V). STA (the block's SDC,\
        flow/block/block_spec.tcl): the loop opened at [dict get $rg sta_break inst]\
        [dict get $rg sta_break from] -> [dict get $rg sta_break to] (set_disable_timing), the trim ports held at\
        code [dict get $rg sta_code] (set_case_analysis)." ""
    set sup [dict get $rg supply pin]
    set ok [expr {[dict get $a ports_apart] && [dict get $a stages_on_supply] == [llength $stages] \
        && ![llength [dict get $a stages_wrong]] && ![llength [dict get $a others_on_supply]]}]
    lappend L "| check | verdict |" "|---|---|" \
        "| $sup in the block LVS's extracted layout netlist ([dict get $a extracted]) | [expr {$ok ? "a net of its own:\
            a top port apart from VDD, on the $sup pins of the [dict get $a stages_on_supply] stages (their VDD pins on VDD)\
            and on no other instance" : "NOT APART: [dict get $a stages_on_supply] stages on $sup, wrong\
            [dict get $a stages_wrong], others [dict get $a others_on_supply]"}] |" ""
    lappend L "[dict get $r corner], [dict get $r temp_c] C, [dict get $rg supply pin] [format %g [dict get $r vdda_v]] V,\
        VDD [format %g [dict get $r vdd_v]] V, trim bits at VDD or 0 V, [format %g [dict get $r load_ff]] fF on\
        `[dict get $r port]`; Magic C extraction of the routed GDS (flow/block/dco_tran.sp). Frequency: the mean of\
        [dict get $r periods] periods of `[dict get $r port]` rising through VDD / 2, after [dict get $r settle]\
        settle periods. Cell bench: a ring of [llength $stages] of the stage's own extracted netlist, no wires\
        ($b)." ""
    lappend L "| code | post-route | cell bench | ratio post-route / cell bench | spread of the periods |" \
        "|---|---|---|---|---|"
    set missing 0
    dict for {code d} [dict get $r codes] {
        set fb [bench_f $spec $code]
        if {$fb eq ""} {
            if {!$provisional} { error "[dict get $rg bench json]: the cell bench is missing (make builds it before the block)" }
            set missing 1
            lappend L "| $code | [format %.4f [dict get $d f_ghz]] GHz | not built | - | [format %.2f [expr {100 * [dict get $d spread]}]] % |"
        } else {
            lappend L "| $code | [format %.4f [dict get $d f_ghz]] GHz | [format %.4f $fb] GHz |\
                [format %.3f [expr {[dict get $d f_ghz] / $fb}]] | [format %.2f [expr {100 * [dict get $d spread]}]] % |"
        }
    }
    if {$missing} { lappend L "" "**Cell bench not built** ($b): provisional views; the ratio is not judged." }
    return [join $L \n]
}

# ---------------------------------------------------------------- main
proc ring::main {argv} {
    set cmd [lindex $argv 0]
    set spec [load [lindex $argv 1]]
    switch -- $cmd {
        check {
            if {[llength $argv] != 3} { error "usage: dco_ring.tcl check SPEC NETLIST" }
            puts [check_json $spec [check $spec [lindex $argv 2]]]
        }
        pnr { puts [pnr $spec] }
        sim {
            if {[llength $argv] != 6} { error "usage: dco_ring.tcl sim SPEC NETLIST BLOCK_SPICE TOP OUT" }
            sim $spec [check $spec [lindex $argv 2]] [lindex $argv 2] {*}[lrange $argv 3 end]
        }
        apart {
            if {[llength $argv] != 4} { error "usage: dco_ring.tcl apart SPEC LVS_DIR TOP" }
            set a [apart $spec [lindex $argv 2] [lindex $argv 3]]
            set s json::write::string
            puts [json::write object extracted [$s [file tail [dict get $a file]]] \
                ports_apart [expr {[dict get $a port] ? "true" : "false"}] \
                stages_on_supply [dict get $a stages] \
                stages_wrong [json::write array {*}[lmap x [dict get $a stages_wrong] {$s $x}]] \
                others_on_supply [json::write array {*}[lmap x [dict get $a others] {$s $x}]]]
        }
        report {
            if {[llength $argv] ni {4 5}} { error "usage: dco_ring.tcl report SPEC SIM_JSON APART_JSON \[provisional\]" }
            puts [report $spec [lindex $argv 2] [lindex $argv 3] [expr {[lindex $argv 4] eq "provisional"}]]
        }
        default { error "dco_ring.tcl: unknown command '$cmd' (check, pnr, sim, apart, report)" }
    }
}

if {[info exists argv0] && [file tail $argv0] eq "dco_ring.tcl"} {
    if {[catch {ring::main $argv} msg]} {
        puts stderr $msg
        exit 2
    }
}
