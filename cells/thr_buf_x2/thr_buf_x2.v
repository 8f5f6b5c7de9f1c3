// thr_buf_x2: Y = A
`timescale 1ns/1fs
`celldefine
`ifdef USE_POWER_PINS
module thr_buf_x2 (A, Y, VDD, VSS);
`else
module thr_buf_x2 (A, Y);
`endif
  input A;
  output Y;
`ifdef USE_POWER_PINS
  inout VDD;
  inout VSS;
`endif
  assign Y = A;
  specify
    (A => Y) = (0, 0);
  endspecify
endmodule
`endcelldefine
