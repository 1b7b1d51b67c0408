* func_levels: an inverter whose low output level is 0.199 x VDD (high level VDD).
* Ports in the order a Magic extraction of a tap context might give them.
.subckt yb_inv_1 Y VSS A VDD VPW VNW
BY Y VSS V = V(A,VSS) < 0.5*V(VDD,VSS) ? V(VDD,VSS) : 0.199*V(VDD,VSS)
RY Y VSS 1e9
.ends yb_inv_1
