#!/usr/bin/env python3
"""How does KLayout LVS (kit deck, deep, strict ports) treat an NMOS whose
p-well has no tap and no label, against schematics that name its bulk?

Builds a lone NMOS with klayout.db (Activ, GatPoly, Cont, Metal1, pins and
labels D/G/S; no nSD: the deck excludes nSD from MOS recognition), with and
without a ptap labelled VPW, and runs flow/lvs.py against three schematics:
  pin  - .subckt with pin VPW on the bulk
  node - bulk on an internal node VPW (no pin)
  src  - bulk tied to S
Layouts: notap (no tap, no bulk label), ptapVPW (control: ptap with Metal1
label VPW), sub4025 (text VPW on Substrate.text 40/25), pmosNW (a PMOS in
an NWell carrying text VPW on NWell.text 31/25, which the deck connects).
Prints one line per combination; exits 1 if the control case (ptap labelled
VPW vs pin schematic) does not match, since then the experiment says nothing.
Usage: lone_nmos_bulk.py OUT_DIR
"""
import json
import subprocess
import sys
from pathlib import Path

import klayout.db as db

HERE = Path(__file__).resolve().parent
LVS = HERE.parent.parent / "flow" / "lvs.py"
CELL = "lone_nmos"


def build(out, ptap, bulk_text=None, pmos=False):
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell(CELL)
    L = lambda a, b: ly.layer(a, b)
    box = lambda ld, *xy: c.shapes(L(*ld)).insert(db.Box(*xy))
    box((1, 0), 0, 0, 810, 740)                  # Activ, W = 0.74
    box((5, 0), 340, -180, 470, 1110)            # GatPoly, L = 0.13, up to the pad
    box((5, 0), 255, 810, 555, 1110)             # poly contact pad
    for x in (70, 580):
        box((6, 0), x, 290, x + 160, 450)        # S / D contacts
    box((6, 0), 325, 880, 485, 1040)             # gate contact
    pins = {"S": (70, 240, 230, 500), "D": (580, 240, 740, 500),
            "G": (325, 830, 485, 1090)}
    if ptap:
        box((1, 0), 1100, 200, 1400, 540)        # ptap Activ
        box((14, 0), 1000, 100, 1500, 640)       # pSD over it
        box((6, 0), 1170, 290, 1330, 450)
        pins["VPW"] = (1120, 240, 1380, 500)
    for name, (x1, y1, x2, y2) in pins.items():
        box((8, 0), x1, y1, x2, y2)
        box((8, 2), x1, y1, x2, y2)
        c.shapes(L(8, 25)).insert(db.Text(name, db.Trans((x1 + x2) // 2, (y1 + y2) // 2)))
    if pmos:                                     # PMOS: pSD over Activ, NWell around
        box((14, 0), -300, -300, 1110, 1040)
        box((31, 0), -310, -310, 1120, 1400)
    if bulk_text:                                # a bare text on a well layer
        c.shapes(L(*bulk_text[1])).insert(db.Text(bulk_text[0], db.Trans(400, 1250)))
    box((189, 4), -300, -300, 1600, 1300)
    c.write(str(out))


LAYOUTS = {  # name: (ptap, bulk text, pmos)
    "notap": (False, None, False),
    "ptapVPW": (True, None, False),
    "sub4025": (False, ("VPW", (40, 25)), False),
    "pmosNW": (False, ("VPW", (31, 25)), True),
}

SCHEMATICS = {
    "pin": ".SUBCKT lone_nmos D G S VPW\nM0 D G S VPW sg13_lv_nmos w=0.74u l=0.13u\n.ENDS\n",
    "node": ".SUBCKT lone_nmos D G S\nM0 D G S VPW sg13_lv_nmos w=0.74u l=0.13u\n.ENDS\n",
    "src": ".SUBCKT lone_nmos D G S\nM0 D G S S sg13_lv_nmos w=0.74u l=0.13u\n.ENDS\n",
}


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/tests/lone_nmos").resolve()
    out.mkdir(parents=True, exist_ok=True)
    results = {}
    for lay_name, (ptap, btext, pmos) in LAYOUTS.items():
        gds = out / ("%s_%s.gds" % (CELL, lay_name))
        build(gds, ptap, btext, pmos)
        for sch_name, text in SCHEMATICS.items():
            if pmos:  # same three schematics with a PMOS; the bulk keeps the name VPW
                text = text.replace("sg13_lv_nmos", "sg13_lv_pmos")
            cdl = out / ("%s_%s.cdl" % (CELL, sch_name))
            cdl.write_text(text)
            run = out / ("lvs_%s_%s" % (lay_name, sch_name))
            p = subprocess.run([sys.executable, str(LVS), "--gds", str(gds), "--top", CELL,
                                "--netlist", str(cdl), "--run-dir", str(run)],
                               capture_output=True, text=True)
            r = json.loads((run / "lvs_result.json").read_text())
            circ = r["circuits"][0]["status"] if r["circuits"] else None
            results[(lay_name, sch_name)] = p.returncode
            print("layout=%-8s schematic=%-5s exit=%d compare=%s problems=%s"
                  % (lay_name, sch_name, p.returncode, circ, r["problems"]))
    ok = results[("ptapVPW", "pin")] == 0
    print("%s: control case (ptap labelled VPW vs pin VPW) %s"
          % ("PASS" if ok else "FAIL", "matches" if ok else "does not match"))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
