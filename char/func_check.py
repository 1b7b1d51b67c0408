#!/usr/bin/env python3
"""Functional check of a cell netlist against its Verilog model (ngspice vs Icarus Verilog).

  func_check.py --netlist N [--subckt S] --model models/<cell>.v --corner tt|ss|ff
                [--module M] [--spec char/cells/<cell>.json] [--work DIR]

Combinational cells: every input combination is applied as DC levels (one ngspice deck, one
copy of the cell per combination, DC operating point).  Each output is read as 1 above
0.8*VDD, 0 below 0.2*VDD; anything between fails (char/logic_levels.py, the gate's limits).
The expected values come from the Verilog model, simulated by Icarus Verilog with a generated
testbench that $display's the outputs for every input combination.  Ports of the subckt that
are not model ports are supplies: VDD/VNW -> VDD, VSS/VPW -> 0 (or as the --spec "supplies"
says).
Sequential cells (a model with edge-triggered always blocks) get their own checker class
later: see CHECKERS.  Exit 0 pass, 1 fail.
"""
import argparse
import itertools
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common as C  # noqa: E402
import logic_levels as L  # noqa: E402
import entry  # noqa: E402  (flow/, on the path through common)

SUPPLY_BY_NAME = {'vdd': 'power', 'vss': 'ground', 'vnw': 'nwell', 'vpw': 'pwell',
                  'vpwr': 'power', 'vgnd': 'ground', 'gnd': 'ground'}


# ---------------------------------------------------------------- Verilog model
def strip_comments(text):
    text = re.sub(r'/\*.*?\*/', ' ', text, flags=re.S)
    return re.sub(r'//[^\n]*', ' ', text)


def read_model(path, module=None):
    """-> (module name, [inputs], [outputs], text) for ANSI or classic port lists."""
    with open(path) as f:
        text = strip_comments(f.read())
    mods = list(re.finditer(r'\bmodule\s+(\w+)\s*(?:#\s*\(.*?\)\s*)?\((.*?)\)\s*;(.*?)\bendmodule',
                            text, re.S))
    if not mods:
        raise SystemExit('no module in %s' % path)
    m = mods[0]
    if module:
        m = next((x for x in mods if x.group(1) == module), None)
        if m is None:
            raise SystemExit('module %s not in %s' % (module, path))
    name, header, body = m.group(1), m.group(2), m.group(3)
    ins, outs = [], []
    decl = re.compile(r'\b(input|output|inout)\b\s*(?:wire|reg|logic)?\s*(\[[^\]]*\])?\s*([^;]*)')

    def take(kind, names):
        for n in names:
            n = n.strip()
            if not n:
                continue
            if kind == 'input':
                ins.append(n)
            elif kind == 'output':
                outs.append(n)
            else:
                raise SystemExit('inout port %s not supported' % n)

    if re.search(r'\b(input|output|inout)\b', header):
        # ANSI: split the header at each direction keyword
        parts = re.split(r'\b(input|output|inout)\b', header)
        for kind, rest in zip(parts[1::2], parts[2::2]):
            rest = re.sub(r'\b(wire|reg|logic)\b', '', rest)
            if '[' in rest:
                raise SystemExit('vector ports not supported (%s)' % rest)
            take(kind, rest.split(','))
    else:
        for d in re.finditer(r'\b(input|output|inout)\b([^;]*);', body):
            rest = re.sub(r'\b(wire|reg|logic)\b', '', d.group(2))
            if '[' in rest:
                raise SystemExit('vector ports not supported (%s)' % rest)
            take(d.group(1), rest.split(','))
    return name, ins, outs, text


def is_sequential(model_text):
    """Edge-triggered blocks or user primitives (flip-flops, latches) mean state."""
    return bool(re.search(r'\b(posedge|negedge|primitive)\b', model_text))


