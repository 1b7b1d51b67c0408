"""The extractions carry their parasitics (issue 31).

pex/parasitics/every-extraction: every netlist that `make all` extracted (row cells in their
tap context, the kit's counterparts, the structures, the sensors) read again from its
pex_result.json, the GDS and top named there: each port at or above its wire's plate floor and
coupled to a net besides the substrate, each gate net above zero, the .ext's capacitance kept
(flow/pex_parasitics.py, the gate pex.py applies to each run).
pex/delay/yb_xor2_1: the characteriser on its extraction against the same on the netlist
without capacitors; every lightest-entry delay and input capacitance >= 1.05 times.
pex/parasitics/case-c-r1-pex-parasitics: the case's one-line damage to pex.py refused on one
extraction of each kind, the undamaged copy passing on each. Planted: the delay check fed one
characterisation as both must fail, and so must yb_inv_1's netlist with its capacitors cut.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "char"))
from kit_spec import pairs_of  # noqa: E402  (the one reader of KIT_MAP)

PY = "$PYTHON_EXE"
B = "build"
NAME = "c-r1-pex-parasitics"
DELAY_CELL = "yb_xor2_1"
KIT_GDS = "$PDK_ROOT/$PDK/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"


def checks(expect_exit, row, kit_map, structures, sensors):
    kit = sorted({k for _, k in pairs_of(kit_map)})
    folders = (["%s/pex/%s" % (B, c) for c in row] + ["%s/kit/pex/%s" % (B, k) for k in kit]
               + ["%s/structures/pex/%s" % (B, s) for s in structures]
               + ["%s/sensors/pex/%s" % (B, s) for s in sensors])
    c = [("unit/flow/pex_parasitics", "%s tests/flow/test_pex_parasitics.py" % PY),
         ("unit/flow/pex_delay_check", "%s tests/flow/test_pex_delay_check.py" % PY),
         ("pex/parasitics/every-extraction", "%s flow/pex_parasitics.py --count %d --results %s"
          % (PY, len(folders), " ".join(folders)))]
    # Planted: yb_inv_1's extraction with every capacitor line taken out.
    bare = "%s/planted/pex_devices_only.spice" % B
    c.append(("fault/pex/parasitics/devices-only", expect_exit(
        1, "FAIL ctx_yb_inv_1: port",
        "mkdir -p %s/planted && grep -v '^C' %s/pex/yb_inv_1/ctx_yb_inv_1.pex.spice > %s && "
        "%s flow/pex_parasitics.py --netlist %s --gds %s/flat/ctx_yb_inv_1.gds --top ctx_yb_inv_1"
        % (B, B, bare, PY, bare, B))))
    delay = ("%s flow/pex_delay_check.py --spec char/cells/%s.json "
             "--netlist %s/pex/%s/ctx_%s.pex.spice --subckt ctx_%s "
             "--extracted-char %s/char/tt/%s.json" % (
                 PY, DELAY_CELL, B, DELAY_CELL, DELAY_CELL, DELAY_CELL, B, DELAY_CELL))
    c.append(("pex/delay/" + DELAY_CELL, delay + " --work %s/pex_delay/%s" % (B, DELAY_CELL)))
    c.append(("fault/pex/delay/no-parasitics", expect_exit(
        1, "FAIL: %s, 12 of 12" % DELAY_CELL, delay + " --devices-char %s/char/tt/%s.json "
        "--work %s/pex_delay/fault" % (B, DELAY_CELL, B))))
    one_of_each = [("%s/flat/ctx_yb_inv_1.gds" % B, "ctx_yb_inv_1"),
                   ("%s/flat/ctx_yb_tap.gds" % B, "ctx_yb_tap"),
                   (KIT_GDS, "sg13g2_inv_1"),
                   ("%s/structures/flat/yb_ring_iso.gds" % B, "yb_ring_iso"),
                   ("%s/gds/yb_bbics_n.gds" % B, "yb_bbics_n")]
    c.append(("pex/parasitics/case-" + NAME, "%s flow/pex_damage_case.py --case "
              "tests/fixtures/%s/README.md --work %s/pex_case%s" % (
                  PY, NAME, B, "".join(" --extraction %s %s" % e for e in one_of_each))))
    return c
