#!/usr/bin/env python3
"""DC gate (char/dc_check.py: no supply delivers more than 1 nA) at its limit: a resistor
between two supplies in a copy of a cell's extracted netlist, sized to leak 0.9 nA or 1.1 nA.

  gate_dc.py --cell yb_fill_1 --between VDD,VSS --leak-na 0.9 --expect pass|fail --work DIR

R = |V(a) - V(b)| / leak with the voltages dc_check applies (dc_check.supply_volts). The
case is placed when dc_check's largest supply current is the planted leak (within 1 %: the
cell itself leaks far less). Past the limit it must fail on that current, not on a port.
"""
import argparse
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "char"))
import dc_check  # noqa: E402
import gate_cases  # noqa: E402

B = ROOT / "build"
PLACE_REL = 0.01


def resistor(volts, a, b, leak_a):
    """Ohms between supplies a and b for a leak of leak_a amperes."""
    return abs(volts[a] - volts[b]) / leak_a


def plant(text, subckt, a, b, ohms):
    """Netlist text with 'Rgate a b ohms' as the last line of subckt."""
    m = re.search(r"(?mi)^\.subckt\s+%s\b.*?^(\.ends)" % re.escape(subckt), text, re.S)
    if not m:
        raise ValueError("no subckt %s" % subckt)
    return text[:m.start(1)] + "Rgate %s %s %.6g\n" % (a, b, ohms) + text[m.start(1):]


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--between", required=True, help="two supplies, e.g. VDD,VSS")
    ap.add_argument("--leak-na", type=float, required=True)
    ap.add_argument("--expect", required=True, choices=["pass", "fail"])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--work", required=True)
    a = ap.parse_args()
    s1, s2 = a.between.split(",")
    top = "ctx_" + a.cell
    good = B / "pex" / a.cell / (top + ".pex.spice")
    leak = a.leak_na * 1e-9
    ohms = resistor(dc_check.supply_volts(a.corner), s1, s2, leak)
    work = Path(a.work)
    work.mkdir(parents=True, exist_ok=True)
    bad = work / (top + ".pex.spice")
    bad.write_text(plant(good.read_text(), top, s1, s2, ohms))
    print("%s: %.6g ohm between %s and %s (%.2f nA)" % (bad, ohms, s1, s2, a.leak_na))
    rc, out = gate_cases.run([ROOT / "char" / "dc_check.py", "--netlist", bad, "--subckt", top,
                              "--corner", a.corner, "--work", work / "dc"])
    m = re.search(r"largest supply current ([-+0-9.eE]+) A", out)
    placed = bool(m) and abs(float(m.group(1)) - leak) <= PLACE_REL * leak
    what = "%s leaking %.2f nA between %s and %s" % (a.cell, a.leak_na, s1, s2)
    return gate_cases.verdict(what, a.expect, rc, placed, reason=bool(m) and "FAIL" in out)


if __name__ == "__main__":
    sys.exit(main())
