#!/usr/bin/env python3
"""Entry points of the sensor calibration (for the Makefile).

  flow.py heavy [--jobs N] [--out-dir build/sensor/heavy] [--publish] [--resume]
      tt/ss/ff x -40/27/125 C (--corners adds sf,fs): pulse amplitudes, X = 1..10 calibration,
      design point, response/reset/noise/leakage at the design point, report and plot.
  flow.py typ   [--jobs N] [--out-dir build/sensor/typ]
      the X = 1..10 calibration at tt 27 C alone, its design point, report and plot.
  flow.py ci
      the CI checks of the sensors (tests/sensor/run_all.py), one after the other.
--publish copies the tables and design point into reports/sensor/ and the report into
reports/sensor_calibration.md (the plot stays in build/).
--keep-sides n,p keeps the committed (drawn) design point of those sides while the new
calibration allows it (design_point.py --keep refuses it otherwise).
--resume skips a step whose outputs exist (the step times of the run are still logged).
Step times go to <out-dir>/times.json.
"""
import argparse
import json
import os
import shutil
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, '..', '..'))
REPORTS = os.path.join(ROOT, 'reports', 'sensor')
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, 'flow'))
import entry  # noqa: E402
ALL_CORNERS = 'tt,ss,ff'
ALL_TEMPS = '-40,27,125'


def step(times, name, outputs, cmd, resume, verdict=False):
    if resume and all(os.path.exists(o) for o in outputs):
        print('== %s: kept (%s)' % (name, ', '.join(os.path.basename(o) for o in outputs)))
        return
    print('== %s' % name, flush=True)
    t = time.time()
    rc = subprocess.run([sys.executable] + cmd, cwd=ROOT).returncode
    if rc and verdict:  # the checks ran and found a fault: their exit code is the verdict
        raise SystemExit(rc)
    if rc:  # the step said why on its own stderr
        raise entry.Error('step %s failed (%s exited with %d)' % (name, os.path.basename(cmd[0]), rc))
    times[name] = round(time.time() - t, 1)
    print('== %s done in %.0f s' % (name, times[name]), flush=True)


def drawn_sensors():
    """pulse_table.py options for the extracted drawn sensors (make sensor-layout)."""
    px = [os.path.join(ROOT, 'build', 'sensors', 'pex', c, c + '.pex.spice')
          for c in ('yb_bbics_n', 'yb_bbics_p')]
    if not all(os.path.exists(p) for p in px):
        raise SystemExit('heavy: run make sensor-layout first (the pulse table is found on the '
                         'extracted drawn sensors)')
    return ['--sensor-n', px[0], '--sensor-p', px[1],
            '--design', os.path.join(REPORTS, 'design_point.json')]


def heavy(a, times):
    d = a.out_dir
    J = ['--jobs', str(a.jobs)]
    pul, cal, dp = (os.path.join(d, f) for f in ('pulse_amplitudes.csv', 'calibration.csv',
                                                   'design_point.json'))
    step(times, 'pulses', [pul], [os.path.join(HERE, 'pulse_table.py'), '--corners', a.corners,
                                  '--temps=' + ALL_TEMPS, '--out', pul] + J + drawn_sensors(),
         a.resume)
    step(times, 'calibration', [cal], [os.path.join(HERE, 'calibrate.py'), '--pulses', pul,
                                       '--corners', a.corners, '--temps=' + ALL_TEMPS,
                                       '--xs', a.xs, '--out', cal] + J, a.resume)
    keep = (['--keep', os.path.join(REPORTS, 'design_point.json'), '--keep-sides', a.keep_sides]
            if a.keep_sides else [])
    step(times, 'design_point', [dp], [os.path.join(HERE, 'design_point.py'), '--calib', cal,
                                       '--out', dp] + keep, a.resume)
    outs = [os.path.join(d, f) for f in ('response.csv', 'reset.csv', 'noise.csv', 'leakage.csv')]
    step(times, 'design_point_benches', outs,
         [os.path.join(HERE, 'point.py'), '--design', dp, '--pulses', pul, '--corners', a.corners,
          '--temps=' + ALL_TEMPS, '--out-dir', d] + J, a.resume)
    step(times, 'report', [os.path.join(d, 'calibration.md')],
         [os.path.join(HERE, 'report.py'), '--dir', d], False)
    if a.publish:
        publish(d)


