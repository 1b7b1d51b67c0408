#!/usr/bin/env python3
"""Unit tests of the cell-level gate cases (flow/gate_*.py) and of the gates' own limits:
slot_check.over, dc_check.supply_volts, damage_liberty.damage. No
simulation, no build/ input. Exit 1 on any failed check."""
import io
import sys
from contextlib import redirect_stdout
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "flow"))
sys.path.insert(0, str(ROOT / "char"))
import damage_liberty  # noqa: E402
import dc_check  # noqa: E402
import gate_cases  # noqa: E402
import gate_dc  # noqa: E402
import gate_liberty_digits  # noqa: E402
import slot_check  # noqa: E402

FAILS = []


def check(cond, what):
    print(("ok    " if cond else "FAIL  ") + what)
    if not cond:
        FAILS.append(what)


def quiet(f, *args, **kw):
    with redirect_stdout(io.StringIO()) as buf:
        r = f(*args, **kw)
    return r, buf.getvalue()


# damage_liberty: one number scaled or set, nothing else
lib = ('cell (yb_a) { pin (Y) { timing () { cell_rise (t) { values ("1, 2", "3, 4"); } '
       'rise_transition (t) { values ("5, 6", "7, 8"); } } } }\n')
text, old, new = damage_liberty.damage(lib, "yb_a", "rise_transition", 0, 1, 0, value=7.7)
check(old == 7.0 and new == 7.7 and text == lib.replace('"7, 8"', '"7.7, 8"'), "damage sets a value")
text, old, new = damage_liberty.damage(lib, "yb_a", "cell_rise", 0, 0, 1)
check(new == 1.0 and text == lib.replace('"1, 2"', '"1, 1"'), "damage halves by default")
text, _, new = damage_liberty.damage(lib, "yb_a", "cell_rise", 0, 1, 1, factor=1 / 1.09)
check(new == float("%.6g" % (4 / 1.09)), "damage scales by a factor (6 digits)")

# slot_check.over: integer comparison, the limit itself fits, one dbu more does not
dbu = 0.001
check(slot_check.over(80000, 180000, dbu, 80.0, 180.0) == [], "exactly 80 x 180 um fits")
check(slot_check.over(80005, 180000, dbu, 80.0, 180.0) == ["width"], "80.005 um wide: width over")
check(slot_check.over(80000, 180005, dbu, 80.0, 180.0) == ["depth"], "180.005 um deep: depth over")
check(slot_check.over(80001, 180001, dbu, 80.0, 180.0) == ["width", "depth"], "both over")
check(slot_check.over(80000, 180000, 0.005, 400.0, 900.0) == [] and
      slot_check.over(80001, 180000, 0.005, 400.0, 900.0) == ["width"], "limit in another dbu")

# dc_check voltages and the planted resistor
v = dc_check.supply_volts("tt")
check(sorted(v) == ["VDD", "VNW", "VPW", "VSS"] and
      all(abs(v[k] - x) < 1e-12 for k, x in (("VDD", 1.2), ("VNW", 1.1), ("VPW", 0.1), ("VSS", 0))),
      "dc_check drives VDD 1.2, VNW 1.1, VPW 0.1, VSS 0 at tt")
r = gate_dc.resistor(v, "VDD", "VSS", 0.9e-9)
check(abs(1.2 / r - 0.9e-9) < 1e-18, "R between VDD and VSS leaks 0.9 nA (%.6g ohm)" % r)
r = gate_dc.resistor(v, "VNW", "VPW", 1.1e-9)
check(abs(1.0 / r - 1.1e-9) < 1e-18, "R between VNW and VPW leaks 1.1 nA (%.6g ohm)" % r)
net = ".subckt other A\nC1 A 0 1f\n.ends\n.subckt ctx_yb_f VSS VDD\nC0 VSS VDD 1f\n.ends\n"
planted = gate_dc.plant(net, "ctx_yb_f", "VDD", "VSS", 1.5e9)
check(planted == net.replace("C0 VSS VDD 1f\n", "C0 VSS VDD 1f\nRgate VDD VSS 1.5e+09\n"),
      "resistor planted in the named subckt only")

# gate_liberty_digits.edge: last value with the same 4 digits, first one past, both ways
for val, side in ((0.333431, "up"), (0.333431, "down"), (1.2345, "up"), (0.0186, "down")):
    inside, past = gate_liberty_digits.edge(val, side)
    s = lambda x: gate_liberty_digits.compare_liberty.sig4(repr(x))
    step = abs(past - inside)
    check(s(inside) == s(val) and s(past) != s(val) and step < abs(val) * 2e-5,
          "edge %s of %g: %g same, %g different" % (side, val, inside, past))

# gate_cases.verdict: each expectation, placement and reason
V = lambda *a: quiet(gate_cases.verdict, "x", *a)[0]
check(V("pass", 0, True) == 0 and V("pass", 1, True) == 1 and V("pass", 0, False) == 1,
      "verdict at the limit: gate passes and case placed")
check(V("fail", 1, True, True) == 0 and V("fail", 0, True, True) == 1 and
      V("fail", 1, True, False) == 1 and V("fail", 1, False, True) == 1,
      "verdict past the limit: gate fails, for the planted reason, case placed")

print("%d check(s) failed" % len(FAILS) if FAILS else "all passed")
sys.exit(1 if FAILS else 0)
