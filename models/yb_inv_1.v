// yb_inv_1: Y = !A. Supply and bulk pins are left out of the behavioural model.
`timescale 1ns/1ps
module yb_inv_1 (input A, output Y);
  assign Y = ~A;
endmodule
