* yb_aoi21_1: Y = !((A1 & A2) | B1). Hand-written LVS reference (not derived from the layout).
* A1 drives the NMOS at Y, A2 the NMOS at VSS.
.SUBCKT yb_aoi21_1 A1 A2 B1 Y VDD VSS VNW VPW
MN0 Y A1 n VPW sg13_lv_nmos W=0.74u L=0.13u
MN1 n A2 VSS VPW sg13_lv_nmos W=0.74u L=0.13u
MN2 Y B1 VSS VPW sg13_lv_nmos W=0.74u L=0.13u
MP0 p A1 VDD VNW sg13_lv_pmos W=1.12u L=0.13u
MP1 p A2 VDD VNW sg13_lv_pmos W=1.12u L=0.13u
MP2 Y B1 p VNW sg13_lv_pmos W=1.12u L=0.13u
.ENDS yb_aoi21_1
