#!/usr/bin/env python3
"""Does OpenROAD's detailed router reach every signal pin of our cells at every place a cell
can take against the routing tracks?

The router decides (DRT-0073 "No access point" and DRT-0085 "Valid access pattern combination
not found" stop a block's global route), so this check asks it. Each macro of the LEF with a
signal pin is placed once in each class of flow/pin_access_phases.py (7 x-phases x 8 y-phases
x R0/MX/MY/R180 with the ihp-sg13g2 platform's tracks), each instance alone, every pin on a net
of its own, and `pin_access` runs on it twice: from Metal1 up (the tool's default) and between
the block's routing layers (Metal2..Metal5, as ORFS's global route asks). One OpenROAD run per
cell and layer set, one thread each.

A sweep of the whole library takes the router about two CPU-hours, so `make pin-access` writes
reports/router_pin_access.csv (--write-record) and a later run takes a row from it (--record)
only when the row's key equals this run's (flow/pin_access_record.py); every other cell and
layer set, and those named by --live, run now. A --live run whose row exists must agree with it.
Prints OK/BAD per cell (BAD lists each failing orientation and phase); exit 1 if any fails.
Usage: router_pin_access.py --lef LEF [--tech TECH_LEF] [--tracks TCL] [--work DIR] [--jobs N]
       [--layers SET] [--record CSV] [--write-record CSV] [--live CELL,...] [--stale-fails]
       [CELL ...]
"""
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import entry  # noqa: E402
import kit  # noqa: E402  (the ORFS platform under FLOW_HOME, flow/tools.env)
import pin_access_phases as phases  # noqa: E402
import pin_access_record as record  # noqa: E402
import pin_access_run as par  # noqa: E402

PLATFORM = kit.PLATFORM
# The floorplan of every sweep: core 10 sites and 2 rows in from the die's corner, where the
# tracks start (the case's own floorplan); the die leaves as much again around the core.
CORE_SITES, CORE_ROWS = 10, 2
LAYER_SETS = {"default": None, "Metal2-Metal5": par.BLOCK_LAYERS}


class Sweep:
    """One cell under one layer set: its placements, floorplan, script and key."""

    def __init__(self, cell, layers, macros, lef_text, site, tracks, texts, version):
        self.cell, self.layers = cell, layers
        origin = (site[0] * CORE_SITES, site[1] * CORE_ROWS)
        self.macros = {cell: macros[cell]}
        self.places, top = phases.grid(self.macros, tracks, site, origin)
        phases.require_every_class(self.places, self.macros, tracks, site)
        self.core = origin + top
        self.die = (0, 0, top[0] + origin[0], top[1] + origin[1])
        script = par.tcl("TECH", "LEF", "TRACKS", "NETLIST", self.die, self.core, self.places,
                         LAYER_SETS[layers])
        self.key = record.key(version, texts["tech"], texts["tracks"],
                              par.macro_text(lef_text, cell), site, script,
                              par.verilog(self.places, self.macros, False))

    def run(self, a):
        log = par.run(Path(a.work) / self.cell / self.layers, a.tech, a.lef, a.tracks, self.die,
                      self.core, self.places, self.macros, LAYER_SETS[self.layers])
        if not par.completed(log):
            raise RuntimeError("pin_access did not complete for %s (%s): see %s"
                               % (self.cell, self.layers, Path(a.work) / self.cell / self.layers))
        by_name = {p.name: p for p in self.places}
        bad = par.failures(log, by_name)
        return sorted(((by_name[n], why) for n, why in bad.items()),
                      key=lambda b: (phases.ORIENTS.index(b[0].orient), b[0].x, b[0].y))


