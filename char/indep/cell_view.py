"""What the Liberty says of a cell, as plain data (from liberty_reader's groups).

view(cell_group) -> {
  'name', 'supplies': {pg pin: pg_type}, 'inputs': [pins], 'outputs': {pin: function},
  'pins': {pin: {attribute: value}} (capacitance, rise/fall_capacitance, *_range, max_*),
  'arcs': [{'from', 'to', 'when', 'sense', 'type', 'tables': {kind: (index_1, index_2, values)}}],
  'constraints': [{'pin', 'related', 'type', 'tables'}],
  'leakage': [{'when', 'value'}], 'cell_leakage_power', 'ff': {attribute: value} or None }
"""
from liberty_reader import numbers

ARC_TABLES = ('cell_rise', 'cell_fall', 'rise_transition', 'fall_transition')
POWER_TABLES = ('rise_power', 'fall_power')
CONSTRAINT_TABLES = ('rise_constraint', 'fall_constraint')
CONSTRAINT_TYPES = ('setup_rising', 'hold_rising', 'recovery_rising', 'removal_rising')


def view(cell):
    v = {'name': cell.name, 'supplies': {}, 'inputs': [], 'outputs': {}, 'pins': {},
         'arcs': [], 'constraints': [], 'leakage': [], 'ff': None,
         'cell_leakage_power': float(cell.attrs.get('cell_leakage_power', 'nan'))}
    for pg in cell.all('pg_pin'):
        v['supplies'][pg.name] = pg.attrs['pg_type']
    for lk in cell.all('leakage_power'):
        v['leakage'].append({'when': lk.attrs.get('when', ''), 'value': lk.number('value')})
    ff = cell.find('ff')
    if ff is not None:
        v['ff'] = dict(ff.attrs, state=list(ff.args))
    power = {}
    for pin in cell.all('pin'):
        direction = pin.attrs.get('direction')
        attrs = {k: float(pin.attrs[k]) for k in
                 ('capacitance', 'rise_capacitance', 'fall_capacitance', 'max_capacitance',
                  'max_transition') if k in pin.attrs}
        for k in ('rise_capacitance_range', 'fall_capacitance_range'):
            if k in pin.complex:
                attrs[k] = numbers(pin.complex[k])
        v['pins'][pin.name] = attrs
        if direction == 'input':
            v['inputs'].append(pin.name)
        elif direction == 'output':
            v['outputs'][pin.name] = pin.attrs.get('function', '')
        for ip in pin.all('internal_power'):
            key = (pin.name, ip.attrs.get('related_pin'), ip.attrs.get('when', ''))
            power[key] = {k: ip.table(k) for k in POWER_TABLES if ip.find(k)}
        for t in pin.all('timing'):
            ttype = t.attrs.get('timing_type', 'combinational')
            if ttype in CONSTRAINT_TYPES:
                v['constraints'].append({'pin': pin.name, 'related': t.attrs['related_pin'],
                                         'type': ttype, 'tables': {
                                             k: t.table(k) for k in CONSTRAINT_TABLES if t.find(k)}})
                continue
            v['arcs'].append({'from': t.attrs['related_pin'], 'to': pin.name,
                              'when': t.attrs.get('when', ''), 'sense': t.attrs.get('timing_sense'),
                              'type': ttype,
                              'tables': {k: t.table(k) for k in ARC_TABLES if t.find(k)}})
    for arc in v['arcs']:
        arc['tables'].update(power.get((arc['to'], arc['from'], arc['when']), {}))
    return v


def header(lib):
    """Thresholds as fractions and the slew derate; rise and fall must agree (one bench)."""
    thr = {}
    for key, name in (('input', 'input_threshold_pct'), ('output', 'output_threshold_pct'),
                      ('lower', 'slew_lower_threshold_pct'), ('upper', 'slew_upper_threshold_pct')):
        rise, fall = lib.number(name + '_rise'), lib.number(name + '_fall')
        if rise != fall:
            raise ValueError('%s_rise %g != _fall %g: this bench needs them equal' % (name, rise, fall))
        thr[key] = rise / 100.0
    thr['derate'] = lib.number('slew_derate_from_library')
    return thr
