// thr_fill_4: no logic function
`timescale 1ns/1fs
`celldefine
`ifdef USE_POWER_PINS
module thr_fill_4 (VDD, VSS);
`else
module thr_fill_4 ();
`endif
`ifdef USE_POWER_PINS
  inout VDD;
  inout VSS;
`endif
  specify
  endspecify
endmodule
`endcelldefine
