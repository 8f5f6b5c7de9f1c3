// thr_buf_x2: Y = A
// specify delays (ns; rise, fall: the arc's cell_rise, cell_fall): Liberty thrumline_tt_1p20V_27C at
//   input transition 84 ps, load 8 fF (the spec's bench slew_ps and load_ff)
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
    (A => Y) = (0.106634, 0.110512);
  endspecify
endmodule
`endcelldefine
