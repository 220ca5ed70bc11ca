// NOR2_X1: written by make verilog (python -m kadelo.verilog) from kadelo_tt_1p20V_27C.lib; rebuilt, not edited
`timescale 1ns / 1ps
`celldefine
module NOR2_X1 (A, B, Y);
  input A;
  input B;
  output Y;
  assign Y = ~(A | B);
  // cell_rise and cell_fall of the typical Liberty at 0.08 ns input slew and 0.008 pF load
  specify
    (A => Y) = (0.100038, 0.0642204);
    (B => Y) = (0.101869, 0.066482);
  endspecify
endmodule
`endcelldefine
