// thr_tielo: L_LO = 0
`timescale 1ns/1fs
`celldefine
`ifdef USE_POWER_PINS
module thr_tielo (L_LO, VDD, VSS);
`else
module thr_tielo (L_LO);
`endif
  output L_LO;
`ifdef USE_POWER_PINS
  inout VDD;
  inout VSS;
`endif
  assign L_LO = 1'b0;
  specify
  endspecify
endmodule
`endcelldefine
