#!/usr/bin/env python3
"""Unit test of the pin-access sweep (issue 41): flow/pin_access_phases.py (the platform's
tracks give 7 x 8 phase classes; the grid holds every class of every cell once, each instance
alone; a grid missing one class or holding one twice is refused, the full one passes),
flow/pin_access_run.py (the verdict read from a log; a macro put back), flow/pin_access_record.py
(the key moves with the cell, the placements and the tool) and router_pin_access.py's use of a
record on yb_inv_1: a matching row stands in for a run, a stale row fails under --stale-fails,
and a forged row is caught by a live run."""
import csv
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "flow"))
import kit  # noqa: E402
import pin_access_phases as phases  # noqa: E402
import pin_access_record as record  # noqa: E402
import pin_access_run as par  # noqa: E402

LEF = ROOT / "lib" / "yabis.lef"
TRACKS = kit.PLATFORM / "make_tracks.tcl"
WORK = ROOT / "build" / "unit" / "pin_access"
FAILS = []


def check(cond, what):
    print(("ok    " if cond else "FAIL  ") + what)
    if not cond:
        FAILS.append(what)


def refused(fn):
    try:
        fn()
    except RuntimeError:
        return True
    return False


def test_phases(macros, tracks, site):
    check(phases.periods(tracks, site) == (7, 8),
          "the platform's tracks and the 0.48 x 3.78 site give 7 x-phases and 8 y-phases")
    two = {c: macros[c] for c in ("yb_inv_1", "yb_dfrrq_1")}
    origin = (site[0] * 10, site[1] * 2)
    places, _ = phases.grid(two, tracks, site, origin)
    got = phases.classes(places, tracks)
    check(len(places) == 2 * 7 * 8 * 4 and len(got) == len(places),
          "the grid places each of 2 x 224 classes once (%d placements, %d classes)"
          % (len(places), len(got)))
    check(not refused(lambda: phases.require_every_class(places, two, tracks, site)),
          "the full grid passes the coverage gate (the limit)")
    check(refused(lambda: phases.require_every_class(places[1:], two, tracks, site)),
          "a grid missing one class is refused")
    check(refused(lambda: phases.require_every_class(places[:-1] + places[:1], two, tracks,
                                                     site)),
          "a grid holding one class twice (and missing another) is refused")
    # Alone: boxes of two instances keep GAP_SITES apart in x or a row apart in y.
    close = 0
    boxes = [(p.x, p.y, p.x + phases.um(two[p.cell][0]), p.y + site[1]) for p in places]
    for i, a in enumerate(boxes):
        for b in boxes[i + 1:]:
            dx = max(b[0] - a[2], a[0] - b[2])
            dy = max(b[1] - a[3], a[1] - b[3])
            close += dx < site[0] * phases.GAP_SITES and dy < site[1]
    check(close == 0, "no instance has a neighbour within %d sites or one row (%d pairs do)"
          % (phases.GAP_SITES, close))
    mx = [p for p in places if p.orient == "MX" and p.cell == "yb_inv_1"]
    ys = {phases.phase(p.y, *tracks["Metal1"][2:]) for p in mx}
    check(len(ys) == 8, "MX alone meets the Metal1 tracks at 8 heights (%d)" % len(ys))


def test_log():
    log = ("[ERROR DRT-0073] No access point for p3/A (yb_nand2_1).\n"
           "[WARNING DRT-0087] No valid pattern for unique instance p7, master is yb_nand3_1.\n"
           "[ERROR DRT-0085] Valid access pattern combination not found for \np9\n"
           "[ERROR DRT-0085] Valid access pattern combination not found for \n"
           "Error: pa.tcl, 12 DRT-0085\n")
    got = par.failures(log, {"p3", "p7", "p9"})
    check(got == {"p3": {"A"}, "p7": {"pattern"}, "p9": {"pattern"}},
          "a log's pins without access and instances without a pattern are read: %s" % got)
    check(par.completed(log) and par.completed("[INFO DRT-0166] Complete pin access.")
          and par.completed("[ERROR DRT-0073] No access point for p1/A (yb_inv_1).")
          and not par.completed("[ERROR PPL-0024] Number of IO pins"),
          "a run counts only when pin access ended or stopped on DRT-0073 or DRT-0085")


