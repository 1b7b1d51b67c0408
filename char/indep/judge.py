#!/usr/bin/env python3
"""Compare every entry of a Liberty file with the independent simulation (simulate.py's JSON).

  judge.py --lib LIB --sim SIM.json --corner tt [--cells a,b]

Entries compared (tolerances.py): the header's voltage and temperature; each output's
function (every input vector's operating point; a flip-flop's ff group replayed on the
simulated sequence); each arc's timing_sense; cell_rise, cell_fall, rise_transition,
fall_transition, rise_power, fall_power at every point of the table (an entry no simulated
point compared fails, issue 42), each against the largest over the side states that sensitise
the arc (worst_state.py, issue 40); capacitance,
rise/fall_capacitance and their ranges; leakage_power per state and cell_leakage_power;
max_capacitance (the simulated transition at max_capacitance and the largest input transition
within max_transition); setup, hold, recovery and removal at every point of their tables (the
simulation brackets the committed value within flop_bench.BRACKET_NS). An entry type the
Liberty holds that nothing compared fails too. One line per failure, a count per entry type;
exit 1 on any failure.
"""
import argparse
import json
import os
import sys
from collections import Counter

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import boolexpr  # noqa: E402
import cell_view  # noqa: E402
import flop_bench  # noqa: E402
import liberty_reader  # noqa: E402
import ngspice_deck as nd  # noqa: E402
import tolerances as T  # noqa: E402
import worst_state  # noqa: E402
import entry  # noqa: E402  (flow/, on the path through ngspice_deck)


class Verdicts:
    def __init__(self):
        self.count, self.failures = Counter(), []

    def check(self, kind, ok, where, text):
        self.count[kind] += 1
        if not ok:
            self.failures.append('FAIL %s %s: %s' % (kind, where, text))


def present_types(view):
    """Entry types the Liberty holds for this cell."""
    kinds = {'cell_leakage_power'}
    if view['leakage']:
        kinds.add('leakage_power')
    kinds |= {'function'} if view['outputs'] and any(view['outputs'].values()) else set()
    for arc in view['arcs']:
        kinds |= set(arc['tables']) | ({'timing_sense'} if arc['sense'] else set())
    for con in view['constraints']:
        kinds.add(con['type'])
    for attrs in view['pins'].values():
        kinds |= set(attrs) - {'max_transition'}
    return kinds


def edge_of(point, output):
    return [e for e in point['edges'] if e['output'] == output]


def arc_name(cell, arc):
    """How a failure line names an arc: 'cell FROM->TO[ when W]'."""
    return '%s %s->%s%s' % (cell, arc['from'], arc['to'], (' when ' + arc['when']) if arc['when'] else '')


def point_name(where, slew, load):
    """How a failure line names a table point of an arc."""
    return '%s (%g ns, %g pF)' % (where, slew, load)


def check_arcs(v, view, sim, max_transition):
    for arc, sarc in zip(view['arcs'], sim['arcs']):
        where = arc_name(view['name'], arc)
        if (sarc['from'], sarc['to'], sarc['when']) != (arc['from'], arc['to'], arc['when']):
            v.check('arcs', False, where, 'the simulation holds %s->%s instead' % (sarc['from'], sarc['to']))
            continue
        if arc['sense']:
            same = {e['output'] == e['input'] for p in sarc['points'] for e in p['edges']}
            sense = ('non_unate' if len(same) > 1 else
                     'positive_unate' if same == {True} else 'negative_unate')
            v.check('timing_sense', sense == arc['sense'], where,
                    'liberty %s, simulated %s' % (arc['sense'], sense))
        seen = {kind: set() for kind in arc['tables']}
        for p in worst_state.points(sarc):
            if p['j'] == 'max_capacitance':
                continue
            if p['states'] < len(sarc.get('sides', [])):
                v.check('arcs', False, point_name(where, p['slew'], p['load']),
                        'simulated in %d of %d side states' % (p['states'], len(sarc['sides'])))
                continue
            for kind, table in arc['tables'].items():
                idx1, idx2, values = table
                at = point_name(where, p['slew'], p['load'])
                if idx1[p['i']] != p['slew'] or idx2[p['j']] != p['load']:
                    v.check(kind, False, at, 'the table index differs from the simulated point')
                    continue
                out = 'rise' if 'rise' in kind else 'fall'
                figure = 'energy' if kind.endswith('_power') else (
                    'delay' if kind.startswith('cell_') else 'transition')
                if edge_of(p, out):
                    seen[kind].add((p['i'], p['j']))
                for e in edge_of(p, out):
                    lib = values[p['i']][p['j']]
                    if figure == 'energy':
                        ok = T.within(lib, e[figure], T.POWER, T.POWER_FLOOR_PJ)
                    else:
                        ok = T.within(lib, e[figure], T.TIMING)
                    v.check(kind, ok, at, T.describe(lib, e[figure]))
        for kind, (idx1, idx2, _) in sorted(arc['tables'].items()):
            unseen(v, kind, where, idx1, idx2, seen[kind])
    check_max_capacitance(v, view, sim, max_transition)


