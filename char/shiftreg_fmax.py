#!/usr/bin/env python3
"""Shortest CLK period at which the extracted shift register still passes its whole test
(char/shiftreg_bench.py via structure_sim.py): periods from --periods are tried from the
longest down, per corner/temperature, and the search stops at the first failure. Heavy
(about 1.5-3 CPU-min a run); `make shiftreg-fmax`, not part of CI.

  shiftreg_fmax.py --netlist N --conditions tt:27,ss:125 --periods 1,0.8,0.7,0.6,0.5,0.45,0.4,0.35
                   --work DIR --json OUT [--jobs J]
"""
import argparse
import json
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import common as C  # noqa: E402


def one(a, corner, temp):
    passed, failed = None, None
    for p in sorted(a.periods, reverse=True):
        tag = "%s_%s_%g" % (corner, temp, p)
        r = subprocess.run([sys.executable, str(HERE / "structure_sim.py"), "shiftreg",
                            "--netlist", a.netlist, "--subckt", a.subckt, "--corner", corner,
                            "--temp", str(temp), "--devices", a.devices, "--period", str(p),
                            "--work", str(Path(a.work) / tag)], capture_output=True, text=True)
        if r.returncode == C.entry.EXIT_ERROR:  # could not run: no period found, an error
            raise C.entry.Error("structure_sim.py at %s: %s" % (tag, (r.stderr.strip().splitlines()
                                                                    or ["exit 2"])[-1]))
        last = (r.stdout.strip().splitlines() or ["(no output)"])[-1]
        print("%s %s C, T = %g ns: %s" % (corner, temp, p, "pass" if r.returncode == 0 else
                                          "FAIL: " + last), flush=True)
        if r.returncode != 0:
            failed = p
            break
        passed = p
    return {"corner": corner, "temp_c": float(temp), "shortest_pass_ns": passed,
            "first_fail_ns": failed}


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawTextHelpFormatter)
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--subckt", default="yb_shiftreg")
    ap.add_argument("--devices", default="234,234")
    ap.add_argument("--conditions", default="tt:27,ss:125")
    ap.add_argument("--periods", default="1,0.8,0.7,0.6,0.5,0.45,0.4,0.35",
                    type=lambda s: [float(x) for x in s.split(",")])
    ap.add_argument("--work", required=True)
    ap.add_argument("--json", required=True)
    ap.add_argument("--jobs", type=int, default=1)
    a = ap.parse_args()
    C.entry.check(kit=True, files=[("netlist", a.netlist)], scratch=[a.work], outputs=[a.json])
    conds = [c.split(":") for c in a.conditions.split(",")]
    for c in conds:  # structure_sim.py's corners
        if len(c) != 2 or c[0] not in ("tt", "ss"):
            raise C.entry.Error("--conditions %s: want CORNER:TEMP, corner tt or ss, not '%s'"
                                % (a.conditions, ":".join(c)))
        float(c[1])
    with ThreadPoolExecutor(a.jobs) as ex:
        res = list(ex.map(lambda ct: one(a, ct[0], ct[1]), conds))
    Path(a.json).parent.mkdir(parents=True, exist_ok=True)
    Path(a.json).write_text(json.dumps({"periods_tried_ns": a.periods, "result": res}, indent=1))
    print("wrote %s" % a.json)
    return 0 if all(r["shortest_pass_ns"] for r in res) else 1


if __name__ == "__main__":
    C.entry.run(main)
