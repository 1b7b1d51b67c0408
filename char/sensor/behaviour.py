"""Benches of the calibrated sensor: flag under switching noise, reset, supply currents.

Each function runs one or two decks and returns plain numbers; the checks in tests/sensor
and the tables in reports/sensor call them.
"""
import numpy as np

import bench
import calib
import input_edges

NOISE_PERIOD = 500e-12   # input period of every chain: an edge every 250 ps, about the
                         # 10-stage chain's own delay, so edges travel the chains back to back
NOISE_EDGES = 100
CHAINS = 10              # the monitored block's chains, IN0..IN9 (bench.deck drives them all)


def _mean_after(t, v, t0):
    m = t >= t0
    return float(np.trapezoid(v[m], t[m]) / (t[m][-1] - t[m][0]))


def noise(side, corner, temp, X, Y, edges=NOISE_EDGES, period=NOISE_PERIOD, **kw):
    """All 10 chains toggle `edges` times, no fault: flag must stay clear.

    Returns flag_max (V), well peak deviation from its quiet value (V), block average supply
    current while switching (A), and the input edges the simulation made over the window the
    flag is judged in (crossings of VDD/2, input_edges.py): 'edges' the fewest of any chain
    input (every chain made at least that many; the gate's count), 'edges_each' per input.
    """
    t_start = bench.T_RESET + 1e-9
    t_end = t_start + edges * period / 2
    ins = ['IN%d' % k for k in range(CHAINS)]
    r = bench.run(bench.deck(side, corner, temp, X, Y, tstop=t_end + 2e-9, tstep=10e-12,
                             inputs=bench.toggle_inputs(period, edges, t_start),
                             saves=['FLAG', calib.WELL[side]] + ins, **kw))
    t = r['time']
    w = r['v(%s)' % calib.WELL[side].lower()]
    quiet = w[t <= t_start][-1]
    m = t >= t_start
    judged = t > bench.T_RESET + 0.2e-9
    each = input_edges.per_input(r, ins, bench.VDD / 2, judged)
    return {'flag_max': float(r['v(flag)'][judged].max()),
            'well_dev': float(np.abs(w[m] - quiet).max()),
            'i_block': -_mean_after(t[m & (t <= t_end)], r['i(vdd)'][m & (t <= t_end)], t_start),
            'edges': min(each.values()), 'edges_each': [each[k] for k in ins]}


RESET_AFTER = 80e-9     # reset this long after the fault: the well has returned to its tie
                        # (time constant about 15 ns), so the amplifier no longer sees it


def reset_clears(side, corner, temp, X, Y, ipk, **kw):
    """Fault sets the flag; it holds until a RESET pulse RESET_AFTER the fault, which
    clears it; it stays clear.

    Returns flag level just before the reset, and the maximum flag level from 1 ns after
    the reset pulse to 6 ns after it.
    """
    t_on = bench.T_FAULT + RESET_AFTER
    t_off = t_on + 1e-9
    r = bench.run(bench.deck(side, corner, temp, X, Y, fault_ipk=ipk, tstop=t_off + 6e-9,
                             tstep=100e-12, reset_pulses=[(t_on, t_off)], saves=['FLAG'], **kw))
    t, f = r['time'], r['v(flag)']
    return {'before': float(f[t <= t_on][-1]),
            'after_max': float(f[t >= t_off + 1e-9].max())}


SUPPLY_STOP = 300e-9    # quiet run length: the well settles through its tie in 12-24 ns, so
SUPPLY_AVG = 50e-9      # the last 50 ns hold static currents only (no displacement current)


def supply(side, corner, temp, X, Y, sleep, **kw):
    """Sensor supply current (A, from its own VDD) with the block quiet, after reset."""
    r = bench.run(bench.deck(side, corner, temp, X, Y, sleep=sleep, tstop=SUPPLY_STOP, tstep=1e-9,
                             saves=['FLAG'], **kw))
    t = r['time']
    t0 = SUPPLY_STOP - SUPPLY_AVG
    return {'i_sensor': -_mean_after(t, r['i(vdds)'], t0),
            'i_block': -_mean_after(t, r['i(vdd)'], t0),
            'flag_end': float(r['v(flag)'][-1])}


def well_tie(side, corner, temp, X, Y, sleep, offset=0.2, **kw):
    """Well voltage with the bias reference moved `offset` V towards forward bias.

    Awake the tie must take the well to the reference; asleep the sleep transistor must
    take it to its rail against the tie. Returns the well voltage, reference and rail (V).
    """
    ref = offset if side == 'n' else bench.VDD - offset
    r = bench.run(bench.deck(side, corner, temp, X, Y, sleep=sleep, tstop=12e-9, tstep=100e-12,
                             saves=[calib.WELL[side]], vbn=ref if side == 'n' else 0.0,
                             vbp=ref if side == 'p' else bench.VDD, **kw))
    return {'well': float(r['v(%s)' % calib.WELL[side].lower()][-1]), 'ref': ref,
            'rail': 0.0 if side == 'n' else bench.VDD}
