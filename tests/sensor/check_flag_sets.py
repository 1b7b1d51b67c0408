#!/usr/bin/env python3
"""The calibrated pulse drives its victim to limits.VICTIM_LEVEL (50 % VDD) and
limits.PULSE_TOL (3 %) less does not (the table holds the threshold amplitude), and the sensor
at its design point latches the flag for it (calib.flag_run: within the window)."""
from concurrent.futures import ThreadPoolExecutor

import _common as C
import calib
import limits


def main():
    ap = C.parser(__doc__, temps='-40,27,125')
    ap.add_argument('--gates', default='pulse,flag', help='pulse (the table), flag (the sensor)')
    a = ap.parse_args()
    gates = a.gates.split(',')
    conds, dp, ipk, kw = C.setup(a)

    def one(k):
        s = k[0]
        i = ipk[k]
        return ((calib.victim_reached(*k, i, *dp[s], **kw[s]),
                 calib.victim_reached(*k, (1 - limits.PULSE_TOL) * i, *dp[s], **kw[s]))
                if 'pulse' in gates else None,
                calib.flag_run(*k, *dp[s], i, **kw[s]) if 'flag' in gates else None)
    with ThreadPoolExecutor(a.jobs) as ex:
        for k, (pulse, r) in zip(conds, ex.map(one, conds)):
            tag = '%s %s %g C' % k
            if pulse:
                full, less = pulse
                C.expect(full and not less, '%s pulse %.2f uA is the %g%% VDD threshold (reached %s, at %g%% %s)'
                         % (tag, ipk[k] * 1e6, 100 * limits.VICTIM_LEVEL, full,
                            100 * (1 - limits.PULSE_TOL), less))
            if r:
                C.expect(r['flagged'], '%s flag latched for the pulse (response %s ns, well step %.1f mV)'
                         % (tag, '%.2f' % (r['t_resp'] * 1e9) if r['t_resp'] else '-', r['well_step'] * 1e3))
    C.finish()


if __name__ == '__main__':
    main()
