#!/usr/bin/env python3
"""Planted faults on our own cells: each damages a copy and requires the named
check to FAIL on it (exit 0 = the fault was caught).

  planted.py drc-spacing   --cell C     M1 gap cut to 0.10 um   -> drc.py names M1.b
        (its pins and texts move with it; gate/drc/M1.b/* take the gap to the limit exactly)
  planted.py lvs-contact   --cell C --net A   only Cont of A removed -> lvs.py fails
  planted.py lvs-cut       --cell C --net Y   inner node cut          -> lvs.py fails
  planted.py lvs-swap      --cell C --swap A,B inputs swapped         -> lvs.py fails
  planted.py lvs-size      --cell C --param W --delta-um 0.005
                           one device of the schematic 5 nm off       -> lvs.py fails
  planted.py lef-pin       --cell C --pin A   LEF pin moved off shape -> lef_gds_check fails
  planted.py xor-copy      --kit-cell K       kit cell copied         -> xor_kit fails
  planted.py dc-short      --cell C           VSS rail tied to VPW    -> dc_check fails
  planted.py via1-block    --cell C --pin Q   Metal2 over a pin       -> via1_access fails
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

B = ROOT / "build"
FAULTS = ("drc-spacing", "lvs-contact", "lvs-cut", "lvs-swap", "lvs-size", "lef-pin", "xor-copy",
          "dc-short", "via1-block")


run = flowenv.run_python


def caught(what, rc, out, must_contain=None):
    ok = entry.found_fault(rc) and (must_contain is None or must_contain in out)
    print("%s: %s" % ("CAUGHT" if ok else "MISSED", what))
    return 0 if ok else 1


def flat(cell):
    return B / "flat" / ("ctx_%s.gds" % cell)


def inputs(a):
    """(what, path) the fault damages or checks against: a missing one is an error (exit 2),
    never a fault caught."""
    top = "ctx_" + a.cell
    cdl = ("LVS reference", B / "lvs_ref" / (top + ".cdl"))
    gds = ("flat GDS", flat(a.cell))
    return {"drc-spacing": [gds], "lvs-contact": [gds, cdl], "lvs-cut": [gds, cdl],
            "lvs-swap": [gds, cdl],
            "lvs-size": [gds, cdl, ("schematic", ROOT / "schematics" / (a.cell + ".cdl"))],
            "lef-pin": [("LEF", B / "lib" / "yabis.lef"), ("GDS", B / "gds" / "yabis.gds")],
            "xor-copy": [("kit GDS", flowenv.STDCELL / "gds" / "sg13g2_stdcell.gds")],
            "dc-short": [gds], "via1-block": [("GDS", B / "gds" / (a.cell + ".gds"))]}[a.fault]


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawTextHelpFormatter)
    ap.add_argument("fault", choices=FAULTS)
    ap.add_argument("--cell", default="yb_inv_1")
    ap.add_argument("--net", default="A")
    ap.add_argument("--pin", default="A")
    ap.add_argument("--swap", default="A,B")
    ap.add_argument("--kit-cell", default="sg13g2_inv_1")
    ap.add_argument("--param", choices=("W", "L"), default="W")
    ap.add_argument("--delta-um", type=float, default=0.005)
    a = ap.parse_args()
    entry.check(kit=True, files=inputs(a))  # before the work folder: a bad case leaves nothing
    # one folder per check: the cases of one fault on one cell differ in their arguments
    variant = {"lvs-size": "_%s%+g" % (a.param, a.delta_um), "lvs-swap": "_" + a.swap.replace(",", "-"),
               "lvs-cut": "_" + a.net, "lvs-contact": "_" + a.net, "lef-pin": "_" + a.pin,
               "via1-block": "_" + a.pin}.get(a.fault, "")
    work = B / "planted" / ("%s_%s%s" % (a.fault, a.cell, variant))
    work.mkdir(parents=True, exist_ok=True)
    top = "ctx_" + a.cell
    cdl = B / "lvs_ref" / (top + ".cdl")
    bad_gds = work / (top + ".gds")

    if a.fault == "drc-spacing":
        print(damage.damage_spacing(flat(a.cell), top, damage.METAL1, bad_gds))
        rc, out = run([HERE / "drc.py", "--gds", bad_gds, "--top", top, "--run-dir", work / "drc"])
        return caught("M1 spacing below M1.b", rc, out, "M1.b")
    if a.fault in ("lvs-contact", "lvs-cut", "lvs-swap"):
        if a.fault == "lvs-contact":
            print(damage.remove_contact_of_net(flat(a.cell), top, a.net, bad_gds))
        elif a.fault == "lvs-cut":
            print(damage.cut_net_metal(flat(a.cell), top, a.net, bad_gds))
        else:
            x, y = a.swap.split(",")
            print(damage.swap_labels(flat(a.cell), top, x, y, bad_gds))
        rc, out = run([HERE / "lvs.py", "--gds", bad_gds, "--top", top, "--netlist", cdl,
                       "--run-dir", work / "lvs"])
        return caught(a.fault, rc, out)
    if a.fault == "lvs-size":
        # LVS compares W and L exactly (the at-limit case is lvs/<cell> on the schematic as
        # written): one device a grid step off must fail.
        bad_cell = work / (a.cell + ".cdl")
        print(damage.resize_device(ROOT / "schematics" / (a.cell + ".cdl"), a.param, a.delta_um,
                                   bad_cell))
        ctx = cdl.read_text().replace(str(ROOT / "schematics" / (a.cell + ".cdl")), str(bad_cell))
        bad_ctx = work / (top + ".cdl")
        bad_ctx.write_text(ctx)
        rc, out = run([HERE / "lvs.py", "--gds", flat(a.cell), "--top", top, "--netlist", bad_ctx,
                       "--run-dir", work / "lvs"])
        return caught("%s of one device %+g um off the layout" % (a.param, a.delta_um), rc, out)
    if a.fault == "lef-pin":
        bad_lef = work / "yabis.lef"
        print(damage.move_lef_pin(B / "lib" / "yabis.lef", a.cell, a.pin, 0.5, bad_lef))
        rc, out = run([HERE / "lef_gds_check.py", "--lef", bad_lef, "--gds", B / "gds" / "yabis.gds",
                       "--macros", a.cell])
        return caught("LEF pin moved off its shape", rc, out)
    if a.fault == "xor-copy":
        bad = work / "kit_copy.gds"
        print(damage.rename_cell(flowenv.STDCELL / "gds" / "sg13g2_stdcell.gds", a.kit_cell,
                                 "yb_copied", bad))
        rc, out = run([HERE / "xor_kit.py", "--gds", bad, "--report", work / "xor.csv"])
        return caught("kit cell copied under our name", rc, out)
    if a.fault == "via1-block":
        bad = work / (a.cell + ".gds")
        print(damage.cover_pin_metal2(B / "gds" / (a.cell + ".gds"), a.cell, a.pin, bad))
        rc, out = run([HERE / "via1_access.py", "--gds", bad, "--cells", a.cell])
        return caught("pin %s under Metal2" % a.pin, rc, out)
    if a.fault == "dc-short":
        # Metal1 from the VSS rail up over the ptap's bar of the tap at x = 0: VSS = VPW.
        print(damage.add_box(flat(a.cell), top, damage.METAL1, (0.64, 0.0, 0.80, 0.90), bad_gds))
        pex = work / "pex"
        rc0, _ = run([HERE / "pex.py", "--gds", bad_gds, "--top", top, "--out-dir", pex,
                      "--allow-no-devices"])
        if rc0 != 0:
            raise entry.Error("extraction of the damaged copy failed: nothing to check")
        rc, out = run([ROOT / "char" / "dc_check.py", "--netlist", pex / (top + ".pex.spice"),
                       "--subckt", top, "--corner", "tt"])
        return caught("VSS shorted to VPW", rc, out)
    raise entry.Error("fault %s has no case" % a.fault)


if __name__ == "__main__":
    entry.run(main)
