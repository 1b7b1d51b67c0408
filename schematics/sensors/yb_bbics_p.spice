* yb_bbics_p: PMOS-side sleep-mode bulk built-in current sensor, the complement of
* yb_bbics_n (reasons in char/sensor/DESIGN.md). Hand-written, simulatable.
* Monitors the NWell VNW_MON. FLAG = 1 after a fault until RESET; FLAG_N = not FLAG.
* X: W(M6) = W(M8) = X*Wmin, W(M12) = 4*X*Wmin (latch and its set device).
* Y: W(M3) = Y*Wmin against W(M2) = 8*Wmin (Y = 8 balances the pair; larger Y = more
* sensitive). Wmin = 0.15 um.
* M1 and M9 sit in the monitored well (bulk = VNW_MON), so VBP may bias it either way.
* Internal nodes: FN = the paper's Flag_N (falls on a fault here), N1 = node1, T = tail,
* S2 / S3 = level-shifted bulk / reference,
* A / B = amplifier outputs, SLEEPB = not SLEEP, RESETB = not RESET.
.subckt yb_bbics_p SLEEP RESET FLAG FLAG_N VDD VSS VNW_MON VBP X=1 Y=6.4667
* sleep inverter: the PMOS-side devices need the active-low sleep
XMS1 SLEEPB SLEEP VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMS2 SLEEPB SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
* bulk tie: long, high-ohmic, keeps the NWell at VBP while awake
XM1 VNW_MON VSS VBP VNW_MON sg13_lv_pmos w=0.15u l=1u ng=1 m=1
* level shift: matched NMOS source followers move both inputs from near VDD to about
* VDD/2, where an NMOS pair with a PMOS mirror load has headroom (see DESIGN.md)
XMF2 VDD VNW_MON S2 VSS sg13_lv_nmos w=0.3u l=1u ng=1 m=1
XMF2S S2 SLEEPB VSS VSS sg13_lv_nmos w=0.15u l=16u ng=1 m=1
XMF3 VDD VBP S3 VSS sg13_lv_nmos w=0.3u l=1u ng=1 m=1
XMF3S S3 SLEEPB VSS VSS sg13_lv_nmos w=0.15u l=16u ng=1 m=1
* amplifier: NMOS pair, bulk input M2 against reference input M3
XM2 A S2 T VSS sg13_lv_nmos w=1.2u l=0.5u ng=1 m=1
XM3 B S3 T VSS sg13_lv_nmos w={Y*0.15u} l=0.5u ng=1 m=1
* tail: long NMOS, on while awake, off in sleep
XM4 T SLEEPB VSS VSS sg13_lv_nmos w=0.15u l=12u ng=1 m=1
* mirror load: B falls when M3's current beats M2's mirrored current
XM10 A A VDD VDD sg13_lv_pmos w=0.6u l=1u ng=1 m=1
XM11 B A VDD VDD sg13_lv_pmos w=0.6u l=1u ng=1 m=1
* flag latch: cross-coupled inverters, long weak pull-downs M5/M7, pull-ups M6/M8 of X
XM5 FN N1 VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1 m=1
XM6 FN N1 VDD VDD sg13_lv_pmos w={X*0.15u} l=0.13u ng=1 m=1
XM7 N1 FN VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1 m=1
XM8 N1 FN VDD VDD sg13_lv_pmos w={X*0.15u} l=0.13u ng=1 m=1
* set device: the amplifier output pulls node1 up and flips the latch
XM12 N1 B VDD VDD sg13_lv_pmos w={X*0.6u} l=0.13u ng=1 m=1
* sleep transistor: ties the NWell hard to VDD in sleep
XM9 VNW_MON SLEEPB VDD VNW_MON sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* reset acts on both latch nodes: M13 lifts FN (turning M8 off), M13B drops node1, so a
* short pulse resets although the latch's own pull-downs M5/M7 are weak
XMR1 RESETB RESET VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMR2 RESETB RESET VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM13 FN RESETB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM13B N1 RESET VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* outputs from node1, the side the set device drives hard (FN follows through weak M5)
XM16 FLAG_N N1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM17 FLAG_N N1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM14 FLAG FLAG_N VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM15 FLAG FLAG_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends yb_bbics_p
