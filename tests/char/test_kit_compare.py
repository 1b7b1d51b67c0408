#!/usr/bin/env python3
"""kit_compare.py: a Liberty against itself gives every ratio 1.000, in both tables; two files
written by different programs (two characterisation methods) are refused (issue 30), and so is
an arc of ours without the same arc in the kit cell."""
import os
import _util as U
import common as C

w = U.work('kit_compare')


def rows_of(text, prefix):
    return [r for r in text.splitlines() if r.startswith(prefix)]


def all_one(row, n):
    cols = [c.strip() for c in row.strip('|').split('|')][2:]
    return len(cols) == n and all(c.endswith('= 1.000') for c in cols)


kit = C.kit_lib_path('tt')
ours = os.path.join(U.ROOT, 'lib', 'yabis_typ_1p20V_25C.lib')
m = 'sg13g2_inv_1=sg13g2_inv_1,sg13g2_nand2_1=sg13g2_nand2_1,sg13g2_a21o_1=sg13g2_a21o_1,' \
    'sg13g2_buf_1=sg13g2_buf_1'
out = os.path.join(w, 'self.md')
U.py('kit_compare.py', '--ours', kit, '--kit', kit, '--kit-own', kit, '--map', m, '--out', out,
     quiet=True)
text = open(out).read()
rows = rows_of(text, '| sg13g2_')
U.check(len(rows) == 8, '4 cell rows in each of the two tables')
U.check(all(all_one(r, 5) for r in rows[:4]), 'comparison: ratios 1.000')
U.check(all(all_one(r, 4) for r in rows[4:]), 'method table: ratios 1.000')
U.check(rows_of(text, '| **mean ratio**')[0].count('1.000') == 5, 'mean ratios 1.000')

# one writer on both sides (our own Liberty twice): accepted
mine = os.path.join(w, 'ours.md')
U.py('kit_compare.py', '--ours', ours, '--kit', ours, '--kit-own', ours, '--map',
     'yb_inv_1=yb_inv_1', '--out', mine, quiet=True)
U.check(all_one(rows_of(open(mine).read(), '| yb_inv_1')[0], 5), 'ours against ours: 1.000')

# one method, but another arc: yb_xor2_1's arcs carry a 'when' that yb_nand2_1's lack
other = os.path.join(w, 'other_arc.md')
text, _ = U.py('kit_compare.py', '--ours', ours, '--kit', ours, '--kit-own', ours, '--map',
               'yb_nand2_1=yb_xor2_1', '--out', other, expect_rc=2, quiet=True)
U.check('arc A -> Y of ours has no like arc in the kit cell' in text, 'an unlike arc refused: %s' % text.strip())

# the landed report's mistake: our Liberty over the kit's own, refused and nothing written
mixed = os.path.join(w, 'mixed.md')
text, _ = U.py('kit_compare.py', '--ours', ours, '--kit', kit, '--map', 'yb_inv_1=sg13g2_inv_1',
               '--out', mixed, expect_rc=2, quiet=True)
U.check('would compare two methods' in text and 'char/liberty_writer.py' in text,
        'our Liberty against the kit\'s refused: %s' % text.strip())
U.check(not os.path.exists(mixed), 'no report written')
U.finish()
