#!/usr/bin/env python3
"""The characterisation spec of a kit cell, so that our flow measures it as it measures ours.

  kit_spec.py --map yb_inv_1=sg13g2_inv_1,... --kit-cell sg13g2_inv_1 --out SPEC.json
              [--spec-dir char/cells] [--kit-lib KIT.lib] [--kit-lef KIT.lef]

A ratio of our Liberty to the kit's compares two characterisation methods as much as two
cells (issue 30: yb_inv_1 has the kit's devices and read 0.918). So the kit's counterpart goes
through our characteriser, with this spec:
- pins, functions and the ff group from the kit's Liberty; supplies from the kit's LEF (PIN
  USE POWER / GROUND: the kit's Liberty has no pg_pin);
- the arcs of every one of our cells mapped to it, renamed to the kit's output pin, with our
  input order: the same arcs under the same side inputs, so that each point compared is one
  point measured twice. No constraint (the comparison reads none).
Refused (exit 2): a counterpart whose function differs from ours, an input of ours the kit cell
lacks, or an extra kit input other than its flip-flop's clear.
"""
import argparse
import itertools
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common as C  # noqa: E402
import liberty_parse as lp  # noqa: E402
import entry  # noqa: E402  (flow/, on the path through common)

LEF_USE = {'POWER': 'power', 'GROUND': 'ground'}


def pairs_of(map_text):
    bad = [x for x in map_text.split(',') if x and len(x.split('=')) != 2]
    if bad:
        raise entry.Error('--map: want ours=kit pairs, not %s' % ', '.join(bad))
    return [tuple(x.split('=')) for x in map_text.split(',') if x]


def lef_supplies(lef_path, macro):
    """{pin: 'power'|'ground'} of MACRO's PINs whose USE is POWER or GROUND."""
    body = C.lef_macro(lef_path, macro)
    if body is None:
        raise entry.Error('%s: no MACRO %s' % (lef_path, macro))
    out = {}
    for pin in re.finditer(r'^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$', body, re.M | re.S):
        use = re.search(r'\bUSE\s+(\w+)', pin.group(2))
        if use and use.group(1) in LEF_USE:
            out[pin.group(1)] = LEF_USE[use.group(1)]
    return out


def kit_view(cell):
    """Inputs, {output: function} and the ff group's attributes of a kit Liberty cell."""
    inputs, outputs = [], {}
    for pin in cell.sub('pin'):
        d = pin.attrs.get('direction', '').strip('"')
        if d == 'input':
            inputs.append(pin.name)
        elif d == 'output':
            outputs[pin.name] = pin.attrs['function'].strip('"')
    ff = cell.one('ff')
    ffd = None
    if ff is not None:
        ffd = {k: v.strip('"') for k, v in ff.attrs.items()}
        ffd['iq'], ffd['iqn'] = [a.strip('"') for a in ff.args[:2]]
    return inputs, outputs, ffd


def same_function(f, g, pins):
    """True when the two Liberty expressions agree on every vector of pins."""
    pf, pg = C.parse_function(f), C.parse_function(g)
    return all(pf(dict(zip(pins, v))) == pg(dict(zip(pins, v)))
               for v in itertools.product((0, 1), repeat=len(pins)))


def clear_pin(ffd):
    """The pin of the ff group's clear ('!RESET_B' -> RESET_B), or None."""
    if not ffd or 'clear' not in ffd:
        return None
    return ffd['clear'].lstrip('!').strip('()')


