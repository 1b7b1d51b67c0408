"""The record of a pin-access sweep: one row per (cell, layer set), keyed by what OpenROAD read.

Sweeping every phase class of every cell takes the router about two CPU-hours, so
`make pin-access` sweeps and commits reports/router_pin_access.csv. A row counts for a later
run only when its key equals the key of the run it stands for: a SHA-256 over the tool's
version, the tech LEF, the tracks file, the cell's own LEF macro (and the site), and the exact
script and netlist given to OpenROAD (file paths left out). Any change to the cell, the
platform, the tool or the placements gives another key, and the row no longer counts.
"""
import csv
import hashlib
import subprocess
from pathlib import Path

FIELDS = ["cell", "layers", "places", "failing", "key"]


def tool_version():
    p = subprocess.run(["openroad", "-version"], capture_output=True, text=True)
    if p.returncode != 0 or not p.stdout.strip():
        raise RuntimeError("openroad -version failed: %s" % (p.stderr.strip() or p.returncode))
    return p.stdout.strip()


def key(version, tech_text, tracks_text, macro, site, script, netlist):
    """The row key; `script` is the Tcl with its file paths already taken out."""
    h = hashlib.sha256()
    for part in (version, tech_text, tracks_text, macro, "%s %s" % tuple(site), script, netlist):
        h.update(part.encode())
        h.update(b"\0")
    return h.hexdigest()


def read(path):
    """{(cell, layers): row} of a record; rows are dicts of FIELDS."""
    with open(path, newline="") as f:
        rows = list(csv.DictReader(f))
    if rows and set(rows[0]) != set(FIELDS):
        raise ValueError("%s: columns %s, want %s" % (path, ",".join(rows[0]), ",".join(FIELDS)))
    return {(r["cell"], r["layers"]): r for r in rows}


def write(path, rows):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=FIELDS, lineterminator="\n")
        w.writeheader()
        for r in sorted(rows, key=lambda r: (r["cell"], r["layers"])):
            w.writerow(r)
