// yb_fill_1: filler, no logic.
`timescale 1ns/1ps
module yb_fill_1 ();
endmodule
