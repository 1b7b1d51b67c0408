* yb_xnor2_1: Y = !(A ^ B). Hand-written LVS reference (not derived from the layout).
* n1 = NAND(A,B); Y = OAI21(A, B, n1). The NAND's series NMOS chain hangs from the OAI's
* internal node p (low whenever A or B is high, so whenever n1 must fall).
.SUBCKT yb_xnor2_1 A B Y VDD VSS VNW VPW
MN0 p A VSS VPW sg13_lv_nmos W=0.74u L=0.13u
MN1 p B VSS VPW sg13_lv_nmos W=0.74u L=0.13u
MN2 m A p VPW sg13_lv_nmos W=0.74u L=0.13u
MN3 n1 B m VPW sg13_lv_nmos W=0.74u L=0.13u
MN4 Y n1 p VPW sg13_lv_nmos W=0.74u L=0.13u
MP0 n1 A VDD VNW sg13_lv_pmos W=1.12u L=0.13u
MP1 n1 B VDD VNW sg13_lv_pmos W=1.12u L=0.13u
MP2 Y A k VNW sg13_lv_pmos W=1.12u L=0.13u
MP3 k B VDD VNW sg13_lv_pmos W=1.12u L=0.13u
MP4 Y n1 VDD VNW sg13_lv_pmos W=1.12u L=0.13u
.ENDS yb_xnor2_1
