// yb_or2_1: X = A | B.
`timescale 1ns/1ps
module yb_or2_1 (input A, input B, output X);
  assign X = A | B;
endmodule
