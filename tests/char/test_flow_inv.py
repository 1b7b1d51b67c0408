#!/usr/bin/env python3
"""End-to-end on the hand-written test inverter (scrambled ports) plus fill and tap cells:
characterise 3 corners -> Liberty (byte-identical on re-run, --compare) -> OpenSTA read
without warnings -> re-simulation within 10% (and a halved delay caught) -> functional check
against the Verilog model (and a wrong model caught) -> kit comparison."""
import os
import shutil
import _util as U
import common as C
import liberty_parse as lp

w = U.work('flow_inv')
for sub in ('json', 'lib', 'lib2', 'sta'):
    shutil.rmtree(os.path.join(w, sub), ignore_errors=True)
net = os.path.join(U.CASES, 'inv_test.spice')
model = os.path.join(U.CASES, 'yb_inv_1.v')
cells = os.path.join(U.CHAR, 'cells')
jtmpl = os.path.join(w, 'json', '{corner}', '%s.json')

out, dt = U.py('characterize.py', '--spec', os.path.join(cells, 'yb_inv_1.json'), '--netlist', net,
               '--corner', 'tt,ss,ff', '--out', jtmpl % 'yb_inv_1', '--work', os.path.join(w, 'work'))
print('inverter, 3 corners: %.1f s' % dt)
for c in ('yb_fill_1', 'yb_tap'):
    U.py('characterize.py', '--spec', os.path.join(cells, c + '.json'), '--corner', 'tt,ss,ff',
         '--out', jtmpl % c, '--work', os.path.join(w, 'work'))

# sanity of the tables against physics and the kit's inverter of the same size
kit_cell = {}
for corner in ('tt', 'ss', 'ff'):
    d = C.load_json(os.path.join(w, 'json', corner, 'yb_inv_1.json'))
    t = d['arcs'][0]['tables']
    for k in ('cell_rise', 'cell_fall', 'rise_transition', 'fall_transition'):
        mono = all(r[j] < r[j + 1] for r in t[k] for j in range(6))
        U.check(mono and min(min(r) for r in t[k]) > 0, '%s %s positive, rising with load' % (corner, k))
    kit = lp.parse_file(C.kit_lib_path(corner)).one('cell', 'sg13g2_inv_1')
    tim = kit.one('pin', 'Y').sub('timing')[0]
    for k in ('cell_rise', 'cell_fall'):
        ref = lp.table(tim.one(k))[2][3][3]
        r = t[k][3][3] / ref
        U.check(0.5 < r < 2.0, '%s %s[4][4] %.4f ns vs kit %.4f ns (ratio %.3f)' % (
            corner, k, t[k][3][3], ref, r))
    cin = d['pins']['A']['rise_capacitance']
    U.check(0.001 < cin < 0.01, '%s input cap %.5f pF' % (corner, cin))
    U.check(all(x['value'] > 0 for x in d['leakage']), '%s leakage %s pW' % (
        corner, ', '.join('%s %.4g' % (x['when'], x['value']) for x in d['leakage'])))

# Liberty: written twice -> byte-identical; --compare passes
libdir, lib2 = os.path.join(w, 'lib'), os.path.join(w, 'lib2')
U.py('liberty_writer.py', '--corners', 'tt,ss,ff', '--json-root', os.path.join(w, 'json'),
     '--out-dir', libdir)
out, _ = U.py('liberty_writer.py', '--corners', 'tt,ss,ff', '--json-root', os.path.join(w, 'json'),
              '--out-dir', lib2, '--compare', libdir)
U.check(out.count('(byte-identical)') == 3, 'regenerated Liberty byte-identical (3 files)')
libs = [os.path.join(libdir, C.CORNERS[c]['lib'] + '.lib') for c in ('tt', 'ss', 'ff')]
U.check(all(os.path.exists(p) for p in libs), 'file names %s' % [os.path.basename(p) for p in libs])
tt_lib = libs[0]
lib = lp.parse_file(tt_lib)
fill = lib.one('cell', 'yb_fill_1')
U.check(fill is not None and not fill.sub('pin') and len(fill.sub('pg_pin')) == 4 and
        fill.attrs.get('cell_leakage_power') == '0', 'yb_fill_1 physical-only: area, 4 pg_pins, no pins')
