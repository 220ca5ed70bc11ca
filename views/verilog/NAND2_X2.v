// NAND2_X2: written by make verilog (python -m kadelo.verilog) from kadelo_tt_1p20V_27C.lib; rebuilt, not edited
`timescale 1ns / 1ps
`celldefine
module NAND2_X2 (A, B, Y);
  input A;
  input B;
  output Y;
  assign Y = ~(A & B);
  // cell_rise and cell_fall of the typical Liberty at 0.08 ns input slew and 0.016 pF load
  specify
    (A => Y) = (0.0808826, 0.0666373);
    (B => Y) = (0.0871673, 0.0689658);
  endspecify
endmodule
`endcelldefine
