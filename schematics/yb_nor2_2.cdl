* yb_nor2_2: Y = !(A | B), double drive: two series PMOS stacks (B at Y, A at VDD) in parallel.
.SUBCKT yb_nor2_2 A B Y VDD VSS VNW VPW
MN0 Y B VSS VPW sg13_lv_nmos W=0.74u L=0.13u
MN1 VSS A Y VPW sg13_lv_nmos W=0.74u L=0.13u
MN2 Y A VSS VPW sg13_lv_nmos W=0.74u L=0.13u
MN3 VSS B Y VPW sg13_lv_nmos W=0.74u L=0.13u
MP0 Y B p0 VNW sg13_lv_pmos W=1.12u L=0.13u
MP1 p0 A VDD VNW sg13_lv_pmos W=1.12u L=0.13u
MP2 VDD A p1 VNW sg13_lv_pmos W=1.12u L=0.13u
MP3 p1 B Y VNW sg13_lv_pmos W=1.12u L=0.13u
.ENDS yb_nor2_2
