#!/usr/bin/env python3
"""Parasitic extraction of one cell with Magic (kit magicrc), ngspice format.

Writes OUT/CELL.pex.spice and OUT/pex_result.json. Passes when the netlist has
a '.subckt CELL' line, at least one sg13_lv device (Magic writes the kit
MOS as subcircuit instances, X... sg13_lv_nmos) and the parasitics of its wires
(flow/pex_parasitics.py: every port at or above its wire's plate floor and
coupled to some net besides the substrate, every gate net above zero, and,
without --resistance, all the capacitance of Magic's .ext). Each run gets its
own dir: Magic writes .ext files into the current directory.
"""
import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import flowenv  # noqa: E402  (sets PDK=ihp-sg13g2)
import entry  # noqa: E402
import pex_parasitics  # noqa: E402

TCL = """\
gds read {gds}
load {top}
select top cell
extract do local
{res_extract}
extract all
{res_tol}
ext2spice format ngspice
ext2spice cthresh 0
ext2spice subcircuit top on
{res_spice}
ext2spice -o {out}
quit -noprompt
"""


def canonical_capacitors(text):
    """The netlist with its capacitor lines in one order: each line's two nodes sorted, the
    lines sorted by nodes and value and numbered C0, C1... in place of Magic's. Magic writes
    the same capacitors in an order (and node order) that changes from run to run, and
    ngspice's round-off follows the order of the elements: two extractions of one layout gave
    Liberty tables 0.1 % apart under a tight truncation error (issue 28)."""
    lines = text.split("\n")
    at = [k for k, line in enumerate(lines) if re.match(r"C\S*\s+\S+\s+\S+\s+\S", line)]
    if not at:
        return text
    caps = []
    for k in at:
        words = lines[k].split()
        a, b = sorted(words[1:3])
        caps.append((a, b, " ".join(words[3:])))
    body = ["C%d %s %s %s" % (n, a, b, rest) for n, (a, b, rest) in enumerate(sorted(caps))]
    caps_at = set(at)
    keep = [line for k, line in enumerate(lines) if k not in caps_at]
    first = at[0]
    return "\n".join(keep[:first] + body + keep[first:])


def analyse(spice, top):
    """Check and summarise the netlist (continuation lines joined)."""
    text = re.sub(r"\n\+", " ", spice.read_text())
    lines = [l.strip() for l in text.splitlines()]
    subckt = [l for l in lines if re.match(r"(?i)^\.subckt\s+%s(\s|$)" % re.escape(top), l)]
    devices = {}
    for l in lines:
        if l[:1].upper() in "XM":
            m = re.search(r"\s(sg13_\w+)", l)
            if m:
                devices[m.group(1)] = devices.get(m.group(1), 0) + 1
    caps = [l for l in lines if l[:1].upper() == "C"]
    res = [l for l in lines if l[:1].upper() == "R"]
    total_c = 0.0
    unit = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "": 1.0}
    for l in caps:
        m = re.match(r"\S+\s+\S+\s+\S+\s+([\d.eE+-]+)([fapn]?)", l)
        if m:
            total_c += float(m.group(1)) * unit[m.group(2).lower()]
    return {"subckt_lines": subckt, "devices": devices, "capacitors": len(caps),
            "total_cap_fF": round(total_c * 1e15, 4), "resistors": len(res)}


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--gds", required=True)
    ap.add_argument("--top", required=True)
    ap.add_argument("--out-dir", required=True)
    ap.add_argument("--resistance", action="store_true", help="also extract wire resistance")
    ap.add_argument("--allow-no-devices", action="store_true",
                    help="a physical-only cell (tap, filler) extracts to wiring and caps alone")
    a = ap.parse_args()
    entry.check(kit=True, files=[("GDS", a.gds)], outputs=[a.out_dir], gds_cells=[(a.gds, [a.top])])

    out = flowenv.fresh_dir(a.out_dir)
    spice = out / (a.top + ".pex.spice")
    r = a.resistance
    (out / "pex.tcl").write_text(TCL.format(
        gds=Path(a.gds).resolve(), top=a.top, out=spice.name,
        res_extract="extract do resistance" if r else "",
        res_tol="extresist tolerance 10\nextresist all" if r else "",
        res_spice="ext2spice extresist on" if r else ""))
    rc_file = flowenv.KIT / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    t0 = time.time()
    with open(out / "magic.log", "w") as log:
        rc = subprocess.call(["magic", "-dnull", "-noconsole", "-rcfile", str(rc_file),
                              "pex.tcl"], stdout=log, stderr=subprocess.STDOUT,
                             stdin=subprocess.DEVNULL, env=flowenv.tool_env(), cwd=out)
    dt = time.time() - t0
    result = {"top": a.top, "tool_exit": rc, "seconds": round(dt, 2), "resistance": r,
              "netlist": str(spice), "gds": str(Path(a.gds).resolve())}
    problems = []
    if not spice.is_file():
        problems.append("no netlist written (see magic.log)")
    else:
        result.update(analyse(spice, a.top))
        if len(result["subckt_lines"]) != 1:
            problems.append("expected one '.subckt %s' line, found %d"
                            % (a.top, len(result["subckt_lines"])))
        if not a.allow_no_devices and not any(k.startswith("sg13_lv_") for k in result["devices"]):
            problems.append("no sg13_lv device in the netlist")
        # A netlist of devices alone passes every other check (issue 31).
        lacking, result["parasitics"] = pex_parasitics.check(
            spice, a.gds, a.top, out / (a.top + ".ext"), kept=not r)
        problems += lacking
    if spice.is_file():
        spice.write_text(canonical_capacitors(spice.read_text()))
    result["problems"] = problems
    flowenv.write_json(out / "pex_result.json", result)
    if problems:
        print("PEX %s: FAIL (%s)" % (a.top, "; ".join(problems)))
        return 1
    print("PEX %s: %s, %d capacitors (%.3f fF total), %d resistors; %s" % (
        a.top, ", ".join("%d %s" % (n, k) for k, n in sorted(result["devices"].items())),
        result["capacitors"], result["total_cap_fF"], result["resistors"],
        result["parasitics"]))
    return 0


if __name__ == "__main__":
    entry.run(main)
