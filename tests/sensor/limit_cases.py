#!/usr/bin/env python3
"""Limit cases of the sensor gates: a gate judged with its limit just inside the measured
value (the gate must pass) and just outside it (the gate must fail), at tt 27 C.

The limit is moved, never the rule: the gate is the check's own code (calib.flag_run,
check_reset.judge, ... char/monitored_sim.py's judges) and its limit a named constant of
char/sensor/limits.py; a case measures, then places the limit (or the planted table value)
a stated margin from the measured value on one side or the other.

One case a run (the suite wraps the 'outside' ones in expect_fail.py):
  window     --side S --case inside|outside   flag_run re-run with its window 1 % above / below
                                              the measured response (one extra simulation)
  flag-level --side S --case set-inside|set-outside|clear-inside|clear-outside
                                              the reset bench judged with the flag level 1 mV
                                              below / above the set flag, above / below the
                                              cleared flag
Several cases on one measurement (each line says what was expected and what the gate said;
exit 0 only if every case went as expected):
  calib-edges --side S --edge ymin|ymax       the edge bisected to EDGE_RES, then the table's
                                              value placed EDGE_MARGIN beyond the bracket on
                                              both sides of each end of the gate's 3 % span;
                                              check_calib_edges.py runs on each planted table
  pulse-edge --side S                         the same for the pulse table's amplitude and
                                              check_flag_sets.py's PULSE_TOL (the victim level)
  noise, sleep, latch-hold --side S           one run each, the check's judge with each limit
                                              moved across its measured value
  monitored --deck awake|sleep --netlist N --gds G   the extracted block, every gate
--plant-stale (the multi-case modes' planted fault): every case is judged with the nominal
limit (the committed table) instead of the moved one, as a gate that ignored its limit would
be; the 'outside' cases then pass and the run must fail.
--plant-switch-edges N (monitored awake): every chain input toggles N times, not
monitored_sim.SWITCH_EDGES; the nominal switching gate, counting the simulated edges, must fail.
"""
import argparse
import csv
import json
import os
import subprocess
import sys

import _common as C
import behaviour
import bench
import calib
import limits
import search

WINDOW_MARGIN = 0.01     # of the measured response time
LEVEL_MARGIN_V = 1e-3    # flag and clear levels, the sleep bench's well references
EDGE_RES = 0.001         # the edge's bracket after bisection (relative)
EDGE_MARGIN = 0.0005     # planted table value beyond the bracket (relative)
RATIO_MARGIN = 0.01      # sleep current limits, relative
OUT = os.path.join(C.ROOT, 'build', 'sensor', 'limits')
CORNER, TEMP = 'tt', 27.0
STALE = False     # --plant-stale


def out_dir(name):
    """This check's own folder (the planted run has another: they run side by side)."""
    d = os.path.join(OUT, name + ('_stale' if STALE else ''))
    os.makedirs(d, exist_ok=True)
    return d


def moved(value, nominal):
    """The moved limit of a case, or (planted) the nominal one."""
    return nominal if STALE else value


def cond(a):
    """Design point, pulse and bench keywords of the side at tt 27 C."""
    a.sides, a.corners, a.temps = a.side, CORNER, '%g' % TEMP
    conds, dp, ipk, kw = C.setup(a)
    k = conds[0]
    return k, dp[a.side], ipk[k], kw[a.side]


def window(a):
    k, (X, Y), ipk, kw = cond(a)
    r0 = calib.flag_run(*k, X, Y, ipk, **kw)
    if not r0['flagged']:
        raise SystemExit('no response to place the window at: %s' % r0)
    f = 1 + WINDOW_MARGIN if a.case == 'inside' else 1 - WINDOW_MARGIN
    w = r0['t_resp'] * f
    r = calib.flag_run(*k, X, Y, ipk, window=w, **kw)
    C.expect(r['flagged'], '%s %s %g C flag latched within the window %.4f ns (response %.4f ns '
             'in the %g ns window; window at %.2f x the response)'
             % (k + (w * 1e9, r0['t_resp'] * 1e9, limits.WINDOW_S * 1e9, f)))


