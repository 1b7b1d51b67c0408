"""Fault current of the benches: the double exponential of bastos2012 eq. (1).

I(t) = A * (exp(-t/tf) - exp(-t/tr)), collected charge Q = A * (tf - tr).
The rise constant tr is fixed (TR below); the fall constant tf is solved so that the pulse
is FWHM_S wide at half its peak (the statement's 50 ps). The deck gets it as a finely sampled
PWL source (pwl_points); tests/sensor/check_fault_shape.py bounds its width, peak and charge.
"""
import numpy as np

import limits

TR = 5e-12      # ion-track build-up constant: short against the 50 ps width
FWHM_S = limits.FWHM_S


def _shape(t, tr, tf):
    return np.exp(-t / tf) - np.exp(-t / tr)


def fwhm(tr, tf):
    """Width at half peak of the unit-amplitude pulse (dense grid, s)."""
    t = np.linspace(0.0, 20 * tf, 200001)
    s = _shape(t, tr, tf)
    above = t[s >= s.max() / 2]
    return above[-1] - above[0]


def solve_tf(tr=TR, width=FWHM_S):
    """Fall constant giving the requested width (bisection; width grows with tf)."""
    lo, hi = tr * 1.001, 10 * width
    for _ in range(80):
        mid = 0.5 * (lo + hi)
        if fwhm(tr, mid) < width:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


TF = solve_tf()


def peak_per_a(tr, tf):
    """Peak current of the unit-amplitude pulse (dense grid)."""
    return _shape(np.linspace(0.0, 20 * tf, 200001), tr, tf).max()


PEAK_PER_A = peak_per_a(TR, TF)


def amplitude_for_peak(ipk, tr=None, tf=None):
    """Amplitude A of the pulse with peak ipk; (tr, tf) default to the module's own, read at
    call time (the limit cases plant a changed TF)."""
    if tr is None and tf is None:
        return ipk / PEAK_PER_A
    return ipk / peak_per_a(TR if tr is None else tr, TF if tf is None else tf)


def charge(ipk):
    """Collected charge (C) of the pulse with peak current ipk (A)."""
    return amplitude_for_peak(ipk) * (TF - TR)


def pwl_points(ipk, t0, tr=None, tf=None):
    """(t, I) samples of the pulse: 2 ps steps over the peak, then 6 ps, to 12 tf.
    Other constants (tr, tf) than the benches' give another pulse of the same family (a
    reviewer's case names its own pair).

    A PWL source puts a breakpoint at every sample, so the simulator steps through the
    pulse finely while a large print step keeps the rest of the bench fast. The sampled
    charge is checked against A*(tf - tr) by the unit test.
    """
    a = amplitude_for_peak(ipk, tr, tf)
    tr, tf = (TR if tr is None else tr), (TF if tf is None else tf)
    ts = list(np.arange(0.0, 40e-12, 2e-12)) + list(np.arange(40e-12, 12 * tf, 6e-12))
    pts = [(t0 + t, a * float(_shape(t, tr, tf))) for t in ts]
    pts.append((t0 + 12 * tf + 5e-12, 0.0))
    return pts


def source_line(name, n_from, n_to, ipk, t0, tr=None, tf=None):
    """ngspice current source drawing the pulse out of n_from into n_to, starting at t0."""
    body = ' '.join('%.5e %.5e' % p for p in pwl_points(ipk, t0, tr, tf))
    return '%s %s %s PWL(0 0 %s)' % (name, n_from, n_to, body)


def sampled_charge(ipk):
    pts = np.array(pwl_points(ipk, 0.0))
    return float(np.trapezoid(pts[:, 1], pts[:, 0]))


if __name__ == '__main__':
    print('sampled Q %.4g fC' % (sampled_charge(250e-6) * 1e15))
    print('tr %.3g ps  tf %.4g ps  fwhm %.4g ps  peak/A %.4f  Q per 250uA peak %.3g fC'
          % (TR * 1e12, TF * 1e12, fwhm(TR, TF) * 1e12, PEAK_PER_A, charge(250e-6) * 1e15))
