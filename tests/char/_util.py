"""Helpers shared by the tests in tests/char (standard library only)."""
import os
import subprocess
import sys
import time

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), '..', '..'))
CHAR = os.path.join(ROOT, 'char')
CASES = os.path.join(ROOT, 'tests', 'cases', 'char')
sys.path.insert(0, CHAR)

FAILS = []


def work(name):
    d = os.path.join(ROOT, 'build', 'test_char', name)
    os.makedirs(d, exist_ok=True)
    return d


def run(cmd, expect_rc=0, quiet=False):
    """Run a command (list); check its exit code; return (stdout, seconds)."""
    t = time.time()
    p = subprocess.run(cmd, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    dt = time.time() - t
    if not quiet:
        sys.stdout.write(p.stdout)
    if expect_rc is not None and p.returncode != expect_rc:
        fail('%s exited %d, expected %d:\n%s' % (' '.join(cmd), p.returncode, expect_rc,
                                                  p.stdout[-2000:]))
    return p.stdout, dt


def py(script, *args, **kw):
    return run([sys.executable, os.path.join(CHAR, script)] + list(args), **kw)


def check(cond, what):
    print(('ok    ' if cond else 'FAIL  ') + what)
    if not cond:
        FAILS.append(what)


def fail(what):
    check(False, what)


def finish():
    if FAILS:
        print('%d check(s) failed' % len(FAILS))
        sys.exit(1)
    print('all checks passed')
    sys.exit(0)
