"""The condition grid of the sensor scripts' arguments (--sides, --corners, --temps), checked
before any bench runs: a typo is one line under the entry guard (flow/entry.py), not an
unknown model section deep in ngspice."""
import bench
from common import entry

SIDES = ('n', 'p')


def conditions(sides, corners, temps):
    """[(side, corner, temp)] of the comma lists (sides outermost), or entry.Error."""
    ss, cs = sides.split(','), corners.split(',')
    for s in ss:
        if s not in SIDES:
            raise entry.Error("unknown side '%s' (%s)" % (s, ', '.join(SIDES)))
    for c in cs:
        if c not in bench.CORNERS:
            raise entry.Error("unknown corner '%s' (%s)" % (c, ', '.join(bench.CORNERS)))
    ts = []
    for t in temps.split(','):
        try:
            ts.append(float(t))
        except ValueError:
            raise entry.Error("temperature '%s' is not a number" % t) from None
    return [(s, c, t) for s in ss for c in cs for t in ts]


def pulses_cover(ipks, conds, path):
    """Every condition has its calibrated pulse in the table (else entry.Error)."""
    missing = [k for k in conds if k not in ipks]
    if missing:
        raise entry.Error('pulse table %s has no row for %s' % (
            path, ', '.join('%s %s %g C' % k for k in missing[:3])))