def test_record(lef_text, site):
    macro = par.macro_text(lef_text, "yb_nand3_1")
    base = ("v1", "tech", "tracks", macro, site, "script", "netlist")
    k = record.key(*base)
    moved = macro.replace("RECT", "RECT 0.005", 1)
    check(record.key(*base) == k, "the key is the same for the same inputs")
    for i, what, changed in ((0, "the tool's version", "v2"), (3, "one RECT of the macro", moved),
                             (5, "the script (one placement)", "script2"),
                             (1, "the tech LEF", "tech2")):
        other = list(base)
        other[i] = changed
        check(record.key(*other) != k, "the key moves with %s" % what)
    landed = (ROOT / "tests" / "fixtures" / "c-r2-pin-access-phase" / "landed_macros.lef").read_text()
    back = par.replace_macros(lef_text, landed)
    check(par.macro_text(back, "yb_nand3_1") == par.macro_text(landed, "yb_nand3_1")
          and par.macro_text(back, "yb_inv_1") == par.macro_text(lef_text, "yb_inv_1"),
          "replace_macros puts the landed nand3 back and leaves the others")


def sweep(*args):
    p = subprocess.run([sys.executable, str(ROOT / "flow" / "router_pin_access.py"), "--lef",
                        str(LEF), "--work", str(WORK / "runs"), "--jobs", "2"] + list(args),
                       capture_output=True, text=True, cwd=ROOT)
    return p.returncode, p.stdout + p.stderr


def test_record_use():
    rec = WORK / "inv.csv"
    rc, out = sweep("--write-record", str(rec), "yb_inv_1")
    check(rc == 0 and "2 runs now, 0 rows from the record" in out,
          "yb_inv_1 swept live in both layer sets, record written (rc %d)" % rc)
    rc, out = sweep("--record", str(rec), "--stale-fails", "yb_inv_1")
    check(rc == 0 and "0 runs now, 2 rows from the record" in out,
          "a matching record stands in for the runs (rc %d)" % rc)
    rows = list(csv.DictReader(open(rec)))
    stale = WORK / "stale.csv"
    rows_stale = [dict(r, key=r["key"][::-1]) for r in rows]
    record.write(stale, rows_stale)
    rc, out = sweep("--record", str(stale), "--stale-fails", "yb_inv_1")
    check(rc == 1 and out.count("STALE yb_inv_1") == 2,
          "a row whose key does not match fails under --stale-fails, without a run (rc %d)" % rc)
    forged = WORK / "forged.csv"
    record.write(forged, [dict(r, failing="R0 x+0.00 y+0.00: A") for r in rows])
    rc, out = sweep("--record", str(forged), "yb_inv_1")
    check(rc == 1 and "BAD yb_inv_1" in out, "a failing row of the record fails (rc %d)" % rc)
    rc, out = sweep("--record", str(forged), "--live", "yb_inv_1", "yb_inv_1")
    check(rc == 1 and out.count("DISAGREE yb_inv_1") == 2,
          "a forged row is caught when the cell runs live (rc %d)" % rc)


def main():
    lef_text = LEF.read_text()
    macros = par.signal_macros(lef_text)
    tracks = phases.read_tracks(TRACKS.read_text())
    site = phases.read_site(lef_text)
    WORK.mkdir(parents=True, exist_ok=True)
    test_phases(macros, tracks, site)
    test_log()
    test_record(lef_text, site)
    test_record_use()
    print("%d failed" % len(FAILS))
    return 1 if FAILS else 0


if __name__ == "__main__":
    sys.exit(main())
