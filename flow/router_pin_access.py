#!/usr/bin/env python3
"""Does OpenROAD's detailed router find an access point on every signal pin of our cells?

The router itself decides (DRT-0073 "No access point" fails a routed block), so this check
asks it directly: every macro of the LEF that has a signal pin is placed twice, in an R0 row
and in a flipped (MX) row, each instance alone, every pin on a net of its own; `pin_access`
runs with the kit's tech LEF and tracks (flow/make_tracks of the ihp-sg13g2 platform).
Prints OK/BAD per cell (BAD lists the pins without access); exit 1 if any.
Usage: router_pin_access.py --lef LEF [--tech TECH_LEF] [--tracks TCL] [--work DIR] [CELL ...]
"""
import argparse
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import entry  # noqa: E402
import kit  # noqa: E402  (the ORFS platform under FLOW_HOME, flow/tools.env)

PLATFORM = kit.PLATFORM
SUPPLY_USES = {"POWER", "GROUND"}
SITE_W, ROW_H = 0.48, 3.78
GAP_SITES = 4  # empty sites between instances: each pin is judged on its own cell


def signal_macros(lef_text):
    """{macro: (width, [(pin, direction)])} for macros with at least one signal pin."""
    macros = {}
    for m in re.finditer(r"^MACRO (\S+)\n(.*?)^END \1\n", lef_text, re.S | re.M):
        name, body = m.group(1), m.group(2)
        width = float(re.search(r"SIZE ([\d.]+) BY", body).group(1))
        pins = []
        for p in re.finditer(r"^  PIN (\S+)\n(.*?)^  END \1\n", body, re.S | re.M):
            use = re.search(r"USE (\w+)", p.group(2))
            if use and use.group(1) in SUPPLY_USES:
                continue
            d = re.search(r"DIRECTION (\w+)", p.group(2))
            pins.append((p.group(1), d.group(1) if d else "INOUT"))
        if pins:
            macros[name] = (width, pins)
    return macros


def verilog(macros):
    ports, body = [], []
    for i, (cell, (_, pins)) in enumerate(sorted(macros.items())):
        for row in (0, 1):
            inst = "u%d_%d" % (i, row)
            conns = []
            for pin, d in pins:
                net = "%s_%s" % (inst, pin)
                ports.append(("output " if d == "OUTPUT" else "input ") + net)
                conns.append(".%s(%s)" % (pin, net))
            body.append("  %s %s (%s);" % (cell, inst, ", ".join(conns)))
    return "module pa_top(%s);\n%s\nendmodule\n" % (", ".join(ports), "\n".join(body))


def placements(macros, x0):
    """(instance, x, y) in two rows starting at x0; row 1 is the flipped one."""
    out, x = [], x0
    for i, (_, (width, _)) in enumerate(sorted(macros.items())):
        for row in (0, 1):
            out.append(("u%d_%d" % (i, row), x, row * ROW_H))
        x += round(width / SITE_W + GAP_SITES) * SITE_W
    return out, x


def tcl(lef, tech, tracks, vfile, macros):
    margin = 10 * SITE_W
    places, x_end = placements(macros, margin)
    core_y0 = 2 * ROW_H
    lines = ["read_lef %s" % tech, "read_lef %s" % lef, "read_verilog %s" % vfile,
             "link_design pa_top",
             "initialize_floorplan -die_area {0 0 %.2f %.2f} -core_area {%.2f %.2f %.2f %.2f} "
             "-site CoreSite" % (x_end + margin, core_y0 * 2 + 2 * ROW_H, margin, core_y0,
                                 x_end, core_y0 + 2 * ROW_H),
             "source %s" % tracks]
    for inst, x, y in places:
        lines.append("place_inst -name %s -location {%.2f %.2f} -status PLACED"
                     % (inst, x, core_y0 + y))
    lines += ["place_pins -hor_layers Metal3 -ver_layers Metal2", "pin_access"]
    return "\n".join(lines) + "\n"


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--lef", required=True)
    ap.add_argument("--tech", default=str(PLATFORM / "lef" / "sg13g2_tech.lef"))
    ap.add_argument("--tracks", default=str(PLATFORM / "make_tracks.tcl"))
    ap.add_argument("--work", default="build/router_pin_access")
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args()
    entry.check(platform=True, files=[("LEF", a.lef), ("tech LEF", a.tech), ("tracks", a.tracks)],
                outputs=[a.work])
    macros = signal_macros(Path(a.lef).read_text())
    unknown = [c for c in a.cells if c not in macros]
    if unknown:
        raise entry.Error("no macro with a signal pin named %s in %s" % (", ".join(unknown), a.lef))
    if a.cells:
        macros = {c: macros[c] for c in a.cells}
    work = Path(a.work)
    work.mkdir(parents=True, exist_ok=True)
    (work / "pa_top.v").write_text(verilog(macros))
    (work / "pa.tcl").write_text(tcl(Path(a.lef).resolve(), a.tech, a.tracks,
                                     (work / "pa_top.v").resolve(), macros))
    p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(work / "pa.tcl")],
                       capture_output=True, text=True)
    log = p.stdout + p.stderr
    (work / "pa.log").write_text(log)
    blocked = {}
    for inst_pin, cell in re.findall(r"DRT-0073\] No access point for (\S+) \((\S+)\)", log):
        blocked.setdefault(cell, set()).add(inst_pin.split("/")[-1])
    if "DRT-0166" not in log and not blocked:
        print(log[-2000:])
        print("router_pin_access: pin access did not complete")
        return 1
    for cell in sorted(macros):
        pins = blocked.get(cell)
        print("%s %s%s" % ("BAD" if pins else "OK ", cell,
                           ": no access point for " + ", ".join(sorted(pins)) if pins else ""))
    print("router_pin_access: %d cells, %d with a pin the router cannot reach"
          % (len(macros), len(blocked)))
    return 1 if blocked else 0


if __name__ == "__main__":
    entry.run(main)
