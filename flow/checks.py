"""The suite: every check as (name, shell command), run by flow/run_checks.py.

Checks read what `make all` wrote under build/; cell lists come from cells.mk.
"""
import json
import re
import shlex
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
# Gate-limit cases (issue 10): each gate at its limit (must pass) and just past it (must fail).
import checks_drc_limits  # noqa: E402
import checks_cell_limits  # noqa: E402
import checks_sensor_limits  # noqa: E402
import checks_timing_spec  # noqa: E402
import checks_entry_points  # noqa: E402
import checks_reports  # noqa: E402
import checks_block_cells  # noqa: E402
import checks_indep  # noqa: E402
import checks_sensor_case  # noqa: E402
import checks_kit_compare  # noqa: E402
import checks_pex_parasitics  # noqa: E402
import checks_func_levels  # noqa: E402
from cell_lists import cells_mk  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PY = "$PYTHON_EXE"
B = "build"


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


def drc_check(top, run_root=B):
    """drc/<top>: the kit's DRC of build/gds/<top>.gds, its run folder under run_root/drc."""
    return ("drc/" + top, "%s flow/drc.py --gds %s/gds/%s.gds --top %s --run-dir %s/drc/%s"
            % (PY, B, top, top, run_root, top))


def router_pin_access_checks():
    """OpenROAD's detailed router reaches every signal pin at every phase class of every cell
    (issue 41). The whole sweep is `make pin-access` (two CPU-hours): its record must match
    this LEF row by row, and yb_nand3_1, the cell the issue named, runs live against its rows."""
    case = "tests/fixtures/c-r2-pin-access-phase"
    landed = "%s flow/fault_pin_access_landed.py %%s %s/lib/yabis.lef %s/landed_macros.lef " \
             "%s/placements.csv %s/planted/pin_access_landed_%%s" % (PY, B, case, case, B)
    return [
        ("unit/flow/pin_access", "%s tests/flow/test_pin_access.py" % PY),
        ("views/router_pin_access", "%s flow/router_pin_access.py --lef %s/lib/yabis.lef "
         "--record reports/router_pin_access.csv --stale-fails --live yb_nand3_1 --jobs 2 "
         "--work %s/router_pin_access" % (PY, B, B)),
        ("fault/router-pin-access/yb_nand2_1", "%s flow/fault_router_pin_access.py "
         "%s/lib/yabis.lef %s/planted/router_pin_access" % (PY, B, B)),
        ("fault/router-pin-access/landed-yb_nand3_1", landed % ("sweep", "sweep")),
        ("case/c-r2-pin-access-phase", "%s flow/pin_access_case.py --placements %s/placements.csv "
         "--lef %s/lib/yabis.lef --jobs 2 --work %s/pin_access_case" % (PY, case, B, B)),
        ("fault/case/c-r2-pin-access-phase/landed", landed % ("case", "case")),
    ]


def abutment_checks():
    """Every cell beside every other in the arrays: as drawn (a right edge against a left
    edge), and in opposite orientations (right against right, left against left; issue 43),
    each array with the kit's DRC; and a shape near an edge, clean beside a tap, that only a
    mirrored neighbour exposes: the case's, on the right edge, and ours, on the left."""
    c = [("unit/flow/abutment_edge_plant", "%s tests/flow/test_abutment_edge_plant.py" % PY)]
    c += [drc_check(arr) for arr in ("abutment_array", "abutment_array_opposed")]
    arr = "abutment_array_opposed"
    for plants, name, where in (("tests/fixtures/c-r2-mixed-abutment/plants.csv", "right-right",
                                 "c-r2-mixed-abutment/"),
                                ("tests/cases/abutment_edge/plants.csv", "left-left", "")):
        c.append(("fault/abutment-edge/%s%s" % (where, name),
                  "%s flow/abutment_edge_plant.py --plants %s --name %s --gds %s/gds/%s.gds "
                  "--top %s --work %s/planted/abutment_edge/%s" % (PY, plants, name, B, arr, arr,
                                                                   B, name)))
    return c


