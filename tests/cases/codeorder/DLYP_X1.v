// DLYP_X1: code order case, written by python -m kadelo.verilog --lib tests/cases/codeorder/kadelo_tt_1p20V_27C.lib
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
    if (!B1 && !B0) (A => Y) = (0.1037, 0.1017);
    if (!B1 && B0) (A => Y) = (0.0998, 0.0968);
    if (B1 && !B0) (A => Y) = (0.0969, 0.0929);
    if (B1 && B0) (A => Y) = (0.095, 0.09);
  endspecify
endmodule
`endcelldefine
