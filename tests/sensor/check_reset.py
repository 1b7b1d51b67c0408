#!/usr/bin/env python3
"""After the calibrated fault set the flag, a RESET pulse clears it and it stays clear: the
flag above limits.FLAG_LEVEL before the reset, below it from 1 ns after the reset on."""
from concurrent.futures import ThreadPoolExecutor

import _common as C
import behaviour
import bench
import limits


def judge(r, level=limits.FLAG_LEVEL):
    """(ok, what) of one reset run; level a fraction of VDD (the limit cases move it)."""
    lv = level * bench.VDD
    return (r['before'] > lv and r['after_max'] < lv,
            'reset clears the flag (before %.4f V, after max %.4f V; level %.4f V)'
            % (r['before'], r['after_max'], lv))


def main():
    a = C.parser(__doc__).parse_args()
    conds, dp, ipk, kw = C.setup(a)
    with ThreadPoolExecutor(a.jobs) as ex:
        res = list(ex.map(lambda k: behaviour.reset_clears(*k, *dp[k[0]], ipk[k], **kw[k[0]]), conds))
    for k, r in zip(conds, res):
        ok, what = judge(r)
        C.expect(ok, '%s %s %g C %s' % (k + (what,)))
    C.finish()


if __name__ == '__main__':
    main()
