#!/usr/bin/env python3
"""char/logic_levels.py (issue 32): the functional checks read 1 above 0.8 x VDD and 0 below
0.2 x VDD, neither between. The numbers here are the documented limits, typed out, so that a
moved threshold or a new way of judging a level between them fails this test."""
import _util as U
import logic_levels as L

STEP = 1e-6  # volts either side of a limit
for vdd, high, low in ((1.20, 0.960, 0.240), (1.08, 0.864, 0.216)):
    U.check(L.read(high + STEP, vdd) == 1, 'VDD %g: %g V + 1 uV reads 1' % (vdd, high))
    U.check(L.read(high - STEP, vdd) is None, 'VDD %g: %g V - 1 uV is undecided' % (vdd, high))
    U.check(L.read(low - STEP, vdd) == 0, 'VDD %g: %g V - 1 uV reads 0' % (vdd, low))
    U.check(L.read(low + STEP, vdd) is None, 'VDD %g: %g V + 1 uV is undecided' % (vdd, low))
    U.check(L.read(vdd, vdd) == 1 and L.read(0.0, vdd) == 0 and L.read(vdd / 2, vdd) is None,
            'VDD %g: the rails read 1 and 0, mid-supply is undecided' % vdd)
U.check(L.limits_text(1.2) == '1 > 0.96 V, 0 < 0.24 V', 'the limits as printed at tt')
U.check(L.margins_line([(1, 0.97), (1, 0.9612), (0, 0.0), (0, 0.2376), ('x', 0.5)]) ==
        'LEVELS model 1: lowest 0.961200 V; model 0: highest 0.237600 V',
        'the LEVELS line: lowest 1, highest 0')
U.check(L.margins_line([(1, 1.2)]) == 'LEVELS model 1: lowest 1.200000 V; model 0: highest none',
        'a level the model never asks for reads none')
U.finish()
