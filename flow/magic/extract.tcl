# Extract one cell from a GDS to a SPICE netlist with parasitic C (no R).
# Inputs, by environment variable (Magic's batch mode has no clean argv):
#   EXTRACT_GDS   GDS file to read
#   EXTRACT_CELL  cell to extract (top cell of our own single-cell GDS files)
#   EXTRACT_OUT   output folder; .ext files and CELL.spice are written there
# Run: EXTRACT_GDS=.. EXTRACT_CELL=.. EXTRACT_OUT=.. PDK=ihp-sg13g2 magic -dnull -noconsole \
#        -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc flow/magic/extract.tcl </dev/null
# Errors print "extract.tcl: ..." and exit 1. Magic exits 0 after many of its own
# errors, so flow/extract.py also checks the netlist it leaves.

proc fail {msg} { puts stderr "extract.tcl: $msg"; exit 1 }

foreach v {EXTRACT_GDS EXTRACT_CELL EXTRACT_OUT} {
    if {![info exists ::env($v)] || $::env($v) eq ""} { fail "environment variable $v is not set" }
}
set gds [file normalize $::env(EXTRACT_GDS)]
set cell $::env(EXTRACT_CELL)
set out [file normalize $::env(EXTRACT_OUT)]
if {![file readable $gds]} { fail "GDS $gds is not readable" }
file mkdir $out
# ext2spice and extract write next to the working directory, so work in the run folder.
cd $out

gds read $gds
if {[lsearch -exact [cellname list allcells] $cell] < 0} { fail "cell $cell not found in $gds" }
load $cell
select top cell

# GDS text on Metal1.text (8/25) becomes a port only where a Metal1.pin (8/2) shape
# sits under it; a cell with bare text labels would extract with no subckt pins.
# Labels are the cell's pins by convention, so promote every label to a port.
set have_ports [expr {[port first] != -1}]
if {!$have_ports} {
    puts "extract.tcl: $cell has labels but no ports; making every label a port"
    port makeall
}
if {[port first] == -1} { fail "cell $cell in $gds has no port labels" }

extract do local
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o [file join $out $cell.spice]
quit -noprompt
