#!/usr/bin/env python3
"""Write an NLDM Liberty library from per-cell characterisation JSONs.

  liberty_writer.py --corner tt --json-dir build/char/tt --out lib/yabis_typ_1p20V_25C.lib
  liberty_writer.py --corners tt,ss,ff --json-root build/char --out-dir lib
                    [--compare lib]      # compare what was written with committed files

Cells: every *.json in the folder (sorted by cell name).  Physical-only cells (no signal pins)
get area, footprint, pg_pins and a cell_leakage_power (0 or measured).
Numbers are printed with '%.6g' so that a re-run gives byte-identical text.
"""
import argparse
import glob
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common as C  # noqa: E402
import drive_limit  # noqa: E402
import entry  # noqa: E402  (flow/, on the path through common)
import seq_liberty  # noqa: E402

PG_TYPE = {'power': 'primary_power', 'ground': 'primary_ground', 'nwell': 'nwell',
           'pwell': 'pwell'}
MAX_CAP = 0.3      # pF, the kit's largest index_2 value (tables stop there)


def g(x):
    s = '%.6g' % x
    return '0' if s == '-0' else s


def glist(xs):
    return ', '.join(g(x) for x in xs)


class W:
    def __init__(self):
        self.lines = []
        self.ind = 0

    def __call__(self, s):
        self.lines.append('  ' * self.ind + s)

    def open(self, s):
        self(s + ' {')
        self.ind += 1

    def close(self):
        self.ind -= 1
        self('}')

    def text(self):
        return '\n'.join(self.lines) + '\n'


def supply_voltage(kind, vdd):
    return vdd if kind in ('power', 'nwell') else 0.0


def write_table(w, kind, tmpl, idx1, idx2, rows):
    w.open('%s (%s)' % (kind, tmpl))
    w('index_1 ("%s");' % glist(idx1))
    w('index_2 ("%s");' % glist(idx2))
    w('values ( \\')
    for i, r in enumerate(rows):
        w('  "%s"%s' % (glist(r), ', \\' if i < len(rows) - 1 else ' \\'))
    w(');')
    w.close()


def power_pins(cell):
    sup = cell['supplies']
    pwr = [p for p, k in sup.items() if k == 'power']
    gnd = [p for p, k in sup.items() if k == 'ground']
    bias = [p for p, k in sup.items() if k in ('nwell', 'pwell')]
    return pwr, gnd, bias


def related_pins(cell):
    """related_power/ground/bias_pin lines of every signal pin (one cell has one of each)."""
    pwr, gnd, bias = power_pins(cell)
    related = []
    if pwr:
        related.append('related_power_pin : %s;' % pwr[0])
    if gnd:
        related.append('related_ground_pin : %s;' % gnd[0])
    if bias:
        related.append('related_bias_pin : "%s";' % ' '.join(bias))
    return related


def open_cell(w, cell):
    """cell group head shared by combinational and sequential cells: area, footprint, flags,
    leakage per state, pg_pins."""
    w.open('cell (%s)' % cell['cell'])
    w('area : %s;' % g(cell['area']))
    if cell.get('footprint'):
        w('cell_footprint : "%s";' % cell['footprint'])
    for flag in ('is_filler_cell', 'is_tap_cell', 'is_decap_cell'):
        if cell.get(flag):
            w('%s : true;' % flag)
    w('cell_leakage_power : %s;' % g(cell['cell_leakage_power']))
    for lk in cell.get('leakage', []):
        w.open('leakage_power ()')
        w('value : %s;' % g(lk['value']))
        w('when : "%s";' % lk['when'])
        w.close()
    for p, kind in cell['supplies'].items():
        w.open('pg_pin (%s)' % p)
        w('pg_type : %s;' % PG_TYPE[kind])
        w('voltage_name : %s;' % p)
        if kind in ('nwell', 'pwell'):
            w('physical_connection : device_layer;')
        w.close()


