#!/usr/bin/env python3
"""kit_spec.py: the kit counterpart's spec carries our arcs on the kit's pins and supplies,
and a counterpart that is not the same logic is refused."""
import json
import os
import _util as U

w = U.work('kit_spec')


def spec(kit_cell, pairs, rc=0):
    out = os.path.join(w, kit_cell + '.json')
    text, _ = U.py('kit_spec.py', '--map', pairs, '--kit-cell', kit_cell, '--out', out,
                   expect_rc=rc, quiet=True)
    return (json.load(open(out)) if rc == 0 else None), text


ours = json.load(open(os.path.join(U.CHAR, 'cells', 'yb_inv_1.json')))
s, _ = spec('sg13g2_inv_1', 'yb_inv_1=sg13g2_inv_1')
U.check(s['arcs'] == ours['arcs'], 'inverter: our arc, unchanged (output Y on both)')
U.check(s['supplies'] == {'VDD': 'power', 'VSS': 'ground'}, "supplies from the kit's LEF: %s" % s['supplies'])
U.check(s['inputs'] == ['A'] and list(s['outputs']) == ['Y'], 'pins A -> Y')

mux = json.load(open(os.path.join(U.CHAR, 'cells', 'yb_mux2_1.json')))
s, _ = spec('sg13g2_mux2_1', 'yb_mux2_1=sg13g2_mux2_1')
U.check([a.get('when') for a in s['arcs']] == [a.get('when') for a in mux['arcs']],
        "mux: our arcs' when conditions, so the same side inputs")
U.check(s['inputs'] == mux['inputs'], 'mux: our input order (the characteriser picks side '
        'inputs in that order)')
U.check(s['outputs'] == {'X': '(!S*A0)+(S*A1)'}, "mux: the kit's output and function")

s, _ = spec('sg13g2_dfrbpq_1', 'yb_dffq_1=sg13g2_dfrbpq_1,yb_dfrrq_1=sg13g2_dfrbpq_1')
U.check(sorted(a['from'] for a in s['arcs']) == ['CLK', 'RESET_B'],
        'flip-flop: the arcs of both of ours mapped to it, once each')
U.check(s['sequential']['reset'] == 'RESET_B' and s['sequential']['clock'] == 'CLK',
        "flip-flop: clock and clear from the kit's ff group")
U.check('constraints' not in s, 'flip-flop: no constraint (the comparison reads none)')
U.check(s['inputs'] == ['CLK', 'D', 'RESET_B'], "flip-flop: the kit's clear after our inputs")

# refused: another function, a missing or an extra input, a flip-flop against a gate
for kit_cell, pairs, text in (
        ('sg13g2_buf_1', 'yb_inv_2=sg13g2_buf_1', 'computes'),
        ('sg13g2_nand3_1', 'yb_nand2_1=sg13g2_nand3_1', 'has input(s) C that yb_nand2_1 lacks'),
        ('sg13g2_nand2_1', 'yb_nand3_1=sg13g2_nand2_1', 'lacks input(s) C of yb_nand3_1'),
        ('sg13g2_dfrbpq_1', 'yb_buf_1=sg13g2_dfrbpq_1', 'lacks input(s) A'),
        ('sg13g2_dfrbpq_1', 'yb_inv_1=sg13g2_dfrbpq_1', 'lacks input(s) A'),
        ('sg13g2_inv_1', 'yb_inv_2=sg13g2_buf_1', 'names no cell of ours for sg13g2_inv_1')):
    _, out = spec(kit_cell, pairs, rc=2)
    U.check(text in out, 'refused %s for %s: %s' % (pairs, kit_cell, out.strip()))
U.check(not os.path.exists(os.path.join(w, 'sg13g2_nand2_1.json')), 'no spec left by a refusal')
U.finish()
