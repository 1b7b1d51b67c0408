* yb_tielo: LO = 0. PMOS diode holds n high, NMOS on n pulls LO down.
.SUBCKT yb_tielo LO VDD VSS VNW VPW
MP0 n n VDD VNW sg13_lv_pmos W=1.12u L=0.13u
MN0 LO n VSS VPW sg13_lv_nmos W=0.74u L=0.13u
.ENDS yb_tielo
