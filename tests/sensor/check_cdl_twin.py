#!/usr/bin/env python3
"""The CDL twin (LVS reference) and the simulated SPICE subckt are the same circuit at the
design point: same ports in order, same device names, models, terminals, W and L (1 nm)."""
import argparse
import json
import os

import _common as C
import devices


def compare(spice, cdl, sub, X, Y):
    import common
    sp, cd = devices.read(spice, sub, X, Y), devices.read(cdl, sub)
    C.expect(common.read_subckt_ports(spice, sub)[1] == common.read_subckt_ports(cdl, sub)[1],
             '%s ports equal' % sub)
    a = {d[0]: d for d in sp}
    b = {d[0]: d for d in cd}
    C.expect(sorted(a) == sorted(b), '%s device names equal (%d / %d)' % (sub, len(a), len(b)))
    for n in sorted(set(a) & set(b)):
        same = a[n][1:6] == b[n][1:6] and abs(a[n][6] - b[n][6]) < 1e-3 and abs(a[n][7] - b[n][7]) < 1e-3
        if not same:
            C.expect(False, '%s %s: spice %s vs cdl %s' % (sub, n, a[n][1:], b[n][1:]))
    C.expect(all(a[n][1:6] == b[n][1:6] and abs(a[n][6] - b[n][6]) < 1e-3 and abs(a[n][7] - b[n][7]) < 1e-3
                 for n in set(a) & set(b)), '%s every device identical' % sub)


def damaged_cdl(src, dst):
    """Copy of a CDL twin with M3 wider (W=1...) and M2's gate and drain swapped."""
    out = []
    for ln in open(src):
        w = ln.split()
        if w and w[0] == 'M3':
            ln = ln.replace('W=', 'W=1', 1)
        if w and w[0] == 'M2':
            w[1], w[2] = w[2], w[1]
            ln = ' '.join(w) + '\n'
        out.append(ln)
    if out == open(src).readlines():
        raise SystemExit('planted damage changed nothing in %s' % src)
    open(dst, 'w').writelines(out)


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument('--design', default=os.path.join(C.REPORTS, 'design_point.json'))
    ap.add_argument('--sides', default='n,p')
    ap.add_argument('--cdl-n', default=os.path.join(C.ROOT, 'schematics', 'sensors', 'yb_bbics_n.cdl'))
    ap.add_argument('--cdl-p', default=os.path.join(C.ROOT, 'schematics', 'sensors', 'yb_bbics_p.cdl'))
    ap.add_argument('--plant', action='store_true',
                    help='compare damaged copies instead (M3 wider, M2 gate and drain swapped)')
    a = ap.parse_args()
    dp = json.load(open(a.design))
    if a.plant:
        d = os.path.join(C.ROOT, 'build', 'sensor', 'planted')
        os.makedirs(d, exist_ok=True)
        for s in a.sides.split(','):
            src = a.cdl_n if s == 'n' else a.cdl_p
            dst = os.path.join(d, 'damaged_%s.cdl' % s)
            damaged_cdl(src, dst)
            a.cdl_n, a.cdl_p = (dst, a.cdl_p) if s == 'n' else (a.cdl_n, dst)
    for s in a.sides.split(','):
        compare(C.bench.SENSOR[s], a.cdl_n if s == 'n' else a.cdl_p, C.bench.SUBCKT[s],
                float(dp[s]['X']), float(dp[s]['Y']))
    C.finish()


if __name__ == '__main__':
    main()
