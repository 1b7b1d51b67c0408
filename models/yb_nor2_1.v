// yb_nor2_1: Y = !(A | B).
`timescale 1ns/1ps
module yb_nor2_1 (input A, input B, output Y);
  assign Y = ~(A | B);
endmodule
