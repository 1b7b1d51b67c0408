#!/usr/bin/env python3
"""The committed report (reports/sensor_calibration.md) is the one report.py writes from the
committed tables (reports/sensor/*.csv, design_point.json): regenerated in build/ and compared.
--plant-edit plants a changed table value (the first Ymin) in the copy, which must show."""
import argparse
import csv
import os
import shutil
import subprocess
import sys

import _common as C


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument('--plant-edit', action='store_true')
    a = ap.parse_args()
    # own folder per mode: the check and its planted fault run in parallel
    d = os.path.join(C.ROOT, 'build', 'sensor',
                     'report_check_planted' if a.plant_edit else 'report_check')
    shutil.rmtree(d, ignore_errors=True)
    shutil.copytree(C.REPORTS, d)
    if a.plant_edit:
        p = os.path.join(d, 'calibration.csv')
        rows = list(csv.DictReader(open(p)))
        rows[0]['ymin'] = '%.3f' % (float(rows[0]['ymin'] or 1) * 1.1)
        with open(p, 'w', newline='') as f:
            w = csv.DictWriter(f, fieldnames=list(rows[0]))
            w.writeheader()
            w.writerows(rows)
    subprocess.run([sys.executable, os.path.join(C.ROOT, 'char', 'sensor', 'report.py'), '--dir', d],
                   check=True, stdout=subprocess.DEVNULL)
    new = open(os.path.join(d, 'calibration.md')).read()
    old = open(os.path.join(C.ROOT, 'reports', 'sensor_calibration.md')).read()
    C.expect(new == old, 'reports/sensor_calibration.md equals the report regenerated from reports/sensor')
    typ = open(os.path.join(d, 'calibration_typ27.csv')).read()
    C.expect(typ == open(os.path.join(C.REPORTS, 'calibration_typ27.csv')).read(),
             'reports/sensor/calibration_typ27.csv equals the tt 27 C rows of calibration.csv')
    C.finish()


if __name__ == '__main__':
    main()
