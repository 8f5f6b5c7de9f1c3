// thr_dco_stage: OUT = !IN
// specify delays (ns; rise, fall: the arc's cell_rise, cell_fall): Liberty thrumline_tt_1p20V_27C at
//   input transition 84 ps (the slew every other cell is judged at), load 1 x IN's capacitance (its ring's: the next stage's input)
`timescale 1ns/1fs
`celldefine
`ifdef USE_POWER_PINS
module thr_dco_stage (IN, OUT, T0, T1, T2, VDDA, VDD, VSS);
`else
module thr_dco_stage (IN, OUT, T0, T1, T2);
`endif
  input IN;
  output OUT;
  input T0;
  input T1;
  input T2;
`ifdef USE_POWER_PINS
  inout VDDA;
  inout VDD;
  inout VSS;
`endif
  assign OUT = ~IN;
  specify
    if (T2 == 1'b0 && T1 == 1'b0 && T0 == 1'b0) (IN => OUT) = (0.058701, 0.136849);
    if (T2 == 1'b0 && T1 == 1'b0 && T0 == 1'b1) (IN => OUT) = (0.057711, 0.106372);
    if (T2 == 1'b0 && T1 == 1'b1 && T0 == 1'b0) (IN => OUT) = (0.057176, 0.091769);
    if (T2 == 1'b0 && T1 == 1'b1 && T0 == 1'b1) (IN => OUT) = (0.056844, 0.083467);
    if (T2 == 1'b1 && T1 == 1'b0 && T0 == 1'b0) (IN => OUT) = (0.056610, 0.078024);
    if (T2 == 1'b1 && T1 == 1'b0 && T0 == 1'b1) (IN => OUT) = (0.056442, 0.074001);
    if (T2 == 1'b1 && T1 == 1'b1 && T0 == 1'b0) (IN => OUT) = (0.056311, 0.070935);
    if (T2 == 1'b1 && T1 == 1'b1 && T0 == 1'b1) (IN => OUT) = (0.056209, 0.068564);
    ifnone (IN => OUT) = (0.058701, 0.136849);
  endspecify
endmodule
`endcelldefine
