"""Shared pieces of the characterisation scripts (standard library + numpy).

- corners (model section, supply, temperature) and Liberty library names
- kit paths, kit Liberty header facts (thresholds, templates)
- SPICE .subckt port parsing (connect by name)
- boolean functions in Liberty syntax
- ngspice runner and binary raw-file reader
"""
import json
import os
import re
import subprocess
import sys
import tempfile

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
# the kit's place and its check (flow/kit.py, defaults in flow/tools.env) and the entry guard
sys.path.append(os.path.join(os.path.dirname(HERE), 'flow'))
import entry  # noqa: E402,F401
import kit as K  # noqa: E402

CORNERS = {
    # corner: model section, VDD (V), temperature (C), library name, kit lib file stem
    'tt': dict(section='mos_tt', vdd=1.20, temp=25.0, lib='yabis_typ_1p20V_25C',
               kit='sg13g2_stdcell_typ_1p20V_25C'),
    'ss': dict(section='mos_ss', vdd=1.08, temp=125.0, lib='yabis_slow_1p08V_125C',
               kit='sg13g2_stdcell_slow_1p08V_125C'),
    'ff': dict(section='mos_ff', vdd=1.32, temp=-40.0, lib='yabis_fast_1p32V_m40C',
               kit='sg13g2_stdcell_fast_1p32V_m40C'),
}


def kit_root():
    """The checked kit folder (kit.KitError, one line under entry.run, when it is not there)."""
    return os.path.abspath(str(K.require_kit()))


def kit_lib_path(corner):
    return os.path.join(kit_root(), 'libs.ref', 'sg13g2_stdcell', 'lib',
                        CORNERS[corner]['kit'] + '.lib')


def kit_lef_path():
    return os.path.join(kit_root(), 'libs.ref', 'sg13g2_stdcell', 'lef', 'sg13g2_stdcell.lef')


# Characterisation transients: ngspice's defaults (reltol 1e-3, trtol 7) let its step grow to
# the print step through an output edge of a few ps, so a fast output behind a slow input
# came out up to 32 % slow (yb_dffq_1 clk->Q at 1 fF, issue 28). A tight local truncation
# error makes the solver shorten its own steps over every edge; measured on yb_mux2_1 at tt
# against a run with 1/20 of the print step: transitions within 0.5 % (16 % before).
TRANSIENT_ACCURACY = '.options reltol=1e-5 trtol=0.2'
# With that control the largest step need not follow the print step: a 50 ps bound gave the
# same yb_mux2_1 tables (delays and transitions within 0.1 %, energies 0.3 %) at 43 % of the CPU.
STEP_BOUND_NS = 0.05


# An output edge's window ends only when the output is this close to its rail (fraction of
# VDD): what is left of the edge flows in the next edge's window and is counted as its
# internal energy. At 2 % it was up to 0.02 * C * VDD^2, half the internal energy of an edge
# at 0.3 pF (yb_xor2_1, yb_nand3_1 at the slowest input; issue 28).
SETTLED_FRACTION = 0.001


def model_lines(corner):
    kit = kit_root()
    return [
        '.control',
        'set num_threads=1',  # one OpenMP thread: decks run in parallel processes instead
        'pre_osdi %s' % os.path.join(kit, 'libs.tech/ngspice/osdi/psp103.osdi'),
        '.endc',
        '.lib %s %s' % (os.path.join(kit, 'libs.tech/ngspice/models/cornerMOSlv.lib'),
                        CORNERS[corner]['section']),
        '.temp %g' % CORNERS[corner]['temp'],
        '.options nomod',
    ]


# ---------------------------------------------------------------- kit header facts
_HDR_KEYS = ['input_threshold_pct_rise', 'input_threshold_pct_fall',
             'output_threshold_pct_rise', 'output_threshold_pct_fall',
             'slew_lower_threshold_pct_rise', 'slew_lower_threshold_pct_fall',
             'slew_upper_threshold_pct_rise', 'slew_upper_threshold_pct_fall',
             'slew_derate_from_library']


