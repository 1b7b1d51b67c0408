#!/usr/bin/env python3
"""The isolated p-well is its own net: read the layout netlist that LVS extracted (.lvsdb)
and require every sg13_lv_nmos bulk on one net named VPW, every sg13_lv_pmos bulk on one
net named VNW, and both apart from VSS and VDD (the substrate is tied to VSS around the
block). An LVS match already implies it; this states it, and fails with the nets found.
"""
import argparse
import sys


def bulk_nets(lvsdb):
    import klayout.db as db
    lvs = db.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    nl = lvs.netlist()
    nets = {"sg13_lv_nmos": set(), "sg13_lv_pmos": set()}
    top = next(nl.each_circuit_top_down())
    for d in top.each_device():
        k = d.device_class().name
        if k in nets:
            n = d.net_for_terminal("B")
            nets[k].add(n.expanded_name() if n else None)
    names = {n.expanded_name() for n in top.each_net()}
    return nets, names


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--lvsdb", required=True)
    a = ap.parse_args()
    nets, names = bulk_nets(a.lvsdb)
    problems = []
    for dev, want in (("sg13_lv_nmos", "VPW"), ("sg13_lv_pmos", "VNW")):
        if nets[dev] != {want}:
            problems.append("%s bulks on %s, want only %s" % (dev, sorted(map(str, nets[dev])), want))
    for n in ("VDD", "VSS"):
        if n not in names:
            problems.append("no net %s" % n)
    if problems:
        print("isolated bulk: FAIL (%s)" % "; ".join(problems))
        return 1
    print("isolated bulk: NMOS bulks on VPW only, PMOS bulks on VNW only; VDD, VSS separate nets")
    return 0


if __name__ == "__main__":
    sys.exit(main())
