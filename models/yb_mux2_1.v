// yb_mux2_1: X = S ? A1 : A0. Supply and bulk pins are left out of the behavioural model.
`timescale 1ns/1ps
module yb_mux2_1 (input A0, input A1, input S, output X);
  assign X = S ? A1 : A0;
endmodule
