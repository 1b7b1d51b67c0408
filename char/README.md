# char/: NLDM characterisation of the YABIS cells

Flow (paths are arguments; outputs go under build/ until they are committed to lib/):

```
python3 char/characterize.py --spec char/cells/yb_inv_1.json --netlist EXTRACTED.spice \
        [--subckt yb_inv_1] --corner tt,ss,ff --out 'build/char/{corner}/yb_inv_1.json' [--lef lib/yabis.lef]
python3 char/characterize.py --spec char/cells/yb_fill_1.json --corner tt,ss,ff --out 'build/char/{corner}/yb_fill_1.json'
python3 char/liberty_writer.py --corners tt,ss,ff --json-root build/char --out-dir lib [--lef lib/yabis.lef] [--compare DIR]
char/sta_read_check.sh lib/yabis_*.lib                  # OpenSTA: any warning/error line = FAIL
python3 char/compare_liberty.py lib build/lib            # structure identical, numbers equal to 4 digits
python3 char/resim_check.py --lib lib/yabis_typ_1p20V_25C.lib --cell yb_inv_1 --netlist N --corner tt
python3 char/damage_liberty.py --in LIB --out DAMAGED.lib --cell yb_inv_1   # halves cell_rise[4][4]
python3 char/indep/simulate.py --lib LIB --corner tt --pex-dir build/pex --out build/indep/tt.json
python3 char/indep/judge.py --lib LIB --sim build/indep/tt.json --corner tt
python3 char/func_check.py --netlist N --model models/yb_inv_1.v --corner tt|ss
python3 char/kit_spec.py --map yb_inv_1=sg13g2_inv_1 --kit-cell sg13g2_inv_1 --out build/kit/spec/sg13g2_inv_1.json
python3 char/kit_compare.py --ours lib/yabis_typ_1p20V_25C.lib --kit build/kit/lib/sg13g2_through_yabis_typ_1p20V_25C.lib \
        --map yb_inv_1=sg13g2_inv_1 --out reports/kit_comparison.md
python3 char/indep/kit_like_for_like.py --report reports/kit_comparison.md --ours-lib LIB --kit-lib KITLIB \
        --pex-dir build/pex --kit-pex-dir build/kit/pex --work DIR
```
The tests of this folder are tests/char/test_*.py and tests/char/indep/test_*.py, each run by the
suite (`char/test_*`, `unit/indep/*`).

Corners: tt = mos_tt 1.20 V 25 C (yabis_typ_1p20V_25C), ss = mos_ss 1.08 V 125 C
(yabis_slow_1p08V_125C), ff = mos_ff 1.32 V -40 C (yabis_fast_1p32V_m40C).

Cell spec (char/cells/<cell>.json, hand-written): cell, area (a LEF MACRO SIZE overrides it when
--lef is given), footprint, inputs, outputs {pin: Liberty function}, arcs [{from, to, sense
[, when]}], supplies {pin: power|ground|nwell|pwell}. A cell without inputs is physical-only
(area, footprint, pg_pins, cell_leakage_power: the DC operating point of the netlist given, which
`make char` always gives: a decap's gate leakage, 0 for a cell without devices; 0 without a
netlist); flags is_filler_cell / is_tap_cell / is_decap_cell are copied to Liberty.

