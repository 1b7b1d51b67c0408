#!/usr/bin/env python3
"""Report of a calibration run: calibration.md, calibration_typ27.csv, overhead.csv and the
plot calibration.svg, all written into --dir from the CSVs the run left there.
Usage: report.py --dir build/sensor/heavy
"""
import argparse
import csv
import json
import os

import bench
import calib
from common import entry
import devices
import paper_table
import svgplot

SIDES = {'n': 'NMOS side (p-well)', 'p': 'PMOS side (NWell)'}


def rd(d, name):
    p = os.path.join(d, name)
    return list(csv.DictReader(open(p))) if os.path.exists(p) else []


def f(v):
    return float(v) if v not in ('', None) else None


def fmt(v, spec='%.2f'):
    return '-' if v is None else spec % v


def typ_rows(cal):
    return [r for r in cal if r['corner'] == 'tt' and float(r['temp_c']) == 27.0]


def by_x(rows, side):
    return {float(r['X']): r for r in rows if r['side'] == side}


def overhead(d, dp, leak, noise):
    """Power and area of both sensors against the monitored block (tt, 27 C)."""
    def one(rows, side, key):
        r = [x for x in rows if x['side'] == side and x['corner'] == 'tt' and float(x['temp_c']) == 27]
        return float(r[0][key]) if r else None
    out = []
    aw = [one(leak, s, 'i_awake_na') for s in 'np']
    sl = [one(leak, s, 'i_sleep_na') for s in 'np']
    blk_leak = one(leak, 'n', 'i_block_leak_na')
    blk_sw = one(noise, 'n', 'i_block_ua')
    if None not in aw + sl and blk_leak:
        p_aw = sum(aw) * 1e-9 * bench.VDD
        p_sl = sum(sl) * 1e-9 * bench.VDD
        out += [('sensor_awake_power_uw', p_aw * 1e6), ('sensor_sleep_power_nw', p_sl * 1e9),
                ('block_leakage_power_nw', blk_leak * 1e-9 * bench.VDD * 1e9),
                ('awake_over_block_leakage_pct', 100 * sum(aw) / blk_leak),
                ('sleep_over_block_leakage_pct', 100 * sum(sl) / blk_leak)]
        if blk_sw:
            out += [('block_switching_power_uw', blk_sw * bench.VDD),
                    ('awake_over_block_switching_pct', 100 * sum(aw) * 1e-3 / blk_sw)]
    a_s = sum(devices.area_um2(devices.read(bench.SENSOR[s], bench.SUBCKT[s], *dp[s])) for s in 'np')
    a_b = 10 * devices.area_um2(devices.read(bench.LOAD, 'yb_bbics_chain10'))
    out += [('sensor_device_area_um2', a_s), ('block_device_area_um2', a_b),
            ('area_over_block_pct', 100 * a_s / a_b),
            ('block_area_kit_inv_um2', 100 * 5.44),
            ('sensor_area_at_kit_packing_um2', a_s * 544.0 / a_b)]
    with open(os.path.join(d, 'overhead.csv'), 'w', newline='') as fh:
        w = csv.writer(fh)
        w.writerow(['metric', 'value'])
        w.writerows([(k, '%.4g' % v) for k, v in out])
    return dict(out)


