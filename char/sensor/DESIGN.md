# yb_bbics_n / yb_bbics_p: how the sensors were reconstructed

Reference: bastos2012 (`docs/references/bastos2012_sibbics.txt`), sections 3 and 4; its Fig. 2
is not in the text. Measured numbers are in `reports/sensor_calibration.md` (tables in `reports/sensor/`); the scale of
the problem is in `/work/shared/SENSOR_FACTS.md`.

## What is kept from the paper and what had to change

Kept: a flag latch of four transistors 5-8 (5 and 7 long and weak, 6 and 8 sized by X); the
monitored bulk reaching the latch through transistor 2; a sleep transistor 9 tying the bulk to
its rail; the amplifier's bias going off in sleep; a reset; the design factors X and Y and the
paper's calibration (for each X, the smallest Y that latches the flag for the minimum fault and
the largest Y whose flag stays clear without a fault, both by bisection).

Changed, because of scale: at 1.2 V on SG13G2 the minimum fault lifts the isolated p-well by
only about 60-70 mV (NWell: about 150 mV, its capacitance is smaller), and a latch alone trips
at hundreds of mV. So transistor 2 is the input of a differential amplifier that compares the
well with the pad's bias reference (VBN / VBP) and reaches the latch through a set device.
The amplifier's offset is set by Y, which makes the paper's "Y too large: the flag latches
with no fault" a plain property of the amplifier (Y = 8 balances its inputs).

## How this maps to bastos2012 Fig. 2(a)

The paper's text (sec. 3.1; the figure itself is not in our copy) makes the latch 5-8 itself
the amplifier of the bulk current that reaches it through transistor 2, with X on 6 and 8,
a reset and the sleep transistor 9; it names no separate amplifier stage. Our reconstruction
keeps that chain (bulk -> transistor 2 -> latch 5-8 -> Flag_N, with 9 and the reset) and
adds a differential pre-amplifier at transistor 2 (M2 against M3, tail M4, mirror M10/M11,
set device M12) because the 60-150 mV well step at 1.2 V is below what the latch alone
resolves: Y moves from the input's size to the pair's offset, X stays on 6 and 8.

## NMOS side (yb_bbics_n), device by device

