// Independent re-run of the SDF simulation that reports/block_timing.md prints: one rising
// edge on the block's input, the time of the output's next rising edge. Written for
// tests/independent/figures/figcheck.py; shares nothing with flow/block/.
// Everything comes from the command line (iverilog -D):
//   DUT_TOP, IN_PORT, OUT_PORT   the block and its ports
//   OTHER_PORTS                  ", .port(tb_port)" for each other port (implicit nets), or empty
//   EDGE_AT                      time of the input edge, ns (the chain settles before it)
//   SDF_PATH                     "file.sdf" to annotate; undefined: no annotation
// Prints one line: RESULT t_in_fs=... t_out_fs=... (integer femtoseconds; -1: no edge).
`timescale 1ns/1fs
module sdf_edge_tb;
  reg stim = 1'b0;
  wire resp;
  `DUT_TOP dut (.`IN_PORT(stim), .`OUT_PORT(resp) `OTHER_PORTS);
  // 64-bit femtosecond counts: $realtime in ns as a real loses nothing at this range, but
  // integers print and compare exactly
  reg [63:0] t_in_fs = 0;
  reg signed [63:0] t_out_fs = -1;
  initial begin
`ifdef SDF_PATH
    $sdf_annotate(`SDF_PATH, dut);
`endif
    #(`EDGE_AT) stim = 1'b1;
    t_in_fs = $rtoi($realtime * 1.0e6 + 0.5);
  end
  always @(posedge resp)
    if (stim === 1'b1 && t_out_fs < 0) t_out_fs = $rtoi($realtime * 1.0e6 + 0.5);
  initial begin
    #(`EDGE_AT * 3);
    $display("RESULT t_in_fs=%0d t_out_fs=%0d", t_in_fs, t_out_fs);
    $finish;
  end
endmodule
