#!/usr/bin/env python3
"""The CDL twin (LVS reference) and the simulated SPICE subckt are the same circuit at the
design point: same ports in order, same device names, models, terminals, W and L (within
limits.SIZE_TOL_UM, 1 nm).
Planted: --plant (M3 wider, M2's gate and drain swapped), --plant-w DEV:DELTA (DEV's W moved
by DELTA um: the limit cases), each on copies in --out-dir."""
import argparse
import json
import os

import _common as C
import devices
import limits


def same(a, b):
    """Same model and terminals, W and L within the tolerance."""
    return (a[1:6] == b[1:6] and abs(a[6] - b[6]) < limits.SIZE_TOL_UM
            and abs(a[7] - b[7]) < limits.SIZE_TOL_UM)


def compare(spice, cdl, sub, X, Y):
    import common
    sp, cd = devices.read(spice, sub, X, Y), devices.read(cdl, sub)
    C.expect(common.read_subckt_ports(spice, sub)[1] == common.read_subckt_ports(cdl, sub)[1],
             '%s ports equal' % sub)
    a = {d[0]: d for d in sp}
    b = {d[0]: d for d in cd}
    C.expect(sorted(a) == sorted(b), '%s device names equal (%d / %d)' % (sub, len(a), len(b)))
    for n in sorted(set(a) & set(b)):
        if not same(a[n], b[n]):
            C.expect(False, '%s %s: spice %s vs cdl %s' % (sub, n, a[n][1:], b[n][1:]))
    C.expect(all(same(a[n], b[n]) for n in set(a) & set(b)),
             '%s every device identical (W, L within %g um)' % (sub, limits.SIZE_TOL_UM))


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


def resized_cdl(src, dst, dev, delta_um):
    """Copy of a CDL twin with device dev's W moved by delta_um (written in um, 5 decimals)."""
    out, hits = [], 0
    for ln in open(src):
        w = ln.split()
        if w and w[0] == dev:
            old = [t for t in w if t.upper().startswith('W=')]
            if len(old) != 1 or not old[0].endswith('u'):
                raise SystemExit('%s: no W=...u on %s' % (dev, ln.strip()))
            new = 'W=%.5fu' % (float(old[0][2:-1]) + delta_um)
            ln = ln.replace(old[0], new, 1)
            hits += 1
        out.append(ln)
    if hits != 1:
        raise SystemExit('expected one device %s in %s, found %d' % (dev, src, hits))
    open(dst, 'w').writelines(out)


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument('--design', default=os.path.join(C.REPORTS, 'design_point.json'))
    ap.add_argument('--sides', default='n,p')
    ap.add_argument('--cdl-n', default=os.path.join(C.ROOT, 'schematics', 'sensors', 'yb_bbics_n.cdl'))
    ap.add_argument('--cdl-p', default=os.path.join(C.ROOT, 'schematics', 'sensors', 'yb_bbics_p.cdl'))
    ap.add_argument('--plant', action='store_true',
                    help='compare damaged copies instead (M3 wider, M2 gate and drain swapped)')
    ap.add_argument('--plant-w', help='DEV:DELTA_UM, compare copies with that W moved')
    ap.add_argument('--out-dir', default=os.path.join(C.ROOT, 'build', 'sensor', 'planted', 'cdl_twin'),
                    help='folder of the planted copies (one per check)')
    a = ap.parse_args()
    dp = json.load(open(a.design))
    if a.plant or a.plant_w:
        os.makedirs(a.out_dir, exist_ok=True)
        for s in a.sides.split(','):
            src = a.cdl_n if s == 'n' else a.cdl_p
            dst = os.path.join(a.out_dir, 'damaged_%s.cdl' % s)
            if a.plant:
                damaged_cdl(src, dst)
            else:
                dev, delta = a.plant_w.split(':')
                resized_cdl(src, dst, dev, float(delta))
            a.cdl_n, a.cdl_p = (dst, a.cdl_p) if s == 'n' else (a.cdl_n, dst)
    for s in a.sides.split(','):
        compare(C.bench.SENSOR[s], a.cdl_n if s == 'n' else a.cdl_p, C.bench.SUBCKT[s],
                float(dp[s]['X']), float(dp[s]['Y']))
    C.finish()


if __name__ == '__main__':
    main()
