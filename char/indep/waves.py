"""Piecewise-linear pin waveforms for the flip-flop benches.

A pin is (initial level 0/1, [(t_threshold ns, rising, slew ns), ...]): each event a straight
ramp whose input-threshold crossing falls at t_threshold and whose lower-to-upper time,
derated, is the slew (the Liberty's meaning of a table's transition index).
"""
from arc_bench import ramp_ns


def ramp_start(t_threshold, slew, thr):
    return t_threshold - ramp_ns(slew, thr) * thr['input']


def pwl(initial, events, vdd, thr):
    """ngspice source text."""
    level = initial
    points = [(0.0, level * vdd)]
    for t, rising, slew in sorted(events):
        start = ramp_start(t, slew, thr)
        if start <= points[-1][0]:
            raise ValueError('events at %g ns and before overlap' % t)
        target = 1 if rising else 0
        if target == level:
            raise ValueError('event at %g ns does not change the level' % t)
        points += [(start, level * vdd), (start + ramp_ns(slew, thr), target * vdd)]
        level = target
    return 'pwl(%s)' % ' '.join('%.6gn %.6g' % p for p in points)


def level_at(initial, events, t):
    """The settled level after every event whose threshold crossing is before t."""
    level = initial
    for when, rising, _ in sorted(events):
        if when < t:
            level = 1 if rising else 0
    return level
