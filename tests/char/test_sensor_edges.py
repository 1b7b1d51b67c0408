#!/usr/bin/env python3
"""The edge counter of the switching gates (char/sensor/input_edges.py): known counts on
synthetic waveforms, samples exactly at the threshold, a touch that is no edge, a window; then
the benches' own stimulus (bench.toggle_inputs) through ngspice, counted as the gate counts it."""
import os
import shutil
import sys
import tempfile

import numpy as np

import _util as U

sys.path.insert(0, os.path.join(U.CHAR, 'sensor'))
import bench  # noqa: E402
import behaviour  # noqa: E402
import input_edges as E  # noqa: E402
import limits  # noqa: E402

VDD, LV = 1.2, 0.6


def trapezoid(n_edges, flat=5):
    """0 -> VDD -> 0 ... with n_edges edges, one sample per unit of time; every ramp passes
    through a sample exactly at VDD/2 (the same float the counter compares with)."""
    v, hi = [0.0] * flat, False
    for _ in range(n_edges):
        v += [0.9, LV, 0.3] if hi else [0.3, LV, 0.9]
        hi = not hi
        v += [VDD if hi else 0.0] * flat
    return np.arange(len(v), dtype=float), np.array(v)


for n in (0, 1, 2, 7, 10, 100):
    t, v = trapezoid(n)
    on = int(np.count_nonzero(v == LV))
    U.check(E.count(v, LV) == n and on == n,
            '%d edges counted as %d (%d samples exactly at VDD/2)' % (n, E.count(v, LV), on))

# exactly at the level: an edge through it counts once, a touch of it none, a start on it none
U.check(E.count([0, LV, VDD], LV) == 1, 'low, at, high: one edge')
U.check(E.count([VDD, LV, LV, 0], LV) == 1, 'high, at, at, low: one edge')
U.check(E.count([0, LV, 0, LV, 0], LV) == 0, 'touching VDD/2 twice from below: no edge')
U.check(E.count([LV, VDD, VDD], LV) == 0, 'starting at VDD/2 and rising: no edge in the window')
U.check(E.count([LV, LV], LV) == 0 and E.count([], LV) == 0, 'flat at the level, or empty: none')
U.check(E.count([0, LV - 1e-9, 0], LV) == 0 and E.count([0, LV + 1e-9, 0], LV) == 2,
        '1 nV below the level: no edge; 1 nV above: up and down')

# the window: only the edges inside the mask (each edge takes 8 samples with its flat part)
t, v = trapezoid(10)
cut = 5 + 4 * 8          # after the 4th edge's flat part
d = {'time': t, 'v(in0)': v, 'v(in1)': np.where(t < cut, v, 0.0)}
each = E.per_input(d, ['IN0', 'IN1'], LV, t >= cut)
U.check(each == {'IN0': 6, 'IN1': 0}, 'per input after the 4th edge: %s (6 and 0 expected)' % each)
U.check(E.per_input(d, ['IN0', 'IN1'], LV) == {'IN0': 10, 'IN1': 4}, 'per input, whole run: 10 and 4')
try:
    E.per_input(d, ['IN2'], LV)
    U.check(False, 'an input the bench did not save is an error, not zero edges')
except KeyError:
    U.check(True, 'an input the bench did not save is an error, not zero edges')

# the benches' stimulus through ngspice: the count the gate sees for the default run and for
# the planted short one (fault/sensor/switching_edges_short)
root = tempfile.mkdtemp(dir=U.work('sensor_edges'))
for n, want in ((behaviour.NOISE_EDGES, behaviour.NOISE_EDGES), (limits.NOISE_EDGES_MIN - 2, limits.NOISE_EDGES_MIN - 2)):
    t0 = 2e-9
    spec = bench.toggle_inputs(behaviour.NOISE_PERIOD, n, t0)[0]
    tstop = t0 + n * behaviour.NOISE_PERIOD / 2 + 2e-9
    deck = ('* stimulus\nVIN0 IN0 0 %s\nR1 IN0 0 1k\n.control\nset num_threads=1\nset filetype=binary\n'
            'save v(IN0)\ntran 10p %g\nwrite out.raw\n.endc\n.end\n' % (spec, tstop))
    r = bench.run(deck, workdir=root)
    got = E.per_input(r, ['IN0'], bench.VDD / 2, r['time'] > bench.T_RESET + 0.2e-9)['IN0']
    U.check(got == want, 'toggle_inputs(%d edges) simulated: %d edges counted (%d expected)' % (n, got, want))
shutil.rmtree(root)
U.finish()
