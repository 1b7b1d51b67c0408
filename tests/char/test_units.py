#!/usr/bin/env python3
"""Unit checks without ngspice: boolean functions, port parsing, Liberty parse/compare/damage."""
import os
import _util as U
import common as C
import compare_liberty
import damage_liberty
import liberty_parse as lp

# boolean functions in Liberty syntax
f = C.parse_function('!(A&B)')
U.check([f({'A': a, 'B': b}) for a in (0, 1) for b in (0, 1)] == [1, 1, 1, 0], 'nand function')
f = C.parse_function('((A1*A2)+B1)')
U.check(f({'A1': 1, 'A2': 1, 'B1': 0}) == 1 and f({'A1': 1, 'A2': 0, 'B1': 0}) == 0, 'a21o function')
f = C.parse_function("A ^ B'")
U.check(f({'A': 1, 'B': 1}) == 1 and f({'A': 1, 'B': 0}) == 0, 'xor and postfix not')
f = C.parse_function('A B | !C')
U.check(f({'A': 1, 'B': 1, 'C': 1}) == 1 and f({'A': 1, 'B': 0, 'C': 1}) == 0, 'juxtaposition = and')
U.check(C.when_string({'A': 1, 'B': 0}) == 'A&!B', 'when string')

# ports are read from the .subckt line, in the file's (scrambled) order
name, ports = C.read_subckt_ports(os.path.join(U.CASES, 'inv_test.spice'))
U.check(name == 'yb_inv_1' and ports == ['Y', 'VSS', 'A', 'VDD', 'VPW', 'VNW'], 'subckt ports %s' % ports)
line = C.instance_line('X1', name, ports, {'A': 'a', 'Y': 'y', 'VDD': 'p', 'VSS': 'g',
                                           'VNW': 'p', 'VPW': 'g'})
U.check(line == 'X1 y g a p g p yb_inv_1', 'connect by name: %s' % line)
try:
    C.instance_line('X1', name, ports, {'A': 'a'})
    U.fail('missing port not detected')
except ValueError:
    U.check(True, 'missing port detected')

# sensitisation of arcs
import characterize as CH
spec = C.load_json(os.path.join(U.CASES, 'yb_nand2_1.json'))
sides, hi = CH.sensitizing_states(spec, spec['arcs'][1])
U.check(sides == [{'A': 1}] and hi == 0, 'nand2 B arc needs A=1 (%s)' % sides)

# kit Liberty header facts the benches use
hdr = C.kit_header('tt')
U.check(hdr['slew_lower_threshold_pct_rise'] == 20 and hdr['slew_upper_threshold_pct_fall'] == 80
        and hdr['input_threshold_pct_rise'] == 50 and hdr['slew_derate_from_library'] == 1,
        'kit thresholds 50 / 20-80, derate 1')
U.check(hdr['index_1'] == [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074] and
        hdr['index_2'] == [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3],
        'kit 7x7 index values (%s)' % hdr['delay_template'])

# compare_liberty: numbers inside names are structure; 4 significant digits
a = 'cell (yb_inv_1) { area : 5.4432; v ("0.123456, 2"); }'
ok, worst, _ = compare_liberty.compare_text(a, a.replace('0.123456', '0.12346'))
U.check(ok and worst > 0, 'equal at 4 digits passes, reports the difference (%.2g)' % worst)
ok, _, _ = compare_liberty.compare_text(a, a.replace('0.123456', '0.1236'))
U.check(not ok, 'different at 4 digits fails')
ok, _, _ = compare_liberty.compare_text(a, a.replace('yb_inv_1', 'yb_inv_2'))
U.check(not ok, 'a name change is a structure change')
ok, _, _ = compare_liberty.compare_text(a, a.replace('area', 'areas'))
U.check(not ok, 'text change fails')

# damage: one number halved, all else byte-identical
kit = C.kit_lib_path('tt')
text = open(kit).read()
dam, old, new = damage_liberty.damage(text, 'sg13g2_inv_1', 'cell_rise', 0, 3, 3)
U.check(new == float('%.6g' % (old / 2)) and len(dam.splitlines()) == len(text.splitlines()),
        'damage halves %g -> %g' % (old, new))
ok, _, msgs = compare_liberty.compare_text(text, dam)
U.check(not ok, 'compare_liberty catches the damage: %s' % msgs[0])
lib = lp.parse(dam)
_, _, rows = lp.table(lib.one('cell', 'sg13g2_inv_1').one('pin', 'Y').sub('timing')[0].one('cell_rise'))
U.check(rows[3][3] == new, 'damaged value sits at entry 4,4 of cell_rise')
# area from a LEF MACRO SIZE
lef = os.path.join(U.work('units'), 't.lef')
open(lef, 'w').write('MACRO yb_inv_1\n  CLASS CORE ;\n  SIZE 1.44 BY 3.78 ;\nEND yb_inv_1\n'
                     'MACRO yb_fill_1\n  SIZE 0.48 BY 3.78 ;\nEND yb_fill_1\n')
U.check(C.lef_area(lef, 'yb_inv_1') == 5.4432 and C.lef_area(lef, 'yb_fill_1') == 1.8144
        and C.lef_area(lef, 'yb_nand2_1') is None, 'LEF areas')
U.finish()
