#!/usr/bin/env python3
"""Compare our cells with the kit's: area, mid-table delays, input capacitance, leakage.

  kit_compare.py --ours lib/yabis_typ_1p20V_25C.lib [--kit KIT.lib]
                 --map yb_inv_1=sg13g2_inv_1,yb_nand2_1=sg13g2_nand2_1 --out reports/kit_comparison.md

--kit defaults to the kit's sg13g2_stdcell_typ_1p20V_25C.lib.  Delays are read at the middle
entries of index_1 and index_2 of OUR table (entry 4,4 of 7x7); the kit's table is
interpolated (bilinearly) at the same input transition and load, so both use one point.
Per cell: value and ratio ours/kit for area, cell_rise, cell_fall (mean over the arcs both
have), input capacitance (mean 'capacitance' over input pins), leakage (cell_leakage_power,
else the mean of leakage_power values).  Mean ratios (arithmetic and geometric) at the end.
"""
import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common as C  # noqa: E402
import liberty_parse as lp  # noqa: E402


def interp1(xs, x):
    if x <= xs[0]:
        return 0, 0.0
    if x >= xs[-1]:
        return len(xs) - 2, 1.0
    for k in range(len(xs) - 1):
        if xs[k] <= x <= xs[k + 1]:
            return k, (x - xs[k]) / (xs[k + 1] - xs[k])


def lookup(tab, x1, x2):
    i1, i2, rows = tab
    a, fa = interp1(i1, x1)
    b, fb = interp1(i2, x2)
    v00, v01 = rows[a][b], rows[a][b + 1]
    v10, v11 = rows[a + 1][b], rows[a + 1][b + 1]
    return (v00 * (1 - fa) * (1 - fb) + v01 * (1 - fa) * fb + v10 * fa * (1 - fb) + v11 * fa * fb)


def arcs(cell):
    out = {}
    for pin in cell.sub('pin'):
        for t in pin.sub('timing'):
            key = (t.attrs['related_pin'].strip('"'), pin.name, t.attrs.get('when', '').strip('"'))
            tabs = {k: lp.table(t.one(k)) for k in ('cell_rise', 'cell_fall') if t.one(k)}
            if tabs:  # constraint groups (setup, hold...) carry no delay table
                out[key] = tabs
    return out


def cell_figures(cell, point=None):
    """-> dict of figures; point = (transition, load) to read delays at (default: our mid)."""
    f = {'area': lp.fnum(cell.attrs['area'])}
    caps = [lp.fnum(p.attrs['capacitance']) for p in cell.sub('pin')
            if p.attrs.get('direction', '').strip('"') == 'input' and 'capacitance' in p.attrs]
    f['cin'] = sum(caps) / len(caps) if caps else None
    if 'cell_leakage_power' in cell.attrs:
        f['leak'] = lp.fnum(cell.attrs['cell_leakage_power'])
    else:
        lk = [lp.fnum(g.attrs['value']) for g in cell.sub('leakage_power')]
        f['leak'] = sum(lk) / len(lk) if lk else None
    f['arcs'] = arcs(cell)
    return f


