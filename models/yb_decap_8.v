// yb_decap_8: decoupling capacitor, no logic.
`timescale 1ns/1ps
module yb_decap_8 ();
  
endmodule