def iverilog_truth(model, module, ins, outs, work):
    """Run Icarus on a generated testbench -> {input tuple: output tuple (0/1/'x')}."""
    n = len(ins)
    tb = ['`timescale 1ns/1ps', 'module tb_func_check;']
    tb += ['  reg %s;' % i for i in ins]
    tb += ['  wire %s;' % o for o in outs]
    tb.append('  %s dut (%s);' % (module, ', '.join('.%s(%s)' % (p, p) for p in ins + outs)))
    tb.append('  integer k;')
    tb.append('  initial begin')
    tb.append('    for (k = 0; k < %d; k = k + 1) begin' % (1 << n))
    if n:
        tb.append('      {%s} = k;' % ', '.join(ins))
    tb.append('      #1;')
    fmt = ' '.join(['%b'] * (n + len(outs)))
    tb.append('      $display("VEC %s", %s);' % (fmt, ', '.join(ins + outs)))
    tb.append('    end')
    tb.append('    $finish;')
    tb.append('  end')
    tb.append('endmodule')
    os.makedirs(work, exist_ok=True)
    tbp = os.path.join(work, 'tb_func_check.v')
    with open(tbp, 'w') as f:
        f.write('\n'.join(tb) + '\n')
    vvp = os.path.join(work, 'tb_func_check.vvp')
    p = subprocess.run(['iverilog', '-g2005', '-o', vvp, '-s', 'tb_func_check', tbp,
                        os.path.abspath(model)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                       text=True)
    if p.returncode != 0:
        raise SystemExit('iverilog failed:\n' + p.stdout)
    p = subprocess.run(['vvp', '-n', vvp], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                       text=True)
    truth = {}
    for line in p.stdout.splitlines():
        if line.startswith('VEC '):
            w = line.split()[1:]
            key = tuple(int(x) for x in w[:n])
            truth[key] = tuple(int(x) if x in '01' else x for x in w[n:])
    if len(truth) != (1 << n):
        raise SystemExit('testbench printed %d of %d vectors:\n%s' % (len(truth), 1 << n, p.stdout))
    return truth


# ---------------------------------------------------------------- checkers
class CombinationalCheck:
    """DC operating point of one cell copy per input combination."""

    def __init__(self, a, ins, outs, supplies, subckt, ports, truth):
        self.a, self.ins, self.outs = a, ins, outs
        self.supplies, self.subckt, self.ports, self.truth = supplies, subckt, ports, truth

    def run(self):
        a = self.a
        vdd = C.CORNERS[a.corner]['vdd']
        combos = list(itertools.product((0, 1), repeat=len(self.ins)))
        lines = ['* func_check %s %s' % (self.subckt, a.corner)] + C.model_lines(a.corner)
        lines.append('.include %s' % os.path.abspath(a.netlist))
        lines.append('VDD vdd 0 %.6g' % vdd)
        lines.append('VHI hi 0 %.6g' % vdd)
        lines.append('VLO lo 0 0')
        saves = []
        for k, combo in enumerate(combos):
            conn = {}
            for p, kind in self.supplies.items():
                conn[p] = 'vdd' if kind in ('power', 'nwell') else '0'
            for p, v in zip(self.ins, combo):
                conn[p] = 'hi' if v else 'lo'
            for o in self.outs:
                conn[o] = 'o%d_%s' % (k, o)
                saves.append('v(o%d_%s)' % (k, o))
                lines.append('RL%d_%s o%d_%s 0 1e12' % (k, o, k, o))  # keeps a floating output defined
            lines.append(C.instance_line('XC%d' % k, self.subckt, self.ports, conn))
        lines += ['.control', 'set filetype=binary', 'save ' + ' '.join(saves), 'op',
                  'write func.raw', '.endc', '.end']
        C.run_ngspice('\n'.join(lines) + '\n', self.work, 'func')
        raw = C.read_raw(os.path.join(self.work, 'func.raw'))
        fails = 0
        levels = []
        print('%s  (%s, VDD %g V; %s)' % (
            ' '.join(self.ins) + ' | ' + ' '.join(self.outs), a.corner, vdd, L.limits_text(vdd)))
        for k, combo in enumerate(combos):
            exp = self.truth[combo]
            got = []
            msgs = []
            for o, e in zip(self.outs, exp):
                v = float(raw[('v(o%d_%s)' % (k, o)).lower()][0])
                lvl = L.read(v, vdd)
                got.append(lvl)
                if e not in (0, 1):
                    msgs.append('%s: model gives %s' % (o, e))
                    continue
                levels.append((e, v))
                if lvl is None:
                    msgs.append('%s=%.3f V %s' % (o, v, L.UNDECIDED))
                elif lvl != e:
                    msgs.append('%s=%.3f V, model %d' % (o, v, e))
                else:
                    msgs.append('%s=%.3f V' % (o, v))
            bad = any((L.UNDECIDED in m or 'model' in m) for m in msgs)
            fails += bad
            print('%s | %s   %s%s' % (' '.join(map(str, combo)),
                                      ' '.join('-' if g is None else str(g) for g in got),
                                      ', '.join(msgs), '  FAIL' if bad else ''))
        print(L.margins_line(levels))
        return fails == 0


class SequentialCheck:
    """Placeholder: clocked cells will be checked with a slow transient (later)."""

    def __init__(self, *args):
        pass

    def run(self):
        raise SystemExit('sequential cells are not supported by func_check yet')


CHECKERS = {'combinational': CombinationalCheck, 'sequential': SequentialCheck}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument('--netlist', required=True)
    ap.add_argument('--subckt')
    ap.add_argument('--model', required=True)
    ap.add_argument('--module')
    ap.add_argument('--corner', required=True, choices=sorted(C.CORNERS))
    ap.add_argument('--spec', help='cell spec JSON (for its supplies map)')
    ap.add_argument('--work')
    a = ap.parse_args(argv)
    entry.check(kit=True, files=[('netlist', a.netlist), ('model', a.model), ('spec', a.spec)],
                scratch=[a.work])
    subckt, ports = C.read_subckt_ports(a.netlist, a.subckt)
    module, ins, outs, text = read_model(a.model, a.module or subckt)
    if module.lower() != subckt.lower() and not a.module:
        print('note: model module %s, subckt %s' % (module, subckt))
    pl = {p.lower(): p for p in ports}
    for p in ins + outs:
        if p.lower() not in pl:
            raise SystemExit('model port %s is not a port of subckt %s %s' % (p, subckt, ports))
    model_ports = {p.lower() for p in ins + outs}
    if a.spec:
        supplies = C.load_json(a.spec)['supplies']
    else:
        supplies = {}
        for p in ports:
            if p.lower() not in model_ports:
                kind = SUPPLY_BY_NAME.get(p.lower())
                if kind is None:
                    raise SystemExit('subckt port %s is neither a model port nor a known supply' % p)
                supplies[p] = kind
    extra = [p for p in ports if p.lower() not in model_ports and p not in supplies]
    if extra:
        raise SystemExit('subckt ports not accounted for: %s' % extra)
    work = os.path.abspath(a.work or os.path.join('build', 'char', 'func', a.corner, subckt))
    kind = 'sequential' if is_sequential(text) else 'combinational'
    truth = iverilog_truth(a.model, module, ins, outs, work)
    chk = CHECKERS[kind](a, ins, outs, supplies, subckt, ports, truth)
    chk.work = work
    ok = chk.run()
    print('PASS' if ok else 'FAIL', '%s vs %s (%s, %s)' % (a.netlist, a.model, kind, a.corner))
    return 0 if ok else 1


if __name__ == '__main__':
    entry.run(main)
