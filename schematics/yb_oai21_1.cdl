* yb_oai21_1: Y = !((A1 | A2) & B1). Hand-written LVS reference (not derived from the layout).
* A1 drives the PMOS at Y, A2 the PMOS at VDD.
.SUBCKT yb_oai21_1 A1 A2 B1 Y VDD VSS VNW VPW
MN0 n A1 VSS VPW sg13_lv_nmos W=0.74u L=0.13u
MN1 n A2 VSS VPW sg13_lv_nmos W=0.74u L=0.13u
MN2 Y B1 n VPW sg13_lv_nmos W=0.74u L=0.13u
MP0 Y A1 m VNW sg13_lv_pmos W=1.12u L=0.13u
MP1 m A2 VDD VNW sg13_lv_pmos W=1.12u L=0.13u
MP2 Y B1 VDD VNW sg13_lv_pmos W=1.12u L=0.13u
.ENDS yb_oai21_1
