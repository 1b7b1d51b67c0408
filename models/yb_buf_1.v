// yb_buf_1: X = A.
`timescale 1ns/1ps
module yb_buf_1 (input A, output X);
  assign X = A;
endmodule
