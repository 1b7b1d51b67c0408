* yb_buf_2: X = A. Minimum inverter (A -> n) driving a 2-finger inverter (n -> X).
.SUBCKT yb_buf_2 A X VDD VSS VNW VPW
MN0 n A VSS VPW sg13_lv_nmos W=0.74u L=0.13u
MP0 n A VDD VNW sg13_lv_pmos W=1.12u L=0.13u
MN1 X n VSS VPW sg13_lv_nmos W=0.74u L=0.13u
MP1 X n VDD VNW sg13_lv_pmos W=1.12u L=0.13u
MN2 X n VSS VPW sg13_lv_nmos W=0.74u L=0.13u
MP2 X n VDD VNW sg13_lv_pmos W=1.12u L=0.13u
.ENDS yb_buf_2
