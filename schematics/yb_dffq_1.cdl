* yb_dffq_1: positive-edge D flip-flop, Q = D at CLK rise. Hand-written LVS reference.
* cn = !CLK, cp = !cn. Master: transmission gate D->m (on while CLK=0), mb = !m,
* clocked inverter mb->m (on while CLK=1). Slave: clocked inverter mb->s (CLK=1),
* sb = !s, clocked inverter sb->s (CLK=0). Q = !sb.
.SUBCKT yb_dffq_1 CLK D Q VDD VSS VNW VPW
* clock inverters
MN0 cn CLK VSS VPW sg13_lv_nmos W=0.74u L=0.13u
MP0 cn CLK VDD VNW sg13_lv_pmos W=1.12u L=0.13u
MN1 cp cn VSS VPW sg13_lv_nmos W=0.74u L=0.13u
MP1 cp cn VDD VNW sg13_lv_pmos W=1.12u L=0.13u
* master input transmission gate
MN2 m cn D VPW sg13_lv_nmos W=0.74u L=0.13u
MP2 m cp D VNW sg13_lv_pmos W=1.12u L=0.13u
* master feedback: m <- !mb while CLK=1
MN3 m mb fmn VPW sg13_lv_nmos W=0.74u L=0.13u
MN4 fmn cp VSS VPW sg13_lv_nmos W=0.74u L=0.13u
MP3 m mb fmp VNW sg13_lv_pmos W=1.12u L=0.13u
MP4 fmp cn VDD VNW sg13_lv_pmos W=1.12u L=0.13u
* master forward inverter
MN5 mb m VSS VPW sg13_lv_nmos W=0.74u L=0.13u
MP5 mb m VDD VNW sg13_lv_pmos W=1.12u L=0.13u
* slave input: s <- !mb while CLK=1
MN6 sln cp VSS VPW sg13_lv_nmos W=0.74u L=0.13u
MN7 s mb sln VPW sg13_lv_nmos W=0.74u L=0.13u
MP6 slp cn VDD VNW sg13_lv_pmos W=1.12u L=0.13u
MP7 s mb slp VNW sg13_lv_pmos W=1.12u L=0.13u
* slave feedback: s <- !sb while CLK=0
MN8 s cn fsn VPW sg13_lv_nmos W=0.74u L=0.13u
MN9 fsn sb VSS VPW sg13_lv_nmos W=0.74u L=0.13u
MP8 s cp fsp VNW sg13_lv_pmos W=1.12u L=0.13u
MP9 fsp sb VDD VNW sg13_lv_pmos W=1.12u L=0.13u
* slave forward inverter and output inverter
MN10 sb s VSS VPW sg13_lv_nmos W=0.74u L=0.13u
MP10 sb s VDD VNW sg13_lv_pmos W=1.12u L=0.13u
MN11 Q sb VSS VPW sg13_lv_nmos W=0.74u L=0.13u
MP11 Q sb VDD VNW sg13_lv_pmos W=1.12u L=0.13u
.ENDS yb_dffq_1
