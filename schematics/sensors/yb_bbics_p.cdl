* yb_bbics_p: PMOS-side sleep-mode bulk current sensor, LVS reference (CDL) at the design
* point of reports/sensor/design_point.json (X = 1, Y = 6.4667). Hand-written twin of
* yb_bbics_p.spice; tests/sensor/check_cdl_twin.py proves the two are the same circuit.
* Transistor names as bastos2012 Fig. 2(a) numbers them where it does (2, 5-8, 9), complemented
* for the NWell; the rest are the additions listed in char/sensor/DESIGN.md.
.SUBCKT yb_bbics_p SLEEP RESET FLAG FLAG_N VDD VSS VNW_MON VBP
MS1 SLEEPB SLEEP VDD VDD sg13_lv_pmos W=0.3u L=0.13u
MS2 SLEEPB SLEEP VSS VSS sg13_lv_nmos W=0.15u L=0.13u
M1 VNW_MON VSS VBP VNW_MON sg13_lv_pmos W=0.15u L=1u
MF2 VDD VNW_MON S2 VSS sg13_lv_nmos W=0.3u L=1u
MF2S S2 SLEEPB VSS VSS sg13_lv_nmos W=0.15u L=16u
MF3 VDD VBP S3 VSS sg13_lv_nmos W=0.3u L=1u
MF3S S3 SLEEPB VSS VSS sg13_lv_nmos W=0.15u L=16u
M2 A S2 T VSS sg13_lv_nmos W=1.2u L=0.5u
M3 B S3 T VSS sg13_lv_nmos W=0.97u L=0.5u
M4 T SLEEPB VSS VSS sg13_lv_nmos W=0.15u L=12u
M10 A A VDD VDD sg13_lv_pmos W=0.6u L=1u
M11 B A VDD VDD sg13_lv_pmos W=0.6u L=1u
M5 FN N1 VSS VSS sg13_lv_nmos W=0.15u L=4u
M6 FN N1 VDD VDD sg13_lv_pmos W=0.15u L=0.13u
M7 N1 FN VSS VSS sg13_lv_nmos W=0.15u L=4u
M8 N1 FN VDD VDD sg13_lv_pmos W=0.15u L=0.13u
M12 N1 B VDD VDD sg13_lv_pmos W=0.6u L=0.13u
M9 VNW_MON SLEEPB VDD VNW_MON sg13_lv_pmos W=1u L=0.13u
MR1 RESETB RESET VDD VDD sg13_lv_pmos W=0.3u L=0.13u
MR2 RESETB RESET VSS VSS sg13_lv_nmos W=0.15u L=0.13u
M13 FN RESETB VDD VDD sg13_lv_pmos W=0.6u L=0.13u
M13B N1 RESET VSS VSS sg13_lv_nmos W=0.3u L=0.13u
M16 FLAG_N N1 VDD VDD sg13_lv_pmos W=0.3u L=0.13u
M17 FLAG_N N1 VSS VSS sg13_lv_nmos W=0.15u L=0.13u
M14 FLAG FLAG_N VDD VDD sg13_lv_pmos W=0.3u L=0.13u
M15 FLAG FLAG_N VSS VSS sg13_lv_nmos W=0.15u L=0.13u
.ENDS yb_bbics_p
