#!/usr/bin/env python3
"""Run a table of single placements through OpenROAD's pin_access, each line alone.

The table (issue 41's case, tests/fixtures/c-r2-pin-access-phase/placements.csv) has the
columns cell, orient, x_um, y_um, measured; '#' lines are comments. Each line places its cell
alone at its location and orientation, in a floorplan whose core starts at --core-origin (the
case's (4.80, 7.56) um: 10 sites and 2 rows from the die's corner, where the tracks start),
every signal pin on a port of its own (`place_pins`), then `pin_access` as the case says (the
tool's default layers) and again between the block's routing layers (Metal2..Metal5).
Expected: every line finds a valid access pattern. Prints OK/BAD per line and layer set;
exit 1 if any line fails.
Usage: pin_access_case.py --placements CSV --lef LEF [--tech TECH_LEF] [--tracks TCL]
       [--work DIR] [--jobs N] [--core-origin X,Y]
"""
import argparse
import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import entry  # noqa: E402
import pin_access_phases as phases  # noqa: E402
import pin_access_run as par  # noqa: E402
from router_pin_access import CORE_ROWS, CORE_SITES, LAYER_SETS, PLATFORM  # noqa: E402

COLUMNS = ["cell", "orient", "x_um", "y_um", "measured"]


def read_table(path):
    """[(line number, Placement)] of the table's lines."""
    rows, header = [], None
    with open(path, newline="") as f:
        for n, fields in enumerate(csv.reader(f), 1):
            if not fields or fields[0].startswith("#"):
                continue
            if header is None:
                header = fields
                if header != COLUMNS:
                    raise ValueError("%s: columns %s, want %s" % (path, ",".join(header),
                                                                  ",".join(COLUMNS)))
                continue
            cell, orient, x, y = fields[:4]
            if orient not in phases.ORIENTS:
                raise ValueError("%s line %d: orientation %s is none of %s"
                                 % (path, n, orient, ", ".join(phases.ORIENTS)))
            rows.append((n, par.Placement("u%d" % n, cell, orient, phases.um(x), phases.um(y))))
    if not rows:
        raise ValueError("%s: no placements" % path)
    return rows


def floorplan(p, macros, origin, site):
    """(die, core) holding placement p, with a margin of the origin's size around the core."""
    w, h = phases.um(macros[p.cell][0]), phases.um(macros[p.cell][1])
    top = (p.x + w + origin[0], p.y + h + origin[1])
    top = (site[0] * -(-top[0] // site[0]), site[1] * -(-top[1] // site[1]))
    return (0, 0, top[0] + origin[0], top[1] + origin[1]), origin + top


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--placements", required=True)
    ap.add_argument("--lef", required=True)
    ap.add_argument("--tech", default=str(PLATFORM / "lef" / "sg13g2_tech.lef"))
    ap.add_argument("--tracks", default=str(PLATFORM / "make_tracks.tcl"))
    ap.add_argument("--work", default="build/pin_access_case")
    ap.add_argument("--jobs", type=int, default=1)
    ap.add_argument("--core-origin", help="x,y in um (default: 10 sites, 2 rows)")
    a = ap.parse_args()
    entry.check(platform=True, files=[("placements", a.placements), ("LEF", a.lef),
                                      ("tech LEF", a.tech), ("tracks", a.tracks)],
                outputs=[a.work])
    if a.jobs < 1:
        raise entry.Error("--jobs must be at least 1")
    lef_text = Path(a.lef).read_text()
    macros = par.signal_macros(lef_text)
    rows = read_table(a.placements)
    unknown = sorted({p.cell for _, p in rows} - set(macros))
    if unknown:
        raise entry.Error("no macro with a signal pin named %s in %s" % (", ".join(unknown), a.lef))
    site = phases.read_site(lef_text)
    if a.core_origin:
        try:
            origin = tuple(phases.um(v) for v in a.core_origin.split(","))
        except ValueError:
            raise entry.Error("--core-origin %s: want X,Y in um" % a.core_origin)
        if len(origin) != 2:
            raise entry.Error("--core-origin %s: want X,Y in um" % a.core_origin)
    else:
        origin = (site[0] * CORE_SITES, site[1] * CORE_ROWS)
    jobs = [(n, p, layers) for n, p in rows for layers in LAYER_SETS]

    def one(job):
        n, p, layers = job
        die, core = floorplan(p, macros, origin, site)
        work = Path(a.work) / ("line%d" % n) / layers
        log = par.run(work, a.tech, a.lef, a.tracks, die, core, [p], {p.cell: macros[p.cell]},
                      LAYER_SETS[layers], ports=True)
        if not par.completed(log):
            raise RuntimeError("pin_access did not complete on line %d (%s): see %s"
                               % (n, layers, work))
        return par.failures(log, {p.name}).get(p.name, set())

    with ThreadPoolExecutor(max_workers=a.jobs) as pool:
        verdicts = list(pool.map(one, jobs))
    bad = 0
    for (n, p, layers), why in zip(jobs, verdicts):
        bad += bool(why)
        print("%s line %d: %s %s at (%.2f, %.2f) [%s]%s"
              % ("BAD" if why else "OK ", n, p.cell, p.orient, p.x, p.y, layers,
                 ": " + ",".join(sorted(why)) if why else ""))
    print("pin_access_case: %d lines x %d layer sets, %d without a valid access pattern"
          % (len(rows), len(LAYER_SETS), bad))
    return 1 if bad else 0


if __name__ == "__main__":
    entry.run(main)
