#!/usr/bin/env python3
"""The case of issue 31: a copy of flow/pex.py with the case's one-line damage (its README:
"Damage: ... `OLD` becomes `NEW`") must refuse every extraction it is run on, for the reason
that the netlist lacks its parasitics, and the undamaged copy must pass on each. The damage
must be placed: OLD occurs exactly once in pex.py, else the case decides nothing.

  pex_damage_case.py --case tests/fixtures/c-r1-pex-parasitics/README.md --work DIR
      --extraction GDS TOP [--extraction GDS TOP ...]   (each run with --allow-no-devices)
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import entry  # noqa: E402
import flowenv  # noqa: E402
import gate_cases  # noqa: E402

HERE = Path(__file__).resolve().parent
# pex_parasitics' words for a netlist short of its parasitics: a port under its wire's plate
# floor, a net without any, or less than Magic's .ext holds.
REASONS = ("plate floor", "carries no capacitance", "Magic extracted")


def damage_of(case_text):
    """(OLD, NEW) from the case's 'Damage:' sentence."""
    m = re.search(r"Damage:[^`]*`([^`]+)`\s+becomes\s+`([^`]+)`", case_text)
    if not m:
        raise entry.Error("the case names no damage ('Damage: ... `OLD` becomes `NEW`')")
    return m.group(1), m.group(2)


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--case", required=True)
    ap.add_argument("--work", required=True)
    ap.add_argument("--extraction", nargs=2, action="append", required=True,
                    metavar=("GDS", "TOP"))
    a = ap.parse_args()
    entry.check(kit=True, files=[("case", a.case)] + [("GDS", g) for g, _ in a.extraction],
                scratch=[a.work])
    old, new = damage_of(Path(a.case).read_text())
    source = (HERE / "pex.py").read_text()
    placed = source.count(old) == 1
    work = flowenv.fresh_dir(a.work)
    # Each copy imports the flow's own modules (flowenv, pex_parasitics...).
    env = dict(os.environ, PYTHONPATH=str(HERE))
    bad = 0
    for kind, text in (("pass", source), ("fail", source.replace(old, new))):
        copy = work / kind / "pex.py"
        copy.parent.mkdir()
        copy.write_text(text)
        for k, (gds, top) in enumerate(a.extraction):
            p = subprocess.run([flowenv.PYTHON, str(copy), "--gds", str(Path(gds).resolve()),
                                "--top", top, "--out-dir", str(copy.parent / ("out%d" % k)),
                                "--allow-no-devices"], capture_output=True, text=True, env=env)
            print((p.stdout + p.stderr).strip())
            what = "%s extracted %s" % (top, "as landed" if kind == "pass" else
                                       "with %r in place of %r" % (new, old))
            bad += gate_cases.verdict(what, kind, p.returncode, placed,
                                      any(r in p.stdout + p.stderr for r in REASONS))
    print("%s: %d of %d verdicts wrong (each extraction refused with the damage, kept without)"
          % ("FAIL" if bad else "PASS", bad, 2 * len(a.extraction)))
    return 1 if bad else 0


if __name__ == "__main__":
    entry.run(main)
