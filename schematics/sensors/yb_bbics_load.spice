* yb_bbics_load: the monitored block of the sensor benches (bastos2012 sec. 5 reference
* circuit): 10 chains of 10 minimum inverters. Hand-written; the extracted layout replaces it
* later, so benches take this file as a parameter and connect it by port name.
* Ports: IN0..IN9 chain inputs; C0N1 / C0N2 outputs of stage 1 / 2 of chain 0 (the fault
* victims: with IN0 low, stage 1's NMOS and stage 2's PMOS are off); VPW = isolated p-well
* of all 100 NMOS; VNW = NWell of all 100 PMOS; VISO = NWell ring + nBuLay of the isolated
* p-well; VSUB = p-substrate.

.subckt yb_bbics_chain10 IN OUT N1 N2 VDD VSS VPW VNW
XMN1 N1 IN VSS VPW sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP1 N1 IN VDD VNW sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN2 N2 N1 VSS VPW sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP2 N2 N1 VDD VNW sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN3 N3 N2 VSS VPW sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP3 N3 N2 VDD VNW sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN4 N4 N3 VSS VPW sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP4 N4 N3 VDD VNW sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN5 N5 N4 VSS VPW sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP5 N5 N4 VDD VNW sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN6 N6 N5 VSS VPW sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP6 N6 N5 VDD VNW sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN7 N7 N6 VSS VPW sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP7 N7 N6 VDD VNW sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN8 N8 N7 VSS VPW sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP8 N8 N7 VDD VNW sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN9 N9 N8 VSS VPW sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP9 N9 N8 VDD VNW sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN10 OUT N9 VSS VPW sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP10 OUT N9 VDD VNW sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends yb_bbics_chain10

.subckt yb_bbics_load IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 IN9 C0N1 C0N2 VDD VSS VPW VNW VISO VSUB
XC0 IN0 OUT0 C0N1 C0N2 VDD VSS VPW VNW yb_bbics_chain10
XC1 IN1 OUT1 C1N1 C1N2 VDD VSS VPW VNW yb_bbics_chain10
XC2 IN2 OUT2 C2N1 C2N2 VDD VSS VPW VNW yb_bbics_chain10
XC3 IN3 OUT3 C3N1 C3N2 VDD VSS VPW VNW yb_bbics_chain10
XC4 IN4 OUT4 C4N1 C4N2 VDD VSS VPW VNW yb_bbics_chain10
XC5 IN5 OUT5 C5N1 C5N2 VDD VSS VPW VNW yb_bbics_chain10
XC6 IN6 OUT6 C6N1 C6N2 VDD VSS VPW VNW yb_bbics_chain10
XC7 IN7 OUT7 C7N1 C7N2 VDD VSS VPW VNW yb_bbics_chain10
XC8 IN8 OUT8 C8N1 C8N2 VDD VSS VPW VNW yb_bbics_chain10
XC9 IN9 OUT9 C9N1 C9N2 VDD VSS VPW VNW yb_bbics_chain10
* Well junctions. Isolated p-well over nBuLay: a linear 200 fF (the kit's isolbox gives
* 190-205 fF for 16.5 x 20 um, -40..125 C, but with the well held through a resistance
* ngspice's operating point falls on a false solution near -8.5 V; see char/sensor/DESIGN.md).
* PMOS NWell to substrate: the kit's ddnwpsub diode (converges; about 43 fF for 16.5 x 20 um).
CISO VPW VISO 200f
XNWD VNW VSUB ddnwpsub w=16.5u l=20u
.ends yb_bbics_load
