# Synthesis of a block's RTL onto the library's cells with Yosys (make synth_block;
# specification, section 8.5: a block of the library's cells, placed, routed and signed off).
#   yosys -c flow/synth/synth.tcl      with THR_SYNTH_SETTINGS=<run>/synth_settings.tcl
# The settings file (written by flow/synth/synth_block.tcl) sets cfg(*): rtl, top, liberty,
# dont_use (cells ABC must not map onto), tiehi and tielo ({cell pin}: hilomap's only way to
# the ties), buffer ({cell in out}: where a port would be wired straight to another net),
# netlist (the mapped netlist written), stat (Yosys's own cell count and area, text) and
# stat_json (the same, JSON).
source $::env(THR_SYNTH_SETTINGS)
set lib $cfg(liberty)

# The cells, as black boxes: ABC maps onto them and stat -liberty takes their areas.
yosys read_liberty -lib $lib
yosys read_verilog $cfg(rtl)
yosys hierarchy -check -top $cfg(top)
yosys synth -top $cfg(top) -flatten
# ABC on the Liberty's tables. The dont_use cells have a function ABC could take (the TDC
# stage is an inverter, the ties are constants) or none, but are no logic gates of the block.
set du {}
foreach c $cfg(dont_use) { lappend du -dont_use $c }
yosys abc -liberty $lib {*}$du
# Constants only through the tie cells: an input held by a device's channel, never a rail.
yosys hilomap -hicell {*}$cfg(tiehi) -locell {*}$cfg(tielo)
yosys opt_clean -purge
# An output wired to an input or to another output would be an `assign` in the netlist,
# which is no cell for the placer: a buffer goes there instead (none in a netlist without).
yosys insbuf -buf {*}$cfg(buffer)
yosys check -assert
yosys tee -q -o $cfg(stat) stat -liberty $lib
yosys tee -q -o $cfg(stat_json) stat -json -liberty $lib
yosys write_verilog -noattr -noexpr -nohex -nodec $cfg(netlist)
