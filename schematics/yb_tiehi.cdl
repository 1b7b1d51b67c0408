* yb_tiehi: HI = 1. NMOS diode holds n low, PMOS on n pulls HI up.
.SUBCKT yb_tiehi HI VDD VSS VNW VPW
MN0 n n VSS VPW sg13_lv_nmos W=0.74u L=0.13u
MP0 HI n VDD VNW sg13_lv_pmos W=1.12u L=0.13u
.ENDS yb_tiehi
