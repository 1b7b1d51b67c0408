// yb_xnor2_1: Y = !(A ^ B). Supply and bulk pins are left out of the behavioural model.
`timescale 1ns/1ps
module yb_xnor2_1 (input A, input B, output Y);
  assign Y = ~(A ^ B);
endmodule
