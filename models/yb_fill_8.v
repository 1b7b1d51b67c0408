// yb_fill_8: filler, no logic.
`timescale 1ns/1ps
module yb_fill_8 ();
  
endmodule
