* func_levels: a D flip-flop whose low output level is 0.199 x VDD (high level VDD).
* Ports in the order a Magic extraction of a tap context might give them.
.include dff_core.spice
.subckt yb_dffq_1 Q VSS CLK VPW D VDD VNW
Xcore state VSS CLK D VDD yb_level_dff_core
BQ Q VSS V = V(state,VSS) > 0.5*V(VDD,VSS) ? V(VDD,VSS) : 0.199*V(VDD,VSS)
RQ Q VSS 1e9
.ends yb_dffq_1
