#!/usr/bin/env python3
"""The calibrated pulse drives its victim to 50 % VDD (and 3 % less does not: the table holds
the threshold amplitude), and the sensor at its design point latches the flag for it."""
from concurrent.futures import ThreadPoolExecutor

import _common as C
import calib


def main():
    a = C.parser(__doc__, temps='-40,27,125').parse_args()
    conds, dp, ipk, kw = C.setup(a)

    def one(k):
        s = k[0]
        i = ipk[k]
        return (calib.victim_reached(*k, i, *dp[s], **kw[s]),
                calib.victim_reached(*k, 0.97 * i, *dp[s], **kw[s]),
                calib.flag_run(*k, *dp[s], i, **kw[s]))
    with ThreadPoolExecutor(a.jobs) as ex:
        for k, (full, less, r) in zip(conds, ex.map(one, conds)):
            tag = '%s %s %g C' % k
            C.expect(full and not less, '%s pulse %.1f uA is the 50%% VDD threshold (reached %s, at 97%% %s)'
                     % (tag, ipk[k] * 1e6, full, less))
            C.expect(r['flagged'], '%s flag latched for the pulse (response %s ns, well step %.1f mV)'
                     % (tag, '%.2f' % (r['t_resp'] * 1e9) if r['t_resp'] else '-', r['well_step'] * 1e3))
    C.finish()


if __name__ == '__main__':
    main()
