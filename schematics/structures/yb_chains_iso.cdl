* yb_chains_iso: the isolated-NMOS reference block, ten chains of ten yb_inv_1.
* The NMOS bodies sit in an isolated p-well (nBuLay under an NWell ring): VPW is its own net,
* not VSS, and VNW (NWell, ring, nBuLay) is its own net, not VDD. The substrate around the
* block is tied to VSS by a tie ring (no devices). Taps hold no devices and are left out.
* Not yet here: the NMOS/PMOS-side sensors, SLEEP, RESET, FLAG (issue 5, later step).
.INCLUDE yb_chain10.cdl
.SUBCKT yb_chains_iso IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 IN9
+ OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 OUT9 VDD VSS VNW VPW
XC0 IN0 OUT0 VDD VSS VNW VPW yb_chain10
XC1 IN1 OUT1 VDD VSS VNW VPW yb_chain10
XC2 IN2 OUT2 VDD VSS VNW VPW yb_chain10
XC3 IN3 OUT3 VDD VSS VNW VPW yb_chain10
XC4 IN4 OUT4 VDD VSS VNW VPW yb_chain10
XC5 IN5 OUT5 VDD VSS VNW VPW yb_chain10
XC6 IN6 OUT6 VDD VSS VNW VPW yb_chain10
XC7 IN7 OUT7 VDD VSS VNW VPW yb_chain10
XC8 IN8 OUT8 VDD VSS VNW VPW yb_chain10
XC9 IN9 OUT9 VDD VSS VNW VPW yb_chain10
.ENDS yb_chains_iso