def xor_checks():
    """No cell of ours is a kit cell or a near copy of one (issue 44: a kit cell with a 10 nm
    change passed): the landed library, the measures at their limit, and near copies built
    from the kit, the case's and ours, which must each be named."""
    c = [("xor/kit_cells", "%s flow/xor_kit.py --gds %s/gds/yabis.gds --report %s/xor/xor.csv"
          % (PY, B, B)),
         ("unit/flow/kit_likeness", "%s tests/flow/test_kit_likeness.py" % PY),
         ("unit/flow/near_copy_plant", "%s tests/flow/test_near_copy_plant.py" % PY)]
    case = "tests/fixtures/c-r2-xor-near-copy/copies.csv"
    for name, cells in (("with-control", "yb_near_inv,yb_exact_nand2"), ("near-alone", "yb_near_inv"),
                        ("moved-5nm", "yb_moved_inv"), ("mirrored", "yb_near_inv_mirrored")):
        c.append(("fault/xor-near-copy/c-r2-xor-near-copy/" + name,
                  "%s flow/near_copy_plant.py --copies %s --cells %s --work %s/planted/xor_near_copy/%s"
                  % (PY, case, cells, B, name)))
    c.append(("fault/xor-near-copy/ours", "%s flow/near_copy_plant.py --copies "
              "tests/cases/xor_near_copy/copies.csv --work %s/planted/xor_near_copy/ours" % (PY, B)))
    return c


