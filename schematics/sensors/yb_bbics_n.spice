* yb_bbics_n: NMOS-side sleep-mode bulk built-in current sensor (after bastos2012 Fig. 2(a),
* reconstructed for SG13G2; reasons in char/sensor/DESIGN.md). Hand-written, simulatable.
* Monitors the isolated p-well VPW_MON. FLAG = 1 after a fault until RESET; FLAG_N = not FLAG.
* X: width factor of the latch pull-downs M6/M8. Y: width factor of the reference input M3
* against the bulk input M2 (sets the trip offset: larger Y = more sensitive).
* Internal nodes: FN = the paper's Flag_N (rises on a fault), N1 = the paper's node1,
* T = amplifier tail, A / B = amplifier outputs.
.subckt yb_bbics_n SLEEP RESET FLAG FLAG_N VDD VSS VPW_MON VBN X=4 Y=4
* bulk tie: long, high-ohmic, keeps the well at VBN while awake
XM1 VPW_MON VDD VBN VSS sg13_lv_nmos w=0.15u l=3u ng=1 m=1
* amplifier: PMOS pair (inputs near 0 V), bulk input M2 against reference input M3
XM2 A VPW_MON T VDD sg13_lv_pmos w=1.2u l=0.5u ng=1 m=1
XM3 B VBN T VDD sg13_lv_pmos w={Y*0.15u} l=0.5u ng=1 m=1
* tail: long PMOS, on while awake, off in sleep (the bias goes with the sleep transistor)
XM4 T SLEEP VDD VDD sg13_lv_pmos w=0.15u l=4u ng=1 m=1
* mirror load: B rises when M3's current beats M2's mirrored current
XM10 A A VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 m=1
XM11 B A VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 m=1
* flag latch: two cross-coupled inverters, long weak pull-ups M5/M7, pull-downs M6/M8 of X
XM5 FN N1 VDD VDD sg13_lv_pmos w=0.15u l=4u ng=1 m=1
XM6 FN N1 VSS VSS sg13_lv_nmos w={X*0.15u} l=0.13u ng=1 m=1
XM7 N1 FN VDD VDD sg13_lv_pmos w=0.15u l=4u ng=1 m=1
XM8 N1 FN VSS VSS sg13_lv_nmos w={X*0.15u} l=0.13u ng=1 m=1
* set device: the amplifier output pulls node1 down and flips the latch
XM12 N1 B VSS VSS sg13_lv_nmos w={X*0.3u} l=0.13u ng=1 m=1
* sleep transistor: ties the well hard to ground in sleep
XM9 VPW_MON SLEEP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
* reset
XM13 FN RESET VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* outputs from node1, the side the set device drives hard (FN follows through weak M5)
XM14 FLAG N1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM15 FLAG N1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM16 FLAG_N FLAG VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM17 FLAG_N FLAG VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends yb_bbics_n
