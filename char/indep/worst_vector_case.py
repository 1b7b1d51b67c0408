#!/usr/bin/env python3
"""Hold every row of issue 40's case (vectors.csv): an arc without `when` sensitised by several
states of the other inputs must carry the slowest.

  worst_vector_case.py --case vectors.csv --sim-dir build/indep --lib-dir lib [--limit-cases]

A row: cell (`<cell>@ss` at the slow corner, else typical), arc FROM->TO, edge (cell_rise or
cell_fall), input transition (ns), load (pF), side state ('A1=0 A2=1'), the reviewers' simulated
delay and the landed Liberty's value. Two gates a row:
- agree: the independent check's own simulation of that state at that point (simulate.py's
  JSON in --sim-dir) within AGREE of the reviewers' value: both benches ran the same state;
- holds: the committed Liberty's arc without `when` at that point at least the reviewers'
  value less the check's delay tolerance (tolerances.TIMING): a timing tool uses the arc in
  every state, so it may not lie below the slowest.
--limit-cases: each gate of each row at its limit (must pass) and just past it (must fail on
that gate alone), both ways for agree, downwards for holds. Exit 1 on any failure.
"""
import argparse
import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import case_csv  # noqa: E402
import cell_view  # noqa: E402
import liberty_reader  # noqa: E402
import tolerances as T  # noqa: E402
import worst_state  # noqa: E402
import ngspice_deck  # noqa: E402,F401  (puts flow/ on the path)
import entry  # noqa: E402

# The two benches on this case agree within 1.2 % (yb_mux2_1 A0->X at the fastest input); the
# nearest two states of one row's point differ by 3.1 % (yb_mux2_1 A0->X at 2.5074 ns, 0.3 pF),
# so a simulation of the wrong state falls outside.
AGREE = 0.02
FRACTION = {'limit': 0.99, 'past': 1.01}
LIBRARY = {'tt': 'yabis_typ_1p20V_25C.lib', 'ss': 'yabis_slow_1p08V_125C.lib'}
COLUMNS = ('cell', 'arc', 'edge', 'input_transition_ns', 'load_pf', 'side', 'simulated_ns',
           'liberty_ns')


def read_case(path):
    """The rows as dicts with their numbers, corner and side state parsed."""
    rows = []
    for r in case_csv.read(path, COLUMNS):
        cell, _, corner = r['cell'].partition('@')
        side = {}
        for pair in r['side'].split():
            pin, _, level = pair.partition('=')
            if level not in ('0', '1'):
                raise ValueError('%s: side %r is not PIN=0|1 ...' % (path, r['side']))
            side[pin] = int(level)
        if r['edge'] not in ('cell_rise', 'cell_fall') or (corner or 'tt') not in LIBRARY:
            raise ValueError('%s: row %s: edge %s, corner %s' % (path, r['cell'], r['edge'], corner))
        rows.append(dict(r, cell=cell, corner=corner or 'tt', side=side, side_text=r['side'],
                         slew=float(r['input_transition_ns']), load=float(r['load_pf']),
                         theirs=float(r['simulated_ns'])))
    if not rows:
        raise ValueError('%s: no rows' % path)
    return rows


def ours(row, sim_cell):
    """Our simulated delay of the row's state at its point, or None."""
    frm, to = row['arc'].split('->')
    out = row['edge'].split('_')[1]
    for arc in sim_cell['arcs']:
        if (arc['from'], arc['to'], arc['when']) != (frm, to, ''):
            continue
        for p in worst_state.state_points(arc, row['side']):
            if (p['j'] != 'max_capacitance' and abs(p['slew'] - row['slew']) < 1e-9
                    and abs(p['load'] - row['load']) < 1e-12):
                return [e['delay'] for e in p['edges'] if e['output'] == out][0]
    return None


def liberty_value(row, view):
    frm, to = row['arc'].split('->')
    arcs = [a for a in view['arcs'] if (a['from'], a['to'], a['when']) == (frm, to, '')]
    if not arcs:
        raise ValueError('%s has no arc %s->%s without when' % (view['name'], frm, to))
    idx1, idx2, values = arcs[0]['tables'][row['edge']]
    return values[idx1.index(row['slew'])][idx2.index(row['load'])]


def verdict(theirs, mine, lib):
    """(failed gates, text) of one row."""
    failed = []
    if mine is None or abs(mine - theirs) > AGREE * theirs:
        failed.append('agree')
    if lib < theirs * (1.0 - T.TIMING):
        failed.append('holds')
    return failed, 'theirs %.5g ns, ours %s, Liberty %.5g ns (%+.1f %% of theirs)' % (
        theirs, 'not simulated' if mine is None else '%.5g ns' % mine, lib,
        100.0 * (lib / theirs - 1.0))


def limit_cases(theirs):
    """Failure lines: each gate at its limit passes, just past it fails on that gate alone."""
    fails = []
    for at, frac in FRACTION.items():
        for gate, sign, mine, lib in (('agree', 1, theirs * (1 + frac * AGREE), theirs),
                                      ('agree', -1, theirs * (1 - frac * AGREE), theirs),
                                      ('holds', -1, theirs, theirs * (1 - frac * T.TIMING))):
            got = verdict(theirs, mine, lib)[0]
            if got != ([] if at == 'limit' else [gate]):
                fails.append('%s %+d %s: %s' % (gate, sign, at, got or 'passed'))
    return fails


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument('--case', required=True)
    ap.add_argument('--sim-dir', required=True)
    ap.add_argument('--lib-dir', required=True)
    ap.add_argument('--limit-cases', action='store_true')
    a = ap.parse_args(argv)
    entry.check(files=[('case', a.case)], dirs=[('simulation folder', a.sim_dir),
                                                ('Liberty folder', a.lib_dir)])
    rows = read_case(a.case)
    cache, failed = {}, 0
    for row in rows:
        corner = row['corner']
        if corner not in cache:
            lib = liberty_reader.read(os.path.join(a.lib_dir, LIBRARY[corner]))
            sim_path = os.path.join(a.sim_dir, corner + '.json')
            entry.need_file('simulation', sim_path)
            with open(sim_path) as f:
                cache[corner] = ({c.name: cell_view.view(c) for c in lib.all('cell')}, json.load(f))
        views, sim = cache[corner]
        mine = ours(row, sim['cells'][row['cell']])
        lib = liberty_value(row, views[row['cell']])
        where = '%s@%s %s %s (%g ns, %g pF) %s' % (row['cell'], corner, row['arc'], row['edge'],
                                                   row['slew'], row['load'], row['side_text'])
        if a.limit_cases:
            fails = limit_cases(row['theirs'])
            text = '; '.join(fails) or 'every gate passes at its limit and fails past it'
        else:
            fails, text = verdict(row['theirs'], mine, lib)
            text = ('%s: %s' % (', '.join(fails), text)) if fails else text
        failed += bool(fails)
        print('%s %s: %s' % ('FAIL' if fails else 'PASS', where, text))
    print('%d rows, %d failed' % (len(rows), failed))
    return 1 if failed else 0


if __name__ == '__main__':
    entry.run(main)
