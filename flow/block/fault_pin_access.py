#!/usr/bin/env python3
"""Planted fault for the pin-access check: yb_nand2_1's pin B moved 0.05 um towards the Y
column (then 0.145 um from it, below M1.b) in a copy of the LEF; pin_access.py must report
it blocked (exit 0 = caught).

Usage: fault_pin_access.py LEF WORK_DIR
"""
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
CELL, PIN, SHIFT = "yb_nand2_1", "B", 0.05


def move_pin(text):
    m = re.search(r"MACRO %s\n.*?  PIN %s\n(.*?)  END %s\n" % (CELL, PIN, PIN), text, re.S)
    if not m:
        raise SystemExit("fault_pin_access: no %s/%s in the LEF" % (CELL, PIN))
    moved = re.sub(r"RECT ([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+) ;",
                   lambda r: "RECT %.3f %s %.3f %s ;" % (float(r.group(1)) + SHIFT, r.group(2),
                                                           float(r.group(3)) + SHIFT, r.group(4)),
                   m.group(1))
    return text[:m.start(1)] + moved + text[m.end(1):]


def main():
    lef, work = Path(sys.argv[1]), Path(sys.argv[2])
    work.mkdir(parents=True, exist_ok=True)
    bad = work / "moved_pin.lef"
    bad.write_text(move_pin(lef.read_text()))
    p = subprocess.run([sys.executable, str(HERE / "pin_access.py"), str(bad), CELL],
                       capture_output=True, text=True)
    hit = p.returncode != 0 and ("BAD %s %s:" % (CELL, PIN)) in p.stdout
    print(p.stdout.strip())
    print("%s: %s pin %s moved %.2f um towards Y" % ("CAUGHT" if hit else "MISSED", CELL, PIN, SHIFT))
    return 0 if hit else 1


if __name__ == "__main__":
    sys.exit(main())
