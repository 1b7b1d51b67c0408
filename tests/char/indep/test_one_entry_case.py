#!/usr/bin/env python3
"""char/indep/one_entry_case.py and thin_sim.py (issue 42) on tests/cases/indep/tiny.lib and its
made-up simulation: a copy with one entry halved differs in that row alone and is caught on
that entry; a copy the judge passes, or fails elsewhere, or fails only as not simulated, is
missed; a case row whose index values are not the table's is refused; the simulation thinned
to the landed points makes the judge fail every entry it no longer sees."""
import csv
import os
import tempfile

from _verdict import TINY, check, done, raises
from _tiny_sim import SIM
import judge
import liberty_reader as lr
import one_entry_case as oe
import thin_sim

TEXT = open(TINY).read()
ROW = dict(cell='t_inv', pin='Y', related='A', when='', entry='cell_rise', row='2', column='1',
           input_transition_ns='2.5', load_pf='0.01', factor='0.5')

out, where = oe.damaged_copy(TEXT, ROW)
check(out == TEXT.replace('"0.30, 1.10"', '"0.15, 1.10"'), 'the copy: row 2, column 1 halved, nothing else')
check(where == 'FAIL cell_rise t_inv A->Y (2.5 ns, 0.01 pF): ', 'the damaged entry named as the judge names it')
v = judge.judge_library(lr.parse(out), SIM, 'tt', ['t_inv'])
check(oe.verdict(v.failures, where)[0], 'the halved entry is caught (%s)' % v.failures)
check(oe.verdict(judge.judge_library(lr.parse(TEXT), SIM, 'tt').failures, where) ==
      (False, 'the judge passes the copy'), 'an undamaged file is missed')
other = 'FAIL cell_fall t_inv A->Y (2.5 ns, 0.01 pF): liberty 0.1, simulated 0.2 (-50.0 %)'
check(not oe.verdict(v.failures + [other], where)[0], 'a failure elsewhere too: missed')
unseen = where + 'entry (1,0) not simulated'
check(not oe.verdict([unseen], where)[0], 'the entry failed only as not simulated: missed')
check(raises(ValueError, oe.damaged_copy, TEXT, dict(ROW, load_pf='0.3')),
      "a case row whose index values are not the table's is refused")
check(raises(ValueError, oe.damaged_copy, TEXT, dict(ROW, when='B')), 'an arc that is not there is refused')

with tempfile.TemporaryDirectory() as d:
    path = os.path.join(d, 'case.csv')
    with open(path, 'w') as f:
        f.write('# a comment\n')
        w = csv.DictWriter(f, oe.COLUMNS)
        w.writeheader()
        w.writerow(ROW)
    check(oe.read_case(path) == [ROW], 'the case reads back')
    with open(path, 'w') as f:
        f.write(','.join(oe.COLUMNS) + '\n' + ','.join(dict(ROW, entry='capacitance').values()) + '\n')
    check(raises(ValueError, oe.read_case, path), 'a row that names no table is refused')

thin = thin_sim.thin(SIM, {(0, 0), (1, 1)})
points = [(p['i'], p['j']) for p in thin['cells']['t_inv']['arcs'][0]['points']]
check(points == [(0, 0), (1, 1), (1, 'max_capacitance')], 'thinned: the kept points and max_capacitance')
check([(c['i'], c['j']) for c in thin['cells']['t_dff']['constraints']] == [(0, 0), (1, 1)],
      'thinned: the constraints on the diagonal')
v = judge.judge_library(lr.parse(TEXT), thin, 'tt')
check(len(v.failures) == 6 * 2 + 2 and all('not simulated' in f for f in v.failures),
      'the judge fails each entry the thinned simulation lacks (%d)' % len(v.failures))
check(thin_sim.parse_points(thin_sim.LANDED_POINTS) == {(0, 0), (3, 3), (6, 0), (6, 6)},
      "the landed tree's four points")
done()
