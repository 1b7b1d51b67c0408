#!/usr/bin/env python3
"""Functional check of a flip-flop netlist against its Verilog model (ngspice vs Icarus).

  seq_func_check.py --netlist N [--subckt S] --model models/<cell>.v --corner tt|ss|ff
                    [--cycles 48] [--seed 1] [--period NS] [--work DIR]

One vector sequence drives both simulators: per clock cycle D takes a random value a
quarter period before the rising CLK edge; an active-low reset input (a model input named
RESET_B, RESET or a name ending in _B/_N other than CLK) gets random asynchronous pulses
at either clock phase, kept an eighth of a period from the rising edges. Q is sampled three
times a cycle (before the rising edge, in the high phase, before the next cycle); ngspice
reads 1 above 0.8 VDD and 0 below 0.2 VDD, x (undecided) between (char/logic_levels.py, the
gate's limits). Samples where the model says x (no clock or reset seen yet) are skipped; any
other difference fails. Exit 0 pass, 1 fail.
"""
import argparse
import os
import random
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common as C  # noqa: E402
import entry  # noqa: E402  (flow/, on the path through common)
import func_check as F  # noqa: E402  (read_model, is_sequential, supply names)
import logic_levels as L  # noqa: E402

SLEW_NS = 0.08  # 0-100 % ramp of every input edge


def reset_pin(ins):
    for p in ins:
        u = p.upper()
        if p != 'CLK' and (u in ('RESET_B', 'RESET', 'RST_N', 'CLEAR_B') or u.endswith(('_B', '_N'))):
            return p
    return None


def vectors(ins, cycles, period, seed):
    """-> (events {pin: [(t, level)]}, initial {pin: level}, sample times)."""
    rnd = random.Random(seed)
    rst = reset_pin(ins)
    data = [p for p in ins if p not in ('CLK', rst)]
    init = {p: 0 for p in ins}
    ev = {p: [] for p in ins}
    level = dict(init)
    if rst:
        init[rst] = level[rst] = 0          # start in reset, release before the first edge
        ev[rst].append((0.4 * period, 1))
        level[rst] = 1
    samples = []
    for k in range(cycles):
        t0 = (k + 1) * period
        rise, fall = t0 + period / 4, t0 + 3 * period / 4
        for p in data:
            v = rnd.randint(0, 1)
            if v != level[p]:
                ev[p].append((t0, v))
                level[p] = v
        ev['CLK'] += [(rise, 1), (fall, 0)]
        if rst and rnd.random() < 0.2:
            # a reset pulse in the low phase before the edge or in the high phase after it
            a, b = (t0 + 0.02 * period, t0 + 0.12 * period) if rnd.random() < 0.5 else \
                   (t0 + 0.40 * period, t0 + 0.60 * period)
            ev[rst] += [(a, 0), (b, 1)]
        samples += [t0 + period / 8, t0 + 0.65 * period, t0 + 0.95 * period]
    return ev, init, samples


def spice_run(netlist, subckt, ins, out, ev, init, samples, corner, work, tstop):
    name, ports = C.read_subckt_ports(netlist, subckt)
    vdd = C.CORNERS[corner]['vdd']
    lines = ['* seq_func_check %s' % name] + C.model_lines(corner)
    lines += ['.include %s' % os.path.abspath(netlist), 'VDD vdd 0 %g' % vdd]
    conn = {}
    for p in ports:
        if p in ins or p == out:
            continue
        kind = F.SUPPLY_BY_NAME.get(p.lower())
        if kind is None:
            raise SystemExit('port %s is neither a model port nor a known supply' % p)
        conn[p] = 'vdd' if kind in ('power', 'nwell') else '0'
    for p in ins:
        pts = [(0.0, init[p] * vdd)]
        lv = init[p]
        for t, v in sorted(ev[p]):
            pts += [(t - SLEW_NS / 2, lv * vdd), (t + SLEW_NS / 2, v * vdd)]
            lv = v
        lines.append('V%s in_%s 0 pwl(%s)' % (p, p, ' '.join('%.6gn %.6g' % q for q in pts)))
        conn[p] = 'in_' + p
    conn[out] = 'q'
    lines.append(C.instance_line('X1', name, ports, conn))
    lines.append('CQ q 0 5f')
    lines += ['.control', 'set filetype=binary', 'save v(q)',
              'tran 10p %.6gn 0 20p' % tstop, 'write seqf.raw', '.endc', '.end']
    C.run_ngspice('\n'.join(lines) + '\n', work, 'seqf')
    raw = C.read_raw(os.path.join(work, 'seqf.raw'))
    import numpy as np
    t, q = raw['time'] * 1e9, raw['v(q)']
    volts = [float(np.interp(s, t, q)) for s in samples]
    got = [{1: '1', 0: '0', None: 'x'}[L.read(v, vdd)] for v in volts]
    return got, volts


