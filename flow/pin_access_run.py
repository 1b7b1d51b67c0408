"""One OpenROAD `pin_access` run over instances placed by the caller, and its verdict per instance.

The detailed router decides: "[ERROR DRT-0073] No access point for inst/pin" names a pin it
cannot reach, "[WARNING DRT-0087] No valid pattern for unique instance X" an instance whose pins
can each be reached but not all at once, and "[ERROR DRT-0085] Valid access pattern combination
not found for X" the error that stops global route. Every pin's DRT-0073 and every warning
are printed before the run stops, so one run names every instance that fails.

DRT groups instances into unique instances (master, orientation and offset against the tracks)
and names only one of each group; callers place one instance per class, so every name is one.
"""
import re
import subprocess
from collections import namedtuple
from pathlib import Path

SUPPLY_USES = {"POWER", "GROUND"}
# A placed instance: its master, orientation (R0, MX, MY, R180) and lower-left corner in um.
Placement = namedtuple("Placement", "name cell orient x y")
# ORFS routes signals on Metal2..Metal5 (the ihp-sg13g2 platform's MIN/MAX_ROUTING_LAYER),
# so global route asks for access from Metal2 up; the tool's default also allows Metal1.
BLOCK_LAYERS = ("Metal2", "Metal5")


def signal_macros(lef_text):
    """{macro: (width, height, [(pin, direction)])} for macros with at least one signal pin."""
    macros = {}
    for m in re.finditer(r"^MACRO (\S+)\n(.*?)^END \1\n", lef_text, re.S | re.M):
        name, body = m.group(1), m.group(2)
        size = re.search(r"SIZE ([\d.]+) BY ([\d.]+)", body)
        pins = []
        for p in re.finditer(r"^  PIN (\S+)\n(.*?)^  END \1\n", body, re.S | re.M):
            use = re.search(r"USE (\w+)", p.group(2))
            if use and use.group(1) in SUPPLY_USES:
                continue
            d = re.search(r"DIRECTION (\w+)", p.group(2))
            pins.append((p.group(1), d.group(1) if d else "INOUT"))
        if pins:
            macros[name] = (float(size.group(1)), float(size.group(2)), pins)
    return macros


def macro_text(lef_text, cell):
    """The MACRO ... END block of one cell."""
    m = re.search(r"^MACRO %s\n.*?^END %s\n" % (re.escape(cell), re.escape(cell)), lef_text,
                  re.S | re.M)
    if not m:
        raise ValueError("no MACRO %s in the LEF" % cell)
    return m.group(0)


def replace_macros(lef_text, blocks_text):
    """The LEF with each MACRO block of blocks_text in place of the block of that name."""
    blocks = re.findall(r"^MACRO (\S+)\n.*?^END \1\n", blocks_text, re.S | re.M)
    if not blocks:
        raise ValueError("no MACRO block to put in")
    for cell in blocks:
        old, new = macro_text(lef_text, cell), macro_text(blocks_text, cell)
        lef_text = lef_text.replace(old, new, 1)
    return lef_text


def verilog(placements, macros, ports):
    """A top module with every placement an instance, every signal pin on a net of its own:
    a port of the top when `ports`, else a wire (a floorplan's perimeter holds a few hundred
    ports, and the router reaches an instance's pins the same either way)."""
    nets, body = [], []
    for p in placements:
        conns = []
        for pin, d in macros[p.cell][2]:
            net = "%s_%s" % (p.name, pin)
            nets.append(("output " if d == "OUTPUT" else "input ") + net if ports else net)
            conns.append(".%s(%s)" % (pin, net))
        body.append("  %s %s (%s);" % (p.cell, p.name, ", ".join(conns)))
    if ports:
        return "module pa_top(%s);\n%s\nendmodule\n" % (", ".join(nets), "\n".join(body))
    return "module pa_top();\n  wire %s;\n%s\nendmodule\n" % (", ".join(nets), "\n".join(body))


def tcl(tech, lef, tracks, vfile, die, core, placements, layers=None, ports=False):
    """The OpenROAD script: read, floorplan (die and core as (x0, y0, x1, y1) um), tracks,
    place each instance, place the ports if any, pin_access (between `layers` when given)."""
    # One thread per run: callers run several OpenROADs at once, each deterministic.
    lines = ["set_thread_count 1", "read_lef %s" % tech, "read_lef %s" % lef,
             "read_verilog %s" % vfile, "link_design pa_top",
             "initialize_floorplan -die_area {%.2f %.2f %.2f %.2f} "
             "-core_area {%.2f %.2f %.2f %.2f} -site CoreSite" % (tuple(die) + tuple(core)),
             "source %s" % tracks]
    for p in placements:
        lines.append("place_inst -name %s -location {%.2f %.2f} -orient %s -status PLACED"
                     % (p.name, p.x, p.y, p.orient))
    if ports:
        lines.append("place_pins -hor_layers Metal3 -ver_layers Metal2")
    if layers:
        lines.append("set_routing_layers -signal %s-%s" % layers)
    lines.append("pin_access")
    return "\n".join(lines) + "\n"


def failures(log, names):
    """{instance: set of reasons} from a pin_access log; a reason is a pin name without
    access, or 'pattern' (no valid access pattern for the instance or its combination).
    DRT-0085 puts the instance on the next line, or nothing: only known `names` count."""
    out = {}
    for inst_pin, _ in re.findall(r"DRT-0073\] No access point for (\S+) \((\S+)\)", log):
        inst, _, pin = inst_pin.rpartition("/")
        out.setdefault(inst, set()).add(pin)
    for inst in re.findall(r"DRT-0087\] No valid pattern for unique instance (\S+?),", log):
        out.setdefault(inst, set()).add("pattern")
    for inst in re.findall(r"DRT-0085\] Valid access pattern combination not found for *\n(\S+)",
                           log):
        if inst in names:
            out.setdefault(inst, set()).add("pattern")
    return out


def completed(log):
    """pin_access reached its end (DRT-0166), or stopped on an error that names what failed
    (DRT-0073 for pins, DRT-0085 for patterns: both are errors in this OpenROAD)."""
    return any(code in log for code in ("DRT-0166", "DRT-0073", "DRT-0085"))


def run(work, tech, lef, tracks, die, core, placements, macros, layers=None, ports=False):
    """Write the netlist and script under `work`, run OpenROAD once; return its log."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    vfile = work / "pa_top.v"
    vfile.write_text(verilog(placements, macros, ports))
    script = work / "pa.tcl"
    script.write_text(tcl(Path(tech).resolve(), Path(lef).resolve(), Path(tracks).resolve(),
                          vfile.resolve(), die, core, placements, layers, ports))
    p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                       capture_output=True, text=True)
    log = p.stdout + p.stderr
    (work / "pa.log").write_text(log)
    return log
