* yb_nand2_1: Y = !(A & B). A drives the NMOS at VSS, B the NMOS at Y.
.SUBCKT yb_nand2_1 A B Y VDD VSS VNW VPW
MN0 n0 A VSS VPW sg13_lv_nmos W=0.74u L=0.13u
MN1 Y B n0 VPW sg13_lv_nmos W=0.74u L=0.13u
MP0 Y A VDD VNW sg13_lv_pmos W=1.12u L=0.13u
MP1 Y B VDD VNW sg13_lv_pmos W=1.12u L=0.13u
.ENDS yb_nand2_1
