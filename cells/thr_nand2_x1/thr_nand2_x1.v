// thr_nand2_x1: Y = !(A & B)
`timescale 1ns/1fs
`celldefine
`ifdef USE_POWER_PINS
module thr_nand2_x1 (A, B, Y, VDD, VSS);
`else
module thr_nand2_x1 (A, B, Y);
`endif
  input A;
  input B;
  output Y;
`ifdef USE_POWER_PINS
  inout VDD;
  inout VSS;
`endif
  assign Y = ~(A & B);
  specify
    (A => Y) = (0, 0);
    (B => Y) = (0, 0);
  endspecify
endmodule
`endcelldefine
