# Figures and features not yet met

One row per figure or feature that the project promises (README, reports, the statement of work)
but does not meet yet. CI prints this list after its summary line; `make release` refuses while
it holds a row. A row leaves only when the figure is measured as met, in the place named.

| what | target | measured now | where measured |
|---|---|---|---|
| chip top: die, pad ring, our own seal ring, bond pads, bulk-bias pads | a chip GDS clean in the kit's DRC and LVS | none drawn | (issue 11) |
| antenna data in the LEF | ANTENNAGATEAREA / ANTENNADIFFAREA on every signal pin of lib/yabis.lef | none | lib/yabis.lef |
| CI time on 2 cores | `bash .ci/run` on a clean clone pinned to 2 cores under 60 min | 148.8 min on 2026-12-19 (661 checks: make all 43.8, checks 105.0 min; tree 9f57742, issue 44, on a machine about 1.5 times slower check by check: block/routed 977 s, indep/liberty ff 1402 s; issue 44 adds 8 checks, 51 check-s, and xor/kit_cells now takes 43 s) and 95.0 min on 2026-12-18 (653 checks: make all 29.1, checks 65.9 min; tree 32eea97, issue 43, which adds the abutment array of opposite orientations and its two planted runs, 280 check-s) and 96.5 min on 2026-12-18 (647 checks: make all 30.1, checks 66.4 min; tree cbbeb13, issue 42, whose independent check simulates every table point: indep/liberty ff 947, tt 856, ss 792 s, 2596 check-s against 659) and 83.3 min on 2026-12-18 (641 checks: make all 30.9, checks 52.3 min; tree 2db56f9, issue 41; block/routed 627 s) and 77.3 min on 2026-12-18 (636 checks: make all 28.8, checks 48.5 min; tree b86320e, issue 40) on machines slower than issue 32's (block/routed 497 s against 265 s); 49.5 min on 2026-12-18 (626 checks: make all 18.0, checks 31.6 min; tree 8b07b33, issue 32) and 48.8 min on 2026-12-17 (590 checks: make all 18.3, checks 30.5 min; tree d27efae, issue 31), on machines faster than issue 30's (block/routed 265 and 261 s against 727 s): met on this machine, not on the one before, so the row stays; 115.4 min on 2026-12-17 (580 checks: make all 41.1, checks 74.3 min; tree 4619dff, issue 30) on a machine about 1.6-2 times slower check by check than the one of issue 29's runs, where issue 30's additions take about 2 min; 59.2 min (571 checks: make all 21.5, checks 37.7 min; tree e8e7728) and 74.5 min (573 checks: make all 24.3, checks 50.0 min; tree e15ffad, every check about a third slower) on 2026-12-17 with issue 29's case rows; 66.1 min before the independent check's points were cut (issue 28), 54.0 and 57.4 min before that | README stage table (issue 14) |
| sensors at the slow library's supply | the calibrated fault (50 % of VDD at the victim) latches FLAG_N_SIDE and FLAG_P_SIDE at ss 1.08 V, -40/27/125 C (issue 29) | missed on both sides at all three temperatures and at 1.14 V (well step 38.8-44.4 mV; rows 1-8); latched at ss 1.2 V and tt 1.08 V (rows 9-11). Resizing on copies of the extracted block (char/sensor/DESIGN.md): at the drawn X the P side latches row 8 from Y = 7.0 but false-flags at tt 125 C from Y = 7.3, the N side latches row 2 from Y = 7.8 and false-flags from Y = 7.97: windows of 2-4 %, not taken; N at X = 7 latches row 2 from Y = 6.9, not carried through; P at X = 2 has its two edges between Y = 6.0 and 6.5 | `reports/sensor/slow_supply.csv`, `sensor/case/c-r1-sensor-slow-supply/*` |
| double-access sensor (champeix2016) | drawn, DRC/LVS clean, extracted bench | not started | (issue 19) |
