#!/usr/bin/env python3
"""The committed calibration table's edges are edges (CI-cheap form of the tt 27 C bisection).

For the given X (default: the design X of each side), at tt 27 C, re-simulate four points
around the committed Ymin and Ymax:
  Ymin latches the flag for the calibrated fault, Ymin / (1 + TOL) does not;
  Ymax stays clear with no fault, Ymax * (1 + TOL) raises a false flag.
The table was found by bisection to calib.Y_TOL (2 %), so TOL = limits.EDGE_TOL (3 %) brackets
it; a table that was edited, or a netlist that changed after calibrating, fails here.
--edges ymin or ymax judges one edge only (the limit cases move one edge at a time).
"""
import csv
import json
import os
from concurrent.futures import ThreadPoolExecutor

import _common as C
import calib
import limits

TOL = limits.EDGE_TOL


def main():
    ap = C.parser(__doc__, corners='tt', temps='27')
    ap.add_argument('--table', default=os.path.join(C.REPORTS, 'calibration_typ27.csv'))
    ap.add_argument('--xs', default='', help='comma list of X (default: the design X per side)')
    ap.add_argument('--plant-scale', type=float, default=1.0,
                    help='planted: the table read with Ymin and Ymax multiplied by this')
    ap.add_argument('--edges', default='ymin,ymax')
    a = ap.parse_args()
    edges = a.edges.split(',')
    conds, dp, ipk, kw = C.setup(a)
    rows = list(csv.DictReader(open(a.table)))
    tasks = []
    for s, c, t in conds:
        xs = [float(x) for x in a.xs.split(',')] if a.xs else [dp[s][0]]
        for X in xs:
            r = [r for r in rows if r['side'] == s and r['corner'] == c
                 and float(r['temp_c']) == t and float(r['X']) == X]
            C.expect(len(r) == 1 and r[0]['ymin'] and r[0]['ymax'],
                     '%s %s %g C X=%g has Ymin and Ymax in %s' % (s, c, t, X, os.path.basename(a.table)))
            if len(r) == 1 and r[0]['ymin'] and r[0]['ymax']:
                tasks.append(((s, c, t), X, float(r[0]['ymin']) * a.plant_scale,
                              float(r[0]['ymax']) * a.plant_scale))

    def one(task):
        k, X, ymin, ymax = task
        s = k[0]
        lo = hi = (None, None)
        if 'ymin' in edges:
            lo = (calib.flag_run(*k, X, ymin, ipk[k], **kw[s])['flagged'],
                  calib.flag_run(*k, X, ymin / (1 + TOL), ipk[k], **kw[s])['flagged'])
        if 'ymax' in edges:
            hi = (calib.flag_run(*k, X, ymax, 0.0, **kw[s])['false_flag'],
                  calib.flag_run(*k, X, ymax * (1 + TOL), 0.0, **kw[s])['false_flag'])
        return lo + hi
    with ThreadPoolExecutor(a.jobs) as ex:
        res = list(ex.map(one, tasks))
    for (k, X, ymin, ymax), (at_min, below_min, at_max, above_max) in zip(tasks, res):
        tag = '%s %s %g C X=%g' % (k + (X,))
        if 'ymin' in edges:
            C.expect(at_min and not below_min, '%s Ymin %.4f is the edge (latches %s, at /%.2f %s)'
                     % (tag, ymin, at_min, 1 + TOL, below_min))
        if 'ymax' in edges:
            C.expect(not at_max and above_max, '%s Ymax %.4f is the edge (false flag %s, at x%.2f %s)'
                     % (tag, ymax, at_max, 1 + TOL, above_max))
    C.finish()


if __name__ == '__main__':
    main()
