// yb_tap: well tap, no logic.
`timescale 1ns/1ps
module yb_tap ();
endmodule
