"""The sensors at the slow library's own supply (issue 29): every row of the case
tests/fixtures/c-r1-sensor-slow-supply on this tree's extracted yb_monitored
(char/monitored_case.py), the amplitude bisected again on that extraction.

sensor/case/c-r1-sensor-slow-supply/<row>: the row's flag verdict and amplitude must be the ones
documented in reports/sensor/slow_supply.csv (`make sensor-case-table`). The case's target is
"latched" on every row; the rows that miss it are the GAPS.md row and README's statement, and
a row that changes either way fails here. The first latching row also re-judges its own
waveforms with each limit just inside and just outside (LIMIT_ROW). Planted: the same row with
the flag run's pulse halved, and a missing row with it 1.5 times, must each fail on the flag.
sensor/case/gaps-row: GAPS.md holds a row naming the table exactly while a row misses its
target (planted: GAPS.md without that row must fail).
"""
import csv
import os

PY = "$PYTHON_EXE"
B = "build"
CASE = "tests/fixtures/c-r1-sensor-slow-supply/conditions.csv"
DOCUMENTED = "reports/sensor/slow_supply.csv"
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NAME = "c-r1-sensor-slow-supply"
LIMIT_ROW = 9        # ss 27 C at 1.2 V: latches (its verdict is the documented one)
MISSED_ROW = 3       # ss 27 C at 1.08 V: misses; 1.5 times its amplitude latches


def rows():
    """(number from 1, tag) of the case's rows, comment lines skipped."""
    lines = [ln for ln in open(os.path.join(ROOT, CASE)).read().splitlines()
             if ln.strip() and not ln.startswith("#")]
    out = []
    for k, r in enumerate(csv.reader(lines), 1):
        side, corner, temp, vdd = r[:4]
        out.append((k, "%d-%s-%s-%sC-%sV" % (k, side, corner, temp.replace("-", "m"), vdd)))
    return out


def checks(expect_exit):
    s, sb = "yb_monitored", B + "/structures"
    base = ("%s char/monitored_case.py --netlist %s/pex/%s/%s.pex.spice --gds %s/gds/%s.gds --case %s "
            "--documented %s" % (PY, sb, s, s, B, s, CASE, DOCUMENTED))
    c = []
    for k, tag in rows():
        run = "%s/case/%s/%s" % (sb, NAME, tag)
        c.append(("sensor/case/%s/%s" % (NAME, tag), "%s --row %d --work %s --json %s.json%s"
                  % (base, k, run, run, " --limit-cases" if k == LIMIT_ROW else "")))
    gaps = "%s char/monitored_case_table.py --table %s --check-gaps" % (PY, DOCUMENTED)
    c.append(("sensor/case/gaps-row", "%s GAPS.md" % gaps))
    dropped = "%s/planted/%s/GAPS.md" % (sb, NAME)
    c.append(("fault/sensor/case-gaps-row-dropped", "mkdir -p %s && grep -v 'slow_supply.csv' GAPS.md > %s && %s"
              % (os.path.dirname(dropped), dropped, expect_exit(
                  1, "GAPS.md rows naming slow_supply.csv: none", "%s %s" % (gaps, dropped)))))
    for name, row, scale in (("pulse-half", LIMIT_ROW, 0.5), ("pulse-1.5x", MISSED_ROW, 1.5)):
        run = "%s/planted/%s/%s" % (sb, NAME, name)
        c.append(("fault/sensor/case-%s" % name, expect_exit(
            1, "FAIL: FLAG_N_SIDE rises within", "%s --row %d --work %s --plant-ipk-scale %g"
            % (base, row, run, scale))))
    return c
