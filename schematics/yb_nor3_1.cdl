* yb_nor3_1: Y = !(A | B | C). PMOS stack VDD-A-B-C-Y.
.SUBCKT yb_nor3_1 A B C Y VDD VSS VNW VPW
MN0 Y A VSS VPW sg13_lv_nmos W=0.74u L=0.13u
MN1 Y B VSS VPW sg13_lv_nmos W=0.74u L=0.13u
MN2 Y C VSS VPW sg13_lv_nmos W=0.74u L=0.13u
MP0 p0 A VDD VNW sg13_lv_pmos W=1.12u L=0.13u
MP1 p1 B p0 VNW sg13_lv_pmos W=1.12u L=0.13u
MP2 Y C p1 VNW sg13_lv_pmos W=1.12u L=0.13u
.ENDS yb_nor3_1
