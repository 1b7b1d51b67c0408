* yb_fill_1: one-site filler. No devices; rails and wells only.
.SUBCKT yb_fill_1 VDD VSS VNW VPW
.ENDS yb_fill_1
