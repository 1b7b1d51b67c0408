"""Fault current of the benches: the double exponential of bastos2012 eq. (1).

I(t) = A * (exp(-t/tf) - exp(-t/tr)), collected charge Q = A * (tf - tr).
The rise constant tr is fixed (TR below); the fall constant tf is solved so that the pulse
is FWHM_S wide at half its peak (the statement's 50 ps). ngspice's EXP source with equal
delays for rise and fall produces exactly this shape, so the deck line is exact.
"""
import numpy as np

TR = 5e-12      # ion-track build-up constant: short against the 50 ps width
FWHM_S = 50e-12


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
_t = np.linspace(0.0, 20 * TF, 200001)
PEAK_PER_A = _shape(_t, TR, TF).max()   # peak current per unit amplitude A


def amplitude_for_peak(ipk):
    return ipk / PEAK_PER_A


def charge(ipk):
    """Collected charge (C) of the pulse with peak current ipk (A)."""
    return amplitude_for_peak(ipk) * (TF - TR)


def source_line(name, n_from, n_to, ipk, t0):
    """ngspice current source drawing the pulse out of n_from into n_to, starting at t0."""
    a = amplitude_for_peak(ipk)
    return '%s %s %s EXP(0 %.6e %.6e %.6e %.6e %.6e)' % (name, n_from, n_to, a, t0, TR, t0, TF)


if __name__ == '__main__':
    print('tr %.3g ps  tf %.4g ps  fwhm %.4g ps  peak/A %.4f  Q per 250uA peak %.3g fC'
          % (TR * 1e12, TF * 1e12, fwhm(TR, TF) * 1e12, PEAK_PER_A, charge(250e-6) * 1e15))
