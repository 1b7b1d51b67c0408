#!/usr/bin/env python3
"""After the calibrated fault set the flag, a RESET pulse clears it and it stays clear."""
from concurrent.futures import ThreadPoolExecutor

import _common as C
import behaviour
import bench


def main():
    a = C.parser(__doc__).parse_args()
    conds, dp, ipk, kw = C.setup(a)
    with ThreadPoolExecutor(a.jobs) as ex:
        res = list(ex.map(lambda k: behaviour.reset_clears(*k, *dp[k[0]], ipk[k], **kw[k[0]]), conds))
    half = bench.VDD / 2
    for k, r in zip(conds, res):
        C.expect(r['before'] > half and r['after_max'] < half,
                 '%s %s %g C reset clears the flag (before %.3f V, after max %.3f V)'
                 % (k + (r['before'], r['after_max'])))
    C.finish()


if __name__ == '__main__':
    main()
