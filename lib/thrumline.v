// thrumline: every cell
`timescale 1ns/1fs
// thr_buf_x2: Y = A
// specify delays (ns; rise, fall: the arc's cell_rise, cell_fall): Liberty thrumline_tt_1p20V_27C at
//   input transition 84 ps, load 8 fF (the spec's bench slew_ps and load_ff)
`celldefine
`ifdef USE_POWER_PINS
module thr_buf_x2 (A, Y, VDD, VSS);
`else
module thr_buf_x2 (A, Y);
`endif
  input A;
  output Y;
`ifdef USE_POWER_PINS
  inout VDD;
  inout VSS;
`endif
  assign Y = A;
  specify
    (A => Y) = (0.106634, 0.110512);
  endspecify
endmodule
`endcelldefine
// thr_buf_x8: Y = A
// specify delays (ns; rise, fall: the arc's cell_rise, cell_fall): Liberty thrumline_tt_1p20V_27C at
//   input transition 84 ps, load 32 fF (the spec's bench slew_ps and load_ff)
`celldefine
`ifdef USE_POWER_PINS
module thr_buf_x8 (A, Y, VDD, VSS);
`else
module thr_buf_x8 (A, Y);
`endif
  input A;
  output Y;
`ifdef USE_POWER_PINS
  inout VDD;
  inout VSS;
`endif
  assign Y = A;
  specify
    (A => Y) = (0.103909, 0.111225);
  endspecify
endmodule
`endcelldefine
// thr_dco_stage: OUT = !IN
// specify delays (ns; rise, fall: the arc's cell_rise, cell_fall): Liberty thrumline_tt_1p20V_27C at
//   input transition 84 ps (the slew every other cell is judged at), load 1 x IN's capacitance (its ring's: the next stage's input)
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
// thr_decap: no logic function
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
// thr_fill_1: no logic function
`celldefine
`ifdef USE_POWER_PINS
module thr_fill_1 (VDD, VSS);
`else
module thr_fill_1 ();
`endif
`ifdef USE_POWER_PINS
  inout VDD;
  inout VSS;
`endif
  specify
  endspecify
endmodule
`endcelldefine
// thr_fill_2: no logic function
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
// thr_fill_4: no logic function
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
// thr_inv_x1: Y = !A
// specify delays (ns; rise, fall: the arc's cell_rise, cell_fall): Liberty thrumline_tt_1p20V_27C at
//   input transition 84 ps, load 4 fF (the spec's bench slew_ps and load_ff)
`celldefine
`ifdef USE_POWER_PINS
module thr_inv_x1 (A, Y, VDD, VSS);
`else
module thr_inv_x1 (A, Y);
`endif
  input A;
  output Y;
`ifdef USE_POWER_PINS
  inout VDD;
  inout VSS;
`endif
  assign Y = ~A;
  specify
    (A => Y) = (0.055976, 0.052974);
  endspecify
endmodule
`endcelldefine
// thr_inv_x4: Y = !A
// specify delays (ns; rise, fall: the arc's cell_rise, cell_fall): Liberty thrumline_tt_1p20V_27C at
//   input transition 84 ps, load 16 fF (the spec's bench slew_ps and load_ff)
`celldefine
`ifdef USE_POWER_PINS
module thr_inv_x4 (A, Y, VDD, VSS);
`else
module thr_inv_x4 (A, Y);
`endif
  input A;
  output Y;
`ifdef USE_POWER_PINS
  inout VDD;
  inout VSS;
`endif
  assign Y = ~A;
  specify
    (A => Y) = (0.053112, 0.050809);
  endspecify
endmodule
`endcelldefine
// thr_nand2_x1: Y = !(A & B)
// specify delays (ns; rise, fall: the arc's cell_rise, cell_fall): Liberty thrumline_tt_1p20V_27C at
//   input transition 84 ps, load 4 fF (the spec's bench slew_ps and load_ff)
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
// thr_pfd: tri-state PFD: UP rises on REF rising, DN on FB rising, both cleared once both are high
// specify delays (ns; a set path's cell_rise, a clear path's cell_fall): Liberty thrumline_tt_1p20V_27C at
//   input transition 84 ps, load 2 fF (the spec's bench slew_ps and load_ff)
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
// thr_tap: no logic function
`celldefine
`ifdef USE_POWER_PINS
module thr_tap (VDD, VSS);
`else
module thr_tap ();
`endif
`ifdef USE_POWER_PINS
  inout VDD;
  inout VSS;
`endif
  specify
  endspecify
endmodule
`endcelldefine
// thr_tdc_dly: Y = !A
// specify delays (ns; rise, fall: the arc's cell_rise, cell_fall): Liberty thrumline_tt_1p20V_27C at
//   input transition 84 ps, load 2 fF + 1 x A's capacitance (the spec's bench slew_ps, load_ff and load_cells)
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
// thr_tiehi: L_HI = 1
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
// thr_tielo: L_LO = 0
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
