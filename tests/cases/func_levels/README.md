# func_levels: the functional checks' logic levels at their limits (issue 32)

The functional checks read an output as 1 above 0.8 x VDD and as 0 below 0.2 x VDD
(char/logic_levels.py). These netlists put one output level of a behavioural cell just inside or
just outside a limit, the other level at its rail: an inverter for the combinational check
(char/func_check.py, against models/yb_inv_1.v) and a positive-edge D flip-flop
(`dff_core.spice`: ideal switches into capacitors, the master open while CLK is low, the slave
while it is high) for the sequential check (char/seq_func_check.py, against
models/yb_dffq_1.v, Q sampled three times a cycle). 0.001 x VDD is 1.2 mV at tt and 1.08 mV at
ss; the 0.01 x VDD flip-flops are the sequential twins of the issue's own case
(tests/fixtures/c-r1-func-levels). flow/gate_func_levels.py runs each row at tt and at ss and
reads the table below for the level and the verdict.

| netlist | output level | expected |
|---|---|---|
| inv_high_0p801.spice | high = 0.801 x VDD | pass |
| inv_high_0p799.spice | high = 0.799 x VDD | fail (exit 1) |
| inv_low_0p199.spice | low = 0.199 x VDD | pass |
| inv_low_0p201.spice | low = 0.201 x VDD | fail (exit 1) |
| dffq_high_0p801.spice | high = 0.801 x VDD | pass |
| dffq_high_0p799.spice | high = 0.799 x VDD | fail (exit 1) |
| dffq_low_0p199.spice | low = 0.199 x VDD | pass |
| dffq_low_0p201.spice | low = 0.201 x VDD | fail (exit 1) |
| dffq_high_0p81.spice | high = 0.81 x VDD | pass |
| dffq_high_0p79.spice | high = 0.79 x VDD | fail (exit 1) |
| dffq_low_0p19.spice | low = 0.19 x VDD | pass |
| dffq_low_0p21.spice | low = 0.21 x VDD | fail (exit 1) |
