#!/usr/bin/env python3
"""Fault amplitude per side, corner and temperature (bisection on the peak current).

Writes CSV: side,corner,temp_c,ipk_ua,charge_fc,victim. The amplitude is the smallest peak
(within calib.I_TOL) whose 50 ps pulse takes the victim node to 50 % VDD.
With --sensor-n/--sensor-p (the extracted drawn sensors) and --design (their point) the
victim sees the sensors as drawn: the amplitude then holds on the block as built (the drawn
sensor loads the well slightly more than its schematic: one bisection step at 3 of 18
conditions, char/sensor/DESIGN.md).
Usage: pulse_table.py --corners tt,ss --temps 27 --out F.csv [--jobs N] [--load L.spice]
                      [--sensor-n N.spice --sensor-p P.spice --design design_point.json]
"""
import argparse
import csv
import json
import math
import os

import calib
import fault
import jobs
import grid_args
from common import entry


def table_ua(ipk):
    """The amplitude as written (uA, 2 decimals), rounded up: the benches read the table back,
    and a value rounded below the bisection's first reaching amplitude may fall under the
    threshold (seen: n tt -40 C, 278.974 uA written as 278.97 missed 50 % VDD)."""
    return '%.2f' % (math.ceil(round(ipk * 1e8, 6)) / 100)


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument('--corners', default='tt')
    ap.add_argument('--temps', default='27')
    ap.add_argument('--sides', default='n,p')
    ap.add_argument('--out', required=True)
    ap.add_argument('--jobs', type=int, default=jobs.default_jobs())
    ap.add_argument('--load', default=None, help='monitored block netlist (default: schematic)')
    ap.add_argument('--sensor-n', default=None, help='extracted yb_bbics_n (needs --design)')
    ap.add_argument('--sensor-p', default=None, help='extracted yb_bbics_p (needs --design)')
    ap.add_argument('--design', default=None, help='design_point.json of the drawn sensors')
    a = ap.parse_args(argv)
    entry.check(kit=True, files=[('load netlist', a.load), ('sensor netlist', a.sensor_n),
                                 ('sensor netlist', a.sensor_p), ('design point', a.design)],
                outputs=[a.out])
    tasks = grid_args.conditions(a.sides, a.corners, a.temps)
    kw = {s: ({'load': a.load} if a.load else {}) for s in 'np'}
    for s, net in (('n', a.sensor_n), ('p', a.sensor_p)):
        if net:
            if not a.design:
                raise SystemExit('--sensor-%s needs --design (the drawn point)' % s)
            d = json.load(open(a.design))[s]
            kw[s].update(sensor=net, X=float(d['X']), Y=float(d['Y']))
    res = jobs.run_all(lambda k: calib.pulse_amplitude(*k, **kw[k[0]]), tasks, a.jobs, 'pulse')
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    with open(a.out, 'w', newline='') as f:
        w = csv.writer(f)
        w.writerow(['side', 'corner', 'temp_c', 'ipk_ua', 'charge_fc', 'victim'])
        for (s, c, t), ipk in zip(tasks, res):
            if ipk is None:
                raise SystemExit('no amplitude in range for %s %s %g' % (s, c, t))
            w.writerow([s, c, '%g' % t, table_ua(ipk), '%.3f' % (fault.charge(ipk) * 1e15),
                        calib.VICTIM[s]])
    print('wrote', a.out)


if __name__ == '__main__':
    entry.run(main)