def write_cell(w, cell, delay_tmpl, power_tmpl):
    if cell.get('sequential'):  # flip-flops: ff group, constraints (char/seq_liberty.py)
        return seq_liberty.write_cell(w, cell, delay_tmpl, power_tmpl)
    open_cell(w, cell)
    related = related_pins(cell)
    pwr = power_pins(cell)[0]  # related_pg_pin of the power groups
    for pin in cell['inputs']:
        pd = cell['pins'][pin]
        w.open('pin (%s)' % pin)
        w('direction : input;')
        for r in related:
            w(r)
        rc, fc = pd['rise_capacitance'], pd['fall_capacitance']
        w('capacitance : %s;' % g((rc + fc) / 2.0))
        w('rise_capacitance : %s;' % g(rc))
        w('rise_capacitance_range (%s);' % glist(pd['rise_capacitance_range']))
        w('fall_capacitance : %s;' % g(fc))
        w('fall_capacitance_range (%s);' % glist(pd['fall_capacitance_range']))
        w('max_transition : %s;' % g(cell['index_1'][-1]))
        w.close()
    for out, func in cell['outputs'].items():
        w.open('pin (%s)' % out)
        w('direction : output;')
        w('function : "%s";' % func)
        for r in related:
            w(r)
        if 'index_2' in cell:  # constant outputs (tie cells) have no tables
            w('max_capacitance : %s;' % g(drive_limit.max_capacitance(cell, out)))
        for arc in cell['arcs']:
            if arc['to'] != out:
                continue
            t = arc['tables']
            w.open('timing ()')
            w('related_pin : "%s";' % arc['from'])
            w('timing_sense : %s;' % arc['sense'])
            w('timing_type : combinational;')
            if arc.get('when'):
                w('when : "%s";' % arc['when'])
                w('sdf_cond : "%s";' % arc['when'])
            for kind in ('cell_rise', 'rise_transition', 'cell_fall', 'fall_transition'):
                write_table(w, kind, delay_tmpl, cell['index_1'], cell['index_2'], t[kind])
            w.close()
        for arc in cell['arcs']:
            if arc['to'] != out:
                continue
            t = arc['tables']
            w.open('internal_power ()')
            w('related_pin : "%s";' % arc['from'])
            if pwr:
                w('related_pg_pin : %s;' % pwr[0])
            if arc.get('when'):
                w('when : "%s";' % arc['when'])
            for kind in ('rise_power', 'fall_power'):
                write_table(w, kind, power_tmpl, cell['index_1'], cell['index_2'], t[kind])
            w.close()
        w.close()
    w.close()


# What a library holds, in its banner and comment: ours, or the kit's cells run through our flow
OURS = ('YABIS standard cells', 'YABIS generated cells, tapless, characterised with ngspice')
KIT_THROUGH_OURS = ("The kit's sg13g2_stdcell counterparts of YABIS cells",
                    "the kit's cells, characterised with ngspice by the YABIS flow")


def build_library(cells, corner, libname=None, holds=OURS):
    cfg = C.CORNERS[corner]
    libname = libname or cfg['lib']
    timed = [c for c in cells if not c.get('physical_only')]
    if timed:
        ref = timed[0]
        for c in timed[1:]:
            for k in ('thresholds', 'templates', 'delay_template', 'power_template'):
                if c[k] != ref[k]:
                    raise ValueError('%s: %s differs from %s' % (c['cell'], k, ref['cell']))
        thr = ref['thresholds']
        templates = ref['templates']
    else:
        hdr = C.kit_header(corner)
        thr = {k: hdr[k] for k in hdr if 'pct' in k or k == 'slew_derate_from_library'}
        templates = hdr['templates']
    for c in cells:
        if c['corner'] != corner:
            raise ValueError('%s is for corner %s, not %s' % (c['cell'], c['corner'], corner))
    vdd = cfg['vdd']
    w = W()
    w('/* %s, %s: generated by char/liberty_writer.py from ngspice '
      'characterisation (IHP SG13G2 sg13_lv, %s). Do not edit. */' % (holds[0], libname, cfg['section']))
    w.open('library (%s)' % libname)
    w('comment : "%s";' % holds[1])
    w('delay_model : table_lookup;')
    w('technology (cmos);')
    w('time_unit : "1ns";')
    w('voltage_unit : "1V";')
    w('current_unit : "1uA";')
    w('pulling_resistance_unit : "1kohm";')
    w('leakage_power_unit : "1pW";')
    w('capacitive_load_unit (1, pf);')
    w('default_cell_leakage_power : 0;')
    w('default_fanout_load : 1;')
    w('default_inout_pin_cap : 0.006;')
    w('default_input_pin_cap : 0.006;')
    w('default_output_pin_cap : 0;')
    w('default_leakage_power_density : 0;')
    w('default_max_transition : %s;' % g(templates[ref['delay_template']]['index_1'][-1]
                                          if timed else 2.5074))
    w('in_place_swap_mode : match_footprint;')
    for k in sorted(thr):
        w('%s : %s;' % (k, g(thr[k])))
    w('nom_process : 1;')
    w('nom_temperature : %s;' % g(cfg['temp']))
    w('nom_voltage : %s;' % g(vdd))
    w('voltage_map (VDD, %s);' % g(vdd))
    w('voltage_map (VSS, 0);')
    w('voltage_map (VNW, %s);' % g(vdd))
    w('voltage_map (VPW, 0);')
    w.open('operating_conditions (%s)' % libname)
    w('process : 1;')
    w('temperature : %s;' % g(cfg['temp']))
    w('voltage : %s;' % g(vdd))
    w.close()
    w('default_operating_conditions : %s;' % libname)
    for name in sorted(templates):
        t = templates[name]
        w.open('%s (%s)' % (t['kind'], name))
        w('variable_1 : %s;' % t['variable_1'])
        w('variable_2 : %s;' % t['variable_2'])
        w('index_1 ("%s");' % glist(t['index_1']))
        w('index_2 ("%s");' % glist(t['index_2']))
        w.close()
    seq_liberty.write_templates(w, cells)
    dt = ref['delay_template'] if timed else None
    pt = ref['power_template'] if timed else None
    for c in sorted(cells, key=lambda c: c['cell']):
        write_cell(w, c, dt, pt)
    w.close()
    return w.text()


