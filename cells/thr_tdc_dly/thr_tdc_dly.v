// thr_tdc_dly: Y = !A
// specify delays (ns; rise, fall: the arc's cell_rise, cell_fall): Liberty thrumline_tt_1p20V_27C at
//   input transition 84 ps, load 2 fF + 1 x A's capacitance (the spec's bench slew_ps, load_ff and load_cells)
`timescale 1ns/1fs
`celldefine
`ifdef USE_POWER_PINS
module thr_tdc_dly (A, Y, VDD, VSS);
`else
module thr_tdc_dly (A, Y);
`endif
  input A;
  output Y;
`ifdef USE_POWER_PINS
  inout VDD;
  inout VSS;
`endif
  assign Y = ~A;
  specify
    (A => Y) = (0.061243, 0.060536);
  endspecify
endmodule
`endcelldefine
