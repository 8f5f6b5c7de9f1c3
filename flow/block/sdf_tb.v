// One rising edge on the block's input; prints when it rises and when the output rises (ns,
// six decimals: the 1 fs precision). Then the PFD's set edges: its first clock rising with the
// second low, the second rising with the first low; prints each clock's rise and the rise of
// the output it sets.
// Filled in by flow/block/sta.py, which replaces @TOP@, @IN@, @OUT@, @T_EDGE@ (ns),
// @T_STOP@ (ns), @CLK_A@ and @Q_A@ (the PFD's first clock port and the output port it sets),
// @CLK_B@ and @Q_B@ (the second's), @T_CLK@ (ns, the first clock's measured edge), @OTHER_WIRES@
// and @OTHER@ (", .PORT(other_PORT)" for every other port of the block, each on a wire of its
// own: an output left unconnected has no net for its INTERCONNECT entry to end on, and
// iverilog says "Could not find intermodpath").
// With -DSDF_FILE="path" the block is annotated by $sdf_annotate; without it the views' own
// specify delays stand (each cell's arc in the typical Liberty at the point its view's header
// states) and the wires have none.
`timescale 1ns/1fs
module tb;
  reg a = 1'b0;
  wire y;
  reg ca = 1'b0, cb = 1'b0;
  wire qa, qb;
  @OTHER_WIRES@
  @TOP@ dut (.@IN@(a), .@OUT@(y), .@CLK_A@(ca), .@CLK_B@(cb), .@Q_A@(qa), .@Q_B@(qb)@OTHER@);
  realtime t_in = 0.0;
  realtime t_out = -1.0;
  realtime t_ca = 0.0, t_qa = -1.0, t_cb = 0.0, t_qb = -1.0;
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
  // the PFD: its model's state is unknown until both clocks have risen once; both rise, fall,
  // then one clock at a time, a nanosecond apart, after the chain's edge has settled
  initial begin
    #1 ca = 1'b1; cb = 1'b1;
    #1 ca = 1'b0; cb = 1'b0;
    #(@T_CLK@ - 2) ca = 1'b1; t_ca = $realtime;
    #1 cb = 1'b1;
    #1 ca = 1'b0; cb = 1'b0;
    #1 cb = 1'b1; t_cb = $realtime;
    #1 ca = 1'b1;
  end
  // the first rise of each output after its input's edge
  always @(posedge y) if (t_in > 0 && t_out < 0) t_out = $realtime;
  always @(posedge qa) if (t_ca > 0 && t_qa < 0) t_qa = $realtime;
  always @(posedge qb) if (t_cb > 0 && t_qb < 0) t_qb = $realtime;
  initial begin
    #@T_STOP@;
    $display("EDGE in_rise_ns=%.6f out_rise_ns=%.6f out_before=%b out_after=%b", t_in, t_out, before, y);
    $display("PFD a_rise_ns=%.6f qa_rise_ns=%.6f b_rise_ns=%.6f qb_rise_ns=%.6f qa_end=%b qb_end=%b",
             t_ca, t_qa, t_cb, t_qb, qa, qb);
    $finish;
  end
endmodule
