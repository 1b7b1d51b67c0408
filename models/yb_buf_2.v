// yb_buf_2: X = A.
`timescale 1ns/1ps
module yb_buf_2 (input A, output X);
  assign X = A;
endmodule
