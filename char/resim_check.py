#!/usr/bin/env python3
"""Re-simulate one arc of a cell at a mid-table point and compare with its Liberty tables.

  resim_check.py --lib LIB --cell C --netlist N [--subckt S] --corner tt
                 [--arc 0] [--i 3 --j 3] [--tol 0.10] [--work DIR]

Everything about the cell (pins, function, arcs, pg pins, thresholds, index values) is read
from the Liberty file; the bench is the one characterize.py uses (ports connected by name).
Entry (i, j) is 0-based: the default 3,3 is entry 4,4 of a 7x7 table.  Every side state
that sensitises the arc is simulated and the largest of each figure kept.  cell_rise,
cell_fall, rise_transition and fall_transition must each be within --tol (relative,
(sim - table) / table) of the table.  Exit 0 pass, 1 fail.
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common as C  # noqa: E402
import characterize as CH  # noqa: E402
import liberty_parse as lp  # noqa: E402

# The re-simulation gate: every checked quantity within 10 % of its table entry.
TOL = 0.10

KIND = {'primary_power': 'power', 'primary_ground': 'ground', 'nwell': 'nwell', 'pwell': 'pwell'}


def cell_from_liberty(lib, cellname):
    cell = lib.one('cell', cellname)
    if cell is None:
        raise SystemExit('cell %s not in %s' % (cellname, lib.name))
    spec = {'cell': cellname, 'inputs': [], 'outputs': {}, 'arcs': [], 'supplies': {}}
    tables = []
    for pg in cell.sub('pg_pin'):
        spec['supplies'][pg.name] = KIND[pg.attrs['pg_type'].strip('"')]
    for pin in cell.sub('pin'):
        d = pin.attrs.get('direction', '').strip('"')
        if d == 'input':
            spec['inputs'].append(pin.name)
        elif d == 'output':
            spec['outputs'][pin.name] = pin.attrs['function'].strip('"')
            for t in pin.sub('timing'):
                arc = {'from': t.attrs['related_pin'].strip('"'), 'to': pin.name,
                       'sense': t.attrs['timing_sense'].strip('"')}
                if 'when' in t.attrs:
                    arc['when'] = t.attrs['when'].strip('"')
                spec['arcs'].append(arc)
                tables.append({k: lp.table(t.one(k)) for k in
                               ('cell_rise', 'cell_fall', 'rise_transition', 'fall_transition')})
    return spec, tables


def relative(sim, ref):
    return (sim - ref) / ref


def compare(sim, tables, i, j, tol):
    """Print each simulated value beside table entry (i, j); True when every value (delays
    and transitions alike) is within tol (relative)."""
    ok = True
    for k, v in sim.items():
        ref = tables[k][2][i][j]
        rel = relative(v, ref)
        bad = abs(rel) > tol
        ok &= not bad
        print('  %-16s table %.6g  sim %.6g  diff %+.2f%%%s' % (
            k, ref, v, 100 * rel, ('  FAIL (> %g%%)' % (100 * tol)) if bad else ''))
    return ok


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument('--lib', required=True)
    ap.add_argument('--cell', required=True)
    ap.add_argument('--netlist', required=True)
    ap.add_argument('--subckt')
    ap.add_argument('--corner', required=True, choices=sorted(C.CORNERS))
    ap.add_argument('--arc', type=int, default=0)
    ap.add_argument('--i', type=int, default=3)
    ap.add_argument('--j', type=int, default=3)
    ap.add_argument('--tol', type=float, default=TOL)
    ap.add_argument('--work', default=None)
    a = ap.parse_args(argv)
    C.entry.check(kit=True, files=[('Liberty', a.lib), ('netlist', a.netlist)], scratch=[a.work])
    lib = lp.parse_file(a.lib)
    hdr = {k: lp.fnum(lib.attrs[k]) for k in C._HDR_KEYS}
    vdd = lp.fnum(lib.attrs['nom_voltage'])
    if abs(vdd - C.CORNERS[a.corner]['vdd']) > 1e-9:
        raise SystemExit('library nom_voltage %g does not match corner %s' % (vdd, a.corner))
    spec, tables = cell_from_liberty(lib, a.cell)
    if a.arc >= len(spec['arcs']):
        raise SystemExit('cell %s has %d arcs' % (a.cell, len(spec['arcs'])))
    arc = spec['arcs'][a.arc]
    tab = tables[a.arc]
    idx1, idx2, _ = tab['cell_rise']
    slew, load = idx1[a.i], idx2[a.j]

    name, ports = C.read_subckt_ports(a.netlist, a.subckt or a.cell)
    work = os.path.abspath(a.work or os.path.join('build', 'char', 'resim', a.corner, a.cell))
    ctx = dict(spec=spec, cell=a.cell, netlist=os.path.abspath(a.netlist), subckt=name,
               ports=ports, corner=a.corner, vdd=vdd, hdr=hdr, work=work)
    sides, hi = CH.sensitizing_states(spec, arc)
    per_state = []
    for v, side in enumerate(sides):
        _, rows = CH.run_timing_job(ctx, a.arc, arc, side, hi, a.i, slew, [load], v)
        sim = {}
        for e in rows[0]:
            o = 'rise' if e['out_rise'] else 'fall'
            sim['cell_' + o] = [[e['delay']]]
            sim[o + '_transition'] = [[e['transition']]]
        per_state.append(sim)
    sim = {k: t[0][0] for k, t in CH.slowest(per_state).items()}
    print('resim %s %s->%s (%s) at %s, input transition %g ns, load %g pF, the slowest of side '
          'states %s' % (a.cell, arc['from'], arc['to'], arc['sense'], a.corner, slew, load,
                         sides))
    keys = ('cell_rise', 'cell_fall', 'rise_transition', 'fall_transition')
    ok = compare({k: sim[k] for k in keys}, tab, a.i, a.j, a.tol)
    print('PASS' if ok else 'FAIL')
    return 0 if ok else 1


if __name__ == '__main__':
    C.entry.run(main)
