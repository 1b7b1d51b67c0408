#!/usr/bin/env python3
"""kit_compare.py on the kit's own Liberty: every ratio must be 1.000."""
import os
import _util as U
import common as C

w = U.work('kit_compare')
out = os.path.join(w, 'self.md')
kit = C.kit_lib_path('tt')
m = 'sg13g2_inv_1=sg13g2_inv_1,sg13g2_nand2_1=sg13g2_nand2_1,sg13g2_a21o_1=sg13g2_a21o_1,' \
    'sg13g2_buf_1=sg13g2_buf_1'
U.py('kit_compare.py', '--ours', kit, '--kit', kit, '--map', m, '--out', out, quiet=True)
text = open(out).read()
rows = [r for r in text.splitlines() if r.startswith('| sg13g2_')]
U.check(len(rows) == 4, '4 cell rows')
for r in rows:
    cols = [c.strip() for c in r.strip('|').split('|')][2:]
    U.check(len(cols) == 5 and all(c.endswith('= 1.000') for c in cols), 'ratios 1.000: %s' % r)
mean = [r for r in text.splitlines() if r.startswith('| **mean ratio**')][0]
U.check(mean.count('1.000') == 5, 'mean ratios 1.000')
U.finish()
