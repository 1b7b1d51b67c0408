"""Which points the independent check simulates, and the side states of an arc.

Every arc: every point of its table (issue 42: a single entry off a sampled point went
unseen), and the output's max_capacitance at the slowest input (its transition must stay
within max_transition). The data pin's charge of a flip-flop: input transitions GRID.
"""
import itertools

import boolexpr

GRID = (0, 3, 6)
# an RC tail falls to arc_bench.SETTLED (0.1 %) in about five 20-80 % transitions
TAIL_TRANSITIONS = 5


def vectors(pins):
    return [dict(zip(pins, bits)) for bits in itertools.product((0, 1), repeat=len(pins))]


def sensitising_states(view, arc):
    """Every assignment of the other inputs (meeting the arc's `when`) under which the output
    follows the arc's input, in counting order: a timing tool uses an arc without `when` in
    each, so each is simulated (issue 40). ValueError if there is none."""
    others = [p for p in view['inputs'] if p != arc['from']]
    function = view['outputs'][arc['to']]
    states = []
    for side in vectors(others):
        if arc['when'] and not boolexpr.evaluate(arc['when'], side):
            continue
        low = boolexpr.evaluate(function, dict(side, **{arc['from']: 0}))
        high = boolexpr.evaluate(function, dict(side, **{arc['from']: 1}))
        if low != high:
            states.append(side)
    if not states:
        raise ValueError('%s: %s -> %s cannot be sensitised' % (view['name'], arc['from'], arc['to']))
    return states


def points_by_slew(table, max_cap):
    """[(i, [(j, load pF), ...])]: every point of the table, j = 'max_capacitance' for the
    output's limit (at the largest i)."""
    idx1, idx2, _ = table
    out = []
    for i in range(len(idx1)):
        loads = [(j, idx2[j]) for j in range(len(idx2))]
        if i == len(idx1) - 1 and max_cap is not None:
            loads.append(('max_capacitance', max_cap))
        out.append((i, loads))
    return out


def settle_hint(arc, i, j, load):
    """Window after an edge (ns): the committed table's delay and TAIL_TRANSITIONS transitions
    at (i, j), scaled up for a load beyond the table, and a margin; the bench lengthens a
    window that proves too short."""
    tables = arc['tables']
    if j == 'max_capacitance':
        j = len(tables['cell_fall'][1]) - 1
    scale = max(1.0, load / tables['cell_fall'][1][j])
    worst = 0.0
    for d, t in (('cell_rise', 'rise_transition'), ('cell_fall', 'fall_transition')):
        if d in tables:
            worst = max(worst, tables[d][2][i][j] + TAIL_TRANSITIONS * tables[t][2][i][j])
    return worst * scale + 0.2
