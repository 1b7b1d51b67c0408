#!/usr/bin/env python3
"""Sleep mode: the sensor's supply current asleep is below its awake current; awake the tie
holds the well at the bias reference (moved 0.2 V towards forward bias), asleep the sleep
transistor takes the well to its rail against the tie (within 10 % of the offset)."""
from concurrent.futures import ThreadPoolExecutor

import _common as C
import behaviour

OFFSET = 0.2


def main():
    a = C.parser(__doc__).parse_args()
    conds, dp, ipk, kw = C.setup(a)
    tasks = [(k, sl) for k in conds for sl in (False, True)]

    def one(t):
        k, sl = t
        return (behaviour.supply(*k, *dp[k[0]], sl, **kw[k[0]]),
                behaviour.well_tie(*k, *dp[k[0]], sl, OFFSET, **kw[k[0]]))
    with ThreadPoolExecutor(a.jobs) as ex:
        res = list(ex.map(one, tasks))
    for i, k in enumerate(conds):
        (aw, taw), (sl, tsl) = res[2 * i], res[2 * i + 1]
        tag = '%s %s %g C' % k
        C.expect(0 < sl['i_sensor'] < aw['i_sensor'],
                 '%s sleep current %.3g nA < awake %.3g nA' % (tag, sl['i_sensor'] * 1e9, aw['i_sensor'] * 1e9))
        C.expect(abs(taw['well'] - taw['ref']) < 0.01,
                 '%s awake well %.4f V at reference %.3f V' % (tag, taw['well'], taw['ref']))
        C.expect(abs(tsl['well'] - tsl['rail']) < 0.1 * OFFSET,
                 '%s asleep well %.4f V at rail %.2f V' % (tag, tsl['well'], tsl['rail']))
    C.finish()


if __name__ == '__main__':
    main()