def kit_header(corner, ref_cell='sg13g2_inv_1'):
    """Thresholds, derate and the 7x7 templates the kit uses for ref_cell's tables."""
    import liberty_parse as lp
    lib = lp.parse_file(kit_lib_path(corner))
    hdr = {k: lp.fnum(lib.attrs[k]) for k in _HDR_KEYS}
    for k in ('time_unit', 'capacitive_load_unit', 'leakage_power_unit', 'voltage_unit',
              'current_unit'):
        if k in lib.attrs:
            hdr[k] = lib.attrs[k].strip('"')
    cap = lib.get_complex('capacitive_load_unit')
    if cap:
        hdr['capacitive_load_unit'] = cap[0]
    cell = lib.one('cell', ref_cell)
    timing = cell.one('pin', 'Y').sub('timing')[0]
    tmpl_name = timing.one('cell_rise').name
    power = cell.one('pin', 'Y').sub('internal_power')[0]
    ptmpl_name = power.one('rise_power').name
    templates = {}
    for nm in (tmpl_name, ptmpl_name):
        t = lp.template(lib, nm)
        templates[nm] = {
            'kind': t.gtype,
            'variable_1': t.attrs['variable_1'],
            'variable_2': t.attrs['variable_2'],
            'index_1': lp.numbers(t.get_complex('index_1')[0][0]),
            'index_2': lp.numbers(t.get_complex('index_2')[0][0]),
        }
    i1, i2, _ = lp.table(timing.one('cell_rise'))
    hdr['delay_template'] = tmpl_name
    hdr['power_template'] = ptmpl_name
    hdr['templates'] = templates
    hdr['index_1'] = i1
    hdr['index_2'] = i2
    if i1 != templates[tmpl_name]['index_1'] or i2 != templates[tmpl_name]['index_2']:
        raise RuntimeError('kit table index differs from its template')
    return hdr


# ---------------------------------------------------------------- SPICE netlists
def read_subckt_ports(netlist, subckt=None):
    """Return (name, [ports]) of the .subckt (first one, or the named one). Handles '+' lines."""
    with open(netlist) as f:
        lines = f.read().splitlines()
    joined = []
    for ln in lines:
        if ln.startswith('+') and joined:
            joined[-1] += ' ' + ln[1:]
        else:
            joined.append(ln)
    for ln in joined:
        w = ln.split()
        if w and w[0].lower() == '.subckt':
            name = w[1]
            ports = [p for p in w[2:] if '=' not in p and p.lower() != 'params:']
            if subckt is None or name.lower() == subckt.lower():
                return name, ports
    raise ValueError('no .subckt %s in %s' % (subckt or '', netlist))


def instance_line(inst, subckt, ports, conn):
    """X line connecting by port name; conn maps port name (case-insensitive) -> node."""
    lc = {k.lower(): v for k, v in conn.items()}
    nodes = []
    for p in ports:
        if p.lower() not in lc:
            raise ValueError('port %s of %s not connected (have %s)' % (p, subckt, sorted(conn)))
        nodes.append(lc[p.lower()])
    return '%s %s %s' % (inst, ' '.join(nodes), subckt)


# ---------------------------------------------------------------- boolean functions
_FTOK = re.compile(r"\s*(?:(?P<id>[A-Za-z_][A-Za-z0-9_\[\]]*)|(?P<op>[!()&|^*+'])|(?P<c>[01]))")


def parse_function(expr):
    """Liberty function string -> callable(dict name->0/1) -> 0/1.
    Operators: ! (prefix), ' (postfix), & * (and, also juxtaposition), | + (or), ^ (xor)."""
    toks = []
    pos = 0
    s = expr.strip().strip('"')
    while pos < len(s):
        m = _FTOK.match(s, pos)
        if not m or m.end() == pos:
            if s[pos:].strip() == '':
                break
            raise ValueError('bad function %r at %d' % (expr, pos))
        pos = m.end()
        if m.group('id'):
            toks.append(('id', m.group('id')))
        elif m.group('op'):
            toks.append(('op', m.group('op')))
        else:
            toks.append(('c', int(m.group('c'))))
    idx = [0]

    def peek():
        return toks[idx[0]] if idx[0] < len(toks) else None

    def take():
        t = toks[idx[0]]
        idx[0] += 1
        return t

    def p_or():
        a = p_xor()
        while peek() in (('op', '|'), ('op', '+')):
            take()
            b = p_xor()
            a = (lambda x, y: lambda e: x(e) | y(e))(a, b)
        return a

    def p_xor():
        a = p_and()
        while peek() == ('op', '^'):
            take()
            b = p_and()
            a = (lambda x, y: lambda e: x(e) ^ y(e))(a, b)
        return a

    def p_and():
        a = p_not()
        while True:
            t = peek()
            if t in (('op', '&'), ('op', '*')):
                take()
            elif t is not None and (t[0] in ('id', 'c') or t in (('op', '!'), ('op', '('))):
                pass  # juxtaposition = and
            else:
                return a
            b = p_not()
            a = (lambda x, y: lambda e: x(e) & y(e))(a, b)

    def p_not():
        if peek() == ('op', '!'):
            take()
            a = p_not()
            return lambda e: 1 - a(e)
        a = p_atom()
        while peek() == ('op', "'"):
            take()
            a = (lambda x: lambda e: 1 - x(e))(a)
        return a

    def p_atom():
        t = take()
        if t == ('op', '('):
            a = p_or()
            if take() != ('op', ')'):
                raise ValueError('missing ) in %r' % expr)
            return a
        if t[0] == 'id':
            name = t[1]
            return lambda e: int(e[name]) & 1
        if t[0] == 'c':
            v = t[1]
            return lambda e: v
        raise ValueError('unexpected %r in %r' % (t, expr))

    f = p_or()
    if idx[0] != len(toks):
        raise ValueError('trailing tokens in %r' % expr)
    return f


