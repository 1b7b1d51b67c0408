#!/usr/bin/env python3
"""char/sensor/grid_args.py: the sensor scripts' condition grid in the order the benches ran
it before (sides, then corners, then temperatures), and each bad value refused by name."""
import os
import sys

import _util as U

sys.path.insert(0, os.path.join(U.CHAR, 'sensor'))
import grid_args as G  # noqa: E402
from common import entry  # noqa: E402


def refused(fn, *args):
    try:
        fn(*args)
    except entry.Error as e:
        return str(e)
    return None


conds = G.conditions('n,p', 'tt,ss', '-40,27')
U.check(conds == [(s, c, t) for s in 'np' for c in ('tt', 'ss') for t in (-40.0, 27.0)],
        'the grid is sides x corners x temperatures, in that order (got %s)' % conds[:3])
U.check(G.conditions('p', 'fs', '125') == [('p', 'fs', 125.0)], 'every bench corner is known (fs)')
for args, word in ((('q', 'tt', '27'), "side 'q'"), (('n', 'tt,xx', '27'), "corner 'xx'"),
                   (('n', 'tt', '27,hot'), "temperature 'hot'")):
    msg = refused(G.conditions, *args)
    U.check(msg is not None and word in msg, '%s refused: %s' % (word, msg))
ipks = {('n', 'tt', 27.0): 1e-4}
U.check(refused(G.pulses_cover, ipks, [('n', 'tt', 27.0)], 'p.csv') is None,
        'a pulse table holding every condition passes')
msg = refused(G.pulses_cover, ipks, [('n', 'tt', 27.0), ('n', 'ss', 27.0)], 'p.csv')
U.check(msg is not None and 'no row for n ss 27 C' in msg, 'one condition missing is refused: %s' % msg)
U.finish()
