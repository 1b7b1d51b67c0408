* yb_decap_8: 6 NMOS gate capacitors (gate VDD, source/drain VSS); the PMOS under the same gates have every terminal on VDD.
.SUBCKT yb_decap_8 VDD VSS VNW VPW
MN0 VSS VDD VSS VPW sg13_lv_nmos W=4.44u L=0.13u
MP0 VDD VDD VDD VNW sg13_lv_pmos W=6.72u L=0.13u
.ENDS yb_decap_8