def all_checks():
    mk = cells_mk()
    logic, physical = mk["LOGIC_CELLS"], mk["PHYSICAL_CELLS"]
    seq = mk.get("SEQ_CELLS", [])
    row = logic + seq + physical
    c = []
    for t in unit_tests():
        c.append(("unit/" + t, "ctest --test-dir %s/cmake -R '^%s$' --output-on-failure" % (B, t)))
    # The KLayout read-back test fails (never skips) when its interpreter is missing.
    c.append(("fault/unit/geom_gds_klayout-no-python",
              expect_exit(1, "FAIL, no interpreter",
                          "PYTHON_EXE=/nonexistent/python3 %s/cmake/tests/geom/geom_gds_klayout "
                          "tests/geom/klayout_readback.py %s/planted/geom_klayout" % (B, B))))
    c.append(("unit/catalog_matches_cells_mk",
              "test \"$(%s/cmake/yabis --list)\" = \"%s\"" % (B, " ".join(sorted(row)))))
    for t in sorted((ROOT / "tests" / "char").glob("test_*.py")):
        c.append(("char/" + t.stem, "%s %s" % (PY, t.relative_to(ROOT))))
    for cell in row:
        ctx = "ctx_" + cell
        c.append(drc_check(ctx))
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
        elif cell in seq:
            for corner in ("tt", "ss"):
                c.append(("sim/%s/%s" % (cell, corner),
                          "%s char/seq_func_check.py --netlist %s --subckt %s --model models/%s.v "
                          "--corner %s --work %s/func/%s_%s"
                          % (PY, net, ctx, cell, corner, B, cell, corner)))
        else:
            c.append(("sim/%s/dc" % cell, "%s char/dc_check.py --netlist %s --subckt %s "
                      "--corner tt --work %s/dc/%s" % (PY, net, ctx, B, cell)))
    # The levels those functional checks read, at their limits (issue 32).
    c += checks_func_levels.checks()
    # Magic writes the capacitors in an order of its own each run; pex.py sorts them, so that
    # two extractions of one layout give one netlist, and the characteriser one Liberty.
    c.append(("unit/flow/pex_canonical", "%s tests/flow/test_pex_canonical.py" % PY))
    rep = "%s/pex_repeat" % B
    c.append(("views/pex_repeatable/yb_dffq_1", " && ".join(
        ["rm -rf %s" % rep] +
        ["%s flow/pex.py --gds %s/flat/ctx_yb_dffq_1.gds --top ctx_yb_dffq_1 --out-dir %s/%s "
         "> /dev/null" % (PY, B, rep, run) for run in ("a", "b")] +
        ["cmp %s/a/ctx_yb_dffq_1.pex.spice %s/b/ctx_yb_dffq_1.pex.spice" % (rep, rep),
         "cmp %s/a/ctx_yb_dffq_1.pex.spice %s/pex/yb_dffq_1/ctx_yb_dffq_1.pex.spice" % (rep, B)])))
    # Every extraction carries its parasitics, and they reach the Liberty (issue 31).
    c += checks_pex_parasitics.checks(expect_exit, row, cells_mk()["KIT_MAP"][0],
                                      list(STRUCTURES) + ["yb_monitored"], list(SENSORS))
    c += abutment_checks()
    c.append(("views/lef_matches_gds", "%s flow/lef_gds_check.py --lef %s/lib/yabis.lef --gds "
              "%s/gds/yabis.gds" % (PY, B, B)))
    # Flip-flop pins take a router's Via1 (the other cells: see the pin-access work).
    c.append(("views/via1_access", "%s flow/via1_access.py --gds %s/gds/yabis.gds --cells %s"
              % (PY, B, " ".join(seq))))
    c += router_pin_access_checks()
    c.append(("views/lef_committed", "cmp lib/yabis.lef %s/lib/yabis.lef" % B))
    c.append(("views/liberty_committed", "%s char/compare_liberty.py lib %s/lib" % (PY, B)))
    c.append(("views/liberty_opensta", "bash char/sta_read_check.sh --work %s/sta "
              "lib/yabis_*.lib" % B))
    c.append(("views/report_committed", "cmp reports/kit_comparison.md "
              "%s/reports/kit_comparison.md" % B))
    c += checks_kit_compare.checks(expect_exit)
    c += xor_checks()
    c += release_checks()
    c += structure_checks()
    c += monitored_checks()
    c += checks_sensor_case.checks(expect_exit)
    # The routed test block (flow/block/run.sh, our library only, kit comparison left to
    # `make block BLOCK_KIT=1`): ORFS, DRC, LVS, sign-off at three corners (own RC each, slack
    # >= 0, design limits; those gates at and past their limits); the run fails unless its LVS
    # also catches a planted fault (two nets of the netlist swapped) and every value the flow
    # wrote and used equals flow/block/timing_spec.yaml (flow/checks_timing_spec.py).
    c.append(("block/routed", "rm -f %s/block/block_check.md && BLOCK_SKIP_KIT=1 NUM_CORES=2 " % B +
              "BLOCK_REPORT=%s/block/block_check.md "
              "bash flow/block/run.sh" % B))
    c += checks_block_cells.checks(expect_exit)
    # Every Liberty entry type against the independent check's own simulation (char/indep).
    c += checks_indep.checks(expect_exit)
    # Planted faults: each must be caught by its check.
    first = logic[0]
    faults = [("drc-spacing", first), ("lvs-contact", first), ("lef-pin", first),
              ("xor-copy", first), ("dc-short", "yb_tap")]
    faults += [("lvs-cut --net " + output_of(cell), cell) for cell in logic + seq if has_arcs(cell)]
    faults += [("via1-block --pin Q", cell) for cell in seq[:1]]
    # LVS compares device sizes exactly: one device a grid step (5 nm) off either way fails
    grid = checks_cell_limits.grid_nm() / 1000.0
    faults += [("lvs-size --param %s --delta-um %g" % (p, d), first)
               for p in ("W", "L") for d in (grid, -grid)]
    for pair in mk.get("SWAP_PAIRS", []):
        cell, inputs = pair.split("=")
        faults.append(("lvs-swap --swap " + inputs, cell))
    for f, cell in faults:
        tag = f.split()[0]
        if tag == "lvs-size":
            w = f.split()
            tag += "/%s%+gnm" % (w[2], float(w[4]) * 1e3)
        c.append(("fault/%s/%s" % (tag, cell),
                  "%s flow/planted.py %s --cell %s" % (PY, f, cell)))
    c += sensor_checks()
    c += sensor_layout_checks()
    for gates in (checks_drc_limits, checks_cell_limits, checks_sensor_limits,
                  checks_timing_spec, checks_entry_points, checks_reports):
        c += gates.checks()
    return c


