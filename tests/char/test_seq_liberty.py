#!/usr/bin/env python3
"""yb_dfrrq_1 (schematic netlist from its CDL) through seq_characterize.py at tt with a 1x1
constraint grid, then liberty_writer.py: the JSON carries every sequential key, the Liberty
reads in OpenSTA without a warning, a clocked netlist reports setup/hold/recovery/removal
checks and a clk->Q path; a Liberty missing its constraint template is caught."""
import os
import re
import shutil
import _util as U
import common as C

w = U.work('seq_liberty')
for old in ('json', 'work'):
    shutil.rmtree(os.path.join(w, old), ignore_errors=True)
cell = 'yb_dfrrq_1'


def cdl_to_spice(name):
    out = []
    for line in open(os.path.join(U.ROOT, 'schematics', name + '.cdl')).read().splitlines():
        m = re.match(r'^(M\S+)\s+(.*\bsg13_lv_[np]mos)\s+W=(\S+)\s+L=(\S+)', line)
        out.append('X%s %s w=%s l=%s' % (m.group(1), m.group(2), m.group(3), m.group(4)) if m else line)
    path = os.path.join(w, name + '.spice')
    with open(path, 'w') as f:
        f.write('\n'.join(out) + '\n')
    return path


net = cdl_to_spice(cell)
U.py('seq_characterize.py', '--spec', os.path.join(U.ROOT, 'char', 'cells', cell + '.json'),
     '--netlist', net, '--corner', 'tt', '--out', os.path.join(w, 'json', '{corner}', cell + '.json'),
     '--work', os.path.join(w, 'work'), '--constraint-index', '0.0186')
d = C.load_json(os.path.join(w, 'json', 'tt', cell + '.json'))
clkq = d['arcs'][0]['tables']
U.check(d['arcs'][0]['type'] == 'rising_edge' and d['arcs'][1]['type'] == 'clear', 'arc types')
U.check(all(0 < a < b for a, b in zip(clkq['cell_rise'][0], clkq['cell_rise'][0][1:])),
        'clk->Q rise grows with load (%.4f .. %.4f ns)' % (clkq['cell_rise'][0][0], clkq['cell_rise'][0][-1]))
U.check(all(0 < a < b for a, b in zip(clkq['cell_fall'][0], clkq['cell_fall'][0][1:])), 'clk->Q fall grows with load')
cons = {c['type']: c for c in d['constraints']}
U.check(sorted(cons) == ['hold_rising', 'recovery_rising', 'removal_rising', 'setup_rising'], 'four constraint types')
for sense in ('rise', 'fall'):
    s, h = cons['setup_rising'][sense + '_constraint'][0][0], cons['hold_rising'][sense + '_constraint'][0][0]
    U.check(s + h > 0, 'D %s: setup %.4f + hold %.4f ns is a positive window' % (sense, s, h))
rr, rm = cons['recovery_rising']['rise_constraint'][0][0], cons['removal_rising']['rise_constraint'][0][0]
U.check(rr + rm > 0, 'RESET_B: recovery %.4f + removal %.4f ns is a positive window' % (rr, rm))
U.check(all(d['pins'][p]['rise_capacitance'] > 0 for p in d['inputs']), 'pin capacitances')
U.check(len(d['leakage']) == 12 and d['cell_leakage_power'] > 0, '12 leakage states')
# issue 42: a constraint boundary taken with ngspice's default accuracy sat up to 13 ps off
# the tight-accuracy one, so every constraint deck carries the clk->Q decks' accuracy
deck_dir = os.path.join(w, 'work', 'tt', cell)
decks = [os.path.join(deck_dir, n) for n in os.listdir(deck_dir) if n.endswith('.sp')]
con_decks = [p for p in decks if os.path.basename(p).startswith('c_')]
U.check(con_decks and all(C.TRANSIENT_ACCURACY in open(p).read() for p in con_decks),
        '%d constraint decks, each with %s' % (len(con_decks), C.TRANSIENT_ACCURACY))

