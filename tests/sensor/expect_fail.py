#!/usr/bin/env python3
"""Run a sensor check with a planted fault; succeed only if the check FAILs for a reason.

A crash (Traceback), a run that stopped before its verdict ('N failed', exit 1) or a
non-zero exit without any 'FAIL:' line is not a catch: the planted
fault must be seen by one of the check's own expectations. With --reason TEXT, one of the
FAIL lines must contain TEXT (a limit case must fail on the gate it is at, not on another).
Usage: expect_fail.py [--reason TEXT] check_x.py [args of the check...]
"""
import os
import re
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
    # a check that ran to its end says 'N failed' (_common.finish) and exits 1; any other
    # ending (an error part-way, exit 2) proves nothing about the fault
    last = (p.stdout.strip().splitlines() or [''])[-1]
    if p.returncode != 1 or not re.fullmatch(r'[1-9]\d* failed', last):
        print('NOT CAUGHT: the check did not run to its verdict (exit %d, last line %r)'
              % (p.returncode, last))
        return 1
    if reason is not None and not any(reason in f for f in fails):
        print('NOT CAUGHT: no FAIL line names %r' % reason)
        return 1
    print('CAUGHT by: ' + '; '.join(f[6:] for f in fails))
    return 0


if __name__ == '__main__':
    sys.exit(main())
