// yb_xor2_1: X = A ^ B. Supply and bulk pins are left out of the behavioural model.
`timescale 1ns/1ps
module yb_xor2_1 (input A, input B, output X);
  assign X = A ^ B;
endmodule
