#!/usr/bin/env python3
"""Planted layout faults on the bulk sensors: each damages a copy of the sensor's GDS at the
places yabis recorded (build/gds/<sensor>.marks.json) and requires its checks to FAIL
(exit 0 = caught).

  sleep-contact  the sleep transistor M9 loses its source contacts: LVS must fail; with
                 --sim, the copy is extracted (Magic) and tests/sensor/check_sleep.py must
                 fail on it (asleep, nothing takes the well to its rail)
  latch-cut      the flag latch's inner node N1 is cut: the Via1s that join the inverter
                 M7/M8 to the rest of N1 are removed: LVS must fail
  bulk-tie       the monitored well's own tie (the contacts of the sensor's VPW_MON ptap /
                 VNW_MON ntap) is dropped, so the sensor's devices in that well float: LVS
                 must fail
  nbulay-shrunk  (yb_bbics_n) nBuLay shrunk 1 um a side: DRC must name nmosi.b and LVS fail
  lef-pin        the sensor LEF's SLEEP pin moved 0.5 um: lef_gds_check.py must fail
  drc-spacing    a Metal1 shape moved to 0.10 um from its neighbour: DRC must name M1.b
"""
import argparse
import json
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import damage  # noqa: E402
import entry  # noqa: E402
import flowenv  # noqa: E402

B = ROOT / "build"
CONT, VIA1 = (6, 0), (19, 0)
# (layer, landmarks) removed by each fault
CUTS = {"sleep-contact": (CONT, ["M9.s.cont"]),
        "latch-cut": (VIA1, ["N1.via.M7.d", "N1.via.M8.d"]),
        "bulk-tie": (CONT, ["tie.cont"])}


run = flowenv.run_python


def remove_inside(gds, top, layer, rects_nm, out):
    """Delete every shape of `layer` lying inside one of the rects; returns the count."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    li = ly.layer(*layer)
    boxes = [db.Box(*r) for r in rects_nm]   # the GDS is in nm (dbu 0.001 um)
    if abs(ly.dbu - 0.001) > 1e-12:
        raise entry.Error("expected dbu 0.001 in %s" % gds)
    doomed = [s for s in cell.shapes(li).each() if any(b.contains(s.bbox().p1) and
                                                        b.contains(s.bbox().p2) for b in boxes)]
    for s in doomed:
        cell.shapes(li).erase(s)
    cell.write(str(out))
    return len(doomed)


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawTextHelpFormatter)
    ap.add_argument("fault", choices=sorted(CUTS) + ["nbulay-shrunk", "lef-pin", "drc-spacing"])
    ap.add_argument("--sensor", required=True, choices=["yb_bbics_n", "yb_bbics_p"])
    ap.add_argument("--sim", action="store_true", help="also the extracted simulation (sleep-contact)")
    a = ap.parse_args()
    s = a.sensor
    side = s[-1]
    need = [("GDS", B / "gds" / (s + ".gds")), ("schematic", ROOT / "schematics" / "sensors" / (s + ".cdl"))]
    need += ([("LEF", B / "lib" / "yabis_sensors.lef")] if a.fault == "lef-pin" else
             [("marks", B / "gds" / (s + ".marks.json"))] if a.fault in CUTS else [])
    entry.check(kit=True, files=need)  # before the work folder: a bad case leaves nothing
    work = flowenv.fresh_dir(B / "planted" / "sensor_layout" / ("%s_%s" % (a.fault, s)))
    good = B / "gds" / (s + ".gds")
    bad = work / (s + ".gds")
    cdl = ROOT / "schematics" / "sensors" / (s + ".cdl")
    if a.fault == "lef-pin":
        bad_lef = work / "yabis_sensors.lef"
        print(damage.move_lef_pin(B / "lib" / "yabis_sensors.lef", s, "SLEEP", 0.5, bad_lef))
        rc, _ = run([HERE / "lef_gds_check.py", "--lef", bad_lef, "--gds", good, "--macros", s])
        ok = entry.found_fault(rc)  # exit 2 (could not check) is never a catch
        print("%s: sensor LEF pin moved off its shape" % ("CAUGHT" if ok else "MISSED"))
        return 0 if ok else 1
    if a.fault == "drc-spacing":
        print(damage.damage_spacing(good, s, damage.METAL1, bad))
        rc_d, out_d = run([HERE / "drc.py", "--gds", bad, "--top", s, "--run-dir", work / "drc"])
        ok = entry.found_fault(rc_d) and "M1.b" in out_d
        print("DRC %s" % ("CAUGHT" if ok else "MISSED"))
        return 0 if ok else 1
    if a.fault == "nbulay-shrunk":
        # 1 um: the hole loses its floor at the edges, the devices keep some nBuLay under them
        # (a larger shrink removes it all, and then no Activ is iso-PWell for nmosi.b to see)
        print(damage.shrink_nbulay(good, s, bad, shrink_um=1.0))
        rc_d, out_d = run([HERE / "drc.py", "--gds", bad, "--top", s, "--run-dir", work / "drc"])
        rc_l, _ = run([HERE / "lvs.py", "--gds", bad, "--top", s, "--netlist", cdl,
                       "--run-dir", work / "lvs"])
        drc_ok, lvs_ok = entry.found_fault(rc_d) and "nmosi.b" in out_d, entry.found_fault(rc_l)
        print("DRC %s, LVS %s" % ("CAUGHT" if drc_ok else "MISSED", "CAUGHT" if lvs_ok else "MISSED"))
        return 0 if drc_ok and lvs_ok else 1

    layer, names = CUTS[a.fault]
    marks = json.loads((B / "gds" / (s + ".marks.json")).read_text())
    rects = [r for n in names for r in marks[n]]
    n = remove_inside(good, s, layer, rects, bad)
    if n == 0:
        raise entry.Error("the damage removed nothing (landmarks %s): nothing tested" % names)
    print("%s: %d shapes of layer %d/%d removed at %s" % (a.fault, n, layer[0], layer[1], names))
    rc, _ = run([HERE / "lvs.py", "--gds", bad, "--top", s, "--netlist", cdl, "--run-dir", work / "lvs"])
    caught = entry.found_fault(rc)
    print("LVS %s" % ("CAUGHT" if caught else "MISSED"))
    if a.sim:
        rc_p, _ = run([HERE / "pex.py", "--gds", bad, "--top", s, "--out-dir", work / "pex"])
        if rc_p != 0:
            raise entry.Error("extraction of the damaged copy failed: nothing simulated")
        net = work / "pex" / (s + ".pex.spice")
        rc_s, _ = run([ROOT / "tests" / "sensor" / "expect_fail.py", "check_sleep.py", "--sides", side,
                       "--sensor-%s" % side, net, "--corners", "tt", "--temps=27", "--jobs", "1"])
        print("extracted simulation %s" % ("CAUGHT" if rc_s == 0 else "MISSED"))
        caught = caught and rc_s == 0
    return 0 if caught else 1


if __name__ == "__main__":
    entry.run(main)
