// yb_buf_4: X = A.
`timescale 1ns/1ps
module yb_buf_4 (input A, output X);
  assign X = A;
endmodule
