#!/usr/bin/env python3
"""Smoke test: an extracted netlist simulates in ngspice with the kit models.

Connects the extracted subckt by port name (Magic's port order is not the
schematic's), drives one input with a pulse, ties the others, and requires
the output to switch rail to rail (inverting or not). Exits 1 otherwise.
Usage: pex_smoke.py --spice F --top CELL --inp A --out Y [--tie B=VDD,...]
                    [--noninverting] --run-dir D
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

os.environ["PDK"] = "ihp-sg13g2"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
VDD = 1.2


def ports(spice, top):
    text = re.sub(r"\n\+", " ", Path(spice).read_text())
    m = re.search(r"(?im)^\.subckt\s+%s\s+(.*)$" % re.escape(top), text)
    if not m:
        raise SystemExit("FAIL: no .subckt %s in %s" % (top, spice))
    return m.group(1).split()


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--spice", required=True)
    ap.add_argument("--top", required=True)
    ap.add_argument("--inp", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--tie", default="", help="PIN=VDD|VSS,... for other inputs")
    ap.add_argument("--noninverting", action="store_true")
    ap.add_argument("--run-dir", required=True)
    a = ap.parse_args()
    run = Path(a.run_dir).resolve()
    run.mkdir(parents=True, exist_ok=True)

    # bulk pins VNW/VPW (our tapless cells) go to the rails here
    node = {"VDD": "vdd", "VSS": "0", "VNW": "vdd", "VPW": "0",
            a.inp: "in", a.out: "out"}
    for t in filter(None, a.tie.split(",")):
        pin, rail = t.split("=")
        node[pin] = "vdd" if rail.upper() == "VDD" else "0"
    conn = []
    for p in ports(a.spice, a.top):
        if p not in node:
            print("FAIL: port %s of %s has no connection" % (p, a.top))
            return 1
        conn.append(node[p])
    deck = """* pex smoke test {top}
.control
pre_osdi {kit}/libs.tech/ngspice/osdi/psp103.osdi
.endc
.lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include {spice}
VDD vdd 0 {vdd}
VIN in 0 PULSE(0 {vdd} 1n 20p 20p 2n 4n)
XDUT {conn} {top}
CL out 0 5f
.control
tran 5p 5n
meas tran vlow_in FIND v(out) AT=0.9n
meas tran vhigh_in FIND v(out) AT=2.9n
quit
.endc
.end
""".format(top=a.top, kit=KIT, spice=Path(a.spice).resolve(), vdd=VDD, conn=" ".join(conn))
    (run / "smoke.sp").write_text(deck)
    p = subprocess.run(["ngspice", "-b", "smoke.sp"], cwd=run, capture_output=True, text=True)
    (run / "smoke.log").write_text(p.stdout + p.stderr)
    vals = dict(re.findall(r"(?m)^\s*(vlow_in|vhigh_in)\s*=\s*([-\d.eE+]+)", p.stdout))
    if len(vals) != 2:
        print("FAIL: ngspice gave no measurement (exit %d, see %s)" % (p.returncode, run / "smoke.log"))
        return 1
    lo_in, hi_in = float(vals["vlow_in"]), float(vals["vhigh_in"])
    want_hi, want_lo = (hi_in, lo_in) if a.noninverting else (lo_in, hi_in)
    ok = want_hi > 0.9 * VDD and want_lo < 0.1 * VDD
    print("%s: %s out=%.3f V for in=0, %.3f V for in=VDD" % (
        "PASS" if ok else "FAIL", a.top, lo_in, hi_in))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
