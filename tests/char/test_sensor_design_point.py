#!/usr/bin/env python3
"""char/sensor/design_point.py: the rule picks the X with the widest common window and Y at
its geometric centre; --keep keeps a committed point only while it lies inside its new window
(a point outside it must be refused, never kept silently)."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', '..', 'char', 'sensor'))
import design_point as dp  # noqa: E402


def rows():
    out = []
    # X = 1: window [4, 8] (ratio 2); X = 2: window [5, 7] (ratio 1.4), two conditions each
    for X, (lo1, hi1, lo2, hi2) in ((1, (3, 9, 4, 8)), (2, (5, 7.5, 4.5, 7))):
        for c, lo, hi in (('tt', lo1, hi1), ('ss', lo2, hi2)):
            out.append({'side': 'p', 'corner': c, 'temp_c': '27', 'X': str(X),
                        'ymin': str(lo), 'ymax': str(hi)})
    return out


def main():
    fails = 0

    def expect(ok, what):
        nonlocal fails
        print('%s: %s' % ('PASS' if ok else 'FAIL', what))
        fails += not ok
    r = dp.choose(rows(), 'p')
    expect(r['X'] == 1 and abs(r['Y'] - 32 ** 0.5) < 0.02, 'rule: X = 1, Y = sqrt(4 * 8) (got X=%s Y=%s)'
           % (r['X'], r['Y']))
    k = dp.keep(rows(), 'p', 2.0, 6.0)
    expect(k['X'] == 2 and k['Y'] == 6.0 and k['window'] == [5.0, 7.0], 'keep: X = 2, Y = 6 inside [5, 7]')
    try:
        dp.keep(rows(), 'p', 2.0, 7.2)
        expect(False, 'keep refuses Y = 7.2 outside [5, 7]')
    except SystemExit:
        expect(True, 'keep refuses Y = 7.2 outside [5, 7]')
    print('%d failed' % fails)
    return 1 if fails else 0


if __name__ == '__main__':
    sys.exit(main())
