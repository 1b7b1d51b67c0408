* yb_nand2_2: Y = !(A & B), double drive: two series stacks (B at Y, A at VSS) in parallel.
.SUBCKT yb_nand2_2 A B Y VDD VSS VNW VPW
MN0 Y B n0 VPW sg13_lv_nmos W=0.74u L=0.13u
MN1 n0 A VSS VPW sg13_lv_nmos W=0.74u L=0.13u
MN2 VSS A n1 VPW sg13_lv_nmos W=0.74u L=0.13u
MN3 n1 B Y VPW sg13_lv_nmos W=0.74u L=0.13u
MP0 Y B VDD VNW sg13_lv_pmos W=1.12u L=0.13u
MP1 VDD A Y VNW sg13_lv_pmos W=1.12u L=0.13u
MP2 Y A VDD VNW sg13_lv_pmos W=1.12u L=0.13u
MP3 VDD B Y VNW sg13_lv_pmos W=1.12u L=0.13u
.ENDS yb_nand2_2
