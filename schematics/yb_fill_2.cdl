* yb_fill_2: 2-site filler. No devices.
.SUBCKT yb_fill_2 VDD VSS VNW VPW
.ENDS yb_fill_2
