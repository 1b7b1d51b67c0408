"""max_capacitance of an output pin: the largest load at which every output transition of the
pin's tables, at every input transition, stays within max_transition.

max_transition is the tables' largest input transition (index_1[-1], as the pins say). The
tables are interpolated linearly in load between their points; MARGIN keeps the limit clear of
that interpolation's error, and the independent check (char/indep) simulates the limit itself.
"""
import math

MARGIN = 0.02
# written to a tenth of a fF, rounded down
RESOLUTION_PF = 1e-4


def load_within(loads, transitions, limit):
    """Largest load (linear in the table) whose transition is <= limit; transitions rise with load."""
    if transitions[0] > limit:
        raise ValueError('the output transition %g ns exceeds %g ns even at %g pF' % (
            transitions[0], limit, loads[0]))
    for k in range(1, len(loads)):
        if transitions[k] > limit:
            a, b = transitions[k - 1], transitions[k]
            return loads[k - 1] + (loads[k] - loads[k - 1]) * (limit - a) / (b - a)
    return loads[-1]


def max_capacitance(cell, out):
    loads = cell['index_2']
    limit = cell['index_1'][-1] * (1.0 - MARGIN)
    cap = loads[-1]
    for arc in cell['arcs']:
        if arc['to'] != out:
            continue
        for kind in ('rise_transition', 'fall_transition'):
            for row in arc['tables'].get(kind, []):
                cap = min(cap, load_within(loads, row, limit))
    return math.floor(cap / RESOLUTION_PF + 1e-9) * RESOLUTION_PF