def flag_level(a):
    import check_reset
    k, (X, Y), ipk, kw = cond(a)
    r = behaviour.reset_clears(*k, X, Y, ipk, **kw)
    v = {'set-inside': r['before'] - LEVEL_MARGIN_V, 'set-outside': r['before'] + LEVEL_MARGIN_V,
         'clear-inside': r['after_max'] + LEVEL_MARGIN_V,
         'clear-outside': r['after_max'] - LEVEL_MARGIN_V}[a.case]
    ok, what = check_reset.judge(r, v / bench.VDD)
    C.expect(ok, '%s %s %g C %s [limit case %s: level %.4f V, FLAG_LEVEL %.4f V]'
             % (k + (what, a.case, v, limits.FLAG_LEVEL * bench.VDD)))


def expect_case(name, want_pass, ok, what):
    """One case of a shared measurement: the gate's verdict must be the expected one."""
    C.expect(ok == want_pass, '%s: %s as expected (gate %s: %s)'
             % (name, 'passes' if want_pass else 'fails', 'PASS' if ok else 'FAIL', what))


def edge_bracket(pred, lo, hi):
    """Bisect a monotone predicate (False at lo, True at hi) to EDGE_RES: (last False, first True)."""
    b, probes = search.bisect(pred, lo, hi, rel_tol=EDGE_RES, jobs=1)
    if b is None or b == lo:
        raise SystemExit('the edge is not inside [%.4f, %.4f]: %s' % (lo, hi, probes))
    return max(x for x, r in probes if not r), b


def calib_edges(a):
    k, (X, Y), ipk, kw = cond(a)
    tol = limits.EDGE_TOL
    rows = list(csv.DictReader(open(a.table)))
    row = [r for r in rows if r['side'] == a.side and r['corner'] == CORNER
           and float(r['temp_c']) == TEMP and float(r['X']) == X]
    if len(row) != 1:
        raise SystemExit('no single %s %s %g C X=%g row in %s' % (a.side, CORNER, TEMP, X, a.table))
    y = float(row[0][a.edge])
    if a.edge == 'ymin':     # latches at and above the edge
        lo, hi = edge_bracket(lambda v: calib.flag_run(*k, X, v, ipk, **kw)['flagged'], y / (1 + tol), y)
        cases = [('Ymin %.4f %% above the edge' % (100 * EDGE_MARGIN), hi * (1 + EDGE_MARGIN), True),
                 ('Ymin %.4f %% below the edge' % (100 * EDGE_MARGIN), lo * (1 - EDGE_MARGIN), False),
                 ('Ymin at (1 + EDGE_TOL) x the edge less %.4f %%' % (100 * EDGE_MARGIN),
                  lo * (1 + tol) * (1 - EDGE_MARGIN), True),
                 ('Ymin at (1 + EDGE_TOL) x the edge plus %.4f %%' % (100 * EDGE_MARGIN),
                  hi * (1 + tol) * (1 + EDGE_MARGIN), False)]
    else:                    # false flag above the edge
        lo, hi = edge_bracket(lambda v: calib.flag_run(*k, X, v, 0.0, **kw)['false_flag'], y, y * (1 + tol))
        cases = [('Ymax %.4f %% below the edge' % (100 * EDGE_MARGIN), lo * (1 - EDGE_MARGIN), True),
                 ('Ymax %.4f %% above the edge' % (100 * EDGE_MARGIN), hi * (1 + EDGE_MARGIN), False),
                 ('Ymax at the edge / (1 + EDGE_TOL) plus %.4f %%' % (100 * EDGE_MARGIN),
                  hi / (1 + tol) * (1 + EDGE_MARGIN), True),
                 ('Ymax at the edge / (1 + EDGE_TOL) less %.4f %%' % (100 * EDGE_MARGIN),
                  lo / (1 + tol) * (1 - EDGE_MARGIN), False)]
    print('%s %s %g C X=%g: committed %s %.4f, edge in [%.5f, %.5f] (%.3f %% wide)'
          % (a.side, CORNER, TEMP, X, a.edge, y, lo, hi, 100 * (hi / lo - 1)), flush=True)
    d = out_dir('calib_edges_%s_%s' % (a.side, a.edge))
    for i, (name, v, want) in enumerate(cases):
        row[0][a.edge] = '%.6f' % v
        table = os.path.join(d, 'table_%d.csv' % i)
        with open(table, 'w', newline='') as f:
            w = csv.DictWriter(f, fieldnames=list(rows[0]))
            w.writeheader()
            w.writerows(rows)
        ok, line = run_check('check_calib_edges.py', ['--edges', a.edge, '--table', moved(table, a.table)],
                             a, ' is the edge ')
        expect_case('%s (table %s %.5f, %+.3f %% from the committed %.4f)'
                    % (name, a.edge, v, 100 * (v / y - 1), y), want, ok, line)


