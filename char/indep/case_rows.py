#!/usr/bin/env python3
"""Hold every row of a case table of Liberty entries (issue 28's entries.csv) with the
independent check's simulation.

  case_rows.py --case entries.csv --sim-dir build/indep --lib-dir lib

A row: cell, arc (FROM->TO), when, entry, input transition, load, library (typ/slow/fast),
the Liberty value of the landed tree, the reviewers' independent value, unit, tolerance. For a
table or leakage row, our simulated value must be within the tolerance of the reviewers' (the
two benches agree) and the committed Liberty's value within the tolerance of ours. A
max_capacitance row ('<= LIMIT'): at the committed max_capacitance both the Liberty's table
(interpolated in load) and our simulation give an output transition within LIMIT.
Exit 1 if any row fails.
"""
import argparse
import csv
import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cell_view  # noqa: E402
import liberty_reader  # noqa: E402
import worst_state  # noqa: E402
import ngspice_deck  # noqa: E402,F401  (puts flow/ on the path)
import entry  # noqa: E402

CORNER = {'typ': ('tt', 'yabis_typ_1p20V_25C.lib'), 'slow': ('ss', 'yabis_slow_1p08V_125C.lib'),
          'fast': ('ff', 'yabis_fast_1p32V_m40C.lib')}


def interpolate(xs, ys, x):
    for k in range(1, len(xs)):
        if x <= xs[k] or k == len(xs) - 1:
            return ys[k - 1] + (ys[k] - ys[k - 1]) * (x - xs[k - 1]) / (xs[k] - xs[k - 1])


def simulated_point(sim_cell, arc_from, to, when, slew, load):
    for arc in sim_cell['arcs']:
        if (arc['from'], arc['to'], arc['when']) == (arc_from, to, when):
            for p in worst_state.points(arc):
                if abs(p['slew'] - slew) < 1e-9 and abs(p['load'] - load) < 1e-9:
                    return arc, p
    return None, None


def lib_arc(view, arc_from, to, when):
    for arc in view['arcs']:
        if (arc['from'], arc['to'], arc['when']) == (arc_from, to, when):
            return arc
    raise ValueError('%s has no arc %s->%s when "%s"' % (view['name'], arc_from, to, when))


def table_row(row, view, sim_cell):
    arc_from, to = row['arc'].split('->')
    slew, load = float(row['slew']), float(row['load'])
    arc = lib_arc(view, arc_from, to, row['when'])
    idx1, idx2, values = arc['tables'][row['entry']]
    lib_value = values[idx1.index(slew)][idx2.index(load)]
    _, point = simulated_point(sim_cell, arc_from, to, row['when'], slew, load)
    if point is None:
        return None, lib_value
    out = 'rise' if 'rise' in row['entry'] else 'fall'
    figure = 'delay' if row['entry'].startswith('cell_') else 'transition'
    return [e[figure] for e in point['edges'] if e['output'] == out][0], lib_value


def leakage_row(view, sim_cell):
    states = sim_cell['states']
    return sum(s['leakage_pW'] for s in states) / len(states), view['cell_leakage_power']


def max_cap_row(row, view, sim_cell):
    limit = float(row['independent_value'].replace('<=', ''))
    pin = row['arc'].split('->')[1]
    cap = view['pins'][pin]['max_capacitance']
    worst_table = 0.0
    for arc in view['arcs']:
        if arc['to'] != pin:
            continue
        for kind in ('rise_transition', 'fall_transition'):
            idx1, idx2, values = arc['tables'][kind]
            worst_table = max(worst_table, interpolate(idx2, values[idx1.index(float(row['slew']))], cap))
    probes = [e['transition'] for arc in sim_cell['arcs'] if arc['to'] == pin
              for p in worst_state.points(arc)
              if p['j'] == 'max_capacitance' and abs(p['load'] - cap) < 1e-12 for e in p['edges']]
    ok = worst_table <= limit and probes and max(probes) <= limit
    return ok, 'max_capacitance %g pF: table %.4g ns, simulated %s ns, limit %g ns' % (
        cap, worst_table, '%.4g' % max(probes) if probes else 'none', limit)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument('--case', required=True)
    ap.add_argument('--sim-dir', required=True)
    ap.add_argument('--lib-dir', required=True)
    a = ap.parse_args(argv)
    entry.check(files=[('case', a.case)], dirs=[('simulation folder', a.sim_dir), ('Liberty folder', a.lib_dir)])
    with open(a.case) as f:
        lines = [ln for ln in f if ln.strip() and not ln.startswith('#')]
    names = ['cell', 'arc', 'when', 'entry', 'slew', 'load', 'library', 'liberty_value',
             'independent_value', 'unit', 'tolerance']
    failed = rows = 0
    cache = {}
    for row in csv.DictReader(lines, fieldnames=names):
        corner, lib_name = CORNER[row['library']]
        if corner not in cache:
            lib = liberty_reader.read(os.path.join(a.lib_dir, lib_name))
            entry.need_file('simulation', os.path.join(a.sim_dir, corner + '.json'))
            with open(os.path.join(a.sim_dir, corner + '.json')) as f:
                cache[corner] = ({c.name: cell_view.view(c) for c in lib.all('cell')}, json.load(f))
        views, sim = cache[corner]
        view, sim_cell = views[row['cell']], sim['cells'][row['cell']]
        where = '%s %s %s %s (%s, %s) %s' % (row['cell'], row['arc'], row['when'], row['entry'],
                                             row['slew'], row['load'], row['library'])
        if row['entry'].startswith('transition at max_capacitance'):
            ok, text = max_cap_row(row, view, sim_cell)
        else:
            tol = float(row['tolerance'].rstrip('% ')) / 100.0
            if row['entry'] == 'cell_leakage_power':
                ours, lib_value = leakage_row(view, sim_cell)
            else:
                ours, lib_value = table_row(row, view, sim_cell)
            theirs = float(row['independent_value'])
            if ours is None:
                ok, text = False, 'not simulated by the independent check'
            else:
                agree = abs(ours - theirs) <= tol * abs(theirs)
                holds = abs(lib_value - ours) <= tol * abs(ours)
                ok = agree and holds
                text = 'theirs %.5g, ours %.5g (%s), Liberty %.5g (%s), tolerance %s' % (
                    theirs, ours, 'agree' if agree else 'DISAGREE', lib_value,
                    'holds' if holds else 'OFF', row['tolerance'])
        failed += not ok
        rows += 1
        print('%s %s: %s' % ('PASS' if ok else 'FAIL', where, text))
    print('%d rows, %d failed' % (rows, failed))
    return 1 if failed else 0


if __name__ == '__main__':
    entry.run(main)
