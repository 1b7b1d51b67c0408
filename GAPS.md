# Figures and features not yet met

One row per figure or feature that the project promises (README, reports, the statement of work)
but does not meet yet. CI prints this list after its summary line; `make release` refuses while
it holds a row. A row leaves only when the figure is measured as met, in the place named.

| what | target | measured now | where measured |
|---|---|---|---|
| chip top: die, pad ring, our own seal ring, bond pads, bulk-bias pads | a chip GDS clean in the kit's DRC and LVS | none drawn | (issue 11) |
| antenna data in the LEF | ANTENNAGATEAREA / ANTENNADIFFAREA on every signal pin of lib/yabis.lef | none | lib/yabis.lef |
| CI time on 2 cores | `bash .ci/run` on a clean clone pinned to 2 cores under 60 min | 66.1 min (555 checks: make all about 26, checks about 40 min) on 2026-12-17 with issue 28's independent Liberty check (tree 1fed9c4); 54.0 and 57.4 min (545 checks) before it. Its points were cut from nine to four per arc afterwards, about 3.5 check-min less; not measured pinned yet | README stage table (issue 14) |
| double-access sensor (champeix2016) | drawn, DRC/LVS clean, extracted bench | not started | (issue 19) |
