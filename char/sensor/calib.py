"""Fault amplitude and X/Y calibration (bastos2012 sec. 4) on the sensor benches.

- pulse amplitude: peak current whose pulse drives the victim node to 50 % VDD (bisection)
- flag test: FLAG passes limits.FLAG_LEVEL (50 % VDD) within bench.WINDOW of the fault, not
  before it, and is still set at the end of the window
- Ymin(X): smallest Y that latches the flag for the calibrated fault
- Ymax(X): largest Y whose flag stays clear with no fault (block quiet)
"""
import bench
import limits
import search

VICTIM = {'n': 'C0N1', 'p': 'C0N2'}
WELL = {'n': 'VPW', 'p': 'VNW'}
Y_RANGE = (1.0, 64.0)    # Y = W(M3) / Wmin: from a minimum device up
Y_TOL = 0.02          # relative: Y found within 2 % (the paper's table gives 2-3 digits)
I_RANGE = (20e-6, 2e-3)
I_TOL = 0.002         # relative: amplitude within 0.2 %
NOMINAL = {'n': (1.0, 1.0), 'p': (1.0, 1.0)}   # sensor sizes while finding the amplitude
                                             # (only its tie and input gate touch the well)


def victim_reached(side, corner, temp, ipk, X=None, Y=None, level=limits.VICTIM_LEVEL, **kw):
    """True if the fault of peak ipk takes the victim node to level (a fraction of VDD)."""
    X, Y = (X, Y) if X else NOMINAL[side]
    r = bench.run(bench.deck(side, corner, temp, X, Y, fault_ipk=ipk,
                             tstop=bench.T_FAULT + 2e-9, saves=[VICTIM[side]], **kw))
    v = r['v(%s)' % VICTIM[side].lower()]
    lv = level * bench.VDD
    return bool(v.min() <= lv) if side == 'n' else bool(v.max() >= lv)


def pulse_amplitude(side, corner, temp, jobs=1, **kw):
    ipk, _ = search.bisect(lambda i: victim_reached(side, corner, temp, i, **kw), *I_RANGE,
                           rel_tol=I_TOL, jobs=jobs)
    return ipk


def flag_run(side, corner, temp, X, Y, ipk, window=bench.WINDOW, level=limits.FLAG_LEVEL, **kw):
    """Simulate to the end of the window; return judge_flag's verdict on the run."""
    r = bench.run(bench.deck(side, corner, temp, X, Y, fault_ipk=ipk, tstop=bench.T_FAULT + window,
                             saves=['FLAG', WELL[side]], **kw))
    return judge_flag(r, side, ipk, window, level)


def judge_flag(r, side, ipk, window=bench.WINDOW, level=limits.FLAG_LEVEL):
    """dict flagged, false_flag (flag with no fault, or before it), t_resp (s), well peak (V).

    Flagged: FLAG crosses level (a fraction of VDD) at or after the fault and by the end of
    the window, and is still above it at the window's end (latched, not a glitch).
    """
    import numpy as np
    end = bench.T_FAULT + window
    m = r['time'] <= end * (1 + 1e-9)     # ngspice's last point is tstop give or take rounding
    t, f = r['time'][m], r['v(flag)'][m]
    lv = level * bench.VDD
    t_up = bench.cross_time(t, f, lv, after=bench.T_RESET + 0.2e-9)
    w = r['v(%s)' % WELL[side].lower()][m]
    w0 = w[t <= bench.T_FAULT][-1]
    latched = bool(np.interp(end, t, f) > lv)
    # a flag raised without a fault is false whenever it comes; with a fault, only before it
    false_flag = t_up is not None and (ipk <= 0 or t_up < bench.T_FAULT)
    return {'flagged': t_up is not None and ipk > 0 and t_up >= bench.T_FAULT and latched,
            'false_flag': false_flag,
            't_resp': (t_up - bench.T_FAULT) if (t_up is not None and t_up >= bench.T_FAULT) else None,
            'well_step': float(abs(w[t >= bench.T_FAULT] - w0).max())}


def y_min(side, corner, temp, X, ipk, y_hi, jobs=1, **kw):
    """Smallest Y that latches the flag for the fault, searched below y_hi = Ymax(X).

    Above Ymax the flag sets before the fault, so 'latches for the fault' is only monotone
    in Y up to Ymax. None when even Ymax misses the fault (no working Y for this X).
    """
    if y_hi is None:
        return None

    def pred(Y):
        return flag_run(side, corner, temp, X, Y, ipk, **kw)['flagged']
    y, _ = search.bisect(pred, Y_RANGE[0], y_hi, rel_tol=Y_TOL, jobs=jobs)
    return y


def y_max(side, corner, temp, X, jobs=1, **kw):
    """Largest Y whose flag stays clear with no fault."""
    def pred(Y):    # any flag in the no-fault window is a false latch
        return flag_run(side, corner, temp, X, Y, 0.0, **kw)['false_flag']
    y, _ = search.bisect(pred, *Y_RANGE, rel_tol=Y_TOL, jobs=jobs, want='last_false')
    return y
