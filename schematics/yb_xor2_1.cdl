* yb_xor2_1: X = A ^ B. Hand-written LVS reference (not derived from the layout).
* n1 = NOR(A,B); X = AOI21(A, B, n1). The NOR's series PMOS chain hangs from the AOI's
* internal node p (high whenever A or B is low, so whenever n1 must rise).
.SUBCKT yb_xor2_1 A B X VDD VSS VNW VPW
MN0 n1 A VSS VPW sg13_lv_nmos W=0.74u L=0.13u
MN1 n1 B VSS VPW sg13_lv_nmos W=0.74u L=0.13u
MN2 X A k VPW sg13_lv_nmos W=0.74u L=0.13u
MN3 k B VSS VPW sg13_lv_nmos W=0.74u L=0.13u
MN4 X n1 VSS VPW sg13_lv_nmos W=0.74u L=0.13u
MP0 p A VDD VNW sg13_lv_pmos W=1.12u L=0.13u
MP1 p B VDD VNW sg13_lv_pmos W=1.12u L=0.13u
MP2 m A p VNW sg13_lv_pmos W=1.12u L=0.13u
MP3 n1 B m VNW sg13_lv_pmos W=1.12u L=0.13u
MP4 X n1 p VNW sg13_lv_pmos W=1.12u L=0.13u
.ENDS yb_xor2_1
