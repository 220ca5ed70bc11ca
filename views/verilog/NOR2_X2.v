// NOR2_X2: written by make verilog (python -m kadelo.verilog) from kadelo_tt_1p20V_27C.lib; rebuilt, not edited
`timescale 1ns / 1ps
`celldefine
module NOR2_X2 (A, B, Y);
  input A;
  input B;
  output Y;
  assign Y = ~(A | B);
  // cell_rise and cell_fall of the typical Liberty at 0.08 ns input slew and 0.016 pF load
  specify
    (A => Y) = (0.0780619, 0.0741098);
    (B => Y) = (0.0804046, 0.0792786);
  endspecify
endmodule
`endcelldefine
