#!/usr/bin/env python3
"""Choose the design point (X, Y) per side from a calibration table.

For each X the working window over every corner and temperature in the table is
[max Ymin, min Ymax]; its margin is the ratio min Ymax / max Ymin. The chosen X has the
widest margin; Y is the window's geometric centre (equal ratio margin to both edges),
snapped so that W(M3) = Y * 0.15 um lies on the 5 nm grid.
--keep OLD.json --keep-sides n: a side whose committed (X, Y) still lies strictly inside its
new common window (X run at every condition), and whose X's window ratio is within the
search's resolution of the widest (each edge is found to Y_TOL, so ratios closer than
(1 + Y_TOL)^2 cannot be told apart), keeps that point (no schematic or layout change for a
recalibration that does not need one); its window and margins are the new ones. A kept point
outside its new window, or at an X measurably narrower than the best, is an error, never a
silent keep.
Usage: design_point.py --calib C.csv --out design_point.json [--keep OLD.json --keep-sides n]
"""
import argparse
import csv
import json
import math
import os

from calib import Y_TOL   # the bisection's relative tolerance on each window edge
from common import entry  # noqa: E402 (on the path through calib)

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


def keep(rows, side, X, Y):
    """The committed point (X, Y) with its new window; SystemExit if Y is not inside it."""
    win = windows(rows, side)
    full = max((w['n_conditions'] for w in win.values() if w), default=0)
    w = win.get(X)
    if not w or w['n_conditions'] != full or not w['lo'] < Y < w['hi']:
        raise SystemExit('%s-side: kept point X=%g Y=%g is not inside its new window %s'
                         % (side, X, Y, w))
    best = choose(rows, side)
    if best['margin'] / w['margin'] > (1 + Y_TOL) ** 2:
        raise SystemExit('%s-side: kept X=%g has window ratio %.3f, measurably narrower than '
                         'X=%g with %.3f' % (side, X, w['margin'], best['X'], best['margin']))
    return {'side': side, 'X': X, 'Y': Y, 'window': [w['lo'], w['hi']],
            'margin': w['margin'], 'margin_low': Y / w['lo'], 'margin_high': w['hi'] / Y,
            'windows': {str(k): v for k, v in win.items()},
            'rule_point': {'X': best['X'], 'Y': best['Y'], 'margin': best['margin']},
            'reason': ('kept from the previous calibration: Y inside the common window over %d '
                       'conditions at X=%g, [%.3f (Ymin at %s), %.3f (Ymax at %s)], ratio %.3f; '
                       'the widest, X=%g (ratio %.3f, Y=%g), is within the search resolution'
                       % (w['n_conditions'], X, w['lo'], w['lo_at'], w['hi'], w['hi_at'],
                          w['margin'], best['X'], best['margin'], best['Y']))}


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument('--calib', required=True)
    ap.add_argument('--out', required=True)
    ap.add_argument('--keep', default=None, help='previous design_point.json')
    ap.add_argument('--keep-sides', default='', help='comma list of sides to keep from --keep')
    a = ap.parse_args(argv)
    entry.check(files=[('calibration', a.calib), ('kept design point', a.keep)], outputs=[a.out])
    rows = list(csv.DictReader(open(a.calib)))
    old = json.load(open(a.keep)) if a.keep else {}
    kept = [s for s in a.keep_sides.split(',') if s]
    if [s for s in kept if s not in old]:
        raise entry.Error('--keep-sides %s: no such side in %s' % (a.keep_sides, a.keep or
                                                                    '(no --keep given)'))
    res = {s: (keep(rows, s, float(old[s]['X']), float(old[s]['Y'])) if s in kept
               else choose(rows, s)) for s in sorted({r['side'] for r in rows})}
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    with open(a.out, 'w') as f:
        json.dump(res, f, indent=1, sort_keys=True)
        f.write('\n')
    for s, r in res.items():
        print('%s-side: X=%s Y=%s  %s' % (s, r['X'], r['Y'], r['reason']))
    if any(r['X'] is None for r in res.values()):
        raise SystemExit(1)


if __name__ == '__main__':
    entry.run(main)
