* yb_shiftreg: a 16-stage scan chain of yb_dfrrq_1 (Q of each stage into D of the next),
* D = scan-in of stage 0, Q = scan-out of stage 15, RESET_B clears every stage. The clock
* is a two-leaf tree: CLK drives two yb_buf_4, ck0 clocks stages 0-7, ck1 stages 8-15.
* Plain wells: NWell tied to VDD, p-well (substrate) to VSS. Hand-written LVS reference;
* taps and fillers hold no devices.
.INCLUDE ../yb_dfrrq_1.cdl
.INCLUDE ../yb_buf_4.cdl
.SUBCKT yb_shiftreg CLK D Q RESET_B VDD VSS
XB0 CLK ck0 VDD VSS VDD VSS yb_buf_4
XB1 CLK ck1 VDD VSS VDD VSS yb_buf_4
XF0 ck0 D RESET_B s1 VDD VSS VDD VSS yb_dfrrq_1
XF1 ck0 s1 RESET_B s2 VDD VSS VDD VSS yb_dfrrq_1
XF2 ck0 s2 RESET_B s3 VDD VSS VDD VSS yb_dfrrq_1
XF3 ck0 s3 RESET_B s4 VDD VSS VDD VSS yb_dfrrq_1
XF4 ck0 s4 RESET_B s5 VDD VSS VDD VSS yb_dfrrq_1
XF5 ck0 s5 RESET_B s6 VDD VSS VDD VSS yb_dfrrq_1
XF6 ck0 s6 RESET_B s7 VDD VSS VDD VSS yb_dfrrq_1
XF7 ck0 s7 RESET_B s8 VDD VSS VDD VSS yb_dfrrq_1
XF8 ck1 s8 RESET_B s9 VDD VSS VDD VSS yb_dfrrq_1
XF9 ck1 s9 RESET_B s10 VDD VSS VDD VSS yb_dfrrq_1
XF10 ck1 s10 RESET_B s11 VDD VSS VDD VSS yb_dfrrq_1
XF11 ck1 s11 RESET_B s12 VDD VSS VDD VSS yb_dfrrq_1
XF12 ck1 s12 RESET_B s13 VDD VSS VDD VSS yb_dfrrq_1
XF13 ck1 s13 RESET_B s14 VDD VSS VDD VSS yb_dfrrq_1
XF14 ck1 s14 RESET_B s15 VDD VSS VDD VSS yb_dfrrq_1
XF15 ck1 s15 RESET_B Q VDD VSS VDD VSS yb_dfrrq_1
.ENDS yb_shiftreg
