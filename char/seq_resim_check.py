#!/usr/bin/env python3
"""Re-simulate a flip-flop's clk->Q (and clear) arc at a mid-table point against its Liberty.

  seq_resim_check.py --lib LIB --spec char/cells/<cell>.json --netlist N [--subckt S]
                     --corner tt [--i 3 --j 3] [--tol 0.10] [--work DIR]

The bench is seq_characterize.py's own (clk_q_job, clear_job) at the table's index_1[i]
(CLK or RESET_B transition) and index_2[j] (load); the table values come from the Liberty
file. cell_rise, cell_fall, rise_transition and fall_transition of clk->Q, and cell_fall
and fall_transition of the clear arc, must be within --tol (relative). Exit 0 pass, 1 fail.
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common as C  # noqa: E402
import liberty_parse as lp  # noqa: E402
import resim_check  # noqa: E402
import seq_characterize as S  # noqa: E402


KEYS = ('cell_rise', 'cell_fall', 'rise_transition', 'fall_transition')


def simulated(ttype, row):
    """Delay and transition of a clk_q_job row (rise and fall) or a clear_job row (fall)."""
    edges = row.items() if ttype == 'rising_edge' else [('fall', row)]
    sim = {}
    for o, r in edges:
        sim['cell_' + o] = r['delay']
        sim[o + '_transition'] = r['transition']
    return sim


def timing_tables(lib, cell, ttype):
    c = lib.one('cell', cell)
    if c is None:
        raise SystemExit('cell %s not in %s' % (cell, lib.name))
    for pin in c.sub('pin'):
        for t in pin.sub('timing'):
            if t.attrs.get('timing_type', '').strip('"') == ttype:
                return {k: lp.table(t.one(k)) for k in KEYS if t.one(k)}
    return None


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument('--lib', required=True)
    ap.add_argument('--spec', required=True)
    ap.add_argument('--netlist', required=True)
    ap.add_argument('--subckt')
    ap.add_argument('--corner', required=True, choices=sorted(C.CORNERS))
    ap.add_argument('--i', type=int, default=3)
    ap.add_argument('--j', type=int, default=3)
    ap.add_argument('--tol', type=float, default=resim_check.TOL)
    ap.add_argument('--work', default=None)
    a = ap.parse_args(argv)
    C.entry.check(kit=True, files=[('Liberty', a.lib), ('spec', a.spec), ('netlist', a.netlist)],
                  scratch=[a.work])
    spec = C.load_json(a.spec)
    lib = lp.parse_file(a.lib)
    if abs(lp.fnum(lib.attrs['nom_voltage']) - C.CORNERS[a.corner]['vdd']) > 1e-9:
        raise SystemExit('library nom_voltage does not match corner %s' % a.corner)
    work = os.path.abspath(a.work or os.path.join('build', 'char', 'resim', a.corner, spec['cell']))
    ctx, _ = S.plan_corner(spec, a.netlist, a.subckt, a.corner, work, C.kit_header(a.corner),
                           S.CONSTRAINT_INDEX)
    os.makedirs(ctx['work'], exist_ok=True)
    ok = True
    checks = [('rising_edge', S.clk_q_job)]
    if spec['sequential'].get('reset'):
        checks.append(('clear', S.clear_job))
    for ttype, job in checks:
        tabs = timing_tables(lib, spec['cell'], ttype)
        if not tabs:
            print('FAIL: no %s timing in the Liberty' % ttype)
            return 1
        idx1, idx2, _ = next(iter(tabs.values()))
        slew, load = idx1[a.i], idx2[a.j]
        ctx['idx2'] = [load]
        _, rows, _ = job(ctx, 0, slew)
        sim = simulated(ttype, rows[0])
        missing = [k for k in sim if k not in tabs]
        if missing:
            print('FAIL: no %s table of %s in the Liberty' % (', '.join(missing), ttype))
            return 1
        print('resim %s %s at %s: transition %g ns, load %g pF' % (spec['cell'], ttype, a.corner, slew, load))
        ok &= resim_check.compare(sim, tabs, a.i, a.j, a.tol)
    print('PASS' if ok else 'FAIL')
    return 0 if ok else 1


if __name__ == '__main__':
    C.entry.run(main)
