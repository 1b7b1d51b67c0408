* A behavioural positive-edge D flip-flop core for the sequential check's level cases: a
* master sample-and-hold open while CLK is low, a slave open while CLK is high (ideal
* switches into 10 fF), so S holds D of the last rising edge. The case files put an output
* stage of a chosen level on S.
.subckt yb_level_dff_core S VSS CLK D VDD
.model yb_level_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12
Bclk_low clk_low VSS V = V(CLK,VSS) < 0.5*V(VDD,VSS) ? 1 : 0
Bclk_high clk_high VSS V = V(CLK,VSS) > 0.5*V(VDD,VSS) ? 1 : 0
Smaster D master clk_low VSS yb_level_switch
Cmaster master VSS 10f
Bmaster_out master_out VSS V = V(master,VSS)
Sslave master_out S clk_high VSS yb_level_switch
Cslave S VSS 10f
.ends yb_level_dff_core
