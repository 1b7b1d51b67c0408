#!/usr/bin/env python3
"""Planted faults: damaged copies of a sensor's schematic netlist, made by rewriting lines.

  sleep_open  the sleep transistor M9 loses its source contact (terminal left floating)
  latch_cut   the flag latch's inner node N1 is cut: the inverter M7/M8 that drives it no longer
              reaches the rest of N1 (the set device, the reset, the other inverter's
              gates and the flag output), so nothing holds the flag but node charge
  bulk_drop   the monitored-bulk pin reaches none of the sensor's devices (tie dropped)
  reset_open  both reset devices (M13 on FN, M13B on node1) lose their drain contact

Each damage must change the netlist (the script fails otherwise), so a renamed device or
net cannot make a planted fault silently vanish.
Usage: plant_faults.py --side n|p --in NETLIST --out-dir DIR [--faults F,..]  -> DIR/<fault>.spice
(each check plants into a folder of its own: checks run side by side)
"""
import argparse
import os
import re

BULK_PIN = {'n': 'VPW_MON', 'p': 'VNW_MON'}
FAULTS = ('sleep_open', 'latch_cut', 'bulk_drop', 'reset_open')


def _device_line(lines, name):
    hits = [i for i, ln in enumerate(lines) if ln.split() and ln.split()[0].upper() == name]
    if len(hits) != 1:
        raise SystemExit('expected one device %s, found %d' % (name, len(hits)))
    return hits[0]


def damage(text, side, fault):
    lines = text.splitlines()
    if fault == 'sleep_open':
        i = _device_line(lines, 'XM9')       # XM9 d g s b model ...
        w = lines[i].split()
        w[3] = 'M9_S_OPEN'
        lines[i] = ' '.join(w)
    elif fault == 'latch_cut':
        for dev in ('XM7', 'XM8'):           # XMn d g s b: both drive N1 from FN
            i = _device_line(lines, dev)
            w = lines[i].split()
            if w[1] != 'N1' or w[2] != 'FN':
                raise SystemExit('%s is not the FN -> N1 inverter: %s' % (dev, lines[i]))
            w[1] = 'N1_CUT'
            lines[i] = ' '.join(w)
    elif fault == 'reset_open':
        for dev in ('XM13', 'XM13B'):
            i = _device_line(lines, dev)
            w = lines[i].split()
            w[1] = dev[1:] + '_D_OPEN'
            lines[i] = ' '.join(w)
    elif fault == 'bulk_drop':
        pin = BULK_PIN[side]
        for i, ln in enumerate(lines):
            if ln.split() and ln.split()[0].upper().startswith('X'):   # device lines only
                lines[i] = re.sub(r'\b%s\b' % pin, pin + '_DROPPED', ln)
    out = '\n'.join(lines) + '\n'
    if out == text:
        raise SystemExit('fault %s changed nothing' % fault)
    return out


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--side', choices=['n', 'p'], required=True)
    ap.add_argument('--in', dest='src', required=True)
    ap.add_argument('--out-dir', required=True)
    ap.add_argument('--faults', default=','.join(FAULTS))
    a = ap.parse_args()
    text = open(a.src).read()
    os.makedirs(a.out_dir, exist_ok=True)
    for f in a.faults.split(','):
        if f not in FAULTS:
            raise SystemExit('no fault %s (%s)' % (f, ', '.join(FAULTS)))
        p = os.path.join(a.out_dir, '%s.spice' % f)
        with open(p, 'w') as fh:
            fh.write('* planted fault %s on a copy of %s\n' % (f, os.path.basename(a.src)) + damage(text, a.side, f))
        print(p)


if __name__ == '__main__':
    main()
