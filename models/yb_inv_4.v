// yb_inv_4: Y = !A.
`timescale 1ns/1ps
module yb_inv_4 (input A, output Y);
  assign Y = ~A;
endmodule
