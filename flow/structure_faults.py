#!/usr/bin/env python3
"""Planted faults on the structures: each damages a copy and requires its checks to FAIL
(exit 0 = caught).

  structure_faults.py nbulay-shrunk --structure S   nBuLay shrunk 3 um a side, so it no
        longer covers the isolated p-well: DRC must name nmosi.b AND LVS must fail with
        the layout's VPW and VSS one net (the p-well joins the substrate, tied to VSS)
  structure_faults.py slot-oversize --structure S   a shape 1 um past the slot's width:
        slot_check.py must fail
  structure_faults.py lef-pin --structure S         the block LEF's VDD pin moved 0.5 um:
        lef_gds_check.py must fail
  structure_faults.py sim-short --structure S --net N --sim "MODE ARGS"  net N of the
        extracted netlist shorted to VSS (10 ohm): structure_sim.py MODE must fail
  structure_faults.py monitor-cut --structure yb_monitored   the Metal2 wire from the
        chains' p-well (VPW) to the NMOS sensor's VPW_MON cut where it crosses the channel
        between them: LVS must fail, and the re-extracted block's bench (char/monitored_sim.py,
        tt 27 C) must miss the NMOS-side flag
  structure_faults.py stage-cut --structure yb_shiftreg --sim "MODE ARGS"   the block's Via1
        on one flip-flop's D removed (that stage cut from the previous one): LVS must fail,
        and structure_sim.py MODE on the extracted damaged layout must FAIL
  structure_faults.py metal3-gap --structure S   a Metal3 box 0.10 um from a Metal3 wire:
        DRC must name M3.b
  structure_faults.py wells-tied --structure yb_chains_plain   LVS of the plain copy (wells on
        the rails) through iso_bulk_check.py: it must fail
"""
import argparse
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import damage  # noqa: E402
import entry  # noqa: E402
import flowenv  # noqa: E402
import slot_check  # noqa: E402

B = ROOT / "build"


run = flowenv.run_python


def inputs(fault, s):
    """(what, path) the fault damages or checks against: a missing one is an error (exit 2),
    never a fault caught."""
    flat = ("flat GDS", B / "structures" / "flat" / (s + ".gds"))
    gds = ("GDS", B / "gds" / (s + ".gds"))
    cdl = ("schematic", ROOT / "schematics" / "structures" / (s + ".cdl"))
    return {"nbulay-shrunk": [flat, cdl], "slot-oversize": [gds],
            "lef-pin": [("LEF", B / "lib" / "yabis_structures.lef"), flat],
            "sim-short": [("netlist", B / "structures" / "pex" / s / (s + ".pex.spice"))],
            "wells-tied": [flat, cdl], "stage-cut": [gds, cdl], "metal3-gap": [flat],
            "monitor-cut": [gds, flat, cdl]}[fault]


def nmos_bulks_on_vss(lvsdb):
    """True when every NMOS of the extracted layout has its bulk on the net named VSS."""
    import klayout.db as db
    if not Path(lvsdb).is_file():
        return False
    lvs = db.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    top = next(lvs.netlist().each_circuit_top_down())
    bulks = [d.net_for_terminal("B") for d in top.each_device()
             if d.device_class().name == "sg13_lv_nmos"]
    return bool(bulks) and all(b is not None and "VSS" in b.expanded_name().split(",")
                               for b in bulks)


def cut_vpw_wire(s, bad):
    """Removes, from a copy of the flat GDS, the horizontal Metal2 that crosses the channel
    between the chains and the NMOS sensor (the VPW wire: nothing else runs along it)."""
    import klayout.db as db
    hier = db.Layout()
    hier.read(str(B / "gds" / (s + ".gds")))
    top = hier.top_cells()[0]
    box = {i.cell.name: i.bbox() for i in top.each_inst()}
    y0, y1 = box["yb_chains_iso"].top, box["yb_bbics_n"].bottom
    ly = db.Layout()
    ly.read(str(B / "structures" / "flat" / (s + ".gds")))
    cell = ly.top_cells()[0]
    shapes = cell.shapes(ly.layer(10, 0))
    cut = [sh for sh in shapes.each() if sh.bbox().bottom > y0 and sh.bbox().top < y1
           and sh.bbox().width() > sh.bbox().height()]
    if len(cut) != 1:
        raise entry.Error("expected one horizontal Metal2 in the channel, found %d" % len(cut))
    where = str(cut[0].dbbox())
    shapes.erase(cut[0])
    cell.write(str(bad))
    return "VPW wire cut: Metal2 %s removed (um)" % where


