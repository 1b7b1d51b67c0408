* yb_monitored: the isolated-NMOS monitored block. The ten chains of yb_chains_iso, their
* isolated p-well VPW watched by the NMOS-side sensor yb_bbics_n (VPW_MON) and their NWell VNW
* (NWell, ring and nBuLay) by the PMOS-side sensor yb_bbics_p (VNW_MON). VPW and VNW are nets
* of their own, inside the block: no pin, so no pad loads the wells; the pads bias them
* through the sensors' ties from VBN / VBP. SLEEP and RESET are shared by both sensors;
* each sensor's FLAG is a pin (FLAG_N_SIDE, FLAG_P_SIDE), its FLAG_N stays inside.
* Hand-written LVS reference (not derived from the layout).
.INCLUDE yb_chains_iso.cdl
.INCLUDE ../sensors/yb_bbics_n.cdl
.INCLUDE ../sensors/yb_bbics_p.cdl
.SUBCKT yb_monitored IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 IN9
+ OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 OUT9 VDD VSS
+ SLEEP RESET VBN VBP FLAG_N_SIDE FLAG_P_SIDE
XCH IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 IN9
+ OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 OUT9 VDD VSS VNW VPW yb_chains_iso
XSN SLEEP RESET FLAG_N_SIDE FLAGB_N VDD VSS VPW VBN yb_bbics_n
XSP SLEEP RESET FLAG_P_SIDE FLAGB_P VDD VSS VNW VBP yb_bbics_p
.ENDS yb_monitored
