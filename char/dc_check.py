#!/usr/bin/env python3
"""Stated DC test of a cell with no logic (tap, filler), on its extracted netlist.

The four supply nets must come out of extraction as four ports, and with each
driven by its own source at a different voltage (VDD 1.2, VNW 1.1, VPW 0.1,
VSS 0 V at tt) no source may deliver more than 1 nA: nothing in the cell
connects two supplies, not even through a forward-biased junction path.
"""
import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common as C  # noqa: E402

SUPPLIES = ("VDD", "VSS", "VNW", "VPW")
LIMIT_A = 1e-9


def supply_volts(corner):
    """Each supply at its own voltage, so any path between two of them carries current."""
    vdd = C.CORNERS[corner]["vdd"]
    return {"VDD": vdd, "VNW": vdd - 0.1, "VPW": 0.1, "VSS": 0.0}


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--subckt", required=True)
    ap.add_argument("--corner", default="tt", choices=sorted(C.CORNERS))
    ap.add_argument("--work", default="build/char/dc")
    a = ap.parse_args()
    C.entry.check(kit=True, files=[("netlist", a.netlist)], scratch=[a.work])
    name, ports = C.read_subckt_ports(a.netlist, a.subckt)
    have = {p.upper() for p in ports}
    missing = [s for s in SUPPLIES if s not in have]
    if missing:
        print("DC %s: FAIL (ports missing after extraction: %s)" % (name, ", ".join(missing)))
        return 1
    volts = supply_volts(a.corner)
    conn = {p: ("n_" + p.lower()) for p in ports}
    deck = ["* DC test of %s" % name] + C.model_lines(a.corner)
    deck.append(".include %s" % os.path.abspath(a.netlist))
    for s in SUPPLIES:
        deck.append("V%s n_%s 0 %g" % (s, s.lower(), volts[s]))
    for p in ports:
        if p.upper() not in SUPPLIES:
            deck.append("R%s n_%s 0 1e12" % (p, p.lower()))
    deck.append(C.instance_line("X1", name, ports, conn))
    deck += [".control", "op"] + ["print i(V%s)" % s for s in SUPPLIES] + [".endc", ".end"]
    log = C.run_ngspice("\n".join(deck) + "\n", os.path.abspath(os.path.join(a.work, name)), "dc_" + a.corner)
    worst = 0.0
    for s in SUPPLIES:
        m = re.search(r"i\(v%s\)\s*=\s*([-+0-9.eE]+)" % s.lower(), log, re.I)
        if not m:
            print("DC %s: FAIL (no current for V%s)" % (name, s))
            return 1
        worst = max(worst, abs(float(m.group(1))))
    ok = worst <= LIMIT_A
    print("DC %s: %s (largest supply current %.4g A, limit %.0e A)"
          % (name, "PASS" if ok else "FAIL", worst, LIMIT_A))
    return 0 if ok else 1


if __name__ == "__main__":
    C.entry.run(main)
