#!/usr/bin/env python3
"""Hold the published kit comparison to one bench run on both cells (issue 30).

  kit_like_for_like.py --report reports/kit_comparison.md --ours-lib lib/yabis_typ_1p20V_25C.lib
                       --kit-lib build/kit/lib/KIT_THROUGH_OURS.lib --pex-dir build/pex
                       --kit-pex-dir build/kit/pex --work DIR [--pairs a=b,...] [--case CASE.md]
                       [--limit-cases] [--json OUT]

For each pair of the report's first table (or --pairs), the independent check's own benches
simulate our cell (PEX_DIR/<cell>/ctx_<cell>.pex.spice) and the kit's (KIT_PEX_DIR/<cell>/
<cell>.pex.spice, extracted alone: the kit's cells tie their own wells) at the typical corner,
at the middle entry of each arc's table: delay of the rising and the falling output (the
slowest of the side states that sensitise the arc, as the arc's tables hold), the input pin's
charge, and every input state's static power. The Liberty files give only the arcs,
the point and the windows. A published ratio (cell_rise, cell_fall, input cap, leakage) must
lie within TOLERANCE of the ratio of the two simulations. A flip-flop is held on its delays
and leakage (its pins' charges come from other benches than a combinational input's).
--case: the reviewers' table (`| <cell>, extracted, this bench | rise | fall |`): each cell's
simulated delays within CASE_TOLERANCE of theirs, and the pair's delay ratios within
TOLERANCE of 1. --limit-cases: the gates at their limits (pass) and just past (fail), both ways.
Exit 1 on any failure.
"""
import argparse
import json
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import arc_bench  # noqa: E402
import cell_view  # noqa: E402
import flop_bench  # noqa: E402
import liberty_reader  # noqa: E402
import ngspice_deck as nd  # noqa: E402
import plan  # noqa: E402
import state_bench  # noqa: E402
import worst_state  # noqa: E402
import entry  # noqa: E402  (flow/, on the path through ngspice_deck)

CORNER = 'tt'
# A cell with the kit's devices must score 1.00 within this (the case); the published ratios
# must agree with this bench's within it. The method difference it must catch was 8-10 %.
TOLERANCE = 0.02
# This bench against the reviewers' (fixed 1 ps step): their two cells differ by 0.03 %; a
# swapped edge is 10 % off.
CASE_TOLERANCE = 0.01
FRACTION = {'limit': 0.99, 'past': 1.01}
COLUMNS = {'cell_rise (ns)': 'cell_rise', 'cell_fall (ns)': 'cell_fall',
           'input cap (pF)': 'cin', 'leakage (pW)': 'leak'}
PAIR_RATIO = re.compile(r'^\s*\S+\s*/\s*\S+\s*=\s*([0-9.]+)\s*$')
CASE_ROW = re.compile(r'^\|\s*(\S+), extracted, this bench\s*\|\s*([0-9.]+)\s*\|\s*([0-9.]+)\s*\|')


def read_report(path):
    """{(ours, kit): {column: published ratio}} from the first table of the report."""
    heads, out = None, {}
    with open(path) as f:
        for line in f:
            if not line.startswith('|'):
                if heads and out:
                    break
                continue
            cells = [c.strip() for c in line.strip().strip('|').split('|')]
            if heads is None:
                heads = cells
                continue
            if set(cells[0]) <= set('-') or not cells[1]:
                continue  # the rule under the heads; the mean rows
            row = {}
            for head, text in zip(heads[2:], cells[2:]):
                m = PAIR_RATIO.match(text)
                if head in COLUMNS and m:
                    row[COLUMNS[head]] = float(m.group(1))
            out[(cells[0], cells[1])] = row
    if not out:
        raise ValueError('%s: no comparison table' % path)
    return out


def read_case(path):
    """{cell: (cell_rise, cell_fall)} from the reviewers' table."""
    out = {}
    with open(path) as f:
        for line in f:
            m = CASE_ROW.match(line)
            if m:
                out[m.group(1)] = (float(m.group(2)), float(m.group(3)))
    if len(out) != 2:
        raise ValueError('%s: want two "<cell>, extracted, this bench" rows, found %d' % (path, len(out)))
    return out


def middle(arc):
    kind = 'cell_rise' if 'cell_rise' in arc['tables'] else 'cell_fall'
    idx1, idx2, _ = arc['tables'][kind]
    return len(idx1) // 2, len(idx2) // 2, idx1[len(idx1) // 2], idx2[len(idx2) // 2]


