#!/usr/bin/env python3
"""Liberty groups of a flip-flop characterised by seq_characterize.py.

liberty_writer.py calls two functions of this module:
  - write_cell(w, cell, delay_tmpl, power_tmpl) for a cell whose JSON has "sequential";
  - write_templates(w, cells) after the lu_table/power templates (adds the constraint
    template, e.g. CONSTRAINT_4x4).

The cell JSON's "templates" stay the kit's delay/power templates (build_library requires them
equal across cells); the constraint table's template travels in "constraint_template".
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import drive_limit  # noqa: E402


def _lw():
    import liberty_writer  # imported late: liberty_writer imports this module in its hook
    return liberty_writer


def write_templates(w, cells):
    """lu_table_template of every distinct constraint template among sequential cells."""
    lw = _lw()
    seen = {}
    for c in cells:
        t = c.get('constraint_template')
        if not c.get('sequential') or not t:
            continue
        if t['name'] in seen and seen[t['name']] != t:
            raise ValueError('%s: constraint template %s differs between cells' % (c['cell'], t['name']))
        seen[t['name']] = t
    for name in sorted(seen):
        t = seen[name]
        w.open('lu_table_template (%s)' % name)
        w('variable_1 : %s;' % t['variable_1'])
        w('variable_2 : %s;' % t['variable_2'])
        w('index_1 ("%s");' % lw.glist(t['index_1']))
        w('index_2 ("%s");' % lw.glist(t['index_2']))
        w.close()


def _constraint_timing(w, cell, con):
    lw = _lw()
    t = cell['constraint_template']
    w.open('timing ()')
    w('related_pin : "%s";' % con['related'])
    w('timing_type : %s;' % con['type'])
    for kind in ('rise_constraint', 'fall_constraint'):
        if kind in con:
            lw.write_table(w, kind, t['name'], t['index_1'], t['index_2'], con[kind])
    w.close()


def write_cell(w, cell, delay_tmpl, power_tmpl):
    """cell group: ff (IQ,IQN), input pins with their constraints, Q with its arcs."""
    lw = _lw()
    g = lw.g
    seq = cell['sequential']
    ff = seq['ff']
    lw.open_cell(w, cell)
    w.open('ff (%s,%s)' % (ff['iq'], ff['iqn']))
    for k in ('next_state', 'clocked_on', 'clear', 'preset'):
        if ff.get(k):
            w('%s : "%s";' % (k, ff[k]))
    w.close()
    related = lw.related_pins(cell)
    for pin in cell['inputs']:
        pd = cell['pins'][pin]
        w.open('pin (%s)' % pin)
        w('direction : input;')
        if pin == seq['clock']:
            w('clock : true;')
        if pin == seq.get('data'):
            w('nextstate_type : data;')
        for r in related:
            w(r)
        rc, fc = pd['rise_capacitance'], pd['fall_capacitance']
        w('capacitance : %s;' % g((rc + fc) / 2.0))
        w('rise_capacitance : %s;' % g(rc))
        w('rise_capacitance_range (%s);' % lw.glist(pd['rise_capacitance_range']))
        w('fall_capacitance : %s;' % g(fc))
        w('fall_capacitance_range (%s);' % lw.glist(pd['fall_capacitance_range']))
        w('max_transition : %s;' % g(cell['index_1'][-1]))
        for con in cell.get('constraints', []):
            if con['pin'] == pin:
                _constraint_timing(w, cell, con)
        w.close()
    for out, func in cell['outputs'].items():
        w.open('pin (%s)' % out)
        w('direction : output;')
        w('function : "%s";' % func)
        for r in related:
            w(r)
        w('max_capacitance : %s;' % g(drive_limit.max_capacitance(cell, out)))
        for arc in cell['arcs']:
            if arc['to'] != out:
                continue
            w.open('timing ()')
            w('related_pin : "%s";' % arc['from'])
            w('timing_sense : %s;' % arc['sense'])
            w('timing_type : %s;' % arc['type'])
            for kind in ('cell_rise', 'rise_transition', 'cell_fall', 'fall_transition'):
                if kind in arc['tables']:
                    lw.write_table(w, kind, delay_tmpl, cell['index_1'], cell['index_2'],
                                   arc['tables'][kind])
            w.close()
        pwr, _, _ = lw.power_pins(cell)
        for arc in cell['arcs']:
            t = arc['tables']
            if arc['to'] != out or 'rise_power' not in t:
                continue
            w.open('internal_power ()')
            w('related_pin : "%s";' % arc['from'])
            if pwr:
                w('related_pg_pin : %s;' % pwr[0])
            for kind in ('rise_power', 'fall_power'):
                lw.write_table(w, kind, power_tmpl, cell['index_1'], cell['index_2'], t[kind])
            w.close()
        w.close()
    w.close()