def build(ours_specs, kit_name, kit_cell, supplies):
    inputs, outputs, ffd = kit_view(kit_cell)
    if len(outputs) != 1:
        raise entry.Error('%s: %d outputs; the comparison takes one' % (kit_name, len(outputs)))
    kit_out, kit_fn = next(iter(outputs.items()))
    order, arcs = [], []
    for s in ours_specs:
        if len(s['outputs']) != 1:
            raise entry.Error('%s: %d outputs; the comparison takes one' % (s['cell'], len(s['outputs'])))
        missing = [p for p in s['inputs'] if p not in inputs]
        if missing:
            raise entry.Error('%s lacks input(s) %s of %s' % (kit_name, ', '.join(missing), s['cell']))
        extra = [p for p in inputs if p not in s['inputs'] and p != clear_pin(ffd)]
        if extra:
            raise entry.Error('%s has input(s) %s that %s lacks' % (kit_name, ', '.join(extra), s['cell']))
        if ('sequential' in s) != (ffd is not None):
            raise entry.Error('%s and %s: one is a flip-flop, the other is not' % (s['cell'], kit_name))
        if ffd is None:
            ours_fn = next(iter(s['outputs'].values()))
            if not same_function(ours_fn, kit_fn, inputs):
                raise entry.Error('%s computes %s, %s computes %s' % (s['cell'], ours_fn, kit_name, kit_fn))
        else:
            ff = s['sequential']['ff']
            for k in ('next_state', 'clocked_on'):
                if not same_function(ff[k], ffd[k], inputs):
                    raise entry.Error('%s: %s %s, %s: %s' % (s['cell'], k, ff[k], kit_name, ffd[k]))
            if 'clear' in ff and not same_function(ff['clear'], ffd.get('clear', '0'), inputs):
                raise entry.Error('%s: clear %s, %s: %s' % (s['cell'], ff['clear'], kit_name,
                                                            ffd.get('clear')))
        order += [p for p in s['inputs'] if p not in order]
        for arc in s['arcs']:
            arc = dict(arc, to=kit_out)
            if arc not in arcs:
                arcs.append(arc)
    order += [p for p in inputs if p not in order]
    spec = {'cell': kit_name, 'footprint': kit_cell.attrs.get('cell_footprint', '').strip('"'),
            'inputs': order, 'outputs': {kit_out: kit_fn}, 'arcs': arcs, 'supplies': supplies}
    if ffd is not None:
        ff = {k: ffd[k] for k in ('iq', 'iqn', 'next_state', 'clocked_on', 'clear') if k in ffd}
        spec['sequential'] = {'ff': ff, 'clock': ffd['clocked_on'], 'data': ffd['next_state']}
        if clear_pin(ffd):
            spec['sequential']['reset'] = clear_pin(ffd)
        spec['outputs'] = {kit_out: ff['iq']}
    return spec


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument('--map', required=True, help='ours=kit,ours=kit,...')
    ap.add_argument('--kit-cell', required=True)
    ap.add_argument('--out', required=True)
    ap.add_argument('--spec-dir', default=os.path.join(os.path.dirname(os.path.abspath(__file__)), 'cells'))
    ap.add_argument('--kit-lib', default=None, help="default: the kit's typical Liberty")
    ap.add_argument('--kit-lef', default=None, help="default: the kit's sg13g2_stdcell.lef")
    a = ap.parse_args(argv)
    entry.check(kit=True, files=[('kit Liberty', a.kit_lib), ('kit LEF', a.kit_lef)],
                dirs=[('spec folder', a.spec_dir)], outputs=[a.out])
    kit_lib = a.kit_lib or C.kit_lib_path('tt')
    kit_lef = a.kit_lef or C.kit_lef_path()
    ours = [o for o, k in pairs_of(a.map) if k == a.kit_cell]
    if not ours:
        raise entry.Error('--map names no cell of ours for %s' % a.kit_cell)
    specs = []
    for o in ours:
        path = os.path.join(a.spec_dir, o + '.json')
        entry.need_file('spec', path)
        specs.append(C.load_json(path))
    cell = lp.parse_file(kit_lib).one('cell', a.kit_cell)
    if cell is None:
        raise entry.Error('%s: no cell %s' % (kit_lib, a.kit_cell))
    supplies = lef_supplies(kit_lef, a.kit_cell)
    if sorted(supplies.values()) != ['ground', 'power']:
        raise entry.Error('%s %s: want one POWER and one GROUND pin, not %s' % (kit_lef, a.kit_cell, supplies))
    C.write_json(a.out, build(specs, a.kit_cell, cell, supplies))
    print('wrote %s (from %s)' % (a.out, ', '.join(ours)))
    return 0


if __name__ == '__main__':
    entry.run(main)
