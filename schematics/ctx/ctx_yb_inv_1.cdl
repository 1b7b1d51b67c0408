* LVS context of yb_inv_1: the cell between two taps, which give its p-well a terminal (VPW).
.INCLUDE ../yb_tap.cdl
.INCLUDE ../yb_inv_1.cdl
.SUBCKT ctx_yb_inv_1 A Y VDD VSS VNW VPW
XT0 VDD VSS VNW VPW yb_tap
XC A Y VDD VSS VNW VPW yb_inv_1
XT1 VDD VSS VNW VPW yb_tap
.ENDS ctx_yb_inv_1
