"""Sensor benches: one ngspice deck = one sensor + the monitored block at one corner.

The block and sensor netlists are parameters (files), connected by port name, so the
extracted layout can replace the hand-written schematics later. Decks run through
char/common.py's ngspice runner and binary raw reader.
"""
import atexit
import hashlib
import os
import re
import shutil
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, '..', '..'))
sys.path.insert(0, os.path.join(ROOT, 'char'))
import common  # noqa: E402
import fault  # noqa: E402
import limits  # noqa: E402

SCH = os.path.join(ROOT, 'schematics', 'sensors')
LOAD = os.path.join(SCH, 'yb_bbics_load.spice')
SENSOR = {'n': os.path.join(SCH, 'yb_bbics_n.spice'), 'p': os.path.join(SCH, 'yb_bbics_p.spice')}
SUBCKT = {'n': 'yb_bbics_n', 'p': 'yb_bbics_p'}
CORNERS = ['tt', 'ss', 'ff', 'sf', 'fs']
TEMPS = [-40.0, 27.0, 125.0]
VDD = 1.2
T_RESET = 1e-9     # RESET held high from 0 to this time
T_FAULT = 4e-9     # fault start (after the latch settled from reset)
WINDOW = limits.WINDOW_S     # the flag must latch within this time after the fault start
# Decks run under a root of this process's own (SENSOR_WORK, else build/sensor/work/pid<pid>):
# two checks running the same deck never share, nor delete, each other's folder.
WORK = os.environ.get('SENSOR_WORK') or os.path.join(ROOT, 'build', 'sensor', 'work',
                                                     'pid%d' % os.getpid())


def model_lines(corner, temp):
    kit = common.kit_root()
    return ['.control', 'set num_threads=1',
            'pre_osdi %s' % os.path.join(kit, 'libs.tech/ngspice/osdi/psp103.osdi'), '.endc',
            '.lib %s mos_%s' % (os.path.join(kit, 'libs.tech/ngspice/models/cornerMOSlv.lib'), corner),
            # well junctions: the kit's diode corners follow the MOS corner's sense (tt/ss/ff only)
            '.lib %s dio_%s' % (os.path.join(kit, 'libs.tech/ngspice/models/cornerDIO.lib'),
                                corner if corner in ('tt', 'ss', 'ff') else 'tt'),
            '.temp %g' % temp, '.options nomod']


def takes_xy(netlist, subckt):
    """True if the .subckt line declares the X and Y parameters (the schematic does)."""
    text = re.sub(r'\n\+', ' ', open(netlist).read())
    for ln in text.splitlines():
        w = ln.split()
        if len(w) > 1 and w[0].lower() == '.subckt' and w[1].lower() == subckt.lower():
            return any(t.upper().startswith(('X=', 'Y=')) for t in w[2:])
    raise ValueError('no .subckt %s in %s' % (subckt, netlist))


def _inst(name, netlist, subckt, conn, params=''):
    _, ports = common.read_subckt_ports(netlist, subckt)
    missing = [p for p in ports if p.upper() not in conn]
    if missing:
        raise ValueError('%s: no connection for ports %s' % (subckt, missing))
    return '%s %s %s %s' % (name, ' '.join(conn[p.upper()] for p in ports), subckt, params)


