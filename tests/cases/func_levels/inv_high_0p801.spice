* func_levels: an inverter whose high output level is 0.801 x VDD (low level 0 V).
* Ports in the order a Magic extraction of a tap context might give them.
.subckt yb_inv_1 Y VSS A VDD VPW VNW
BY Y VSS V = V(A,VSS) < 0.5*V(VDD,VSS) ? 0.801*V(VDD,VSS) : 0
RY Y VSS 1e9
.ends yb_inv_1
