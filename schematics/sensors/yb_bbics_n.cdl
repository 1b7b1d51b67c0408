* yb_bbics_n: NMOS-side sleep-mode bulk current sensor, LVS reference (CDL) at the design
* point of reports/sensor/design_point.json (X = 4, Y = 6.8). Hand-written twin of
* yb_bbics_n.spice (the simulated, parameterised schematic); tests/sensor/check_cdl_twin.py
* proves the two are the same circuit. Transistor names as bastos2012 Fig. 2(a) numbers them
* where the paper gives them (2 bulk input, 5-8 flag latch, 9 sleep); the rest (1 tie,
* amplifier, set, reset, outputs) are the additions listed in char/sensor/DESIGN.md.
.SUBCKT yb_bbics_n SLEEP RESET FLAG FLAG_N VDD VSS VPW_MON VBN
M1 VPW_MON VDD VBN VPW_MON sg13_lv_nmos W=0.15u L=3u
M2 A VPW_MON T VDD sg13_lv_pmos W=1.2u L=0.5u
M3 B VBN T VDD sg13_lv_pmos W=1.02u L=0.5u
M4 T SLEEP VDD VDD sg13_lv_pmos W=0.15u L=4u
M10 A A VSS VSS sg13_lv_nmos W=0.3u L=1u
M11 B A VSS VSS sg13_lv_nmos W=0.3u L=1u
M5 FN N1 VDD VDD sg13_lv_pmos W=0.15u L=4u
M6 FN N1 VSS VSS sg13_lv_nmos W=0.6u L=0.13u
M7 N1 FN VDD VDD sg13_lv_pmos W=0.15u L=4u
M8 N1 FN VSS VSS sg13_lv_nmos W=0.6u L=0.13u
M12 N1 B VSS VSS sg13_lv_nmos W=1.2u L=0.13u
M9 VPW_MON SLEEP VSS VPW_MON sg13_lv_nmos W=1u L=0.13u
MR1 RESETB RESET VDD VDD sg13_lv_pmos W=0.3u L=0.13u
MR2 RESETB RESET VSS VSS sg13_lv_nmos W=0.15u L=0.13u
M13 FN RESET VSS VSS sg13_lv_nmos W=0.3u L=0.13u
M13B N1 RESETB VDD VDD sg13_lv_pmos W=0.6u L=0.13u
M14 FLAG N1 VDD VDD sg13_lv_pmos W=0.3u L=0.13u
M15 FLAG N1 VSS VSS sg13_lv_nmos W=0.15u L=0.13u
M16 FLAG_N FLAG VDD VDD sg13_lv_pmos W=0.3u L=0.13u
M17 FLAG_N FLAG VSS VSS sg13_lv_nmos W=0.15u L=0.13u
.ENDS yb_bbics_n