U.check(lib.one('cell', 'yb_tap') is not None, 'yb_tap present')
pg = {p.name: p.attrs['pg_type'] for p in lib.one('cell', 'yb_inv_1').sub('pg_pin')}
U.check(pg == {'VDD': 'primary_power', 'VSS': 'primary_ground', 'VNW': 'nwell', 'VPW': 'pwell'},
        'pg_pins %s' % pg)

# a changed number is caught by --compare
text = open(libs[0]).read()
bad = text.replace('area : 5.4432;', 'area : 5.5432;', 1)
open(os.path.join(lib2, os.path.basename(libs[0])), 'w').write(bad)
out, _ = U.run(['python3', os.path.join(U.CHAR, 'compare_liberty.py'), libdir, lib2], expect_rc=1)
U.check('FAIL' in out, 'compare_liberty fails on a changed area')

# OpenSTA: no warnings on ours; a broken template is caught
sta = os.path.join(U.CHAR, 'sta_read_check.sh')
out, _ = U.run([sta, '--work', os.path.join(w, 'sta')] + libs)
U.check(out.count('PASS') == 3, 'OpenSTA reads all 3 libraries without warnings')
broken = os.path.join(w, 'broken.lib')
open(broken, 'w').write(text.replace('cell_rise (TIMING_DELAY_7x7ds1)', 'cell_rise (NO_TEMPLATE)', 1))
out, _ = U.run([sta, '--work', os.path.join(w, 'sta'), broken], expect_rc=1)
U.check('Warning' in out, 'sta_read_check fails on an OpenSTA warning')

# re-simulation at entry 4,4; a halved delay must fail
U.py('resim_check.py', '--lib', tt_lib, '--cell', 'yb_inv_1', '--netlist', net, '--corner', 'tt',
     '--work', os.path.join(w, 'resim'))
dam = os.path.join(w, 'damaged.lib')
U.py('damage_liberty.py', '--in', tt_lib, '--out', dam, '--cell', 'yb_inv_1')
out, _ = U.py('resim_check.py', '--lib', dam, '--cell', 'yb_inv_1', '--netlist', net, '--corner',
              'tt', '--work', os.path.join(w, 'resim'), expect_rc=1)
U.check('FAIL' in out, 'resim_check fails on the damaged copy')
dam2 = os.path.join(w, 'damaged_fall.lib')
U.py('damage_liberty.py', '--in', tt_lib, '--out', dam2, '--cell', 'yb_inv_1', '--table', 'cell_fall')
U.py('resim_check.py', '--lib', dam2, '--cell', 'yb_inv_1', '--netlist', net, '--corner', 'tt',
     '--work', os.path.join(w, 'resim'), expect_rc=1)

# functional check: right model passes at tt and ss, a wrong one fails
for corner in ('tt', 'ss'):
    U.py('func_check.py', '--netlist', net, '--model', model, '--corner', corner,
         '--work', os.path.join(w, 'func', corner))
wrong = os.path.join(w, 'wrong_model.v')
open(wrong, 'w').write('module yb_inv_1(input A, output Y);\n  assign Y = A;\nendmodule\n')
out, _ = U.py('func_check.py', '--netlist', net, '--model', wrong, '--corner', 'tt',
              '--work', os.path.join(w, 'func', 'wrong'), expect_rc=1)
U.check('FAIL' in out, 'func_check fails on a wrong model')

# kit comparison report
rep = os.path.join(w, 'kit_comparison.md')
out, _ = U.py('kit_compare.py', '--ours', tt_lib, '--kit', tt_lib, '--kit-own', tt_lib, '--map',
              'yb_inv_1=yb_inv_1', '--out', rep)
U.check(os.path.exists(rep) and 'yb_inv_1' in open(rep).read(), 'kit comparison written')
U.finish()
