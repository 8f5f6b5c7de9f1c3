// thr_nand2_x1: Y = !(A & B)
// specify delays (ns; rise, fall: the arc's cell_rise, cell_fall): Liberty thrumline_tt_1p20V_27C at
//   input transition 84 ps, load 4 fF (the spec's bench slew_ps and load_ff)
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
    (A => Y) = (0.058202, 0.071036);
    (B => Y) = (0.064257, 0.074485);
  endspecify
endmodule
`endcelldefine
