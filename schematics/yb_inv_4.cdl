* yb_inv_4: inverter, 4 parallel fingers of the minimum NMOS and PMOS.
.SUBCKT yb_inv_4 A Y VDD VSS VNW VPW
MN1 Y A VSS VPW sg13_lv_nmos W=0.74u L=0.13u
MP1 Y A VDD VNW sg13_lv_pmos W=1.12u L=0.13u
MN2 Y A VSS VPW sg13_lv_nmos W=0.74u L=0.13u
MP2 Y A VDD VNW sg13_lv_pmos W=1.12u L=0.13u
MN3 Y A VSS VPW sg13_lv_nmos W=0.74u L=0.13u
MP3 Y A VDD VNW sg13_lv_pmos W=1.12u L=0.13u
MN4 Y A VSS VPW sg13_lv_nmos W=0.74u L=0.13u
MP4 Y A VDD VNW sg13_lv_pmos W=1.12u L=0.13u
.ENDS yb_inv_4
