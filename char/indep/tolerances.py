"""How close a Liberty entry must be to the independent simulation.

Each is tight enough that a factor of 2 (or 1/2), a swapped rise/fall where the two differ by
more than the tolerance, or a flipped sense fails.
"""
# delay and transition: relative to the simulated value (the benches agree within 2.4 %)
TIMING = 0.05
# internal energy: relative, with a floor for entries near zero (an inverter's fall energy)
POWER = 0.10
POWER_FLOOR_PJ = 0.0005
# pin capacitance: the Liberty's mean over the 7x7 grid against the mean of the simulated
# points (every point of the table); each simulated value inside the Liberty's range widened
# by RANGE
CAPACITANCE = 0.15
RANGE = 0.10
# leakage per state and per cell, relative, with a floor for cells without devices
LEAKAGE = 0.15
LEAKAGE_FLOOR_PW = 1.0


def within(lib, sim, rel, floor=0.0):
    return abs(lib - sim) <= rel * abs(sim) + floor


def describe(lib, sim):
    if sim == 0:
        return 'liberty %.6g, simulated 0' % lib
    return 'liberty %.6g, simulated %.6g (%+.1f %%)' % (lib, sim, 100.0 * (lib - sim) / abs(sim))
