#!/usr/bin/env python3
"""char/indep/worst_vector_case.py (issue 40) without a simulator: the case's rows are read
whole; our value is the one of the row's own side state; the two gates sit at their limits;
a malformed row is refused."""
import os
import tempfile

from _verdict import ROOT, check, done, raises
import tolerances as T
import worst_vector_case as W

CASE = os.path.join(ROOT, 'tests', 'fixtures', 'c-r2-worst-vector', 'vectors.csv')
rows = W.read_case(CASE)
check(len(rows) == 30, '30 rows (%d)' % len(rows))
check(sum(r['corner'] == 'ss' for r in rows) == 3 and rows[0]['corner'] == 'tt', 'three rows at ss, the rest tt')
check(rows[1]['side'] == {'A1': 0, 'A2': 1} and rows[1]['theirs'] == 0.0413 and rows[1]['slew'] == 0.0186,
      'a row: its side state and numbers')


def point(side, delay, i=0, j=0, slew=0.0186, load=0.001):
    return {'i': i, 'j': j, 'slew': slew, 'load': load, 'side': side,
            'edges': [{'input': 'rise', 'output': 'fall', 'delay': 0.02},
                      {'input': 'fall', 'output': 'rise', 'delay': delay}]}


sim_cell = {'arcs': [{'from': 'B1', 'to': 'Y', 'when': '', 'points': [
    point({'A1': 0, 'A2': 0}, 0.0332), point({'A1': 0, 'A2': 1}, 0.0413),
    point({'A1': 0, 'A2': 1}, 0.9, j='max_capacitance')]}]}
check(W.ours(rows[0], sim_cell) == 0.0332 and W.ours(rows[1], sim_cell) == 0.0413,
      "our value is the row's own state's")
check(W.ours(rows[2], sim_cell) is None, 'a state not simulated gives none')

theirs = 0.5
check(W.verdict(theirs, theirs, theirs)[0] == [], 'a row that agrees and holds passes')
check(W.verdict(theirs, theirs, theirs * 2)[0] == [], 'a Liberty above the slowest state passes this gate')
check(W.verdict(theirs, theirs, 0.8 * theirs)[0] == ['holds'], 'a Liberty 20 % under the state fails holds')
check(W.verdict(theirs, 0.8 * theirs, theirs)[0] == ['agree'], 'our simulation of another state fails agree')
check(W.verdict(theirs, None, theirs)[0] == ['agree'], 'a row not simulated fails')
check(W.limit_cases(theirs) == [], 'both gates pass at their limits and fail just past them')
check(abs(W.AGREE - 0.02) < 1e-12 and T.TIMING == 0.05, 'the gates: agree within 2 %, holds within 5 %')

with tempfile.TemporaryDirectory() as d:
    for name, text in (('columns', 'cell,arc\n'),
                       ('side', open(CASE).read().replace('A1=0 A2=0', 'A1=low A2=0', 1)),
                       ('edge', open(CASE).read().replace('cell_rise', 'rise_transition', 1)),
                       ('corner', open(CASE).read().replace('yb_aoi21_1@ss', 'yb_aoi21_1@xx', 1)),
                       ('empty', ','.join(W.COLUMNS) + '\n')):
        path = os.path.join(d, name + '.csv')
        open(path, 'w').write(text)
        check(raises(ValueError, W.read_case, path), 'a case with a bad %s is refused' % name)
done()
