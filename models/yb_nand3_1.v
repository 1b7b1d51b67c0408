// yb_nand3_1: Y = !(A & B & C).
`timescale 1ns/1ps
module yb_nand3_1 (input A, input B, input C, output Y);
  assign Y = ~(A & B & C);
endmodule
