"""Shared pieces of the sensor checks: paths, design point, pulse table, PASS/FAIL lines."""
import argparse
import json
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, '..', '..'))
sys.path.insert(0, os.path.join(ROOT, 'char', 'sensor'))
import bench  # noqa: E402
import calibrate  # noqa: E402

REPORTS = os.path.join(ROOT, 'reports', 'sensor')
FAILS = []


def parser(doc, corners='tt,ss', temps='27'):
    ap = argparse.ArgumentParser(description=doc)
    ap.add_argument('--sides', default='n,p')
    ap.add_argument('--corners', default=corners)
    ap.add_argument('--temps', default=temps)
    ap.add_argument('--sensor-n', default=bench.SENSOR['n'], help='sensor netlist (a planted copy)')
    ap.add_argument('--sensor-p', default=bench.SENSOR['p'])
    ap.add_argument('--load', default=bench.LOAD)
    ap.add_argument('--design', default=os.path.join(REPORTS, 'design_point.json'))
    ap.add_argument('--pulses', default=os.path.join(REPORTS, 'pulse_amplitudes.csv'))
    ap.add_argument('--y-scale', type=float, default=1.0,
                    help='multiply the design Y (planted: a mis-calibrated sensor)')
    ap.add_argument('--jobs', type=int, default=int(os.environ.get('SENSOR_JOBS', os.cpu_count() or 1)))
    return ap


def setup(a):
    """Conditions, design point, pulse amplitudes and bench keywords per side."""
    d = json.load(open(a.design))
    dp = {s: (float(d[s]['X']), float(d[s]['Y']) * a.y_scale) for s in a.sides.split(',')}
    ipk = calibrate.read_pulses(a.pulses)
    conds = [(s, c, float(t)) for s in a.sides.split(',') for c in a.corners.split(',')
             for t in a.temps.split(',')]
    kw = {s: {'sensor': a.sensor_n if s == 'n' else a.sensor_p, 'load': a.load} for s in 'np'}
    return conds, dp, ipk, kw


def expect(ok, what):
    print('%s: %s' % ('PASS' if ok else 'FAIL', what), flush=True)
    if not ok:
        FAILS.append(what)


def finish():
    print('%d failed' % len(FAILS))
    sys.exit(1 if FAILS else 0)
