#!/usr/bin/env python3
"""seq_func_check.py on both flip-flops (schematic netlists from their hand-written CDL):
the true models pass; planted wrong models (sampling on the falling edge, a reset that
does not clear) fail."""
import os
import re
import _util as U

w = U.work('seq_func')


def cdl_to_spice(cell):
    """CDL M cards -> kit subcircuit instances (X... sg13_lv_nmos w= l=)."""
    text = open(os.path.join(U.ROOT, 'schematics', cell + '.cdl')).read()
    out = []
    for line in text.splitlines():
        m = re.match(r'^(M\S+)\s+(.*\bsg13_lv_[np]mos)\s+W=(\S+)\s+L=(\S+)', line)
        out.append('X%s %s w=%s l=%s' % (m.group(1), m.group(2), m.group(3), m.group(4)) if m else line)
    path = os.path.join(w, cell + '.spice')
    with open(path, 'w') as f:
        f.write('\n'.join(out) + '\n')
    return path


for cell in ('yb_dffq_1', 'yb_dfrrq_1'):
    net = cdl_to_spice(cell)
    model = os.path.join(U.ROOT, 'models', cell + '.v')
    out, _ = U.py('seq_func_check.py', '--netlist', net, '--model', model, '--corner', 'tt',
                  '--cycles', '32', '--work', os.path.join(w, cell))
    U.check('PASS' in out, '%s matches its model' % cell)
    src = open(model).read()
    planted = {'negedge': src.replace('posedge CLK', 'negedge CLK')}
    if 'RESET_B' in src:
        planted['no_clear'] = src.replace("Q <= 1'b0;", 'Q <= Q;')
        planted['low_d'] = src.replace('Q <= D;', 'Q <= D & RESET_B & 1\'b0;')
    for name, text in planted.items():
        U.check(text != src, '%s: planted model %s differs' % (cell, name))
        bad = os.path.join(w, '%s_%s.v' % (cell, name))
        with open(bad, 'w') as f:
            f.write(text)
        out, _ = U.py('seq_func_check.py', '--netlist', net, '--model', bad, '--corner', 'tt',
                      '--cycles', '32', '--work', os.path.join(w, cell + '_' + name), expect_rc=1)
        U.check('FAIL' in out, '%s: planted model %s is caught' % (cell, name))
U.finish()