# Re-simulation off the table grid: the bilinear table value stays within 10 %.
import numpy as np  # noqa: E402
import seq_characterize as S  # noqa: E402
spec = C.load_json(os.path.join(U.ROOT, 'char', 'cells', cell + '.json'))
ctx, _ = S.plan_corner(spec, net, None, 'tt', os.path.join(w, 'resim'), C.kit_header('tt'), [0.0186])
os.makedirs(ctx['work'], exist_ok=True)
slew, load = 0.25, 0.05
ctx['idx2'] = [load]
_, rows, _ = S.clk_q_job(ctx, 0, slew)
for o in ('rise', 'fall'):
    tab = np.array(clkq['cell_' + o])
    i1, i2 = d['index_1'], d['index_2']
    a = max(k for k in range(len(i1) - 1) if i1[k] <= slew)
    b = max(k for k in range(len(i2) - 1) if i2[k] <= load)
    fa, fb = (slew - i1[a]) / (i1[a + 1] - i1[a]), (load - i2[b]) / (i2[b + 1] - i2[b])
    lib_v = (tab[a, b] * (1 - fa) * (1 - fb) + tab[a, b + 1] * (1 - fa) * fb +
             tab[a + 1, b] * fa * (1 - fb) + tab[a + 1, b + 1] * fa * fb)
    sim_v = rows[0][o]['delay']
    U.check(abs(lib_v / sim_v - 1) < 0.10, 'clk->Q %s at (%.2f ns, %.2f pF): table %.4f vs re-simulated %.4f ns' % (
        o, slew, load, lib_v, sim_v))

U.py('liberty_writer.py', '--corners', 'tt', '--json-root', os.path.join(w, 'json'),
     '--out-dir', os.path.join(w, 'lib'))
lib = os.path.join(w, 'lib', C.CORNERS['tt']['lib'] + '.lib')
text = open(lib).read()
for what in ('ff (IQ,IQN)', 'clear : "!RESET_B";', 'clocked_on : "CLK";', 'timing_type : setup_rising;',
             'timing_type : removal_rising;', 'timing_type : clear;', 'lu_table_template (CONSTRAINT_1x1)'):
    U.check(what in text, 'Liberty has %s' % what)
U.run([os.path.join(U.CHAR, 'sta_read_check.sh'), '--work', os.path.join(w, 'sta'), lib])

# A clocked netlist: the checks and the clk->Q path must come out of the tables.
v = os.path.join(w, 'top.v')
with open(v, 'w') as f:
    f.write('module top (CLK, D, RESET_B, Q);\n  input CLK, D, RESET_B;\n  output Q;\n'
            '  wire q0;\n  %s u0 (.CLK(CLK), .D(D), .RESET_B(RESET_B), .Q(q0));\n'
            '  %s u1 (.CLK(CLK), .D(q0), .RESET_B(RESET_B), .Q(Q));\nendmodule\n' % (cell, cell))
tcl = os.path.join(w, 'top.tcl')
with open(tcl, 'w') as f:
    f.write('\n'.join(['read_liberty %s' % lib, 'read_verilog %s' % v, 'link_design top',
                       'create_clock -name clk -period 2 [get_ports CLK]',
                       'set_input_delay 0.2 -clock clk [list [get_ports D] [get_ports RESET_B]]',
                       'set_output_delay 0.2 -clock clk [get_ports Q]',
                       'set_input_transition 0.05 [all_inputs]',
                       'report_checks -path_delay min_max -digits 4',
                       'report_checks -to u1/D -path_delay max -digits 4',
                       'report_checks -to u1/RESET_B -path_delay min_max -digits 4', '']))
out, _ = U.run(['sta', '-no_init', '-no_splash', '-exit', tcl])
U.check(not re.search(r'(?i)warning|error', out), 'OpenSTA: no warning on the clocked netlist')
for what in ('library setup time', 'library hold time', 'library recovery time', 'library removal time'):
    U.check(what in out, 'OpenSTA reports %s' % what)
U.check(re.search(r'u0/Q \(%s\)' % cell, out) is not None, 'OpenSTA times the clk->Q arc of u0')

# Planted fault: the constraint template removed -> OpenSTA warns -> the read check fails.
bad = os.path.join(w, 'bad', os.path.basename(lib))
os.makedirs(os.path.dirname(bad), exist_ok=True)
with open(bad, 'w') as f:
    f.write(re.sub(r'lu_table_template \(CONSTRAINT_1x1\) \{.*?\}\n', '', text, flags=re.S))
out, _ = U.run([os.path.join(U.CHAR, 'sta_read_check.sh'), '--work', os.path.join(w, 'sta_bad'), bad],
               expect_rc=1, quiet=True)
U.check('table template CONSTRAINT_1x1 not found' in out, 'planted: a missing constraint template is caught')
U.finish()
