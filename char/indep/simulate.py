#!/usr/bin/env python3
"""Simulate what a Liberty file claims, with the independent check's own benches.

  simulate.py --lib LIB --corner tt --pex-dir build/pex --out SIM.json [--cells a,b]
              [--jobs N] [--work DIR]

For every cell of the library (or of --cells) on its extracted netlist
PEX_DIR/<cell>/ctx_<cell>.pex.spice (subckt ctx_<cell>, the cell between two taps):
- combinational cells: every input vector's operating point (leakage, output levels) and
  every arc at every point of its table plus max_capacitance (arc_bench), in every side state
  that sensitises it (plan.sensitising_states; judge.py holds the table to the slowest);
- flip-flops (a cell with an ff group): flop_bench (function, clk->Q, clear, constraint
  brackets around the committed values, leakage states);
- cells without inputs: one operating point.
The points and windows come from the Liberty given here (the committed one); judge.py then
compares any Liberty, the committed one or a damaged copy, with these figures.
"""
import argparse
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import arc_bench  # noqa: E402
import cell_view  # noqa: E402
import flop_bench  # noqa: E402
import liberty_reader  # noqa: E402
import ngspice_deck as nd  # noqa: E402
import plan  # noqa: E402
import state_bench  # noqa: E402
import entry  # noqa: E402  (flow/, on the path through ngspice_deck)


def cell_netlist(view, pex_dir):
    netlist = os.path.abspath(os.path.join(pex_dir, view['name'], 'ctx_%s.pex.spice' % view['name']))
    entry.need_file('extracted netlist', netlist)
    subckt = 'ctx_' + view['name']
    return dict(view, netlist=netlist, subckt=subckt, ports=nd.subckt_ports(netlist, subckt))


def arc_jobs(cell, a, arc, corner, thr, work):
    """One job per side state and input transition (a deck with every load): (key, callable);
    each simulated point names its side state."""
    sides = plan.sensitising_states(cell, arc)
    idx1 = arc['tables']['cell_rise'][0]
    jobs = []
    for v, side in enumerate(sides):
        for i, loads in plan.points_by_slew(arc['tables']['cell_rise'],
                                            cell['pins'][arc['to']].get('max_capacitance')):
            settle = max(plan.settle_hint(arc, i, j, c) for j, c in loads)
            name = '%s_a%d_v%d_s%d' % (cell['name'], a, v, i)

            def run(i=i, loads=loads, settle=settle, name=name, side=side):
                rows = arc_bench.simulate(cell, arc, side, idx1[i], [c for _, c in loads], settle,
                                          corner, thr, os.path.join(work, name), name)
                return [dict(row, i=i, j=j, slew=idx1[i], side=side)
                        for (j, _), row in zip(loads, rows)]
            jobs.append((('arc', a), run))
    return sides, jobs


def plan_cell(cell, corner, thr, work):
    """(result skeleton, [(key, callable)]) for one cell."""
    if cell['ff'] is not None:
        return flop_bench.plan_cell(cell, corner, thr, os.path.join(work, cell['name']))
    result = {'kind': 'combinational', 'arcs': [], 'states': None}
    states = plan.vectors(cell['inputs'])
    jobs = [(('states',), lambda: state_bench.simulate(
        cell, states, corner, os.path.join(work, cell['name'] + '_op'), cell['name'] + '_op'))]
    for a, arc in enumerate(cell['arcs']):
        sides, more = arc_jobs(cell, a, arc, corner, thr, work)
        result['arcs'].append({'from': arc['from'], 'to': arc['to'], 'when': arc['when'],
                               'sides': sides, 'points': []})
        jobs += more
    return result, jobs


def store(result, key, value):
    if key[0] == 'states':
        result['states'] = value
    elif key[0] == 'arc':
        result['arcs'][key[1]]['points'] += value
    else:
        flop_bench.store(result, key, value)


def add_energies(result):
    """Each edge's internal energy, now that every state's static power is known."""
    leak = {frozenset(st['inputs'].items()): st['leakage_pW'] for st in result['states']}
    for arc in result['arcs']:
        for point in arc['points']:
            for edge in point['edges']:
                edge['energy'] = arc_bench.energy(edge, lambda st: leak[frozenset(st.items())])


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument('--lib', required=True)
    ap.add_argument('--corner', required=True, choices=sorted(nd.CORNERS))
    ap.add_argument('--pex-dir', required=True)
    ap.add_argument('--out', required=True)
    ap.add_argument('--cells', default='')
    ap.add_argument('--jobs', type=int, default=os.cpu_count())
    ap.add_argument('--work', default=None)
    a = ap.parse_args(argv)
    work = os.path.abspath(a.work or os.path.join('build', 'indep', 'work', a.corner))
    entry.check(kit=True, files=[('Liberty', a.lib)], dirs=[('extraction folder', a.pex_dir)],
                outputs=[a.out], scratch=[work])
    lib = liberty_reader.read(a.lib)
    thr = cell_view.header(lib)
    views = {c.name: cell_view.view(c) for c in lib.all('cell')}
    wanted = [c for c in a.cells.split(',') if c] or sorted(views)
    unknown = [c for c in wanted if c not in views]
    if unknown:
        raise ValueError('cell(s) %s not in %s' % (', '.join(unknown), a.lib))
    results, jobs = {}, []
    for name in wanted:
        cell = cell_netlist(views[name], a.pex_dir)
        results[name], more = plan_cell(cell, a.corner, thr, work)
        jobs += [(name, key, fn) for key, fn in more]
    with ThreadPoolExecutor(max_workers=max(1, a.jobs)) as pool:
        futures = [(name, key, pool.submit(fn)) for name, key, fn in jobs]
        for name, key, fut in futures:
            store(results[name], key, fut.result())
    for result in results.values():
        add_energies(result)
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    with open(a.out, 'w') as f:
        json.dump({'corner': a.corner, 'lib': os.path.basename(a.lib), 'cells': results}, f,
                  indent=1, sort_keys=True)
    print('simulated %d cells, %d decks, at %s -> %s' % (len(wanted), len(jobs), a.corner, a.out))
    return 0


if __name__ == '__main__':
    entry.run(main)
