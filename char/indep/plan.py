"""Which points the independent check simulates, and the side inputs of an arc.

Every arc: input transitions 1, 4 and 7 of the table's index_1 by loads 1, 4 and 7 of
index_2 (the corners and the middle of the 7x7 grid), and the output's max_capacitance at the
largest input transition (its transition must stay within max_transition).
"""
import itertools

import boolexpr

GRID = (0, 3, 6)
# an RC tail falls to arc_bench.SETTLED (0.1 %) in about five 20-80 % transitions
TAIL_TRANSITIONS = 5


def vectors(pins):
    return [dict(zip(pins, bits)) for bits in itertools.product((0, 1), repeat=len(pins))]


def side_inputs(view, arc):
    """First assignment of the other inputs (meeting the arc's `when`) under which the output
    follows the arc's input; ValueError if there is none."""
    others = [p for p in view['inputs'] if p != arc['from']]
    function = view['outputs'][arc['to']]
    for side in vectors(others):
        if arc['when'] and not boolexpr.evaluate(arc['when'], side):
            continue
        low = boolexpr.evaluate(function, dict(side, **{arc['from']: 0}))
        high = boolexpr.evaluate(function, dict(side, **{arc['from']: 1}))
        if low != high:
            return side
    raise ValueError('%s: %s -> %s cannot be sensitised' % (view['name'], arc['from'], arc['to']))


def grid_points(table):
    """[(i, j)] of GRID that the table has."""
    idx1, idx2, _ = table
    return [(i, j) for i in GRID if i < len(idx1) for j in GRID if j < len(idx2)]


def settle_hint(arc, i, j, load):
    """Window after an edge (ns): the committed table's delay and TAIL_TRANSITIONS transitions
    at (i, j), scaled up for a load beyond the table, and a margin; the bench lengthens a
    window that proves too short."""
    tables = arc['tables']
    scale = max(1.0, load / tables['cell_fall'][1][j])
    worst = 0.0
    for d, t in (('cell_rise', 'rise_transition'), ('cell_fall', 'fall_transition')):
        if d in tables:
            worst = max(worst, tables[d][2][i][j] + TAIL_TRANSITIONS * tables[t][2][i][j])
    return worst * scale + 0.2
