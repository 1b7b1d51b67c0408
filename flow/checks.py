"""The suite: every check as (name, shell command), run by flow/run_checks.py.

Checks read what `make all` wrote under build/; cell lists come from cells.mk.
"""
import json
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PY = "$PYTHON_EXE"
B = "build"


def cells_mk():
    """Variables of cells.mk (simple 'NAME := words' lines)."""
    v = {}
    for line in (ROOT / "cells.mk").read_text().replace("\\\n", " ").splitlines():
        m = re.match(r"^(\w+)\s*:=\s*(.*)$", line)
        if m:
            v[m.group(1)] = " ".join(v.get(w[2:-1], w) if w.startswith("$(") else w
                                     for w in m.group(2).split())
    return {k: s.split() for k, s in v.items()}


def has_devices(cell):
    text = (ROOT / "schematics" / (cell + ".cdl")).read_text()
    return any(line.strip()[:1].upper() == "M" for line in text.splitlines())


def has_arcs(cell):
    return bool(json.loads((ROOT / "char" / "cells" / (cell + ".json")).read_text())["arcs"])


def output_of(cell):
    return next(iter(json.loads((ROOT / "char" / "cells" / (cell + ".json")).read_text())["outputs"]))


def unit_tests():
    out = subprocess.run(["ctest", "--test-dir", B + "/cmake", "-N"], cwd=ROOT,
                         capture_output=True, text=True).stdout
    return re.findall(r"Test\s+#\d+:\s+(\S+)", out)


def all_checks():
    mk = cells_mk()
    logic, physical = mk["LOGIC_CELLS"], mk["PHYSICAL_CELLS"]
    row = logic + physical
    c = []
    for t in unit_tests():
        c.append(("unit/" + t, "ctest --test-dir %s/cmake -R '^%s$' --output-on-failure" % (B, t)))
    c.append(("unit/catalog_matches_cells_mk",
              "test \"$(%s/cmake/yabis --list)\" = \"%s\"" % (B, " ".join(sorted(row)))))
    for t in sorted((ROOT / "tests" / "char").glob("test_*.py")):
        c.append(("char/" + t.stem, "%s %s" % (PY, t.relative_to(ROOT))))
    for cell in row:
        ctx = "ctx_" + cell
        c.append(("drc/" + ctx, "%s flow/drc.py --gds %s/gds/%s.gds --top %s --run-dir %s/drc/%s"
                  % (PY, B, ctx, ctx, B, ctx)))
        net = "%s/pex/%s/%s.pex.spice" % (B, cell, ctx)
        # KLayout drops device-less circuits, so fillers and the tap have no LVS of their
        # own: their DC test below proves the four supplies stay four nets, and the tap is
        # in every other cell's LVS context, where its VPW pin names the p-well.
        if has_devices(cell):
            c.append(("lvs/" + cell, "%s flow/lvs.py --gds %s/flat/%s.gds --top %s --netlist "
                      "%s/lvs_ref/%s.cdl --run-dir %s/lvs/%s" % (PY, B, ctx, ctx, B, ctx, B, ctx)))
        if cell in logic:
            for corner in ("tt", "ss"):
                c.append(("sim/%s/%s" % (cell, corner),
                          "%s char/func_check.py --netlist %s --subckt %s --model models/%s.v "
                          "--module %s --corner %s --work %s/func/%s_%s"
                          % (PY, net, ctx, cell, cell, corner, B, cell, corner)))
            if has_arcs(cell):
                c.append(("resim/" + cell,
                          "%s char/resim_check.py --lib lib/yabis_typ_1p20V_25C.lib --cell %s "
                          "--netlist %s --subckt %s --corner tt --work %s/resim/%s"
                          % (PY, cell, net, ctx, B, cell)))
        else:
            c.append(("sim/%s/dc" % cell, "%s char/dc_check.py --netlist %s --subckt %s "
                      "--corner tt --work %s/dc/%s" % (PY, net, ctx, B, cell)))
    c.append(("drc/abutment_array", "%s flow/drc.py --gds %s/gds/abutment_array.gds "
              "--top abutment_array --run-dir %s/drc/abutment_array" % (PY, B, B)))
    c.append(("views/lef_matches_gds", "%s flow/lef_gds_check.py --lef %s/lib/yabis.lef --gds "
              "%s/gds/yabis.gds" % (PY, B, B)))
    # every Metal1 signal pin takes a router's Via1 at its centre (DRT-0073 otherwise)
    c.append(("views/pin_access", "%s flow/block/pin_access.py %s/lib/yabis.lef" % (PY, B)))
    c.append(("fault/pin-access/yb_nand2_1", "%s flow/block/fault_pin_access.py %s/lib/yabis.lef "
              "%s/planted/pin_access" % (PY, B, B)))
    c.append(("views/lef_committed", "cmp lib/yabis.lef %s/lib/yabis.lef" % B))
    c.append(("views/liberty_committed", "%s char/compare_liberty.py lib %s/lib" % (PY, B)))
    c.append(("views/liberty_opensta", "bash char/sta_read_check.sh --work %s/sta "
              "lib/yabis_*.lib" % B))
    c.append(("views/report_committed", "cmp reports/kit_comparison.md "
              "%s/reports/kit_comparison.md" % B))
    c.append(("xor/kit_cells", "%s flow/xor_kit.py --gds %s/gds/yabis.gds --report %s/xor/xor.csv"
              % (PY, B, B)))
    # The routed test block (flow/block/run.sh, our library only, kit comparison left to
    # `make block BLOCK_KIT=1`): ORFS, DRC, LVS, OpenSTA at three corners; the run fails
    # unless its LVS also catches a planted fault (two nets of the netlist swapped).
    c.append(("block/routed", "BLOCK_SKIP_KIT=1 NUM_CORES=2 BLOCK_REPORT=%s/block/block_check.md "
              "bash flow/block/run.sh" % B))
    # Planted faults: each must be caught by its check.
    first = logic[0]
    faults = [("drc-spacing", first), ("lvs-contact", first), ("lef-pin", first),
              ("lib-halved", first), ("xor-copy", first), ("dc-short", "yb_tap")]
    faults += [("lvs-cut --net " + output_of(cell), cell) for cell in logic if has_arcs(cell)]
    for pair in mk.get("SWAP_PAIRS", []):
        cell, inputs = pair.split("=")
        faults.append(("lvs-swap --swap " + inputs, cell))
    for f, cell in faults:
        c.append(("fault/%s/%s" % (f.split()[0], cell),
                  "%s flow/planted.py %s --cell %s" % (PY, f, cell)))
    return c
