// yb_decap_4: decoupling capacitor, no logic.
`timescale 1ns/1ps
module yb_decap_4 ();
  
endmodule
