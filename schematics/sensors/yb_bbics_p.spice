* yb_bbics_p: PMOS-side sleep-mode bulk built-in current sensor, the complement of
* yb_bbics_n (reasons in char/sensor/DESIGN.md). Hand-written, simulatable.
* Monitors the NWell VNW_MON. FLAG = 1 after a fault until RESET; FLAG_N = not FLAG.
* X: width factor of the latch pull-ups M6/M8. Y: width factor of the reference input M3
* against the bulk input M2 (larger Y = more sensitive).
* Internal nodes: FN = the paper's Flag_N (falls on a fault here), N1 = node1, T = tail,
* A / B = amplifier outputs, SLEEPB = not SLEEP, RESETB = not RESET.
.subckt yb_bbics_p SLEEP RESET FLAG FLAG_N VDD VSS VNW_MON VBP X=4 Y=4
* sleep inverter: the PMOS-side devices need the active-low sleep
XMS1 SLEEPB SLEEP VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMS2 SLEEPB SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
* bulk tie: long, high-ohmic, keeps the NWell at VBP while awake
XM1 VNW_MON VSS VBP VDD sg13_lv_pmos w=0.15u l=1u ng=1 m=1
* amplifier: NMOS pair (inputs near VDD), bulk input M2 against reference input M3
XM2 A VNW_MON T VSS sg13_lv_nmos w=0.6u l=2u ng=1 m=1
XM3 B VBP T VSS sg13_lv_nmos w={Y*0.15u} l=2u ng=1 m=1
* tail: long NMOS, on while awake, off in sleep
XM4 T SLEEPB VSS VSS sg13_lv_nmos w=0.15u l=12u ng=1 m=1
* mirror load: B falls when M3's current beats M2's mirrored current
XM10 A A VDD VDD sg13_lv_pmos w=2.4u l=0.3u ng=1 m=1
XM11 B A VDD VDD sg13_lv_pmos w=2.4u l=0.3u ng=1 m=1
* flag latch: cross-coupled inverters, long weak pull-downs M5/M7, pull-ups M6/M8 of X
XM5 FN N1 VSS VSS sg13_lv_nmos w=0.15u l=16u ng=1 m=1
XM6 FN N1 VDD VDD sg13_lv_pmos w={X*0.15u} l=0.13u ng=1 m=1
XM7 N1 FN VSS VSS sg13_lv_nmos w=0.15u l=16u ng=1 m=1
XM8 N1 FN VDD VDD sg13_lv_pmos w={X*0.15u} l=0.13u ng=1 m=1
* set device: the amplifier output pulls node1 up and flips the latch
XM12 N1 B VDD VDD sg13_lv_pmos w={X*0.6u} l=0.13u ng=1 m=1
* sleep transistor: ties the NWell hard to VDD in sleep
XM9 VNW_MON SLEEPB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* reset: FN back to its idle (high) level, against the weak M5 (as on the NMOS side);
* pulling N1 instead would fight M8, whose size X grows
XMR1 RESETB RESET VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMR2 RESETB RESET VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM13 FN RESETB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
* outputs from node1, the side the set device drives hard (FN follows through weak M5)
XM16 FLAG_N N1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM17 FLAG_N N1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM14 FLAG FLAG_N VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM15 FLAG FLAG_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends yb_bbics_p
