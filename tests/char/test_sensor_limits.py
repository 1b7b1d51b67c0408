#!/usr/bin/env python3
"""The sensor gates' limits (char/sensor/limits.py) and their limit cases, without the benches:
one constant per limit read by every user, the fault-shape plants land where they are asked,
the edge bisection brackets a known edge, the suite lists an inside and an outside case per
single-case gate, and bench.run gives every run its own folder."""
import os
import shutil
import sys
import tempfile
import threading

import numpy as np

import _util as U

SENSOR_TESTS = os.path.join(U.ROOT, 'tests', 'sensor')
sys.path.insert(0, os.path.join(U.CHAR, 'sensor'))
sys.path.insert(0, SENSOR_TESTS)
sys.path.insert(0, os.path.join(U.ROOT, 'flow'))
import bench  # noqa: E402
import calib  # noqa: E402
import check_fault_shape as FS  # noqa: E402
import checks_sensor_limits as CSL  # noqa: E402
import fault  # noqa: E402
import limit_cases as LC  # noqa: E402
import limits  # noqa: E402
import monitored_sim as M  # noqa: E402

# one value per limit, read by every user
U.check(bench.WINDOW == M.WINDOW == limits.WINDOW_S, 'one response window for the benches and the block')
U.check(fault.FWHM_S == limits.FWHM_S, 'fault.py solves tf for limits.FWHM_S')
U.check(limits.EDGE_TOL > calib.Y_TOL and limits.PULSE_TOL > calib.I_TOL,
        'the table gates bracket their bisections (%g > %g, %g > %g)'
        % (limits.EDGE_TOL, calib.Y_TOL, limits.PULSE_TOL, calib.I_TOL))
U.check(not hasattr(bench, 'TIMEOUT_S'), 'no wall-clock limit on a bench')

# the fault-shape plants put the measured error where asked, and move nothing else
tf = fault.TF
base = FS.judge(tf, FS.pwl(tf))
U.check(all(ok for ok, _ in base), 'the committed pulse passes its three gates')
p0 = FS.pwl(tf)
q0 = float(np.trapezoid(p0[:, 1], p0[:, 0]))
for e in (-0.0052, 0.0048):
    pts = FS.pwl(tf, charge_error=e)
    q = float(np.trapezoid(pts[:, 1], pts[:, 0]))
    q_ref = fault.amplitude_for_peak(FS.IPK) * (tf - fault.TR)
    U.check(abs(q / q_ref - 1 - e) < 1e-9 and abs(pts[:, 1].max() / FS.IPK - 1) < limits.PEAK_TOL,
            'charge plant %+g lands at %+.9f, peak untouched' % (e, q / q_ref - 1))
    pts = FS.pwl(tf, peak_error=e)
    q2 = float(np.trapezoid(pts[:, 1], pts[:, 0]))
    U.check(abs(pts[:, 1].max() / FS.IPK - 1 - e) < 1e-12 and abs(q2 / q0 - 1) < 1e-9,
            'peak plant %+g lands exactly, charge kept' % e)
for f, want in ((1 - CSL.SHAPE_MARGIN, True), (1 + CSL.SHAPE_MARGIN, False)):
    for sign in (-1, 1):
        w = limits.FWHM_S + sign * f * limits.FWHM_TOL_S
        t2 = fault.solve_tf(width=w)
        ok = FS.judge(t2, FS.pwl(t2))
        U.check(ok[0][0] == want and ok[1][0] and ok[2][0],
                'width planted at %.3f ps: width gate %s, charge and peak pass' % (w * 1e12, want))
FS.pwl(tf)     # the module's constants back to the committed pulse

# the edge bisection brackets a known edge to EDGE_RES, and refuses an edge outside its span
lo, hi = LC.edge_bracket(lambda v: v >= 4.6371, 4.7 / 1.03, 4.7)
U.check(lo < 4.6371 <= hi and hi / lo - 1 <= LC.EDGE_RES, 'edge 4.6371 in [%.5f, %.5f]' % (lo, hi))
try:
    LC.edge_bracket(lambda v: v >= 5.0, 4.7 / 1.03, 4.7)
    U.check(False, 'an edge above the span is refused')
except SystemExit:
    U.check(True, 'an edge above the span is refused')
LC.STALE = True
U.check(LC.moved(1, 2) == 2, 'a stale (planted) case keeps the nominal limit')
LC.STALE = False
U.check(LC.moved(1, 2) == 1, 'a case moves the limit')

# the suite: unique names; every single-case gate has its inside case run plain and its
# outside case under expect_fail naming the gate
cs = CSL.checks()
names = [n for n, _ in cs]
U.check(len(names) == len(set(names)), '%d limit checks, names unique' % len(names))
for n, cmd in cs:
    if n.endswith(('/inside', '/outside')) or '/fault-shape/' in n or '/cdl-twin/' in n:
        outside = 'expect_fail.py --reason' in cmd
        U.check(outside == (n.endswith('/outside') or n.endswith(('-0.52ps', '+0.52ps', '-0.52%', '+0.52%',
                                                                   '-1.1nm', '+1.1nm'))),
                '%s runs %s' % (n, 'under expect_fail' if outside else 'plain'))
pairs = {n.rsplit('/', 1)[0] for n in names if n.endswith('/outside')}
U.check(all(p + '/inside' in names for p in pairs), 'every outside case has its inside case')
multi = [n for n, c in cs if n.startswith('gate/') and 'limit_cases.py' in c and '--case' not in c]
stale = [n for n in names if n.startswith('fault/sensor/gate-stale/')]
U.check(sorted(n.replace('gate/sensor/', '') for n in multi) == sorted(n.replace('fault/sensor/gate-stale/', '')
                                                                     for n in stale),
        'every multi-case check has its planted stale-limit fault (%d)' % len(stale))

# the block's judges read the moved limits
t = np.linspace(0, M.T_END_SLEEP, 101)
d = {'time': t, 'v(flag_n_side)': np.full_like(t, 0.05), 'v(flag_p_side)': np.zeros_like(t)}
lim = M.limits_default()
U.check(M.judge_sleep(d, lim)[0][0][1] and not M.judge_sleep(d, dict(lim, flag=0.04))[0][0][1],
        'sleep gate: 0.05 V passes at VDD/2, fails at a 0.04 V level')

# every run its own folder, even the same deck twice at once
deck = ('* two runs\nV1 a 0 1\nR1 a 0 1k\n.control\nset filetype=binary\ntran 1n 10n\n'
        'write out.raw\n.endc\n.end\n')
root = tempfile.mkdtemp(dir=U.work('sensor_limits'))
out = []
th = [threading.Thread(target=lambda: out.append(bench.run(deck, workdir=root, keep=True))) for _ in range(2)]
[x.start() for x in th]
[x.join() for x in th]
U.check(len(out) == 2 and len(os.listdir(root)) == 2, 'one deck run twice at once: %d folders' % len(os.listdir(root)))
bench.run(deck, workdir=root)
U.check(len(os.listdir(root)) == 2, 'a run not kept leaves no folder')
shutil.rmtree(root)
U.check(str(os.getpid()) in bench.WORK or os.environ.get('SENSOR_WORK'), 'the default work root is this process\'s')
U.finish()
