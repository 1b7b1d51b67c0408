"""Edges counted in a simulated waveform.

The switching gates (tests/sensor/check_noise.py, char/monitored_sim.py) judge the input
edges the chains' inputs made in the simulation, not the count the bench asked for: a
stimulus that ends early, an input not driven or not saved then fails the gate.
"""
import numpy as np


def count(v, level):
    """Crossings of level by the sampled waveform v.

    A crossing is a change from strictly below the level to strictly above it or back; a
    sample exactly at the level takes neither side, so an edge through it counts once and a
    waveform that only touches the level and returns counts none.
    """
    s = np.sign(np.asarray(v, dtype=float) - level)
    s = s[s != 0]
    return int(np.count_nonzero(s[1:] != s[:-1]))


def per_input(d, inputs, level, mask=None):
    """{input: crossings} of the raw file d's v(input) over mask (all samples if None)."""
    out = {}
    for name in inputs:
        v = d['v(%s)' % name.lower()]
        out[name] = count(v if mask is None else v[mask], level)
    return out
