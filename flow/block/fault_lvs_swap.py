#!/usr/bin/env python3
"""Planted fault on the routed block: LVS against the block's own netlist with the first-pin
nets of two instances swapped must FAIL (exit 0 = caught).

Usage: fault_lvs_swap.py --gds 6_final.gds --top DESIGN --netlist DESIGN_lvs.cdl --work DIR
"""
import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import entry  # noqa: E402

SUPPLIES = {"VDD", "VSS"}


def swap_two_nets(text):
    """Swap the first pin's net of two instance lines of the top circuit whose nets differ.
    Returns (new text, description)."""
    lines = text.splitlines()
    first = None
    for i, line in enumerate(lines):
        t = line.split()
        if not t or not t[0].upper().startswith("X") or len(t) < 4:
            continue
        if t[1] in SUPPLIES:
            continue
        if first is None:
            first = i
        elif t[1] != lines[first].split()[1]:
            a, b = lines[first].split(), t
            desc = "%s pin 1 %s <-> %s pin 1 %s" % (a[0], a[1], b[0], b[1])
            a[1], b[1] = b[1], a[1]
            lines[first], lines[i] = " ".join(a), " ".join(b)
            return "\n".join(lines) + "\n", desc
    raise SystemExit("fault_lvs_swap: no two instances to swap")


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--gds", required=True)
    ap.add_argument("--top", required=True)
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--work", required=True)
    a = ap.parse_args()
    work = Path(a.work)
    work.mkdir(parents=True, exist_ok=True)
    text, desc = swap_two_nets(Path(a.netlist).read_text())
    bad = work / "swapped.cdl"
    bad.write_text(text)
    print("planted: " + desc)
    rc = subprocess.call([sys.executable, str(ROOT / "flow" / "lvs.py"), "--gds", a.gds,
                          "--top", a.top, "--netlist", str(bad), "--run-dir", str(work / "lvs")],
                         stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    caught = entry.found_fault(rc)  # LVS ran and found the swap (not: could not run)
    print("%s: routed-block LVS with %s" % ("CAUGHT" if caught else "MISSED", desc))
    return 0 if caught else 1


if __name__ == "__main__":
    sys.exit(main())
