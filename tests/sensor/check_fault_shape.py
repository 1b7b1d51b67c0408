#!/usr/bin/env python3
"""The fault source is the double exponential of bastos2012 eq. (1), 50 ps wide at half its
peak: width within limits.FWHM_TOL_S, the sampled (PWL) charge within limits.CHARGE_TOL of
A * (tf - tr), the sampled peak within limits.PEAK_TOL of the requested current.

Planted (the fault and the limit cases):
  --tf-scale S          a wrong fall constant (tf times S)
  --plant-width W       tf solved for a width of W seconds at half peak
  --plant-charge-error E  the PWL's time axis stretched so its charge is (1 + E) A (tf - tr)
  --plant-peak-error E    its currents scaled by k and its time axis by 1 / k (charge kept) so
                          its peak is (1 + E) times the requested current
"""
import argparse

import numpy as np

import _common as C  # noqa: F401  (puts char/sensor on the path)
import fault
import limits

IPK = 250e-6     # any peak: the shape does not depend on it


def pwl(tf, charge_error=None, peak_error=None):
    """(t, I) samples of the source as the benches write it, optionally damaged."""
    # a planted fall constant replaces the module's, and the peak per amplitude derived from
    # it, for this run only (as if fault.py had solved tf for another width)
    fault.TF = tf
    fault.PEAK_PER_A = fault._shape(np.linspace(0.0, 20 * tf, 200001), fault.TR, tf).max()
    pts = np.array(fault.pwl_points(IPK, 0.0))
    if charge_error is not None:
        q = float(np.trapezoid(pts[:, 1], pts[:, 0]))
        pts[:, 0] *= fault.amplitude_for_peak(IPK) * (tf - fault.TR) * (1 + charge_error) / q
    if peak_error is not None:
        k = IPK * (1 + peak_error) / pts[:, 1].max()
        pts[:, 1] *= k
        pts[:, 0] /= k
    return pts


def judge(tf, pts):
    """[(ok, what)] of the three gates on a fall constant and its samples."""
    w = fault.fwhm(fault.TR, tf)
    q = float(np.trapezoid(pts[:, 1], pts[:, 0]))
    q_ref = fault.amplitude_for_peak(IPK) * (tf - fault.TR)
    pk = pts[:, 1].max()
    return [(abs(w - fault.FWHM_S) < limits.FWHM_TOL_S,
             'pulse width at half peak %.3f ps (want %.1f within %.2f)'
             % (w * 1e12, fault.FWHM_S * 1e12, limits.FWHM_TOL_S * 1e12)),
            (abs(q / q_ref - 1) < limits.CHARGE_TOL,
             'PWL charge %.4f fC vs A(tf-tr) %.4f fC (%+.3f %%, limit %.2f %%)'
             % (q * 1e15, q_ref * 1e15, 100 * (q / q_ref - 1), 100 * limits.CHARGE_TOL)),
            (abs(pk / IPK - 1) < limits.PEAK_TOL,
             'PWL peak %.3f uA (want %.1f; %+.3f %%, limit %.2f %%)'
             % (pk * 1e6, IPK * 1e6, 100 * (pk / IPK - 1), 100 * limits.PEAK_TOL))]


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawTextHelpFormatter)
    ap.add_argument('--tf-scale', type=float, default=1.0)
    ap.add_argument('--plant-width', type=float)
    ap.add_argument('--plant-charge-error', type=float)
    ap.add_argument('--plant-peak-error', type=float)
    a = ap.parse_args()
    tf = fault.solve_tf(width=a.plant_width) if a.plant_width else fault.TF * a.tf_scale
    for ok, what in judge(tf, pwl(tf, a.plant_charge_error, a.plant_peak_error)):
        C.expect(ok, what)
    C.finish()


if __name__ == '__main__':
    main()
