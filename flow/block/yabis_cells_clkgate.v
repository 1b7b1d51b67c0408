// YABIS has no integrated clock gate: OPENROAD_CLKGATE is a plain wire.
module OPENROAD_CLKGATE (CK, E, GCK);
  input CK;
  input E;
  output GCK;
  assign GCK = CK;
endmodule