`resim_check.py` / `seq_resim_check.py` re-run this characteriser's own bench at one table point:
a round trip of the Liberty writer for the characterisation tests (tests/char), not an
independent check. The independent check of every Liberty entry type is `char/indep/` (own
benches, own Liberty reader, no import of this folder's modules).

Method (all from the kit's own Liberty header and sg13g2_inv_1 tables):
- index_1 / index_2 and templates TIMING_DELAY_7x7ds1 / POWER_7x7ds1 (ns, pF).
- delay 50 % -> 50 %; transition 20 % -> 80 % divided by slew_derate_from_library (1).
- Input: linear ramp whose 20-80 % time equals index_1 (ramp 0-100 % = index / 0.6).
- Benches connect the subckt by port name (Magic's port order is arbitrary); VNW on VDD, VPW on
  VSS. An arc is simulated in every state of the other inputs that sensitises it (among those
  that meet its `when`), and each entry of its tables is the largest over those states: a timing
  tool uses an arc without `when` in all of them (issue 40; yb_aoi21_1 B1 has three such
  states, yb_oai21_1 B1 three, yb_mux2_1 A0 and A1 two each). Internal energy is the largest
  too. Flip-flop arcs: clear with CLK low and D = 1 (the other CLK / D states move it by at most
  1.6 %, measured at tt and ss).
- One ngspice deck per (arc, side state, input transition), holding 7 copies of the cell (one per load),
  each with its own VDD and input sources; rising then falling ramp; binary raw file analysed
  with numpy. Decks run in parallel (os.cpu_count()), ngspice with `set num_threads=1`.
- Transient accuracy: `.options reltol=1e-5 trtol=0.2` (common.TRANSIENT_ACCURACY) on every
  deck that measures output edges, so that ngspice shortens its own step over an edge of a few
  ps; the print step (1/100 of the input ramp, 4-20 ps) only bounds the step elsewhere. With
  ngspice's defaults the step stayed at that bound through fast edges: transitions at 1 fF came
  out 15-32 % slow (yb_mux2_1 S->X at the slowest input, both flip-flops' clk->Q; issue 28).
  The flip-flops' constraint decks carry it too (issue 42): with the defaults, a boundary at a
  slow data and fast clock transition came out 11-13 ps off (yb_dffq_1 hold at tt, yb_dfrrq_1
  recovery at ff), at the same CPU.
- max_capacitance of an output (char/drive_limit.py): the largest load at which every output
  transition of its tables, at every input transition, stays within max_transition (the
  largest index_1) less 2 %, interpolated linearly in load, written to 0.1 fF.
- Internal energy (pJ) = VDD * (charge from VDD over the edge - leakage charge) - load charge
  (C_load * dV on a rising output). Leakage currents come from the DC leakage deck. With this
  convention fall_power of an inverter is slightly negative (the PMOS gate-source charge returns
  to VDD when the input rises); rise + fall is the cell's energy per cycle beyond C*V^2.
- Input capacitance: charge from the input source during its ramp / VDD, mean over the 49
  points (range = min, max).
- Leakage: DC operating point for every input state (when = input state), cell_leakage_power =
  mean.

## Flip-flops (yb_dffq_1, yb_dfrrq_1)

```
python3 char/seq_characterize.py --spec char/cells/yb_dfrrq_1.json --netlist N --subckt ctx_yb_dfrrq_1 \
        --corner tt,ss,ff --out 'build/char/{corner}/yb_dfrrq_1.json' [--constraint-index 0.0186,1.263]
python3 char/seq_func_check.py --netlist N --subckt S --model models/yb_dfrrq_1.v --corner tt|ss
python3 char/seq_resim_check.py --lib lib/yabis_typ_1p20V_25C.lib --spec char/cells/yb_dfrrq_1.json \
        --netlist N --subckt S --corner tt
```
- clk->Q (and RESET_B->Q clear) on the full 7x7 grid, as the logic cells.
- Setup/hold of D and recovery/removal of RESET_B: bisection of the data-to-clock offset to
  2 ps at the 2x2 points (0.0186, 1.263 ns) x (0.0186, 1.263 ns), entries 1 and 3 of the kit's
  CONSTRAINT_4x4 index; the Liberty carries them in a CONSTRAINT_2x2 template. A point passes
  when Q makes the expected transition without a glitch and clk->Q stays within 10 % of a copy
  with a wide margin. The 4x4 grid (`--constraint-index 0.0186,0.51636,1.263,2.5074`) is four
  times the constraint CPU; the 2x2 keeps `make all` within the CI budget (times in the top
  README).
- liberty_writer.py writes cells whose JSON has "sequential" through seq_liberty.py (ff group,
  clock pin, constraint timing groups, constraint template).
