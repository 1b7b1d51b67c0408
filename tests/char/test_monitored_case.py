#!/usr/bin/env python3
"""char/monitored_case.py without a simulator: the case file's rows, the victim's name and its
net by connectivity, and the judge on drawn waveforms (latched, a glitch, too late, the other
flag up, the victim short of its level) with its limits just inside and just outside."""
import os

import numpy as np

import _util as U
import monitored_case as MC  # noqa: E402
import monitored_sim as M  # noqa: E402

CASE = os.path.join(U.ROOT, 'tests', 'fixtures', 'c-r1-sensor-slow-supply', 'conditions.csv')
rows = MC.read_rows(CASE)
U.check(len(rows) == 11, 'the case has 11 rows (%d)' % len(rows))
U.check(rows[0]['victim'] == 'chain0 stage1' and rows[0]['vdd_v'] == '1.08' and rows[0]['tr_ps'] == '5',
        'row 1: chain0 stage1 at 1.08 V, tr 5 ps (%s)' % rows[0])
U.check(sum(r['corner'] == 'ss' and r['vdd_v'] == '1.08' for r in rows) == 7,
        'seven rows at ss 1.08 V')
U.check(MC.victim_of('chain5 stage6') == (5, 6), "'chain5 stage6' is chain 5, stage 6")
for bad in ('chain5', 'stage6 chain5', 'c0n1'):
    try:
        MC.victim_of(bad)
        U.check(False, '%r is refused' % bad)
    except MC.C.entry.Error:
        U.check(True, '%r is refused' % bad)

# two chains of inverters as Magic writes them (drain or source first), bulks on VPW / VNW
devs = []
for k in range(2):
    net = 'IN%d' % k
    for s in range(1, 4):
        out = 'c%dn%d' % (k, s)
        devs += [('XN%d%d' % (k, s), out, net, 'VSS', 'VPW', 'sg13_lv_nmos'),
                 ('XP%d%d' % (k, s), 'VDD', net, out, 'VNW', 'sg13_lv_pmos')]
        net = out
U.check(M.chain_node(devs, 1, 3) == 'c1n3' and M.chain_node(devs, 0, 1) == 'c0n1',
        'chain 1 stage 3 and chain 0 stage 1 found by connectivity')
U.check(M.find_nets(devs) == {'C0N1': 'c0n1', 'C0N2': 'c0n2', 'VPW': 'VPW', 'VNW': 'VNW'},
        'find_nets: the same walk from IN0')

# the judge on drawn waveforms: the fault at MC.T_FAULT, an N-side row at 1.08 V
row = dict(rows[1])
vdd = 1.08
lim = {'window': 20e-9, 'flag': 0.5 * vdd}
t = np.linspace(0, MC.T_FAULT + MC.T_HELD, 4801)


def run(t_up=None, t_down=None, other=0.0, victim_min=0.5):
    f = np.zeros_like(t)
    if t_up is not None:
        f[t >= MC.T_FAULT + t_up] = vdd
    if t_down is not None:
        f[t >= MC.T_FAULT + t_down] = 0.0
    v = np.full_like(t, vdd)
    v[np.argmin(np.abs(t - MC.T_FAULT - 0.1e-9))] = victim_min
    w = np.zeros_like(t)
    w[t >= MC.T_FAULT] = 0.04
    return {'time': t, 'v(flag_n_side)': f, 'v(flag_p_side)': np.full_like(t, other),
            'v(vpw)': w, 'v(x)': v}


def verdicts(d, lim=lim):
    return {g: ok for g, ok, _ in MC.judge(row, d, 'x', lim)[0]}


U.check(verdicts(run(t_up=6e-9)) == {'victim': True, 'latched': True, 'other_low': True},
        'latched at 6 ns: every gate passes')
U.check(not verdicts(run(t_up=6e-9, t_down=15e-9))['latched'], 'a glitch (down at 15 ns) is not a latch')
U.check(not verdicts(run(t_up=21e-9))['latched'], 'up at 21 ns: outside the 20 ns window')
U.check(not verdicts(run())['latched'], 'never up: not latched')
U.check(not verdicts(run(t_up=6e-9, other=0.6))['other_low'], 'the other flag at 0.6 V fails')
U.check(not verdicts(run(t_up=6e-9, victim_min=0.55))['victim'], 'a victim at 0.55 V did not reach 0.54 V')
d = run(t_up=6e-9)
gates, res = MC.judge(row, d, 'x', lim)
U.check(abs(res['response_ns'] - 6.0) < 0.02 and abs(res['well_step_mv'] - 40.0) < 1e-9,
        'response 6 ns, well step 40 mV (%s)' % res)
