#!/usr/bin/env python3
"""LVS one cell with the kit's run_lvs.py (deep) and decide from the .lvsdb.

run_lvs.py exits 0 on a mismatch and its summary can say PASS when KLayout
failed, so the verdict is ours: every circuit pair of the cross-reference
must be Match (MatchWithWarning is not accepted), the lvsdb text must
hold no 'Port mismatch' or error entry, and the top circuit's pin names must
be the same set in layout and schematic. A missing lvsdb is a failure.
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


def status_name(st):
    import klayout.db as db
    x = db.NetlistCrossReference
    for n in ("Match", "MatchWithWarning", "Mismatch", "NoMatch", "Skipped"):
        if st == getattr(x, n):
            return n
    return str(st)


def device_counts(circuit):
    """Devices per class name, e.g. {'sg13_lv_nmos': 2}."""
    counts = {}
    for d in (circuit.each_device() if circuit else []):
        k = d.device_class().name
        counts[k] = counts.get(k, 0) + 1
    return counts


def read_lvsdb(path):
    """Per-circuit status, device counts, and mismatching objects."""
    import klayout.db as db
    lvs = db.LayoutVsSchematic()
    lvs.read(str(path))
    xref = lvs.xref()
    if xref is None:
        return None
    circuits = []
    for cp in xref.each_circuit_pair():
        lay, sch = cp.first(), cp.second()
        bad = []
        for kind, it in (("net", xref.each_net_pair(cp)),
                         ("device", xref.each_device_pair(cp)),
                         ("pin", xref.each_pin_pair(cp)),
                         ("subcircuit", xref.each_subcircuit_pair(cp))):
            for p in it:
                if p.status() != db.NetlistCrossReference.Match:
                    a, b = p.first(), p.second()
                    nm = lambda o: None if o is None else (
                        o.expanded_name() if hasattr(o, "expanded_name") else o.name())
                    bad.append("%s %s/%s: %s" % (kind, nm(a), nm(b), status_name(p.status())))
        pins = lambda c: sorted(p.name().upper() for p in c.each_pin()) if c else []
        circuits.append({
            "pins_layout": pins(lay),
            "pins_schematic": pins(sch),
            "layout": lay.name if lay else None,
            "schematic": sch.name if sch else None,
            "status": status_name(cp.status()),
            "devices_layout": device_counts(lay),
            "devices_schematic": device_counts(sch),
            "mismatches": bad,
        })
    return circuits


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--gds", required=True)
    ap.add_argument("--top", required=True)
    ap.add_argument("--netlist", required=True, help="CDL/SPICE with .subckt TOP")
    ap.add_argument("--run-dir", required=True)
    a = ap.parse_args()
    entry.check(kit=True, files=[("GDS", a.gds), ("netlist", a.netlist)], outputs=[a.run_dir],
                gds_cells=[(a.gds, [a.top])])

    run = flowenv.fresh_dir(a.run_dir)
    gds = Path(a.gds).resolve()
    cmd = [flowenv.PYTHON, str(flowenv.KLAYOUT_TECH / "lvs" / "run_lvs.py"),
           "--layout=" + str(gds), "--netlist=" + str(Path(a.netlist).resolve()),
           "--run_dir=" + str(run), "--topcell=" + a.top, "--run_mode=deep"]
    t0 = time.time()
    with open(run / "run_lvs.out", "w") as log:
        rc = subprocess.call(cmd, stdout=log, stderr=subprocess.STDOUT,
                             env=flowenv.tool_env(), cwd=run)
    dt = time.time() - t0

    # output files are named after the GDS file, not the cell
    lvsdb = run / (gds.stem + ".lvsdb")
    result = {"top": a.top, "gds": str(gds), "tool_exit": rc, "seconds": round(dt, 2),
              "lvsdb": str(lvsdb)}
    problems = []
    circuits = read_lvsdb(lvsdb) if lvsdb.is_file() else None
    lvsdb_missing = circuits is None
    if circuits is None:
        problems.append("no lvsdb / no cross-reference (see %s)" % (run / "run_lvs.out"))
        circuits = []
    else:
        if not circuits:
            problems.append("cross-reference has no circuit pair")
        if not any(c["layout"] == a.top for c in circuits):
            problems.append("top cell %s not in cross-reference" % a.top)
        for c in circuits:
            if c["status"] != "Match":
                problems.append("%s/%s %s" % (c["layout"], c["schematic"], c["status"]))
            # the deck's flag_missing_ports only catches schematic pins missing
            # in the layout; a labelled layout pin absent from the schematic
            # passes it, so compare the pin name sets of the top circuit too
            if c["layout"] == a.top and c["pins_layout"] != c["pins_schematic"]:
                problems.append("pins differ: layout %s vs schematic %s"
                                % (c["pins_layout"], c["pins_schematic"]))
        text = lvsdb.read_text(errors="replace")
        # log entries in the lvsdb: M(E|W|I B('message')) ; errors and port mismatches
        if "Port mismatch" in text:
            problems.append("lvsdb reports 'Port mismatch'")
        msg = r"M\(%s B\('((?:[^'\\]|\\.)*)'"
        errs = [e.replace("\\'", "'") for e in re.findall(msg % "E", text)]
        problems += ["lvsdb error: " + e for e in errs]
        result["lvsdb_warnings"] = re.findall(msg % "W", text)
    result["circuits"] = circuits
    result["problems"] = problems
    result["status"] = "Match" if not problems else "Fail"
    flowenv.write_json(run / "lvs_result.json", result)
    if lvsdb_missing:
        # the tool died or could not read its input: no comparison was made, so no verdict
        print("LVS %s: ERROR (%s)" % (a.top, problems[0]))
        return entry.EXIT_ERROR
    if problems:
        print("LVS %s: FAIL (%s)" % (a.top, "; ".join(problems[:4])))
        return entry.EXIT_FAILED
    c = [c for c in circuits if c["layout"] == a.top][0]
    print("LVS %s: Match (%d devices)" % (a.top, sum(c["devices_layout"].values())))
    return 0


if __name__ == "__main__":
    entry.run(main)
