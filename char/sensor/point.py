#!/usr/bin/env python3
"""The calibrated sensors at their design point, per side, corner and temperature:
response to the calibrated fault, reset, flag under full-speed switching, supply currents.

Writes (any subset, by --what):
  response.csv  side,corner,temp_c,X,Y,ipk_ua,flagged,t_resp_ns,well_step_mv
  reset.csv     side,corner,temp_c,flag_before_v,flag_after_max_v,cleared
  noise.csv     side,corner,temp_c,edges,flag_max_v,well_dev_mv,i_block_ua,clear
  leakage.csv   side,corner,temp_c,i_awake_na,i_sleep_na,ratio,i_block_leak_na
Usage: point.py --design DP.json --pulses P.csv --corners tt,ss --temps=-40,27,125
                --what response,reset,noise,leakage --out-dir D [--jobs N] [--sensor-n F] ...
"""
import argparse
import csv
import json
import os

import behaviour
import bench
import calib
import calibrate
import jobs
import limits
import grid_args
from common import entry


def load_design(path):
    d = json.load(open(path))
    return {s: (float(d[s]['X']), float(d[s]['Y'])) for s in d}


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument('--design', required=True)
    ap.add_argument('--pulses', required=True)
    ap.add_argument('--corners', default='tt')
    ap.add_argument('--temps', default='27')
    ap.add_argument('--sides', default='n,p')
    ap.add_argument('--what', default='response,reset,noise,leakage')
    ap.add_argument('--edges', type=int, default=behaviour.NOISE_EDGES)
    ap.add_argument('--out-dir', required=True)
    ap.add_argument('--jobs', type=int, default=jobs.default_jobs())
    ap.add_argument('--load', default=None)
    ap.add_argument('--sensor-n', default=None, help='sensor netlist (e.g. the extracted layout)')
    ap.add_argument('--sensor-p', default=None)
    a = ap.parse_args(argv)
    entry.check(kit=True, files=[('design point', a.design), ('pulse table', a.pulses),
                                 ('sensor netlist', a.sensor_n), ('sensor netlist', a.sensor_p),
                                 ('load netlist', a.load)], outputs=[a.out_dir])
    conds = grid_args.conditions(a.sides, a.corners, a.temps)
    bad = [w for w in a.what.split(',') if w not in ('response', 'reset', 'noise', 'leakage')]
    if bad:
        raise entry.Error('--what: unknown bench %s (response, reset, noise, leakage)'
                          % ', '.join(bad))

    def kws(side):
        kw = {'load': a.load} if a.load else {}
        sensor = a.sensor_n if side == 'n' else a.sensor_p
        if sensor:
            kw['sensor'] = sensor
        return kw
    dp = load_design(a.design)
    ipks = calibrate.read_pulses(a.pulses)
    grid_args.pulses_cover(ipks, conds, a.pulses)
    missing = sorted({s for s, _, _ in conds} - set(dp))
    if missing:
        raise entry.Error('design point %s has no side %s' % (a.design, ', '.join(missing)))
    os.makedirs(a.out_dir, exist_ok=True)
    what = a.what.split(',')

    def write(name, header, rows):
        p = os.path.join(a.out_dir, name)
        with open(p, 'w', newline='') as f:
            w = csv.writer(f)
            w.writerow(header)
            w.writerows(rows)
        print('wrote', p)

    if 'response' in what:
        res = jobs.run_all(lambda k: calib.flag_run(*k, *dp[k[0]], ipks[k], **kws(k[0])), conds, a.jobs,
                           'response')
        write('response.csv', ['side', 'corner', 'temp_c', 'X', 'Y', 'ipk_ua', 'flagged',
                                't_resp_ns', 'well_step_mv'],
              [[s, c, '%g' % t, '%g' % dp[s][0], '%g' % dp[s][1], '%.2f' % (ipks[(s, c, t)] * 1e6),
                int(r['flagged']), '' if r['t_resp'] is None else '%.3f' % (r['t_resp'] * 1e9),
                '%.1f' % (r['well_step'] * 1e3)] for (s, c, t), r in zip(conds, res)])
    if 'reset' in what:
        res = jobs.run_all(lambda k: behaviour.reset_clears(*k, *dp[k[0]], ipks[k], **kws(k[0])), conds,
                           a.jobs, 'reset')
        half = limits.FLAG_LEVEL * bench.VDD
        write('reset.csv', ['side', 'corner', 'temp_c', 'flag_before_v', 'flag_after_max_v',
                             'cleared'],
              [[s, c, '%g' % t, '%.3f' % r['before'], '%.3f' % r['after_max'],
                int(r['before'] > half and r['after_max'] < half)]
               for (s, c, t), r in zip(conds, res)])
    if 'noise' in what:
        res = jobs.run_all(lambda k: behaviour.noise(*k, *dp[k[0]], edges=a.edges, **kws(k[0])), conds,
                           a.jobs, 'noise')
        write('noise.csv', ['side', 'corner', 'temp_c', 'edges', 'flag_max_v', 'well_dev_mv',
                             'i_block_ua', 'clear'],
              [[s, c, '%g' % t, r['edges'], '%.3f' % r['flag_max'], '%.2f' % (r['well_dev'] * 1e3),
                '%.1f' % (r['i_block'] * 1e6), int(r['flag_max'] < limits.FLAG_LEVEL * bench.VDD)]
               for (s, c, t), r in zip(conds, res)])
    if 'leakage' in what:
        tasks = [k + (sl,) for k in conds for sl in (False, True)]
        res = jobs.run_all(lambda k: behaviour.supply(*k[:3], *dp[k[0]], k[3], **kws(k[0])), tasks,
                           a.jobs, 'supply')
        rows = []
        for i, (s, c, t) in enumerate(conds):
            aw, sl = res[2 * i], res[2 * i + 1]
            rows.append([s, c, '%g' % t, '%.3f' % (aw['i_sensor'] * 1e9),
                         '%.4f' % (sl['i_sensor'] * 1e9), '%.1f' % (aw['i_sensor'] / sl['i_sensor']),
                         '%.4f' % (aw['i_block'] * 1e9)])
        write('leakage.csv', ['side', 'corner', 'temp_c', 'i_awake_na', 'i_sleep_na', 'ratio',
                               'i_block_leak_na'], rows)


if __name__ == '__main__':
    entry.run(main)