cases = MC.limit_cases(row, d, 'x', lim, res)
U.check(len(cases) == 6 and all(ok for _, ok in cases), 'six limit cases, each as expected (%s)' % cases)
# a judge that ignored its window would let the 'below' case pass: the limit cases see it
U.check(not verdicts(d, dict(lim, window=res['response_ns'] * 1e-9 * 0.99))['latched'],
        'the window 1 % below the response fails the latch')

# the case's own pulse constants (tr 10 ps, tf 36.31 ps): peak and width as the case gives them
import fault  # noqa: E402
pts = np.array(fault.pwl_points(200e-6, 0.0, 10e-12, 36.31e-12))
U.check(abs(pts[:, 1].max() / 200e-6 - 1) < 0.005 and abs(fault.fwhm(10e-12, 36.31e-12) - 50e-12) < 0.1e-12,
        'tr 10 ps / tf 36.31 ps: peak %.2f uA of 200, width %.2f ps' % (pts[:, 1].max() * 1e6,
                                                                      fault.fwhm(10e-12, 36.31e-12) * 1e12))
U.check(fault.pwl_points(200e-6, 0.0) == fault.pwl_points(200e-6, 0.0, fault.TR, fault.TF),
        'the benches\' pulse is the default of the family')

# the documented table: its rows, the amplitude gate at its limit, the table writer
doc = os.path.join(U.ROOT, 'reports', 'sensor', 'slow_supply.csv')
r9 = MC.documented_row(doc, 9)
U.check(r9['flag'] in ('latched', 'missed') and r9['victim'] == rows[8]['victim'],
        'documented row 9 is the case\'s row 9 (%s)' % r9)
for bad in (12, 0):
    try:
        MC.documented_row(doc, bad)
        U.check(False, 'documented row %d refused' % bad)
    except MC.C.entry.Error:
        U.check(True, 'documented row %d refused' % bad)
U.check(MC.amplitude_ok(100.0, 100.0 * (1 + 0.99 * MC.DOC_IPK_TOL)) and
        not MC.amplitude_ok(100.0, 100.0 * (1 + 1.01 * MC.DOC_IPK_TOL)) and
        not MC.amplitude_ok(100.0, 100.0 * (1 - 1.01 * MC.DOC_IPK_TOL)),
        'amplitude gate: 0.99 x tol passes, 1.01 x tol either way fails')
U.check(all(ok for _, ok in MC.amplitude_cases(239.68)), 'amplitude limit cases as expected')
import monitored_case_table as T  # noqa: E402
j = dict(res, row=3, side='n', corner='ss', temp_c='27', vdd_v=1.08, victim='chain5 stage5',
         flag_expected='latched', ipk_ua=186.849, latched=False, response_ns=None)
U.check(T.table_row(j) == {'row': 3, 'side': 'n', 'corner': 'ss', 'temp_c': '27', 'vdd_v': '1.08',
                           'victim': 'chain5 stage5', 'target': 'latched', 'ipk_ua': '186.85',
                           'flag': 'missed', 'response_ns': '', 'well_step_mv': '40.0'},
        'table row of a missed run: %s' % T.table_row(j))

# the table's claim check: GAPS.md names the table exactly while a row misses its target
miss = [{'row': '1', 'flag': 'missed', 'target': 'latched'}, {'row': '2', 'flag': 'latched', 'target': 'latched'}]
hit = [dict(r, flag='latched') for r in miss]
listed = [['sensors', 't', 'm', '`reports/sensor/slow_supply.csv`']]
for rows_, g, want in ((miss, listed, True), (miss, [], False), (hit, [], True), (hit, listed, False)):
    ok, what = T.gaps_agree(rows_, g, 'slow_supply.csv')
    U.check(ok == want, 'gaps_agree %s: %s' % (want, what))
U.finish()
