* yb_chains_plain: the plain reference copy, the same ten chains on ordinary wells:
* NWell tied to VDD, p-well (the substrate) tied to VSS. Taps hold no devices.
.INCLUDE yb_chain10.cdl
.SUBCKT yb_chains_plain IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 IN9
+ OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 OUT9 VDD VSS
XC0 IN0 OUT0 VDD VSS VDD VSS yb_chain10
XC1 IN1 OUT1 VDD VSS VDD VSS yb_chain10
XC2 IN2 OUT2 VDD VSS VDD VSS yb_chain10
XC3 IN3 OUT3 VDD VSS VDD VSS yb_chain10
XC4 IN4 OUT4 VDD VSS VDD VSS yb_chain10
XC5 IN5 OUT5 VDD VSS VDD VSS yb_chain10
XC6 IN6 OUT6 VDD VSS VDD VSS yb_chain10
XC7 IN7 OUT7 VDD VSS VDD VSS yb_chain10
XC8 IN8 OUT8 VDD VSS VDD VSS yb_chain10
XC9 IN9 OUT9 VDD VSS VDD VSS yb_chain10
.ENDS yb_chains_plain
