"""The sensors at the slow corner's own supply (issue 29): every row of the case
tests/fixtures/c-r1-sensor-slow-supply on this tree's extracted yb_monitored
(char/monitored_case.py), the amplitude bisected again on that extraction.

sensor/case/c-r1-sensor-slow-supply/<row>: the row's flag verdict must be its flag_expected
(every row: latched). The first row also re-judges its own waveforms with each limit just
inside and just outside. fault/sensor/case-pulse-half: the same first row with the flag run's
pulse halved must fail on its flag.
"""
import csv
import os

PY = "$PYTHON_EXE"
B = "build"
CASE = "tests/fixtures/c-r1-sensor-slow-supply/conditions.csv"
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NAME = "c-r1-sensor-slow-supply"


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
    base = ("%s char/monitored_case.py --netlist %s/pex/%s/%s.pex.spice --gds %s/gds/%s.gds --case %s"
            % (PY, sb, s, s, B, s, CASE))
    c = []
    for k, tag in rows():
        run = "%s/case/%s/%s" % (sb, NAME, tag)
        c.append(("sensor/case/%s/%s" % (NAME, tag), "%s --row %d --work %s --json %s.json%s"
                  % (base, k, run, run, " --limit-cases" if k == 1 else "")))
    run = "%s/planted/%s/pulse-half" % (sb, NAME)
    c.append(("fault/sensor/case-pulse-half", expect_exit(
        1, "FAIL: FLAG_N_SIDE rises within", "%s --row 1 --work %s --plant-ipk-scale 0.5" % (base, run))))
    return c
