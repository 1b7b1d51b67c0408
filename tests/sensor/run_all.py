#!/usr/bin/env python3
"""Run the sensor checks of the suite (flow/checks.py sensor_checks) by hand, one after the
other, and end with 'N passed, M failed' and a time table. `make checks` runs the same
commands in parallel with the rest of the suite.
Usage: run_all.py [--only SUBSTRING]
"""
import argparse
import os
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, '..', '..'))
sys.path.insert(0, os.path.join(ROOT, 'flow'))
import checks  # noqa: E402
import kit  # noqa: E402,F401  (PYTHON_EXE and the kit's defaults: flow/tools.env)


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument('--only', default='')
    a = ap.parse_args()
    env = dict(os.environ)
    passed = failed = 0
    times = []
    for name, cmd in checks.sensor_checks():
        if a.only not in name:
            continue
        t = time.time()
        p = subprocess.run(cmd, shell=True, cwd=ROOT, env=env, stdout=subprocess.PIPE,
                           stderr=subprocess.STDOUT, text=True)
        dt = time.time() - t
        times.append((name, dt))
        ok = p.returncode == 0
        if not ok:
            print('\n'.join('    ' + ln for ln in p.stdout.splitlines()[-20:]))
        print('%s %-45s %6.1f s' % ('PASS' if ok else 'FAIL', name, dt), flush=True)
        passed += ok
        failed += not ok
    print('  %-45s %6.0f s' % ('total', sum(t for _, t in times)))
    print('%d passed, %d failed' % (passed, failed))
    sys.exit(1 if failed or not passed else 0)


if __name__ == '__main__':
    main()
