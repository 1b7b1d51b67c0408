* yb_chain10: ten yb_inv_1 in a chain, IN -> OUT (ten inversions: OUT follows IN).
* Hand-written LVS reference (not derived from the layout); the bulk pins are the chain's own.
.INCLUDE ../yb_inv_1.cdl
.SUBCKT yb_chain10 IN OUT VDD VSS VNW VPW
XI0 IN n1 VDD VSS VNW VPW yb_inv_1
XI1 n1 n2 VDD VSS VNW VPW yb_inv_1
XI2 n2 n3 VDD VSS VNW VPW yb_inv_1
XI3 n3 n4 VDD VSS VNW VPW yb_inv_1
XI4 n4 n5 VDD VSS VNW VPW yb_inv_1
XI5 n5 n6 VDD VSS VNW VPW yb_inv_1
XI6 n6 n7 VDD VSS VNW VPW yb_inv_1
XI7 n7 n8 VDD VSS VNW VPW yb_inv_1
XI8 n8 n9 VDD VSS VNW VPW yb_inv_1
XI9 n9 OUT VDD VSS VNW VPW yb_inv_1
.ENDS yb_chain10