def unseen(v, kind, where, idx1, idx2, seen):
    """Every entry of a table that no simulated point compared fails (issue 42: an entry off the
    sampled points was never looked at)."""
    for i, slew in enumerate(idx1):
        for j, load in enumerate(idx2):
            if (i, j) not in seen:
                v.check(kind, False, point_name(where, slew, load),
                        'entry (%d,%d) not simulated' % (i, j))


def check_max_capacitance(v, view, sim, max_transition):
    for pin, attrs in view['pins'].items():
        if 'max_capacitance' not in attrs:
            continue
        where = '%s %s' % (view['name'], pin)
        probes = [(p, e) for sarc in sim['arcs'] if sarc['to'] == pin
                  for p in worst_state.points(sarc)
                  if p['j'] == 'max_capacitance' for e in p['edges']]
        if not probes:
            v.check('max_capacitance', False, where, 'no simulated point at max_capacitance')
            continue
        limit = attrs.get('max_transition', max_transition)
        for p, e in probes:
            proven = attrs['max_capacitance'] <= p['load'] * (1 + 1e-9)
            v.check('max_capacitance', proven and e['transition'] <= limit, where,
                    'max_capacitance %g pF: simulated at %g pF, input transition %g ns, output '
                    '%s transition %.4g ns against max_transition %g ns' % (
                        attrs['max_capacitance'], p['load'], p['slew'], e['output'],
                        e['transition'], limit))


def simulated_caps(view, sim):
    """{pin: {'rise': [pF], 'fall': [pF]}} from the simulated input ramps."""
    caps = {p: {'rise': [], 'fall': []} for p in view['inputs']}
    for sarc in sim['arcs']:
        for p in sarc['points']:
            if p['j'] == 'max_capacitance':
                continue
            for e in p['edges']:
                caps[sarc['from']][e['input']].append(e['cin'])
            if 'clock_fall_cin' in p:
                caps[sarc['from']]['fall'].append(p['clock_fall_cin'])
            if 'release_cin' in p:
                other = 'rise' if p['edges'][0]['input'] == 'fall' else 'fall'
                caps[sarc['from']][other].append(p['release_cin'])
    if sim.get('data_cap'):
        data = flop_bench.roles(view)[1]
        for r in sim['data_cap']:
            caps[data]['rise'].append(r['rise'])
            caps[data]['fall'].append(r['fall'])
    return caps


def check_caps(v, view, sim):
    for pin, edges in simulated_caps(view, sim).items():
        attrs, where = view['pins'][pin], '%s %s' % (view['name'], pin)
        both = edges['rise'] + edges['fall']
        if not both:
            continue
        if 'capacitance' in attrs:
            mean = sum(both) / len(both)
            v.check('capacitance', T.within(attrs['capacitance'], mean, T.CAPACITANCE), where,
                    T.describe(attrs['capacitance'], mean))
        for sense, values in edges.items():
            key = sense + '_capacitance'
            if values and key in attrs:
                mean = sum(values) / len(values)
                v.check(key, T.within(attrs[key], mean, T.CAPACITANCE), where,
                        T.describe(attrs[key], mean))
            if values and key + '_range' in attrs:
                lo, hi = attrs[key + '_range']
                inside = lo <= hi and all(lo * (1 - T.RANGE) <= x <= hi * (1 + T.RANGE) for x in values)
                v.check(key + '_range', inside, where, 'range (%g, %g), simulated %.4g .. %.4g' % (
                    lo, hi, min(values), max(values)))


def check_states(v, view, sim):
    states = sim['states']
    for st in states:
        for pin, function in view['outputs'].items():
            if function and view['ff'] is None:
                want = boolexpr.evaluate(function, st['inputs'])
                v.check('function', want == st['outputs'][pin], '%s %s at %s' % (
                    view['name'], pin, st['inputs']),
                    'liberty "%s" gives %d, simulated %d' % (function, want, st['outputs'][pin]))
    for lk in view['leakage']:
        match = [st for st in states if boolexpr.evaluate(lk['when'] or '1', st['inputs'])]
        where = '%s when %s' % (view['name'], lk['when'])
        if len(match) != 1:
            v.check('leakage_power', False, where, '%d simulated states match' % len(match))
            continue
        sim_pw = match[0]['leakage_pW']
        v.check('leakage_power', T.within(lk['value'], sim_pw, T.LEAKAGE, T.LEAKAGE_FLOOR_PW),
                where, T.describe(lk['value'], sim_pw))
    mean = sum(st['leakage_pW'] for st in states) / len(states)
    v.check('cell_leakage_power', T.within(view['cell_leakage_power'], mean, T.LEAKAGE,
                                           T.LEAKAGE_FLOOR_PW),
            view['name'], T.describe(view['cell_leakage_power'], mean) + ', mean of %d states' % len(states))


