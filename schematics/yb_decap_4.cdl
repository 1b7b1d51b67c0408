* yb_decap_4: 2 NMOS gate capacitors (gate VDD, source/drain VSS); the PMOS under the same gates have every terminal on VDD.
.SUBCKT yb_decap_4 VDD VSS VNW VPW
MN0 VSS VDD VSS VPW sg13_lv_nmos W=1.48u L=0.13u
MP0 VDD VDD VDD VNW sg13_lv_pmos W=2.24u L=0.13u
.ENDS yb_decap_4
