#!/usr/bin/env python3
"""The extraction's parasitics reach the Liberty (issue 31): one cell's delays and input
capacitances from the characteriser on its extracted netlist, against the same characteriser
on that netlist with every capacitor taken out (pex_parasitics.devices_only).

At the lightest entry of the tables (the fastest input edge into the smallest load), where
the wiring's share of the charge is largest, every arc's cell_rise and cell_fall and every
input pin's rise and fall capacitance must be at least MIN_SLOWDOWN larger on the extraction.
A flow that drops the parasitics gives a ratio of 1.

  pex_delay_check.py --spec char/cells/X.json --netlist build/pex/X/ctx_X.pex.spice
      --subckt ctx_X --extracted-char build/char/tt/X.json --work DIR
      [--devices-char JSON]   (the device-only characterisation, already made)
"""
import argparse
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import entry  # noqa: E402
import flowenv  # noqa: E402
import pex_parasitics  # noqa: E402

# Two characterisations of one netlist agree within 0.1 % (issue 28); the landed extraction
# of yb_xor2_1 slows its lightest entry by 10 to 29 %. The limit sits far above the first and
# under the second: an extraction that lost most of its wiring lands below it.
MIN_SLOWDOWN = 0.05
DELAYS = ("cell_rise", "cell_fall")
CAPS = ("rise_capacitance", "fall_capacitance")
LIGHTEST = (0, 0)  # index_1 (input transition) and index_2 (load) of the smallest entry


def ratios(extracted, devices):
    """[(what, extracted, device-only)] at the lightest entry, every arc and input pin."""
    if extracted["cell"] != devices["cell"]:
        raise entry.Error("two cells: %s and %s" % (extracted["cell"], devices["cell"]))
    i, j = LIGHTEST
    rows = []
    arcs_d = {(a["from"], json.dumps(a.get("side_states"), sort_keys=True)): a
              for a in devices["arcs"]}
    for a in extracted["arcs"]:
        key = (a["from"], json.dumps(a.get("side_states"), sort_keys=True))
        if key not in arcs_d:
            raise entry.Error("arc %s %s missing from the device-only run" % key)
        for t in DELAYS:
            rows.append(("%s %s %s" % (a["from"], key[1], t), a["tables"][t][i][j],
                         arcs_d[key]["tables"][t][i][j]))
    for pin in extracted["inputs"]:
        for t in CAPS:
            rows.append(("%s %s" % (pin, t), extracted["pins"][pin][t], devices["pins"][pin][t]))
    return rows


def verdict(rows, min_slowdown=MIN_SLOWDOWN):
    """Lines to print and the count that fall short: each ratio extracted / device-only must
    be at least 1 + min_slowdown."""
    lines, short = [], 0
    for what, e, d in rows:
        ok = e >= d * (1.0 + min_slowdown)
        short += not ok
        lines.append("%s %-40s %.5f / %.5f = %.4f" % ("ok  " if ok else "FAIL", what, e, d, e / d))
    return lines, short


def characterisation(path):
    """The characteriser's JSON at tt."""
    try:
        data = json.loads(Path(path).read_text())
    except ValueError:
        raise entry.Error("%s is not a characterisation (JSON)" % path)
    if not isinstance(data, dict) or data.get("corner") != "tt":
        raise entry.Error("%s is not a tt characterisation" % path)
    return data


def characterise(spec, netlist, subckt, work):
    """The characteriser at typ on the netlist without its capacitors -> its JSON."""
    work = flowenv.fresh_dir(work)
    bare = work / (subckt + ".devices.spice")
    bare.write_text(pex_parasitics.devices_only(Path(netlist).read_text()))
    out = work / "tt.json"
    rc, _ = flowenv.run_python([flowenv.ROOT / "char" / "characterize.py", "--spec", spec,
                                "--netlist", bare, "--subckt", subckt, "--corner", "tt",
                                "--out", out, "--jobs", "2", "--work", work / "char"])
    if rc != 0:
        raise entry.Error("the characteriser failed on the device-only netlist")
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--spec", required=True)
    ap.add_argument("--netlist", required=True, help="the extracted netlist")
    ap.add_argument("--subckt", required=True)
    ap.add_argument("--extracted-char", required=True,
                    help="the characteriser's JSON at tt on that netlist")
    ap.add_argument("--devices-char", help="the device-only run's JSON, if made already")
    ap.add_argument("--work", required=True)
    a = ap.parse_args()
    entry.check(kit=True, files=[("spec", a.spec), ("netlist", a.netlist),
                                 ("characterisation", a.extracted_char),
                                 ("characterisation", a.devices_char)], scratch=[a.work])
    extracted = characterisation(a.extracted_char)
    devices = characterisation(a.devices_char or
                               characterise(a.spec, a.netlist, a.subckt, a.work))
    rows = ratios(extracted, devices)
    lines, short = verdict(rows)
    print("\n".join(lines))
    least = min(e / d for _, e, d in rows)
    print("%s: %s, %d of %d extracted / device-only ratios below %.2f (least %.4f)" % (
        "FAIL" if short else "PASS", extracted["cell"], short, len(lines), 1 + MIN_SLOWDOWN, least))
    return 1 if short else 0


if __name__ == "__main__":
    entry.run(main)
