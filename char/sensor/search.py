"""Bisection on a monotone yes/no property, optionally in log scale, with k probes a round.

k probes per round split the bracket into k+1 parts and run in parallel (one ngspice
process each), so a round costs one simulation's wall time on k cores.
"""
import math
from concurrent.futures import ThreadPoolExecutor


def bisect(pred, lo, hi, *, rel_tol=0.01, log=True, jobs=1, want='first_true'):
    """Boundary of a monotone predicate on [lo, hi].

    want='first_true': pred is False below the boundary and True above; return the smallest
    x found True (or None if pred(hi) is False; lo if pred(lo) is already True).
    want='last_false': same monotony; return the largest x found False (None if pred(lo) is
    True; hi if pred(hi) is False).
    Returns (x, probes) where probes is the list of (x, pred(x)).
    """
    probes = []

    def ev(xs):
        with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
            res = list(ex.map(pred, xs))
        probes.extend(zip(xs, res))
        return res

    f_lo, f_hi = ev([lo, hi])
    if f_lo:
        return (lo if want == 'first_true' else None), probes
    if not f_hi:
        return (None if want == 'first_true' else hi), probes
    a, b = lo, hi      # pred(a) False, pred(b) True
    k = max(1, jobs)
    while (b / a - 1 if log else (b - a) / max(abs(b), 1e-30)) > rel_tol:
        if log:
            xs = [a * (b / a) ** ((i + 1) / (k + 1)) for i in range(k)]
        else:
            xs = [a + (b - a) * (i + 1) / (k + 1) for i in range(k)]
        res = ev(xs)
        for x, r in zip(xs, res):
            if r:
                b = x
                break
            a = x
    return (b if want == 'first_true' else a), probes


if __name__ == '__main__':
    # self-check: boundary of x >= pi found within tolerance, both modes
    x, _ = bisect(lambda v: v >= math.pi, 1.0, 10.0, rel_tol=1e-3, jobs=3)
    y, _ = bisect(lambda v: v >= math.pi, 1.0, 10.0, rel_tol=1e-3, want='last_false')
    assert abs(x / math.pi - 1) < 1e-3 and abs(y / math.pi - 1) < 1e-3 and x >= math.pi > y, (x, y)
    print('PASS search self-check', x, y)
