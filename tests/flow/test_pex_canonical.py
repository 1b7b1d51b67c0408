#!/usr/bin/env python3
"""flow/pex.py canonical_capacitors: two netlists that hold the same capacitors in different
orders (lines and node order within a line, as two Magic runs write them) come out equal; the
devices, the subckt lines and each capacitor's value are kept; a netlist without capacitors is
unchanged."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from _verdict import check, done  # noqa: E402
import pex  # noqa: E402


HEAD = ".subckt ctx_c VSS VDD Y A\nX0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n"
ONE = HEAD + "C0 A Y 0.2f\nC1 VDD a_1# 0.01f\nC2 Y VSS 0.3f\n.ends\n"
TWO = HEAD + "C0 a_1# VDD 0.01f\nC1 VSS Y 0.3f\nC2 Y A 0.2f\n.ends\n"
a, b = pex.canonical_capacitors(ONE), pex.canonical_capacitors(TWO)
check(a == b, "two orders of the same capacitors give one netlist")
check(a.startswith(HEAD) and a.endswith(".ends\n"), "the subckt, its devices and its end kept in place")
check(a == HEAD + "C0 A Y 0.2f\nC1 VDD a_1# 0.01f\nC2 VSS Y 0.3f\n.ends\n",
      "nodes sorted within a line, lines sorted, numbered from C0")
changed = pex.canonical_capacitors(ONE.replace("0.3f", "0.4f"))
check(changed != a and "C2 VSS Y 0.4f" in changed, "a different value stays different")
check(pex.canonical_capacitors(HEAD + ".ends\n") == HEAD + ".ends\n", "no capacitors: unchanged")
done()
