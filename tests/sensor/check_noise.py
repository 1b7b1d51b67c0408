#!/usr/bin/env python3
"""No fault, all 10 chains toggling at full speed for >= 100 input edges: the flag stays
clear (below 50 % VDD) from the end of reset to the end of the run."""
from concurrent.futures import ThreadPoolExecutor

import _common as C
import behaviour
import bench


def main():
    ap = C.parser(__doc__)
    ap.add_argument('--edges', type=int, default=behaviour.NOISE_EDGES)
    a = ap.parse_args()
    conds, dp, ipk, kw = C.setup(a)
    with ThreadPoolExecutor(a.jobs) as ex:
        res = list(ex.map(lambda k: behaviour.noise(*k, *dp[k[0]], edges=a.edges, **kw[k[0]]), conds))
    for k, r in zip(conds, res):
        C.expect(r['edges'] >= 100 and r['flag_max'] < bench.VDD / 2,
                 '%s %s %g C flag clear over %d edges (flag max %.3f V, well moved %.1f mV)'
                 % (k + (r['edges'], r['flag_max'], r['well_dev'] * 1e3)))
    C.finish()


if __name__ == '__main__':
    main()
