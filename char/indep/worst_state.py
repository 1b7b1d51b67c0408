"""What an arc's table must hold at a simulated point when several side states sensitise it
(issue 40): a timing tool uses an arc without `when` in every one of them, so each figure is
the largest over the states, whichever state gives it and in whatever order they were
simulated. A point of one state (an arc with `when`, a flip-flop) is its own worst.
"""
FIGURES = ('delay', 'transition', 'energy')


def points(sim_arc):
    """The arc's simulated points merged over side states: one point per (i, j), its edges one
    per output direction, each figure of FIGURES the largest of the states'; 'states' counts
    the states merged. Input charges are not merged (every state's counts, judge.py)."""
    merged, order = {}, []
    for p in sim_arc['points']:
        key = (p['i'], p['j'])
        if key not in merged:
            merged[key] = dict(p, edges=[dict(e) for e in p['edges']], states=1)
            order.append(key)
            continue
        into = merged[key]
        into['states'] += 1
        for e in p['edges']:
            same = [m for m in into['edges'] if m['input'] == e['input']]
            if not same or same[0]['output'] != e['output']:
                raise ValueError('%s->%s at %s: a state switches the output the other way' % (
                    sim_arc['from'], sim_arc['to'], key))
            for figure in FIGURES:
                if figure in e:
                    same[0][figure] = max(same[0][figure], e[figure])
    return [merged[k] for k in order]


def state_points(sim_arc, side):
    """The arc's simulated points in one side state (a dict of pin levels)."""
    return [p for p in sim_arc['points'] if p.get('side', {}) == side]
