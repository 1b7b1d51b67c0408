* func_levels: a D flip-flop whose high output level is 0.801 x VDD (low level 0 V).
* Ports in the order a Magic extraction of a tap context might give them.
.include dff_core.spice
.subckt yb_dffq_1 Q VSS CLK VPW D VDD VNW
Xcore state VSS CLK D VDD yb_level_dff_core
BQ Q VSS V = V(state,VSS) > 0.5*V(VDD,VSS) ? 0.801*V(VDD,VSS) : 0
RQ Q VSS 1e9
.ends yb_dffq_1
