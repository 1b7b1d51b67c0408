* yb_fill_4: 4-site filler. No devices.
.SUBCKT yb_fill_4 VDD VSS VNW VPW
.ENDS yb_fill_4
