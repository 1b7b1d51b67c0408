#!/usr/bin/env python3
"""char/indep/kit_like_for_like.py without a simulation: the report's first table is read (not
the method table below it), the case's two rows, the judge at 2 % (1.99 % passes, 2.01 % fails,
either way), the arcs paired by input and side inputs (a missing one refused), the limit cases
themselves, and the case gates."""
import os
import tempfile

from _verdict import ROOT, check, done, raises
import kit_like_for_like as K

REPORT = """# Kit comparison

| ours | kit | area (um2) | cell_rise (ns) | cell_fall (ns) | input cap (pF) | leakage (pW) |
|---|---|---|---|---|---|---|
| yb_inv_1 | sg13g2_inv_1 | 5.443 / 5.443 = 1.000 | 0.3334 / 0.3333 = 1.000 | 0.3024 / 0.3024 = 0.999 | 0.003647 / 0.003593 = 1.015 | 47.38 / 47.38 = 1.000 |
| **mean ratio** |  | 1.000 | 1.000 | 0.999 | 1.015 | 1.000 |

## Our method against the kit's

| kit cell, our flow | kit cell, kit's Liberty | cell_rise (ns) | cell_fall (ns) | input cap (pF) | leakage (pW) |
|---|---|---|---|---|---|
| sg13g2_inv_1 | sg13g2_inv_1 | 0.3333 / 0.3633 = 0.917 | 0.3024 / 0.3372 = 0.897 | 0.003593 / 0.002867 = 1.253 | 47.38 / 63 = 0.752 |
"""
path = os.path.join(tempfile.mkdtemp(), 'report.md')
open(path, 'w').write(REPORT)
rows = K.read_report(path)
check(list(rows) == [('yb_inv_1', 'sg13g2_inv_1')], 'one pair, the method table not read: %s' % list(rows))
check(rows[('yb_inv_1', 'sg13g2_inv_1')] == {'cell_rise': 1.0, 'cell_fall': 0.999, 'cin': 1.015,
                                            'leak': 1.0}, 'published ratios by column')

case = K.read_case(os.path.join(ROOT, 'tests', 'fixtures', 'c-r1-kit-like-for-like', 'README.md'))
check(case == {'sg13g2_inv_1': (0.33333, 0.30238), 'yb_inv_1': (0.33343, 0.30246)},
      "the reviewers' rows: %s" % case)

measured = {'cell_rise': (0.2, 0.2), 'cell_fall': (0.3, 0.25), 'cin': (0.004, 0.004), 'leak': (50.0, 40.0)}
sim = {c: o / k for c, (o, k) in measured.items()}
check(K.judge(sim, measured) == [], 'the simulated ratios themselves pass')
for column in measured:
    for side in (1, -1):
        at = dict(sim, **{column: sim[column] * (1 + side * 0.0199)})
        past = dict(sim, **{column: sim[column] * (1 + side * 0.0201)})
        check(K.judge(at, measured) == [], '%s %+.2f %%: passes' % (column, side * 1.99))
        got = K.judge(past, measured)
        check(len(got) == 1 and got[0].startswith(column + ':'), '%s %+.2f %%: fails alone' % (column, side * 2.01))
check(K.judge({c: v for c, v in sim.items() if c != 'leak'}, measured) == ['leak: not published'],
      'a column the report lacks fails')
check(K.limit_cases(measured, None, 'a', 'b', None) == [], 'every limit case behaves')

ours = {'arcs': {('A', ()): {'rise': 0.3, 'fall': 0.2, 'cin': [0.004, 0.002]}}, 'leak': 50.0}
kit = {'arcs': {('A', ()): {'rise': 0.3, 'fall': 0.25, 'cin': [0.003, 0.003]},
                ('B', ()): {'rise': 9.0, 'fall': 9.0, 'cin': [1.0, 1.0]}}, 'leak': 40.0}
f = K.figures(ours, kit)
check(f == {'cell_rise': (0.3, 0.3), 'cell_fall': (0.2, 0.25), 'cin': (0.003, 0.003), 'leak': (50.0, 40.0)},
      "figures over our arcs only (the kit's extra arc unused): %s" % f)
other_side = {'arcs': {('A', (('B', 1),)): kit['arcs'][('A', ())]}, 'leak': 40.0}
check(raises(ValueError, K.figures, ours, other_side), 'an arc under other side inputs is refused')

inv = {'cell_rise': (0.33343, 0.33333), 'cell_fall': (0.30246, 0.30238), 'leak': (47.4, 47.4)}
cells = {'yb_inv_1': {'cell_rise': 0.33343, 'cell_fall': 0.30246},
         'sg13g2_inv_1': {'cell_rise': 0.33333, 'cell_fall': 0.30238}}
check(K.judge_case(case, 'yb_inv_1', 'sg13g2_inv_1', inv, cells) == [], 'the case as measured passes')
check(K.limit_cases(inv, case, 'yb_inv_1', 'sg13g2_inv_1', cells) == [], 'every case limit behaves')
swapped = {'yb_inv_1': {'cell_rise': 0.30246, 'cell_fall': 0.33343}, 'sg13g2_inv_1': cells['sg13g2_inv_1']}
check(len(K.judge_case(case, 'yb_inv_1', 'sg13g2_inv_1', inv, swapped)) == 2, 'swapped edges fail the case')
slow = dict(inv, cell_rise=(0.33343, 0.33333 / 1.03))
check(any('not within 2 % of 1' in x for x in K.judge_case(case, 'yb_inv_1', 'sg13g2_inv_1', slow, cells)),
      'a ratio 3 % off 1 fails the case')
done()
