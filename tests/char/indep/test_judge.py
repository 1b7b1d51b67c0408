#!/usr/bin/env python3
"""char/indep/judge.py on tests/cases/indep/tiny.lib and a simulation made here that agrees
with it: the Liberty passes; each damage of plant.py fails on its own entry type; an entry 1 %
inside a tolerance passes and 1 % outside fails; an entry type nothing compared fails; a
constraint whose simulated bracket does not hold fails."""
import argparse
import copy

from _verdict import TINY, check, done, raises
import cell_view
import judge
import liberty_reader as lr
import plant
import tolerances as T

TEXT = open(TINY).read()


def edge(inp, out, delay, transition, energy, cin=0.002):
    return dict(input=inp, output=out, delay=delay, transition=transition, energy=energy, cin=cin)


INV = {'kind': 'combinational',
       'states': [{'inputs': {'A': 0}, 'leakage_pW': 100.0, 'outputs': {'Y': 1}},
                  {'inputs': {'A': 1}, 'leakage_pW': 200.0, 'outputs': {'Y': 0}}],
       'arcs': [{'from': 'A', 'to': 'Y', 'when': '', 'points': [
           {'i': 0, 'j': 0, 'slew': 0.1, 'load': 0.01,
            'edges': [edge('rise', 'fall', 0.08, 0.04, 0.001), edge('fall', 'rise', 0.10, 0.05, 0.004)]},
           {'i': 1, 'j': 1, 'slew': 2.5, 'load': 0.3,
            'edges': [edge('rise', 'fall', 0.85, 1.20, 0.004), edge('fall', 'rise', 1.10, 1.60, 0.007)]},
           {'i': 1, 'j': 'max_capacitance', 'slew': 2.5, 'load': 0.2,
            'edges': [edge('rise', 'fall', 0.7, 0.9, 0.004), edge('fall', 'rise', 0.9, 1.2, 0.007)]}]}]}
DFF = {'kind': 'flop', 'arcs': [], 'data_cap': None,
       'states': [{'inputs': {'CLK': 0, 'D': 0, 'RB': 1, 'Q': 0}, 'leakage_pW': 300.0}],
       'sequence': {'pins': {'CLK': [0, [[3.0, True, 0.1]]], 'D': [0, [[2.0, True, 0.1]]],
                             'RB': [0, [[1.0, True, 0.1]]]},
                    'samples': [{'t': 0.5, 'inputs': {}, 'Q': 0}, {'t': 2.8, 'inputs': {}, 'Q': 0},
                                {'t': 3.8, 'inputs': {}, 'Q': 1}]},
       'constraints': [{'type': 'setup_rising', 'pin': 'D', 'sense': 'rise', 'i': 0, 'j': 0,
                        'value': 0.05, 'offsets': [0.045, 0.055], 'passes': [False, True]}]}
SIM = {'corner': 'tt', 'cells': {'t_inv': INV, 't_dff': DFF}}


def failures(text, sim=SIM):
    v = judge.Verdicts()
    lib = lr.parse(text)
    for cell in lib.all('cell'):
        view = cell_view.view(cell)
        s = sim['cells'][view['name']]
        before = dict(v.count)
        judge.check_states(v, view, s)
        judge.check_arcs(v, view, s, lib.number('default_max_transition'))
        judge.check_caps(v, view, s)
        if view['ff'] is not None:
            judge.check_flop(v, view, s)
        for kind in sorted(judge.present_types(view) - {k for k in v.count if v.count[k] > before.get(k, 0)}):
            v.check(kind, False, view['name'], 'nothing compared it')
    return v, sorted({line.split()[1] for line in v.failures})


def damaged(how, **kw):
    a = argparse.Namespace(how=how, cell=None, entry='', pin=None, related=None, when=None,
                           factor=None, value=None, i=0, j=0, to=None, cells_from=None)
    for k, val in kw.items():
        setattr(a, k, val)
    return plant.damage(TEXT, a)


v, kinds = failures(TEXT)
check(kinds == [], 'the Liberty that agrees passes (%s)' % '; '.join(v.failures))
check({'cell_rise', 'rise_power', 'capacitance', 'rise_capacitance_range', 'leakage_power',
       'cell_leakage_power', 'function', 'timing_sense', 'max_capacitance', 'setup_rising'}
      <= set(v.count), 'every entry type was compared')

