/* code order case: a Verilog model where Liberty must be */
module DLYP_X1 (A, B0, B1, Y);
  assign Y = ~A;
endmodule
