#!/usr/bin/env python3
"""A planted fault for the checks of issue 42: a copy of simulate.py's JSON that keeps only
some table points, as the landed tree simulated.

  thin_sim.py --sim SIM.json --out THIN.json [--points "0,0 3,3 6,0 6,6"]

Keeps each arc's points at --points (0-based input transition, load indices; default the four
the landed tree sampled) and at max_capacitance, and each constraint at its diagonal (the
landed tree's); the rest of the JSON is copied. judge.py must then fail every entry it no
longer sees, and the case of issue 42 must miss its damaged entries.
"""
import argparse
import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ngspice_deck  # noqa: E402,F401  (puts flow/ on the path)
import entry  # noqa: E402

LANDED_POINTS = '0,0 3,3 6,0 6,6'


def parse_points(text):
    points = set()
    for pair in text.split():
        i, _, j = pair.partition(',')
        points.add((int(i), int(j)))
    if not points:
        raise ValueError('no points in %r' % text)
    return points


def thin(sim, points):
    """A copy of sim with only those points (and max_capacitance) and diagonal constraints."""
    out = json.loads(json.dumps(sim))
    for cell in out['cells'].values():
        for arc in cell.get('arcs', []):
            arc['points'] = [p for p in arc['points']
                             if p['j'] == 'max_capacitance' or (p['i'], p['j']) in points]
        if cell.get('constraints'):
            cell['constraints'] = [c for c in cell['constraints'] if c['i'] == c['j']]
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument('--sim', required=True)
    ap.add_argument('--out', required=True)
    ap.add_argument('--points', default=LANDED_POINTS)
    a = ap.parse_args(argv)
    entry.check(files=[('simulation', a.sim)], outputs=[a.out])
    with open(a.sim) as f:
        sim = json.load(f)
    out = thin(sim, parse_points(a.points))
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    with open(a.out, 'w') as f:
        json.dump(out, f)
    kept = sum(len(arc['points']) for c in out['cells'].values() for arc in c.get('arcs', []))
    print('kept %d arc points at %s -> %s' % (kept, a.points, a.out))
    return 0


if __name__ == '__main__':
    entry.run(main)
