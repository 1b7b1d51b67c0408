* yb_bbics_n: NMOS-side sleep-mode bulk built-in current sensor (after bastos2012 Fig. 2(a),
* reconstructed for SG13G2; reasons in char/sensor/DESIGN.md). Hand-written, simulatable.
* Monitors the isolated p-well VPW_MON. FLAG = 1 after a fault until RESET; FLAG_N = not FLAG.
* X: W(M6) = W(M8) = X*Wmin, W(M12) = 2*X*Wmin (latch and its set device).
* Y: W(M3) = Y*Wmin against W(M2) = 8*Wmin; Y sets the trip offset (Y = 8 balances the pair;
* larger Y = more sensitive). Wmin = 0.15 um.
* M1 and M9 sit in the monitored well (bulk = VPW_MON), so VBN may bias it either way.
* Internal nodes: FN = the paper's Flag_N (rises on a fault), N1 = the paper's node1,
* T = amplifier tail, A / B = amplifier outputs, RESETB = not RESET.
.subckt yb_bbics_n SLEEP RESET FLAG FLAG_N VDD VSS VPW_MON VBN X=4 Y=6.8
* bulk tie: long, high-ohmic, keeps the well at VBN while awake
XM1 VPW_MON VDD VBN VPW_MON sg13_lv_nmos w=0.15u l=3u ng=1 m=1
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
XM9 VPW_MON SLEEP VSS VPW_MON sg13_lv_nmos w=1u l=0.13u ng=1 m=1
* reset acts on both latch nodes: M13 drops FN (turning M8 off), M13B lifts node1, so a
* short pulse resets although the latch's own pull-ups M5/M7 are weak
XMR1 RESETB RESET VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMR2 RESETB RESET VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM13 FN RESET VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM13B N1 RESETB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
* outputs from node1, the side the set device drives hard (FN follows through weak M5)
XM14 FLAG N1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM15 FLAG N1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM16 FLAG_N FLAG VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM17 FLAG_N FLAG VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends yb_bbics_n
