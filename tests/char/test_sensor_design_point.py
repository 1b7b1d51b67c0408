#!/usr/bin/env python3
"""char/sensor/design_point.py: the rule picks the X with the widest common window and Y at
its geometric centre; --keep keeps a committed point only while it lies inside its new window
and its X's window ratio is within the search resolution of the widest (a point outside
its window, or at a measurably narrower X, must be refused, never kept silently)."""
import os
import sys

import _util as U

sys.path.insert(0, os.path.join(U.CHAR, 'sensor'))
import design_point as dp  # noqa: E402


def rows():
    out = []
    # X = 1: window [4, 8] (ratio 2); X = 2: window [5, 7] (ratio 1.4);
    # X = 3: window [4.1, 8.1] (ratio 1.976, within the 2 % edges' resolution of X = 1)
    for X, (lo1, hi1, lo2, hi2) in ((1, (3, 9, 4, 8)), (2, (5, 7.5, 4.5, 7)),
                                    (3, (4.1, 9, 4, 8.1))):
        for c, lo, hi in (('tt', lo1, hi1), ('ss', lo2, hi2)):
            out.append({'side': 'p', 'corner': c, 'temp_c': '27', 'X': str(X),
                        'ymin': str(lo), 'ymax': str(hi)})
    return out


def main():
    r = dp.choose(rows(), 'p')
    U.check(r['X'] == 1 and abs(r['Y'] - 32 ** 0.5) < 0.02, 'rule: X = 1, Y = sqrt(4 * 8) (got X=%s Y=%s)'
            % (r['X'], r['Y']))
    k = dp.keep(rows(), 'p', 3.0, 6.0)
    U.check(k['X'] == 3 and k['Y'] == 6.0 and k['window'] == [4.1, 8.1],
            'keep: X = 3, Y = 6 inside [4.1, 8.1], ratio within resolution of X = 1')
    for X, Y, why in ((3.0, 8.2, 'Y = 8.2 outside [4.1, 8.1]'),
                      (2.0, 6.0, 'X = 2 (ratio 1.4) measurably narrower than X = 1 (ratio 2)')):
        try:
            dp.keep(rows(), 'p', X, Y)
            U.check(False, 'keep refuses ' + why)
        except SystemExit:
            U.check(True, 'keep refuses ' + why)
    U.finish()


if __name__ == '__main__':
    main()
