"""Sensor benches: one ngspice deck = one sensor + the monitored block at one corner.

The block and sensor netlists are parameters (files), connected by port name, so the
extracted layout can replace the hand-written schematics later. Decks run through
char/common.py's ngspice runner and binary raw reader.
"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, '..', '..'))
sys.path.insert(0, os.path.join(ROOT, 'char'))
import common  # noqa: E402
import fault  # noqa: E402

SCH = os.path.join(ROOT, 'schematics', 'sensors')
LOAD = os.path.join(SCH, 'yb_bbics_load.spice')
SENSOR = {'n': os.path.join(SCH, 'yb_bbics_n.spice'), 'p': os.path.join(SCH, 'yb_bbics_p.spice')}
SUBCKT = {'n': 'yb_bbics_n', 'p': 'yb_bbics_p'}
CORNERS = ['tt', 'ss', 'ff', 'sf', 'fs']
TEMPS = [-40.0, 27.0, 125.0]
VDD = 1.2
T_RESET = 2e-9     # RESET held high from 0 to this time
T_FAULT = 8e-9     # fault start (after the amplifier settled from reset)
WORK = os.path.join(ROOT, 'build', 'sensor', 'work')


def model_lines(corner, temp):
    kit = common.kit_root()
    return ['.control', 'set num_threads=1',
            'pre_osdi %s' % os.path.join(kit, 'libs.tech/ngspice/osdi/psp103.osdi'), '.endc',
            '.lib %s mos_%s' % (os.path.join(kit, 'libs.tech/ngspice/models/cornerMOSlv.lib'), corner),
            # well junctions: the kit's diode corners follow the MOS corner's sense (tt/ss/ff only)
            '.lib %s dio_%s' % (os.path.join(kit, 'libs.tech/ngspice/models/cornerDIO.lib'),
                                corner if corner in ('tt', 'ss', 'ff') else 'tt'),
            '.temp %g' % temp, '.options nomod']


def _inst(name, netlist, subckt, conn, params=''):
    _, ports = common.read_subckt_ports(netlist, subckt)
    missing = [p for p in ports if p.upper() not in conn]
    if missing:
        raise ValueError('%s: no connection for ports %s' % (subckt, missing))
    return '%s %s %s %s' % (name, ' '.join(conn[p.upper()] for p in ports), subckt, params)


def deck(side, corner, temp, X, Y, *, fault_ipk=0.0, sleep=False, inputs=None, tstop=30e-9,
         tstep=10e-12, load=LOAD, sensor=None, saves=None, extra=(), reset_pulses=()):
    """Text of one bench.

    side 'n': sensor on the p-well (victim C0N1, fault out of the node into the well);
    side 'p': sensor on the NWell (victim C0N2, fault out of the well into the node).
    The other well is held at its rail by a source. inputs: dict IN k -> source spec
    (default: all 0 V, so C0N1 high / C0N2 low). reset_pulses: extra (t_on, t_off) RESET pulses.
    """
    sensor = sensor or SENSOR[side]
    L = ['* yb_bbics bench side=%s corner=%s T=%g X=%g Y=%g ipk=%g' % (side, corner, temp, X, Y, fault_ipk)]
    L += model_lines(corner, temp)
    L += ['.include %s' % load, '.include %s' % sensor]
    L += ['VDD VDD 0 %g' % VDD, 'VSS VSS 0 0', 'VBN VBN 0 0', 'VBP VBP 0 %g' % VDD]
    lc = {'VDD': 'VDD', 'VSS': 'VSS', 'VISO': 'VDD', 'VSUB': 'VSS', 'C0N1': 'C0N1', 'C0N2': 'C0N2',
          'VPW': 'VPW' if side == 'n' else 'VSS', 'VNW': 'VNW' if side == 'p' else 'VDD'}
    for k in range(10):
        lc['IN%d' % k] = 'IN%d' % k
        spec = (inputs or {}).get(k, '0')
        L.append('VIN%d IN%d 0 %s' % (k, k, spec))
    L.append(_inst('XL', load, 'yb_bbics_load', lc))
    sc = {'SLEEP': 'SLEEP', 'RESET': 'RESET', 'FLAG': 'FLAG', 'FLAG_N': 'FLAG_N', 'VDD': 'VDD',
          'VSS': 'VSS', 'VPW_MON': 'VPW', 'VBN': 'VBN', 'VNW_MON': 'VNW', 'VBP': 'VBP'}
    L.append(_inst('XS', sensor, SUBCKT[side], sc, 'X=%g Y=%g' % (X, Y) if X else ''))
    L.append('VSLEEP SLEEP 0 %g' % (VDD if sleep else 0))
    pw = ['0 %g' % VDD, '%g %g' % (T_RESET, VDD), '%g 0' % (T_RESET + 50e-12)]
    for on, off in reset_pulses:
        pw += ['%g 0' % on, '%g %g' % (on + 50e-12, VDD), '%g %g' % (off, VDD), '%g 0' % (off + 50e-12)]
    L.append('VRESET RESET 0 PWL(%s)' % ' '.join(pw))
    if fault_ipk > 0:
        if side == 'n':
            L.append(fault.source_line('IFAULT', 'C0N1', 'VPW', fault_ipk, T_FAULT))
        else:
            L.append(fault.source_line('IFAULT', 'VNW', 'C0N2', fault_ipk, T_FAULT))
    L += list(extra)
    sv = saves or ['FLAG', 'FLAG_N', 'C0N1', 'C0N2', 'VPW' if side == 'n' else 'VNW']
    L += ['.control', 'set filetype=binary', 'save %s' % ' '.join('v(%s)' % s for s in sv)
          + ' i(VDD)', 'tran %g %g' % (tstep, tstop), 'write out.raw', '.endc', '.end']
    return '\n'.join(L) + '\n'


def run(text, tag, workdir=None):
    """Run one deck in its own folder; return the raw file as dict name -> array."""
    d = os.path.join(workdir or WORK, tag)
    common.run_ngspice(text, d, 'bench')
    return common.read_raw(os.path.join(d, 'out.raw'))
