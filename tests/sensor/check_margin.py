#!/usr/bin/env python3
"""Calibration margin at the design point: with Y divided by MARGIN the flag still latches
for the calibrated fault, and with Y multiplied by MARGIN it stays clear with no fault
(the design Y sits inside [Ymin, Ymax] with at least that ratio to both edges)."""
from concurrent.futures import ThreadPoolExecutor

import _common as C
import calib

MARGIN = 1.1


def main():
    ap = C.parser(__doc__)
    ap.add_argument('--margin', type=float, default=MARGIN)
    a = ap.parse_args()
    conds, dp, ipk, kw = C.setup(a)

    def one(k):
        X, Y = dp[k[0]]
        return (calib.flag_run(*k, X, Y / a.margin, ipk[k], **kw[k[0]]),
                calib.flag_run(*k, X, Y * a.margin, 0.0, **kw[k[0]]))
    with ThreadPoolExecutor(a.jobs) as ex:
        res = list(ex.map(one, conds))
    for k, (lo, hi) in zip(conds, res):
        C.expect(lo['flagged'], '%s %s %g C flag latches at Y / %.2f' % (k + (a.margin,)))
        C.expect(not hi['false_flag'], '%s %s %g C flag clear without fault at Y * %.2f' % (k + (a.margin,)))
    C.finish()


if __name__ == '__main__':
    main()
