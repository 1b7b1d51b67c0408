#!/usr/bin/env python3
"""One entry of a Liberty file moved to the independent check's limit, or just past it.

  limit_case.py --lib LIB --sim SIM.json --corner tt --cell C --entry KIND [--pin P]
                [--related R] [--when W] [--sense rise|fall] [--i I --j J] [--end low|high]
                --side +|- --at limit|past --work DIR

The entry is set to the simulated value moved by 99 % (limit) or 101 % (past) of the allowed
difference (tolerances.py, flop_bench.BRACKET_NS for a constraint) in the direction of --side;
a range end 0.1 % inside or outside the place where the simulated extreme sits at the range's
allowance; max_capacitance to the simulated load (limit) or 0.1 % above it (past). judge.py then runs on that cell: at the
limit it must pass, past it it must fail on that entry type alone. Exit 0 when it does.
"""
import argparse
import json
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import boolexpr  # noqa: E402
import cell_view  # noqa: E402
import flop_bench  # noqa: E402
import judge  # noqa: E402
import liberty_reader  # noqa: E402
import plant  # noqa: E402
import tolerances as T  # noqa: E402
import worst_state  # noqa: E402
import entry  # noqa: E402  (flow/, on the path through ngspice_deck)

FRACTION = {'limit': 0.99, 'past': 1.01}
# a range end or max_capacitance: 0.1 % inside or outside
EDGE = 0.001


def simulated(a, view, sim_cell):
    """(simulated value, allowed difference) of the entry."""
    if a.entry in plant.TABLES and 'constraint' not in a.entry:
        arc = [s for s in sim_cell['arcs'] if s['from'] == a.related and s['to'] == a.pin][0]
        point = [p for p in worst_state.points(arc) if p['i'] == a.i and p['j'] == a.j][0]
        out = 'rise' if 'rise' in a.entry else 'fall'
        edge = [e for e in point['edges'] if e['output'] == out][0]
        if a.entry.endswith('_power'):
            return edge['energy'], T.POWER * abs(edge['energy']) + T.POWER_FLOOR_PJ
        value = edge['delay' if a.entry.startswith('cell_') else 'transition']
        return value, T.TIMING * abs(value)
    if 'constraint' in a.entry:
        rec = [r for r in sim_cell['constraints'] if r['type'] == a.related and r['pin'] == a.pin
               and r['sense'] == a.entry.split('_')[0] and (r['i'], r['j']) == (a.i, a.j)][0]
        return rec['value'], flop_bench.BRACKET_NS
    if a.entry in ('capacitance', 'rise_capacitance', 'fall_capacitance'):
        caps = judge.simulated_caps(view, sim_cell)[a.pin]
        values = caps['rise'] + caps['fall'] if a.entry == 'capacitance' else caps[a.entry.split('_')[0]]
        mean = sum(values) / len(values)
        return mean, T.CAPACITANCE * mean
    if a.entry.endswith('_range'):
        values = judge.simulated_caps(view, sim_cell)[a.pin][a.entry.split('_')[0]]
        return (min(values), max(values)), None
    if a.entry == 'leakage_power':
        st = [s for s in sim_cell['states'] if boolexpr.evaluate(a.when, s['inputs'])][0]
        return st['leakage_pW'], T.LEAKAGE * abs(st['leakage_pW']) + T.LEAKAGE_FLOOR_PW
    if a.entry == 'max_capacitance':
        return [p['load'] for s in sim_cell['arcs'] if s['to'] == a.pin for p in s['points']
                if p['j'] == 'max_capacitance'][0], None
    raise ValueError('no limit case for %s' % a.entry)


def target(a, value, allowed):
    """The entry's new value. A range end and max_capacitance have one side each: the range
    end that would leave a simulated value outside, the load above the simulated one."""
    step = {'limit': -EDGE, 'past': EDGE}[a.at]
    if a.entry.endswith('_range'):
        low, high = value
        if a.end == 'high':   # the largest simulated value sits at high * (1 + RANGE)
            return high / (1 + T.RANGE) * (1 - step)
        return low / (1 - T.RANGE) * (1 + step)
    if a.entry == 'max_capacitance':
        return value * (1 + max(step, 0.0))
    sign = 1 if a.side == '+' else -1
    return value + sign * FRACTION[a.at] * allowed


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    for name in ('--lib', '--sim', '--corner', '--cell', '--entry', '--work'):
        ap.add_argument(name, required=True)
    for name in ('--pin', '--related', '--when'):
        ap.add_argument(name)
    ap.add_argument('--i', type=int, default=0)
    ap.add_argument('--j', type=int, default=0)
    ap.add_argument('--end', choices=['low', 'high'], default='high')
    ap.add_argument('--side', choices=['+', '-'], required=True)
    ap.add_argument('--at', choices=sorted(FRACTION), required=True)
    a = ap.parse_args(argv)
    out = os.path.join(a.work, 'case.lib')
    entry.check(files=[('Liberty', a.lib), ('simulation', a.sim)], scratch=[a.work])
    with open(a.sim) as f:
        sim = json.load(f)
    cell = liberty_reader.read(a.lib).find('cell', a.cell)
    if cell is None or a.cell not in sim['cells']:
        raise ValueError('no cell %s in both %s and %s' % (a.cell, a.lib, a.sim))
    view, sim_cell = cell_view.view(cell), sim['cells'][a.cell]
    value, allowed = simulated(a, view, sim_cell)
    a.value = target(a, value, allowed)
    a.how, a.factor = 'set', None
    if a.entry.endswith('_range'):
        a.j = 0 if a.end == 'low' else 1
    with open(a.lib) as f:
        text = plant.damage(f.read(), a)
    os.makedirs(a.work, exist_ok=True)
    with open(out, 'w') as f:
        f.write(text)
    p = subprocess.run([sys.executable, os.path.join(os.path.dirname(os.path.abspath(__file__)), 'judge.py'),
                        '--lib', out, '--sim', a.sim, '--corner', a.corner, '--cells', a.cell],
                       capture_output=True, text=True)
    print(p.stdout.rstrip())
    failures = [ln for ln in p.stdout.splitlines() if ln.startswith('FAIL ')]
    kind = a.related if 'constraint' in a.entry else a.entry
    if a.at == 'limit':
        ok = p.returncode == 0
    else:
        ok = p.returncode == 1 and failures and all(ln.split()[1] == kind for ln in failures)
    print('%s set to %.6g (simulated %s): %s, expected %s -> %s' % (
        a.entry, a.value, value, 'passes' if p.returncode == 0 else 'fails',
        'pass' if a.at == 'limit' else 'fail on %s alone' % kind, 'OK' if ok else 'WRONG'))
    return 0 if ok else 1


if __name__ == '__main__':
    entry.run(main)