def replay(view, sequence):
    """Q expected by the Liberty's ff group and Q's function at every simulated sample."""
    ff, (q, function) = view['ff'], next(iter(view['outputs'].items()))
    iq, iqn = ff['state'][0], ff['state'][1] if len(ff['state']) > 1 else None
    events = sorted((e[0], pin, 1 if e[1] else 0) for pin, (_, evs) in sequence['pins'].items()
                    for e in evs)
    levels = {pin: w[0] for pin, w in sequence['pins'].items()}
    state, n, out = None, 0, []
    if ff.get('clear') and boolexpr.evaluate(ff['clear'], levels):
        state = 0
    for sample in sequence['samples']:
        while n < len(events) and events[n][0] < sample['t']:
            before = dict(levels)
            levels[events[n][1]] = events[n][2]
            if (not boolexpr.evaluate(ff['clocked_on'], before)
                    and boolexpr.evaluate(ff['clocked_on'], levels)):
                state = boolexpr.evaluate(ff['next_state'], levels)
            if ff.get('clear') and boolexpr.evaluate(ff['clear'], levels):
                state = 0
            if ff.get('preset') and boolexpr.evaluate(ff['preset'], levels):
                state = 1
            n += 1
        values = {iq: state}
        if iqn:
            values[iqn] = None if state is None else 1 - state
        out.append(None if state is None else boolexpr.evaluate(function, values))
    return out


def check_flop(v, view, sim):
    expected = replay(view, sim['sequence'])
    for sample, want in zip(sim['sequence']['samples'], expected):
        if want is not None:
            v.check('function', want == sample['Q'], '%s at %g ns %s' % (
                view['name'], sample['t'], sample['inputs']),
                'the ff group gives Q=%d, simulated %d' % (want, sample['Q']))
    lib = {(c['type'], c['pin'], kind.split('_')[0]): c['tables'][kind]
           for c in view['constraints'] for kind in c['tables']}
    seen = {key: set() for key in lib}
    for rec in sim['constraints']:
        where = '%s %s %s %s (%d,%d)' % (view['name'], rec['pin'], rec['type'], rec['sense'],
                                         rec['i'], rec['j'])
        table = lib.get((rec['type'], rec['pin'], rec['sense']))
        if table is None:
            v.check(rec['type'], False, where, 'not in the Liberty')
            continue
        seen[(rec['type'], rec['pin'], rec['sense'])].add((rec['i'], rec['j']))
        value = table[2][rec['i']][rec['j']]
        bracket = rec['passes'] == [False, True]
        close = abs(value - rec['value']) <= flop_bench.BRACKET_NS * (1 + 1e-6)
        v.check(rec['type'], bracket and close, where,
                'liberty %.4g ns; simulated: %s at %.4g ns, %s at %.4g ns' % (
                    value, 'passes' if rec['passes'][0] else 'fails', rec['offsets'][0],
                    'passes' if rec['passes'][1] else 'fails', rec['offsets'][1]))
    for (ctype, pin, sense), (idx1, idx2, _) in sorted(lib.items()):
        unseen(v, ctype, '%s %s %s %s' % (view['name'], pin, ctype, sense), idx1, idx2,
               seen[(ctype, pin, sense)])


def judge_library(lib, sim, corner, wanted=()):
    """Verdicts of a parsed Liberty file against simulate.py's JSON (a dict) at corner; wanted:
    the cells to judge (all if empty)."""
    if sim['corner'] != corner:
        raise ValueError('the simulation was made at %s, not %s' % (sim['corner'], corner))
    v = Verdicts()
    _, vdd, temp = nd.CORNERS[corner]
    v.check('header', lib.number('nom_voltage') == vdd and lib.number('nom_temperature') == temp,
            lib.name, 'nom_voltage %s V, nom_temperature %s C; corner %s is %g V, %g C' % (
                lib.attrs['nom_voltage'], lib.attrs['nom_temperature'], corner, vdd, temp))
    max_transition = lib.number('default_max_transition')
    for cell in lib.all('cell'):
        view = cell_view.view(cell)
        if wanted and view['name'] not in wanted:
            continue
        if view['name'] not in sim['cells']:
            v.check('cells', False, view['name'], 'not simulated')
            continue
        s = sim['cells'][view['name']]
        before = Counter(v.count)
        check_states(v, view, s)
        check_arcs(v, view, s, max_transition)
        check_caps(v, view, s)
        if view['ff'] is not None:
            check_flop(v, view, s)
        done = {k for k in v.count if v.count[k] > before[k]}
        for kind in sorted(present_types(view) - done):
            v.check(kind, False, view['name'], 'the Liberty holds it, nothing compared it')
    return v


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument('--lib', required=True)
    ap.add_argument('--sim', required=True)
    ap.add_argument('--corner', required=True, choices=sorted(nd.CORNERS))
    ap.add_argument('--cells', default='')
    a = ap.parse_args(argv)
    entry.check(files=[('Liberty', a.lib), ('simulation', a.sim)])
    with open(a.sim) as f:
        sim = json.load(f)
    v = judge_library(liberty_reader.read(a.lib), sim, a.corner, [c for c in a.cells.split(',') if c])
    for line in v.failures:
        print(line)
    print('compared: ' + ', '.join('%s %d' % kv for kv in sorted(v.count.items())))
    print('%s: %d entries compared, %d failed' % (a.lib, sum(v.count.values()), len(v.failures)))
    return 1 if v.failures else 0


if __name__ == '__main__':
    entry.run(main)
