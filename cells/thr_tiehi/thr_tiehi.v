// thr_tiehi: L_HI = 1
`timescale 1ns/1fs
`celldefine
`ifdef USE_POWER_PINS
module thr_tiehi (L_HI, VDD, VSS);
`else
module thr_tiehi (L_HI);
`endif
  output L_HI;
`ifdef USE_POWER_PINS
  inout VDD;
  inout VSS;
`endif
  assign L_HI = 1'b1;
  specify
  endspecify
endmodule
`endcelldefine
