#!/usr/bin/env python3
"""Self-test of the flow checks: each must pass a good cell and fail a
planted damage. Defaults use the kit's cells as stand-ins; point the options
at our library to run it on our own cells.

Prints PASS/FAIL per expectation, a timing table, and exits 1 on any FAIL.
Usage: planted_faults_selftest.py --out-dir build/tests/selftest
         [--gds LIB.gds --cdl LIB.cdl] [--lef LIB.lef]
         [--cell sg13g2_inv_1 --contact-net A]
         [--asym sg13g2_nand2_1 --swap A,B]
"""
import argparse
import json
import os
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
FLOW = HERE.parent.parent / "flow"
sys.path.insert(0, str(FLOW))
sys.path.insert(0, str(HERE))
import flowenv  # noqa: E402
import damage  # noqa: E402
import fixtures  # noqa: E402

PY = flowenv.PYTHON
failures = []
times = []


def run(tag, args):
    """Run a flow script; return (exit code, stdout last line, seconds)."""
    t0 = time.time()
    p = subprocess.run([PY] + [str(a) for a in args], capture_output=True, text=True)
    dt = time.time() - t0
    times.append((tag, dt))
    line = (p.stdout.strip().splitlines() or [p.stderr.strip()[-200:]])[-1]
    return p.returncode, line, dt


