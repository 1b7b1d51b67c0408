// yb_dffq_1: positive-edge D flip-flop, Q = D at the rising edge of CLK.
`timescale 1ns/1ps
module yb_dffq_1 (input CLK, input D, output reg Q);
  always @(posedge CLK) Q <= D;
endmodule
