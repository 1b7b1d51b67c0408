// Behavioural model of the test NAND2 (supply pins omitted).
module yb_nand2_1(input A, input B, output Y);
  assign Y = ~(A & B);
endmodule
