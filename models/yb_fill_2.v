// yb_fill_2: filler, no logic.
`timescale 1ns/1ps
module yb_fill_2 ();
  
endmodule