def release_checks():
    """GAPS.md is a table that tools.gaps reads; `make release` is cut only from an empty one."""
    g = "tests/cases/gaps/"
    # make exits 2 on any failed recipe: the refusal is told by gaps.py's own line
    return [("unit/gaps_table", "%s flow/gaps.py" % PY),
            ("gate/release/gaps-empty", "make -s release GAPS=%sempty.md" % g),
            ("gate/release/gaps-one-row", expect_exit(2, "release refused: GAPS.md holds 1 row",
                                                      "make -s release GAPS=%sone_row.md" % g)),
            ("gate/release/gaps-no-table", expect_exit(2, "gaps.py: error: %sno_table.md: no table"
                                                       % g, "make -s release GAPS=%sno_table.md" % g))]


def expect_exit(code, text, cmd):
    """A shell check that passes only when cmd exits with `code` and prints `text`: a failing
    case must fail for its own reason, not because a file or a tool is missing."""
    return ("out=$(%s 2>&1); rc=$?; printf '%%s\\n' \"$out\"; test $rc -eq %d && "
            "printf '%%s\\n' \"$out\" | grep -qF %s" % (cmd, code, shlex.quote(text)))


def sensor_checks():
    """Schematic-level proof of the bulk sensors (tests/sensor) on the committed design point
    and pulse table (reports/sensor), each with a planted fault that must be caught."""
    T = "tests/sensor/"
    J = " --jobs 1"
    TT_SS = " --corners tt,ss --temps=27"
    TT = " --corners tt --temps=27"
    planted = "build/sensor/planted"
    c = [("sensor/fault_shape", "%s %scheck_fault_shape.py" % (PY, T)),
         ("sensor/cdl_twin", "%s %scheck_cdl_twin.py" % (PY, T)),
         ("sensor/report_committed", "%s %scheck_report.py" % (PY, T)),
         ("sensor/flag_sets", "%s %scheck_flag_sets.py --corners tt,ss --temps=-40,27,125%s"
          % (PY, T, J)),
         ("sensor/calib_edges", "%s %scheck_calib_edges.py%s" % (PY, T, J)),
         ("sensor/flag_clear_switching", "%s %scheck_noise.py%s%s" % (PY, T, TT_SS, J)),
         ("sensor/reset", "%s %scheck_reset.py%s%s" % (PY, T, TT_SS, J)),
         ("sensor/sleep", "%s %scheck_sleep.py%s%s" % (PY, T, TT_SS, J)),
         ("sensor/latch_hold", "%s %scheck_latch_hold.py%s%s" % (PY, T, TT, J))]
    ef = "%s %sexpect_fail.py " % (PY, T)
    c += [("fault/sensor/fault_shape_tf", ef + "check_fault_shape.py --tf-scale 0.9"),
          ("fault/sensor/cdl_twin_damaged", ef + "check_cdl_twin.py --plant"),
          ("fault/sensor/report_table_edited", ef + "check_report.py --plant-edit"),
          ("fault/sensor/flag_sets_y_half", ef + "check_flag_sets.py --y-scale 0.5" + TT + J),
          ("fault/sensor/calib_table_shifted", ef + "check_calib_edges.py --plant-scale 1.1" + J),
          ("fault/sensor/switching_y_large", ef + "check_noise.py --y-scale 2.5" + TT + J),
          # the chains' stimulus 2 edges short of limits.NOISE_EDGES_MIN: the counted edges fall short
          ("fault/sensor/switching_edges_short", ef + "--reason 'flag clear over' check_noise.py --edges %d"
           % (checks_sensor_limits.limits.NOISE_EDGES_MIN - 2) + TT + J)]
    # netlist damages (tests/sensor/plant_faults.py), each on a copy in its check's own
    # folder (the checks run side by side), against the check that must see it
    for side in ("n", "p"):
        for dmg, chk, cond in (("sleep_open", "check_sleep.py", TT),
                               ("latch_cut", "check_latch_hold.py", TT),
                               ("bulk_drop", "check_flag_sets.py", TT),
                               ("reset_open", "check_reset.py", TT)):
            d = "%s/%s/%s" % (planted, side, dmg)
            mk = ("%s %splant_faults.py --side %s --in schematics/sensors/yb_bbics_%s.spice "
                  "--out-dir %s --faults %s > /dev/null && " % (PY, T, side, side, d, dmg))
            c.append(("fault/sensor/%s_%s" % (dmg, side),
                      mk + ef + "%s --sides %s --sensor-%s %s/%s.spice%s%s"
                      % (chk, side, side, d, dmg, cond, J)))
    return c


