// yb_aoi21_1: Y = !((A1 & A2) | B1). Supply and bulk pins are left out of the behavioural model.
`timescale 1ns/1ps
module yb_aoi21_1 (input A1, input A2, input B1, output Y);
  assign Y = ~((A1 & A2) | B1);
endmodule
