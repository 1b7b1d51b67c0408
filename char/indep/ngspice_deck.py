"""ngspice decks of the independent check: corner models, a cell instance connected by port
name, a run in its own folder, and the results of `.meas` and `print` read from ngspice's output.

Shares no code with the characteriser (char/common.py, characterize.py, seq_characterize.py):
its corner table is its own copy of the README's, so a characteriser that simulated the wrong
corner would disagree with it. Accuracy: Gear integration with a tight local truncation error
(reltol 1e-5, trtol 0.2) and a 50 ps step bound; the characteriser integrates with the
trapezoidal rule, so a blind spot of one method is not shared by the other.
"""
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(
    os.path.abspath(__file__)))), 'flow'))
import kit  # noqa: E402  (the kit's place, flow/tools.env defaults; no characteriser code)

# corner: (model section of cornerMOSlv.lib, VDD in V, temperature in C)
CORNERS = {'tt': ('mos_tt', 1.20, 25.0), 'ss': ('mos_ss', 1.08, 125.0),
           'ff': ('mos_ff', 1.32, -40.0)}
ACCURACY = '.options nomod method=gear reltol=1e-5 trtol=0.2'
STEP_BOUND_NS = 0.05
# a transient runs this far past its last measured time (a `find at=` on the last point fails)
TAIL_NS = 0.1

_RESULT = re.compile(r'^\s*([A-Za-z_][\w.()]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)', re.M)


def model_lines(corner):
    section, _, temp = CORNERS[corner]
    root = str(kit.require_kit())
    return ['.control', 'set num_threads=1',
            'pre_osdi %s/libs.tech/ngspice/osdi/psp103.osdi' % root, '.endc',
            '.lib %s/libs.tech/ngspice/models/cornerMOSlv.lib %s' % (root, section),
            '.temp %g' % temp, ACCURACY]


def subckt_ports(netlist, name):
    """Port names of `.subckt name` (continuation lines joined)."""
    with open(netlist) as f:
        text = re.sub(r'\n\+', ' ', f.read())
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == '.subckt' and words[1] == name:
            return [w for w in words[2:] if '=' not in w]
    raise ValueError('no .subckt %s in %s' % (name, netlist))


def supply_nodes(supplies, k):
    """Copy k's supply nodes: VDD and the NWell on its own source vdd<k> (whose current is the
    copy's power), VSS and the p-well on ground."""
    return {pin: ('vdd%d' % k) if kind in ('primary_power', 'nwell') else '0'
            for pin, kind in supplies.items()}


def instance(label, subckt, ports, nodes):
    """X line with each port on nodes[port] (a port missing from nodes is an error)."""
    missing = [p for p in ports if p not in nodes]
    if missing:
        raise ValueError('%s: no node for port(s) %s' % (subckt, ', '.join(missing)))
    return 'X%s %s %s' % (label, ' '.join(nodes[p] for p in ports), subckt)


def run(lines, run_dir, name):
    """Run the deck; {result name (lower case): float}. A measure that failed is absent."""
    os.makedirs(run_dir, exist_ok=True)
    path = os.path.join(run_dir, name + '.cir')
    with open(path, 'w') as f:
        f.write('\n'.join(['* ' + name] + lines + ['.end']) + '\n')
    p = subprocess.run(['ngspice', '-b', path], cwd=run_dir, capture_output=True, text=True)
    with open(os.path.join(run_dir, name + '.out'), 'w') as f:
        f.write(p.stdout + p.stderr)
    if p.returncode != 0 or 'simulation interrupted' in p.stdout + p.stderr:
        raise RuntimeError('ngspice failed on %s (rc %d): %s' % (
            path, p.returncode, (p.stdout + p.stderr)[-600:]))
    return {k.lower(): float(v) for k, v in _RESULT.findall(p.stdout)}