def expect(what, ok, detail=""):
    print("%s: %s%s" % ("PASS" if ok else "FAIL", what, (" -- " + detail) if detail else ""))
    if not ok:
        failures.append(what)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--out-dir", required=True)
    ap.add_argument("--gds", default=str(flowenv.STDCELL / "gds" / "sg13g2_stdcell.gds"))
    ap.add_argument("--cdl", default=str(flowenv.STDCELL / "cdl" / "sg13g2_stdcell.cdl"))
    ap.add_argument("--lef", default=None, help="default: a LEF written from the pin shapes")
    ap.add_argument("--cell", default="sg13g2_inv_1")
    ap.add_argument("--contact-net", default="A", help="net whose only Cont is removed")
    ap.add_argument("--asym", default="sg13g2_nand2_1")
    ap.add_argument("--swap", default="A,B")
    ap.add_argument("--inp", default="A", help="PEX smoke: input / output / ties")
    ap.add_argument("--out", default="Y")
    a = ap.parse_args()
    o = flowenv.fresh_dir(a.out_dir)
    cell, asym = a.cell, a.asym
    sa, sb = a.swap.split(",")

    gds = {c: o / (c + ".gds") for c in (cell, asym)}
    cdl = {c: o / (c + ".cdl") for c in (cell, asym)}
    for c in (cell, asym):
        damage.extract_cell(a.gds, c, gds[c])
        fixtures.extract_subckt(a.cdl, c, cdl[c])

    # --- baselines (kit cells may have DRC errors with our options: record them)
    for c in (cell, asym):
        rc, line, _ = run("drc " + c, [FLOW / "drc.py", "--gds", gds[c], "--top", c,
                                       "--run-dir", o / ("drc_" + c)])
        print("INFO: baseline %s (exit %d)" % (line, rc))
    for c in (cell, asym):
        rc, line, _ = run("lvs " + c, [FLOW / "lvs.py", "--gds", gds[c], "--top", c,
                                       "--netlist", cdl[c], "--run-dir", o / ("lvs_" + c)])
        expect("LVS matches good %s" % c, rc == 0, line)
    rc, line, _ = run("lvs wrong netlist", [FLOW / "lvs.py", "--gds", gds[cell], "--top", cell,
                                            "--netlist", cdl[asym], "--run-dir", o / "lvs_wrong"])
    expect("LVS fails %s against %s's schematic" % (cell, asym), rc == 1, line)
    rc, line, _ = run("pex " + cell, [FLOW / "pex.py", "--gds", gds[cell], "--top", cell,
                                      "--out-dir", o / "pex"])
    expect("PEX extracts %s" % cell, rc == 0, line)
    rc, line, _ = run("pex smoke " + cell, [HERE / "pex_smoke.py", "--spice",
                                            o / "pex" / (cell + ".pex.spice"), "--top", cell,
                                            "--inp", a.inp, "--out", a.out,
                                            "--run-dir", o / "pex_smoke"])
    expect("extracted %s simulates in ngspice" % cell, rc == 0, line)
    rc, line, _ = run("pex wrong top", [FLOW / "pex.py", "--gds", gds[cell], "--top", "no_such",
                                        "--out-dir", o / "pex_bad"])
    expect("PEX fails for a missing cell", rc == 1, line)
    rc, line, _ = run("drc wrong top", [FLOW / "drc.py", "--gds", gds[cell], "--top", "no_such",
                                        "--run-dir", o / "drc_bad"])
    expect("DRC fails when the tool fails (missing cell)", rc == 1, line)

    # --- (a) spacing below M1.b
    bad = o / "dmg_spacing.gds"
    print("INFO: " + damage.damage_spacing(gds[cell], cell, (8, 0), bad))
    rc, line, _ = run("drc damaged", [FLOW / "drc.py", "--gds", bad, "--top", cell,
                                      "--run-dir", o / "drc_spacing"])
    rules = json.loads((o / "drc_spacing" / "drc_result.json").read_text())["per_rule"]
    expect("DRC fails a Metal1 gap below M1.b and names M1.b", rc == 1 and "M1.b" in rules, line)

    # --- (b) only contact of a node removed
    bad = o / "dmg_nocont.gds"
    print("INFO: " + damage.remove_contact_of_net(gds[cell], cell, a.contact_net, bad))
    rc, line, _ = run("lvs no contact", [FLOW / "lvs.py", "--gds", bad, "--top", cell,
                                         "--netlist", cdl[cell], "--run-dir", o / "lvs_nocont"])
    expect("LVS fails without the contact of %s" % a.contact_net, rc == 1, line)

    # --- (c) two inputs of an asymmetric cell swapped
    bad = o / "dmg_swap.gds"
    print("INFO: " + damage.swap_labels(gds[asym], asym, sa, sb, bad))
    rc, line, _ = run("lvs swapped", [FLOW / "lvs.py", "--gds", bad, "--top", asym,
                                      "--netlist", cdl[asym], "--run-dir", o / "lvs_swap"])
    r = json.loads((o / "lvs_swap" / "lvs_result.json").read_text())
    print("INFO: swapped %s: KLayout compare says %s; problems %s"
          % (asym, [c["status"] for c in r["circuits"]], r["problems"]))
    expect("LVS fails with %s/%s swapped in %s" % (sa, sb, asym), rc == 1, line)

    # --- (d) LEF pin moved off its shapes
    lef = Path(a.lef) if a.lef else fixtures.lef_from_gds(gds[cell], cell, o / (cell + ".lef"))
    rc, line, _ = run("lef good", [FLOW / "lef_gds_check.py", "--lef", lef, "--gds", gds[cell],
                                   "--macros", cell])
    expect("LEF/GDS agree for %s" % cell, rc == 0, line)
    bad = o / "dmg_pin.lef"
    print("INFO: " + damage.move_lef_pin(lef, cell, a.contact_net, 0.5, bad))
    rc, line, _ = run("lef moved", [FLOW / "lef_gds_check.py", "--lef", bad, "--gds", gds[cell],
                                    "--macros", cell])
    expect("LEF/GDS fails with pin %s moved" % a.contact_net, rc == 1, line)

    # --- (e) XOR: a renamed copy of a kit cell is equal; a changed one is not
    kit_gds = flowenv.STDCELL / "gds" / "sg13g2_stdcell.gds"
    kit_cell = "sg13g2_nand2_1"
    cp = o / "copy_of_kit.gds"
    damage.rename_cell(kit_gds, kit_cell, "yb_copy_of_kit", cp)
    rc, line, _ = run("xor copy", [FLOW / "xor_kit.py", "--gds", cp,
                                   "--report", o / "xor_copy" / "xor.csv"])
    expect("XOR fails a renamed copy of %s" % kit_cell, rc == 1, line)
    cp2 = o / "changed_kit.gds"
    damage.damage_spacing(kit_gds, kit_cell, (8, 0), o / "tmp.gds")
    damage.rename_cell(o / "tmp.gds", kit_cell, "yb_changed", cp2)
    rc, line, _ = run("xor changed", [FLOW / "xor_kit.py", "--gds", cp2,
                                      "--report", o / "xor_changed" / "xor.csv"])
    expect("XOR passes a copy with one Metal1 polygon moved", rc == 0, line)

    print("TIMES: " + ", ".join("%s %.1fs" % t for t in times))
    print("%s: %d failed" % ("FAIL" if failures else "PASS", len(failures)))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