def pulse_edge(a):
    """check_flag_sets.py: the table's amplitude reaches VICTIM_LEVEL, (1 - PULSE_TOL) of it does not."""
    k, (X, Y), ipk, kw = cond(a)
    tol = limits.PULSE_TOL
    lo, hi = edge_bracket(lambda i: calib.victim_reached(*k, i, X, Y, **kw), ipk * (1 - tol), ipk)
    print('%s %s %g C: committed pulse %.3f uA, %g %% VDD reached from [%.4f, %.4f] uA (%.3f %% wide)'
          % (k + (ipk * 1e6, 100 * limits.VICTIM_LEVEL, lo * 1e6, hi * 1e6, 100 * (hi / lo - 1))), flush=True)
    cases = [('pulse %.4f %% above the threshold' % (100 * EDGE_MARGIN), hi * (1 + EDGE_MARGIN), True),
             ('pulse %.4f %% below the threshold' % (100 * EDGE_MARGIN), lo * (1 - EDGE_MARGIN), False),
             ('pulse at the threshold / (1 - PULSE_TOL) less %.4f %%' % (100 * EDGE_MARGIN),
              lo / (1 - tol) * (1 - EDGE_MARGIN), True),
             ('pulse at the threshold / (1 - PULSE_TOL) plus %.4f %%' % (100 * EDGE_MARGIN),
              hi / (1 - tol) * (1 + EDGE_MARGIN), False)]
    rows = list(csv.DictReader(open(a.pulses)))
    row = [r for r in rows if r['side'] == a.side and r['corner'] == CORNER and float(r['temp_c']) == TEMP]
    d = out_dir('pulse_edge_%s' % a.side)
    for i, (name, v, want) in enumerate(cases):
        row[0]['ipk_ua'] = '%.5f' % (v * 1e6)
        table = os.path.join(d, 'pulses_%d.csv' % i)
        with open(table, 'w', newline='') as f:
            w = csv.DictWriter(f, fieldnames=list(rows[0]))
            w.writeheader()
            w.writerows(rows)
        ok, line = run_check('check_flag_sets.py', ['--pulses', moved(table, a.pulses), '--gates', 'pulse'],
                             a, ' VDD threshold ')
        expect_case('%s (table %.4f uA, %+.3f %% from the committed %.3f uA)'
                    % (name, v * 1e6, 100 * (v / ipk - 1), ipk * 1e6), want, ok, line)


