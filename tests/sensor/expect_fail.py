#!/usr/bin/env python3
"""Run a sensor check with a planted fault; succeed only if the check FAILs for a reason.

A crash (Traceback) or a non-zero exit without any 'FAIL:' line is not a catch: the planted
fault must be seen by one of the check's own expectations. With --reason TEXT, one of the
FAIL lines must contain TEXT (a limit case must fail on the gate it is at, not on another).
Usage: expect_fail.py [--reason TEXT] check_x.py [args of the check...]
"""
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))


def main():
    args, reason = sys.argv[1:], None
    if args[:1] == ['--reason']:
        reason, args = args[1], args[2:]
    p = subprocess.run([sys.executable, os.path.join(HERE, args[0])] + args[1:],
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    print(p.stdout)
    fails = [ln for ln in p.stdout.splitlines() if ln.startswith('FAIL:')]
    if 'Traceback' in p.stdout:
        print('NOT CAUGHT: the check crashed')
        return 1
    if p.returncode == 0 or not fails:
        print('NOT CAUGHT: the check passed with the planted fault')
        return 1
    if reason is not None and not any(reason in f for f in fails):
        print('NOT CAUGHT: no FAIL line names %r' % reason)
        return 1
    print('CAUGHT by: ' + '; '.join(f[6:] for f in fails))
    return 0


if __name__ == '__main__':
    sys.exit(main())