# The test chip's structures (issue 5): name -> (isolated bulk?, NMOS, PMOS in the schematic).
STRUCTURES = {"yb_chains_iso": (True, 100, 100), "yb_chains_plain": (False, 100, 100),
              "yb_ring_iso": (True, 14, 14), "yb_shiftreg": (False, 234, 234)}
# Ring bulk bias points: name:VPW:VNW offset from VDD (forward = towards conduction).
RING_BIAS = ["nominal:0:0", "fbb:0.3:-0.3", "rbb:-0.3:0.3", "fbb_n:0.3:0", "rbb_n:-0.3:0"]


def structure_checks():
    """DRC, LVS (+ the isolated p-well as its own net), LEF, slot fit and extracted
    simulations at tt/ss and -40/27/125 C for every structure, and their planted faults."""
    c = []
    sb = B + "/structures"
    for s, (iso, nmos, pmos) in STRUCTURES.items():
        flat = "%s/flat/%s.gds" % (sb, s)
        c.append(drc_check(s, sb))
        lvs = ("%s flow/lvs.py --gds %s --top %s --netlist schematics/structures/%s.cdl "
               "--run-dir %s/lvs/%s" % (PY, flat, s, s, sb, s))
        if iso:
            lvs += " && %s flow/iso_bulk_check.py --lvsdb %s/lvs/%s/%s.lvsdb" % (PY, sb, s, s)
        c.append(("lvs/" + s, lvs))
        c.append(("views/lef_matches_gds/" + s, "%s flow/lef_gds_check.py --lef "
                  "%s/lib/yabis_structures.lef --gds %s --macros %s" % (PY, B, flat, s)))
        net = "%s/pex/%s/%s.pex.spice" % (sb, s, s)
        mode = ("ring" if s.startswith("yb_ring") else
                "shiftreg" if s.startswith("yb_shiftreg") else "chains")
        extra = "".join(" --bias " + b for b in RING_BIAS) if mode == "ring" else ""
        for corner in ("tt", "ss"):
            for temp in (-40, 27, 125):
                tag = "%s/%s/%s" % (s, corner, temp)
                c.append(("sim/structures/" + tag,
                          "%s char/structure_sim.py %s --netlist %s --subckt %s --corner %s "
                          "--temp %d --devices %d,%d --work %s/sim/work/%s_%s_%d --json "
                          "%s/sim/%s_%s_%d.json%s" % (PY, mode, net, s, corner, temp, nmos, pmos,
                                                      sb, s, corner, temp, sb, s, corner, temp,
                                                      extra)))
        if iso:
            c.append(("fault/nbulay-shrunk/" + s,
                      "%s flow/structure_faults.py nbulay-shrunk --structure %s" % (PY, s)))
    c.append(("slot/structures", "%s flow/slot_check.py %s" % (
        PY, " ".join("--gds %s/gds/%s.gds" % (B, s) for s in STRUCTURES))))
    c.append(("views/structures_lef_committed",
              "cmp lib/yabis_structures.lef %s/lib/yabis_structures.lef" % B))
    c.append(("fault/slot-oversize/yb_chains_iso",
              "%s flow/structure_faults.py slot-oversize --structure yb_chains_iso" % PY))
    sim_args = {"yb_chains_iso": ("OUT3", "chains --subckt yb_chains_iso --devices 100,100"),
                "yb_ring_iso": ("OUT", "ring --subckt yb_ring_iso --devices 14,14")}
    for s, (net, args) in sim_args.items():
        c.append(("fault/sim-short/" + s, "%s flow/structure_faults.py sim-short --structure %s "
                  "--net %s --sim '%s --corner tt --temp 27'" % (PY, s, net, args)))
    # The ring's bias-direction test: a reverse bias labelled forward must be refused.
    c.append(("fault/ring-bias-direction/yb_ring_iso",
              "%s char/structure_sim.py ring --netlist %s/pex/yb_ring_iso/yb_ring_iso.pex.spice "
              "--subckt yb_ring_iso --corner tt --temp 27 --devices 14,14 --bias nominal:0:0 "
              "--bias fbb:-0.3:0.3 --work build/planted/ring_bias | grep -q 'the wrong way'"
              % (PY, sb)))
    c.append(("fault/wells-tied/yb_chains_plain",
              "%s flow/structure_faults.py wells-tied --structure yb_chains_plain" % PY))
    for s in ("yb_ring_iso", "yb_shiftreg"):
        c.append(("fault/lef-pin/" + s,
                  "%s flow/structure_faults.py lef-pin --structure %s" % (PY, s)))
    # The shift register: one stage cut from the previous must fail LVS and the extracted
    # simulation; Metal3 (new with it) closer than M3.b must fail DRC.
    c.append(("fault/stage-cut/yb_shiftreg",
              "%s flow/structure_faults.py stage-cut --structure yb_shiftreg "
              "--sim 'shiftreg --corner tt --temp 27 --devices 234,234'" % PY))
    c.append(("fault/metal3-gap/yb_shiftreg",
              "%s flow/structure_faults.py metal3-gap --structure yb_shiftreg" % PY))
    return c


