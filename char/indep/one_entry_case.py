#!/usr/bin/env python3
"""Issue 42's case: one table entry damaged in a copy of each committed Liberty file must fail
the independent check on that entry.

  one_entry_case.py --case damages.csv --sim-dir build/indep --lib-dir lib --work DIR

A row of the case: cell, pin, related pin, `when` (or empty), table (cell_rise...), row and
column counted from 1, the input transition and load the README names there (checked against
each file's table), and the factor. For each row and each corner (tt, ss, ff: the file of
--lib-dir whose header holds that corner's voltage and temperature) the runner writes a copy
with that one entry multiplied (plant.py's scale-entry; the copy must differ from the file in
that row of that table alone) and judges it against simulate.py's JSON of the corner
(judge.judge_library, that cell only). A copy is caught when the judge fails it, and only on
the damaged entry compared with a simulated value. Exit 1 when a copy is missed.
"""
import argparse
import difflib
import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import case_csv  # noqa: E402
import cell_view  # noqa: E402
import judge  # noqa: E402
import liberty_reader  # noqa: E402
import ngspice_deck as nd  # noqa: E402
import plant  # noqa: E402
import entry  # noqa: E402  (flow/, on the path through ngspice_deck)

COLUMNS = ('cell', 'pin', 'related', 'when', 'entry', 'row', 'column', 'input_transition_ns',
           'load_pf', 'factor')


def read_case(path):
    rows = case_csv.read(path, COLUMNS)
    for r in rows:
        if r['entry'] not in plant.TABLES or int(r['row']) < 1 or int(r['column']) < 1:
            raise ValueError('%s: %s %s (%s, %s) is no table entry' % (
                path, r['cell'], r['entry'], r['row'], r['column']))
    return rows


def library_of(lib_dir, corner):
    """(path, text) of the one Liberty file in lib_dir whose header is this corner's."""
    _, vdd, temp = nd.CORNERS[corner]
    found = []
    for name in sorted(os.listdir(lib_dir)):
        if name.endswith('.lib'):
            path = os.path.join(lib_dir, name)
            with open(path) as f:
                text = f.read()
            lib = liberty_reader.parse(text)
            if lib.number('nom_voltage') == vdd and lib.number('nom_temperature') == temp:
                found.append((path, text))
    if len(found) != 1:
        raise ValueError('%s: %d Liberty files of corner %s' % (lib_dir, len(found), corner))
    return found[0]


def arc_of(view, r):
    arcs = [a for a in view['arcs'] if (a['from'], a['to'], a['when']) ==
            (r['related'], r['pin'], r['when'])]
    if len(arcs) != 1 or r['entry'] not in arcs[0]['tables']:
        raise ValueError('%s: no single arc %s->%s%s with %s' % (
            r['cell'], r['related'], r['pin'], (' when ' + r['when']) if r['when'] else '', r['entry']))
    return arcs[0]


def damaged_copy(text, r):
    """The copy's text and the judge's name of the damaged entry (its failure line's start)."""
    i, j = int(r['row']) - 1, int(r['column']) - 1
    view = next(cell_view.view(c) for c in liberty_reader.parse(text).all('cell')
                if c.name == r['cell'])
    arc = arc_of(view, r)
    idx1, idx2, _ = arc['tables'][r['entry']]
    if (idx1[i], idx2[j]) != (float(r['input_transition_ns']), float(r['load_pf'])):
        raise ValueError('%s %s (%s, %s): the table holds (%g ns, %g pF), the case %s ns, %s pF' % (
            r['cell'], r['entry'], r['row'], r['column'], idx1[i], idx2[j],
            r['input_transition_ns'], r['load_pf']))
    a = argparse.Namespace(how='scale-entry', cell=r['cell'], pin=r['pin'], related=r['related'],
                           when=r['when'] or None, entry=r['entry'], i=i, j=j,
                           factor=float(r['factor']))
    out = plant.damage(text, a)
    changed = [ln for ln in difflib.ndiff(text.splitlines(), out.splitlines()) if ln[:1] in '+-']
    if len(changed) != 2:
        raise ValueError('%s %s: the copy differs in %d lines, not one' % (
            r['cell'], r['entry'], len(changed) // 2))
    where = 'FAIL %s %s: ' % (r['entry'], judge.point_name(judge.arc_name(r['cell'], arc),
                                                          idx1[i], idx2[j]))
    return out, where


def verdict(failures, where):
    """(caught, why): caught when every failure is the damaged entry against a simulated value."""
    if not failures:
        return False, 'the judge passes the copy'
    other = [f for f in failures if not (f.startswith(where) and ', simulated ' in f)]
    if other:
        return False, 'the judge fails it elsewhere: %s' % '; '.join(other[:3])
    return True, failures[0]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument('--case', required=True)
    ap.add_argument('--sim-dir', required=True)
    ap.add_argument('--lib-dir', required=True)
    ap.add_argument('--work', required=True)
    a = ap.parse_args(argv)
    entry.check(files=[('case', a.case)], dirs=[('simulation folder', a.sim_dir),
                                                ('Liberty folder', a.lib_dir)], outputs=[a.work])
    rows = read_case(a.case)
    os.makedirs(a.work, exist_ok=True)
    missed = copies = 0
    for corner in sorted(nd.CORNERS):
        path, text = library_of(a.lib_dir, corner)
        sim_path = os.path.join(a.sim_dir, corner + '.json')
        entry.need_file('simulation', sim_path)
        with open(sim_path) as f:
            sim = json.load(f)
        for n, r in enumerate(rows, 1):
            out, where = damaged_copy(text, r)
            copy_path = os.path.join(a.work, '%s_%d.lib' % (corner, n))
            with open(copy_path, 'w') as f:
                f.write(out)
            v = judge.judge_library(liberty_reader.parse(out), sim, corner, [r['cell']])
            caught, why = verdict(v.failures, where)
            copies += 1
            missed += not caught
            print('%s %s damage %d (%s): %s' % ('caught' if caught else 'MISSED', corner, n,
                                               where[5:-2], why))
    print('%d damaged copies, %d missed' % (copies, missed))
    return 1 if missed else 0


if __name__ == '__main__':
    entry.run(main)
