#!/usr/bin/env python3
"""char/sensor/pulse_table.py writes each amplitude rounded up, never below the value the
bisection found reaching 50 % VDD (the benches read the table back)."""
import os
import random
import sys

import _util as U

sys.path.insert(0, os.path.join(U.CHAR, 'sensor'))
import pulse_table as pt  # noqa: E402

U.check(pt.table_ua(278.9741e-6) == '278.98', '278.9741 uA is written 278.98 (got %s)'
        % pt.table_ua(278.9741e-6))
U.check(pt.table_ua(268.21e-6) == '268.21', 'an exact 268.21 uA stays 268.21 (got %s)'
        % pt.table_ua(268.21e-6))
rng = random.Random(4)
xs = [rng.uniform(20e-6, 2e-3) for _ in range(2000)]
below = [x for x in xs if float(pt.table_ua(x)) * 1e-6 < x * (1 - 1e-12)]
over = [x for x in xs if float(pt.table_ua(x)) * 1e-6 > x + 0.01e-6 + 1e-15]
U.check(not below and not over, 'over 2000 amplitudes: none written below, none over 0.01 uA above '
        '(%d below, %d over)' % (len(below), len(over)))
U.finish()