def monitored_checks():
    """The monitored block yb_monitored (chains + both sensors): DRC, LVS with its wells as
    nets of their own (through the LVS cross-reference: they have no pins), LEF, slot fit,
    and the extracted bench of the whole block at tt/ss x -40/27/125 C; planted faults."""
    s, sb = "yb_monitored", B + "/structures"
    flat = "%s/flat/%s.gds" % (sb, s)
    c = [drc_check(s, sb),
         ("lvs/" + s, "%s flow/lvs.py --gds %s --top %s --netlist schematics/structures/%s.cdl "
          "--run-dir %s/lvs/%s && %s flow/iso_bulk_check.py --lvsdb %s/lvs/%s/%s.lvsdb "
          "--xref 102,102" % (PY, flat, s, s, sb, s, PY, sb, s, s)),
         ("views/lef_matches_gds/" + s, "%s flow/lef_gds_check.py --lef %s/lib/yabis_structures.lef "
          "--gds %s --macros %s" % (PY, B, flat, s)),
         ("slot/" + s, "%s flow/slot_check.py --gds %s/gds/%s.gds" % (PY, B, s))]
    net = "%s/pex/%s/%s.pex.spice" % (sb, s, s)
    for corner in ("tt", "ss"):
        for temp in (-40, 27, 125):
            tag = "%s_%s_%d" % (s, corner, temp)
            c.append(("sim/structures/%s/%s/%d" % (s, corner, temp),
                      "%s char/monitored_sim.py --netlist %s --gds %s/gds/%s.gds --corner %s "
                      "--temp %d --work %s/sim/work/%s --json %s/sim/%s.json"
                      % (PY, net, B, s, corner, temp, sb, tag, sb, tag)))
    c.append(("fault/monitor-cut/" + s, "%s flow/structure_faults.py monitor-cut --structure %s"
              % (PY, s)))
    c.append(("fault/nbulay-shrunk/" + s, "%s flow/structure_faults.py nbulay-shrunk --structure %s"
              % (PY, s)))
    return c


SENSORS = {"yb_bbics_n": "n", "yb_bbics_p": "p"}


