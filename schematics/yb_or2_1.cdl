* yb_or2_1: X = A | B. NOR2 (stack n-A-B-VDD) into an inverter.
.SUBCKT yb_or2_1 A B X VDD VSS VNW VPW
MN0 n A VSS VPW sg13_lv_nmos W=0.74u L=0.13u
MN1 n B VSS VPW sg13_lv_nmos W=0.74u L=0.13u
MP0 n A m0 VNW sg13_lv_pmos W=1.12u L=0.13u
MP1 m0 B VDD VNW sg13_lv_pmos W=1.12u L=0.13u
MN2 X n VSS VPW sg13_lv_nmos W=0.74u L=0.13u
MP2 X n VDD VNW sg13_lv_pmos W=1.12u L=0.13u
.ENDS yb_or2_1