def mid_point(fig):
    for tabs in fig['arcs'].values():
        i1, i2, _ = next(iter(tabs.values()))
        return i1[len(i1) // 2], i2[len(i2) // 2]
    return None


def match_arcs(ours, kit):
    """Pairs (our key, kit key): same related pin and output; 'when' equal if both have it."""
    pairs = []
    for k in ours:
        cands = [q for q in kit if q[0] == k[0]]
        outs_o = {x[1] for x in ours}
        if len(outs_o) == 1:  # single output: output names may differ (Y vs X)
            pass
        else:
            cands = [q for q in cands if q[1] == k[1]]
        same_when = [q for q in cands if q[2] == k[2]]
        if same_when:
            pairs.append((k, same_when[0]))
        elif cands:
            pairs.append((k, sorted(cands)[0]))
    return pairs


def ratio(a, b):
    if a is None or b is None or b == 0:
        return None
    return a / b


def fmt(x, spec='%.4g'):
    return '-' if x is None else spec % x


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument('--ours', required=True)
    ap.add_argument('--kit', default=None, help="default: the kit's typical Liberty")
    ap.add_argument('--map', required=True, help='ours=kit,ours=kit,...')
    ap.add_argument('--out', required=True)
    a = ap.parse_args(argv)
    C.entry.check(kit=a.kit is None, files=[('Liberty', a.ours), ('kit Liberty', a.kit)],
                  outputs=[a.out])
    if a.kit is None:
        a.kit = C.kit_lib_path('tt')
        C.entry.check(files=[('kit Liberty', a.kit)])
    bad = [x for x in a.map.split(',') if x and len(x.split('=')) != 2]
    if bad:
        raise C.entry.Error('--map: want ours=kit pairs, not %s' % ', '.join(bad))
    ours_lib = lp.parse_file(a.ours)
    kit_lib = lp.parse_file(a.kit)
    pairs = [tuple(x.split('=')) for x in a.map.split(',') if x]
    cols = ['area', 'cell_rise', 'cell_fall', 'cin', 'leak']
    ratios = {c: [] for c in cols}
    rows = []
    point = None
    for o, k in pairs:
        co, ck = ours_lib.one('cell', o), kit_lib.one('cell', k)
        if co is None or ck is None:
            raise SystemExit('cell missing: %s in ours? %s; %s in kit? %s' % (
                o, co is not None, k, ck is not None))
        fo, fk = cell_figures(co), cell_figures(ck)
        p = mid_point(fo)
        if point is None:
            point = p
        vals = {'area': (fo['area'], fk['area']), 'cin': (fo['cin'], fk['cin']),
                'leak': (fo['leak'], fk['leak'])}
        for tname in ('cell_rise', 'cell_fall'):
            vo, vk = [], []
            for ko, kk in match_arcs(fo['arcs'], fk['arcs']):
                if tname not in fo['arcs'][ko] or tname not in fk['arcs'][kk]:
                    continue  # a clear arc has only cell_fall
                vo.append(lookup(fo['arcs'][ko][tname], *p))
                vk.append(lookup(fk['arcs'][kk][tname], *p))
            vals[tname] = (sum(vo) / len(vo), sum(vk) / len(vk)) if vo else (None, None)
        row = [o, k]
        for c in cols:
            r = ratio(*vals[c])
            if r is not None:
                ratios[c].append(r)
            row.append('%s / %s = %s' % (fmt(vals[c][0]), fmt(vals[c][1]), fmt(r, '%.3f')))
        rows.append(row)
    heads = ['ours', 'kit', 'area (um2)', 'cell_rise (ns)', 'cell_fall (ns)',
             'input cap (pF)', 'leakage (pW)']
    md = ['# Kit comparison', '',
          'Ours: `%s` (%s). Kit: `%s` (%s).' % (os.path.basename(a.ours), ours_lib.name,
                                                os.path.basename(a.kit), kit_lib.name),
          '',
          'Each entry: ours / kit = ratio. Delays at input transition %s ns and load %s pF '
          '(middle entries of index_1 and index_2), mean over the arcs both cells have. '
          'Input cap: mean over input pins. Leakage: cell_leakage_power.' % (
              fmt(point[0]) if point else '-', fmt(point[1]) if point else '-'),
          '',
          '| ' + ' | '.join(heads) + ' |',
          '|' + '---|' * len(heads)]
    for r in rows:
        md.append('| ' + ' | '.join(r) + ' |')
    mean_row = ['**mean ratio**', '']
    gmean_row = ['geometric mean', '']
    for c in cols:
        rs = ratios[c]
        mean_row.append(fmt(sum(rs) / len(rs), '%.3f') if rs else '-')
        gmean_row.append(fmt(math.exp(sum(math.log(x) for x in rs) / len(rs)), '%.3f')
                         if rs and all(x > 0 for x in rs) else '-')
    md.append('| ' + ' | '.join(mean_row) + ' |')
    md.append('| ' + ' | '.join(gmean_row) + ' |')
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    with open(a.out, 'w') as f:
        f.write('\n'.join(md) + '\n')
    print('\n'.join(md))
    return 0


if __name__ == '__main__':
    C.entry.run(main)
