// Combinational YABIS test block (no flip-flop): adder, parity, comparator,
// mux tree (4-bit operands: small enough for a CI check), constant outputs
// (tie cells), every logic cell once, and the ring oscillator. Routed while the
// flip-flops are not yet in the Liberty.
module yb_comb (
    input  wire [3:0]  a,
    input  wire [3:0]  b,
    input  wire [1:0]  sel,
    input  wire        en,
    output wire [4:0]  sum,
    output wire        parity,
    output wire        gt,
    output wire        eq,
    output wire [1:0]  mux,
    output wire [18:0] cells,
    output wire        one,
    output wire        zero,
    output wire        osc
);
  assign sum    = a + b;
  assign parity = ^(a & ~b);
  assign gt     = a > b;
  assign eq     = a == b;
  assign mux    = sel[1] ? (sel[0] ? a[3:2] ^ b[1:0] : a[1:0] | b[3:2])
                         : (sel[0] ? ~(a[3:2] & b[3:2]) : a[1:0]);
  assign one    = 1'b1;
  assign zero   = 1'b0;
  yb_cell_sampler u_cells (.a(a[0]), .b(b[0]), .c(a[1]), .d(b[1]), .y(cells));
  yb_ring_osc     u_ring  (.en(en), .osc(osc));
endmodule