def monitor_cut(s, work, bad):
    print(cut_vpw_wire(s, bad))
    rc_l, out_l = run([HERE / "lvs.py", "--gds", bad, "--top", s, "--netlist",
                       ROOT / "schematics" / "structures" / (s + ".cdl"), "--run-dir", work / "lvs"])
    rc_p, out_p = run([HERE / "pex.py", "--gds", bad, "--top", s, "--out-dir", work / "pex"])
    if rc_p != 0:
        raise entry.Error("PEX of the damaged layout failed: nothing to simulate")
    rc_s, out_s = run([ROOT / "char" / "monitored_sim.py", "--netlist",
                       work / "pex" / (s + ".pex.spice"), "--gds", B / "gds" / (s + ".gds"),
                       "--corner", "tt", "--temp", "27", "--only", "awake", "--work", work / "sim"])
    lvs_ok = entry.found_fault(rc_l)
    sim_ok = rc_p == 0 and entry.found_fault(rc_s) and "FAIL: NMOS-side pulse" in out_s
    print("LVS %s, bench %s" % ("CAUGHT" if lvs_ok else "MISSED", "CAUGHT" if sim_ok else "MISSED"))
    return 0 if lvs_ok and sim_ok else 1


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawTextHelpFormatter)
    ap.add_argument("fault", choices=["nbulay-shrunk", "slot-oversize", "lef-pin", "sim-short",
                                          "wells-tied", "stage-cut", "metal3-gap", "monitor-cut"])
    ap.add_argument("--structure", required=True)
    ap.add_argument("--net", default="OUT")
    ap.add_argument("--sim", default="", help="the structure_sim.py arguments after the netlist")
    a = ap.parse_args()
    s = a.structure
    entry.check(kit=True, files=inputs(a.fault, s))  # before the work folder: nothing left
    if a.fault in ("sim-short", "stage-cut") and not a.sim.split():
        raise entry.Error("%s needs --sim \"MODE ARGS\" (structure_sim.py)" % a.fault)
    work = flowenv.fresh_dir(B / "planted" / ("%s_%s" % (a.fault, s)))
    bad = work / (s + ".gds")
    if a.fault == "nbulay-shrunk":
        print(damage.shrink_nbulay(B / "structures" / "flat" / (s + ".gds"), s, bad))
        rc_d, out_d = run([HERE / "drc.py", "--gds", bad, "--top", s, "--run-dir", work / "drc"])
        rc_l, out_l = run([HERE / "lvs.py", "--gds", bad, "--top", s, "--netlist",
                           ROOT / "schematics" / "structures" / (s + ".cdl"),
                           "--run-dir", work / "lvs"])
        drc_ok = entry.found_fault(rc_d) and "nmosi.b" in out_d
        # ... and for the right reason: the layout's VPW is one net with VSS (the substrate).
        import json
        import re
        res = work / "lvs" / "lvs_result.json"
        text = json.dumps(json.loads(res.read_text())) if res.is_file() else ""
        merged = bool(re.search(r"net (VPW,VSS|VSS,VPW)/", text))
        if s == "yb_monitored":  # its wells have no text: every NMOS bulk is now on VSS
            merged = nmos_bulks_on_vss(work / "lvs" / (s + ".lvsdb"))
        print("LVS %s VPW merged with VSS" % ("shows" if merged else "does NOT show"))
        lvs_ok = entry.found_fault(rc_l) and merged
        print("DRC %s, LVS %s" % ("CAUGHT" if drc_ok else "MISSED", "CAUGHT" if lvs_ok else "MISSED"))
        return 0 if drc_ok and lvs_ok else 1
    if a.fault == "lef-pin":
        bad_lef = work / "yabis_structures.lef"
        print(damage.move_lef_pin(B / "lib" / "yabis_structures.lef", s, "VDD", 0.5, bad_lef))
        rc, out = run([HERE / "lef_gds_check.py", "--lef", bad_lef, "--gds",
                       B / "structures" / "flat" / (s + ".gds"), "--macros", s])
        ok = entry.found_fault(rc)
        print("%s: block LEF pin moved off its shape" % ("CAUGHT" if ok else "MISSED"))
        return 0 if ok else 1
    if a.fault == "sim-short":
        import re
        good = B / "structures" / "pex" / s / (s + ".pex.spice")
        bad_net = work / (s + ".pex.spice")
        text, n = re.subn(r"(?mi)^\.ends", "Rfault %s VSS 10\n.ends" % a.net, good.read_text(), 1)
        if n != 1 or not re.search(r"(?m)\s%s(\s|$)" % re.escape(a.net), good.read_text()):
            raise entry.Error("no net %s / no .ends in %s: nothing to short" % (a.net, good))
        bad_net.write_text(text)
        print("net %s shorted to VSS (10 ohm) in %s" % (a.net, bad_net))
        rc, out = run([ROOT / "char" / "structure_sim.py"] + a.sim.split()[:1] +
                      ["--netlist", bad_net] + a.sim.split()[1:] + ["--work", work / "sim"])
        ok = entry.found_fault(rc) and "FAIL" in out
        print("%s: output stuck at VSS" % ("CAUGHT" if ok else "MISSED"))
        return 0 if ok else 1
    if a.fault == "monitor-cut":
        return monitor_cut(s, work, bad)
    if a.fault == "stage-cut":
        cut = work / (s + "_cut.gds")
        print(damage.cut_flop_input(B / "gds" / (s + ".gds"), s, cut))
        rc, _ = run([HERE / "flatten.py", "--gds", cut, "--top", s, "--out", bad,
                     "--top-texts-only"])
        if rc:
            raise entry.Error("flatten.py failed on the damaged copy")
        rc_l, _ = run([HERE / "lvs.py", "--gds", bad, "--top", s, "--netlist",
                       ROOT / "schematics" / "structures" / (s + ".cdl"), "--run-dir", work / "lvs"])
        rc_p, _ = run([HERE / "pex.py", "--gds", bad, "--top", s, "--out-dir", work / "pex"])
        if rc_p:
            raise entry.Error("PEX of the damaged layout failed: nothing to simulate")
        rc_s, out_s = run([ROOT / "char" / "structure_sim.py"] + a.sim.split()[:1] +
                          ["--netlist", work / "pex" / (s + ".pex.spice"), "--subckt", s] +
                          a.sim.split()[1:] + ["--work", work / "sim"])
        lvs_ok, sim_ok = entry.found_fault(rc_l), entry.found_fault(rc_s) and "FAIL" in out_s
        print("LVS %s, sim %s" % ("CAUGHT" if lvs_ok else "MISSED", "CAUGHT" if sim_ok else "MISSED"))
        return 0 if lvs_ok and sim_ok else 1
    if a.fault == "metal3-gap":
        import klayout.db as db
        ly = db.Layout()
        ly.read(str(B / "structures" / "flat" / (s + ".gds")))
        m3 = db.Region(ly.top_cells()[0].begin_shapes_rec(ly.layer(30, 0))).merged()
        if m3.is_empty():
            raise entry.Error("no Metal3 in %s: no gap to plant" % s)
        # a box 0.10 um (below M3.b 0.21) outside the longest horizontal Metal3 edge (the
        # interior lies right of an edge: below one running +x, above one running -x)
        e = max((e for e in m3.edges().each() if e.dy() == 0), key=lambda e: e.length())
        x0, x1, y, gap, w = min(e.p1.x, e.p2.x), max(e.p1.x, e.p2.x), e.p1.y, 100, 300
        box = (db.Box(x0, y + gap, x1, y + gap + w) if e.dx() > 0 else
               db.Box(x0, y - gap - w, x1, y - gap))
        dbox = box.to_dtype(ly.dbu)
        print(damage.add_box(B / "structures" / "flat" / (s + ".gds"), s, (30, 0),
                             (dbox.left, dbox.bottom, dbox.right, dbox.top), bad))
        rc, out = run([HERE / "drc.py", "--gds", bad, "--top", s, "--run-dir", work / "drc"])
        ok = entry.found_fault(rc) and "M3.b" in out
        print("%s: Metal3 closer than M3.b" % ("CAUGHT" if ok else "MISSED"))
        return 0 if ok else 1
    if a.fault == "wells-tied":
        rc0, _ = run([HERE / "lvs.py", "--gds", B / "structures" / "flat" / (s + ".gds"),
                      "--top", s, "--netlist", ROOT / "schematics" / "structures" / (s + ".cdl"),
                      "--run-dir", work / "lvs"])
        if rc0 != 0:
            raise entry.Error("LVS of %s failed: nothing to test the bulk check on" % s)
        rc, out = run([HERE / "iso_bulk_check.py", "--lvsdb", work / "lvs" / (s + ".lvsdb")])
        ok = entry.found_fault(rc)
        print("%s: bulks on the rails" % ("CAUGHT" if ok else "MISSED"))
        return 0 if ok else 1
    # slot-oversize: one Metal1 box reaching 1 um beyond the slot width from the left edge
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(B / "gds" / (s + ".gds")))
    top = ly.top_cells()[0]
    bb = top.dbbox()
    box = db.DBox(bb.left, bb.bottom, bb.left + slot_check.PAD_PITCH_UM + 1.0, bb.bottom + 1.0)
    top.shapes(ly.layer(8, 0)).insert(box)
    top.write(str(bad))
    print("a Metal1 box %.1f um wide added to %s" % (box.width(), s))
    rc, out = run([HERE / "slot_check.py", "--gds", bad])
    ok = entry.found_fault(rc) and "DOES NOT FIT" in out
    print("%s: structure wider than the slot" % ("CAUGHT" if ok else "MISSED"))
    return 0 if ok else 1


if __name__ == "__main__":
    entry.run(main)
