* yb_nand3_1: Y = !(A & B & C). NMOS stack VSS-A-B-C-Y.
.SUBCKT yb_nand3_1 A B C Y VDD VSS VNW VPW
MN0 n0 A VSS VPW sg13_lv_nmos W=0.74u L=0.13u
MN1 n1 B n0 VPW sg13_lv_nmos W=0.74u L=0.13u
MN2 Y C n1 VPW sg13_lv_nmos W=0.74u L=0.13u
MP0 Y A VDD VNW sg13_lv_pmos W=1.12u L=0.13u
MP1 Y B VDD VNW sg13_lv_pmos W=1.12u L=0.13u
MP2 Y C VDD VNW sg13_lv_pmos W=1.12u L=0.13u
.ENDS yb_nand3_1
