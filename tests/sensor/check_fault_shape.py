#!/usr/bin/env python3
"""The fault source is the double exponential of bastos2012 eq. (1), 50 ps wide at half its
peak: width within 0.5 ps, the sampled (PWL) charge within 0.5 % of A * (tf - tr), peak at
the requested current within 0.5 %. --tf-scale plants a wrong fall constant."""
import argparse

import numpy as np

import _common as C
import fault


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument('--tf-scale', type=float, default=1.0)
    a = ap.parse_args()
    tf = fault.TF * a.tf_scale
    fault.TF = tf          # the planted fault changes the module's constant for this run only
    w = fault.fwhm(fault.TR, tf)
    C.expect(abs(w - 50e-12) < 0.5e-12, 'pulse width at half peak %.2f ps (want 50)' % (w * 1e12))
    ipk = 250e-6
    pts = np.array(fault.pwl_points(ipk, 0.0))
    q = float(np.trapezoid(pts[:, 1], pts[:, 0]))
    q_ref = fault.amplitude_for_peak(ipk) * (tf - fault.TR)
    C.expect(abs(q / q_ref - 1) < 0.005, 'PWL charge %.3f fC vs A(tf-tr) %.3f fC' % (q * 1e15, q_ref * 1e15))
    C.expect(abs(pts[:, 1].max() / ipk - 1) < 0.005, 'PWL peak %.1f uA (want %.1f)'
             % (pts[:, 1].max() * 1e6, ipk * 1e6))
    C.finish()


if __name__ == '__main__':
    main()
