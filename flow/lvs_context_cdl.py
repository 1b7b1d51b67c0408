#!/usr/bin/env python3
"""Write the LVS reference of ctx_<cell> (tap | cell | tap) from the hand-written
schematics/<cell>.cdl and schematics/yb_tap.cdl: the wrapper only instantiates
them, pin for pin, so every device still comes from the hand-written netlist.
"""
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import entry  # noqa: E402


def subckt_pins(cdl, name):
    text = re.sub(r"\n\+", " ", Path(cdl).read_text())
    for line in text.splitlines():
        w = line.split()
        if len(w) >= 2 and w[0].upper() == ".SUBCKT" and w[1] == name:
            return [p for p in w[2:] if "=" not in p]
    raise ValueError("no .SUBCKT %s in %s" % (name, cdl))


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    cell_cdl = ROOT / "schematics" / (a.cell + ".cdl")
    tap_cdl = ROOT / "schematics" / "yb_tap.cdl"
    entry.check(files=[("schematic", cell_cdl), ("tap schematic", tap_cdl)], outputs=[a.out])
    pins = subckt_pins(cell_cdl, a.cell)
    tap_pins = subckt_pins(tap_cdl, "yb_tap")
    missing = [p for p in tap_pins if p not in pins]
    if missing:
        raise entry.Error("cell %s lacks the tap's supply pins %s" % (a.cell, ", ".join(missing)))
    ctx = "ctx_" + a.cell
    lines = ["* LVS context of %s, written by flow/lvs_context_cdl.py" % a.cell,
             # quoted: KLayout's reader would take a "-" in the path for an operator
             ".INCLUDE \"%s\"" % tap_cdl, ".INCLUDE \"%s\"" % cell_cdl,
             ".SUBCKT %s %s" % (ctx, " ".join(pins)),
             "XT0 %s yb_tap" % " ".join(tap_pins),
             "XC %s %s" % (" ".join(pins), a.cell),
             "XT1 %s yb_tap" % " ".join(tap_pins),
             ".ENDS %s" % ctx]
    Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    Path(a.out).write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    entry.run(main)
