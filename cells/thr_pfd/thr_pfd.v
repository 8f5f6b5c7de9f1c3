// thr_pfd: tri-state PFD: UP rises on REF rising, DN on FB rising, both cleared once both are high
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
    (posedge REF => (UP : 1'b1)) = (0, 0);
    (posedge FB => (UP : 1'b0)) = (0, 0);
    (posedge FB => (DN : 1'b1)) = (0, 0);
    (posedge REF => (DN : 1'b0)) = (0, 0);
  endspecify
endmodule
`endcelldefine
