#!/usr/bin/env python3
"""The timing-spec compare (spec_check.py) at its limit and past it, on a copy of what a block
run wrote (tests/cases/block/spec_run/, copied from build/block/yb_block/spec/).

  spec_plant.py --case derate|limit|rc-scale --shift +at|-at|+past|-past --expect pass|fail
  spec_plant.py --case rc-swap --expect fail
  (both with --work DIR [--fixture DIR])

One value of the copy is moved: derate: the slow STA's set_timing_derate -late; limit: the typ
STA's set_max_transition; rc-scale: the fast corner's SPEF total capacitance, so that the
measured cap scale moves. `at` moves it by the compare's tolerance (half the 4th decimal that
write_sdc prints), `past` by one 4th-decimal step. rc-swap: the slow and the fast STA read
each other's SPEF. The case is placed when its one edit was made and moved the value by
exactly the shift; past the limit the compare must fail on the planted value(s) alone.
"""
import argparse
import json
import re
import shutil
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "flow"))
import gate_cases  # noqa: E402
import spec_check  # noqa: E402
import timing_spec  # noqa: E402

FIXTURE = ROOT / "tests" / "cases" / "block" / "spec_run"
# case -> (file, line regex with the value as group 2, where, what, spec corner, spec key)
SDC_CASES = {
    "derate": ("sta_slow.sdc", r"^(set_timing_derate -late )(\S+)()$", "slow STA", "derate_late",
               "slow", "derate_late"),
    "limit": ("sta_typ.sdc", r"^(set_max_transition )(\S+)( \[current_design\])$", "typ STA",
              "max_transition_ns", "typ", "max_transition_ns"),
}
RC_SCALE = ("rc_fast.json", "fast RC", "cap_scale (measured on the SPEF)", "fast")


def shift_of(shift, tol):
    size = {"at": tol, "past": 2 * tol}[shift[1:]]
    return size if shift[0] == "+" else -size


def plant_sdc(run, case, shift, spec):
    name, pattern, where, what, corner, key = SDC_CASES[case]
    path = run / name
    text = path.read_text()
    want = float(spec["corners"][corner][key])
    new = want + shift_of(shift, spec_check.TOL)
    lines = text.splitlines()
    hits = [i for i, line in enumerate(lines) if re.match(pattern, line)]
    placed = len(hits) == 1
    if placed:
        m = re.match(pattern, lines[hits[0]])
        placed = abs(float(m.group(2)) - want) < 1e-12
        lines[hits[0]] = "%s%.5f%s" % (m.group(1), new, m.group(3))
        path.write_text("\n".join(lines) + "\n")
    return placed, {(where, what)}


def plant_rc_scale(run, shift, spec):
    name, where, what, corner = RC_SCALE
    rec = json.loads((run / name).read_text())
    want = float(spec["corners"][corner]["rc"]["cap_scale"])
    placed = abs(rec["total_cap_pf"] / rec["raw_total_cap_pf"] - want) <= spec_check.RC_TOL
    rec["total_cap_pf"] = rec["raw_total_cap_pf"] * (want + shift_of(shift, spec_check.RC_TOL))
    (run / name).write_text(json.dumps(rec, indent=1) + "\n")
    return placed, {(where, what)}


def plant_rc_swap(run):
    a, b = run / "sta_slow_used.txt", run / "sta_fast_used.txt"
    ua, ub = spec_check.read_used(a), spec_check.read_used(b)
    placed = ua.get("spef") != ub.get("spef") and None not in (ua.get("spef"), ub.get("spef"))
    ua["spef"], ub["spef"] = ub["spef"], ua["spef"]
    for path, u in ((a, ua), (b, ub)):
        path.write_text("".join("%s %s\n" % kv for kv in u.items()))
    what = "SPEF from the corner's own extraction"
    return placed, {("slow STA", what), ("fast STA", what)}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--case", required=True, choices=sorted(SDC_CASES) + ["rc-scale", "rc-swap"])
    ap.add_argument("--shift", choices=["+at", "-at", "+past", "-past"])
    ap.add_argument("--expect", required=True, choices=["pass", "fail"])
    ap.add_argument("--work", required=True)
    ap.add_argument("--fixture", default=str(FIXTURE))
    a = ap.parse_args(argv)
    if (a.case == "rc-swap") != (a.shift is None):
        ap.error("--shift is needed by every case but rc-swap")
    spec = timing_spec.load()
    run = Path(a.work) / "run"
    shutil.rmtree(run, ignore_errors=True)
    shutil.copytree(a.fixture, run)
    if a.case in SDC_CASES:
        placed, planted = plant_sdc(run, a.case, a.shift, spec)
    elif a.case == "rc-scale":
        placed, planted = plant_rc_scale(run, a.shift, spec)
    else:
        placed, planted = plant_rc_swap(run)
    bad = spec_check.compare_run(spec, run).failures()
    for r in bad:
        print("MISMATCH %s %s: spec %s, flow %s" % (r["where"], r["what"], r["spec"], r["found"]))
    found = {(r["where"], r["what"]) for r in bad}
    what = "%s %s" % (a.case, a.shift or "")
    return gate_cases.verdict(what.strip(), a.expect, 1 if bad else 0, placed,
                              reason=bool(found) and found == planted)


if __name__ == "__main__":
    sys.exit(main())
