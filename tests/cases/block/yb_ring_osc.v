// Ring oscillator with enable, built from explicit YABIS cell instances:
// synthesis would remove (or refuse) a combinational loop written as RTL.
// Five inversions (NAND2 + 4 inverters); en=0 stops it with osc=1.
// The SDC disables the NAND's A->Y arc to break the loop for timing.
module yb_ring_osc (
    input  wire en,
    output wire osc
);
  wire s0, s1, s2, s3, s4;
  yb_nand2_1 u_n0 (.A(s4), .B(en), .Y(s0));
  yb_inv_1   u_i1 (.A(s0), .Y(s1));
  yb_inv_1   u_i2 (.A(s1), .Y(s2));
  yb_inv_1   u_i3 (.A(s2), .Y(s3));
  yb_inv_1   u_i4 (.A(s3), .Y(s4));
  yb_buf_2   u_ob (.A(s4), .X(osc));
endmodule
