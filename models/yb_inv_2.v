// yb_inv_2: Y = !A.
`timescale 1ns/1ps
module yb_inv_2 (input A, output Y);
  assign Y = ~A;
endmodule
