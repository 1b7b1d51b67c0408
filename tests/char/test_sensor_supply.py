#!/usr/bin/env python3
"""char/sensor/supply.py: the sensor benches run each process corner at the library's supply
(issue 29: every bench ran ss at 1.2 V, the slow library is 1.08 V). The decks of the schematic
benches and of the extracted block, and the extracted block's levels, follow it."""
import os
import sys

import _util as U
sys.path.insert(0, os.path.join(U.CHAR, 'sensor'))
import bench  # noqa: E402
import common  # noqa: E402
import monitored_sim as M  # noqa: E402
import supply  # noqa: E402

for corner in ('tt', 'ss', 'ff'):
    U.check(supply.vdd(corner) == common.CORNERS[corner]['vdd'],
            '%s: the benches supply %.2f V, the library %.2f V' % (corner, supply.vdd(corner),
                                                                  common.CORNERS[corner]['vdd']))
U.check(supply.vdd('ss') == 1.08, 'the slow corner runs at 1.08 V (lib/yabis_slow_1p08V_125C.lib)')
U.check(supply.vdd('sf') == supply.vdd('fs') == supply.vdd('tt'),
        'the mixed corners (no library corner) run at the typical supply')
try:
    supply.vdd('nokit')
    U.check(False, 'an unknown corner is an error')
except ValueError:
    U.check(True, 'an unknown corner is an error')

# the schematic bench: every source at the corner's supply (VDD, the sensors', VBP, RESET's high)
for corner in ('tt', 'ss'):
    v = supply.vdd(corner)
    text = bench.deck('n', corner, 27.0, 4.0, 6.8, fault_ipk=1e-4)
    lines = text.splitlines()
    for src in ('VDD VDD 0 ', 'VDDS VDDS 0 ', 'VDDO VDDO 0 ', 'VBP VBP 0 '):
        got = [ln for ln in lines if ln.startswith(src)]
        U.check(got == [src + '%g' % v], '%s deck: %s at %g V (%s)' % (corner, src.split()[0], v, got))
    reset = [ln for ln in lines if ln.startswith('VRESET')][0]
    U.check('PWL(0 %g ' % v in reset, '%s deck: RESET high at %g V (%s)' % (corner, v, reset))
    sleep = bench.deck('p', corner, 27.0, 1.0, 6.4667, sleep=True)
    U.check('VSLEEP SLEEP 0 %g' % v in sleep, '%s deck: SLEEP high at %g V' % (corner, v))
U.check('VBP VBP 0 0.9' in bench.deck('p', 'ss', 27.0, 1.0, 6.4667, vbp=0.9),
        'a bias reference given explicitly is kept')

# the extracted block's judges: levels at the corner's supply
lim = M.limits_default(supply.vdd('ss'))
U.check(abs(lim['flag'] - 0.54) < 1e-12 and abs(lim['clear'] - 0.108) < 1e-12 and lim['vdd'] == 1.08,
        'yb_monitored at ss: flag level 0.54 V, clear 0.108 V (%s)' % lim)
U.check(M.pwl(1.08, (0, 1e-9)).startswith('PWL(0 0 0 0 5e-11 1.08 '), 'the block\'s RESET at 1.08 V')
U.finish()
