// INV_X1: written by make verilog (python -m kadelo.verilog) from kadelo_tt_1p20V_27C.lib; rebuilt, not edited
`timescale 1ns / 1ps
`celldefine
module INV_X1 (A, Y);
  input A;
  output Y;
  assign Y = ~A;
  // cell_rise and cell_fall of the typical Liberty at 0.08 ns input slew and 0.008 pF load
  specify
    (A => Y) = (0.0667805, 0.0620558);
  endspecify
endmodule
`endcelldefine
