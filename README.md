# YABIS — a tapless cell library and bulk-sensor test chip for IHP SG13G2

YABIS generates, from C++17 source, the layouts of a bulk built-in current sensor (BBICS) test
chip on the IHP SG13G2 130 nm open process kit, at 1.2 V on `sg13_lv` devices: tapless row cells
with VNW/VPW bulk pins and tap cells, then (next issues) the NMOS/PMOS sleep-mode sensors, the
isolated-NMOS monitored block, test structures, pads and seal ring. The sensors are calibrated
and proven at 1.2 V (tt, ss and ff at -40/27/125 C); at the slow library's own supply (ss, 1.08 V,
and at 1.14 V) both miss the calibrated fault at every temperature (`reports/structures.md`,
`reports/sensor/slow_supply.csv`, GAPS.md). The program `yabis` has its
own geometry core and GDSII writer (`src/geom`, no layout library); the kit's own tools (KLayout
DRC/LVS decks, Magic, ngspice with the PSP models, OpenSTA) check everything it writes.

## The two commands
```
make setup all     # install what the machine lacks, build yabis, write every cell, view and report into build/
make test          # rebuild from source, then run every check; ends with 'N passed, N failed'
```
`.ci/run` runs both (`make setup`, then `make test`), then prints `GAPS.md` (the figures not yet
met) and repeats the suite's summary line last. `make setup` installs from Debian (cmake, g++,
make, git) and PyPI (the Python modules the project imports, into the kit's Python) whatever is
missing, and verifies the kit and the image's tools. `JOBS=N` sets the parallelism (default
`nproc`, which follows `taskset`). `make release` archives the committed views and refuses while
`GAPS.md` holds a row.
Tool and kit paths (`PYTHON_EXE`, `FLOW_HOME`, `PDK_ROOT`) default from `flow/tools.env`, the one
place they are written; the environment wins. `PDK` may be unset, `ihp-sg13g2`, or the machine's
stray default (overridden); any other kit, or a `PDK_ROOT` without the kit, is a one-line error.

