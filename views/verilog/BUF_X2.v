// BUF_X2: written by make verilog (python -m kadelo.verilog) from kadelo_tt_1p20V_27C.lib; rebuilt, not edited
`timescale 1ns / 1ps
`celldefine
module BUF_X2 (A, Y);
  input A;
  output Y;
  assign Y = A;
  // cell_rise and cell_fall of the typical Liberty at 0.08 ns input slew and 0.016 pF load
  specify
    (A => Y) = (0.0903575, 0.0946676);
  endspecify
endmodule
`endcelldefine
