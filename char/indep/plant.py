#!/usr/bin/env python3
"""Plant one damage in a copy of a Liberty file, for the independent check to catch.

  plant.py --lib LIB --out DAMAGED.lib scale --cell C --entry KIND --factor F [--pin P] [--related R]
  plant.py ... scale-entry --cell C --entry TABLE --factor F --pin P --related R [--when W] --i I --j J
  plant.py ... swap --cell C --related R --pin P --kinds cell_rise,cell_fall
  plant.py ... flip-sense --cell C --related R --pin P
  plant.py ... range-min-for-max --cell C --pin P [--entry rise_capacitance_range]
  plant.py ... function --cell C --pin P --to EXPR        (a ff group's attribute: --pin ff)
  plant.py ... corner --cells-from OTHER.lib             (every cell of OTHER, this header)
  plant.py ... set --cell C --entry KIND --value V --pin P [--related R] [--when W] [--i I --j J]
  plant.py ... fastest-state --sim SIM.json --cell C --pin P --related R [--when W]

KIND: a table (cell_rise, rise_transition, rise_power, rise_constraint...; in the timing or
internal_power group of pin P related to R, or of the constraint type given as --related
TYPE), a pin attribute (capacitance, rise_capacitance, max_capacitance...), a range, or
leakage_power / cell_leakage_power. The text outside the damage is kept byte for byte.
"""
import argparse
import json
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import liberty_reader  # noqa: E402
import ngspice_deck  # noqa: E402,F401  (puts flow/ on the path)
import entry  # noqa: E402


def matching_brace(text, open_at):
    depth = 0
    for k in range(open_at, len(text)):
        if text[k] == '{':
            depth += 1
        elif text[k] == '}':
            depth -= 1
            if depth == 0:
                return k
    raise ValueError('unbalanced braces')


def group_span(text, start, kind, name=None, stop=None, attr=None):
    """(start, index of the closing brace) of the first group `kind (name) {` in
    text[start:stop] whose body matches the regular expression attr (or any)."""
    stop = len(text) if stop is None else stop
    pattern = re.compile(r'\b%s\s*\(%s\)\s*\{' % (
        re.escape(kind), re.escape(name) if name is not None else '[^)]*'))
    for m in pattern.finditer(text, start, stop):
        close = matching_brace(text, m.end() - 1)
        if attr is None or re.search(attr, text[m.end():close]):
            return m.start(), close
    raise ValueError('no group %s (%s) found' % (kind, name or ''))


def cell_span(text, cell):
    return group_span(text, 0, 'cell', cell)


def holder_span(text, a):
    """The group that holds the entry: a pin's timing/internal_power group, a pin, or the cell."""
    c0, c1 = cell_span(text, a.cell)
    if a.pin is None:
        return c0, c1
    p0, p1 = group_span(text, c0, 'pin', a.pin, c1)
    if a.related is None:
        return p0, p1
    for kind in ('timing', 'internal_power'):
        try:
            related = r'related_pin : "%s";' % re.escape(a.related)
            if a.related.endswith('_rising'):  # a constraint, named by its timing_type
                related = r'timing_type : %s;' % re.escape(a.related)
            if a.when:
                related += r'[^{}]*when : "%s";' % re.escape(a.when)
            k0, k1 = group_span(text, p0, kind, '', p1, related)
            if re.search(r'\b%s\b' % re.escape(a.entry.split(',')[0]), text[k0:k1]):
                return k0, k1
        except ValueError:
            continue
    raise ValueError('no group of pin %s related to %s holds %s' % (a.pin, a.related, a.entry))


def map_numbers(segment, fn):
    return re.sub(r'-?\d+\.?\d*(?:[eE][-+]?\d+)?', lambda m: '%g' % fn(float(m.group(0))), segment)


def values_span(text, start, stop, kind):
    g0, g1 = group_span(text, start, kind, None, stop)
    m = re.search(r'values\s*\((.*?)\);', text[g0:g1], re.S)
    return g0 + m.start(1), g0 + m.end(1)


def attr_span(text, start, stop, name):
    m = re.compile(r'\b%s\s*(?::|\()\s*([^;]*?)\)?\s*;' % re.escape(name)).search(text, start, stop)
    if not m:
        raise ValueError('no %s' % name)
    return m.start(1), m.end(1)


TABLES = ('cell_rise', 'cell_fall', 'rise_transition', 'fall_transition', 'rise_power',
          'fall_power', 'rise_constraint', 'fall_constraint')


def entry_spans(text, a):
    if a.cell == '*':  # a pin attribute in every cell
        return [m.span(1) for m in re.finditer(r'\b%s : ([^;]*);' % re.escape(a.entry), text)]
    h0, h1 = holder_span(text, a)
    if a.entry == 'leakage_power':
        when = r'when : "%s";' % re.escape(a.when) if a.when else None
        return [attr_span(text, *group_span(text, h0, 'leakage_power', '', h1, when), 'value')]
    if a.entry in TABLES:
        return [values_span(text, h0, h1, a.entry)]
    return [attr_span(text, h0, h1, a.entry)]


def map_table_entry(seg, i, j, fn):
    """The table's entry (i, j) replaced by fn(its value), every other character kept."""
    row = list(re.finditer(r'"([^"]*)"', seg))[i]
    cols = row.group(1).split(',')
    cols[j] = (' ' if j else '') + '%g' % fn(float(cols[j]))
    return seg[:row.start(1)] + ','.join(cols) + seg[row.end(1):]


def set_table_entry(seg, i, j, value):
    return map_table_entry(seg, i, j, lambda _: value)


def replace(text, spans, fn):
    for s0, s1 in sorted(spans, reverse=True):
        text = text[:s0] + fn(text[s0:s1]) + text[s1:]
    return text