def verilog_run(model, module, ins, out, ev, init, samples, work):
    tb = ['`timescale 1ns/1ps', 'module tb_seq;']
    tb += ['  reg %s;' % p for p in ins] + ['  wire %s;' % out]
    tb.append('  %s dut (%s);' % (module, ', '.join('.%s(%s)' % (p, p) for p in ins + [out])))
    items = [(t, 0, 'in', p, v) for p in ins for t, v in ev[p]]
    items += [(t, 1, 'smp', k, None) for k, t in enumerate(samples)]
    tb.append('  initial begin')
    tb += ['    %s = 1\'b%d;' % (p, init[p]) for p in ins]
    now = 0.0
    for t, _, kind, a, v in sorted(items):
        if t > now:
            tb.append('    #%.4f;' % (t - now))
            now = t
        tb.append('    %s = 1\'b%d;' % (a, v) if kind == 'in' else
                  '    $display("S %d %%b", %s);' % (a, out))
    tb += ['    $finish;', '  end', 'endmodule']
    os.makedirs(work, exist_ok=True)
    tbp, vvp = os.path.join(work, 'tb_seq.v'), os.path.join(work, 'tb_seq.vvp')
    with open(tbp, 'w') as f:
        f.write('\n'.join(tb) + '\n')
    p = subprocess.run(['iverilog', '-g2005', '-o', vvp, '-s', 'tb_seq', tbp, os.path.abspath(model)],
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if p.returncode:
        raise SystemExit('iverilog failed:\n' + p.stdout)
    p = subprocess.run(['vvp', '-n', vvp], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    got = {}
    for line in p.stdout.splitlines():
        w = line.split()
        if len(w) == 3 and w[0] == 'S':
            got[int(w[1])] = w[2].lower()
    return [got.get(k, 'x') for k in range(len(samples))]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument('--netlist', required=True)
    ap.add_argument('--subckt')
    ap.add_argument('--model', required=True)
    ap.add_argument('--module')
    ap.add_argument('--corner', default='tt', choices=sorted(C.CORNERS))
    ap.add_argument('--cycles', type=int, default=48)
    ap.add_argument('--seed', type=int, default=1)
    ap.add_argument('--period', type=float, default=None, help='ns (default 4, 8 at ss)')
    ap.add_argument('--work', default='build/char/seq_func')
    a = ap.parse_args(argv)
    entry.check(kit=True, files=[('netlist', a.netlist), ('model', a.model)], scratch=[a.work])
    C.read_subckt_ports(a.netlist, a.subckt)  # an unknown --subckt stops here
    module, ins, outs, text = F.read_model(a.model, a.module)
    if not F.is_sequential(text) or 'CLK' not in ins or len(outs) != 1:
        raise SystemExit('%s: expected a clocked model with a CLK input and one output' % a.model)
    period = a.period or (8.0 if a.corner == 'ss' else 4.0)
    ev, init, samples = vectors(ins, a.cycles, period, a.seed)
    tstop = (a.cycles + 1.5) * period
    work = os.path.abspath(a.work)
    os.makedirs(work, exist_ok=True)
    want = verilog_run(a.model, module, ins, outs[0], ev, init, samples, work)
    got, volts = spice_run(a.netlist, a.subckt, ins, outs[0], ev, init, samples, a.corner, work,
                           tstop)
    checked = [(k, w, g) for k, (w, g) in enumerate(zip(want, got)) if w in '01']
    bad = [(k, w, g) for k, w, g in checked if w != g]
    for k, w, g in bad[:10]:
        print('MISMATCH at %.3f ns: model %s=%s, netlist %s (%.3f V%s)' % (
            samples[k], outs[0], w, g, volts[k], ', ' + L.UNDECIDED if g == 'x' else ''))
    vdd = C.CORNERS[a.corner]['vdd']
    print('%s, VDD %g V' % (L.limits_text(vdd), vdd))
    print(L.margins_line([(int(w), volts[k]) for k, w, _ in checked]))
    print('%s %s: %d samples checked (%d x skipped), %d mismatches (%s corner, period %g ns)' % (
        'FAIL' if bad or not checked else 'PASS', module, len(checked), len(samples) - len(checked),
        len(bad), a.corner, period))
    return 1 if bad or not checked else 0


if __name__ == '__main__':
    entry.run(main)
