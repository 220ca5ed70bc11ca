// TIEHL: written by make verilog (python -m kadelo.verilog) from kadelo_tt_1p20V_27C.lib; rebuilt, not edited
`timescale 1ns / 1ps
`celldefine
module TIEHL (H, L);
  output H;
  output L;
  assign H = 1'b1;
  assign L = 1'b0;
endmodule
`endcelldefine
