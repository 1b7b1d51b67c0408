#!/usr/bin/env python3
"""The flag latch is static: started (by .ic) in its reset state and in its set state, awake,
no fault, RESET low, each state holds for 10 ms (leakage would undo a merely dynamic hold).
Latch nodes: the netlists' N1 (idle high on the NMOS side, low on the PMOS side) and FN."""
from concurrent.futures import ThreadPoolExecutor

import _common as C
import bench

HOLD_S = 10e-3


def main():
    ap = C.parser(__doc__, corners='tt')
    ap.add_argument('--n1', default='XS.N1')
    ap.add_argument('--fn', default='XS.FN')
    a = ap.parse_args()
    conds, dp, ipk, kw = C.setup(a)
    tasks = [(k, st) for k in conds for st in ('reset', 'set')]

    def one(t):
        (s, c, T), st = t
        n1 = bench.VDD if (s == 'n') == (st == 'reset') else 0.0
        r = bench.run(bench.deck(s, c, T, *dp[s], hold_ic={a.n1: n1, a.fn: bench.VDD - n1},
                                 tstop=HOLD_S, tstep=HOLD_S / 1000, saves=['FLAG'], **kw[s]))
        return float(r['v(flag)'][-1])
    with ThreadPoolExecutor(a.jobs) as ex:
        res = list(ex.map(one, tasks))
    for (k, st), flag in zip(tasks, res):
        want_high = st == 'set'
        C.expect((flag > bench.VDD / 2) == want_high, '%s %s %g C %s state held for %g ms (FLAG %.3f V)'
                 % (k + (st, HOLD_S * 1e3, flag)))
    C.finish()


if __name__ == '__main__':
    main()
