#!/usr/bin/env python3
"""char/indep/judge.py on tests/cases/indep/tiny.lib and a simulation that agrees with it
(_tiny_sim.py): the Liberty passes; each damage of plant.py fails on its own entry type; an
entry 1 % inside a tolerance passes and 1 % outside fails; an entry type nothing compared
fails; a constraint whose simulated bracket does not hold fails; an entry no simulated point
compared fails (issue 42)."""
import argparse
import copy

from _verdict import TINY, check, done, raises
from _tiny_sim import INV, SIM
import judge
import liberty_reader as lr
import plant
import tolerances as T

TEXT = open(TINY).read()


def failures(text, sim=SIM):
    v = judge.judge_library(lr.parse(text), sim, 'tt')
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
sim['cells']['t_inv']['arcs'][0]['points'][4]['edges'][1]['transition'] = 2.51
check(failures(TEXT, sim)[1] == ['max_capacitance'], 'a simulated transition over max_transition fails')
# a constraint bracket that does not hold
sim = copy.deepcopy(SIM)
sim['cells']['t_dff']['constraints'][0]['passes'] = [True, True]
check(failures(TEXT, sim)[1] == ['setup_rising'], 'a constraint that passes on both sides fails')
# an arc nothing simulated
sim = copy.deepcopy(SIM)
sim['cells']['t_inv']['arcs'][0]['points'] = []
check('cell_rise' in failures(TEXT, sim)[1], 'a table that nothing compared fails')
# issue 42: one entry off the points a sparse simulation held. Every entry is compared: a
# single entry halved fails on its entry type alone, and an entry no point simulated fails
for i, j in ((0, 1), (1, 0)):
    text = damaged('set', entry='cell_rise', i=i, j=j,
                   value=0.5 * INV['arcs'][0]['points'][1 + i]['edges'][1]['delay'], **ARC)
    check(failures(text)[1] == ['cell_rise'], 'cell_rise (%d,%d) halved fails' % (i, j))
sim = copy.deepcopy(SIM)
del sim['cells']['t_inv']['arcs'][0]['points'][1]
v, kinds = failures(TEXT, sim)
check(kinds == ['cell_fall', 'cell_rise', 'fall_power', 'fall_transition', 'rise_power',
                'rise_transition'] and all('(0.1 ns, 0.3 pF)' in f and 'not simulated' in f
                                           for f in v.failures),
      'a point missing from the simulation fails each table there (%s)' % v.failures[:1])
sim = copy.deepcopy(SIM)
del sim['cells']['t_dff']['constraints'][2]
v, kinds = failures(TEXT, sim)
check(kinds == ['setup_rising'] and 'entry (1,0) not simulated' in v.failures[0],
      'a constraint point missing from the simulation fails (%s)' % v.failures)
sim = copy.deepcopy(SIM)
sim['cells']['t_inv']['arcs'][0]['sides'] = [{'X': 0}, {'X': 1}]
for p in sim['cells']['t_inv']['arcs'][0]['points']:
    p['side'] = {'X': 0}
v, kinds = failures(TEXT, sim)
check('arcs' in kinds and any('1 of 2 side states' in f for f in v.failures),
      'a point simulated in one of two side states fails')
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