## Layout of the repository
| folder | what |
|---|---|
| `src/geom` | geometry core: Rect, Polygon, Transform (8 orientations), Label, Cell, Library, GDS writer and reader |
| `src/tech` | SG13G2 layers by kit name (`layers.h`), rules by kit rule name (`rules.h`: `M1_b` is M1.b), row frame |
| `src/devices` | MOS primitive owning the front-end rules, contacts, Via1 |
| `src/cells` | row cells: frame, `GateBuilder` (track-grid logic cells), one file per family; `catalog.cpp` lists them |
| `src/blocks` | DRC contexts (each cell between taps; the abutment arrays, as drawn and in opposite orientations); the test structures: rows of cells, Metal2 wiring on the cells' pin names, the block frame (supply straps, isolated p-well or wells tied to the rails), inverter chains, ring oscillator, shift register (`shift_register.cpp`: Metal3 over the flip-flops' Metal2, vias searched inside pins by `via_stack.cpp`), the monitored block (`monitored.cpp`: chains + both sensors) |
| `src/views` | LEF writers: row cells (a pin is all the Metal1 of its net, `src/cells/pin_nets.h`), and the structures as CLASS BLOCK (pins read from the layout's pin shapes) |
| `schematics/` | hand-written CDL per cell; `schematics/structures/` for the structures (the LVS context ctx_<cell> = tap, cell, tap is a wrapper written at run time by `flow/lvs_context_cdl.py` around them) |
| `models/` | Verilog model per cell |
| `char/` | ngspice characterisation, Liberty writer, functional/DC checks, the independent Liberty check (`char/indep/`), kit comparison; the sensors' benches (`char/sensor/`) and the extracted monitored block (`monitored_sim.py`, and `monitored_case.py` for a case's rows) |
| `flow/` | DRC, LVS, PEX, XOR, LEF checks, damages, planted faults, check runner |
| `lib/` | committed LEF and Liberty (typ 1.20 V 25 C, slow 1.08 V 125 C, fast 1.32 V −40 C) |
| `reports/` | `kit_comparison.md` (our cells against the kit's, both through our own extraction and characterisation), `block.md` (the routed test block against the kit's library, each run timed by its own library's Liberty) |
| `tests/` | C++ unit tests (`tests/geom`, `tests/unit`), characterisation tests (`tests/char`) |
| `docs/references` | the reference papers, copied unchanged |

## Make targets
| target | makes |
|---|---|
| `build` | CMake build of `yabis` and the unit tests (`build/cmake`) |
| `cells` | `build/gds/*.gds` (each cell, `ctx_<cell>` between taps, `abutment_array`, `abutment_array_opposed`), `build/lib/yabis.lef` |
| `flat` | `build/flat/ctx_<cell>.gds`: the tap context flattened for LVS and PEX |
| `pex` | `build/pex/<cell>/ctx_<cell>.pex.spice`: Magic extraction (C, coupling); `flow/pex.py` refuses a netlist without its parasitics (every extraction of `all`, see `pex/*` below) |
| `char` | NLDM 7x7 tables on the extracted netlists at tt/ss/ff (`build/char`) |
| `lib` | `build/lib/yabis_<corner>.lib` |
| `kit-pex` | `build/kit/pex/<cell>/<cell>.pex.spice`: Magic extraction of the kit's counterparts of our cells (`KIT_MAP` in `cells.mk`) from the kit's GDS, as ours are extracted; part of `all` (the suite's independent bench runs on them) |
| `kit-cells` | those cells through our own characterisers at typ, on a spec with the kit's pins and our arcs (`char/kit_spec.py`): `build/kit/lib/sg13g2_through_yabis_typ_1p20V_25C.lib` (heavy: 11.2 min wall / 21 CPU-min on 2 pinned cores, not in CI) |
| `update-views-kit` | after a deliberate change: `kit-cells`, then its Liberty into `reports/sg13g2_through_yabis_typ_1p20V_25C.lib`, which `report` reads |
| `report` | `build/reports/kit_comparison.md`: our typ Liberty against the committed `kit-cells` Liberty (like for like), and that against the kit's own Liberty (the difference of method, in its own table) |
| `structures` | `build/structures/flat/<s>.gds` (flattened, the block's own pin texts only) and `build/structures/pex/<s>/` (Magic) for yb_chains_iso, yb_chains_plain, yb_ring_iso, yb_shiftreg, yb_monitored; part of `all` |
| `structure-sims` | the structures' DRC, LVS and every extracted simulation of the suite (tt/ss x -40/27/125 C), through `flow/run_checks.py --only` (comma-separated filters) |
| `structure-report` | `build/reports/structures.md`: sizes, slot fit, DRC/LVS, chain delays, ring frequency per temperature and bulk bias, shift-register timing, the monitored block |
| `shiftreg-fmax` | shortest CLK period at which the extracted yb_shiftreg passes its whole test, tt 27 C and ss 125 C (`build/structures/shiftreg_fmax.json`, heavy, not in CI; `structure-report` includes it) |
| `shiftreg-rc` | the same yb_shiftreg test on a Magic R+C extraction (wire resistance) at tt 27 C and ss 125 C (`build/structures/sim_rc/`, heavy, not in CI; `structure-report` includes it) |
| `monitored-heavy` | the whole extracted monitored block at ff x -40/27/125 C as well (CI: tt/ss), JSON into `build/structures/sim` |
| `structure-png` | `build/png/<structure>.png` (KLayout batch rendering; not committed) |
| `update-views` | copies the regenerated LEF (cells and structures), Liberty and reports into `lib/` and `reports/` (after a deliberate change) |
| `sensor-typ` | sensor calibration X = 1..10 at tt 27 C, design point, report and plot (`build/sensor/typ`, about 30 CPU-min) |
| `sensor-heavy` | the same at tt/ss/ff x -40/27/125 C plus response, reset, switching, leakage at the design point (`build/sensor/heavy`, hours) |
| `sensor-publish` | after a deliberate change: the heavy run's tables, design point and report into `reports/sensor*` |
| `sensor-case-table` | every row of issue 29's case (the calibrated fault at the slow library's 1.08 V) on the extracted monitored block -> `reports/sensor/slow_supply.csv`, the verdicts the suite compares against (about 6 CPU-min) |
| `sensor-layout` | Magic extraction of the drawn sensors `build/gds/yb_bbics_{n,p}.gds` into `build/sensors/pex/` (part of `all`) |
| `sensor-layout-heavy` | the extracted sensors on the monitored block at tt/ss/ff x -40/27/125 C (response, reset, leakage; switching at tt/ss 27 C), DRC/LVS, `build/reports/sensor_layout.md` (about 6 CPU-min) |
| `update-views-sensors` | after a deliberate change: `lib/yabis_sensors.lef`, `reports/sensor_layout.md`, `reports/sensor/layout/*.csv` |
| `checks` | runs the suite (`flow/checks.py` lists it, `flow/run_checks.py` runs it) |
| `test` | `all` then `checks` |
| `block` | the routed test block `tests/cases/block` (ORFS on our library only; `BLOCK_KIT=1` adds the kit-library run for the comparison): DRC, LVS, OpenSTA per corner on its own RC, sign-off against `flow/block/timing_spec.yaml` -> `reports/block.md` |
| `pin-access` | OpenROAD's `pin_access` on every signal cell at every phase class against the platform's tracks (7 x-phases x 8 y-phases x R0/MX/MY/R180, two layer sets), each instance alone -> `reports/router_pin_access.csv`, the record `views/router_pin_access` holds the LEF to (heavy: 26.4 min wall / 118 CPU-min on 6 jobs, not in CI) |
| `gaps` | prints `GAPS.md` (`flow/gaps.py`) |
| `release` | `build/release/yabis-<version>.tar.gz` (lib, models, schematics, reports); refused while `GAPS.md` holds a row |

## The checks (flow/checks.py)
- `unit/*`: C++ unit tests (ctest), including a GDS round trip through KLayout's reader; the cell catalog equals `cells.mk`.
- `entry/<script>`: every entry point (yabis, the characterisers, Liberty writer, checkers, flow scripts, check
  runner, block run) given a missing input or folder, an unwritable output folder, an unknown cell or corner,
  `PDK=nokit` or a `PDK_ROOT` without the kit prints one line `<script>: error: ...`, exits non-zero and leaves
  no output (`flow/entry.py` guards them; `tests/flow/entry_cases.py`); `gate/entry/*`, `fault/entry/*`: the
  judge accepts a script exactly at that contract and catches one that tracebacks, prints two lines or none,
  exits 0, leaves an output or names another error.
- `drc/ctx_<cell>`, `drc/abutment_array`, `drc/abutment_array_opposed`: the kit's `run_drc.py --no_density` (extra rules on), zero errors, counted from the lyrdb.
- The abutment arrays (issue 43; `src/blocks/drc_contexts.cpp`): for every ordered pair (a, b) of the 30 row cells (the tap among them), a segment tap | a | b, prBoundaries abutted; eight segments a row, a tap closing each row, rows alternating normal and flipped (MX / R180) so that they share rails. `abutment_array`: both cells as drawn, then both mirrored (MY), 1800 segments: a right edge meets a left edge. `abutment_array_opposed`: a as drawn and b mirrored, then a mirrored and b as drawn, 1800 segments: a right edge meets a right edge and a left edge a left edge, each cell its own mirror image too. The LEF gives every row cell `SYMMETRY X Y`, so a placer may abut any two edges: `unit/unit_test_drc_contexts` (`tests/unit/test_drc_contexts.cpp`) requires all 1830 meetings of the 60 edges (two to a cell, taken two at a time, an edge with its own mirror image too) in the two arrays, and no gap in a row (it fails on the landed array alone: read back from its GDS, 901 meetings, of which 1 of like edges, yb_decap_8's right edge against the tap's where the mirrored half begins; the opposed array holds all 930). Vertical neighbours are whatever the rows stack, not every pair. Planted: `fault/abutment-edge/c-r2-mixed-abutment/right-right` (the case, `tests/fixtures/c-r2-mixed-abutment`) and `fault/abutment-edge/left-left` (ours, `tests/cases/abutment_edge/plants.csv`), a Metal1 rectangle added to yb_decap_4 0.08 um inside its right edge, or its left (`flow/abutment_edge_plant.py`), must make the kit's DRC of `abutment_array_opposed` name M1.b. Measured: 1 M1.b marker each; the same damaged cell gives 0 errors in `ctx_yb_decap_4` and in `abutment_array`. `unit/flow/abutment_edge_plant`: the damage lands in every placement of the cell, in its orientation, and a box outside the prBoundary or a bad row of the table is refused.
- `lvs/<cell>`: the kit's `run_lvs.py --run_mode=deep` on the cell between two taps (flattened) against the hand-written schematic; decided from the lvsdb (every circuit Match, no port mismatch, same pin names). A lone tapless cell cannot pass: the p-well has no text layer, so only the tap's VPW pin names it.
- `sim/<cell>/tt|ss`: ngspice on the extracted netlist, every input vector, against the Verilog model (Icarus). Flip-flops: `char/seq_func_check.py`, 48 random clock cycles (random D, asynchronous reset pulses in both clock phases), Q sampled three times a cycle against the model. Both read an output as 1 above 0.8 x VDD and 0 below 0.2 x VDD, a level between as undecided, which fails (`char/logic_levels.py`, one reading for both), and print the lowest level read where the model says 1 and the highest where it says 0: on the extracted cells these lie within 15 uV of their rails (the farthest: yb_dfrrq_1's low level at tt). `gate/func-levels/*` hold these limits (issue 32; table of gates), and `char/test_logic_levels` pins the two numbers 1 uV either side. Cells without logic: `sim/<cell>/dc`, the four supplies extract as four ports and, driven at four different voltages, draw under 1 nA.
- `indep/liberty/<tt|ss|ff>` (`char/indep/`, issue 28): every entry type of the three Liberty files against an independent simulation of the extracted netlists. Its own benches (ngspice's `.meas`, Gear integration), its own Liberty reader and function evaluator, and no import of the characteriser's modules (`unit/indep/independence`, which also catches a planted import; `unit/indep/*` test its reader, evaluator, damages, judge and bench parts). `simulate.py` runs every cell at that corner:
  - every input vector's operating point: the function of each output, leakage per state, and their mean against cell_leakage_power;
  - every arc at every point of its 7x7 table (issue 42: until then four points, (1, 1), (4, 4), (7, 1) and (7, 7), and a single entry elsewhere went unseen). At each: delay, transition, internal energy, the input pin's charge, and the timing sense. The arc is simulated in every state of the other inputs that sensitises it (and meets its `when`); the judge holds each figure to the largest of those states (`char/indep/worst_state.py`), since a timing tool uses an arc without `when` in all of them (issue 40: yb_aoi21_1 B1 and yb_oai21_1 B1 three states each, yb_mux2_1 A0 and A1 two each; every other arc one);
  - every output at its max_capacitance with the largest input transition;
  - flip-flops: a clock/data/clear sequence that the ff group must reproduce, clk->Q and clear at every point of their 7x7 tables, the data pin's charge, each constraint at every point of its 2x2 table (the boundary must lie within 10 ps of the Liberty value; until issue 42 only the diagonal), and 12 leakage states after 5 us of relaxation.

  `judge.py` then compares. Tolerances (`char/indep/tolerances.py`):
  - delay and transition: 5 %;
  - internal energy: 10 % + 0.5 fJ;
  - pin capacitance: the mean within 15 %, and each simulated value inside the range widened by 10 %;
  - leakage: 15 % + 1 pW;
  - the simulated transition at max_capacitance must be within max_transition.

  An entry type that the Liberty holds and nothing compared fails too, and so does each entry of a table that no simulated point compared (`judge.py`, issue 42), and a point simulated in fewer side states than sensitise its arc. Measured: 13669 entries per corner compared, 0 failed (1679 when four points were sampled). Issue 42: the files landed before it, judged at every point, failed 1 entry at tt and 1 at ff, both constraints off the diagonal, at a data transition of 1.263 ns and a clock transition of 0.0186 ns: yb_dffq_1 hold (D rising) -0.0895 ns where the independent bench's boundary lies between -0.080 and -0.070 ns, and yb_dfrrq_1 recovery at ff 0.4504 ns against 0.430-0.440 ns. The characteriser had bisected its constraints with ngspice's default accuracy; with the accuracy of its clk->Q decks (below) its own search moves to -0.0782 and 0.4382 ns, at the same CPU, and every constraint deck now carries it (`char/test_seq_liberty` checks each deck). The flip-flops' constraint entries changed by up to a few ps (30 numbers per file); no other entry changed. The landed tree's files, judged the same way, failed 23 (tt), 50 (ss) and 27 (ff) entries: transitions, max_capacitance, the decaps' leakage, and energies at 0.3 pF. The files landed before issue 40, which held the first sensitising state in counting order, fail 33 (tt), 33 (ss) and 26 (ff) entries against every state: yb_aoi21_1 B1 and yb_mux2_1 A0 / A1 delays, transitions and energies (up to 34 % under the slowest state), and yb_aoi21_1 Y's max_capacitance (0.2947 pF then, 0.293 pF at the slowest state's transitions).
- `indep/case/c-r1-liberty-independent`: every row of issue 28's table (`tests/fixtures/c-r1-liberty-independent`). Our simulated value must agree with the reviewers' independent value within the row's tolerance, and the committed Liberty with ours; at each max_capacitance row, both the table and the simulation must stay within max_transition. Planted: `indep/fault/case/landed-mux2-transition`, a copy with the landed tree's value of the first row (yb_mux2_1 fall_transition 0.035544 ns) must fail it. Measured on the landed tree's Liberty files: 11 of the 16 rows fail.
- `indep/case/c-r2-worst-vector`: every row of issue 40's table (`tests/fixtures/c-r2-worst-vector`): one state of an arc without `when` at one table point, with the reviewers' simulated delay. The independent check's simulation of that same state must agree with it within 2 % (`char/indep/worst_vector_case.py`; measured: within 1.2 %), and the committed Liberty's arc must hold at least that delay less the 5 % delay tolerance. `gate/indep/worst-vector/limits` places both gates on every row. Planted: `indep/fault/case/landed-fastest-state`, the landed values of the rows that failed put back in a copy of the files, must fail it. Measured: the landed files fail 13 of the 30 rows (every yb_aoi21_1 B1 row of a slower state, at tt and ss; yb_mux2_1 A0's slower state at the first two points, 3.0 % under at the third, and A1's at all three), the files of this tree none. The oai21 rows (controls) pass both.
- `indep/case/c-r2-one-entry`: issue 42's case (`tests/fixtures/c-r2-one-entry`): one table entry halved in a copy of each committed file, three damages (yb_nand2_1 A->Y cell_rise at 0.174 ns, 0.108 pF; yb_mux2_1 S->X when A0&!A1 fall_transition at 0.0966 ns, 0.039 pF; yb_dfrrq_1 CLK->Q cell_fall at 1.263 ns, 0.0234 pF), nine copies. Each must fail the judge on that entry alone, compared with a simulated value (`char/indep/one_entry_case.py`, which writes the copies with `plant.py scale-entry` and checks that each differs from its file in that row alone and that the case's index values are the table's). Measured: 9 of 9 caught (tt damage 1: Liberty 0.196087 ns, simulated 0.392157 ns; the case's own bench gives 0.3922). The landed check (its judge and four-point simulation) passed all three damaged copies of the typical file. Planted: `indep/fault/case/c-r2-one-entry/landed-points`, the simulation thinned to the landed tree's four points and the constraints' diagonal (`char/indep/thin_sim.py`), must make the case miss; `indep/fault/landed-points/judge-tt`, the judge on that thinned simulation must fail the committed typical file on every entry it lacks.
- `indep/fault/*`: a damaged copy of a committed Liberty file must fail on the damaged entry type (`char/indep/plant.py`):
  - a factor of 2 or 1/2: cell_rise, cell_fall, rise_transition, rise_power, every pin capacitance, a leakage state, cell_leakage_power, setup, hold, recovery, removal, max_capacitance;
  - rise and fall swapped: yb_inv_1 delays, yb_dffq_1 clk->Q transitions;
  - a flipped timing sense;
  - min for max: a capacitance range's maximum replaced by its minimum, and the fast corner's cells in the slow file;
  - an arc without `when` holding its fastest side state at every simulated point (`fastest-state`; issue 40): yb_aoi21_1 B1 at tt and yb_mux2_1 A1 at ss, where the fastest state comes first in counting order, and yb_oai21_1 B1 at tt, whose falling output is fastest in the last state (A1 = A2 = 1);
  - a wrong function: an output, a flip-flop's next_state and its clear.
- `char/resim_check.py` and `char/seq_resim_check.py` re-run the characteriser's own bench. They are a round trip of the Liberty writer in `tests/char`, not a check of the Liberty, and no longer run as suite checks.
- `views/via1_access`: every signal pin of the flip-flops holds a Via1 Metal1 landing (0.29 x 0.21) inside its pin shape whose Metal2 landing keeps M2.b and whose via keeps V1.b from the cell's own Metal2/Via1 (`flow/via1_access.py`).
- `views/pex_repeatable/yb_dffq_1`: two Magic extractions of one cell give byte-equal netlists, equal to the one characterised. Magic writes the same capacitors in an order of its own each run, and under the characteriser's tight truncation error that order moved Liberty entries by up to 0.1 % between two builds. `flow/pex.py` therefore sorts the capacitor lines (`unit/flow/pex_canonical`).
- `pex/*` (`flow/checks_pex_parasitics.py`, issue 31): an extraction without its parasitics
  is refused. `flow/pex.py` gates every Magic run of `make all` (row cells in their tap context,
  the kit's counterparts, the structures, the sensors) with `flow/pex_parasitics.py`, and
  `pex/parasitics/every-extraction` reads all 57 netlists again. A netlist fails when:
  - a port carries less capacitance than its wire's plate floor, eps0 x area / sum(t/er) of
    the kit's process stack (`libs.tech/parasitics/itf`, not Magic's tech file): Metal1 over
    the field 28.68 aF/um2, GatPoly 60.45, areas per labelled net read from the GDS by KLayout;
  - a gate net carries none;
  - a port couples to no net but the substrate node the .ext names;
  - the netlist's total capacitance differs from the one in Magic's .ext, beyond the round-off
    of both files. Magic writes a capacitor under 1 aF as 0, so such a 0 may hide up to
    0.001 fF. Not held for an R+C extraction (`shiftreg-rc`): Magic spreads a split net's
    capacitance over its pieces in another file.

  Measured on the 57: each netlist's least port/floor ratio lies between 11.4 (yb_decap_8
  VDD) and 47.3 (yb_shiftreg VSS); every .ext total kept.

  What the extraction gates catch:
  - Magic's `ext2spice cthresh` raised from 0 (measured on six extractions: yb_inv_1,
    yb_xor2_1, yb_dffq_1, sg13g2_inv_1, yb_bbics_n, yb_shiftreg): at 0.002, 0.005 and
    0.01 fF yb_xor2_1, yb_dffq_1, yb_bbics_n and yb_shiftreg are refused (the .ext total).
    The two inverters have no capacitor under 0.01 fF, so nothing changes for them; at 0.1 fF
    all six are refused. A loss smaller than the round-off bound (for yb_dffq_1, 16 capacitors
    written 0: up to 0.013 fF) passes;
  - `extract no coupling` (all charge on the substrate node): refused on the coupling test.

  The plate floor alone is loose (every port at 11 times its floor or more): it catches only
  a loss of nearly all of a port's capacitance, for example the case's `cthresh infinite`.

  Other checks:
  - `pex/delay/yb_xor2_1` (`flow/pex_delay_check.py`): the characteriser on the extracted
    netlist (the `make all` JSON), against the same characteriser on that netlist with every
    capacitor taken out. At the lightest table entry (fastest input, 1 fF load), every arc's
    cell_rise and cell_fall and every input pin's rise and fall capacitance must be at least
    1.05 times the device-only value. Measured: 1.10-1.29 (delays), 1.17-1.21 (capacitances).
    With `extract no coupling` one of the 12 ratios falls under the limit (1.048).
  - `pex/parasitics/case-c-r1-pex-parasitics` (`flow/pex_damage_case.py`): the case's one-line
    damage (`tests/fixtures/c-r1-pex-parasitics`, taken from its README) applied to a copy of
    pex.py. The copy must be refused, for missing parasitics, on yb_inv_1 and the tap in
    context, sg13g2_inv_1, yb_ring_iso and yb_bbics_n. The undamaged copy must pass on each.
    On the landed pex.py the damaged copy passes, so the check fails.
  - Planted faults: `fault/pex/parasitics/devices-only` (yb_inv_1's netlist with every
    capacitor line cut) and `fault/pex/delay/no-parasitics` (one characterisation given as
    both: 12 of 12 ratios at 1) must fail. `unit/flow/pex_parasitics` and
    `unit/flow/pex_delay_check` hold each gate at its limit and one step past it.
- `views/*`: LEF pins lie on the GDS pin shapes with their texts; committed LEF, Liberty and report equal the regenerated ones; OpenSTA reads every Liberty file with no warning.
- `xor/kit_cells` (`flow/xor_kit.py`, measures in `flow/kit_likeness.py`; issue 44): no cell of ours is a kit cell or a near copy of one. For each of our 30 cells and each of the kit's 84, the merged Activ, GatPoly and Metal1 are compared in 8 orientations (R0, R90, R180, R270 and their mirrors), each moved by candidate shifts: the corners and centres of the three layers' bounding box and of each layer's, and the 3 shifts most often seen between the centres of the two cells' polygons. Two measures, each the least over those alignments: *apart*, the XOR as a fraction of the two cells' summed area on the three layers; *uncovered*, the kit cell's area that ours does not cover, as a fraction of the kit cell's (only kit cells with a transistor, GatPoly over Activ: the fill and antenna cells are rails and diffusion that every row cell covers). A pair under 1/10 on either fails; 1/10 exactly passes. A pair whose per-layer area differences alone reach 1/10 is not aligned (those differences bound each measure from below in any alignment). The alignments are a set, not every shift: a measure can read farther than the true least, never nearer. Measured on the landed library, every pair aligned (`--all-pairs`, 3.1 min): nearest apart 0.311 (yb_buf_1 against sg13g2_nand2_1; the issue's own XOR found the same pair at 31 %), nearest uncovered 0.364 (sg13g2_or2_1 in yb_buf_4). For scale, the kit's cells come nearer each other: sg13g2_nand2_1 is 0.066 apart from sg13g2_inv_2 and covers all but 0.040 of sg13g2_inv_1; sg13g2_dfrbp_1 covers all but 0.071 of sg13g2_dfrbpq_1. Not looked for: a kit cell changed by more than a tenth of its area, or only part of one (a few of its transistors) inside a cell of ours. `unit/flow/kit_likeness` holds each measure at 1/10 (passes) and one dbu past it (fails), for a shape added, removed and moved (apart) and a shape left out of a kit cell with a transistor while ours holds much else (uncovered); a near copy found in each orientation, moved off the origin; the bounds never above their measures on 20 random pairs. Planted (`flow/near_copy_plant.py`, a table of kit cells copied whole under our names and changed, which `xor_kit.py` must name, each one): `fault/xor-near-copy/c-r2-xor-near-copy/*`, the case (`tests/fixtures/c-r2-xor-near-copy`: sg13g2_inv_1 with a 10 x 200 nm Metal1 rectangle, with and without the unchanged sg13g2_nand2_1 beside it; the largest Metal1 shape moved by 5 nm; the near copy mirrored), and `fault/xor-near-copy/ours` (`tests/cases/xor_near_copy/copies.csv`: 9 copies of 6 kit cells: a flip-flop with the rectangle, a GatPoly and an Activ shape moved by 5 nm, the whole cell moved, turned, mirrored, a 1 x 3 um Metal1 plate added, several changes at once). Measured: all 13 named. Apart 0.0016-0.43 % for the copies with small changes, 0 for the exact ones; uncovered 0 wherever only shapes were added. The plates: sg13g2_dfrbp_1's is 2.4 % apart, sg13g2_inv_1's at least 21 % by its area alone, so uncovered (0) alone names it. The landed check named only the exact copies (the control, the moved sg13g2_nor2_1, the flipped sg13g2_dfrbp_1) and passed the other 10.
- Structures (`flow/checks.py` structure_checks): `drc/<s>`, `lvs/<s>` (flattened; for the isolated ones also `flow/iso_bulk_check.py`: NMOS bulks only on VPW, PMOS bulks only on VNW, apart from VDD/VSS), `views/lef_matches_gds/<s>`, `views/structures_lef_committed`, `slot/structures` (bounding box within one pad-pitch slot), `sim/structures/<s>/<tt|ss>/<T>` (extracted: chains propagate; ring oscillates, starts only with EN, and forward/reverse bulk bias move its frequency the right way; shift register: a PRBS pattern appears at scan-out after exactly 16 clocks at 1 ns, and a reset with every stage at 1 clears all 16, `char/shiftreg_bench.py`). Faults: `fault/nbulay-shrunk/<s>` (DRC nmosi.b and LVS must fail), `fault/slot-oversize`, `fault/lef-pin/yb_ring_iso` and `/yb_shiftreg`, `fault/stage-cut/yb_shiftreg` (one flip-flop's D via removed: LVS and the extracted simulation must fail), `fault/metal3-gap/yb_shiftreg` (DRC M3.b), `fault/sim-short/<s>` (an output shorted to VSS in the extracted netlist), `fault/ring-bias-direction` (reverse bias labelled forward), `fault/wells-tied/yb_chains_plain` (the bulk check on the plain copy).
- Monitored block (`flow/checks.py` monitored_checks): yb_monitored = yb_chains_iso with
  yb_bbics_n on its isolated p-well (VPW) and yb_bbics_p on its NWell (VNW), one slot.
  `drc/yb_monitored`, `lvs/yb_monitored` (against `schematics/structures/yb_monitored.cdl`;
  the wells have no pins, so `flow/iso_bulk_check.py --xref 102,102` finds them through the
  LVS cross-reference: 102 NMOS bulks on VPW, 102 PMOS on VNW, four separate nets),
  `views/lef_matches_gds/yb_monitored`, `slot/yb_monitored`, and
  `sim/structures/yb_monitored/<tt|ss>/<T>` (`char/monitored_sim.py`: the whole block extracted
  together: each calibrated pulse sets its own flag and not the other, RESET clears after each,
  no flag over 100 input edges of all chains, counted in the simulated inputs, SLEEP holds
  both flags low; VDD 1.2 V at both corners, the supply the sensors were calibrated at).
  `sensor/case/c-r1-sensor-slow-supply/<row>` (`char/monitored_case.py`, issue 29's case in
  `tests/fixtures/c-r1-sensor-slow-supply`): each row on the extracted block at its own supply,
  the amplitude bisected on this extraction until the victim (chain k, stage s, found by
  connectivity) just reaches 50 % of that VDD; its flag verdict and amplitude must be the ones
  documented in `reports/sensor/slow_supply.csv` (measured: the eight slow-corner rows at 1.08 and
  1.14 V miss, the three controls at 1.2 V and tt 1.08 V latch); row 9 re-judges its waveforms
  at each limit. Planted: `fault/sensor/case-pulse-half` (row 9, pulse halved) and
  `fault/sensor/case-pulse-1.5x` (row 3, 1.5 times: it latches) must fail on the flag.
  `sensor/case/gaps-row` (`char/monitored_case_table.py --check-gaps`): GAPS.md holds a row
  naming that table exactly while one of its rows misses the target (planted:
  `fault/sensor/case-gaps-row-dropped`, GAPS.md without it). Planted:
  `fault/monitor-cut/yb_monitored` (the VPW wire to the sensor cut: LVS and the re-extracted
  bench must fail), `fault/nbulay-shrunk/yb_monitored` (DRC nmosi.b and LVS),
  `fault/sensor/monitored_edges_short` (8 edges per chain input: 80 counted, the switching gate fails).
- Timing spec (`flow/block/timing_spec.yaml`, the one source): per corner the clock period
  (3.0 ns), input/output delays, clock uncertainty, `set_timing_derate -early/-late`, the design
  limits (max_transition, max_capacitance, max_fanout), the Liberty file and the RC (OpenRCX with
  the kit's rule file, scaled per corner by `adjust_rc`). ORFS's SDC and each corner's STA
  settings are generated from it; `block/routed` fails unless `flow/block/spec_check.py` finds
  every value the flow wrote and used (ORFS's `6_final.sdc`, each corner's `write_sdc`, Liberty,
  SPEF and its measured RC scale) equal to the spec, and every corner has setup and hold slack
  >= 0 and no limit violation. `spec/block_timing` runs the same compare on a recorded run
  (`tests/cases/block/spec_run`: it proves the compare and guards the fixture; the live compare
  is the one inside `block/routed`); `fault/spec/*` plant one changed value (a derate, a limit, an
  RC scale, the slow and fast SPEFs swapped) that must fail it.
- `block/routed`: ORFS routes `tests/cases/block/yb_block.v` (counter, LFSR, shift register, registered adder, the ring oscillator, and `yb_cell_sampler.v`: one instance of every logic cell and of each decap, fed by a register of its own) on our library only. The Verilog's own instances are dont_touch from floorplan on (`flow/block/yabis_keep_explicit.tcl`; lifted for the PDN stage alone, whose global_connect skips dont_touch instances), since the flow otherwise removes them: global placement's `remove_buffers` took yb_buf_4, and floorplan's `eliminate_dead_logic` takes a decap. Every row cell of `cells.mk` must have an instance in `6_final.def` and among the top cell's instances of `6_final.gds` (`flow/block/cells_present.py`; a missing cell fails the run, named with its count in each stage's `.odb`); measured: 30 of 30, the clock tree 9 x yb_buf_2 (CTS chose no yb_buf_4). The merged GDS passes the kit's `run_drc.py --no_density` with zero errors and `run_lvs.py` deep against `write_cdl -include_fillers`; OpenSTA reads the three Liberty files with zero warnings and times the routed block; a planted fault (two nets of the written netlist swapped) must fail that LVS. `views/router_pin_access` (issue 41): OpenROAD's own `pin_access` (the detailed router's; its DRT-0073 "no access point" and DRT-0085 "valid access pattern combination not found" stop a block's global route) reaches every signal pin of every cell at every place a cell can take against the ihp-sg13g2 platform's tracks. Sites (0.48 um) against the vertical Metal2/Metal4 tracks (0.42 um) repeat every 3.36 um, rows (3.78 um) against the horizontal Metal1/Metal3 tracks (0.48 um) every 30.24 um: 7 x-phases x 8 y-phases, in R0, MX, MY and R180 (our LEF says `SYMMETRY X Y`, and the block's detailed placement mirrors cells: 16 FN and 16 S instances in `block/routed`), 224 classes per cell, counted from the tracks file and the site (`flow/pin_access_phases.py`). Each cell is placed once in each class, alone (4 empty sites and 2 empty rows around it), every pin on a net of its own, in a floorplan whose core starts 10 sites and 2 rows from the die's corner, where the tracks start; `pin_access` runs from Metal1 up (the tool's default) and between the block's routing layers (Metal2-Metal5). The phases assume a core corner on the site grid from the die's corner, as in the case and the routed block (37 sites, 5 rows); another offset would give other classes, which the sweep does not hold. A whole sweep takes the router 118 CPU-min (the flip-flops 5 s per class), so `make pin-access` writes `reports/router_pin_access.csv`, one row per cell and layer set with the failing classes and a SHA-256 key over what OpenROAD read: its version, the tech LEF, the tracks file, the cell's MACRO block and the site, the script and netlist of the run (`flow/pin_access_record.py`). The check fails when a row's key differs from this LEF's (any change to a cell, the platform or the tool), and runs yb_nand3_1 live against its two rows, which must agree. Measured on the landed library: yb_nand3_1 and yb_nor3_1 found no valid pattern at 8 of their 224 classes each (x 0.06 um past a Metal2 track; in R0 and MY at y 0.00 and 0.24 um past a Metal1 track, in MX and R180 at 0.06 and 0.30), in both layer sets; the other 21 cells passed all 224. Their three input bars (0.16-0.21 um wide, 0.43-0.51 um apart) spanned the same heights: where B's only on-track Via1 lay near its edge, C's Via1 had to sit off track, and their Metal2 landings came within 0.195 um (M2.b 0.21) with no other height to move to. Pin B now reaches the next channel track (bar 1.28-2.00 um, `Reach::NextTrack` in `src/cells/gate_builder.h`); both cells pass all 224 classes in both layer sets, and so does every other cell. `case/c-r2-pin-access-phase` (`flow/pin_access_case.py`, `tests/fixtures/c-r2-pin-access-phase`): each line of issue 41's table placed alone at its coordinates, with `place_pins` as the case says, in both layer sets: 12 lines, 0 fail (on the landed LEF: the 9 lines the issue measured fail, the 3 controls pass). Planted: `fault/router-pin-access/yb_nand2_1` (A boxed in by Metal2 0.1 um away: no access point at any class), `fault/router-pin-access/landed-yb_nand3_1` (the landed yb_nand3_1 macro put back: the sweep fails it) and `fault/case/c-r2-pin-access-phase/landed` (both landed macros put back: the case must fail on exactly the lines the issue measured); `unit/flow/pin_access`: the 7 x 8 classes from the platform's tracks, the grid's coverage, the log reader, the key, and a record row that matches (stands in for the run), is stale (fails), or is forged (a live run disagrees and fails).
- `block/cells/case-c-r1-block-cells`: the same presence check on the routed block with the list of issue 27's case (`tests/fixtures/c-r1-block-cells`); `fault/block/cells/def-drop/yb_buf_4`, `fault/block/cells/gds-drop/yb_decap_8`: a copy of the block's DEF or GDS without that cell's instances (`flow/block/cells_plant.py`) must fail it, naming the cell; these run after `block/routed` (run_checks.py's late phase). `unit/flow/block_cells`: the check at its limit (one instance of each cell passes) and past it (none, in the DEF, the GDS or both, fails naming that cell alone).
- `fault/*`: planted damages, each must be caught: M1 gap below M1.b (DRC), the only contact of input A removed (LVS), the output node cut in every logic cell (LVS), two inputs swapped in every asymmetric cell (LVS), LEF pin moved (LEF check), kit cell copied (XOR; near copies: `xor/kit_cells` above), VSS shorted to VPW in a tap (DC test), Metal2 over a flip-flop pin (Via1 access).
- `sensor/*`: schematic-level proof of the bulk sensors (`tests/sensor`, design point and pulse
  table from `reports/sensor/`): pulse shape; CDL twin equals the simulated schematic; the pulse
  is the 50 % VDD threshold and the flag latches for it (tt and ss at 1.2 V, -40/27/125 C; the
  schematic benches run every corner at 1.2 V, the calibration supply: at ss 1.08 V the extracted
  block misses it, `sensor/case/*`); the committed
  tt 27 C Ymin/Ymax are edges; flag clear over 100 edges of all chains switching (each chain
  input's VDD/2 crossings counted in the simulation, `char/sensor/input_edges.py`; planted:
  `fault/sensor/switching_edges_short`, 98 edges); reset clears;
  sleep current below awake and well ties; latch states hold 10 ms. `fault/sensor/*`: each
  with a planted fault that must be caught (sleep transistor's contact removed, latch inner
  node cut, bulk tie dropped, reset devices open, Y mis-scaled, table shifted, pulse too wide).
- `gate/sensor/*` (`flow/checks_sensor_limits.py`, `tests/sensor/limit_cases.py`): each sensor and
  monitored-block gate with its limit (one constant in `char/sensor/limits.py`) placed just inside
  the measured value (must pass) and just outside (must fail), tt 27 C: pulse width/charge/peak
  (4 % of the tolerance), CDL twin W (0.9/1.1 nm), response window (1 % of the response), flag
  level set/clear (1 mV), calibration edges and pulse table (edge bisected to 0.1 %, table placed
  0.05 % beyond: at the edge and at 3 % from it), switching, sleep, latch hold, and every gate of
  the extracted yb_monitored bench; `fault/sensor/gate-stale/*`: the same cases judged with the
  nominal limits must fail.

- Sensor layout (`flow/checks.py` sensor_layout_checks): `drc/yb_bbics_n|p`, `lvs/yb_bbics_n|p`
  (against `schematics/sensors/*.cdl`), `views/lef_matches_gds/yb_bbics_n|p`,
  `views/sensors_lef_committed`; the extracted sensors (`build/sensors/pex`) in the sensor
  benches on the monitored block: `sim/sensor_pex/flag_sets/n|p` (tt/ss x -40/27/125 C),
  `sim/sensor_pex/flag_clear_switching`, `sim/sensor_pex/reset`, `sim/sensor_pex/sleep` (tt/ss
  27 C). Planted: `fault/sensor_layout/*` on GDS copies at the places yabis records
  (`build/gds/<s>.marks.json`; `flow/sensor_layout_faults.py`): M9's source contacts removed
  (LVS, and the re-extracted copy fails the sleep bench), the latch's N1 cut at M7/M8 (LVS), the
  monitored well's own tie dropped (LVS), nBuLay shrunk (DRC nmosi.b and LVS), a Metal1 gap
  below M1.b (DRC), a LEF pin moved;
  `fault/sensor_pex/*` on extracted-netlist copies (`tests/sensor/plant_extracted.py`): bulk
  port dropped (flag bench), RESET dropped (reset bench), M3 2.5x wider (switching bench).

- `kit/like-for-like/*` (`flow/checks_kit_compare.py`, issue 30): the published
  `reports/kit_comparison.md` (also `views/report_committed`: the build's equals it) against the
  independent check's own benches (`char/indep/kit_like_for_like.py`, no characteriser code) run
  on our extraction and the kit cell's, at the report's point (the middle of each arc's table,
  typ): the delays of the rising and the falling output (the slowest of the arc's side states,
  as both Liberty files hold), the input pins' charge and every
  input state's static power. Every published ratio (cell_rise, cell_fall, input cap, leakage;
  flip-flops: delays and leakage) must lie within 2 % of the simulated ratio, on every row
  (`every-row`). `case-c-r1-kit-like-for-like` runs the case `tests/fixtures/c-r1-kit-like-for-like`
  (yb_inv_1 and sg13g2_inv_1, the same two devices): each cell's delays within 1 % of the
  reviewers', the pair's delay ratios within 2 % of 1, and every gate at its limit and just past
  it (`--limit-cases`). Planted: `fault/kit/like-for-like/landed-report`, the landed report (our
  Liberty over the kit's own: 0.918 / 0.897), must fail. `kit_compare.py` itself refuses two
  Liberty files whose first lines name different writers, and an arc of ours without the same
  arc (input, `when`) in the kit cell (`char/test_kit_compare`), and
  `char/kit_spec.py` a counterpart of another function or other inputs (`char/test_kit_spec`).
- `report/*` (`flow/checks_reports.py`, run after every other check): `reports/structures.md`,
  `reports/sensor_layout.md` and `reports/block.md` regenerated from this run's results and
  compared with the committed ones number by number (`flow/report_compare.py`, tolerances in
  `flow/report_rules.py`: counts, verdicts and sizes exact; simulated figures to one unit of their
  last printed digit, since two runs gave bit-identical numbers; slacks to 0.001 ns). Rows that only
  a heavy target makes carry "made by `make <target>` on <date>" and are checked for it.
- `gate/*` (`flow/checks_drc_limits.py`, `flow/checks_cell_limits.py`,
  `flow/checks_sensor_limits.py`, `flow/checks_timing_spec.py`, `flow/checks_entry_points.py`,
  and `release_checks` in `flow/checks.py`): the gate-limit cases of the table below.
- A planted fault counts as caught only when its check exits 1 (it ran and failed); the entry
  guard's input error (exit 2), a tool that wrote no report (exit 2) and a crash of ours (exit 3,
  with its traceback) never pass for a caught fault (`flow/entry.py found_fault`).

## Gates and their limits
Every pass/fail gate with the case at its limit (must pass) and the case just past it (must
fail), each a check run in CI. Limits come from one named constant each (the kit's rule deck for
DRC, `char/sensor/limits.py` for the sensors, `flow/block/timing_spec.yaml` for the block).

| gate | limit | at the limit (passes) | past the limit (fails) | checks |
|---|---|---|---|---|
| DRC M1.b Metal1 space | 0.18 um | yb_nand2_1 B island moved to a 0.18 gap (pins and texts move with it): 0 errors | 0.175: M1.b only | `gate/drc/M1.b/{at,past}-limit/yb_nand2_1` |
| DRC M1.a Metal1 width | 0.16 um | tap VSS rail narrowed to 0.16: 0 errors | 0.155: M1.a only | `gate/drc/M1.a/*` |
| DRC nmosi.b nBuLay enclosure of iso-PWell Activ | 1.24 um | yb_bbics_n, nBuLay edge at 1.24: 0 errors | 1.235: nmosi.b only | `gate/drc/nmosi.b/*` |
| LVS device size | exact W, L | `lvs/<cell>` as drawn | one device W or L +-5 nm | `fault/lvs-size/{W,L}{+,-}5nm/yb_inv_1` |
| independent Liberty check: delay (yb_inv_1 cell_rise) | 5 % of the simulated value | 99 % of the tolerance, up and down | 101 %, up and down (only that entry type fails) | `gate/indep/timing/yb_inv_1/*` |
| independent Liberty check: internal energy (yb_inv_1 rise_power) | 10 % + 0.5 fJ | 99 % | 101 % | `gate/indep/power/yb_inv_1/*` |
| independent Liberty check: pin capacitance (yb_inv_1 A rise_capacitance) | 15 % of the simulated mean | 99 % | 101 % | `gate/indep/capacitance/yb_inv_1/*` |
| independent Liberty check: capacitance range (yb_inv_1 A) | every simulated value within the range widened by 10 % | each end 0.1 % inside | 0.1 % outside | `gate/indep/range-{low,high}/yb_inv_1/*` |
| independent Liberty check: leakage state (yb_and2_1 when A&B) | 15 % + 1 pW | 99 % | 101 % | `gate/indep/leakage/yb_and2_1/*` |
| independent Liberty check: constraint (yb_dfrrq_1 setup, D falling, 1st point) | 10 ps from the bracketed boundary | 9.9 ps | 10.1 ps | `gate/indep/constraint/yb_dfrrq_1/*` |
| independent Liberty check: max_capacitance (yb_nor3_1, slow) | at most the load simulated at the largest input transition, whose output transition is within max_transition | that load | 0.1 % above it | `gate/indep/max_capacitance/yb_nor3_1/*` |
| issue 40's case (`char/indep/worst_vector_case.py`): our simulation of the row's state | within 2 % of the reviewers' value | 99 % of that, up and down, on every row | 101 %, up and down (only agree fails) | `gate/indep/worst-vector/limits` |
| issue 40's case: the Liberty's arc without `when` at the row's point | at least the row's delay less 5 % | 99 % of the 5 % under it | 101 % under it (only holds fails) | `gate/indep/worst-vector/limits` |
| pin-access sweep coverage (`flow/pin_access_phases.py require_every_class`) | every (cell, orientation, phase class) once: 224 per cell | the full grid of yb_inv_1 and yb_dfrrq_1 (448 places) | one class dropped; one class held twice (another dropped) | `unit/flow/pin_access` |
| slot fit, width / depth | 80 / 180 um | exactly 80.000 / 180.000 | 80.005 / 180.005 | `gate/slot/yb_chains_iso/*` |
| LEF pin on its shape | 0 offset | unmoved | 5 nm in +x, -x, +y, -y | `gate/lef-pin/yb_inv_1/A/*` |
| functional check, combinational (`char/func_check.py`): output levels | 1 above 0.8 x VDD, 0 below 0.2 x VDD, undecided between | an inverter (B source) whose high level is 0.801 x VDD, or whose low level is 0.199 x VDD; the issue's case at 0.81 / 0.19; at tt and ss | 0.799 / 0.201 (the issue's 0.79 / 0.21): fails on the undecided level alone | `gate/func-levels/combinational/*`, `gate/func-levels/case-c-r1-func-levels/*` |
| functional check, sequential (`char/seq_func_check.py`, Q sampled three times a cycle): output levels | the same | a behavioural D flip-flop (tests/cases/func_levels/dff_core.spice) whose Q high level is 0.801 or 0.81 x VDD, or low level 0.199 or 0.19; tt and ss | 0.799 / 0.79, 0.201 / 0.21: fails on undecided samples alone | `gate/func-levels/sequential/*`; planted: `fault/func-levels/logic_levels-damage` (either threshold moved 0.01 either way, or a level between read as the nearer rail, must be caught by an inverter case and a flip-flop case) |
| DC test of a cell without logic | 1 nA | 0.9 nA (VDD-VSS, VNW-VPW) | 1.1 nA | `gate/dc/yb_fill_1/*` |
| committed Liberty | 4 significant digits | last value still equal, up and down | first value that differs | `gate/liberty-4digits/*`, `char/test_units` |
| sensor pulse width at half peak | 50 +- 0.5 ps | 49.52 / 50.48 ps | 49.48 / 50.52 ps | `gate/sensor/fault-shape/width/*` |
| sensor pulse charge, peak (PWL) | +- 0.5 % | +- 0.48 % | +- 0.52 % | `gate/sensor/fault-shape/{charge,peak}/*` |
| sensor CDL twin | W within 1 nm | M3 W +- 0.9 nm | +- 1.1 nm | `gate/sensor/cdl-twin/*` |
| sensor response window | 20 ns | window 1 % above the measured response (n, p) | 1 % below | `gate/sensor/response-window/*` |
| sensor flag level, set and clear | 50 % VDD | 1 mV inside | 1 mV outside | `gate/sensor/flag-level/*` |
| calibration edges (Ymin, Ymax) | 3 % | table 0.05 % inside the bisected edge and the 3 % bound | 0.05 % outside | `gate/sensor/calib-edges/n/*` |
| pulse table amplitude | 3 % | 0.05 % inside both ends | 0.05 % outside | `gate/sensor/pulse-edge/n` |
| switching: flag, edge count (simulated, fewest of any chain input) | 50 % VDD, 100 edges | 1 mV above the flag max; 100 (as measured) | 1 mV below; 101 required | `gate/sensor/noise/n` (planted: `fault/sensor/switching_edges_short`) |
| sleep: current ratio, tie 10 mV, rail 10 % | as named | 1 % / 1 mV inside | 1 % / 1 mV outside | `gate/sensor/sleep/n` |
| latch hold level | 50 % VDD | 1 mV inside | 1 mV outside | `gate/sensor/latch-hold/n` |
| monitored block, awake (set window, levels, RESET, OUT0 edges, 100 input edges simulated, all chains summed) and sleep | 20 ns, 50 %, 10 %, 10, 100 | window +1 %, levels 1 mV inside, 10 edges, 100 (as measured) | -1 %, 1 mV outside, 9 or 11, 101 | `gate/sensor/monitored/*` (planted: `fault/sensor/gate-stale/*`, `fault/sensor/monitored_edges_short`) |
| issue 29 case row (extracted block at the row's supply): flag window and levels, the other flag, the documented amplitude | 20 ns, 50 % VDD, 0.5 % | window 1 % above the response, levels 1 mV inside, amplitude 0.99 x 0.5 % away | 1 % below, 1 mV outside, 1.01 x 0.5 % either way | `sensor/case/c-r1-sensor-slow-supply/9-*` (`--limit-cases`), `char/test_monitored_case`; the documented verdict: `fault/sensor/case-pulse-*` |
| kit comparison like for like: each published ratio against one bench on both extractions (`cell_rise`, `cell_fall`, input cap, leakage of yb_inv_1 / sg13g2_inv_1) | 2 % | 0.99 x 2 % above and below the simulated ratio | 1.01 x 2 %, above and below (only that column fails) | `kit/like-for-like/case-c-r1-kit-like-for-like` (`--limit-cases`); planted: `fault/kit/like-for-like/landed-report` |
| the case's delays (each cell, rise and fall) against the reviewers' | 1 % | 0.99 x 1 % either way | 1.01 x 1 % either way | the same check |
| extraction: port capacitance / plate floor | >= floor, > 0 | at the floor; a port without one and a gate net at 0.001 fF | 0.00001 fF under; 0 | `unit/flow/pex_parasitics`, `pex/parasitics/*`, `fault/pex/parasitics/devices-only` |
| extraction: coupling | each port to some net besides the substrate node | one 0.001 fF capacitor | that capacitor written 0 | `unit/flow/pex_parasitics` |
| extraction: the .ext's capacitance kept | bounds overlap (round-off of both files) | 0.14940 / 0.15060 fF against 0.1494-0.1506 | 0.14939 / 0.15061 | `unit/flow/pex_parasitics` |
| extracted / device-only delay and input cap (yb_xor2_1, lightest entry) | 1.05 | each kind at 1.05 | each kind alone 1e-9 under | `unit/flow/pex_delay_check`, `pex/delay/yb_xor2_1`, `fault/pex/delay/no-parasitics` |
| timing spec vs what the flow wrote | 0.00005 (half the 4th decimal of write_sdc) | derate, limit, RC scale +- 0.00005 | +- 0.0001 | `gate/spec/*`, `fault/spec/*` |
| each corner on its own RC | exact pairing | the recorded run | slow and fast SPEFs swapped | `spec/block_timing`, `fault/spec/rc-swap` |
| every row cell in the routed block (DEF and GDS) | >= 1 instance | one instance of each | none of one cell, in the DEF, the GDS or both (named alone) | `unit/flow/block_cells`, `fault/block/cells/*` |
| block setup / hold slack, design limits | >= 0 | worst slack - 1e-6 (limit = worst value + 1e-6) | + 1e-4 | inside `block/routed` (`flow/block/signoff.py`) |
| committed reports, exact figures | 0 | unchanged | +- one unit | `gate/report/*/exact`, `fault/report/*/exact` |
| committed reports, simulated figures / slacks | 1 unit of the last digit / 0.001 ns | +- 1 unit / +- 0.001 | +- 2 units / +- 0.002 | `gate/report/*/{sim,slack}`, `fault/report/*` |
| committed reports, heavy rows | made by a heavy target, dated | note kept, row absent in CI | note removed or names a CI target | `gate/report/*/heavy-dropped`, `fault/report/*/heavy-*` |
| block report from this run | same date stamp and design as the run's summary.json | same minute | a minute earlier or later; no report (exit 2) | `gate/report/block/run-same`, `fault/report/block/run-*` |
| entry point error | 1 line, exit 2, no traceback, nothing left | exactly that | 2 lines, none, exit 0, a traceback, a leftover file | `gate/entry/*`, `fault/entry/*`, `entry/<script>` |
| release | 0 rows in GAPS.md | empty list: archived | one row, or no table: refused | `gate/release/*` |

## The cells (30)
Logic (characterised at three corners, simulated after extraction): yb_inv_1/2/4, yb_buf_1/2/4,
yb_nand2_1/2, yb_nand3_1, yb_nor2_1/2, yb_nor3_1, yb_and2_1, yb_or2_1, yb_xor2_1, yb_xnor2_1,
yb_aoi21_1, yb_oai21_1, yb_mux2_1, yb_tiehi, yb_tielo. Sequential (`SEQ_CELLS`): yb_dffq_1 (positive-edge
D flip-flop, Q) and yb_dfrrq_1 (with asynchronous active-low RESET_B), master-slave with transmission-gate
input and clocked-inverter feedback (schematics/yb_dfrrq_1.cdl); clocks cross the latches on Metal2.
Physical: yb_tap (3 sites, ties NWell
and p-well to Metal2 pins VNW/VPW), yb_fill_1/2/4/8, yb_decap_4/8. Cells carry no ties; their
PMOS may sit closer than NW.c to their own edge, so **rows must begin and end with yb_tap**
(an end cap), as the abutment arrays do.
`reports/kit_comparison.md` compares each logic cell with its kit counterpart at typ, both
measured by one method: the kit's cell is extracted by Magic as ours are and characterised by our
programs on our arcs (`make kit-cells`, its Liberty committed as `reports/sg13g2_through_yabis_typ_1p20V_25C.lib`), so a cell drawn with the kit's devices scores 1.00
(yb_inv_1 / sg13g2_inv_1: delays 1.000 / 1.000, input cap 1.015, leakage 1.000). Over the 21
pairs the mean ratios are 1.003 (cell_rise), 1.009 (cell_fall), 1.088 (input cap), 1.046
(leakage), 0.973 (area); the larger differences are cells drawn otherwise than the kit's:
yb_oai21_1 cell_rise 0.874, yb_buf_4 cell_fall 1.181, yb_buf_1 and yb_or2_1 input cap 1.34 and
1.30, the flip-flops' cell_rise 1.101 and 1.181 and yb_dffq_1's cell_fall 1.211 (yb_dffq_1
stands against sg13g2_dfrbpq_1, RESET_B held inactive: the kit has no flip-flop without a
clear). The report's second table is the difference
of method alone, the kit's cells through our flow against the kit's own Liberty: delays
0.896-1.095 of the kit's (0.917 / 0.897 on sg13g2_inv_1), input cap 1.133-1.490, leakage 0.535-0.915.
Both Liberty files hold, in an arc without `when`, the slowest of the states that sensitise it
(issue 40), as the kit's own does (its sg13g2_a21oi_1 B1 arc without `when` is the largest of
its three `when` arcs): our characterisation of sg13g2_a21oi_1 now reads 0.959 of the kit's
cell_rise, 0.895 when it held the first state. Unlike the kit's, ours has no `when` arcs beside
them, so a hold (min-delay) analysis through these arcs also reads the slowest state: yb_aoi21_1
B1 rise at 1 fF (tt) reads 0.0505 ns where the fastest state takes 0.0332 ns.
Our Liberty set beside the kit's own (as in `reports/block.md`, where each run is synthesised
and timed by its own library's Liberty) carries that difference as well as that of the cells. Each of the 30 has at least
one instance in the routed block, through its DRC and LVS (`reports/block.md`, cells per type);
the decaps are there because the block's Verilog places one of each (the flow's fill uses the
plain fillers only).

Liberty limits and leakage (issue 28):
- max_capacitance of an output is the largest load at which its tables keep every output
  transition within max_transition (2.5074 ns) less 2 % (`char/drive_limit.py`). It is 0.3 pF,
  the tables' end, on most outputs; the exceptions:
  - typ: yb_nor3_1 0.193 pF; yb_nor2_1, yb_aoi21_1, yb_oai21_1, yb_xor2_1, yb_xnor2_1 0.292-0.295 pF;
  - slow: yb_nor3_1 0.123 pF, yb_nand3_1 0.182 pF, yb_aoi21_1, yb_oai21_1, yb_nor2_1, yb_xor2_1
    and yb_xnor2_1 0.188-0.189 pF, yb_nand2_1 0.267 pF;
  - fast: none.
- The decaps carry the gate leakage of their extracted netlist. yb_decap_4 / yb_decap_8: 48.6 /
  145.7 pW at typ, 8.3 / 25.0 pW at slow, 244 / 733 pW at fast. The fillers and the tap draw none.


## Stage times
Issue 44 (2026-12-19, tree 9f57742; later commits change README and GAPS.md only): a clean
clone, `HOME` an empty folder, `PYTHON_EXE` and `FLOW_HOME` unset, `CI=true taskset -c 0,1 bash
.ci/run`, the other six cores idle: 661 passed, 0 failed, **148.8 min wall**, over CI's 60
minutes, on a machine about 1.5 times slower check by check than issue 43's (block/routed 977 s
against 639 s, indep/liberty ff 1402 s against 899 s). `make setup`, the build and `make all`
43.8 min; the checks 105.0 min, 210.0 check-min. What issue 44 adds: 8 checks, 51 check-s:
fault/xor-near-copy/ours 40.6 s, the case's four planted runs 0.6-1.2 s, unit/flow/kit_likeness
4.3 s, entry/near_copy_plant 2.9 s, unit/flow/near_copy_plant 0.3 s; xor/kit_cells, which now
aligns 535 pairs and measures, 43.0 s (22.7 s on the machine of the session that wrote it).

Issue 43 (2026-12-18, tree 32eea97; later commits change README and GAPS.md only): a clean
clone, `HOME` an empty folder, `PYTHON_EXE` and `FLOW_HOME` unset, `CI=true taskset -c 0,1 bash
.ci/run`, the other six cores nearly idle: 653 passed, 0 failed, **95.0 min wall**, over CI's
60 minutes. `make setup`, the build and `make all` 29.1 min; the checks 65.9 min, 131.8
check-min (indep/liberty ff 899 s, tt 793 s, ss 737 s, block/routed 639 s). What issue 43 adds:
6 checks, 280 check-s: drc/abutment_array_opposed 88 s, its planted runs right-right 88 s and
left-left 102 s, the unit tests and entry cases under 3 s (drc/abutment_array 103 s).

Issue 42 (2026-12-18, tree cbbeb13; later commits change README and GAPS.md only): a clean
clone, `HOME` an empty folder, `PYTHON_EXE` and `FLOW_HOME` unset, `CI=true taskset -c 0,1 bash
.ci/run`, the other six cores nearly idle: 647 passed, 0 failed, **96.5 min wall**, over CI's
60 minutes. `make setup`, the build and `make all` 30.1 min; the checks 66.4 min, 132.7
check-min. What issue 42 adds: the independent check simulates every point of every table (49
per arc and side state, 4 per constraint table) where it simulated four: indep/liberty ff 947
s, tt 856 s, ss 792 s (were 270, 151 and 238 s in issue 41's run), 32 check-min more; on 8
jobs here one corner takes 6 min wall and 940 CPU-s (198 CPU-s before). The six new checks take
5 check-s in all. The characteriser's constraint decks at the tight accuracy cost the same CPU
(measured on yb_dfrrq_1's slow setup table: 31.9 s against 31.4 s). `flow/run_checks.py` now
starts block/routed and indep/liberty/* first, since the late phase reads what they write;
then block/routed 663 s.

Issue 41 (2026-12-18, tree 2db56f9; later commits change README and GAPS.md only): a clean
clone, `HOME` an empty folder, `PYTHON_EXE` and `FLOW_HOME` unset, `CI=true taskset -c 0,1 bash
.ci/run`, the other six cores idle: 641 passed, 0 failed, **83.3 min wall**, over CI's 60
minutes. `make setup`, the build and `make all` 30.9 min; the checks 52.3 min, 104.6 check-min
(block/routed 627 s, indep/liberty ff 270 s, ss 238 s, tt 151 s, sensor/flag_sets 148 s,
drc/abutment_array 122 s). What issue 41 adds: the pin-access checks take 139 check-s in all
(`views/router_pin_access` 35 s, its two planted faults 55 and 27 s, the case and its planted
run 8 and 6 s, `unit/flow/pin_access` 8 s), against about 40 s for the old two-place check; the
whole sweep (118 CPU-min) is `make pin-access`, outside CI. block/routed took 627 s against
issue 40's 497 s on the same kind of machine; its block now has 241 logic cells (was 237).

Issue 40 (2026-12-18, tree b86320e; later commits change README and GAPS.md only): a clean
clone, `HOME` an empty folder, `PYTHON_EXE` and `FLOW_HOME` unset, `CI=true taskset -c 0,1 bash
.ci/run`, the other six cores idle: 636 passed, 0 failed, **77.3 min wall**, over CI's 60
minutes. `make setup`, the build and `make all` 28.8 min; the checks 48.5 min, 96.9 check-min
(block/routed 497 s, indep/liberty ff 276 s, ss 180 s, tt 146 s, sensor/flag_sets 140 s,
drc/abutment_array 122 s). This session's machine is slower than issue 32's check by check
(block/routed 497 s against 265 s, drc/abutment_array 122 s against 74 s, none of it changed
here). What issue 40 adds: the characterisation of the three cells with several side states
(yb_aoi21_1, yb_oai21_1: 108 decks each, was 66; yb_mux2_1: 129, was 87) took 104, 81 and 123 s
on the 2 pinned jobs, about 2 min more than their old deck counts would; the independent check
simulates 18 more decks per corner (inside indep/liberty/*, kit/like-for-like/every-row); the
10 new checks take 5 check-s in all.

Issue 32 (2026-12-18, tree 8b07b33; later commits change README, GAPS.md and a docstring
only): a clean clone, `HOME` an empty folder, `PYTHON_EXE` and `FLOW_HOME` unset, `CI=true
taskset -c 0,1 bash .ci/run`: 626 passed, 0 failed, **49.5 min wall**. `make setup`, the build
and `make all` 18.0 min, while the suite ran on the other six cores for its first 14 min; the
checks 31.6 min, 63.2 check-min (block/routed 265 s, indep/liberty ff 169 s, tt 102 s, ss 101
s, sensor/flag_sets 93 s, drc/abutment_array 74 s). What issue 32 adds: 36 checks, 53
check-s in all (`fault/func-levels/logic_levels-damage` 25 s, each level case 0.5-0.9 s).

Issue 31 (2026-12-17, tree d27efae; later commits change README and GAPS.md only): a clean
clone, `HOME` an empty folder, `PYTHON_EXE` and `FLOW_HOME` unset, `CI=true taskset -c 0,1 bash
.ci/run`: 590 passed, 0 failed, **48.8 min wall**. `make setup`, the build and `make all` 18.3
min, while the suite ran on the other six cores for its first 20 min; the checks 30.5 min,
61.0 check-min (block/routed 261 s, indep/liberty ff 171 s, ss 94 s, tt 94 s, sensor/flag_sets
89 s, drc/abutment_array 66 s). This session's machine is faster again than issue 30's
(block/routed 727 s there). What issue 31 adds: the extraction gate inside each of the 57 Magic
runs of `make all`, 1.6 s in all (`pex/parasitics/every-extraction` reads them again in 1.6 s),
and 1.1 check-min of checks (`pex/delay/yb_xor2_1` 55.5 s, one characterisation of yb_xor2_1
at typ; the case 8.5 s; the others under 2 s).

Issue 30 (2026-12-17, tree 4619dff; later commits change README and one argument parser only):
a clean clone, `HOME` an empty folder, `PYTHON_EXE` and `FLOW_HOME` unset, `CI=true taskset -c
0,1 bash .ci/run`, the other six cores idle: 580 passed, 0 failed, **115.4 min wall**. `make
setup`, the build and `make all` 41.1 min; the checks 74.3 min, 148.6 check-min. This session's
machine is slower than the one of issue 29's runs, check by check: block/routed 727 s (448),
indep/liberty ff 383 s (243), ss 265 s (154), tt 213 s (118), drc/abutment_array 175 s (78),
sensor/flag_sets 206 s (126). What issue 30 adds: `kit-pex` in `make all`, 30 s (20 Magic
runs), and 3.0 check-min of checks (`kit/like-for-like/every-row` 150.5 s, the others under
10 s each). `make kit-cells`, heavy and not in CI: 11.2 min wall / 20.7 CPU-min on 2 pinned
cores (of which sg13g2_dfrbpq_1 about 2 min).

Issue 29 (2026-12-17, tree e8e7728, the other six cores idle but for a few short runs): a clean
clone, `HOME` an empty folder, `PYTHON_EXE` and `FLOW_HOME` unset, `CI=true taskset -c 0,1 bash
.ci/run`: 571 passed, 0 failed, **59.2 min wall**. `make setup`, the build and `make all` 21.5 min;
the checks 37.7 min, 75.3 check-min (block/routed 448 s; indep/liberty ff 243 s, ss 154 s, tt
118 s; sensor/flag_sets 126 s; sensor/flag_clear_switching 81 s; drc/abutment_array 78 s). The 16
checks of issue 29 took 6.3 check-min (each case row 25-31 s). The same command on tree e15ffad
(two checks of under a second more, `sensor/case/gaps-row` and its planted fault; the other
cores idle once its checks began): 573 passed, 0 failed, **74.5 min wall**: `make all` 24.3 min,
the checks 50.0 min, 100 check-min, every check about a third slower (block/routed 499 s,
indep/liberty ff 322 s; the case rows 38-44 s). One run under 60 minutes and one over it, on
trees that differ by under a second of checks: GAPS.md keeps the row.

Issue 28 (2026-12-17, tree 1fed9c4, the other six cores idle), measured the same way as below:
- **The run.** A clean clone, `HOME` an empty folder, `PYTHON_EXE` and `FLOW_HOME` unset,
  `CI=true taskset -c 0,1 bash .ci/run`: 555 passed, 0 failed, **66.1 min wall / 130 CPU-min**.
  This is over CI's 60 minutes, and GAPS.md keeps the row.
- **Where the time went.**
  - `make setup`, the build and `make all`: about 26 min. In it, characterisation on 2 jobs:
    logic cells 12.7 min; yb_dffq_1 275 s wall / 547 CPU-s; yb_dfrrq_1 435 s / 857 CPU-s.
  - The checks: about 40 min, 80 check-min. The heaviest: block/routed 341 s; indep/liberty ff
    236 s, ss 153 s, tt 151 s; sensor/flag_sets 145 s; drc/abutment_array 111 s;
    char/test_seq_liberty 96 s.
  - The 60 checks of issue 28 took 9.2 check-min; the resim checks they replace are gone.
- **Changed after that run, not yet measured on 2 pinned cores.** The independent check went
  from nine points per arc to four, and its constraint decks got shorter. On the 8-core machine
  (8 jobs) indep/liberty/* now take 145-153 s each, down from 250-255 s.

CI as a new user meets it (2026-12-17, issue 27, tree 1e015f8, the other six cores idle): a
clean clone, `HOME` an empty folder, `PYTHON_EXE` and `FLOW_HOME` unset,
`CI=true taskset -c 0,1 bash .ci/run`: 545 passed, 0 failed, **54.0 min wall / 106 CPU-min**
(`make setup` and the build 0.4 min, `make all` 23.5 min, the checks 30.0 min, 59.9 check-min:
block/routed 331 s, sensor/flag_sets 145 s, sensor/flag_clear_switching 86 s,
drc/abutment_array 69 s; the six checks of issue 27 under 2 s each). The same command on the
final tree of issue 27 (e48452d): 545 passed, 0 failed, 57.4 min wall / 113 CPU-min. Every stage ran about 13 %
faster than in the measurement below on a tree that differs from this one only in the block and
its checks, so the gap to 60 min is within the spread between two such runs: GAPS.md keeps the
row. Issue 10, final tree 1a31b44, the same command: 539
passed, 0 failed, **62.1 min wall / 119 CPU-min** (`make setup`, the build and `make all` 27.5
min, the checks 34.6 min, 69 check-min: block/routed 425 s, sensor/flag_sets 149 s,
drc/abutment_array 99 s). An earlier tree (44d4d5f), `taskset -c 2,3` beside another pinned
run on two other cores: 509 passed, 0 failed, 63.7 min wall / 123 CPU-min (`make setup` and
the build 1 min, `make all` 28.5 min, of which the flip-flops' characterisation 13.5 min after the
logic cells' 14 min; the checks 34.7 min on 2 jobs, 69 check-min: block/routed 454 s,
sensor/flag_sets 129 s, drc/abutment_array 103 s, char/test_seq_liberty 96 s; the 184 gate-limit,
spec, entry-point, report and LVS-size checks of issue 10 about 12 check-min). The same tree one commit
earlier, pinned to cores 0,1: 505 passed, 62.0 min wall / 119 CPU-min. On 6 cores of the 8
(`taskset -c 2-7 make test JOBS=6`, build/ already made), final tree: 539 passed, 10.9 min wall /
62 CPU-min.
One run under CI's 60 minutes on 2 cores and one over it: the row of GAPS.md stays.

Earlier measurements on the 8-core development machine (2026-12-16) while other jobs loaded it
(load 7); CI gets 2 cores. Whole `make test` on a clean clone pinned to 2 cores (`taskset -c 6,7 bash .ci/run`,
before yb_monitored was merged): 302 passed, 74 min wall / 139 CPU-min, of which `make all` 40 min
(logic-cell characterisation 25 min, flip-flops 14 min) and the checks 34.5 min. CI's own
machine ran the previous tree (pinned here: 40 min) in 23 min. After merging yb_monitored:
`make checks JOBS=5` 316 passed, 15 min wall / 72 CPU-min. Final tree, clean clone, `make test JOBS=7`
(load 7): 316 passed, 25.6 min wall / 155 CPU-min. Heaviest single checks (pinned run):
block/routed 523 s, sensor/flag_sets 136 s, drc/abutment_array 111 s, char/test_seq_liberty 102 s.

| stage | time |
|---|---|
| build + cells + flatten + PEX (28 cells) | under 1 min |
| characterisation, 19 logic cells x 3 corners (`make all`) | issue 40, every side state of an arc (1065 decks): 15.3 min wall on 2 pinned jobs on a slower machine; issue 28: 12.7 min wall on 2 pinned jobs (step by truncation error, 50 ps bound); before, 14 min wall, 31 CPU-min |
| characterisation, 2 flip-flops x 3 corners (2 jobs, load about 10) | issue 28, 2 pinned jobs: yb_dffq_1 275 s wall / 547 CPU-s, yb_dfrrq_1 435 s / 857 CPU-s; before: yb_dffq_1 281 s wall / 544 CPU-s; yb_dfrrq_1 607 s wall / 1107 CPU-s |
| flip-flop checks (DRC, LVS, sim tt/ss, faults; 2 jobs; before issue 28 also resim) | 1-22 s each; tests/char/test_seq_func 46 s, test_seq_liberty 55 s |
| DRC per context | 10-30 s each; each abutment array about 1.5-2 min (issue 43, 8-core machine: `abutment_array_opposed` 93 s, each planted run on it about 95 s) |
| LVS per cell | 4-15 s |
| planted faults (7 kinds, 40 instances) | 1-30 s each |
| structures (issue 5): DRC / LVS / extracted sims (18) / faults (8) | 29-64 s / 8-21 s / 3-11 s each / 2-65 s each; about 6 CPU-min in all |
| monitored block yb_monitored (3 jobs): yabis + flatten + Magic PEX / DRC / LVS + well check / 6 whole-block extracted benches / faults monitor-cut, nbulay-shrunk | under 5 s / 25-29 s / 7 s / 34-37 s each (3.6 CPU-min) / 31-37 s, 33-40 s; about 5.5 CPU-min in all |
| shift register yb_shiftreg (issue 5; 2 jobs, machine loaded): DRC / LVS / extracted sims (6) / faults stage-cut, metal3-gap, lef-pin | 20-29 s / 6-7 s / 59-110 s each, about 7 CPU-min for the six / 71 s, 22-30 s, 0.6 s |
| `make shiftreg-fmax` (11 extracted runs, 2 jobs) | 290 s wall, 453 CPU-s |
| `make shiftreg-rc` (R+C extraction 1.5 s, two runs on 2 jobs) | about 4.5 min wall; tt 27 C run 213 CPU-s |
| sensor checks, schematic level (23: 9 proofs, 14 planted faults) | 9.4 CPU-min, 4.7 min wall on 2 jobs |
| sensor layout (issue 4): yabis + Magic PEX of both sensors | under 2 s |
| sensor layout checks (29: DRC 17-32 s, LVS 5-8 s, LEF, 5 extracted benches 26-108 s, unit test, 16 planted faults 0.5-31 s; 3 jobs, load about 8) | 10.1 CPU-min, 3.6 min wall |
| sensor recalibration on the layout-true load (2026-12-16, 5 jobs, by hand with calibrate.py): pulse table 18 conditions / P X = 1..3 x 9 conditions / N X = 4 x 9 / design-point benches both sides x 9 | 3.5 min wall, 15 CPU-min / 10.5 min wall on 4 jobs / 14 min wall on 1 job / about 4 min wall |
| `make sensor-heavy` (2026-12-16, 8 jobs, two runs): pulse table 18 conditions / X = 1..10 x 2 sides x 9 conditions (180 bisections) / design-point benches | 133-159 s / 25.4-27.5 min / 1.5-1.7 min; 29.1-31.8 min wall in all |
| `make sensor-heavy` as published (2026-12-16, 6 jobs beside `make all JOBS=2`; pulse table on the extracted sensors) | 151 s / 30.1 min / 82 s; 34.0 min wall in all |
| sensor + bbics + monitored checks (`run_checks.py --only sensor,bbics,monitored`, 65 checks, 5 jobs) | 6.3 min wall, 26.5 CPU-min |
| issue 29 case rows on the extracted block (`sensor/case/*`: 11 rows and 2 planted runs; amplitude bisection, 7-9 short decks, then a 48 ns flag run) | 25-31 s each in the pinned CI run, 6.3 check-min with the unit and entry tests |
| `make sensor-case-table` (11 rows, 8 jobs) | 53 s wall, 5.1 CPU-min |
| `make sensor-layout-heavy` (3 jobs) | 3.1 min wall, 7.9 CPU-min |
| routed block `block/routed` (ORFS 2 threads, DRC, LVS, planted fault, STA, cell presence; yb_block as of issue 28: 237 logic cells, every row cell at least once) | 341 s in the pinned CI run of issue 28; 5.5 min in the pinned CI run of issue 27 (ORFS 4.4 min, DRC 0.8 min, LVS and its planted fault 0.3 min); 3.6 min with NUM_CORES=2 on the otherwise idle 8-core machine; earlier (246 logic cells, no yb_buf_4 or decap): 8.7 min on 2 pinned cores; 8.2 min with 3 threads (ORFS 3.5 min, DRC 2.6 min incl. one KLayout crash rerun) |
| `views/router_pin_access` (issue 41: the record's 46 keys, and yb_nand3_1's 224 classes live in both layer sets, 2 jobs) / `fault/router-pin-access/*` (one cell, one layer set) / the case and its planted run (12 lines x 2 layer sets, 2 jobs) / `unit/flow/pin_access` | 28 s / 30-53 s / 5 s each / 8 s (4 jobs beside other work); before, one R0 and one MX place per cell: 31-43 s |
| `make pin-access` (23 cells x 224 classes x 2 layer sets, 6 jobs, one thread each) | 26.4 min wall, 118 CPU-min: measured on the landed library: yb_dfrrq_1 25 min and yb_dffq_1 16 min of CPU per layer set, yb_mux2_1 4.5 min, yb_inv_1 2 s; yb_nand3_1 after the mend about 25 s |
| kit comparison run (`make block BLOCK_KIT=1`, beside our checks) | about 2 min more |
| whole check suite (316 checks, JOBS=5, load 7) | 15 min wall, 72 CPU-min |
| whole check suite (317 checks, JOBS=6, beside `sensor-layout-heavy` on 2 jobs) | 10.4 min wall, 56 CPU-min |
| `make all JOBS=2` from a clean build/, beside `sensor-heavy` on 6 jobs | 29.2 min wall, 57 CPU-min |
| whole `make test` on a clean clone (`CI=true bash .ci/run`, 8 cores, idle machine, DRC on one KLayout thread) | 317 passed, 14.9 min wall, 99 CPU-min |
| whole `.ci/run` on a clean clone pinned to 2 cores, empty HOME, no PYTHON_EXE/FLOW_HOME (2026-12-17, final tree, 539 checks) | 539 passed, 62.1 min wall, 119 CPU-min (make all 27.5 min, checks 34.6 min) |
| gate-limit cases (issue 10, pinned 2-core run): DRC M1.b/M1.a/nmosi.b at and past the limit (6) / resim +-9/11 % (32; replaced in issue 28 by the 26 gate/indep cases, under 0.5 s each) / slot, LEF pin, DC, Liberty digits (17) / sensor and monitored gates with their planted stale-limit runs (40) / spec, entry, report, release, LVS-size cases (89) | 12-17 s each, 1.4 check-min / 0.9-2.9 s each, 0.9 check-min / under 1 s each / 0.5-75 s each, 8.2 check-min / 0-12 s each, 1.2 check-min |

Characterisation controls ngspice's step by its truncation error (`reltol=1e-5 trtol=0.2`): the solver
then shortens its own step over each output edge, and a 50 ps bound holds it between edges. With
ngspice's defaults the step stayed at the print step (up to 20 ps) through edges of 20-30 ps, and
transitions at 1 fF came out 15-32 % slow (issue 28). Measured on yb_mux2_1 at tt against a run
with 1/20 of the print step: delays and transitions within 0.5 %. An edge's window also ends only
when the output is within 0.1 % of its rail, not 2 %. Otherwise the tail of a heavy load's edge
was counted in the next edge's energy: yb_xor2_1 fall_power at 0.3 pF was 36 % high.

## Where the packages came from
Everything the statement of work names ships with the machine image: the IHP SG13G2 kit 0.3.0
(`$PDK_ROOT/ihp-sg13g2`), KLayout 0.30 and its Python module (`$PYTHON_EXE`, with pandas, PyYAML,
docopt for the kit's scripts), Magic 8.3, ngspice 45 with the kit's PSP OSDI models, OpenROAD and
OpenSTA, Icarus Verilog, CMake and GCC 12. `flow/setup.sh` installs CMake, g++ and make from
Debian when missing and verifies the rest. No other package is used.
