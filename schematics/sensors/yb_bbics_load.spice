* yb_bbics_load: the monitored block of the sensor benches (bastos2012 sec. 5 reference
* circuit): 10 chains of 10 minimum inverters. Hand-written; the extracted layout replaces it
* later, so benches take this file as a parameter and connect it by port name.
* Ports: IN0..IN9 chain inputs; C0N1 / C0N2 outputs of stage 1 / 2 of chain 0 (the fault
* victims: with IN0 low, stage 1's NMOS and stage 2's PMOS are off); VPW = isolated p-well
* of all 100 NMOS; VNW = NWell of all 100 PMOS, which in the layout (yb_chains_iso) is one
* net with the NWell ring and the nBuLay under the isolated p-well; VSUB = p-substrate.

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

.subckt yb_bbics_load IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 IN9 C0N1 C0N2 VDD VSS VPW VNW VSUB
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
* Well junctions as the layout has them (build/gds/yb_monitored.gds measured by
* char/well_junctions.py, same numbers and method as the extracted bench char/monitored_sim.py):
* - the chains' isolated p-well (nBuLay AND NOT NWell of yb_chains_iso: 402.95 um^2,
*   273.16 um) to its NWell ring + nBuLay = VNW: the kit's dpwdnw coefficients (diodes.lib
*   dincaparea_mod) at 1.2 V reverse bias as a linear capacitor, 365.5 fF (the full isolbox
*   diode sends ngspice's operating point to a false solution with the well held through
*   the sensor's tie, char/sensor/DESIGN.md);
* - the NMOS sensor's own isolated p-well (M1/M9 on VPW, 13.68 um^2, 17.68 um) to its ring
*   at VDD: 15.06 fF the same way;
* - VNW to the substrate: the kit's ddnwpsub over the chains' nBuLay (22.28 x 42.8 um) and
*   over the PMOS sensor's monitored NWell island (4.84 x 2.79 um).
* The sensors' own wells are here because neither their schematics nor Magic's extraction
* carry well diodes. Until 2026-12-16 this model had a 16.5 x 20 um NWell (~43 fF) and the
* p-well as 200 fF to a separate VISO: the calibrated PMOS-side pulse then moved VNW far
* more than in the layout, and the PMOS sensor missed it at ss in the extracted block.
CJPW_CHAINS VPW VNW 365.5f
CJPW_SENSOR VPW VDD 15.06f
XJNW_CHAINS VNW VSUB ddnwpsub w=22.28u l=42.8u
XJNW_ISLAND VNW VSUB ddnwpsub w=4.84u l=2.79u
.ends yb_bbics_load
