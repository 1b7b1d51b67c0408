#!/usr/bin/env python3
"""No fault, all 10 chains toggling at full speed for >= limits.NOISE_EDGES_MIN (100) input
edges: the flag stays clear (below limits.FLAG_LEVEL, 50 % VDD) from the end of reset to the
end of the run. The edges are those the simulation made (behaviour.noise counts each chain
input's crossings of VDD/2 over that window; the gate takes the fewest of any input), so
--edges below the limit (the planted fault fault/sensor/switching_edges_short) fails."""
from concurrent.futures import ThreadPoolExecutor

import _common as C
import behaviour
import bench
import limits


def judge(r, level=limits.FLAG_LEVEL, min_edges=limits.NOISE_EDGES_MIN):
    """(ok, what) of one switching run; level a fraction of VDD (the limit cases move both)."""
    lv = level * bench.VDD
    return (r['edges'] >= min_edges and r['flag_max'] < lv,
            'flag clear over %d edges of every chain input, simulated (at least %d; flag max %.4f V, '
            'level %.4f V, well moved %.1f mV)' % (r['edges'], min_edges, r['flag_max'], lv, r['well_dev'] * 1e3))


def main():
    ap = C.parser(__doc__)
    ap.add_argument('--edges', type=int, default=behaviour.NOISE_EDGES)
    a = ap.parse_args()
    conds, dp, ipk, kw = C.setup(a)
    with ThreadPoolExecutor(a.jobs) as ex:
        res = list(ex.map(lambda k: behaviour.noise(*k, *dp[k[0]], edges=a.edges, **kw[k[0]]), conds))
    for k, r in zip(conds, res):
        ok, what = judge(r)
        C.expect(ok, '%s %s %g C %s' % (k + (what,)))
    C.finish()


if __name__ == '__main__':
    main()
