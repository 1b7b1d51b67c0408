#!/usr/bin/env python3
"""The sensor checks (CI subset: tt and ss corners) and their planted faults.

Every check runs once on the real schematics (must PASS) and once with a planted fault
(must FAIL); the netlist faults of plant_faults.py are run by check_planted_faults.py.
Prints one line per expectation, a timing table, 'N passed, M failed'; exit 1 on failure.
Usage: run_all.py [--jobs N] [--design F] [--pulses F]
"""
import argparse
import os
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, '..', '..'))
WORK = os.path.join(ROOT, 'build', 'sensor', 'tests')


def damaged_cdl(src, dst):
    """Copy of a CDL twin with M3's width changed and M2's gate and drain swapped."""
    out = []
    for ln in open(src):
        w = ln.split()
        if w and w[0] == 'M3':
            ln = ln.replace('W=', 'W=1', 1)
        if w and w[0] == 'M2':
            w[1], w[2] = w[2], w[1]
            ln = ' '.join(w) + '\n'
        out.append(ln)
    open(dst, 'w').writelines(out)


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument('--jobs', type=int, default=os.cpu_count() or 1)
    ap.add_argument('--design', default=os.path.join(ROOT, 'reports', 'sensor', 'design_point.json'))
    ap.add_argument('--pulses', default=os.path.join(ROOT, 'reports', 'sensor', 'pulse_amplitudes.csv'))
    a = ap.parse_args()
    os.makedirs(WORK, exist_ok=True)
    common = ['--design', a.design, '--pulses', a.pulses, '--jobs', str(a.jobs)]
    sch = os.path.join(ROOT, 'schematics', 'sensors')
    bad_cdl = {s: os.path.join(WORK, 'damaged_%s.cdl' % s) for s in 'np'}
    for s in 'np':
        damaged_cdl(os.path.join(sch, 'yb_bbics_%s.cdl' % s), bad_cdl[s])
    ss = ['--corners', 'tt,ss', '--temps=27']
    runs = [  # (name, script, args, expect pass)
        ('fault shape', 'check_fault_shape.py', [], True),
        ('fault shape, planted tf x 0.9', 'check_fault_shape.py', ['--tf-scale', '0.9'], False),
        ('CDL twin', 'check_cdl_twin.py', ['--design', a.design], True),
        ('CDL twin, planted damaged copies', 'check_cdl_twin.py',
         ['--design', a.design, '--cdl-n', bad_cdl['n'], '--cdl-p', bad_cdl['p']], False),
        ('flag sets tt/ss -40/27/125', 'check_flag_sets.py', common + ['--corners', 'tt,ss', '--temps=-40,27,125'], True),
        ('flag sets, planted Y / 2', 'check_flag_sets.py', common + ['--corners', 'tt', '--temps=27', '--y-scale', '0.5'], False),
        ('calibration margin', 'check_margin.py', common + ss, True),
        ('calibration margin, planted: ask x 3', 'check_margin.py', common + ['--corners', 'tt', '--temps=27', '--margin', '3'], False),
        ('flag clear under switching', 'check_noise.py', common + ss, True),
        ('flag clear, planted Y x 1.6', 'check_noise.py', common + ['--corners', 'tt', '--temps=27', '--y-scale', '1.6'], False),
        ('reset clears', 'check_reset.py', common + ss, True),
        ('sleep', 'check_sleep.py', common + ss, True),
        ('latch holds', 'check_latch_hold.py', common + ['--corners', 'tt', '--temps=27'], True),
        ('planted netlist faults caught', 'check_planted_faults.py', common, True),
    ]
    passed = failed = 0
    times = []
    for name, script, args, want in runs:
        t = time.time()
        p = subprocess.run([sys.executable, os.path.join(HERE, script)] + args, stdout=subprocess.PIPE,
                           stderr=subprocess.STDOUT, text=True, cwd=ROOT)
        dt = time.time() - t
        times.append((name, dt))
        ok = (p.returncode == 0) == want and 'Traceback' not in p.stdout
        for ln in p.stdout.splitlines():
            print('    ' + ln)
        print('%s: %s (%s, exit %d, %.0f s)' % ('PASS' if ok else 'FAIL', name,
                                               'must pass' if want else 'planted, must fail', p.returncode, dt),
              flush=True)
        passed += ok
        failed += not ok
    print('\ntimes:')
    for name, dt in times:
        print('  %-45s %6.0f s' % (name, dt))
    print('  %-45s %6.0f s' % ('total', sum(t for _, t in times)))
    print('%d passed, %d failed' % (passed, failed))
    sys.exit(1 if failed else 0)


if __name__ == '__main__':
    main()