def place_text(p, why, tracks):
    """'MX x+0.06 y+0.30: A,pattern': orientation, x past a Metal2 track, y past a Metal1
    track, then the pins without an access point and 'pattern' for no valid pattern."""
    m1, m2 = tracks["Metal1"], tracks["Metal2"]
    return "%s x+%.2f y+%.2f: %s" % (p.orient, phases.phase(p.x, m2[0], m2[1]),
                                     phases.phase(p.y, m1[2], m1[3]), ",".join(sorted(why)))


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--lef", required=True)
    ap.add_argument("--tech", default=str(PLATFORM / "lef" / "sg13g2_tech.lef"))
    ap.add_argument("--tracks", default=str(PLATFORM / "make_tracks.tcl"))
    ap.add_argument("--work", default="build/router_pin_access")
    ap.add_argument("--jobs", type=int, default=1, help="OpenROAD runs at once")
    ap.add_argument("--record", help="take matching rows of this record instead of running")
    ap.add_argument("--write-record", help="write every swept row to this record")
    ap.add_argument("--live", default="", help="cells to run even where the record matches")
    ap.add_argument("--stale-fails", action="store_true",
                    help="fail (without running) when a row of the record does not match")
    ap.add_argument("--layers", choices=sorted(LAYER_SETS), action="append",
                    help="sweep only this layer set (repeatable; default: every set)")
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args()
    files = [("LEF", a.lef), ("tech LEF", a.tech), ("tracks", a.tracks)]
    if a.record:
        files.append(("record", a.record))
    entry.check(platform=True, files=files,
                outputs=[a.work] + ([a.write_record] if a.write_record else []))
    if a.jobs < 1:
        raise entry.Error("--jobs must be at least 1")
    lef_text = Path(a.lef).read_text()
    macros = par.signal_macros(lef_text)
    live = [c for c in a.live.split(",") if c]
    unknown = [c for c in a.cells + live if c not in macros]
    if unknown:
        raise entry.Error("no macro with a signal pin named %s in %s" % (", ".join(unknown), a.lef))
    cells = sorted(a.cells or macros)
    texts = {"tech": Path(a.tech).read_text(), "tracks": Path(a.tracks).read_text()}
    tracks = phases.read_tracks(texts["tracks"])
    site = phases.read_site(lef_text)
    version = record.tool_version()
    sweeps = [Sweep(c, layers, macros, lef_text, site, tracks, texts, version)
              for c in cells for layers in LAYER_SETS if not a.layers or layers in a.layers]
    rec = record.read(a.record) if a.record else {}
    recorded, todo = {}, []
    for s in sweeps:
        row = rec.get((s.cell, s.layers))
        if row and row["key"] == s.key:
            recorded[s] = row
        if s not in recorded or s.cell in live:
            todo.append(s)
    stale = [s for s in sweeps if s not in recorded]
    if a.record and a.stale_fails and stale:
        for s in stale:
            print("STALE %s (%s): no row of %s has this run's key" % (s.cell, s.layers, a.record))
        print("router_pin_access: %d of %d rows of the record do not match; run make pin-access"
              % (len(stale), len(sweeps)))
        return 1
    with ThreadPoolExecutor(max_workers=a.jobs) as pool:
        results = dict(zip(todo, pool.map(lambda s: s.run(a), todo)))
    verdict, disagree = {}, []
    for s in sweeps:
        if s in results:
            verdict[s] = [place_text(p, why, tracks) for p, why in results[s]]
            if s in recorded and ";".join(verdict[s]) != recorded[s]["failing"]:
                disagree.append(s)
        else:
            verdict[s] = [f for f in recorded[s]["failing"].split(";") if f]
    nx, ny = phases.periods(tracks, site)
    print("router_pin_access: %d cells x %d places (%d x-phases x %d y-phases x %s) x %d layer "
          "sets; %d runs now, %d rows from the record"
          % (len(cells), len(sweeps[0].places), nx, ny, "/".join(phases.ORIENTS),
             len(sweeps) // len(cells), len(todo),
             len(sweeps) - len(todo)))
    for s in sweeps:
        bad = verdict[s]
        src = "run" if s in results else "record"
        print("%s %s (%s, %s)%s" % ("BAD" if bad else "OK ", s.cell, s.layers, src,
                                    ": %d places fail: %s" % (len(bad), "; ".join(bad))
                                    if bad else ""))
    for s in disagree:
        print("DISAGREE %s (%s): this run %r, the record %r"
              % (s.cell, s.layers, ";".join(verdict[s]), recorded[s]["failing"]))
    if a.write_record:
        record.write(a.write_record, [{"cell": s.cell, "layers": s.layers,
                                       "places": len(s.places), "failing": ";".join(verdict[s]),
                                       "key": s.key} for s in sweeps])
    failing = sorted({s.cell for s in sweeps if verdict[s]})
    print("router_pin_access: %d cells, %d with a place the router cannot reach%s"
          % (len(cells), len(failing), ": " + ", ".join(failing) if failing else ""))
    return 1 if failing or disagree else 0


if __name__ == "__main__":
    entry.run(main)
