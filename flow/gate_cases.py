"""Verdicts of the gate-limit cases (issue 10): a gate fed a case at its limit must pass, and
fed a case just past it must fail for the planted reason, as flow/planted.py `caught` does.

Each case also proves where it sits (`placed`): a case that missed its limit (a scaled entry
off target, a box of the wrong size) decides nothing, so it fails whatever the gate says.
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import entry  # noqa: E402
import flowenv  # noqa: E402


def run(args):
    """Run a project script from the repository root; print its whole output and return
    (exit code, whole output)."""
    return flowenv.run_python(args, show_all=True)


def verdict(what, expect, rc, placed, reason=True):
    """expect 'pass' (at the limit): the gate passes (rc 0). expect 'fail' (past it): the gate
    fails (exit 1, never the guard's input error) and `reason` holds (it failed for the planted fault, nothing else).
    Either way the case must be `placed` where it was meant to be. -> exit code 0 / 1."""
    if expect == "pass":
        ok = placed and rc == 0
        word = "PASSES AT THE LIMIT" if ok else "WRONG"
    elif expect == "fail":
        ok = placed and entry.found_fault(rc) and reason
        word = "CAUGHT" if ok else "MISSED"
    else:
        raise ValueError("expect is pass or fail, not %s" % expect)
    why = []
    if not placed:
        why.append("case not placed at its target")
    if expect == "fail" and rc != 0 and not reason:
        why.append("gate failed for another reason")
    print("%s: %s%s" % (word, what, (" (%s)" % "; ".join(why)) if why else ""))
    return 0 if ok else 1
