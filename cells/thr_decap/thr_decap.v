// thr_decap: no logic function
`timescale 1ns/1fs
`celldefine
`ifdef USE_POWER_PINS
module thr_decap (VDD, VSS);
`else
module thr_decap ();
`endif
`ifdef USE_POWER_PINS
  inout VDD;
  inout VSS;
`endif
  specify
  endspecify
endmodule
`endcelldefine
