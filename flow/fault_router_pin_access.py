#!/usr/bin/env python3
"""Planted fault for router_pin_access.py: in a copy of the LEF, yb_nand2_1's pin A is boxed
in by a Metal2 OBS frame 0.1 um outside its Metal1 (below M2.b = 0.21 from any Via1's Metal2
on it: the way yb_dfrrq_1's D was boxed in by the flop's own Metal2 before). The router must
find no access point for A at some place (exit 0 = caught). One layer set (the block's) keeps
the run short: the damage is the same for both.
Usage: fault_router_pin_access.py LEF WORK_DIR
"""
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import entry  # noqa: E402
import pin_access_run as par  # noqa: E402

CELL, PIN, GAP, BAR = "yb_nand2_1", "A", 0.10, 0.20


def pin_bbox(body):
    pin = re.search(r"^  PIN %s\n(.*?)^  END %s\n" % (PIN, PIN), body, re.S | re.M).group(1)
    r = [[float(v) for v in m] for m in re.findall(r"RECT ([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+)", pin)]
    return (min(b[0] for b in r), min(b[1] for b in r), max(b[2] for b in r), max(b[3] for b in r))


def box_in(text):
    macro = par.macro_text(text, CELL)
    x0, y0, x1, y1 = pin_bbox(macro)
    x0, y0, x1, y1 = x0 - GAP, y0 - GAP, x1 + GAP, y1 + GAP
    frame = [(x0 - BAR, y0 - BAR, x1 + BAR, y0), (x0 - BAR, y1, x1 + BAR, y1 + BAR),
             (x0 - BAR, y0, x0, y1), (x1, y0, x1 + BAR, y1)]
    obs = "    LAYER Metal2 ;\n" + "".join("      RECT %.3f %.3f %.3f %.3f ;\n" % f for f in frame)
    if "  OBS\n" in macro:
        boxed = macro.replace("  OBS\n", "  OBS\n" + obs, 1)
    else:
        boxed = macro.replace("END %s\n" % CELL, "  OBS\n%s  END\nEND %s\n" % (obs, CELL))
    return text.replace(macro, boxed, 1)


def pins_named(stdout, cell):
    """Every reason the sweep gave for cell's failing places (pin names, or 'pattern')."""
    out = set()
    for line in stdout.splitlines():
        if line.startswith("BAD %s (" % cell):
            for place in line.split(" places fail: ", 1)[1].split("; "):
                out.update(place.rsplit(": ", 1)[1].split(","))
    return out


def main():
    lef, work = Path(sys.argv[1]), Path(sys.argv[2])
    work.mkdir(parents=True, exist_ok=True)
    bad = work / "boxed_pin.lef"
    bad.write_text(box_in(lef.read_text()))
    p = subprocess.run([sys.executable, str(HERE / "router_pin_access.py"), "--lef", str(bad),
                        "--work", str(work), "--layers", "Metal2-Metal5", CELL],
                       capture_output=True, text=True)
    hit = entry.found_fault(p.returncode) and PIN in pins_named(p.stdout, CELL)
    print(p.stdout.strip()[-3000:])
    print("%s: %s pin %s boxed in by Metal2 %.2f um away" % ("CAUGHT" if hit else "MISSED",
                                                          CELL, PIN, GAP))
    return 0 if hit else 1


if __name__ == "__main__":
    sys.exit(main())
