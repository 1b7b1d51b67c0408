#!/usr/bin/env python3
"""Planted damage: scale one table value of a cell in a copy of a Liberty file (halve it
by default).

  damage_liberty.py --in LIB --out DAMAGED.lib --cell C [--table cell_rise] [--arc N]
                    [--i 3 --j 3] [--factor 0.5 | --value V]

Multiplies values[i][j] (0-based; default 3,3 = entry 4,4 of a 7x7 table, the point that
resim_check.py re-simulates) of the N-th (default first) <table> group of cell C by
--factor, or sets it to --value. Only that number changes; the rest of the text is copied
byte for byte.
"""
import argparse
import re
import sys


def damage(text, cell, table='cell_rise', arc=0, i=3, j=3, factor=0.5, value=None):
    """-> (new text, old value, new value). The new value is old * factor, or `value`."""
    m = re.search(r'^\s*cell\s*\(\s*"?%s"?\s*\)\s*\{' % re.escape(cell), text, re.M)
    if not m:
        raise ValueError('cell %s not found' % cell)
    end = re.search(r'^\s*cell\s*\(', text[m.end():], re.M)
    cell_end = m.end() + end.start() if end else len(text)
    pos = m.end()
    for _ in range(arc + 1):
        t = re.compile(r'\b%s\s*\(' % re.escape(table)).search(text, pos, cell_end)
        if not t:
            raise ValueError('table %s #%d not found in cell %s' % (table, arc, cell))
        pos = t.end()
    v = re.compile(r'values\s*\(').search(text, pos, cell_end)
    close = text.index(')', v.end())
    rows = list(re.finditer(r'"([^"]*)"', text[v.end():close]))
    if i >= len(rows):
        raise ValueError('row %d out of range' % i)
    r = rows[i]
    nums = list(re.finditer(r'[^,\s]+', r.group(1)))
    if j >= len(nums):
        raise ValueError('column %d out of range' % j)
    n = nums[j]
    old = float(n.group(0))
    start = v.end() + r.start(1) + n.start()
    stop = v.end() + r.start(1) + n.end()
    new = '%.6g' % (old * factor if value is None else value)
    return text[:start] + new + text[stop:], old, float(new)


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument('--in', dest='inp', required=True)
    ap.add_argument('--out', required=True)
    ap.add_argument('--cell', required=True)
    ap.add_argument('--table', default='cell_rise')
    ap.add_argument('--arc', type=int, default=0)
    ap.add_argument('--i', type=int, default=3)
    ap.add_argument('--j', type=int, default=3)
    how = ap.add_mutually_exclusive_group()
    how.add_argument('--factor', type=float, default=0.5)
    how.add_argument('--value', type=float)
    a = ap.parse_args()
    with open(a.inp) as f:
        text = f.read()
    out, old, new = damage(text, a.cell, a.table, a.arc, a.i, a.j, a.factor, a.value)
    with open(a.out, 'w') as f:
        f.write(out)
    print('damaged %s %s[%d][%d] of arc %d: %.6g -> %.6g in %s' % (a.cell, a.table, a.i, a.j, a.arc,
                                                              old, new, a.out))
    return 0


if __name__ == '__main__':
    sys.exit(main())
