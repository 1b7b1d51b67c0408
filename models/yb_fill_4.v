// yb_fill_4: filler, no logic.
`timescale 1ns/1ps
module yb_fill_4 ();
  
endmodule
