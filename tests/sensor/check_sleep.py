#!/usr/bin/env python3
"""Sleep mode: the sensor's supply current asleep is below its awake current
(limits.SLEEP_RATIO_MAX) and above limits.SLEEP_I_MIN_A; awake the tie holds the well at the
bias reference (moved 0.2 V towards forward bias; within limits.TIE_TOL_V), asleep the sleep
transistor takes the well to its rail against the tie (within limits.RAIL_TOL of the offset)."""
from concurrent.futures import ThreadPoolExecutor

import _common as C
import behaviour
import limits

OFFSET = 0.2


def judge(aw, sl, taw, tsl, lim=None):
    """[(gate, ok, what)] of one condition's four runs. lim: moved limits (the limit cases),
    keys ratio_max, i_min, ref (the awake well's reference), tie_tol, rail, rail_tol."""
    L = {'ratio_max': limits.SLEEP_RATIO_MAX, 'i_min': limits.SLEEP_I_MIN_A, 'ref': taw['ref'],
         'tie_tol': limits.TIE_TOL_V, 'rail': tsl['rail'], 'rail_tol': limits.RAIL_TOL * OFFSET}
    L.update(lim or {})
    return [('current', L['i_min'] < sl['i_sensor'] < L['ratio_max'] * aw['i_sensor'],
             'sleep current %.4g nA above %.4g nA and below %.4g x awake %.4g nA'
             % (sl['i_sensor'] * 1e9, L['i_min'] * 1e9, L['ratio_max'], aw['i_sensor'] * 1e9)),
            ('tie', abs(taw['well'] - L['ref']) < L['tie_tol'],
             'awake well %.5f V at reference %.5f V (within %.4f V)' % (taw['well'], L['ref'], L['tie_tol'])),
            ('rail', abs(tsl['well'] - L['rail']) < L['rail_tol'],
             'asleep well %.5f V at rail %.5f V (within %.4f V)' % (tsl['well'], L['rail'], L['rail_tol']))]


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
        for _, ok, what in judge(aw, sl, taw, tsl):
            C.expect(ok, '%s %s %g C %s' % (k + (what,)))
    C.finish()


if __name__ == '__main__':
    main()