def measure(cell, thr, work):
    """{'arcs': {key: {'rise'|'fall': delay ns, 'cin': [pF]}}, 'leak': mean pW, 'flop': bool}."""
    arcs = {}
    flop = cell['ff'] is not None
    for a, arc in enumerate(cell['arcs']):
        i, j, slew, load = middle(arc)
        settle = plan.settle_hint(arc, i, j, load)
        run_dir = os.path.join(work, 'arc%d' % a)
        if flop:
            job = flop_bench.clk_q_job if arc['type'] == 'rising_edge' else flop_bench.clear_job
            edges = job(cell, arc, i, [(j, load)], settle, CORNER, thr, run_dir)[0]['edges']
            key = (arc['from'], arc['type'])
        else:
            # every side state, the slowest kept: what the Liberty's arc holds (issue 40)
            sides = plan.sensitising_states(cell, arc)
            sarc = dict(arc, points=[])
            for v, side in enumerate(sides):
                row = arc_bench.simulate(cell, arc, side, slew, [load], settle, CORNER, thr,
                                         '%s_v%d' % (run_dir, v), 'mid')[0]
                sarc['points'].append(dict(row, i=i, j=j))
            all_edges = [e for p in sarc['points'] for e in p['edges']]
            edges = worst_state.points(sarc)[0]['edges']
            key = (arc['from'], tuple(tuple(sorted(side.items())) for side in sides))
        arcs[key] = {e['output']: e['delay'] for e in edges}
        arcs[key]['cin'] = [e['cin'] for e in all_edges] if not flop else []
    if flop:
        states = flop_bench.leakage_job(cell, CORNER, thr, os.path.join(work, 'leak'))
    else:
        states = state_bench.simulate(cell, plan.vectors(cell['inputs']), CORNER,
                                      os.path.join(work, 'op'), 'op')
    leak = sum(s['leakage_pW'] for s in states) / len(states)
    return {'arcs': arcs, 'leak': leak, 'flop': flop}


def figures(ours, kit):
    """{column: (ours, kit)} over our arcs, each paired with the kit's arc of the same input
    and side inputs (the report's pairing); a missing one means the two were not measured alike."""
    rise, fall, cin = ([], []), ([], []), {}
    for key, mo in ours['arcs'].items():
        mk = kit['arcs'].get(key)
        if mk is None:
            raise ValueError('our arc %s has no like arc in the kit cell' % (key,))
        for edge, acc in (('rise', rise), ('fall', fall)):
            if edge in mo and edge in mk:
                acc[0].append(mo[edge])
                acc[1].append(mk[edge])
        if mo['cin']:
            pin = cin.setdefault(key[0], ([], []))
            pin[0].extend(mo['cin'])
            pin[1].extend(mk['cin'])

    def mean(xs):
        return sum(xs) / len(xs)
    out = {'leak': (ours['leak'], kit['leak'])}
    for name, (o, k) in (('cell_rise', rise), ('cell_fall', fall)):
        if o:
            out[name] = (mean(o), mean(k))
    if cin:
        out['cin'] = (mean([mean(o) for o, _ in cin.values()]),
                      mean([mean(k) for _, k in cin.values()]))
    return out


def judge(published, measured):
    """Failure lines: each published ratio against the simulated one."""
    fails = []
    for column, (o, k) in sorted(measured.items()):
        sim = o / k
        pub = published.get(column)
        if pub is None:
            fails.append('%s: not published' % column)
        elif abs(pub / sim - 1.0) > TOLERANCE:
            fails.append('%s: published %.4f, like for like %.4f (%+.1f %%)' % (
                column, pub, sim, 100.0 * (pub / sim - 1.0)))
    return fails


def judge_case(case, ours_name, kit_name, measured, sims):
    fails = []
    for name in (ours_name, kit_name):
        if name not in case:
            fails.append('case: no row for %s' % name)
            continue
        for k, column in enumerate(('cell_rise', 'cell_fall')):
            theirs, mine = case[name][k], sims[name][column]
            if abs(mine / theirs - 1.0) > CASE_TOLERANCE:
                fails.append('case: %s %s %.5f ns, reviewers %.5f' % (name, column, mine, theirs))
    for column in ('cell_rise', 'cell_fall'):
        o, k = measured[column]
        if abs(o / k - 1.0) > TOLERANCE:
            fails.append('case: %s / %s %s ratio %.4f, not within %g %% of 1' % (
                ours_name, kit_name, column, o / k, 100 * TOLERANCE))
    return fails


