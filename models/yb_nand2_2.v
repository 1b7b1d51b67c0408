// yb_nand2_2: Y = !(A & B), double drive.
`timescale 1ns/1ps
module yb_nand2_2 (input A, input B, output Y);
  assign Y = ~(A & B);
endmodule