ARC = dict(cell='t_inv', pin='Y', related='A')
for name, text, want in (
        ('x2 delay', damaged('scale', entry='cell_rise', factor=2, **ARC), ['cell_rise']),
        ('x0.5 transition', damaged('scale', entry='fall_transition', factor=0.5, **ARC), ['fall_transition']),
        ('x2 power', damaged('scale', entry='rise_power', factor=2, **ARC), ['rise_power']),
        ('rise/fall swapped', damaged('swap', entry='cell_rise,cell_fall', **ARC), ['cell_fall', 'cell_rise']),
        ('sense flipped', damaged('flip-sense', **ARC), ['timing_sense']),
        ('function', damaged('function', cell='t_inv', pin='Y', to='A'), ['function']),
        ('ff next_state', damaged('function', cell='t_dff', pin='ff', entry='next_state', to='!D'), ['function']),
        ('ff clear', damaged('function', cell='t_dff', pin='ff', entry='clear', to='RB'), ['function']),
        ('x0.5 capacitance', damaged('scale', cell='*', entry='capacitance', factor=0.5), ['capacitance']),
        ('range min for max', damaged('range-min-for-max', cell='t_inv', pin='A',
                                      entry='rise_capacitance_range'), ['rise_capacitance_range']),
        ('x2 leakage state', damaged('scale', cell='t_inv', entry='leakage_power', when='A', factor=2),
         ['leakage_power']),
        ('x2 cell leakage', damaged('scale', cell='t_dff', entry='cell_leakage_power', factor=2),
         ['cell_leakage_power']),
        ('x2 setup', damaged('scale', cell='t_dff', pin='D', related='setup_rising',
                             entry='rise_constraint', factor=2), ['setup_rising']),
        ('max_capacitance above the simulated one', damaged('scale', cell='t_inv', pin='Y',
                                                             entry='max_capacitance', factor=1.01),
         ['max_capacitance'])):
    check(failures(text)[1] == want, '%s fails on %s alone (%s)' % (name, want, failures(text)[1]))

# at and past the tolerance of a delay, on both sides
for frac, want in ((0.99, []), (1.01, ['cell_rise'])):
    for sign in (1, -1):
        value = 1.10 * (1 + sign * frac * T.TIMING)
        text = damaged('set', entry='cell_rise', i=1, j=1, value=value, **ARC)
        check(failures(text)[1] == want, 'cell_rise at %+.2f of the tolerance: %s' % (sign * frac, want or 'pass'))

# a transition at max_capacitance beyond max_transition
sim = copy.deepcopy(SIM)
sim['cells']['t_inv']['arcs'][0]['points'][2]['edges'][1]['transition'] = 2.51
check(failures(TEXT, sim)[1] == ['max_capacitance'], 'a simulated transition over max_transition fails')
# a constraint bracket that does not hold
sim = copy.deepcopy(SIM)
sim['cells']['t_dff']['constraints'][0]['passes'] = [True, True]
check(failures(TEXT, sim)[1] == ['setup_rising'], 'a constraint that passes on both sides fails')
# an arc nothing simulated
sim = copy.deepcopy(SIM)
sim['cells']['t_inv']['arcs'][0]['points'] = []
check('cell_rise' in failures(TEXT, sim)[1], 'a table that nothing compared fails')
# issue 40: an arc sensitised by two side states. The Liberty holds the slower; a copy that
# holds the faster (plant.fastest_state) fails on delay and transition, whichever state the
# simulation lists first.
for fast_first in (True, False):
    sim = copy.deepcopy(SIM)
    arc = sim['cells']['t_inv']['arcs'][0]
    slow_points = [dict(p, side={'X': 0}) for p in arc['points']]
    fast_points = [dict(p, side={'X': 1}, edges=[dict(e, delay=0.8 * e['delay'], transition=0.8 * e['transition'])
                                                  for e in p['edges']]) for p in arc['points']]
    arc['sides'] = [{'X': 0}, {'X': 1}]
    arc['points'] = fast_points + slow_points if fast_first else slow_points + fast_points
    order = 'the faster state %s' % ('first' if fast_first else 'last')
    check(failures(TEXT, sim)[1] == [], '%s: the Liberty at the slower state passes' % order)
    a = argparse.Namespace(cell='t_inv', pin='Y', related='A', when=None, entry='')
    planted = plant.fastest_state(TEXT, a, sim)
    check(failures(planted, sim)[1] == ['cell_fall', 'cell_rise', 'fall_transition', 'rise_transition'],
          '%s: the Liberty at the faster state fails on delay and transition (%s)' % (
              order, failures(planted, sim)[1]))
one_state = copy.deepcopy(SIM)
one_state['cells']['t_inv']['arcs'][0]['sides'] = [{}]
check(raises(ValueError, plant.fastest_state, TEXT, argparse.Namespace(
    cell='t_inv', pin='Y', related='A', when=None, entry=''), one_state), 'fastest-state needs two states')
# the flop replay: a simulated Q that disagrees with the ff group
sim = copy.deepcopy(SIM)
sim['cells']['t_dff']['sequence']['samples'][2]['Q'] = 0
check(failures(TEXT, sim)[1] == ['function'], 'a sequence sample against the ff group fails')
done()
