#!/usr/bin/env python3
"""Planted fault for issue 41's checks: the landed yb_nand3_1 and yb_nor3_1 (their MACRO
blocks from tests/fixtures/c-r2-pin-access-phase/landed_macros.lef, before pin B reached the
next track) put back into a copy of the LEF.
  case:  flow/pin_access_case.py on the case must fail on exactly the lines whose 'measured'
         column names DRT-0085, and pass its control lines;
  sweep: flow/router_pin_access.py on yb_nand3_1 (the block's layer set) must fail it.
Exit 0 = caught.
Usage: fault_pin_access_landed.py case|sweep LEF MACROS PLACEMENTS WORK_DIR
"""
import csv
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import entry  # noqa: E402
import pin_access_run as par  # noqa: E402

SWEPT = "yb_nand3_1"


def measured_bad(placements):
    """Line numbers whose measured column names the error that stops global route."""
    out = set()
    with open(placements, newline="") as f:
        for n, fields in enumerate(csv.reader(f), 1):
            if len(fields) >= 5 and "DRT-0085" in fields[4]:
                out.add(n)
    return out


def main():
    mode, lef, macros, placements, work = sys.argv[1:6]
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    bad = work / "landed.lef"
    bad.write_text(par.replace_macros(Path(lef).read_text(), Path(macros).read_text()))
    if mode == "case":
        p = subprocess.run([sys.executable, str(HERE / "pin_access_case.py"), "--placements",
                            placements, "--lef", str(bad), "--work", str(work / "case"),
                            "--jobs", "2"], capture_output=True, text=True)
        failed = {int(n) for n in re.findall(r"^BAD line (\d+):", p.stdout, re.M)}
        want = measured_bad(placements)
        hit = entry.found_fault(p.returncode) and failed == want
        what = "case lines failing %s, the issue measured %s" % (sorted(failed), sorted(want))
    elif mode == "sweep":
        p = subprocess.run([sys.executable, str(HERE / "router_pin_access.py"), "--lef", str(bad),
                            "--work", str(work / "sweep"), "--layers", "Metal2-Metal5", SWEPT],
                           capture_output=True, text=True)
        hit = entry.found_fault(p.returncode) and re.search(r"^BAD %s " % SWEPT, p.stdout, re.M)
        what = "phase sweep of the landed %s" % SWEPT
    else:
        raise SystemExit("fault_pin_access_landed: mode %s is neither case nor sweep" % mode)
    print(p.stdout.strip()[-3000:])
    print("%s: %s" % ("CAUGHT" if hit else "MISSED", what))
    return 0 if hit else 1


if __name__ == "__main__":
    sys.exit(main())