def load_cells(json_dir, lef=None):
    cells = []
    for p in sorted(glob.glob(os.path.join(json_dir, '*.json'))):
        c = C.load_json(p)
        if lef:
            a = C.lef_area(lef, c['cell'])
            if a is not None:
                c['area'] = a
        cells.append(c)
    if not cells:
        raise SystemExit('no cell JSON in %s' % json_dir)
    return cells


def write_file(path, text):
    """Written under a temporary name and renamed: a reader never sees half a library."""
    os.makedirs(os.path.dirname(os.path.abspath(path)) or '.', exist_ok=True)
    with open(path + '.tmp', 'w') as f:
        f.write(text)
    os.replace(path + '.tmp', path)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument('--corner', help='one corner (with --json-dir and --out)')
    ap.add_argument('--json-dir')
    ap.add_argument('--out')
    ap.add_argument('--corners', help='comma list (with --json-root and --out-dir)')
    ap.add_argument('--json-root', help='folder holding <corner>/<cell>.json')
    ap.add_argument('--out-dir', help='write <out-dir>/<library name>.lib')
    ap.add_argument('--lef', help='take areas from this LEF when it has the MACRO')
    ap.add_argument('--kit-cells', metavar='NAME', help="the JSONs are the kit's cells through our "
                    'flow (char/kit_spec.py): one corner, library NAME')
    ap.add_argument('--compare', metavar='DIR',
                    help='after writing, compare each file with DIR/<same name> (4 digits)')
    args = ap.parse_args(argv)
    jobs = []
    if args.corner:
        if not (args.json_dir and args.out):
            ap.error('--corner needs --json-dir and --out')
        jobs.append((args.corner, args.json_dir, args.out))
    elif args.corners:
        if not (args.json_root and args.out_dir):
            ap.error('--corners needs --json-root and --out-dir')
        for c in args.corners.split(','):
            if c not in C.CORNERS:
                ap.error('unknown corner %s' % c)
            jobs.append((c, os.path.join(args.json_root, c),
                         os.path.join(args.out_dir, C.CORNERS[c]['lib'] + '.lib')))
    else:
        ap.error('give --corner or --corners')
    if args.corner and args.corner not in C.CORNERS:
        ap.error('unknown corner %s' % args.corner)
    if args.kit_cells and not args.corner:
        ap.error('--kit-cells needs --corner')
    name, holds = (args.kit_cells, KIT_THROUGH_OURS) if args.kit_cells else (None, OURS)
    entry.check(dirs=[('JSON folder', j) for _, j, _ in jobs] + [('reference folder', args.compare)],
                files=[('LEF', args.lef)], outputs=[o for _, _, o in jobs])
    rc = 0
    for corner, jdir, out in jobs:
        text = build_library(load_cells(jdir, args.lef), corner, name, holds)
        write_file(out, text)
        print('wrote %s' % out)
        if args.compare:
            import compare_liberty
            ref = os.path.join(args.compare, os.path.basename(out))
            ok, msg = compare_liberty.compare_files(ref, out)
            print(msg)
            if not ok:
                rc = 1
    return rc


if __name__ == '__main__':
    entry.run(main)
