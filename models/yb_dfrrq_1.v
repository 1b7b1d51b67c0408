// yb_dfrrq_1: positive-edge D flip-flop with asynchronous active-low reset:
// Q = 0 while RESET_B = 0, else Q = D at the rising edge of CLK.
`timescale 1ns/1ps
module yb_dfrrq_1 (input CLK, input D, input RESET_B, output reg Q);
  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B) Q <= 1'b0;
    else Q <= D;
endmodule
