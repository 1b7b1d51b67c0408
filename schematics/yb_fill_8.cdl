* yb_fill_8: 8-site filler. No devices.
.SUBCKT yb_fill_8 VDD VSS VNW VPW
.ENDS yb_fill_8