def sensor_layout_checks():
    """The sensors' layout (issue 4): DRC, LVS against the hand-written schematics, LEF, and
    the extracted netlists (build/sensors/pex) in the schematic benches on the monitored block
    (tests/sensor); planted faults on layout copies and on extracted-netlist copies."""
    c = []
    sd = B + "/sensors"
    px = {s: "%s/pex/%s/%s.pex.spice" % (sd, s, s) for s in SENSORS}
    for s in SENSORS:
        gds = "%s/gds/%s.gds" % (B, s)
        c.append(("drc/" + s, "%s flow/drc.py --gds %s --top %s --run-dir %s/drc/%s"
                  % (PY, gds, s, sd, s)))
        c.append(("lvs/" + s, "%s flow/lvs.py --gds %s --top %s --netlist schematics/sensors/%s.cdl "
                  "--run-dir %s/lvs/%s" % (PY, gds, s, s, sd, s)))
        c.append(("views/lef_matches_gds/" + s, "%s flow/lef_gds_check.py --lef %s/lib/yabis_sensors.lef "
                  "--gds %s --macros %s" % (PY, B, gds, s)))
    c.append(("views/sensors_lef_committed", "cmp lib/yabis_sensors.lef %s/lib/yabis_sensors.lef" % B))
    T = "tests/sensor/"
    both = " --sensor-n %s --sensor-p %s --jobs 1" % (px["yb_bbics_n"], px["yb_bbics_p"])
    # each run keeps its bench results for report/sensor_layout (flow/sensor_pex_record.py)
    rec = "%s flow/sensor_pex_record.py --results %s/results/%%s.json " % (PY, sd)
    for s, side in SENSORS.items():
        c.append(("sim/sensor_pex/flag_sets/" + side, rec % ("flag_sets_" + side) + "%scheck_flag_sets.py "
                  "--sides %s --corners tt,ss --temps=-40,27,125%s" % (T, side, both)))
    for chk, name in (("check_noise.py", "flag_clear_switching"), ("check_reset.py", "reset"),
                      ("check_sleep.py", "sleep")):
        c.append(("sim/sensor_pex/" + name, rec % name + "%s%s --corners tt,ss --temps=27%s" % (T, chk, both)))
    # layout faults on copies (flow/sensor_layout_faults.py), each caught by LVS, DRC, the LEF
    # check or (sleep contact) also by the extracted sleep bench
    lf = "%s flow/sensor_layout_faults.py " % PY
    for s in SENSORS:
        c.append(("fault/sensor_layout/sleep-contact/" + s, lf + "sleep-contact --sim --sensor " + s))
        c.append(("fault/sensor_layout/latch-cut/" + s, lf + "latch-cut --sensor " + s))
        c.append(("fault/sensor_layout/bulk-tie/" + s, lf + "bulk-tie --sensor " + s))
    c.append(("fault/sensor_layout/nbulay-shrunk/yb_bbics_n", lf + "nbulay-shrunk --sensor yb_bbics_n"))
    c.append(("fault/sensor_layout/drc-spacing/yb_bbics_p", lf + "drc-spacing --sensor yb_bbics_p"))
    for s in SENSORS:
        c.append(("fault/sensor_layout/lef-pin/" + s, lf + "lef-pin --sensor " + s))
    # extracted-netlist faults (tests/sensor/plant_extracted.py), each against the bench that
    # must see it, at tt 27 C
    ef = "%s %sexpect_fail.py " % (PY, T)
    for s, side in SENSORS.items():
        for dmg, chk in (("bulk_drop", "check_flag_sets.py"), ("reset_drop", "check_reset.py"),
                         ("y_large", "check_noise.py")):
            bad = "%s/planted/sensor_pex/%s_%s.spice" % (B, dmg, side)
            c.append(("fault/sensor_pex/%s/%s" % (dmg, side),
                      "%s %splant_extracted.py --side %s --in %s --fault %s --out %s > /dev/null && "
                      "%s%s --sides %s --sensor-%s %s --corners tt --temps=27 --jobs 1"
                      % (PY, T, side, px[s], dmg, bad, ef, chk, side, side, bad)))
    return c