| device | role | why this way |
|---|---|---|
| M1 | bulk tie, NMOS 0.15/3 µm, gate at VDD, VPW_MON to VBN | Tens of kΩ: 20 nA of well leakage moves the well 1-2 mV, while the well's ~265 fF gives a time constant of 12-24 ns, so the fault's charge shows as a voltage step the amplifier can see. Sits in the monitored well (bulk = VPW_MON) so VBN may bias the well either way. |
| M2 | amplifier input on the well (the paper's transistor 2), PMOS 8·Wmin/0.5 | A PMOS pair works with both inputs near 0 V (an NMOS pair would need gates above its tail). |
| M3 | amplifier input on VBN, PMOS Y·Wmin/0.5 | Y sets the built-in offset: about n·kT/q·ln(8/Y) in weak inversion. Comparing against VBN (not VSS) keeps the threshold when the pad forward/reverse biases the well. |
| M4 | tail, PMOS 0.15/4, gate = SLEEP | Long: about 1 µA. Off in sleep, so the sleep mode removes the bias current (SENSOR_FACTS: orders of magnitude). |
| M10, M11 | NMOS mirror, 0.3/1 | Single-ended output B: rises when M3's current beats M2's. |
| M5, M7 | latch pull-ups, PMOS 0.15/4 (long, weak: the paper's "high ohmic") | The set device only has to overcome these. |
| M6, M8 | latch pull-downs, NMOS X·Wmin/0.13 (the paper's X) | Hold the latch; X also moves the latch's trip point. |
| M12 | set device, NMOS 2·X·Wmin/0.13, gate B, pulls node1 | Scaled with X so that X keeps the paper's sense (a larger X amplifies more: Ymax falls with X, as in the paper's Table 1). |
| M9 | sleep transistor, NMOS 1/0.13, well to VSS, gate SLEEP | Stronger than M1, so in sleep the well goes to ground whatever VBN is. |
| M13, M13B, MR1/MR2 | reset: M13 drops FN, M13B lifts node1, MR1/MR2 invert RESET | Resetting one node only fought the weak latch devices and needed pulses of several ns. |
| M14-M17 | FLAG = not node1, FLAG_N = not FLAG | Taken from node1, the node the set device drives hard. |

FN is the paper's Flag_N (rises on a fault); FLAG = 1 means "fault seen".

## PMOS side (yb_bbics_p)

The complement (NMOS pair, PMOS mirror, latch with weak NMOS pull-downs and X-sized PMOS
pull-ups, PMOS set device 4·X·Wmin, PMOS sleep transistor tying the NWell to VDD through an
internal SLEEP inverter), with one addition: two matched NMOS source followers (MF2, MF3 with
long current sinks MF2S, MF3S, off in sleep) shift both inputs from near VDD to about 0.7 V.
Without them the NMOS pair (inputs at VDD, body effect) and the PMOS mirror need about the same
0.45 V, which left 10-70 mV of drain-source room for the pair: it worked as an absolute, not a
differential, detector, and its window moved across corners until none was common. A PMOS pair
cannot take inputs at VDD. The followers cost four devices and about 1 µA.

## X and Y in this reconstruction

- Y = W(M3)/Wmin against W(M2) = 8·Wmin. Small Y: the amplifier needs a large well step
  (Ymin); Y near 8: millivolts suffice, and above about 8 it trips without a fault (Ymax).
- X = W(M6) = W(M8) in Wmin; the set device M12 is 2·X (NMOS side) or 4·X (PMOS side)
  in Wmin. X sets how hard the amplifier output must drive to flip the latch.
- The design point is chosen over every corner and temperature: the X whose common window
  [max Ymin, min Ymax] is widest, and Y at its geometric centre (`design_point.py`).

## Benches (char/sensor)

- Monitored block: `schematics/sensors/yb_bbics_load.spice` (10 chains of 10 minimum
  inverters, NMOS on one isolated p-well, PMOS on one NWell), a parameter of every bench.
- Well junctions (changed 2026-12-16, see below): as the layout has them, with the numbers
  and method of `char/well_junctions.py` (the extracted whole-block bench): the chains'
  isolated p-well to its NWell ring + nBuLay, which is the PMOS rows' NWell VNW (365.5 fF, the
  kit's dpwdnw coefficients at 1.2 V reverse bias as a linear capacitor), the NMOS sensor's
  own p-well to VDD (15 fF), and VNW to the substrate through the kit's ddnwpsub over the
  22.28 x 42.8 µm nBuLay and the PMOS sensor's 4.84 x 2.79 µm NWell island. The p-well
  junctions are linear because the kit's isolbox diode, whenever the well is held through a
  resistance (as here, the tie), sends ngspice's operating point to a false solution near
  -8.5 V (in the breakdown region of its inner diode) whatever the options tried
  (gmin/source stepping off, nodeset, ic, KLU).
- The other well: as in the block, it floats on the other side's sensor (its schematic at
  X = Y = 1: only its tie, sleep device and input gate touch the well; own supply VDDO), so
  the 365 fF junction between the wells loads the monitored well in series, as in the layout.
  Tied to its rail instead (VPW on VSS for the PMOS side), the calibrated pulse moved VNW only
  32-42 mV against 53-71 mV in the extracted block, and the window moved up against Ymax
  (measured 2026-12-16: P X = 1 window [6.30, 8.00], the centre Y = 7.1 then re-set after the
  80 ns reset at ff 125 C in the extracted block, VNW still 7 mV low; N X = 4 Y = 6.8 inside
  [6.46, 8.40] but the extracted N missed the pulse in the reset bench at ss 27 C). Floating,
  the bench's VNW step at ss 125 C is 67 mV against the block's 53 mV, so the block (CI
  `sim/structures/yb_monitored/*`) remains the final check of Ymin.
- Fault: `fault.py`, bastos2012 eq. (1) with tr = 5 ps and tf solved for 50 ps width at half
  peak, written as a finely sampled PWL source (each sample is a simulator breakpoint, so the
  rest of the bench can take 50 ps steps). Victims: C0N1 (NMOS side; IN0 low so its NMOS is
  off; current drawn from the node into the p-well) and C0N2 (PMOS side; PMOS off; current
  drawn from the NWell into the node).
- Flag criterion: FLAG above VDD/2 within 20 ns of the fault, not before it, and still set at
  the end of the window (a glitch is not a latch).
- Reset is exercised 80 ns after the fault: the well returns to its tie with a 12-24 ns time
  constant; a reset while the well is still lifted sets the flag again, as it should.

## Layout (issue 4)

`src/cells/sensor_layout.cpp` draws each sensor from its device list (`sensor_n.cpp`,
`sensor_p.cpp`, device for device the CDL): one line of single-finger devices, PMOS in an
NWell row on top, NMOS below, a Metal2 routing channel between (one track segment per net,
Metal1 columns from each terminal; rail terminals go straight to their rail). The two rows
have their own cursors, so short devices of one row sit beside the long ones (L = 4-16 um)
of the other; an NMOS may also be drawn in the upper row, in an opening of its NWell (the
PMOS side's tail M4 lies there, above the sink MF2S), and the row the monitored well's
devices leave free starts at the cell's edge beside them (NMOS side: PMOS in the VDD NWell
above the isolated p-well's ring; PMOS side: NMOS under the monitored NWell's row). The order keeps the slow nodes short: the amplifier
outputs A/B (a few uA into their capacitance; on the extracted PMOS side, B's 4.6 fF alone
was worth 10 of 15 ns of response at ss 27 C in an earlier placement) and the latch nodes. The monitored-bulk devices M1 and M9 sit at the left end in their own well:
an isolated p-well (nBuLay under an NWell ring, the ring merged with the VDD NWell) on the
NMOS side, an NWell island NW.b1 from the VDD NWell on the PMOS side, each with its own tie
to VPW_MON / VNW_MON. Extracted figures, leakage and overhead: `reports/sensor_layout.md`.

## Known limits

- No mismatch analysis: the threshold margin is about ±20 % in Y on the NMOS side, a few
  millivolts at the pair's input; the pair's random offset is of the same order. A Monte Carlo
  run with the kit's mismatch models is the next step before tape-out.
- The bench's bias pads are ideal sources; VBN/VBP range not swept.

## Calibration as run (2026-12-16) and the design point

First calibration (superseded): on a load with a 16.5 x 20 µm NWell (~43 fF) and the p-well as
200 fF to a separate VISO; tt 27 C X = 1..10 and nine conditions for X = 1, 2, 4 gave N X = 4,
Y = 6.8 and P X = 1, Y = 5.2667. In the extracted whole block (`char/monitored_sim.py`) VNW is
one net with the ring and the 22.3 x 42.8 µm nBuLay and meets the p-well through ~365 fF, the
calibrated pulse moved VNW only 53-71 mV, and the P flag missed it at ss (-40/27/125 C).

Recalibration on the layout-true load (`yb_bbics_load.spice` as above, other well floating on
the other sensor):
- Pulse amplitudes re-run at all nine conditions (`pulse_table.py`, other well still on its
  rail then): within 0.11 % of the first table (the victims did not change).
- Intermediate run with the other well on its rail (not published): P X = 1..10 at all nine
  conditions gave X = 1, window [6.296 (ss 125 C), 8.000 (ff 125 C)], Y = 7.1; in the extracted
  block that Y re-set after the 80 ns reset at ff 125 C (VNW still 7 mV low), and the
  extracted N at Y = 6.8 missed the pulse in the reset bench at ss 27 C. That bench was too
  pessimistic for Ymin (VNW step 32-42 mV against the block's 53-71 mV), hence the floating
  other well.
- Published (`reports/sensor/calibration.csv`): P X = 1, 2, 3 at all nine conditions
  (window ratios 1.530, 1.407, 1.357 for X = 1, 2, 3; X = 1: [5.229 (ss 125 C), 8.000
  (ff 125 C)]) -> X = 1, Y = 6.4667 (W(M3) = 0.97 µm). On the intermediate bench the window
  never widened with X from X = 1 to 10 (ratio 1.271 down to 1.012), which is why X > 3 was
  not re-run. N X = 4 at all nine: [5.506 (ss -40 C), 8.400 (ff 125 C)], the first
  calibration's window to the digit; the point X = 4, Y = 6.8 is kept (`design_point.py
  --keep`; the rule itself gives the same Y, sqrt(5.506 x 8.400) = 6.80, so `make
  sensor-publish` reproduces it), the schematic, CDL and layout of yb_bbics_n are unchanged. N X = 1..3, 5..10 were
  not re-run on the new bench.
- Check in the extracted block: FLAG_P_SIDE at ss 125 C in 12.97 ns (window 20 ns).

## The heavy calibration as published (2026-12-16, `make sensor-heavy`, 6 jobs, 34 min wall)

`reports/sensor/` now holds the complete calibration: X = 1..10 on both sides at tt/ss/ff x
-40/27/125 C (180 bisections) on the final bench (other well floating).
- Pulse table (151 s): found with the extracted drawn sensors at their point
  (`build/sensors/pex`, `pulse_table.py --sensor-n/--sensor-p --design`), because the
  amplitude is a property of the victim in the block as built. An earlier run on the
  schematic sensors (not published) gave amplitudes one 0.2 % bisection step lower at 3 of 18
  conditions (n tt -40 C 278.98 uA, p tt 27 C 352.48 uA, p ff 27 C 401.13 uA), and
  `sim/sensor_pex/flag_sets/p` then failed: the extracted yb_bbics_p loads VNW a little more
  than its schematic (the victim needs 352.500 uA at tt 27 C with it, 352.436 uA with the
  schematic). The published table: tt 27 C N 267.61 uA, P 352.87 uA; 0.1-0.6 % below the
  earlier partial table (that one had the other well on its rail). Amplitudes are written
  rounded up to 0.01 uA (a value rounded to nearest fell under the threshold once).
- Calibration (1807 s, the machine shared with `make all`) on that table.
- N: windows over nine conditions for X = 2..10 have ratios 1.343, 1.484, 1.526, 1.540, 1.483,
  1.477, 1.452, 1.452, 1.405; X = 1 has none (at ss -40 C no Y up to 64 latches). The rule
  gives X = 5 (Y = 6.7667, window [5.454 (ss 27 C), 8.400 (tt 125 C)]); X = 4 is 0.9 %
  narrower. Each edge is found to 2 %, so ratios closer than (1.02)^2 = 4 % cannot be told
  apart: the drawn X = 4, Y = 6.8 is kept, inside [5.506 (ss -40 C), 8.400 (ff 125 C)] with
  -19 % / +24 %.
- P: X = 1 is still the widest (1.504; X = 2..10 fall from 1.407 to 1.108). Window
  [5.318 (ss 125 C), 8.000 (ff 125 C)]; its centre 6.5333 is one 5 nm step of W(M3) from the
  drawn 6.4667, which is kept (-18 % / +24 %).
- `design_point.py --keep` refuses a kept X whose ratio is more than (1 + Y_TOL)^2 below the
  widest (test: `tests/char/test_sensor_design_point.py`); `make sensor-heavy` keeps both
  drawn points by default (`SENSOR_KEEP=n,p`; empty gives the bare rule).
- Design-point benches (82 s): the flag sets at all 18 conditions, response 1.74-5.25 ns (N),
  1.70-5.93 ns (P) on the schematic bench.

## At the slow library's own supply (issue 29, 2026-12-17)

Every bench above runs VDD = 1.2 V at every corner; the slow Liberty corner is ss at 1.08 V.
`char/monitored_case.py` runs the issue's case on the extracted yb_monitored at the row's own
supply, the amplitude bisected there (`reports/sensor/slow_supply.csv`, `make sensor-case-table`,
checked row by row by `sensor/case/c-r1-sensor-slow-supply/*`):
- ss 1.08 V: both sides miss the calibrated fault at -40, 27 and 125 C (well step 38.8-42.6 mV
  against 50.3-52.4 mV at 1.2 V); ss 27 C at 1.14 V misses too. At 1.2 V and at tt 1.08 V they
  latch.
- The schematic bench does not show it: at ss 1.08 V (schematic load, C0N1) the drawn sensors
  latch at -40/27/125 C (N 5.3-8.6 ns, P 7.1-9.2 ns) with a well step of 50-55 mV. That bench's
  victim needs 7 % less current to reach 50 % of VDD than the block's and its well moves 15-20 %
  more per pulse: its Ymin is optimistic, as noted above for the NWell.
- Resizing tried on copies of the extracted block (M3, and M6/M8/M12 for X, scaled in the
  netlist; `monitored_case.py` on rows 2 and 6-8, `monitored_sim.py` at tt/ss/ff 125 C, with the
  pulse table re-bisected at 1.08 V on the schematic bench). At the drawn X:
  - N (X = 4) latches row 2 (ss -40 C, the worst) from Y = 7.8 (7.7 misses) and flags during
    the PMOS-side pulse at tt 125 C from Y = 7.97 (7.8 passes);
  - P (X = 1) latches row 8 (ss 125 C) from Y = 7.0 (6.8 misses) and flags while the chains
    switch at tt 125 C at Y = 7.3 (7.13 passes).

  Windows of about 2 % (N) and 4 % (P), the calibration's own resolution: not taken. At X = 7 the
  N side latches row 2 from Y = 6.9 (6.7 misses), passes tt 125 C at 6.9 and, without a fault,
  ff 125 C at 1.32 V up to 7.8 (7.9 flags): a wider window, not carried through (layout,
  calibration and reports). The P side is the harder one: at X = 2 it latches row 8 at
  Y = 6.5 (6.0 misses) and re-sets after RESET at tt 125 C at 6.5 (6.0 passes); at X = 3,
  Y = 6.5 it latches row 8 and re-sets at tt 125 C as well. At X = 1, Y = 7.1 passes tt 125 C.
- So the sensors are calibrated and proven at 1.2 V only; GAPS.md holds the row.
