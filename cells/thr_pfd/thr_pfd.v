// thr_pfd: tri-state PFD: UP rises on REF rising, DN on FB rising, both cleared once both are high
// specify delays (ns; a set path's cell_rise, a clear path's cell_fall): Liberty thrumline_tt_1p20V_27C at
//   input transition 84 ps, load 2 fF (the spec's bench slew_ps and load_ff)
`timescale 1ns/1fs
`celldefine
`ifdef USE_POWER_PINS
module thr_pfd (REF, FB, UP, DN, VDD, VSS);
`else
module thr_pfd (REF, FB, UP, DN);
`endif
  input REF;
  input FB;
  output UP;
  output DN;
`ifdef USE_POWER_PINS
  inout VDD;
  inout VSS;
`endif
  reg UP_q, DN_q;
  wire clear = UP_q & DN_q;
  always @(posedge REF or posedge clear) if (clear) UP_q <= 1'b0; else UP_q <= 1'b1;
  always @(posedge FB or posedge clear) if (clear) DN_q <= 1'b0; else DN_q <= 1'b1;
  assign UP = UP_q;
  assign DN = DN_q;
  specify
    (posedge REF => (UP : 1'b1)) = 0.131665;
    (posedge FB => (UP : 1'b0)) = 0.381694;
    (posedge FB => (DN : 1'b1)) = 0.135756;
    (posedge REF => (DN : 1'b0)) = 0.380879;
  endspecify
endmodule
`endcelldefine