def plot(d, cal, dpj):
    el = []
    typ = typ_rows(cal)
    paper = paper_table.sibbics()
    for k, s in enumerate('np'):
        t = by_x(typ, s)
        xs = sorted(t)
        allx = {}
        for r in cal:
            if r['side'] == s:
                allx.setdefault(float(r['X']), []).append(r)
        n_full = max(len(v) for v in allx.values())     # envelopes only where every condition ran
        xf = [x for x in sorted(allx) if len(allx[x]) == n_full]
        env_lo = [(x, max(f(r['ymin']) or 1e9 for r in allx[x])) for x in xf]
        env_hi = [(x, min(f(r['ymax']) or 0 for r in allx[x])) for x in xf]
        series = [('Ymax tt 27 C', [(x, f(t[x]['ymax'])) for x in xs], svgplot.COLORS[0], False),
                  ('Ymin tt 27 C', [(x, f(t[x]['ymin'])) for x in xs], svgplot.COLORS[1], False)]
        if len(cal) > len(typ):
            series += [('min Ymax, all conditions', [p for p in env_hi if p[1] > 0], svgplot.COLORS[0], True),
                       ('max Ymin, all conditions', [p for p in env_lo if p[1] < 1e9], svgplot.COLORS[1], True)]
        mk = []
        if dpj.get(s, {}).get('X'):
            mk = [(dpj[s]['X'], dpj[s]['Y'], 'design point')]
        el += svgplot.panel(10 + 460 * k, 10, 450, 320, 'yb_bbics_%s: calibration (SG13G2, 1.2 V)' % s,
                            series, 'X', 'Y', markers=mk)
        # shape beside the paper: each curve divided by its value at X = 5
        norm = []
        for kind, col in (('ymax', 0), ('ymin', 1)):
            ours = {x: f(t[x][kind]) for x in xs}
            if ours.get(5.0):
                norm.append(('ours %s / (X=5)' % kind, [(x, ours[x] / ours[5.0]) for x in xs if ours[x]],
                             svgplot.COLORS[col], False))
            pv = paper[(s, kind)]
            norm.append(('bastos2012 T1 %s / (X=5)' % kind, [(x, pv[int(x) - 1] / pv[4]) for x in range(1, 11)],
                         svgplot.COLORS[col], True))
        el += svgplot.panel(10 + 460 * k, 340, 450, 300, 'shape beside bastos2012 Table 1 (%s)' % s,
                            norm, 'X', 'Y / Y(X=5)')
    p = os.path.join(d, 'calibration.svg')
    open(p, 'w').write(svgplot.document(930, 650, el))
    return p