def run_check(script, args, a, gate):
    """Run a check at tt 27 C on one side; (verdict, line) of its one line containing gate."""
    p = subprocess.run([sys.executable, os.path.join(C.HERE, script), '--sides', a.side,
                        '--corners', CORNER, '--temps=%g' % TEMP, '--jobs', '1',
                        '--sensor-n', a.sensor_n, '--sensor-p', a.sensor_p] + args,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    lines = [ln for ln in p.stdout.splitlines() if ln.startswith(('PASS:', 'FAIL:')) and gate in ln]
    if len(lines) != 1 or 'Traceback' in p.stdout:
        raise SystemExit('%s gave no single verdict on %r:\n%s' % (script, gate, p.stdout))
    return lines[0].startswith('PASS:'), lines[0][6:]


def latch_hold(a):
    import check_latch_hold as H
    k, (X, Y), ipk, kw = cond(a)
    m = LEVEL_MARGIN_V
    for st in ('set', 'reset'):
        flag = H.hold(*k, X, Y, st, **kw)
        near, far = (flag - m, flag + m) if st == 'set' else (flag + m, flag - m)
        for v, want in ((near, True), (far, False)):
            ok, what = H.judge(st, flag, moved(v / bench.VDD, limits.FLAG_LEVEL))
            expect_case('%s: level %.1f mV %s the held flag' % (st, m * 1e3, 'below' if v < flag else 'above'),
                        want, ok, what)


def noise(a):
    import check_noise
    k, (X, Y), ipk, kw = cond(a)
    r = behaviour.noise(*k, X, Y, **kw)
    lv = r['flag_max']
    for name, level, edges, want in (
            ('level %.1f mV above the flag max' % (LEVEL_MARGIN_V * 1e3), lv + LEVEL_MARGIN_V, r['edges'], True),
            ('level %.1f mV below the flag max' % (LEVEL_MARGIN_V * 1e3), lv - LEVEL_MARGIN_V, r['edges'], False),
            # the edge limit placed on the count the simulation made (behaviour.noise measures it)
            ('at least the %d edges measured' % r['edges'], limits.FLAG_LEVEL * bench.VDD, r['edges'], True),
            ('one edge more than measured', limits.FLAG_LEVEL * bench.VDD, r['edges'] + 1, False)):
        ok, what = check_noise.judge(r, moved(level / bench.VDD, limits.FLAG_LEVEL),
                                     moved(edges, limits.NOISE_EDGES_MIN))
        expect_case(name, want, ok, what)


def sleep(a):
    import check_sleep
    k, (X, Y), ipk, kw = cond(a)
    aw, sl = (behaviour.supply(*k, X, Y, s, **kw) for s in (False, True))
    taw, tsl = (behaviour.well_tie(*k, X, Y, s, check_sleep.OFFSET, **kw) for s in (False, True))
    ratio = sl['i_sensor'] / aw['i_sensor']
    tie, rail = limits.TIE_TOL_V, limits.RAIL_TOL * check_sleep.OFFSET
    m = LEVEL_MARGIN_V
    cases = [('current', 'sleep/awake ratio limit %.0f %% above the measured %.4g' % (100 * RATIO_MARGIN, ratio),
              {'ratio_max': ratio * (1 + RATIO_MARGIN)}, True),
             ('current', 'sleep/awake ratio limit %.0f %% below it' % (100 * RATIO_MARGIN),
              {'ratio_max': ratio * (1 - RATIO_MARGIN)}, False),
             ('current', 'least sleep current %.0f %% below the measured %.4g nA'
              % (100 * RATIO_MARGIN, sl['i_sensor'] * 1e9), {'i_min': sl['i_sensor'] * (1 - RATIO_MARGIN)}, True),
             ('current', 'least sleep current %.0f %% above it' % (100 * RATIO_MARGIN),
              {'i_min': sl['i_sensor'] * (1 + RATIO_MARGIN)}, False)]
    # the tie and rail gates are |well - reference| < tolerance: the reference is moved so the
    # measured well sits the tolerance less / plus the margin from it, above and below
    for gate, well, tol, key in (('tie', taw['well'], tie, 'ref'), ('rail', tsl['well'], rail, 'rail')):
        for sign, where in ((1, 'below'), (-1, 'above')):
            cases += [(gate, 'well %.1f mV inside TOL %s the reference' % (m * 1e3, where),
                       {key: well + sign * (tol - m)}, True),
                      (gate, 'well %.1f mV outside TOL %s the reference' % (m * 1e3, where),
                       {key: well + sign * (tol + m)}, False)]
    for gate, name, lim, want in cases:
        ok, what = [g[1:] for g in check_sleep.judge(aw, sl, taw, tsl, moved(lim, {})) if g[0] == gate][0]
        expect_case('%s: %s' % (gate, name), want, ok, what)


def monitored(a):
    sys.path.insert(0, os.path.join(C.ROOT, 'char'))
    import monitored_sim as M
    a.corner, a.temp, a.subckt = CORNER, TEMP, 'yb_monitored'
    a.work = out_dir('monitored_%s' % a.deck + ('_short%d' % a.plant_switch_edges if a.plant_switch_edges else ''))
    if a.plant_switch_edges:     # planted: the chains' stimulus ends early (fewer edges per input)
        M.SWITCH_EDGES = a.plant_switch_edges
    ports, body = M.prepare(a)
    d, ipk_n, ipk_p, _ = M.run(a, body, ports, a.deck)
    base = M.limits_default()

    def judge(lim):
        if a.deck == 'awake':
            return M.judge_awake(d, ipk_n, ipk_p, lim)
        return M.judge_sleep(d, lim)
    gates, res = judge(base)
    for g, ok, what in gates:     # the nominal limits first: every gate passes at tt 27 C
        C.expect(ok, 'nominal limits, %s: %s' % (g, what))
    m, wm = LEVEL_MARGIN_V, WINDOW_MARGIN
    cases = []
    if a.deck == 'awake':
        for g, side in (('n_sets', 'n'), ('p_sets', 'p')):
            t = res['response_%s_ns' % side] * 1e-9
            held = res['flag_%s_held_min_v' % side]
            cases += [(g, 'window %.0f %% above the response' % (100 * wm), {'window': t * (1 + wm)}, True),
                      (g, 'window %.0f %% below the response' % (100 * wm), {'window': t * (1 - wm)}, False),
                      (g, 'flag level %.1f mV below the held flag' % (m * 1e3), {'flag': held - m}, True),
                      (g, 'flag level %.1f mV above the held flag' % (m * 1e3), {'flag': held + m}, False)]
        for g, key in (('p_low_in_n', 'flag_p_before_p_fault_v'), ('n_low_in_p', 'flag_n_during_p_fault_v'),
                       ('switching_clear', 'switching_flag_max_v')):
            cases += [(g, 'flag level %.1f mV above the low flag' % (m * 1e3), {'flag': res[key] + m}, True),
                      (g, 'flag level %.1f mV below the low flag' % (m * 1e3), {'flag': res[key] - m}, False)]
        for g, key in (('reset1_clears', 'flags_after_reset1_v'), ('reset2_clears', 'flags_after_reset_v')):
            cases += [(g, 'clear level %.1f mV above the cleared flags' % (m * 1e3), {'clear': res[key] + m}, True),
                      (g, 'clear level %.1f mV below them' % (m * 1e3), {'clear': res[key] - m}, False)]
        n = res['switching_out0_edges']
        e = res['switching_input_edges']
        cases += [('chains_switch', 'OUT0 edges expected as made (%d)' % n, {'out0_edges': n}, True),
                  ('chains_switch', 'one OUT0 edge more expected', {'out0_edges': n + 1}, False),
                  ('chains_switch', 'one OUT0 edge less expected', {'out0_edges': n - 1}, False),
                  ('switching_clear', 'at least the %d input edges measured required' % e, {'min_edges': e}, True),
                  ('switching_clear', 'at least %d input edges required (one more than measured)' % (e + 1),
                   {'min_edges': e + 1}, False)]
    else:
        mx = res['sleep_flag_max_v']
        cases += [('sleep_low', 'flag level %.1f mV above the sleeping flags' % (m * 1e3), {'flag': mx + m}, True),
                  ('sleep_low', 'flag level %.1f mV below them' % (m * 1e3), {'flag': mx - m}, False)]
    for g, name, lim, want in cases:
        ok, what = [x[1:] for x in judge(moved(dict(base, **lim), base))[0] if x[0] == g][0]
        expect_case('%s: %s' % (g, name), want, ok, what)
    print(json.dumps(res, sort_keys=True))


def main():
    ap = C.parser(__doc__)
    ap.formatter_class = argparse.RawDescriptionHelpFormatter
    ap.add_argument('gate', choices=['window', 'flag-level', 'calib-edges', 'pulse-edge', 'noise', 'sleep',
                                     'latch-hold', 'monitored'])
    ap.add_argument('--side', choices=['n', 'p'], default='n')
    ap.add_argument('--case')
    ap.add_argument('--edge', choices=['ymin', 'ymax'])
    ap.add_argument('--table', default=os.path.join(C.REPORTS, 'calibration_typ27.csv'))
    ap.add_argument('--deck', choices=['awake', 'sleep'])
    ap.add_argument('--netlist')
    ap.add_argument('--gds')
    ap.add_argument('--plant-stale', action='store_true')
    ap.add_argument('--plant-switch-edges', type=int, default=0,
                    help='monitored: each chain input toggles this many times instead of '
                    'monitored_sim.SWITCH_EDGES (the switching gate must see the shortfall)')
    a = ap.parse_args()
    global STALE
    STALE = a.plant_stale
    {'window': window, 'flag-level': flag_level, 'calib-edges': calib_edges, 'pulse-edge': pulse_edge,
     'noise': noise, 'sleep': sleep, 'latch-hold': latch_hold, 'monitored': monitored}[a.gate](a)
    C.finish()


if __name__ == '__main__':
    main()
