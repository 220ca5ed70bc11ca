// pe_edge: the pre-emphasis edge of the transmitter's CMOS driver, as far as the library
// draws it (Kadelo architecture, section "The block"). din enters through a BUF_X2, three
// DLYP_X1 stages delay it by the code on b1 and b0, and the NAND2_X2 and NOR2_X2 pulse
// gates compare din with the chain's inverted output: rise_n pulses low after a rising din
// and fall pulses high after a falling one, each through a BUF_X2 to its port.
//
// Each code bit passes an input stage that forces it high while the block is in reset, so
// that reset selects code 11, the fastest: b1 through INV_X1 and a NAND2_X1 with the
// active-low reset, b0 through a NOR2_X1 with the active-high reset and an INV_X1. Until
// DFFR_X1 and the rst_n port join the block (step 3), TIEHL holds both resets inactive.
//
// Every cell is instantiated by name, so synthesis can't restructure the path, and the
// flow keeps its nets as they are (block/config.mk).
module pe_edge (
    input  wire din,
    input  wire b1,
    input  wire b0,
    output wire rise_n,
    output wire fall
);
  wire din_b, y1, y2, y3, rise_g, fall_g;
  wire rst_n, rst, b1_n, b0_n, code1, code0;

  TIEHL tie (.H(rst_n), .L(rst));

  INV_X1   b1_inv  (.A(b1), .Y(b1_n));
  NAND2_X1 b1_gate (.A(b1_n), .B(rst_n), .Y(code1));
  NOR2_X1  b0_gate (.A(b0), .B(rst), .Y(b0_n));
  INV_X1   b0_inv  (.A(b0_n), .Y(code0));

  BUF_X2  din_buf (.A(din), .Y(din_b));
  DLYP_X1 stage1  (.A(din_b), .B0(code0), .B1(code1), .Y(y1));
  DLYP_X1 stage2  (.A(y1), .B0(code0), .B1(code1), .Y(y2));
  DLYP_X1 stage3  (.A(y2), .B0(code0), .B1(code1), .Y(y3));

  NAND2_X2 rise_gate (.A(din_b), .B(y3), .Y(rise_g));
  NOR2_X2  fall_gate (.A(din_b), .B(y3), .Y(fall_g));
  BUF_X2   rise_buf  (.A(rise_g), .Y(rise_n));
  BUF_X2   fall_buf  (.A(fall_g), .Y(fall));
endmodule
