"""The supply of the sensor benches at each process corner.

The library's own (char/common.py CORNERS: tt 1.20 V, ss 1.08 V, ff 1.32 V): the sensors
must latch the calibrated fault where the cells are characterised, and the slow corner's
lower supply is their hardest case (issue 29: every bench ran ss at 1.2 V and the flags
missed the fault at 1.08 V). The mixed corners (sf, fs) have no library corner and run at
the typical supply.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import common  # noqa: E402

TYPICAL = 'tt'


def vdd(corner):
    """VDD (V) of the benches at this process corner."""
    if corner not in ('tt', 'ss', 'ff', 'sf', 'fs'):
        raise ValueError('no sensor corner %r (tt, ss, ff, sf, fs)' % (corner,))
    return common.CORNERS[corner if corner in common.CORNERS else TYPICAL]['vdd']