def deck(side, corner, temp, X, Y, *, fault_ipk=0.0, sleep=False, inputs=None, tstop=T_FAULT + WINDOW,
         tstep=50e-12, load=LOAD, sensor=None, saves=None, extra=(), reset_pulses=(),
         vbn=0.0, vbp=VDD, hold_ic=None):
    """Text of one bench.

    side 'n': sensor on the p-well (victim C0N1, fault out of the node into the well);
    side 'p': sensor on the NWell (victim C0N2, fault out of the well into the node).
    The other well is held at its rail by a source. inputs: dict IN k -> source spec
    (default: all 0 V, so C0N1 high / C0N2 low). reset_pulses: extra (t_on, t_off) RESET pulses.
    vbn / vbp: the bulk-bias references the pads drive (default: the rails).
    hold_ic: {node: volts} -> instead of the usual run, a long transient (tstop, RESET low)
    from the operating point found with those nodes held at those values (.ic): a latch
    state that is not a DC state decays by leakage.
    """
    sensor = os.path.abspath(sensor or SENSOR[side])   # decks run in their own folders
    load = os.path.abspath(load)
    L = ['* yb_bbics bench side=%s corner=%s T=%g X=%g Y=%g ipk=%g' % (side, corner, temp, X, Y, fault_ipk)]
    L += model_lines(corner, temp)
    L += ['.include %s' % load, '.include %s' % sensor]
    # the sensor has its own supply source VDDS so its current is measured apart from the block's
    L += ['VDD VDD 0 %g' % VDD, 'VDDS VDDS 0 %g' % VDD, 'VSS VSS 0 0', 'VBN VBN 0 %g' % vbn,
          'VBP VBP 0 %g' % vbp]
    # both wells float on their sensors' ties, as in the block (yb_monitored): the other well
    # is held by the other side's schematic sensor (below), not by a rail, so the p-well/nBuLay
    # junction between them (yb_bbics_load.spice) loads the monitored well as in the layout
    lc = {'VDD': 'VDD', 'VSS': 'VSS', 'VSUB': 'VSS', 'C0N1': 'C0N1', 'C0N2': 'C0N2',
          'VPW': 'VPW', 'VNW': 'VNW'}
    for k in range(10):
        lc['IN%d' % k] = 'IN%d' % k
        spec = (inputs or {}).get(k, '0')
        L.append('VIN%d IN%d 0 %s' % (k, k, spec))
    L.append(_inst('XL', load, 'yb_bbics_load', lc))
    sc = {'SLEEP': 'SLEEP', 'RESET': 'RESET', 'FLAG': 'FLAG', 'FLAG_N': 'FLAG_N', 'VDD': 'VDDS',
          'VSS': 'VSS', 'VPW_MON': 'VPW', 'VBN': 'VBN', 'VNW_MON': 'VNW', 'VBP': 'VBP'}
    # an extracted sensor is fixed at its design point: it takes no X/Y parameters
    L.append(_inst('XS', sensor, SUBCKT[side], sc,
                   'X=%g Y=%g' % (X, Y) if X and takes_xy(sensor, SUBCKT[side]) else ''))
    # the other side's sensor on the other well, its own supply VDDO (not in the block's or the
    # sensor's current); only its tie M1, sleep device M9 and input gate touch that well, so its
    # X and Y (here 1, 1) do not matter to the bench
    other = 'n' if side == 'p' else 'p'
    L += ['.include %s' % os.path.abspath(SENSOR[other]), 'VDDO VDDO 0 %g' % VDD]
    oc = dict(sc, FLAG='FLAGO', FLAG_N='FLAG_NO', VDD='VDDO')
    L.append(_inst('XO', SENSOR[other], SUBCKT[other], oc, 'X=1 Y=1'))
    L.append('VSLEEP SLEEP 0 %g' % (VDD if sleep else 0))
    pw = ['0 %g' % VDD, '%g %g' % (T_RESET, VDD), '%g 0' % (T_RESET + 50e-12)]
    for on, off in reset_pulses:
        pw += ['%g 0' % on, '%g %g' % (on + 50e-12, VDD), '%g %g' % (off, VDD), '%g 0' % (off + 50e-12)]
    L.append('VRESET RESET 0 %s' % ('0' if hold_ic else 'PWL(%s)' % ' '.join(pw)))
    if hold_ic:
        L.append('.ic %s' % ' '.join('v(%s)=%g' % kv for kv in hold_ic.items()))
    if fault_ipk > 0:
        if side == 'n':
            L.append(fault.source_line('IFAULT', 'C0N1', 'VPW', fault_ipk, T_FAULT))
        else:
            L.append(fault.source_line('IFAULT', 'VNW', 'C0N2', fault_ipk, T_FAULT))
    L += list(extra)
    sv = saves or ['FLAG', 'FLAG_N', 'C0N1', 'C0N2', 'VPW' if side == 'n' else 'VNW']
    L += ['.control', 'set filetype=binary', 'save %s' % ' '.join('v(%s)' % s for s in sv)
          + ' i(VDD) i(VDDS) i(VBN) i(VBP)', 'tran %g %g' % (tstep, tstop),
          'write out.raw',
          '.endc', '.end']
    return '\n'.join(L) + '\n'


def toggle_inputs(period, n_edges, t_start, slew=30e-12):
    """Every chain input toggles with the given period (all in phase: the well sees the
    junction currents of all chains at once, the worst case), n_edges edges from t_start."""
    half = period / 2
    spec = 'PULSE(0 %g %g %g %g %g %g %d)' % (VDD, t_start, slew, slew, half - slew, period,
                                              (n_edges + 1) // 2)
    return {k: spec for k in range(10)}


_ROOTS = set()


def run(text, tag=None, workdir=None, keep=False):
    """Run one deck in its own folder; return the raw file as dict name -> array.

    The folder is new for every run (named after the tag, else the deck's hash, plus a unique
    suffix), so parallel runs of one deck, in threads or processes, never meet; it is removed
    afterwards unless keep is set. No wall-clock limit: ngspice's own step and iteration
    limits end a run, and CI's own limit catches a hang.
    """
    root = workdir or WORK
    os.makedirs(root, exist_ok=True)
    if root not in _ROOTS:
        _ROOTS.add(root)
        atexit.register(_remove_if_empty, root)
    tag = tag or hashlib.sha1(text.encode()).hexdigest()[:16]
    d = tempfile.mkdtemp(prefix=tag + '-', dir=root)
    with open(os.path.join(d, 'bench.sp'), 'w') as f:
        f.write(text)
    p = subprocess.run(['ngspice', '-b', 'bench.sp'], cwd=d, stdout=subprocess.PIPE,
                       stderr=subprocess.STDOUT, text=True)
    if p.returncode != 0 or re.search(r'^\s*(Error|.*fatal)', p.stdout, re.M | re.I):
        with open(os.path.join(d, 'bench.log'), 'w') as f:
            f.write(p.stdout)
        raise RuntimeError('ngspice failed in %s (rc %d):\n%s' % (d, p.returncode, p.stdout[-2000:]))
    raw = common.read_raw(os.path.join(d, 'out.raw'))
    if not keep:
        shutil.rmtree(d, ignore_errors=True)
    return raw


def _remove_if_empty(d):
    try:
        os.rmdir(d)
    except OSError:     # a kept or failed run's folder stays for reading
        pass


def cross_time(t, v, level, rising=True, after=0.0):
    """First time v crosses level (linear interpolation) after 'after'; None if never."""
    import numpy as np
    m = t >= after
    t, v = t[m], v[m]
    s = (v >= level) if rising else (v <= level)
    if not s.any():
        return None
    i = int(np.argmax(s))
    if i == 0:
        return float(t[0])
    return float(t[i - 1] + (level - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1]))
