"""The verdict of a unit test of flow/: check() each claim, raises() an entry.Error, done()
exits 1 on any failure. Puts flow/ on the import path."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "flow"))
import entry  # noqa: E402

FAILS = []


def check(cond, what):
    print(("ok    " if cond else "FAIL  ") + what)
    if not cond:
        FAILS.append(what)


def raises(fn, what):
    """fn() must stop with the one-line input error of an entry point."""
    try:
        fn()
    except entry.Error:
        check(True, what)
        return
    check(False, what)


def done():
    print("%d failed" % len(FAILS))
    sys.exit(1 if FAILS else 0)
