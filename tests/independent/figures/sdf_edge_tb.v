// Independent re-run of the SDF simulation that reports/block_timing.md prints: one rising
// edge on the block's input, the time of the output's next rising edge; and the PFD's set
// edges: its first clock rising while the second is low, later the second while the first is
// low, the time of each output's next rising edge. Written for
// tests/independent/figures/figcheck.py; shares nothing with flow/block/.
// Everything comes from the command line (iverilog -D):
//   DUT_TOP, IN_PORT, OUT_PORT   the block and its ports
//   CLK_A, Q_A, CLK_B, Q_B       the PFD's clocks and the output each one sets
//   OTHER_PORTS                  ", .port(tb_port)" for each other port (implicit nets), or empty
//   EDGE_AT                      time of the input edge, ns (the chain settles before it)
//   SDF_PATH                     "file.sdf" to annotate; undefined: no annotation
// Prints RESULT t_in_fs=... t_out_fs=... and PFD ta_fs=... tqa_fs=... tb_fs=... tqb_fs=...
// (integer femtoseconds; -1: no edge).
`timescale 1ns/1fs
module sdf_edge_tb;
  reg stim = 1'b0;
  wire resp;
  reg ck_a = 1'b0, ck_b = 1'b0;
  wire q_a, q_b;
  `DUT_TOP dut (.`IN_PORT(stim), .`OUT_PORT(resp), .`CLK_A(ck_a), .`CLK_B(ck_b), .`Q_A(q_a), .`Q_B(q_b)
                `OTHER_PORTS);
  // 64-bit femtosecond counts: $realtime in ns as a real loses nothing at this range, but
  // integers print and compare exactly
  reg [63:0] t_in_fs = 0;
  reg signed [63:0] t_out_fs = -1;
  reg [63:0] ta_fs = 0, tb_fs = 0;
  reg signed [63:0] tqa_fs = -1, tqb_fs = -1;
  initial begin
`ifdef SDF_PATH
    $sdf_annotate(`SDF_PATH, dut);
`endif
    #(`EDGE_AT) stim = 1'b1;
    t_in_fs = $rtoi($realtime * 1.0e6 + 0.5);
  end
  // the PFD model is unknown until both clocks have risen: both up and down first (while the
  // chain settles), then, after the chain's edge, each clock alone, 2 ns apart
  initial begin
    #0.5 ck_a = 1'b1; ck_b = 1'b1;
    #1 ck_a = 1'b0; ck_b = 1'b0;
    #(`EDGE_AT + 0.5) ck_a = 1'b1;
    ta_fs = $rtoi($realtime * 1.0e6 + 0.5);
    #2 ck_b = 1'b1;
    #2 ck_a = 1'b0; ck_b = 1'b0;
    #2 ck_b = 1'b1;
    tb_fs = $rtoi($realtime * 1.0e6 + 0.5);
    #2 ck_a = 1'b1;
  end
  always @(posedge resp)
    if (stim === 1'b1 && t_out_fs < 0) t_out_fs = $rtoi($realtime * 1.0e6 + 0.5);
  always @(posedge q_a)
    if (ta_fs > 0 && tqa_fs < 0) tqa_fs = $rtoi($realtime * 1.0e6 + 0.5);
  always @(posedge q_b)
    if (tb_fs > 0 && tqb_fs < 0) tqb_fs = $rtoi($realtime * 1.0e6 + 0.5);
  initial begin
    #(`EDGE_AT * 4);
    $display("RESULT t_in_fs=%0d t_out_fs=%0d", t_in_fs, t_out_fs);
    $display("PFD ta_fs=%0d tqa_fs=%0d tb_fs=%0d tqb_fs=%0d", ta_fs, tqa_fs, tb_fs, tqb_fs);
    $finish;
  end
endmodule