def limit_cases(measured, case, ours_name, kit_name, sims):
    """Each gate moved to its limit (must pass) and just past it (must fail on that alone)."""
    fails = []
    for column, (o, k) in sorted(measured.items()):
        for side in (1, -1):
            for at, frac in FRACTION.items():
                planted = dict({c: a / b for c, (a, b) in measured.items()},
                               **{column: o / k * (1 + side * frac * TOLERANCE)})
                got = judge(planted, measured)
                want = [] if at == 'limit' else [column]
                if [g.split(':')[0] for g in got] != want:
                    fails.append('limit case %s %+d %s: %s' % (column, side, at, got or 'passed'))
    if case:
        for name in (ours_name, kit_name):
            for k, column in enumerate(('cell_rise', 'cell_fall')):
                for side in (1, -1):
                    for at, frac in FRACTION.items():
                        moved = dict(case)
                        pair = list(moved[name])
                        pair[k] = sims[name][column] / (1 + side * frac * CASE_TOLERANCE)
                        moved[name] = tuple(pair)
                        got = judge_case(moved, ours_name, kit_name, measured, sims)
                        if bool(got) != (at == 'past'):
                            fails.append('case limit %s %s %+d %s: %s' % (
                                name, column, side, at, got or 'passed'))
    return fails


def cell_at(lib_path, name, netlist, subckt):
    lib = liberty_reader.read(lib_path)
    group = lib.find('cell', name)
    if group is None:
        raise ValueError('cell %s not in %s' % (name, lib_path))
    entry.need_file('extracted netlist', netlist)
    view = cell_view.view(group)
    return dict(view, netlist=os.path.abspath(netlist), subckt=subckt,
                ports=nd.subckt_ports(netlist, subckt)), cell_view.header(lib)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument('--report', required=True)
    ap.add_argument('--ours-lib', required=True)
    ap.add_argument('--kit-lib', required=True)
    ap.add_argument('--pex-dir', required=True)
    ap.add_argument('--kit-pex-dir', required=True)
    ap.add_argument('--work', required=True)
    ap.add_argument('--pairs', default='', help='ours=kit,... (default: every row of the report)')
    ap.add_argument('--case', default=None)
    ap.add_argument('--limit-cases', action='store_true')
    ap.add_argument('--json', default=None)
    a = ap.parse_args(argv)
    entry.check(kit=True, files=[('report', a.report), ('Liberty', a.ours_lib),
                                 ('kit Liberty', a.kit_lib), ('case', a.case)],
                dirs=[('extraction folder', a.pex_dir), ('kit extraction folder', a.kit_pex_dir)],
                outputs=[a.json], scratch=[a.work])
    report = read_report(a.report)
    pairs = [tuple(p.split('=')) for p in a.pairs.split(',') if p] or sorted(report)
    case = read_case(a.case) if a.case else None
    if case and len(pairs) != 1:
        raise entry.Error('--case holds one pair: give it with --pairs')
    failed, record = 0, {}
    for ours_name, kit_name in pairs:
        if (ours_name, kit_name) not in report:
            raise entry.Error('%s: no row %s / %s' % (a.report, ours_name, kit_name))
        ours, thr = cell_at(a.ours_lib, ours_name, os.path.join(
            a.pex_dir, ours_name, 'ctx_%s.pex.spice' % ours_name), 'ctx_' + ours_name)
        kit, kit_thr = cell_at(a.kit_lib, kit_name, os.path.join(
            a.kit_pex_dir, kit_name, '%s.pex.spice' % kit_name), kit_name)
        if thr != kit_thr:
            raise entry.Error('%s and %s measure with different thresholds' % (a.ours_lib, a.kit_lib))
        work = os.path.abspath(a.work)
        sims = {n: measure(c, thr, os.path.join(work, n)) for n, c in ((ours_name, ours), (kit_name, kit))}
        measured = figures(sims[ours_name], sims[kit_name])
        per_cell = {n: {c: (v[0] if n == ours_name else v[1]) for c, v in measured.items()} for n in sims}
        fails = judge(report[(ours_name, kit_name)], measured)
        if case:
            fails += judge_case(case, ours_name, kit_name, measured, per_cell)
        if a.limit_cases:
            fails += limit_cases(measured, case, ours_name, kit_name, per_cell)
        record['%s=%s' % (ours_name, kit_name)] = {'published': report[(ours_name, kit_name)],
                                                  'simulated': measured}
        for column, (o, k) in sorted(measured.items()):
            print('%s / %s %s: %.6g / %.6g = %.4f, published %s' % (
                ours_name, kit_name, column, o, k, o / k, report[(ours_name, kit_name)].get(column)))
        for f in fails:
            print('FAIL %s / %s %s' % (ours_name, kit_name, f))
        failed += bool(fails)
    if a.json:
        os.makedirs(os.path.dirname(os.path.abspath(a.json)), exist_ok=True)
        with open(a.json, 'w') as f:
            json.dump(record, f, indent=1, sort_keys=True)
    print('%d of %d pairs like for like' % (len(pairs) - failed, len(pairs)))
    return entry.EXIT_FAILED if failed else 0


if __name__ == '__main__':
    entry.run(main)
