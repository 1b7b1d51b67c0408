// Behavioural model of the test inverter (supply pins omitted).
module yb_inv_1(input A, output Y);
  assign Y = ~A;
endmodule