def when_string(assign):
    """{'A':1,'B':0} -> 'A&!B' (in the given order)."""
    return '&'.join((k if v else '!' + k) for k, v in assign.items())


# ---------------------------------------------------------------- ngspice
def run_ngspice(deck_text, workdir, name):
    """Write deck, run ngspice -b, return (stdout+stderr text). Raises on failure."""
    os.makedirs(workdir, exist_ok=True)
    path = os.path.join(workdir, name + '.sp')
    with open(path, 'w') as f:
        f.write(deck_text)
    p = subprocess.run(['ngspice', '-b', path], cwd=workdir, stdout=subprocess.PIPE,
                       stderr=subprocess.STDOUT, text=True)
    log = p.stdout
    with open(os.path.join(workdir, name + '.log'), 'w') as f:
        f.write(log)
    if p.returncode != 0 or re.search(r'^\s*(Error|.*fatal)', log, re.M | re.I):
        raise RuntimeError('ngspice failed on %s (rc %d):\n%s' % (path, p.returncode, log[-3000:]))
    return log


def read_raw(path):
    """ngspice binary (or ascii) raw file -> dict name -> numpy array (real analyses)."""
    with open(path, 'rb') as f:
        data = f.read()
    names = []
    npts = nvars = None
    pos = 0
    while True:
        end = data.index(b'\n', pos)
        line = data[pos:end].decode('latin-1')
        pos = end + 1
        if line.startswith('No. Variables:'):
            nvars = int(line.split(':')[1])
        elif line.startswith('No. Points:'):
            npts = int(line.split(':')[1])
        elif line.startswith('Flags:') and 'complex' in line:
            raise ValueError('complex raw not supported')
        elif line.startswith('Variables:'):
            for _ in range(nvars):
                end = data.index(b'\n', pos)
                w = data[pos:end].decode('latin-1').split()
                pos = end + 1
                names.append(w[1].lower())
        elif line.startswith('Binary:'):
            arr = np.frombuffer(data, dtype='<f8', count=npts * nvars, offset=pos)
            arr = arr.reshape(npts, nvars)
            return {n: arr[:, k].copy() for k, n in enumerate(names)}
        elif line.startswith('Values:'):
            vals = data[pos:].decode('latin-1').split()
            out = np.zeros((npts, nvars))
            k = 0
            for p in range(npts):
                k += 1  # point index
                for v in range(nvars):
                    out[p, v] = float(vals[k].split(',')[0])
                    k += 1
            return {n: out[:, j] for j, n in enumerate(names)}


def load_json(path):
    with open(path) as f:
        return json.load(f)


def write_json(path, obj):
    d = os.path.dirname(os.path.abspath(path))
    os.makedirs(d, exist_ok=True)
    tmp = tempfile.NamedTemporaryFile('w', dir=d, delete=False, suffix='.tmp')
    with tmp:
        json.dump(obj, tmp, indent=1, sort_keys=True)
        tmp.write('\n')
    os.replace(tmp.name, path)


def lef_macro(lef_path, macro):
    """The text between MACRO <macro> and its END, or None."""
    with open(lef_path) as f:
        text = f.read()
    m = re.search(r'^\s*MACRO\s+%s\s*$(.*?)^\s*END\s+%s\s*$' % (re.escape(macro), re.escape(macro)),
                  text, re.M | re.S)
    return m.group(1) if m else None


def lef_area(lef_path, macro):
    """MACRO <macro> ... SIZE w BY h ; -> w*h, or None."""
    if not lef_path or not os.path.exists(lef_path):
        return None
    body = lef_macro(lef_path, macro)
    if body is None:
        return None
    s = re.search(r'SIZE\s+([0-9.eE+-]+)\s+BY\s+([0-9.eE+-]+)', body)
    if not s:
        return None
    return round(float(s.group(1)) * float(s.group(2)), 6)
