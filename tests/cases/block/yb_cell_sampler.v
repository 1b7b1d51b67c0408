// One explicit instance of every YABIS logic row cell, so that the routed
// block holds each of them even where ABC would pick another cell.
// Inputs a/b/c/d come from ports or registers; every output reaches a port.
module yb_cell_sampler (
    input  wire        a, b, c, d,
    output wire [18:0] y
);
  yb_inv_1   u_inv_1   (.A(a), .Y(y[0]));
  yb_inv_2   u_inv_2   (.A(b), .Y(y[1]));
  yb_inv_4   u_inv_4   (.A(c), .Y(y[2]));
  yb_buf_1   u_buf_1   (.A(d), .X(y[3]));
  yb_buf_2   u_buf_2   (.A(a), .X(y[4]));
  yb_buf_4   u_buf_4   (.A(b), .X(y[5]));
  yb_nand2_1 u_nand2_1 (.A(a), .B(b), .Y(y[6]));
  yb_nand3_1 u_nand3_1 (.A(a), .B(b), .C(c), .Y(y[7]));
  yb_nor2_1  u_nor2_1  (.A(c), .B(d), .Y(y[8]));
  yb_nor3_1  u_nor3_1  (.A(b), .B(c), .C(d), .Y(y[9]));
  yb_and2_1  u_and2_1  (.A(a), .B(d), .X(y[10]));
  yb_or2_1   u_or2_1   (.A(b), .B(d), .X(y[11]));
  yb_xor2_1  u_xor2_1  (.A(a), .B(c), .X(y[12]));
  yb_xnor2_1 u_xnor2_1 (.A(b), .B(c), .Y(y[13]));
  yb_aoi21_1 u_aoi21_1 (.A1(a), .A2(b), .B1(c), .Y(y[14]));
  yb_oai21_1 u_oai21_1 (.A1(b), .A2(c), .B1(d), .Y(y[15]));
  yb_mux2_1  u_mux2_1  (.A0(a), .A1(b), .S(d), .X(y[16]));
  yb_nand2_2 u_nand2_2 (.A(c), .B(a), .Y(y[17]));
  yb_nor2_2  u_nor2_2  (.A(d), .B(a), .Y(y[18]));
endmodule
