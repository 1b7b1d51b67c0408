"""The verdict of a unit test of char/indep: check() each claim, done() exits 1 on any failure."""
import os
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), '..', '..', '..'))
INDEP = os.path.join(ROOT, 'char', 'indep')
TINY = os.path.join(ROOT, 'tests', 'cases', 'indep', 'tiny.lib')
sys.path.insert(0, INDEP)
FAILS = []


def check(cond, what):
    print(('ok    ' if cond else 'FAIL  ') + what)
    if not cond:
        FAILS.append(what)


def raises(exc, fn, *args, **kw):
    try:
        fn(*args, **kw)
    except exc:
        return True
    return False


def done():
    print('%d failed' % len(FAILS))
    sys.exit(1 if FAILS else 0)
