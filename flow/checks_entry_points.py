"""Every entry point: a wrong kit (nokit) and bad input give a one-line error.

entry/<name>: every case of tests/flow/entry_cases.py for that entry point (missing input, an
input in a missing folder, an unwritable output folder, an unknown cell or corner, PDK=nokit,
a PDK_ROOT without the kit) gives one line '<script>: error: ...' saying what is wrong, exit 2
(never 1, a check's verdict), no traceback, and leaves no output. The judge itself: gate/entry/<kind> a
script exactly at the contract must pass; fault/entry/<kind> a script that breaks it in one
way (a traceback, two lines, no line, exit 0 or 1, an output left, another error) must be caught.
unit/flow/entry: flow/entry.py and flow/kit.py, and the tool defaults in one place.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tests" / "flow"))
import entry_cases  # noqa: E402

PY = "$PYTHON_EXE"
TEST = "tests/flow/test_entry_points.py"
AT_LIMIT = ("one-line",)
FAULTS = ("traceback", "two-lines", "silent", "exit-zero", "exit-one", "leftover", "wrong-error")


def checks():
    """(name, shell command) pairs for flow/checks.py."""
    c = [("unit/flow/entry", "%s tests/flow/test_entry.py" % PY)]
    for name in sorted(entry_cases.ENTRIES):
        c.append(("entry/" + name, "%s %s --entry %s" % (PY, TEST, name)))
    for kind in AT_LIMIT:
        c.append(("gate/entry/" + kind, "%s %s --plant %s" % (PY, TEST, kind)))
    for kind in FAULTS:
        c.append(("fault/entry/" + kind, "%s %s --plant %s" % (PY, TEST, kind)))
    return c