def markdown(d, pul, cal, dpj, resp, rst, noi, leak, ovh, svg):
    L = ['# Sensor calibration: yb_bbics_n / yb_bbics_p on SG13G2 (1.2 V, sg13_lv)', '',
         'Generated by `char/sensor/report.py` from the CSVs beside it; do not edit. Method and',
         'design choices: `char/sensor/DESIGN.md`. Calibration method of bastos2012 sec. 4',
         '(`docs/references/bastos2012_sibbics.txt`): for each X, Ymin = smallest Y that latches the',
         'flag for the calibrated fault within %.0f ns, Ymax = largest Y whose flag stays clear with'
         % (bench.WINDOW * 1e9),
         'no fault; both by bisection on Y (%g %% relative). Y = W(M3)/Wmin, X as in the netlists.'
         % (calib.Y_TOL * 100), '']
    L += ['## Design point', '', '| side | X | Y | common window [max Ymin, min Ymax] | margin (ratio) | why |',
          '|---|---|---|---|---|---|']
    for s in 'np':
        r = dpj.get(s)
        if r and r.get('X'):
            L.append('| %s | %g | %.3f | [%.3f, %.3f] | %.3f (-%.0f %% / +%.0f %%) | %s |'
                     % (s, r['X'], r['Y'], r['window'][0], r['window'][1], r['margin'],
                        100 * (1 - 1 / r['margin_low']), 100 * (r['margin_high'] - 1), r['reason']))
        elif r:
            L.append('| %s | - | - | - | - | %s |' % (s, r['reason']))
    L += ['', 'Rule (`char/sensor/design_point.py`): per side, the X whose common window [max Ymin,',
          'min Ymax] over every simulated condition has the largest ratio, so the sensor neither',
          'misses the calibrated fault nor false-latches at any corner or temperature; Y at the',
          'geometric centre of that window (equal ratio margin to both edges), on the 5 nm grid.',
          'A drawn point is kept instead (`make sensor-heavy SENSOR_KEEP=n,p`) only while its Y',
          'lies inside its X\'s new window and that window\'s ratio is within the search resolution',
          '((1 + %g %%)^2) of the widest; otherwise the rule\'s point must be drawn.' % (calib.Y_TOL * 100)]
    L += ['', '## Fault amplitude (victim node to 50 % VDD; 50 ps FWHM double exponential)', '',
          '| side | corner | -40 C peak uA (fC) | 27 C | 125 C |', '|---|---|---|---|---|']
    for s in 'np':
        for c in ('tt', 'ss', 'ff', 'sf', 'fs'):
            cells = []
            for t in (-40, 27, 125):
                r = [x for x in pul if x['side'] == s and x['corner'] == c and float(x['temp_c']) == t]
                cells.append('%s (%s)' % (r[0]['ipk_ua'], r[0]['charge_fc']) if r else '-')
            if any(x != '-' for x in cells):
                L.append('| %s | %s | %s |' % (s, c, ' | '.join(cells)))
    typ = typ_rows(cal)
    L += ['', '## Calibration at tt, 27 C', '', '| X | n Ymin | n Ymax | n Ymax/Ymin | p Ymin | p Ymax | p Ymax/Ymin |',
          '|---|---|---|---|---|---|---|']
    tn, tp = by_x(typ, 'n'), by_x(typ, 'p')
    for x in sorted(set(tn) | set(tp)):
        cells = []
        for t in (tn, tp):
            r = t.get(x)
            cells += [fmt(f(r['ymin'])), fmt(f(r['ymax'])), fmt(f(r['ratio']))] if r else ['-'] * 3
        L.append('| %g | %s |' % (x, ' | '.join(cells)))
    paper = paper_table.sibbics()
    L += ['', '### Shape beside bastos2012 Table 1 (32 nm, 0.9 V; SIBBICS rows)', '',
          'The paper\'s values are read from the reference file when this report is generated and',
          'only ratios are shown; see the cited table for the values themselves.', '',
          '| shape metric | ours n | paper n | ours p | paper p |', '|---|---|---|---|---|']

    def ours(t, x, k):
        r = t.get(float(x))
        return f(r[k]) if r else None

    def ratio(a, b):
        return a / b if a and b else None
    mets = [('Ymax(X=10) / Ymax(X=1)', lambda t: ratio(ours(t, 10, 'ymax'), ours(t, 1, 'ymax')),
             lambda s: paper[(s, 'ymax')][9] / paper[(s, 'ymax')][0]),
            ('Ymin(X=10) / Ymin(X=1)', lambda t: ratio(ours(t, 10, 'ymin'), ours(t, 1, 'ymin')),
             lambda s: paper[(s, 'ymin')][9] / paper[(s, 'ymin')][0])]
    for x in (1, 5, 10):
        mets.append(('Ymax / Ymin at X=%d' % x, lambda t, x=x: ratio(ours(t, x, 'ymax'), ours(t, x, 'ymin')),
                     lambda s, x=x: paper[(s, 'ymax')][x - 1] / paper[(s, 'ymin')][x - 1]))
    for name, fo, fp in mets:
        L.append('| %s | %s | %.2f | %s | %.2f |' % (name, fmt(fo(tn)), fp('n'), fmt(fo(tp)), fp('p')))
    if len(cal) > len(typ):
        conds = sorted({(r['corner'], float(r['temp_c'])) for r in cal})
        per_x = {}
        for r in cal:
            per_x.setdefault(float(r['X']), set()).add((r['corner'], float(r['temp_c'])))
        full = sorted(x for x, cs in per_x.items() if len(cs) == len(conds))
        L += ['', 'Conditions in the table: %s. X run at all of them: %s; the other X at tt 27 C'
              % (', '.join('%s %g C' % c for c in conds), ', '.join('%g' % x for x in full)),
              'only (they take no part in the choice). A Ymin equal to %g is the bottom of the'
              % calib.Y_RANGE[0],
              'searched range: even the smallest Y latches there; a Ymax equal to %g is its top: no'
              % calib.Y_RANGE[1], 'false flag up to there.']
        L += ['', '## Common window over all %d conditions per X' % len({(r['corner'], r['temp_c']) for r in cal}),
              '', '| X | n max Ymin | n min Ymax | n margin | p max Ymin | p min Ymax | p margin |',
              '|---|---|---|---|---|---|---|']
        for x in sorted({float(r['X']) for r in cal}):
            cells = []
            for s in 'np':
                w = (dpj.get(s) or {}).get('windows', {}).get(str(x))
                if x not in full:
                    cells += ['-', '-', 'not run at all conditions']
                else:
                    cells += [fmt(w['lo']), fmt(w['hi']), fmt(w['margin'], '%.3f')] if w else ['-', '-', 'none']
            L.append('| %g | %s |' % (x, ' | '.join(cells)))
        # every row of the table, so the report shows (and check_report compares) all of it
        L += ['', '## Every calibration row (`calibration.csv`)', '',
              '| side | corner | T (C) | X | fault peak uA | Ymin | Ymax | Ymax / Ymin |',
              '|---|---|---|---|---|---|---|---|']
        for r in cal:
            L.append('| %s | %s | %s | %s | %s | %s | %s | %s |' % (
                r['side'], r['corner'], r['temp_c'], r['X'], r['ipk_ua'], r['ymin'] or '-',
                r['ymax'] or '-', r['ratio'] or '-'))
    if resp:
        L += ['', '## At the design point', '', '| side | corner | T (C) | fault peak uA | flag set | response ns | well step mV | reset clears | flag clear under switching (well dev. mV) |',
              '|---|---|---|---|---|---|---|---|---|']
        for r in resp:
            k = (r['side'], r['corner'], r['temp_c'])
            rr = [x for x in rst if (x['side'], x['corner'], x['temp_c']) == k]
            nn = [x for x in noi if (x['side'], x['corner'], x['temp_c']) == k]
            L.append('| %s | %s | %s | %s | %s | %s | %s | %s | %s |' % (
                r['side'], r['corner'], r['temp_c'], r['ipk_ua'], 'yes' if r['flagged'] == '1' else 'NO',
                r['t_resp_ns'] or '-', r['well_step_mv'],
                ('yes' if rr[0]['cleared'] == '1' else 'NO') if rr else '-',
                ('%s (%s)' % ('yes' if nn[0]['clear'] == '1' else 'NO', nn[0]['well_dev_mv'])) if nn else '-'))
    if leak:
        L += ['', '## Sensor supply current, block quiet (nA)', '',
              '| side | corner | T (C) | awake | sleep | awake/sleep | block leakage |', '|---|---|---|---|---|---|---|']
        for r in leak:
            L.append('| %s | %s | %s | %s | %s | %s | %s |' % (r['side'], r['corner'], r['temp_c'], r['i_awake_na'],
                                                             r['i_sleep_na'], r['ratio'], r['i_block_leak_na']))
    if ovh:
        L += ['', '## Overhead (tt, 27 C; both sensors against the 10 x 10 inverter block)', '',
              '| metric | value |', '|---|---|'] + ['| %s | %.4g |' % kv for kv in ovh.items()]
        L += ['', 'Area is a device-footprint estimate, `char/sensor/devices.py` area_um2, applied alike',
              'to sensors and block; the extracted layout replaces it. Block switching: all 10 chains',
              'toggling every %.0f ps.' % (1e12 * 250e-12)]
    L += ['', 'Plot: `build/sensor/<typ|heavy>/%s`, made beside the tables by `make sensor-typ` or'
          % os.path.basename(svg), '`make sensor-heavy` (not committed).', '']
    open(os.path.join(d, 'calibration.md'), 'w').write('\n'.join(L))


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument('--dir', required=True)
    a = ap.parse_args(argv)
    d = a.dir
    entry.check(dirs=[('run folder', d)])  # before its files: one line on the folder itself
    entry.check(files=[('calibration', os.path.join(d, 'calibration.csv')),
                       ('design point', os.path.join(d, 'design_point.json'))],
                outputs=[os.path.join(d, f) for f in ('calibration_typ27.csv', 'overhead.csv',
                                                      'calibration.svg', 'calibration.md')])
    pul, cal = rd(d, 'pulse_amplitudes.csv'), rd(d, 'calibration.csv')
    dpj = json.load(open(os.path.join(d, 'design_point.json')))
    dp = {s: (float(dpj[s]['X']), float(dpj[s]['Y'])) for s in dpj if dpj[s].get('X')}
    resp, rst, noi, leak = (rd(d, x) for x in ('response.csv', 'reset.csv', 'noise.csv', 'leakage.csv'))
    typ = typ_rows(cal)
    with open(os.path.join(d, 'calibration_typ27.csv'), 'w', newline='') as fh:
        w = csv.DictWriter(fh, fieldnames=list(cal[0].keys()))
        w.writeheader()
        w.writerows(typ)
    ovh = overhead(d, dp, leak, noi) if len(dp) == 2 else {}
    svg = plot(d, cal, dpj)
    markdown(d, pul, cal, dpj, resp, rst, noi, leak, ovh, svg)
    print('wrote', os.path.join(d, 'calibration.md'), svg)


if __name__ == '__main__':
    entry.run(main)
