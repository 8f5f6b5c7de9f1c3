// thr_fill_2: no logic function
`timescale 1ns/1fs
`celldefine
`ifdef USE_POWER_PINS
module thr_fill_2 (VDD, VSS);
`else
module thr_fill_2 ();
`endif
`ifdef USE_POWER_PINS
  inout VDD;
  inout VSS;
`endif
  specify
  endspecify
endmodule
`endcelldefine
