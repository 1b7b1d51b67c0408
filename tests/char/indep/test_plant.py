#!/usr/bin/env python3
"""char/indep/plant.py on tests/cases/indep/tiny.lib: each damage changes what it names and
nothing else; a damage that changes nothing is refused."""
import argparse

from _verdict import TINY, check, done, raises
import cell_view
import liberty_reader as lr
import plant

TEXT = open(TINY).read()


def damaged(how, **kw):
    a = argparse.Namespace(how=how, cell=None, entry='', pin=None, related=None, when=None,
                           factor=None, value=None, i=0, j=0, to=None, cells_from=None)
    for k, v in kw.items():
        setattr(a, k, v)
    out = plant.damage(TEXT, a)
    return {c.name: cell_view.view(c) for c in lr.parse(out).all('cell')}, out


before = {c.name: cell_view.view(c) for c in lr.parse(TEXT).all('cell')}
inv0 = before['t_inv']

v, _ = damaged('scale', cell='t_inv', pin='Y', related='A', entry='cell_rise', factor=2)
arc = v['t_inv']['arcs'][0]['tables']
check(arc['cell_rise'][2] == [[0.2, 1.8], [0.6, 2.2]], 'scale: every value of the table doubled')
check(arc['cell_fall'] == inv0['arcs'][0]['tables']['cell_fall'], 'scale: the other tables kept')

v, _ = damaged('swap', cell='t_inv', pin='Y', related='A', entry='cell_rise,cell_fall')
arc = v['t_inv']['arcs'][0]['tables']
check(arc['cell_rise'][2] == inv0['arcs'][0]['tables']['cell_fall'][2] and
      arc['cell_fall'][2] == inv0['arcs'][0]['tables']['cell_rise'][2], 'swap: rise and fall exchanged')

v, _ = damaged('flip-sense', cell='t_inv', pin='Y', related='A')
check(v['t_inv']['arcs'][0]['sense'] == 'positive_unate', 'flip-sense')

v, _ = damaged('range-min-for-max', cell='t_inv', pin='A', entry='rise_capacitance_range')
check(v['t_inv']['pins']['A']['rise_capacitance_range'] == [0.0018, 0.0018], 'range: max replaced by min')

v, _ = damaged('function', cell='t_inv', pin='Y', to='A')
check(v['t_inv']['outputs']['Y'] == 'A', 'function of a pin')
v, _ = damaged('function', cell='t_dff', pin='ff', entry='clear', to='RB')
check(v['t_dff']['ff']['clear'] == 'RB' and v['t_dff']['ff']['next_state'] == 'D', 'an ff attribute')

v, _ = damaged('set', cell='t_inv', pin='Y', related='A', entry='rise_power', i=1, j=0, value=0.5)
check(v['t_inv']['arcs'][0]['tables']['rise_power'][2] == [[0.004, 0.005], [0.5, 0.007]],
      'set: one table entry (the internal_power group)')
v, out = damaged('scale-entry', cell='t_inv', pin='Y', related='A', entry='cell_rise', i=1, j=0,
                 factor=0.5)
check(v['t_inv']['arcs'][0]['tables']['cell_rise'][2] == [[0.1, 0.9], [0.15, 1.1]] and
      out == TEXT.replace('"0.30, 1.10"', '"0.15, 1.10"'),
      'scale-entry: one table entry halved, the other characters kept (issue 42)')
check(raises(ValueError, damaged, 'scale-entry', cell='t_inv', pin='A', entry='capacitance',
             factor=0.5), 'scale-entry on an attribute that is no table is an error')
v, _ = damaged('set', cell='t_inv', pin='A', entry='fall_capacitance_range', j=1, value=0.003)
check(v['t_inv']['pins']['A']['fall_capacitance_range'] == [0.0018, 0.003], 'set: a range end')
v, _ = damaged('set', cell='t_dff', pin='D', related='setup_rising', entry='rise_constraint',
               i=0, j=1, value=0.25)
check(v['t_dff']['constraints'][0]['tables']['rise_constraint'][2][0] == [0.05, 0.25], 'set: a constraint')

v, _ = damaged('scale', cell='t_inv', entry='leakage_power', when='A', factor=2)
check([lk['value'] for lk in v['t_inv']['leakage']] == [100, 400], 'scale: one leakage state')
v, _ = damaged('scale', cell='*', entry='capacitance', factor=0.5)
check(v['t_inv']['pins']['A']['capacitance'] == 0.001 and
      v['t_inv']['pins']['A']['rise_capacitance'] == 0.002, "scale '*': that attribute only")

check(raises(ValueError, damaged, 'scale', cell='t_inv', pin='Y', related='B', entry='cell_rise',
             factor=2), 'an arc that is not there is an error')
check(raises(ValueError, damaged, 'scale', cell='nocell', entry='cell_leakage_power', factor=2),
      'a cell that is not there is an error')
done()
