* yb_inv_1: minimum inverter. Hand-written LVS reference (not derived from the layout).
* Bulk pins: VNW = NWell (PMOS body), VPW = p-well (NMOS body); a tap cell ties them.
.SUBCKT yb_inv_1 A Y VDD VSS VNW VPW
MN Y A VSS VPW sg13_lv_nmos W=0.74u L=0.13u
MP Y A VDD VNW sg13_lv_pmos W=1.12u L=0.13u
.ENDS yb_inv_1
