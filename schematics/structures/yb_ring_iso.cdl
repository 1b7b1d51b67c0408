* yb_ring_iso: ring oscillator on the isolated p-well. EN=1 lets the NAND invert, closing
* an 11-stage ring (NAND + ten yb_inv_1); EN=0 holds it (n0 = 1). The last stage also drives
* a yb_buf_1 to OUT so the pad load does not slow the ring. VPW and VNW as in yb_chains_iso.
.INCLUDE ../yb_nand2_1.cdl
.INCLUDE ../yb_inv_1.cdl
.INCLUDE ../yb_buf_1.cdl
.SUBCKT yb_ring_iso EN OUT VDD VSS VNW VPW
XG EN n10 n0 VDD VSS VNW VPW yb_nand2_1
XI0 n0 n1 VDD VSS VNW VPW yb_inv_1
XI1 n1 n2 VDD VSS VNW VPW yb_inv_1
XI2 n2 n3 VDD VSS VNW VPW yb_inv_1
XI3 n3 n4 VDD VSS VNW VPW yb_inv_1
XI4 n4 n5 VDD VSS VNW VPW yb_inv_1
XI5 n5 n6 VDD VSS VNW VPW yb_inv_1
XI6 n6 n7 VDD VSS VNW VPW yb_inv_1
XI7 n7 n8 VDD VSS VNW VPW yb_inv_1
XI8 n8 n9 VDD VSS VNW VPW yb_inv_1
XI9 n9 n10 VDD VSS VNW VPW yb_inv_1
XB n10 OUT VDD VSS VNW VPW yb_buf_1
.ENDS yb_ring_iso