def publish(d):
    os.makedirs(REPORTS, exist_ok=True)
    for f in ('pulse_amplitudes.csv', 'calibration.csv', 'design_point.json', 'response.csv',
              'reset.csv', 'noise.csv', 'leakage.csv', 'calibration_typ27.csv', 'overhead.csv'):
        if os.path.exists(os.path.join(d, f)):
            shutil.copy(os.path.join(d, f), REPORTS)
    shutil.copy(os.path.join(d, 'calibration.md'), os.path.join(ROOT, 'reports', 'sensor_calibration.md'))
    print('published to', REPORTS)


def typ(a, times):
    d = a.out_dir
    pul, cal, dp = (os.path.join(d, f) for f in ('pulse_amplitudes.csv', 'calibration.csv',
                                                   'design_point.json'))
    J = ['--jobs', str(a.jobs)]
    step(times, 'pulses', [pul], [os.path.join(HERE, 'pulse_table.py'), '--corners', 'tt',
                                  '--temps=27', '--out', pul] + J, a.resume)
    step(times, 'calibration', [cal], [os.path.join(HERE, 'calibrate.py'), '--pulses', pul,
                                       '--corners', 'tt', '--temps=27', '--xs', a.xs,
                                       '--out', cal] + J, a.resume)
    step(times, 'design_point', [dp], [os.path.join(HERE, 'design_point.py'), '--calib', cal,
                                       '--out', dp], a.resume)
    step(times, 'report', [os.path.join(d, 'calibration.md')],
         [os.path.join(HERE, 'report.py'), '--dir', d], False)
    if a.publish:
        publish(d)


def ci(a, times):
    step(times, 'tests', [], [os.path.join(ROOT, 'tests', 'sensor', 'run_all.py')], False, True)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('target', choices=['heavy', 'typ', 'ci'])
    ap.add_argument('--jobs', type=int, default=os.cpu_count() or 1)
    ap.add_argument('--out-dir', default=None)
    ap.add_argument('--publish', action='store_true')
    ap.add_argument('--resume', action='store_true')
    ap.add_argument('--corners', default=ALL_CORNERS, help='heavy: corners (tt,ss,ff,sf,fs)')
    ap.add_argument('--xs', default='1-10', help='X values of the calibration')
    ap.add_argument('--keep-sides', default='',
                    help='heavy: sides (n,p) whose committed point is kept while the new '
                         'calibration allows it (design_point.py --keep)')
    a = ap.parse_args()
    a.out_dir = os.path.abspath(a.out_dir or os.path.join(ROOT, 'build', 'sensor', a.target))
    # the out dir is a work folder: --resume picks up what a stopped run left, so it stays
    entry.check(kit=a.target != 'ci', scratch=[a.out_dir],
                files=[('design point', os.path.join(REPORTS, 'design_point.json')
                        if a.keep_sides else None)])
    if a.target != 'ci':
        import grid_args
        grid_args.conditions(a.keep_sides or 'n,p', a.corners, ALL_TEMPS)
    os.makedirs(a.out_dir, exist_ok=True)
    times = {}
    t0 = time.time()
    try:
        {'heavy': heavy, 'typ': typ, 'ci': ci}[a.target](a, times)
    finally:
        times['total_wall_s'] = round(time.time() - t0, 1)
        times['jobs'] = a.jobs
        with open(os.path.join(a.out_dir, 'times.json'), 'w') as f:
            json.dump(times, f, indent=1)
        print('times:', times)


if __name__ == '__main__':
    entry.run(main)
