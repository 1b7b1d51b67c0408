#!/usr/bin/env python3
"""Planted faults must break the proof. For each side and each damage of plant_faults.py
(sleep_open, latch_cut, bulk_drop), the damaged copy goes through the checks that form the
proof (flag sets, reset clears, sleep ties the well, the latch holds) at tt 27 C; at least one of them
must FAIL. The undamaged netlists are run through the same checks by run_all.py."""
import os
import subprocess
import sys

import _common as C

PROOF = ['check_flag_sets.py', 'check_reset.py', 'check_sleep.py', 'check_latch_hold.py']


def main():
    ap = C.parser(__doc__, corners='tt', temps='27')
    ap.add_argument('--out-dir', default=os.path.join(C.ROOT, 'build', 'sensor', 'planted'))
    a = ap.parse_args()
    for side in a.sides.split(','):
        src = a.sensor_n if side == 'n' else a.sensor_p
        d = os.path.join(a.out_dir, side)
        subprocess.run([sys.executable, os.path.join(C.HERE, 'plant_faults.py'), '--side', side,
                        '--in', src, '--out-dir', d], check=True, stdout=subprocess.DEVNULL)
        for fault in ('sleep_open', 'latch_cut', 'bulk_drop'):
            bad = os.path.join(d, fault + '.spice')
            caught = []
            for chk in PROOF:
                p = subprocess.run([sys.executable, os.path.join(C.HERE, chk), '--sides', side,
                                    '--corners', a.corners, '--temps=' + a.temps,
                                    '--sensor-' + side, bad, '--design', a.design,
                                    '--pulses', a.pulses, '--jobs', str(a.jobs)],
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
                fails = [ln[6:] for ln in p.stdout.splitlines() if ln.startswith('FAIL:')]
                if 'Traceback' in p.stdout:    # a crash is not a catch
                    C.expect(False, '%s-side %s: %s crashed:\n%s' % (side, fault, chk, p.stdout[-1500:]))
                elif p.returncode != 0 and fails:
                    caught.append('%s (%s)' % (chk, '; '.join(fails)[:160]))
            C.expect(bool(caught), '%s-side planted %s caught by %s'
                     % (side, fault, ', '.join(caught) if caught else 'nothing'))
    C.finish()


if __name__ == '__main__':
    main()
