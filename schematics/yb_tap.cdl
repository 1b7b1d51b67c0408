* yb_tap: well tap. No devices: the ntap ties the NWell to VNW and the ptap the p-well to VPW.
.SUBCKT yb_tap VDD VSS VNW VPW
.ENDS yb_tap
