* yb_mux2_1: X = S ? A1 : A0. Hand-written LVS reference (not derived from the layout).
* Sb = !S; Z = AOI22(A0, Sb, A1, S) = !X; X = !Z.
.SUBCKT yb_mux2_1 A0 A1 S X VDD VSS VNW VPW
MN0 Sb S VSS VPW sg13_lv_nmos W=0.74u L=0.13u
MN1 Z A0 k0 VPW sg13_lv_nmos W=0.74u L=0.13u
MN2 k0 Sb VSS VPW sg13_lv_nmos W=0.74u L=0.13u
MN3 Z A1 k1 VPW sg13_lv_nmos W=0.74u L=0.13u
MN4 k1 S VSS VPW sg13_lv_nmos W=0.74u L=0.13u
MN5 X Z VSS VPW sg13_lv_nmos W=0.74u L=0.13u
MP0 Sb S VDD VNW sg13_lv_pmos W=1.12u L=0.13u
MP1 q A0 VDD VNW sg13_lv_pmos W=1.12u L=0.13u
MP2 q Sb VDD VNW sg13_lv_pmos W=1.12u L=0.13u
MP3 Z A1 q VNW sg13_lv_pmos W=1.12u L=0.13u
MP4 Z S q VNW sg13_lv_pmos W=1.12u L=0.13u
MP5 X Z VDD VNW sg13_lv_pmos W=1.12u L=0.13u
.ENDS yb_mux2_1
