#!/usr/bin/env python3
"""The flag latch is static: started (by .ic) in its reset state and in its set state, awake,
no fault, RESET low, each state holds for 10 ms (leakage would undo a merely dynamic hold).
Latch nodes: the netlists' N1 (idle high on the NMOS side, low on the PMOS side) and FN."""
from concurrent.futures import ThreadPoolExecutor

import _common as C
import bench
import limits

HOLD_S = 10e-3


def hold(side, corner, temp, X, Y, state, n1_node='XS.N1', fn_node='XS.FN', **kw):
    """FLAG (V) after HOLD_S from the latch started by .ic in state 'reset' or 'set'."""
    n1 = bench.VDD if (side == 'n') == (state == 'reset') else 0.0
    r = bench.run(bench.deck(side, corner, temp, X, Y, hold_ic={n1_node: n1, fn_node: bench.VDD - n1},
                             tstop=HOLD_S, tstep=HOLD_S / 1000, saves=['FLAG'], **kw))
    return float(r['v(flag)'][-1])


def judge(state, flag, level=limits.FLAG_LEVEL):
    """(ok, what): a set latch still reads set (FLAG above level x VDD), a reset one clear."""
    lv = level * bench.VDD
    return ((flag > lv) == (state == 'set'),
            '%s state held for %g ms (FLAG %.4f V, level %.4f V)' % (state, HOLD_S * 1e3, flag, lv))


def main():
    ap = C.parser(__doc__, corners='tt')
    ap.add_argument('--n1', default='XS.N1')
    ap.add_argument('--fn', default='XS.FN')
    a = ap.parse_args()
    conds, dp, ipk, kw = C.setup(a)
    tasks = [(k, st) for k in conds for st in ('reset', 'set')]

    def one(t):
        k, st = t
        return hold(*k, *dp[k[0]], st, a.n1, a.fn, **kw[k[0]])
    with ThreadPoolExecutor(a.jobs) as ex:
        res = list(ex.map(one, tasks))
    for (k, st), flag in zip(tasks, res):
        ok, what = judge(st, flag)
        C.expect(ok, '%s %s %g C %s' % (k + (what,)))
    C.finish()


if __name__ == '__main__':
    main()
