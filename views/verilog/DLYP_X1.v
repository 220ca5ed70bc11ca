// DLYP_X1: written by make verilog (python -m kadelo.verilog) from kadelo_tt_1p20V_27C.lib; rebuilt, not edited
`timescale 1ns / 1ps
`celldefine
module DLYP_X1 (A, B0, B1, Y);
  input A;
  input B0;
  input B1;
  output Y;
  assign Y = ~A;
  // cell_rise and cell_fall of the typical Liberty at 0.08 ns input slew and 0.008 pF load
  specify
    if (!B1 && !B0) (A => Y) = (0.0669681, 0.0622749);
    if (!B1 && B0) (A => Y) = (0.0590752, 0.0539291);
    if (B1 && !B0) (A => Y) = (0.0559864, 0.0512747);
    if (B1 && B0) (A => Y) = (0.054346, 0.0499202);
  endspecify
endmodule
`endcelldefine
