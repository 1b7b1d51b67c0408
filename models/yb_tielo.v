// yb_tielo: LO = 0.
`timescale 1ns/1ps
module yb_tielo (output LO);
  assign LO = 1'b0;
endmodule
