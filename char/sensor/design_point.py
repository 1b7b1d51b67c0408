#!/usr/bin/env python3
"""Choose the design point (X, Y) per side from a calibration table.

For each X the working window over every corner and temperature in the table is
[max Ymin, min Ymax]; its margin is the ratio min Ymax / max Ymin. The chosen X has the
widest margin; Y is the window's geometric centre (equal ratio margin to both edges),
snapped so that W(M3) = Y * 0.15 um lies on the 5 nm grid.
Usage: design_point.py --calib C.csv --out design_point.json
"""
import argparse
import csv
import json
import math
import os

WMIN = 0.15
GRID = 0.005


def windows(rows, side):
    out = {}
    for X in sorted({float(r['X']) for r in rows if r['side'] == side}):
        rs = [r for r in rows if r['side'] == side and float(r['X']) == X]
        if any(not r['ymin'] or not r['ymax'] for r in rs):
            out[X] = None
            continue
        lo = max(float(r['ymin']) for r in rs)
        hi = min(float(r['ymax']) for r in rs)
        worst_lo = max(rs, key=lambda r: float(r['ymin']))
        worst_hi = min(rs, key=lambda r: float(r['ymax']))
        out[X] = {'lo': lo, 'hi': hi, 'margin': hi / lo, 'n_conditions': len(rs),
                  'lo_at': '%s %s C' % (worst_lo['corner'], worst_lo['temp_c']),
                  'hi_at': '%s %s C' % (worst_hi['corner'], worst_hi['temp_c'])}
    return out


def choose(rows, side):
    win = windows(rows, side)
    # an X simulated under fewer conditions than the others would win by omission
    full = max((w['n_conditions'] for w in win.values() if w), default=0)
    ok = {x: w for x, w in win.items() if w and w['margin'] > 1.0 and w['n_conditions'] == full}
    if not ok:
        return {'side': side, 'X': None, 'Y': None, 'windows': win,
                'reason': 'no X has a Y that works at every corner and temperature'}
    X = max(ok, key=lambda x: ok[x]['margin'])
    w = ok[X]
    y = math.sqrt(w['lo'] * w['hi'])
    y = round(y * WMIN / GRID) * GRID / WMIN
    return {'side': side, 'X': X, 'Y': round(y, 4), 'window': [w['lo'], w['hi']],
            'margin': w['margin'], 'margin_low': y / w['lo'], 'margin_high': w['hi'] / y,
            'windows': {str(k): v for k, v in win.items()},
            'reason': ('widest common window over %d conditions: Y in [%.3f (Ymin at %s), '
                       '%.3f (Ymax at %s)], ratio %.3f; Y at its geometric centre'
                       % (w['n_conditions'], w['lo'], w['lo_at'], w['hi'], w['hi_at'],
                          w['margin']))}


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument('--calib', required=True)
    ap.add_argument('--out', required=True)
    a = ap.parse_args(argv)
    rows = list(csv.DictReader(open(a.calib)))
    res = {s: choose(rows, s) for s in sorted({r['side'] for r in rows})}
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    with open(a.out, 'w') as f:
        json.dump(res, f, indent=1, sort_keys=True)
        f.write('\n')
    for s, r in res.items():
        print('%s-side: X=%s Y=%s  %s' % (s, r['X'], r['Y'], r['reason']))
    if any(r['X'] is None for r in res.values()):
        raise SystemExit(1)


if __name__ == '__main__':
    main()
