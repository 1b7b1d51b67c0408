#!/usr/bin/env python3
"""A 2-input cell (hand-written NAND2, scrambled ports) at 3 corners: both arcs characterised
with the right side input, STA, resim of arc B, functional check. The run time is printed, not
gated: no wall-clock limit decides a result (CI's own limit catches a hang)."""
import os
import shutil
import _util as U
import common as C

w = U.work('nand2')
shutil.rmtree(os.path.join(w, 'json'), ignore_errors=True)
net = os.path.join(U.CASES, 'nand2_test.spice')
spec = os.path.join(U.CASES, 'yb_nand2_1.json')
_, dt = U.py('characterize.py', '--spec', spec, '--netlist', net, '--corner', 'tt,ss,ff',
               '--out', os.path.join(w, 'json', '{corner}', 'yb_nand2_1.json'),
               '--work', os.path.join(w, 'work'))
print('NAND2, 3 corners, %d CPUs: %.1f s' % (os.cpu_count(), dt))
for corner in ('tt', 'ss', 'ff'):
    d = C.load_json(os.path.join(w, 'json', corner, 'yb_nand2_1.json'))
    a, b = d['arcs']
    U.check(a['side_states'] == [{'B': 1}] and b['side_states'] == [{'A': 1}], '%s side states' % corner)
    U.check(len(d['leakage']) == 4, '%s 4 leakage states' % corner)
    U.check(a['tables']['cell_fall'][3][3] != b['tables']['cell_fall'][3][3],
            '%s arcs A and B differ (%.4f / %.4f ns fall)' % (
                corner, a['tables']['cell_fall'][3][3], b['tables']['cell_fall'][3][3]))
U.py('liberty_writer.py', '--corners', 'tt,ss,ff', '--json-root', os.path.join(w, 'json'),
     '--out-dir', os.path.join(w, 'lib'))
libs = [os.path.join(w, 'lib', C.CORNERS[c]['lib'] + '.lib') for c in ('tt', 'ss', 'ff')]
U.run([os.path.join(U.CHAR, 'sta_read_check.sh'), '--work', os.path.join(w, 'sta')] + libs)
U.py('resim_check.py', '--lib', libs[1], '--cell', 'yb_nand2_1', '--netlist', net, '--corner', 'ss',
     '--arc', '1', '--work', os.path.join(w, 'resim'))
U.py('func_check.py', '--netlist', net, '--model', os.path.join(U.CASES, 'yb_nand2_1.v'),
     '--corner', 'ss', '--work', os.path.join(w, 'func'))
U.finish()
