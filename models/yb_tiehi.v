// yb_tiehi: HI = 1.
`timescale 1ns/1ps
module yb_tiehi (output HI);
  assign HI = 1'b1;
endmodule
