# Equivalence of a mapped netlist with its RTL, through the library's own Verilog models
# (lib/thrumline.v, the cells' functions; their specify blocks carry no logic and their power
# pins stay out without USE_POWER_PINS): a SAT proof over a miter of the two, every input
# free (specification, section 8.5: the block placed is the block written).
#   yosys -c flow/synth/equiv.tcl      with THR_EQUIV_SETTINGS=<run>/equiv_settings.tcl
# The settings file sets cfg(*): rtl, top, netlist (the mapped netlist), cells (the library's
# Verilog). sat -verify stops Yosys with "proof did fail" when a counterexample exists; the
# caller (flow/synth/synth_block.tcl, equiv) reads that line and the exit code, and takes any
# other error (a port missing, a cell without a model) as no verdict.
source $::env(THR_EQUIV_SETTINGS)

proc load {top as files} {
    foreach f $files { yosys read_verilog $f }
    yosys prep -flatten -top $top
    yosys rename $top $as
    yosys design -stash $as
}

load $cfg(top) gold [list $cfg(rtl)]
load $cfg(top) gate [list $cfg(cells) $cfg(netlist)]
yosys design -copy-from gold -as gold gold
yosys design -copy-from gate -as gate gate
# Every cell of the mapped netlist flattened into its model: a cell left as a box would
# be a free output, not the cell's function.
yosys select -assert-none gate/t:thr_*
yosys miter -equiv -flatten -make_outputs gold gate miter
yosys hierarchy -top miter
yosys sat -verify -prove trigger 0 -show-ports miter
