// One rising edge on the block's input; prints when it rises and when the output rises (ns,
// six decimals: the 1 fs precision).
// Filled in by flow/block/sta.py, which replaces @TOP@, @IN@, @OUT@, @T_EDGE@ (ns),
// @T_STOP@ (ns), @OTHER_WIRES@ and @OTHER@ (", .PORT(other_PORT)" for every other port of the
// block, each on a wire of its own: an output left unconnected has no net for its
// INTERCONNECT entry to end on, and iverilog says "Could not find intermodpath").
// With -DSDF_FILE="path" the block is annotated by $sdf_annotate; without it the views'
// specify placeholders (zero delays) stand.
`timescale 1ns/1fs
module tb;
  reg a = 1'b0;
  wire y;
  @OTHER_WIRES@
  @TOP@ dut (.@IN@(a), .@OUT@(y)@OTHER@);
  realtime t_in = 0.0;
  realtime t_out = -1.0;
  reg before;
  initial begin
`ifdef SDF_FILE
    $sdf_annotate(`SDF_FILE, dut);
`endif
    // the chain settles from time 0 (every node X until its input is known) well before the edge
    #(@T_EDGE@ - 0.001) before = y;
    #0.001 a = 1'b1;
    t_in = $realtime;
  end
  // the first rise of the output after the input edge
  always @(posedge y) if (t_in > 0 && t_out < 0) t_out = $realtime;
  initial begin
    #@T_STOP@;
    $display("EDGE in_rise_ns=%.6f out_rise_ns=%.6f out_before=%b out_after=%b", t_in, t_out, before, y);
    $finish;
  end
endmodule
