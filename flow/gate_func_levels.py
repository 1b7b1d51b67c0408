#!/usr/bin/env python3
"""The functional checks' logic levels at their limits (issue 32): one case netlist through
the check its model calls for, with the verdict its case table states.

  gate_func_levels.py --cases DIR --netlist NAME --corner tt|ss --work DIR [--char DIR]

DIR/README.md holds the table `| netlist | output level | expected |`, a row such as
`| inv_high_0p81.spice | high = 0.81 x VDD | pass |` (tests/cases/func_levels, the issue's
case tests/fixtures/c-r1-func-levels). The netlist's first subcircuit names the model,
models/<subckt>.v; a clocked model goes to char/seq_func_check.py, any other to
char/func_check.py (--char: the folder of the two checks, for the damage test). The case is
placed when the check's own LEVELS line shows the stated level within PLACE_V (the lowest
level read where the model says 1 for a high case, the highest where it says 0 for a low
one); past a limit it must fail because a level was undecided, nothing else. Exit 0 when the
check gives the stated verdict, 1 otherwise, 2 on bad input.
"""
import argparse
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "char"))
import common as C  # noqa: E402
import entry  # noqa: E402
import func_check as F  # noqa: E402
import gate_cases  # noqa: E402
import logic_levels as L  # noqa: E402

# A tenth of the smallest step a case takes from a limit (0.001 x 1.08 V at ss): a case off
# by more sits nowhere it can decide.
PLACE_V = 1e-4
ROW = re.compile(r"^\|\s*(\S+\.spice)\s*\|\s*(high|low)\s*=\s*([0-9.]+)\s*x\s*VDD\s*\|"
                 r"\s*(pass|fail)\b[^|]*\|\s*$")
LEVELS = re.compile(r"^LEVELS model 1: lowest (\S+)(?: V)?; model 0: highest (\S+)(?: V)?$", re.M)


def case_rows(readme):
    """{netlist: (side, fraction, expect)} from a case README's table."""
    rows = {}
    for line in Path(readme).read_text().splitlines():
        m = ROW.match(line.strip())
        if m:
            rows[m.group(1)] = (m.group(2), float(m.group(3)), m.group(4))
    return rows


def measured_level(out, side):
    """The level the check reports for that side (volts), or None."""
    m = LEVELS.search(out)
    if not m:
        return None
    text = m.group(1 if side == "high" else 2)
    return None if text == "none" else float(text)


def failed_on_levels(out):
    """The check failed because a level was undecided, and for nothing else: every failing
    row (func_check: '... FAIL'; seq_func_check: 'MISMATCH ...') is an undecided one."""
    rows = [ln for ln in out.splitlines() if ln.startswith("MISMATCH") or ln.endswith("  FAIL")]
    return bool(rows) and all(L.UNDECIDED in ln for ln in rows)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cases", required=True, help="folder with README.md and the netlists")
    ap.add_argument("--netlist", required=True, help="a netlist named in the README's table")
    ap.add_argument("--corner", required=True, choices=sorted(C.CORNERS))
    ap.add_argument("--work", required=True)
    ap.add_argument("--char", default=str(ROOT / "char"), help="folder of the two checks")
    a = ap.parse_args(argv)
    cases = Path(a.cases)
    readme, net = cases / "README.md", cases / a.netlist
    entry.check(kit=True, files=[("case table", readme), ("netlist", net)],
                dirs=[("checks folder", a.char)], scratch=[a.work])
    rows = case_rows(readme)
    if a.netlist not in rows:
        raise entry.Error("%s has no row for %s" % (readme, a.netlist))
    side, fraction, expect = rows[a.netlist]
    subckt, _ = C.read_subckt_ports(str(net))
    model = ROOT / "models" / (subckt + ".v")
    entry.need_file("model", model)
    _, _, _, text = F.read_model(str(model), subckt)
    check = "seq_func_check.py" if F.is_sequential(text) else "func_check.py"
    rc, out = gate_cases.run([Path(a.char) / check, "--netlist", net, "--subckt", subckt,
                              "--model", model, "--corner", a.corner, "--work", a.work])
    vdd = C.CORNERS[a.corner]["vdd"]
    got = measured_level(out, side)
    placed = got is not None and abs(got - fraction * vdd) <= PLACE_V
    print("case: %s level %.4g x VDD = %.6f V; %s reports %s" % (
        side, fraction, fraction * vdd, check, "no level" if got is None else "%.6f V" % got))
    what = "%s, %s level %.4g x VDD, %s at %s" % (a.netlist, side, fraction, check, a.corner)
    return gate_cases.verdict(what, expect, rc, placed, reason=failed_on_levels(out))


if __name__ == "__main__":
    entry.run(main)
