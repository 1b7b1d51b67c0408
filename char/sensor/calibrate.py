#!/usr/bin/env python3
"""The calibration of bastos2012 sec. 4: for each X, Ymin (smallest Y latching the flag for
the calibrated fault) and Ymax (largest Y whose flag stays clear with no fault), both by
bisection on Y (calib.Y_TOL), per side, corner and temperature.

Writes CSV: side,corner,temp_c,X,ipk_ua,ymin,ymax,ratio (empty = none in calib.Y_RANGE:
ymin empty means no Y up to Ymax catches the fault; ymax empty means even Y=1 false-trips).
Usage: calibrate.py --pulses P.csv --corners tt --temps 27 --xs 1-10 --out F.csv [--jobs N]
"""
import argparse
import csv
import os

import calib
import jobs
import grid_args
from common import entry


def read_pulses(path):
    with open(path) as f:
        return {(r['side'], r['corner'], float(r['temp_c'])): float(r['ipk_ua']) * 1e-6
                for r in csv.DictReader(f)}


def parse_xs(s):
    out = []
    for part in s.split(','):
        if '-' in part:
            a, b = part.split('-')
            out += list(range(int(a), int(b) + 1))
        else:
            out.append(float(part))
    return out


def one(task, ipks, kw):
    side, corner, temp, X = task
    ymax = calib.y_max(side, corner, temp, X, **kw)
    ymin = calib.y_min(side, corner, temp, X, ipks[(side, corner, temp)], ymax, **kw)
    return ymin, ymax


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument('--pulses', required=True, help='CSV from pulse_table.py')
    ap.add_argument('--corners', default='tt')
    ap.add_argument('--temps', default='27')
    ap.add_argument('--sides', default='n,p')
    ap.add_argument('--xs', default='1-10')
    ap.add_argument('--out', required=True)
    ap.add_argument('--jobs', type=int, default=jobs.default_jobs())
    ap.add_argument('--load', default=None)
    a = ap.parse_args(argv)
    entry.check(kit=True, files=[('pulse table', a.pulses), ('load netlist', a.load)],
                outputs=[a.out])
    conds = grid_args.conditions(a.sides, a.corners, a.temps)
    xs = parse_xs(a.xs)
    kw = {'load': a.load} if a.load else {}
    ipks = read_pulses(a.pulses)
    grid_args.pulses_cover(ipks, conds, a.pulses)
    tasks = [(s, c, t, float(x)) for s, c, t in conds for x in xs]
    res = jobs.run_all(lambda k: one(k, ipks, kw), tasks, a.jobs, 'calib')
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    with open(a.out, 'w', newline='') as f:
        w = csv.writer(f)
        w.writerow(['side', 'corner', 'temp_c', 'X', 'ipk_ua', 'ymin', 'ymax', 'ratio'])
        for (s, c, t, x), (ymin, ymax) in zip(tasks, res):
            ok = ymin is not None and ymax is not None
            w.writerow([s, c, '%g' % t, '%g' % x, '%.2f' % (ipks[(s, c, t)] * 1e6),
                        '' if ymin is None else '%.3f' % ymin, '' if ymax is None else '%.3f' % ymax,
                        '%.3f' % (ymax / ymin) if ok else ''])
    print('wrote', a.out)


if __name__ == '__main__':
    entry.run(main)
