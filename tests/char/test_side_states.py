#!/usr/bin/env python3
"""characterize.py's side states (issue 40): an arc without `when` is characterised in every
state of the other inputs that sensitises it, and its tables hold, entry by entry, the largest
of those states, whichever comes first in counting order; an arc with `when` only in the
states that meet it; a non-unate arc without `when` is refused."""
import _util as U
import characterize as CH
import common as C

SPECS = {name: C.load_json('%s/cells/%s.json' % (U.CHAR, name))
         for name in ('yb_aoi21_1', 'yb_oai21_1', 'yb_mux2_1', 'yb_xor2_1', 'yb_nand3_1')}


def arc(cell, frm, when=None):
    return [a for a in SPECS[cell]['arcs'] if a['from'] == frm and a.get('when') == when][0]


for cell, frm, when, want, hi in (
        ('yb_aoi21_1', 'B1', None, [{'A1': 0, 'A2': 0}, {'A1': 0, 'A2': 1}, {'A1': 1, 'A2': 0}], 0),
        ('yb_aoi21_1', 'A1', None, [{'A2': 1, 'B1': 0}], 0),
        ('yb_oai21_1', 'B1', None, [{'A1': 0, 'A2': 1}, {'A1': 1, 'A2': 0}, {'A1': 1, 'A2': 1}], 0),
        ('yb_mux2_1', 'A0', None, [{'A1': 0, 'S': 0}, {'A1': 1, 'S': 0}], 1),
        ('yb_mux2_1', 'S', 'A0&!A1', [{'A0': 1, 'A1': 0}], 0),
        ('yb_xor2_1', 'A', 'B', [{'B': 1}], 0),
        ('yb_nand3_1', 'C', None, [{'A': 1, 'B': 1}], 0)):
    got, sense = CH.sensitizing_states(SPECS[cell], arc(cell, frm, when))
    U.check(got == want and sense == hi, '%s %s%s: states %s, out %d for %s = 1' % (
        cell, frm, (' when ' + when) if when else '', got, sense, frm))

xor_no_when = {'inputs': ['A', 'B'], 'outputs': {'X': '(A^B)'}}
try:
    CH.sensitizing_states(xor_no_when, {'from': 'A', 'to': 'X'})
    U.check(False, 'a non-unate arc without when is refused')
except ValueError as e:
    U.check('both senses' in str(e), 'a non-unate arc without when is refused: %s' % e)

# Two states' tables, the slower one either first or last in counting order.
fast = {'cell_rise': [[0.03, 0.40]], 'rise_transition': [[0.02, 0.50]], 'rise_power': [[0.001, 0.004]]}
slow = {'cell_rise': [[0.05, 0.53]], 'rise_transition': [[0.03, 0.49]], 'rise_power': [[0.002, 0.003]]}
want = {'cell_rise': [[0.05, 0.53]], 'rise_transition': [[0.03, 0.50]], 'rise_power': [[0.002, 0.004]]}
U.check(CH.slowest([fast, slow]) == want, 'the fastest state first: every entry the largest')
U.check(CH.slowest([slow, fast]) == want, 'the fastest state last: every entry the largest')
U.check(CH.slowest([fast]) == fast, 'one state: its own tables')
U.finish()
