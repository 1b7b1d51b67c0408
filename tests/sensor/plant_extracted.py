#!/usr/bin/env python3
"""Planted faults on a copy of an EXTRACTED sensor netlist (Magic names the devices X0..,
so the schematic faults of plant_faults.py, which find devices by name, do not apply):

  bulk_drop   the monitored-bulk port reaches none of the sensor's devices
  reset_drop  the RESET port reaches none of them (the flag cannot be cleared)
  y_large     the reference input M3 (found by its unique drawn width) made 2.5 times wider:
              Y far above Ymax, so the amplifier trips without a fault

Each damage must change the netlist (the script fails otherwise).
Usage: plant_extracted.py --side n|p --in NETLIST --fault F --out FILE
"""
import argparse
import re

BULK_PIN = {'n': 'VPW_MON', 'p': 'VNW_MON'}
M3_W = {'n': '1.02u', 'p': '0.97u'}     # schematics/sensors/yb_bbics_<side>.cdl, design point


def damage(text, side, fault):
    lines = text.splitlines()
    if fault in ('bulk_drop', 'reset_drop'):
        pin = BULK_PIN[side] if fault == 'bulk_drop' else 'RESET'
        for i, ln in enumerate(lines):
            if ln[:1].upper() in 'XC':      # devices and coupling capacitors, never the port list
                lines[i] = re.sub(r'(?<=\s)%s(?=\s)' % pin, pin + '_DROPPED', ln)
    elif fault == 'y_large':
        hits = [i for i, ln in enumerate(lines) if ln[:1].upper() == 'X' and ' w=%s ' % M3_W[side] in ln + ' ']
        if len(hits) != 1:
            raise SystemExit('expected one device of w=%s (M3), found %d' % (M3_W[side], len(hits)))
        w = float(M3_W[side][:-1]) * 2.5
        lines[hits[0]] = lines[hits[0]].replace('w=%s' % M3_W[side], 'w=%.4gu' % w)
    out = '\n'.join(lines) + '\n'
    if out == text:
        raise SystemExit('fault %s changed nothing' % fault)
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument('--side', choices=['n', 'p'], required=True)
    ap.add_argument('--in', dest='src', required=True)
    ap.add_argument('--fault', choices=['bulk_drop', 'reset_drop', 'y_large'], required=True)
    ap.add_argument('--out', required=True)
    a = ap.parse_args()
    text = open(a.src).read()
    import os
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    with open(a.out, 'w') as fh:
        fh.write('* planted fault %s on a copy of %s\n' % (a.fault, a.src) + damage(text, a.side, a.fault))
    print(a.out)


if __name__ == '__main__':
    main()