def damage(text, a):
    if a.how == 'scale':
        return replace(text, entry_spans(text, a), lambda seg: map_numbers(seg, lambda x: x * a.factor))
    if a.how == 'scale-entry':  # one entry of a table (issue 42)
        if a.entry not in TABLES:
            raise ValueError('scale-entry needs a table, not %s' % a.entry)
        return replace(text, entry_spans(text, a),
                       lambda seg: map_table_entry(seg, a.i, a.j, lambda x: x * a.factor))
    if a.how == 'set':
        if a.entry in TABLES:
            return replace(text, entry_spans(text, a), lambda seg: set_table_entry(seg, a.i, a.j, a.value))
        if a.entry.endswith('_range'):  # --j 0 the low end, 1 the high end
            return replace(text, entry_spans(text, a), lambda seg: ', '.join(
                '%g' % a.value if n == a.j else x.strip() for n, x in enumerate(seg.split(','))))
        return replace(text, entry_spans(text, a), lambda seg: '%g' % a.value)
    if a.how == 'swap':
        first, second = a.entry.split(',')
        h0, h1 = holder_span(text, a)
        s1, s2 = values_span(text, h0, h1, first), values_span(text, h0, h1, second)
        v1, v2 = text[s1[0]:s1[1]], text[s2[0]:s2[1]]
        (x0, x1, vx), (y0, y1, vy) = sorted([(s1[0], s1[1], v2), (s2[0], s2[1], v1)])
        return text[:x0] + vx + text[x1:y0] + vy + text[y1:]
    if a.how == 'flip-sense':
        s0, s1 = attr_span(text, *holder_span(text, a), 'timing_sense')
        other = {'positive_unate': 'negative_unate', 'negative_unate': 'positive_unate'}
        return text[:s0] + other[text[s0:s1]] + text[s1:]
    if a.how == 'range-min-for-max':
        def low_twice(seg):
            lo = seg.split(',')[0].strip()
            return '%s, %s' % (lo, lo)
        return replace(text, entry_spans(text, a), low_twice)
    if a.how == 'function':
        h0, h1 = cell_span(text, a.cell)
        if a.pin == 'ff':
            g0, g1 = group_span(text, h0, 'ff', None, h1)
            s0, s1 = attr_span(text, g0, g1, a.entry)
        else:
            p0, p1 = group_span(text, h0, 'pin', a.pin, h1)
            s0, s1 = attr_span(text, p0, p1, 'function')
        return text[:s0] + '"%s"' % a.to + text[s1:]
    if a.how == 'corner':
        with open(a.cells_from) as f:
            other = f.read()
        head = text[:cell_span(text, re.search(r'\bcell\s*\(([^)]*)\)', text).group(1))[0]]
        return head + other[cell_span(other, re.search(r'\bcell\s*\(([^)]*)\)', other).group(1))[0]:]
    raise ValueError('unknown damage %s' % a.how)


def fastest_state(text, a, sim):
    """Every simulated point of the arc of pin a.pin related to a.related (a.when) set to its
    fastest side state: that state's delay, transition and energy for each output edge (the
    landed tables of issue 40, where the first state in counting order was the fastest). sim:
    simulate.py's JSON of the cell's corner."""
    arcs = [s for s in sim['cells'][a.cell]['arcs']
            if (s['from'], s['to'], s['when']) == (a.related, a.pin, a.when or '')]
    if not arcs or len(arcs[0].get('sides', [])) < 2:
        raise ValueError('%s %s->%s: fewer than two side states simulated' % (a.cell, a.related, a.pin))
    best = {}
    for p in arcs[0]['points']:
        if p['j'] == 'max_capacitance':
            continue
        for e in p['edges']:
            key = (p['i'], p['j'], e['output'])
            if key not in best or e['delay'] < best[key]['delay']:
                best[key] = e
    for (i, j, out), e in sorted(best.items()):
        for kind, figure in (('cell_' + out, 'delay'), (out + '_transition', 'transition'),
                             (out + '_power', 'energy')):
            one = argparse.Namespace(**dict(vars(a), how='set', entry=kind, i=i, j=j, value=e[figure]))
            text = damage(text, one)
    return text


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument('--lib', required=True)
    ap.add_argument('--out', required=True)
    ap.add_argument('how', choices=['scale', 'scale-entry', 'set', 'swap', 'flip-sense', 'range-min-for-max',
                                    'function', 'corner', 'fastest-state'])
    ap.add_argument('--cell')
    ap.add_argument('--entry', default='')
    ap.add_argument('--pin')
    ap.add_argument('--related')
    ap.add_argument('--when')
    ap.add_argument('--factor', type=float)
    ap.add_argument('--value', type=float)
    ap.add_argument('--i', type=int, default=0)
    ap.add_argument('--j', type=int, default=0)
    ap.add_argument('--to')
    ap.add_argument('--cells-from')
    ap.add_argument('--sim', help="fastest-state: simulate.py's JSON")
    a = ap.parse_args(argv)
    entry.check(files=[('Liberty', a.lib), ('Liberty', a.cells_from), ('simulation', a.sim)],
                outputs=[a.out])
    with open(a.lib) as f:
        text = f.read()
    if a.how == 'fastest-state':
        if not a.sim:
            ap.error('fastest-state needs --sim')
        with open(a.sim) as f:
            out = fastest_state(text, a, json.load(f))
    else:
        out = damage(text, a)
    if out == text:
        raise ValueError('the damage changed nothing')
    liberty_reader.parse(out)  # still a Liberty file
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    with open(a.out, 'w') as f:
        f.write(out)
    print('planted %s in %s -> %s' % (a.how, a.cell or a.cells_from, a.out))
    return 0


if __name__ == '__main__':
    entry.run(main)
