#!/usr/bin/env python3
"""char/drive_limit.py: max_capacitance is the load where the worst output transition reaches
max_transition less the margin (interpolated), the table's largest load when none does, the
smallest over every arc and edge of that pin only; an output too slow at the smallest load is
an error."""
import _util as U
import drive_limit as D

LIMIT = 2.5 * (1 - D.MARGIN)
cell = {'index_1': [0.1, 2.5], 'index_2': [0.01, 0.1, 0.3], 'arcs': [
    {'to': 'Y', 'tables': {'rise_transition': [[0.1, 0.5, 1.0], [0.2, 2.0, 3.0]],
                           'fall_transition': [[0.1, 0.4, 0.9], [0.2, 0.6, 1.2]]}},
    {'to': 'Z', 'tables': {'rise_transition': [[9.0, 9.0, 9.0], [9.0, 9.0, 9.0]]}}]}
want = 0.1 + 0.2 * (LIMIT - 2.0) / (3.0 - 2.0)
got = D.max_capacitance(cell, 'Y')
U.check(abs(got - want) <= D.RESOLUTION_PF and got <= want, 'interpolated crossing, rounded down: %g (%g)' % (got, want))
U.check(D.load_within([0.01, 0.1, 0.3], [0.1, 0.5, 1.0], LIMIT) == 0.3, 'no crossing: the largest load')
U.check(D.load_within([0.01, 0.1, 0.3], [0.1, 0.5, LIMIT], LIMIT) == 0.3, 'exactly at the limit: that load')
slower = dict(cell, arcs=cell['arcs'] + [{'to': 'Y', 'tables': {'fall_transition': [[0.1, 0.2, 0.3], [0.5, 2.45 * 2, 9.0]]}}])
U.check(D.max_capacitance(slower, 'Y') < got, 'a second, slower arc of the pin lowers it')
try:
    D.max_capacitance(cell, 'Z')
    U.check(False, 'an output over max_transition at the smallest load is refused')
except ValueError:
    U.check(True, 'an output over max_transition at the smallest load is refused')
U.finish()
