#!/usr/bin/env python3
"""The isolated p-well is its own net: read the layout netlist that LVS extracted (.lvsdb)
and require every sg13_lv_nmos bulk on one net named VPW, every sg13_lv_pmos bulk on one
net named VNW, and both apart from VSS and VDD (the substrate is tied to VSS around the
block). An LVS match already implies it; this states it, and fails with the nets found.

--xref N,P (a block whose wells are internal nets, yb_monitored): the layout nets are the
ones LVS paired with the schematic's VPW / VNW / VDD / VSS; exactly N NMOS bulks must be on
VPW and P PMOS bulks on VNW (the sensors' other devices sit on the rails), VPW and VNW
apart from each other and from VDD and VSS.
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import entry  # noqa: E402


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


def xref_check(lvsdb, n_nmos, n_pmos):
    """Problems found when the wells are matched through the LVS cross-reference."""
    import klayout.db as db
    lvs = db.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    x = lvs.xref()
    cp = next(iter(x.each_circuit_pair()))
    layout = {}
    for p in x.each_net_pair(cp):
        if p.first() and p.second() and p.second().name in ("VPW", "VNW", "VDD", "VSS"):
            layout[p.second().name] = p.first()
    problems = ["no layout net paired with %s" % n for n in ("VPW", "VNW", "VDD", "VSS")
                if n not in layout]
    if problems:
        return problems
    ids = {n: net.expanded_name() for n, net in layout.items()}
    if len(set(ids.values())) != 4:
        problems.append("VPW, VNW, VDD, VSS are not four nets: %s" % ids)
    count = {"sg13_lv_nmos": 0, "sg13_lv_pmos": 0}
    # devices from the layout netlist itself (the cross-reference's copy carries no terminals)
    top = next(lvs.netlist().each_circuit_top_down())
    for d in top.each_device():
        k = d.device_class().name
        b = d.net_for_terminal("B")
        if b and k in count and b.expanded_name() == ids[{"sg13_lv_nmos": "VPW", "sg13_lv_pmos": "VNW"}[k]]:
            count[k] += 1
    for k, want, well in (("sg13_lv_nmos", n_nmos, "VPW"), ("sg13_lv_pmos", n_pmos, "VNW")):
        if count[k] != want:
            problems.append("%d %s bulks on %s, want %d" % (count[k], k, well, want))
    return problems


def counts(text):
    """'N,P' -> (N, P), two whole numbers."""
    try:
        n, p = (int(v) for v in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError("want N,P (two whole numbers), not %r" % text)
    return n, p


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--lvsdb", required=True)
    ap.add_argument("--xref", type=counts,
                    help="N,P: NMOS on VPW and PMOS on VNW, nets found through LVS")
    a = ap.parse_args()
    entry.check(files=[("lvsdb", a.lvsdb)])
    if a.xref:
        n, p = a.xref
        problems = xref_check(a.lvsdb, n, p)
        if problems:
            print("isolated bulk: FAIL (%s)" % "; ".join(problems))
            return 1
        print("isolated bulk: %d NMOS bulks on VPW, %d PMOS bulks on VNW; VPW, VNW, VDD, VSS "
              "four separate nets" % (n, p))
        return 0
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
    entry.run(main)
