"""The bad-input cases of every entry point, for tests/flow/test_entry_points.py.

A case: (kind, command, environment, pattern). The command runs from the repository root with
its placeholders filled: {py} the kit's Python, {tmp} the case's own folder, {gds} a tiny GDS
(cell yb_t), {net} a tiny netlist (.subckt yb_t), {file} a regular file (a folder under it
cannot be made: an unwritable folder even for root), {nokit} an empty folder (a PDK_ROOT or
FLOW_HOME without the kit), {new} a path that must still not exist afterwards (every output of
a case goes under it or under {file}). The pattern must be found in the one error line.
Wrong kits are named `nokit` only.
"""

PLACEMENTS = "tests/fixtures/c-r2-pin-access-phase/placements.csv"
ONE_ENTRY = "tests/fixtures/c-r2-one-entry/damages.csv"
NOKIT_PDK = {"PDK": "nokit"}
NOKIT_ROOT = {"PDK_ROOT": "{nokit}"}
NOKIT_FLOW = {"FLOW_HOME": "{nokit}"}

ABUTMENT_PLANTS = "tests/fixtures/c-r2-mixed-abutment/plants.csv"
NO_FRAME = "tests/cases/abutment_edge/no_frame.csv"


def ae_cmd(plants=ABUTMENT_PLANTS, name="right-right", gds="{gds}", top="yb_t", work="{new}/w"):
    return ["{py}", "flow/abutment_edge_plant.py", "--plants", plants, "--name", name, "--gds",
            gds, "--top", top, "--work", work]


NEAR_COPIES = "tests/fixtures/c-r2-xor-near-copy/copies.csv"


def nc_cmd(copies=NEAR_COPIES, cells="yb_near_inv", work="{new}/w"):
    return ["{py}", "flow/near_copy_plant.py", "--copies", copies, "--cells", cells, "--work", work]


MISSING, FOLDER, UNWRITABLE, CELL, CORNER, KIT, ROOT, OTHER = (
    "missing input", "input in a missing folder", "unwritable output folder", "unknown cell",
    "unknown corner", "nokit (PDK)", "nokit (PDK_ROOT)", "bad value")


def cmd(script, *args):
    return ["{py}", script] + list(args)


def gds_tool(script, out_flag, extra=(), kit=True):
    """A script on one GDS and top cell with one output (run dir, out dir or file)."""
    base = ["--top", "yb_t"] + list(extra)
    cases = [
        (MISSING, cmd(script, "--gds", "{tmp}/none.gds", *base, out_flag, "{new}/out"), {},
         r"GDS \S+/none.gds not found"),
        (FOLDER, cmd(script, "--gds", "{new}/x.gds", *base, out_flag, "{new}/out"), {},
         r"no folder"),
        (UNWRITABLE, cmd(script, "--gds", "{gds}", *base, out_flag, "{file}/out"), {},
         r"cannot write .*is not a folder"),
        (CELL, cmd(script, "--gds", "{gds}", "--top", "nosuchcell", *extra, out_flag, "{new}/out"),
         {}, r"no cell nosuchcell in"),
    ]
    if kit:
        ok = cmd(script, "--gds", "{gds}", *base, out_flag, "{new}/out")
        cases += [(KIT, ok, NOKIT_PDK, r"PDK=nokit, but YABIS is drawn for the kit ihp-sg13g2"),
                  (ROOT, ok, NOKIT_ROOT, r"kit ihp-sg13g2 not found under PDK_ROOT=\S+/nokit")]
    return cases


def kit_cases(command):
    return [(KIT, command, NOKIT_PDK, r"PDK=nokit"),
            (ROOT, command, NOKIT_ROOT, r"not found under PDK_ROOT")]


def cells_cases(script, *out):
    """A script on the routed block's DEF and GDS (flow/block/cells_*.py) with one output."""
    def run(def_file="{file}", gds="{gds}", top="yb_t", outs=out):
        return cmd(script, "--def", def_file, "--gds", gds, "--top", top, *outs)
    unwritable = [w.replace("{new}", "{file}") for w in out]
    return [
        (MISSING, run(def_file="{tmp}/none.def"), {}, r"DEF \S+/none.def not found"),
        (MISSING, run(gds="{tmp}/none.gds"), {}, r"GDS \S+/none.gds not found"),
        (FOLDER, run(def_file="{new}/x.def"), {}, r"no folder"),
        (UNWRITABLE, run(outs=unwritable), {}, r"cannot write .*is not a folder"),
        (CELL, run(top="nosuchcell"), {}, r"no cell nosuchcell in"),
    ]


CORNER_RE = r"corner.*'?xx'?"
LIB = "lib/yabis_typ_1p20V_25C.lib"

ENTRIES = {
    "yabis": [
        (OTHER, ["build/cmake/yabis", "--bogus"], {}, r"unknown option --bogus"),
        (OTHER, ["build/cmake/yabis", "--out"], {}, r"--out needs a folder"),
        (UNWRITABLE, ["build/cmake/yabis", "--out", "{file}/sub"], {}, r"Not a directory"),
        # lib is a file: everything is drawn, then the move into place fails; nothing may stay
        (UNWRITABLE, ["build/cmake/yabis", "--out", "{tmp}/o"], {"@file": "{tmp}/o/lib"},
         r"Not a directory", ["{tmp}/o/gds", "{tmp}/o/.yabis-stage-*"]),
    ],
    "drc": gds_tool("flow/drc.py", "--run-dir") + [
        # the kit's Python missing: the run dir was made, and must be gone again
        (OTHER, cmd("flow/drc.py", "--gds", "{gds}", "--top", "yb_t", "--run-dir", "{new}/out"),
         {"PYTHON_EXE": "{nokit}/python3"}, r"No such file or directory: \S+/nokit/python3")],
    "lvs": gds_tool("flow/lvs.py", "--run-dir", ["--netlist", "{net}"]) + [
        (MISSING, cmd("flow/lvs.py", "--gds", "{gds}", "--top", "yb_t", "--netlist",
                      "{tmp}/none.cdl", "--run-dir", "{new}/out"), {}, r"netlist \S+ not found")],
    "pex": gds_tool("flow/pex.py", "--out-dir") + [
        (OTHER, cmd("flow/pex.py", "--gds", "{gds}", "--top", "yb_t", "--out-dir", "{new}/out"),
         {"PATH": "{nokit}"}, r"No such file or directory: magic")],
    "flatten": gds_tool("flow/flatten.py", "--out", kit=False),
    "xor_kit": [
        (MISSING, cmd("flow/xor_kit.py", "--gds", "{tmp}/none.gds", "--report", "{new}/x.csv"), {},
         r"not found"),
        (UNWRITABLE, cmd("flow/xor_kit.py", "--gds", "{gds}", "--report", "{file}/x.csv"), {},
         r"cannot write"),
        (CELL, cmd("flow/xor_kit.py", "--gds", "{gds}", "--cells", "nosuchcell", "--report",
                   "{new}/x.csv"), {}, r"no cell nosuchcell"),
    ] + kit_cases(cmd("flow/xor_kit.py", "--gds", "{gds}", "--report", "{new}/x.csv")),
    "lef_gds_check": [
        (MISSING, cmd("flow/lef_gds_check.py", "--lef", "{tmp}/none.lef", "--gds", "{gds}"), {},
         r"LEF \S+ not found"),
        (FOLDER, cmd("flow/lef_gds_check.py", "--lef", "lib/yabis.lef", "--gds", "{new}/x.gds"),
         {}, r"no folder"),
        (CELL, cmd("flow/lef_gds_check.py", "--lef", "lib/yabis.lef", "--gds", "{gds}",
                   "--macros", "nosuchcell"), {}, r"no macro nosuchcell"),
    ],
    "slot_check": [
        (MISSING, cmd("flow/slot_check.py", "--gds", "{tmp}/none.gds"), {}, r"not found"),
        (FOLDER, cmd("flow/slot_check.py", "--gds", "{new}/x.gds"), {}, r"no folder"),
        (UNWRITABLE, cmd("flow/slot_check.py", "--gds", "{gds}", "--csv", "{file}/s.csv"), {},
         r"cannot write"),
    ],
    "via1_access": [
        (MISSING, cmd("flow/via1_access.py", "--gds", "{tmp}/none.gds", "--cells", "yb_t"), {},
         r"not found"),
        (CELL, cmd("flow/via1_access.py", "--gds", "{gds}", "--cells", "nosuchcell"), {},
         r"no cell nosuchcell"),
    ],
    "iso_bulk_check": [
        (MISSING, cmd("flow/iso_bulk_check.py", "--lvsdb", "{tmp}/none.lvsdb"), {}, r"not found"),
        (FOLDER, cmd("flow/iso_bulk_check.py", "--lvsdb", "{new}/x.lvsdb"), {}, r"no folder"),
        (OTHER, cmd("flow/iso_bulk_check.py", "--lvsdb", "{file}", "--xref", "a,b"), {},
         r"want N,P \(two whole numbers\)"),
    ],
    "router_pin_access": [
        (MISSING, cmd("flow/router_pin_access.py", "--lef", "{tmp}/none.lef", "--work",
                      "{new}/w"), {}, r"LEF \S+ not found"),
        (UNWRITABLE, cmd("flow/router_pin_access.py", "--lef", "lib/yabis.lef", "--work",
                         "{file}/w"), {}, r"cannot write"),
        (CELL, cmd("flow/router_pin_access.py", "--lef", "lib/yabis.lef", "--work", "{new}/w",
                   "nosuchcell"), {}, r"no macro with a signal pin named nosuchcell"),
        (ROOT, cmd("flow/router_pin_access.py", "--lef", "lib/yabis.lef", "--work", "{new}/w"),
         NOKIT_FLOW, r"ORFS platform ihp-sg13g2 not found under FLOW_HOME=\S+/nokit"),
        (MISSING, cmd("flow/router_pin_access.py", "--lef", "lib/yabis.lef", "--work", "{new}/w",
                      "--record", "{tmp}/none.csv"), {}, r"record \S+/none.csv not found"),
        (OTHER, cmd("flow/router_pin_access.py", "--lef", "lib/yabis.lef", "--work", "{new}/w",
                    "--jobs", "0"), {}, r"--jobs must be at least 1"),
    ] + kit_cases(cmd("flow/router_pin_access.py", "--lef", "lib/yabis.lef", "--work", "{new}/w")),
    "pin_access_case": [
        (MISSING, cmd("flow/pin_access_case.py", "--placements", "{tmp}/none.csv", "--lef",
                      "lib/yabis.lef", "--work", "{new}/w"), {}, r"placements \S+ not found"),
        (UNWRITABLE, cmd("flow/pin_access_case.py", "--placements", PLACEMENTS, "--lef",
                         "lib/yabis.lef", "--work", "{file}/w"), {}, r"cannot write"),
        (OTHER, cmd("flow/pin_access_case.py", "--placements", "{net}", "--lef", "lib/yabis.lef",
                    "--work", "{new}/w"), {}, r"columns .*want cell,orient,x_um,y_um,measured"),
        (CELL, cmd("flow/pin_access_case.py", "--placements", PLACEMENTS, "--lef",
                   "lib/yabis_sensors.lef", "--work", "{new}/w"), {},
         r"no macro with a signal pin named yb_nand3_1, yb_nor3_1"),
        (OTHER, cmd("flow/pin_access_case.py", "--placements", PLACEMENTS, "--lef",
                    "lib/yabis.lef", "--work", "{new}/w", "--core-origin", "4.8"), {},
         r"--core-origin 4.8: want X,Y"),
        (ROOT, cmd("flow/pin_access_case.py", "--placements", PLACEMENTS, "--lef",
                   "lib/yabis.lef", "--work", "{new}/w"), NOKIT_FLOW,
         r"ORFS platform ihp-sg13g2 not found under FLOW_HOME=\S+/nokit"),
    ] + kit_cases(cmd("flow/pin_access_case.py", "--placements", PLACEMENTS, "--lef",
                      "lib/yabis.lef", "--work", "{new}/w")),
    "characterize": [
        (MISSING, cmd("char/characterize.py", "--spec", "{tmp}/none.json", "--corner", "tt",
                      "--out", "{new}/x.json"), {}, r"spec \S+ not found"),
        (MISSING, cmd("char/characterize.py", "--spec", "char/cells/yb_inv_1.json", "--netlist",
                      "{tmp}/none.spice", "--corner", "tt", "--out", "{new}/x.json"), {},
         r"netlist \S+ not found"),
        (CORNER, cmd("char/characterize.py", "--spec", "char/cells/yb_inv_1.json", "--netlist",
                     "{net}", "--subckt", "yb_t", "--corner", "tt,xx", "--out",
                     "{new}/{{corner}}.json", "--work", "{new}/w"), {}, CORNER_RE),
        (CELL, cmd("char/characterize.py", "--spec", "char/cells/yb_inv_1.json", "--netlist",
                   "{net}", "--subckt", "nosuchcell", "--corner", "tt", "--out", "{new}/x.json",
                   "--work", "{new}/w"), {}, r"no .subckt nosuchcell"),
        (UNWRITABLE, cmd("char/characterize.py", "--spec", "char/cells/yb_inv_1.json",
                         "--netlist", "{net}", "--corner", "tt", "--out", "{file}/x.json"), {},
         r"cannot write"),
    ] + kit_cases(cmd("char/characterize.py", "--spec", "char/cells/yb_inv_1.json", "--netlist",
                      "{net}", "--corner", "tt", "--out", "{new}/x.json", "--work", "{new}/w")),
    "seq_characterize": [
        (MISSING, cmd("char/seq_characterize.py", "--spec", "{tmp}/none.json", "--netlist", "{net}",
                      "--corner", "tt", "--out", "{new}/x.json"), {}, r"spec \S+ not found"),
        (CORNER, cmd("char/seq_characterize.py", "--spec", "char/cells/yb_dffq_1.json",
                     "--netlist", "{net}", "--corner", "xx", "--out", "{new}/x.json"), {},
         CORNER_RE),
        (CELL, cmd("char/seq_characterize.py", "--spec", "char/cells/yb_dffq_1.json", "--netlist",
                   "{net}", "--subckt", "nosuchcell", "--corner", "tt", "--out", "{new}/x.json",
                   "--work", "{new}/w"), {}, r"no .subckt nosuchcell"),
        (UNWRITABLE, cmd("char/seq_characterize.py", "--spec", "char/cells/yb_dffq_1.json",
                         "--netlist", "{net}", "--corner", "tt", "--out", "{file}/x.json"), {},
         r"cannot write"),
    ] + kit_cases(cmd("char/seq_characterize.py", "--spec", "char/cells/yb_dffq_1.json",
                      "--netlist", "{net}", "--corner", "tt", "--out", "{new}/x.json")),
    "liberty_writer": [
        (FOLDER, cmd("char/liberty_writer.py", "--corner", "tt", "--json-dir", "{new}/json",
                     "--out", "{new}/x.lib"), {}, r"JSON folder \S+ no such folder"),
        (MISSING, cmd("char/liberty_writer.py", "--corner", "tt", "--json-dir", "{tmp}", "--lef",
                      "{tmp}/none.lef", "--out", "{new}/x.lib"), {}, r"LEF \S+ not found"),
        (CORNER, cmd("char/liberty_writer.py", "--corner", "xx", "--json-dir", "{tmp}", "--out",
                     "{new}/x.lib"), {}, CORNER_RE),
        (CORNER, cmd("char/liberty_writer.py", "--corners", "tt,xx", "--json-root", "{tmp}",
                     "--out-dir", "{new}/lib"), {}, CORNER_RE),
        (UNWRITABLE, cmd("char/liberty_writer.py", "--corner", "tt", "--json-dir", "{tmp}", "--out",
                         "{file}/x.lib"), {}, r"cannot write"),
        (OTHER, cmd("char/liberty_writer.py", "--corners", "tt", "--json-root", "{tmp}", "--out-dir",
                    "{new}/lib", "--kit-cells", "k"), {}, r"--kit-cells needs --corner"),
        # a folder without cell JSONs: nothing to write, and nothing written
        (OTHER, cmd("char/liberty_writer.py", "--corner", "tt", "--json-dir", "{tmp}", "--out",
                    "{new}/x.lib"), {}, r"no cell JSON in"),
    ],
    "func_check": [
        (MISSING, cmd("char/func_check.py", "--netlist", "{tmp}/none.spice", "--model",
                      "models/yb_inv_1.v", "--corner", "tt"), {}, r"netlist \S+ not found"),
        (MISSING, cmd("char/func_check.py", "--netlist", "{net}", "--model", "{tmp}/none.v",
                      "--corner", "tt"), {}, r"model \S+ not found"),
        (CORNER, cmd("char/func_check.py", "--netlist", "{net}", "--model", "models/yb_inv_1.v",
                     "--corner", "xx"), {}, CORNER_RE),
        (CELL, cmd("char/func_check.py", "--netlist", "{net}", "--subckt", "nosuchcell", "--model",
                   "models/yb_inv_1.v", "--corner", "tt", "--work", "{new}/w"), {},
         r"no .subckt nosuchcell"),
    ] + kit_cases(cmd("char/func_check.py", "--netlist", "{net}", "--model", "models/yb_inv_1.v",
                      "--corner", "tt", "--work", "{new}/w")),
    "dc_check": [
        (MISSING, cmd("char/dc_check.py", "--netlist", "{tmp}/none.spice", "--subckt", "yb_t"), {},
         r"netlist \S+ not found"),
        (CORNER, cmd("char/dc_check.py", "--netlist", "{net}", "--subckt", "yb_t", "--corner",
                     "xx"), {}, CORNER_RE),
        (CELL, cmd("char/dc_check.py", "--netlist", "{net}", "--subckt", "nosuchcell", "--work",
                   "{new}/w"), {}, r"no .subckt nosuchcell"),
    ] + kit_cases(cmd("char/dc_check.py", "--netlist", "{net}", "--subckt", "yb_t", "--work",
                      "{new}/w")),
    "resim_check": [
        (MISSING, cmd("char/resim_check.py", "--lib", "{tmp}/none.lib", "--cell", "yb_inv_1",
                      "--netlist", "{net}", "--corner", "tt"), {}, r"Liberty \S+ not found"),
        (CORNER, cmd("char/resim_check.py", "--lib", LIB, "--cell", "yb_inv_1", "--netlist", "{net}",
                     "--corner", "xx"), {}, CORNER_RE),
        (CELL, cmd("char/resim_check.py", "--lib", LIB, "--cell", "nosuchcell", "--netlist",
                   "{net}", "--corner", "tt", "--work", "{new}/w"), {}, r"nosuchcell"),
    ] + kit_cases(cmd("char/resim_check.py", "--lib", LIB, "--cell", "yb_inv_1", "--netlist",
                      "{net}", "--corner", "tt", "--work", "{new}/w")),
    "seq_func_check": [
        (MISSING, cmd("char/seq_func_check.py", "--netlist", "{tmp}/none.spice", "--model",
                      "models/yb_dffq_1.v"), {}, r"netlist \S+ not found"),
        (CORNER, cmd("char/seq_func_check.py", "--netlist", "{net}", "--model",
                     "models/yb_dffq_1.v", "--corner", "xx"), {}, CORNER_RE),
        (CELL, cmd("char/seq_func_check.py", "--netlist", "{net}", "--subckt", "nosuchcell",
                   "--model", "models/yb_dffq_1.v", "--work", "{new}/w"), {},
         r"no .subckt nosuchcell"),
    ] + kit_cases(cmd("char/seq_func_check.py", "--netlist", "{net}", "--model",
                      "models/yb_dffq_1.v", "--work", "{new}/w")),
    "seq_resim_check": [
        (MISSING, cmd("char/seq_resim_check.py", "--lib", LIB, "--spec", "{tmp}/none.json",
                      "--netlist", "{net}", "--corner", "tt"), {}, r"spec \S+ not found"),
        (CORNER, cmd("char/seq_resim_check.py", "--lib", LIB, "--spec", "char/cells/yb_dffq_1.json",
                     "--netlist", "{net}", "--corner", "xx"), {}, CORNER_RE),
        (CELL, cmd("char/seq_resim_check.py", "--lib", LIB, "--spec", "char/cells/yb_dffq_1.json",
                   "--netlist", "{net}", "--subckt", "nosuchcell", "--corner", "tt", "--work",
                   "{new}/w"), {}, r"no .subckt nosuchcell"),
    ] + kit_cases(cmd("char/seq_resim_check.py", "--lib", LIB, "--spec",
                      "char/cells/yb_dffq_1.json", "--netlist", "{net}", "--corner", "tt",
                      "--work", "{new}/w")),
    "indep_simulate": [
        (MISSING, cmd("char/indep/simulate.py", "--lib", "{tmp}/none.lib", "--corner", "tt",
                      "--pex-dir", "{tmp}", "--out", "{new}/s.json"), {}, r"Liberty \S+ not found"),
        (FOLDER, cmd("char/indep/simulate.py", "--lib", LIB, "--corner", "tt", "--pex-dir",
                     "{new}/p", "--out", "{new}/s.json"), {}, r"extraction folder \S+: no such folder"),
        (UNWRITABLE, cmd("char/indep/simulate.py", "--lib", LIB, "--corner", "tt", "--pex-dir",
                         "{tmp}", "--out", "{file}/s.json"), {}, r"cannot write"),
        (CORNER, cmd("char/indep/simulate.py", "--lib", LIB, "--corner", "xx", "--pex-dir",
                     "{tmp}", "--out", "{new}/s.json"), {}, CORNER_RE),
        (CELL, cmd("char/indep/simulate.py", "--lib", LIB, "--corner", "tt", "--pex-dir", "{tmp}",
                   "--out", "{new}/s.json", "--cells", "nosuchcell", "--work", "{new}/w"), {},
         r"cell\(s\) nosuchcell not in"),
    ] + kit_cases(cmd("char/indep/simulate.py", "--lib", LIB, "--corner", "tt", "--pex-dir",
                      "{tmp}", "--out", "{new}/s.json", "--work", "{new}/w")),
    "indep_judge": [
        (MISSING, cmd("char/indep/judge.py", "--lib", "{tmp}/none.lib", "--sim", "{file}",
                      "--corner", "tt"), {}, r"Liberty \S+ not found"),
        (MISSING, cmd("char/indep/judge.py", "--lib", LIB, "--sim", "{tmp}/none.json", "--corner",
                      "tt"), {}, r"simulation \S+ not found"),
        (CORNER, cmd("char/indep/judge.py", "--lib", LIB, "--sim", "{file}", "--corner", "xx"), {},
         CORNER_RE),
    ],
    "indep_plant": [
        (MISSING, cmd("char/indep/plant.py", "--lib", "{tmp}/none.lib", "--out", "{new}/d.lib",
                      "scale", "--cell", "yb_inv_1", "--entry", "cell_leakage_power", "--factor",
                      "2"), {}, r"Liberty \S+ not found"),
        (UNWRITABLE, cmd("char/indep/plant.py", "--lib", LIB, "--out", "{file}/d.lib", "scale",
                         "--cell", "yb_inv_1", "--entry", "cell_leakage_power", "--factor", "2"),
         {}, r"cannot write"),
        (CELL, cmd("char/indep/plant.py", "--lib", LIB, "--out", "{new}/d.lib", "scale", "--cell",
                   "nosuchcell", "--entry", "cell_leakage_power", "--factor", "2"), {},
         r"no group cell \(nosuchcell\)"),
    ],
    "indep_case_rows": [
        (MISSING, cmd("char/indep/case_rows.py", "--case", "{tmp}/none.csv", "--sim-dir", "{tmp}",
                      "--lib-dir", "lib"), {}, r"case \S+ not found"),
        (FOLDER, cmd("char/indep/case_rows.py", "--case",
                     "tests/fixtures/c-r1-liberty-independent/entries.csv", "--sim-dir",
                     "{new}/s", "--lib-dir", "lib"), {}, r"simulation folder \S+: no such folder"),
    ],
    "indep_worst_vector_case": [
        (MISSING, cmd("char/indep/worst_vector_case.py", "--case", "{tmp}/none.csv", "--sim-dir",
                      "{tmp}", "--lib-dir", "lib"), {}, r"case \S+ not found"),
        (FOLDER, cmd("char/indep/worst_vector_case.py", "--case",
                     "tests/fixtures/c-r2-worst-vector/vectors.csv", "--sim-dir", "{new}/s",
                     "--lib-dir", "lib"), {}, r"simulation folder \S+: no such folder"),
        (OTHER, cmd("char/indep/worst_vector_case.py", "--case", "{net}", "--sim-dir", "{tmp}",
                    "--lib-dir", "lib"), {}, r"columns .*want cell,arc,edge"),
        (MISSING, cmd("char/indep/worst_vector_case.py", "--case",
                      "tests/fixtures/c-r2-worst-vector/vectors.csv", "--sim-dir", "{tmp}",
                      "--lib-dir", "lib"), {}, r"simulation \S+/tt.json not found"),
    ],
    "indep_one_entry_case": [
        (MISSING, cmd("char/indep/one_entry_case.py", "--case", "{tmp}/none.csv", "--sim-dir",
                      "{tmp}", "--lib-dir", "lib", "--work", "{new}/w"), {}, r"case \S+ not found"),
        (FOLDER, cmd("char/indep/one_entry_case.py", "--case", ONE_ENTRY, "--sim-dir", "{new}/s",
                     "--lib-dir", "lib", "--work", "{new}/w"), {},
         r"simulation folder \S+: no such folder"),
        (OTHER, cmd("char/indep/one_entry_case.py", "--case", "{net}", "--sim-dir", "{tmp}",
                    "--lib-dir", "lib", "--work", "{new}/w"), {}, r"columns .*want cell,pin,related"),
        (MISSING, cmd("char/indep/one_entry_case.py", "--case", ONE_ENTRY, "--sim-dir", "{tmp}",
                      "--lib-dir", "lib", "--work", "{new}/w"), {}, r"simulation \S+/ff.json not found"),
    ],
    "indep_thin_sim": [
        (MISSING, cmd("char/indep/thin_sim.py", "--sim", "{tmp}/none.json", "--out", "{new}/t.json"),
         {}, r"simulation \S+/none.json not found"),
        (UNWRITABLE, cmd("char/indep/thin_sim.py", "--sim", "{file}", "--out", "{file}/t.json"), {},
         r"cannot write"),
    ],
    "indep_plant_fastest_state": [
        (MISSING, cmd("char/indep/plant.py", "--lib", LIB, "--out", "{new}/d.lib", "fastest-state",
                      "--sim", "{tmp}/none.json", "--cell", "yb_aoi21_1", "--pin", "Y",
                      "--related", "B1"), {}, r"simulation \S+/none.json not found"),
        (OTHER, cmd("char/indep/plant.py", "--lib", LIB, "--out", "{new}/d.lib", "fastest-state",
                    "--cell", "yb_aoi21_1", "--pin", "Y", "--related", "B1"), {},
         r"fastest-state needs --sim"),
    ],
    "indep_limit_case": [
        (MISSING, cmd("char/indep/limit_case.py", "--lib", "{tmp}/none.lib", "--sim", "{file}",
                      "--corner", "tt", "--cell", "yb_inv_1", "--entry", "cell_rise", "--side",
                      "+", "--at", "limit", "--work", "{new}/w"), {}, r"Liberty \S+ not found"),
        (UNWRITABLE, cmd("char/indep/limit_case.py", "--lib", LIB, "--sim", "{file}", "--corner",
                         "tt", "--cell", "yb_inv_1", "--entry", "cell_rise", "--side", "+",
                         "--at", "limit", "--work", "{file}/w"), {}, r"cannot write"),
    ],
    "run_checks": [
        (CELL, cmd("flow/run_checks.py", "--only", "nosuchcheck", "--times", "{new}/t.csv"), {},
         r"no check matches --only nosuchcheck"),
        (UNWRITABLE, cmd("flow/run_checks.py", "--only", "unit/", "--times", "{file}/t.csv"), {},
         r"cannot write"),
        (OTHER, cmd("flow/run_checks.py", "--jobs", "0", "--times", "{new}/t.csv"), {},
         r"--jobs 0: at least 1"),
    ] + kit_cases(cmd("flow/run_checks.py", "--only", "unit/", "--times", "{new}/t.csv")),
    "block_cells_present": cells_cases("flow/block/cells_present.py", "--json", "{new}/c.json") + [
        (MISSING, cmd("flow/block/cells_present.py", "--def", "{file}", "--gds", "{gds}", "--top",
                      "yb_t", "--cells", "{tmp}/none.txt"), {}, r"cell list \S+/none.txt not found"),
        (OTHER, cmd("flow/block/cells_present.py", "--def", "{file}", "--gds", "{gds}", "--top",
                    "yb_t", "--json", "{new}/c.json"), {}, r"has no COMPONENTS section"),
    ],
    "block_cells_plant": cells_cases("flow/block/cells_plant.py", "--cell", "yb_x", "--view",
                                     "gds", "--out", "{new}/p") + [
        (OTHER, cmd("flow/block/cells_plant.py", "--def", "{file}", "--gds", "{gds}", "--top",
                    "yb_t", "--cell", "yb_x", "--view", "def", "--out", "{new}/p"), {},
         r"no COMPONENTS section"),
        (CELL, cmd("flow/block/cells_plant.py", "--def", "{file}", "--gds", "{gds}", "--top",
                   "yb_t", "--cell", "yb_x", "--view", "gds", "--out", "{new}/p"), {},
         r"no instance of yb_x in the GDS top cell"),
    ],
    "block_run": [
        (KIT, ["bash", "flow/block/run.sh"], dict(NOKIT_PDK, BLOCK_REPORT="{new}/block.md"),
         r"run.py: error: PDK=nokit"),
        (ROOT, cmd("flow/block/run.py"), dict(NOKIT_ROOT, BLOCK_REPORT="{new}/block.md"),
         r"not found under PDK_ROOT"),
        (ROOT, cmd("flow/block/run.py"), dict(NOKIT_FLOW, BLOCK_REPORT="{new}/block.md"),
         r"ORFS platform ihp-sg13g2 not found under FLOW_HOME"),
        (CELL, cmd("flow/block/run.py"), {"BLOCK_DESIGN": "nosuchdesign",
                                          "BLOCK_REPORT": "{new}/block.md"},
         r"block design \S+/nosuchdesign.v not found"),
        (UNWRITABLE, cmd("flow/block/run.py"), {"BLOCK_REPORT": "{file}/block.md"},
         r"cannot write"),
    ],
}


# ---------------------------------------------------------------- structures, sensors, reports
def sim_cmd(*args, netlist="{net}", subckt="yb_t", corner="tt", work="{new}/w"):
    return cmd("char/structure_sim.py", "chains", "--netlist", netlist, "--subckt", subckt,
               "--corner", corner, "--temp", "27", "--devices", "0,0", "--work", work, *args)


def mon_cmd(*args, netlist="{net}", gds="{gds}", corner="tt"):
    return cmd("char/monitored_sim.py", "--netlist", netlist, "--gds", gds, "--corner", corner,
               "--temp", "27", "--work", "{new}/w", *args)


def case_cmd(*args, netlist="{net}", gds="{gds}", case="tests/fixtures/c-r1-sensor-slow-supply/conditions.csv",
             row="1"):
    return cmd("char/monitored_case.py", "--netlist", netlist, "--gds", gds, "--case", case,
               "--row", row, "--work", "{new}/w", *args)


PULSES = "reports/sensor/pulse_amplitudes.csv"
DESIGN = "reports/sensor/design_point.json"
SPEC_RUN = "tests/cases/block/spec_run"


def sensor_cmd(script, *args):
    return cmd("char/sensor/%s.py" % script, *args)


def point_cmd(*args, design=DESIGN, pulses=PULSES, out="{new}/o"):
    return sensor_cmd("point", "--design", design, "--pulses", pulses, "--out-dir", out, *args)


def calib_cmd(*args, pulses=PULSES, out="{new}/c.csv"):
    return sensor_cmd("calibrate", "--pulses", pulses, "--out", out, *args)


def lay_cmd(*args, data="{tmp}", lef="lib/yabis_sensors.lef", out="{new}/l.md"):
    return sensor_cmd("layout_report", "--data", data, "--lef", lef, "--structures",
                      "reports/structures.md", "--drc-dir", "{tmp}", "--lvs-dir", "{tmp}",
                      "--pex-dir", "{tmp}", "--out", out, *args)


def sr_cmd(*args, slot="{tmp}/none.csv", out="{new}/s.md"):
    return cmd("flow/structure_report.py", "--slot", slot, "--sim-dir", "{tmp}", "--lvs-dir",
               "{tmp}", "--drc-dir", "{tmp}", "--out", out, *args)


def fmax_cmd(*args, netlist="{net}", conditions="tt:27", out="{new}/f.json"):
    return cmd("char/shiftreg_fmax.py", "--netlist", netlist, "--conditions", conditions,
               "--work", "{new}/w", "--json", out, *args)


def kc_cmd(*args, ours=LIB, kit=LIB, pairs="yb_inv_1=sg13g2_inv_1", out="{new}/k.md"):
    return cmd("char/kit_compare.py", "--ours", ours, "--kit", kit, "--map", pairs, "--out", out,
               *args)


def ks_cmd(*args, pairs="yb_inv_1=sg13g2_inv_1", cell="sg13g2_inv_1", out="{new}/s.json"):
    return cmd("char/kit_spec.py", "--map", pairs, "--kit-cell", cell, "--out", out, *args)


def like_cmd(*args, report="reports/kit_comparison.md", kit=LIB, pex="{tmp}", kit_pex="{tmp}"):
    return cmd("char/indep/kit_like_for_like.py", "--report", report, "--ours-lib", LIB,
               "--kit-lib", kit, "--pex-dir", pex, "--kit-pex-dir", kit_pex, "--work", "{new}/w",
               *args)


def pp_cmd(net="{net}", gds="{gds}", top="yb_t"):
    return cmd("flow/pex_parasitics.py", "--netlist", net, "--gds", gds, "--top", top)


def pd_cmd(spec="char/cells/yb_xor2_1.json", net="{net}", ext="build/char/tt/yb_xor2_1.json",
           work="{new}/w"):
    return cmd("flow/pex_delay_check.py", "--spec", spec, "--netlist", net, "--subckt", "yb_t",
               "--extracted-char", ext, "--work", work)


def dc_cmd(case="tests/fixtures/c-r1-pex-parasitics/README.md", gds="{gds}", work="{new}/w"):
    return cmd("flow/pex_damage_case.py", "--case", case, "--work", work, "--extraction", gds,
               "yb_t")


def gl_cmd(cases="tests/cases/func_levels", netlist="inv_high_0p801.spice", corner="tt",
           work="{new}/w", char="char"):
    return cmd("flow/gate_func_levels.py", "--cases", cases, "--netlist", netlist, "--corner",
               corner, "--work", work, "--char", char)


ENTRIES.update({
    "gate_func_levels": [
        (MISSING, gl_cmd(cases="{tmp}"), {}, r"case table \S+/README.md not found"),
        (MISSING, gl_cmd(netlist="none.spice"), {}, r"netlist \S+/none.spice not found"),
        (FOLDER, gl_cmd(char="{tmp}/none"), {}, r"checks folder \S+/none: no such folder"),
        (UNWRITABLE, gl_cmd(work="{file}/w"), {}, r"cannot write .*is not a folder"),
        (CORNER, gl_cmd(corner="xx"), {}, CORNER_RE),
        (OTHER, gl_cmd(netlist="dff_core.spice"), {}, r"README.md has no row for dff_core.spice"),
    ] + kit_cases(gl_cmd()),
    "structure_sim": [
        (MISSING, sim_cmd(netlist="{tmp}/none.spice"), {}, r"netlist \S+/none.spice not found"),
        (FOLDER, sim_cmd(netlist="{new}/x.spice"), {}, r"no folder"),
        (UNWRITABLE, sim_cmd("--json", "{file}/x.json"), {}, r"cannot write .*is not a folder"),
        (UNWRITABLE, sim_cmd(work="{file}/w"), {}, r"cannot write .*is not a folder"),
        (CELL, sim_cmd(subckt="nosuchcell"), {}, r"no .subckt nosuchcell"),
        (CORNER, sim_cmd(corner="xx"), {}, CORNER_RE),
        (OTHER, sim_cmd("--bias", "fbb:0.3"), {}, r"--bias fbb:0.3: want NAME:VPW:VNW_OFFSET"),
    ] + kit_cases(sim_cmd("--json", "{new}/x.json")),
    "monitored_sim": [
        (MISSING, mon_cmd(netlist="{tmp}/none.spice"), {}, r"netlist \S+ not found"),
        (MISSING, mon_cmd(gds="{tmp}/none.gds"), {}, r"GDS \S+ not found"),
        (UNWRITABLE, mon_cmd("--json", "{file}/x.json"), {}, r"cannot write"),
        (CELL, mon_cmd(), {}, r"no cell yb_chains_iso, yb_bbics_n in \S+/tiny.gds"),
        (CORNER, mon_cmd(corner="xx"), {}, CORNER_RE),
        (OTHER, mon_cmd("--only", "awake,nosuchdeck"), {}, r"unknown deck nosuchdeck"),
    ] + kit_cases(mon_cmd("--json", "{new}/x.json")),
    "monitored_case": [
        (MISSING, case_cmd(netlist="{tmp}/none.spice"), {}, r"netlist \S+ not found"),
        (MISSING, case_cmd(gds="{tmp}/none.gds"), {}, r"GDS \S+ not found"),
        (MISSING, case_cmd(case="{tmp}/none.csv"), {}, r"case \S+ not found"),
        (UNWRITABLE, case_cmd("--json", "{file}/x.json"), {}, r"cannot write"),
        (CELL, case_cmd(), {}, r"no cell yb_chains_iso, yb_bbics_n in \S+/tiny.gds"),
        (OTHER, case_cmd(row="12"), {}, r"--row 12: the case has rows 1..11"),
        (OTHER, case_cmd(case="{net}"), {}, r"no header line"),
        (MISSING, case_cmd("--documented", "{tmp}/none.csv"), {}, r"documented table \S+ not found"),
        (OTHER, case_cmd("--documented", "{net}"), {}, r"no row 1 with flag latched or missed"),
    ] + kit_cases(case_cmd("--json", "{new}/x.json")),
    "monitored_case_table": [
        (MISSING, cmd("char/monitored_case_table.py", "--out", "{new}/t.csv", "{tmp}/none.json"), {},
         r"row result \S+/none.json not found"),
        (UNWRITABLE, cmd("char/monitored_case_table.py", "--out", "{file}/t.csv", "{net}"), {},
         r"cannot write"),
        (MISSING, cmd("char/monitored_case_table.py", "--check-gaps", "{tmp}/none.md", "--table",
                      "reports/sensor/slow_supply.csv"), {}, r"GAPS list \S+/none.md not found"),
        (OTHER, cmd("char/monitored_case_table.py", "--check-gaps", "{net}", "--table",
                    "reports/sensor/slow_supply.csv"), {}, r"no table headed"),
        (OTHER, cmd("char/monitored_case_table.py", "--table", "reports/sensor/slow_supply.csv"), {},
         r"give --out and the row results"),
    ],
    "shiftreg_fmax": [
        (MISSING, fmax_cmd(netlist="{tmp}/none.spice"), {}, r"netlist \S+ not found"),
        (UNWRITABLE, fmax_cmd(out="{file}/f.json"), {}, r"cannot write"),
        (CORNER, fmax_cmd(conditions="tt:27,xx:27"), {}, CORNER_RE),
        (OTHER, fmax_cmd(conditions="tt:hot"), {}, r"could not convert string to float: 'hot'"),
    ] + kit_cases(fmax_cmd()),
    "kit_compare": [
        (MISSING, kc_cmd(ours="{tmp}/none.lib"), {}, r"Liberty \S+/none.lib not found"),
        (MISSING, kc_cmd(kit="{tmp}/none.lib"), {}, r"kit Liberty \S+/none.lib not found"),
        (MISSING, kc_cmd("--kit-own", "{tmp}/none.lib"), {}, r"kit's own Liberty \S+/none.lib not found"),
        (UNWRITABLE, kc_cmd(out="{file}/k.md"), {}, r"cannot write"),
        (CELL, kc_cmd(pairs="nosuchcell=yb_inv_1"), {}, r"cell missing: nosuchcell"),
        (OTHER, kc_cmd(pairs="yb_inv_1"), {}, r"--map: want ours=kit pairs"),
        (OTHER, kc_cmd(kit="{net}"), {}, r"by another tool: their ratio would compare two methods"),
    ] + kit_cases(kc_cmd()),
    "kit_spec": [
        (MISSING, ks_cmd("--kit-lib", "{tmp}/none.lib"), {}, r"kit Liberty \S+/none.lib not found"),
        (MISSING, ks_cmd("--kit-lef", "{tmp}/none.lef"), {}, r"kit LEF \S+/none.lef not found"),
        (FOLDER, ks_cmd("--spec-dir", "{tmp}/none"), {}, r"spec folder \S+/none: no such folder"),
        (UNWRITABLE, ks_cmd(out="{file}/s.json"), {}, r"cannot write"),
        (CELL, ks_cmd(pairs="yb_inv_1=nosuchcell", cell="nosuchcell"), {}, r"no cell nosuchcell"),
        (CELL, ks_cmd(pairs="nosuchcell=sg13g2_inv_1"), {}, r"spec \S+/nosuchcell.json not found"),
        (OTHER, ks_cmd(pairs="yb_inv_1"), {}, r"--map: want ours=kit pairs"),
        (OTHER, ks_cmd(pairs="yb_buf_1=sg13g2_inv_1"), {}, r"yb_buf_1 computes A, sg13g2_inv_1 computes"),
    ] + kit_cases(ks_cmd()),
    "kit_like_for_like": [
        (MISSING, like_cmd(report="{tmp}/none.md"), {}, r"report \S+/none.md not found"),
        (MISSING, like_cmd(kit="{tmp}/none.lib"), {}, r"kit Liberty \S+/none.lib not found"),
        (MISSING, like_cmd("--case", "{tmp}/none.md"), {}, r"case \S+/none.md not found"),
        (FOLDER, like_cmd(kit_pex="{tmp}/none"), {}, r"kit extraction folder \S+/none: no such folder"),
        (UNWRITABLE, like_cmd("--json", "{file}/x.json"), {}, r"cannot write"),
        (OTHER, like_cmd(report="{net}"), {}, r"no comparison table"),
        (CELL, like_cmd("--pairs", "nosuchcell=sg13g2_inv_1"), {}, r"no row nosuchcell / sg13g2_inv_1"),
        (FOLDER, like_cmd("--pairs", "yb_inv_1=sg13g2_inv_1"), {},
         r"extracted netlist \S+/ctx_yb_inv_1.pex.spice: no folder"),
        (OTHER, like_cmd("--case", "tests/fixtures/c-r1-kit-like-for-like/README.md"), {},
         r"--case holds one pair"),
    ] + kit_cases(like_cmd()),
    "sensor_flow": [
        (UNWRITABLE, sensor_cmd("flow", "typ", "--out-dir", "{file}/o"), {}, r"cannot write"),
        (CORNER, sensor_cmd("flow", "heavy", "--corners", "tt,xx", "--out-dir", "{new}/o"), {},
         CORNER_RE),
        (OTHER, sensor_cmd("flow", "heavy", "--keep-sides", "x", "--out-dir", "{new}/o"), {},
         r"unknown side 'x'"),
    ] + kit_cases(sensor_cmd("flow", "typ", "--out-dir", "{new}/o")),
    "sensor_point": [
        (MISSING, point_cmd(design="{tmp}/none.json"), {}, r"design point \S+ not found"),
        (MISSING, point_cmd(pulses="{tmp}/none.csv"), {}, r"pulse table \S+ not found"),
        (MISSING, point_cmd("--sensor-n", "{tmp}/none.spice"), {}, r"sensor netlist \S+ not found"),
        (UNWRITABLE, point_cmd(out="{file}/o"), {}, r"cannot write"),
        (CORNER, point_cmd("--corners", "xx"), {}, CORNER_RE),
        (OTHER, point_cmd("--temps=99"), {}, r"pulse table \S+ has no row for n tt 99 C"),
        (OTHER, point_cmd("--what", "nosuchbench"), {}, r"unknown bench nosuchbench"),
    ] + kit_cases(point_cmd()),
    "sensor_calibrate": [
        (MISSING, calib_cmd(pulses="{tmp}/none.csv"), {}, r"pulse table \S+ not found"),
        (UNWRITABLE, calib_cmd(out="{file}/c.csv"), {}, r"cannot write"),
        (CORNER, calib_cmd("--corners", "tt,xx"), {}, CORNER_RE),
        (OTHER, calib_cmd("--sides", "q"), {}, r"unknown side 'q'"),
        (OTHER, calib_cmd("--temps=99"), {}, r"has no row for n tt 99 C"),
    ] + kit_cases(calib_cmd()),
    "sensor_pulse_table": [
        (MISSING, sensor_cmd("pulse_table", "--sensor-n", "{tmp}/none.spice", "--design", DESIGN,
                             "--out", "{new}/p.csv"), {}, r"sensor netlist \S+ not found"),
        (UNWRITABLE, sensor_cmd("pulse_table", "--out", "{file}/p.csv"), {}, r"cannot write"),
        (CORNER, sensor_cmd("pulse_table", "--corners", "xx", "--out", "{new}/p.csv"), {},
         CORNER_RE),
        (OTHER, sensor_cmd("pulse_table", "--sensor-n", "{net}", "--out", "{new}/p.csv"), {},
         r"--sensor-n needs --design"),
    ] + kit_cases(sensor_cmd("pulse_table", "--out", "{new}/p.csv")),
    "sensor_design_point": [
        (MISSING, sensor_cmd("design_point", "--calib", "{tmp}/none.csv", "--out", "{new}/d.json"),
         {}, r"calibration \S+ not found"),
        (FOLDER, sensor_cmd("design_point", "--calib", "{new}/c.csv", "--out", "{new}/d.json"), {},
         r"no folder"),
        (UNWRITABLE, sensor_cmd("design_point", "--calib", "reports/sensor/calibration.csv",
                                "--out", "{file}/d.json"), {}, r"cannot write"),
        (OTHER, sensor_cmd("design_point", "--calib", "reports/sensor/calibration.csv",
                           "--keep-sides", "n", "--out", "{new}/d.json"), {},
         r"--keep-sides n: no such side in \(no --keep given\)"),
    ],
    "sensor_report": [
        (FOLDER, sensor_cmd("report", "--dir", "{new}/d"), {}, r"run folder \S+ no such folder"),
        (MISSING, sensor_cmd("report", "--dir", "{tmp}"), {}, r"calibration \S+ not found"),
        (UNWRITABLE, sensor_cmd("report", "--dir", "{file}"), {}, r"is not a folder"),
    ],
    "sensor_layout_report": [
        (MISSING, lay_cmd(lef="{tmp}/none.lef"), {}, r"LEF \S+ not found"),
        (FOLDER, lay_cmd(data="{new}/d"), {}, r"data folder \S+ no such folder"),
        (UNWRITABLE, lay_cmd(out="{file}/l.md"), {}, r"cannot write"),
        (CELL, lay_cmd(lef="lib/yabis.lef"), {}, r"no macro yb_bbics_n, yb_bbics_p in"),
    ],
    "structure_report": [
        (MISSING, sr_cmd(), {}, r"slot CSV \S+ not found"),
        (UNWRITABLE, sr_cmd(slot="{file}", out="{file}/s.md"), {}, r"cannot write"),
        (OTHER, sr_cmd(slot="{file}"), {}, r"no structure in the slot CSV"),
    ],
    "report_compare": [
        (MISSING, cmd("flow/report_compare.py", "structures", "{tmp}/none.md",
                      "reports/structures.md"), {}, r"committed report \S+ not found"),
        (MISSING, cmd("flow/report_compare.py", "structures", "reports/structures.md",
                      "{new}/r.md"), {}, r"regenerated report \S+: no folder"),
        (OTHER, cmd("flow/report_compare.py", "nosuchreport", "reports/structures.md",
                    "reports/structures.md"), {}, r"invalid choice: 'nosuchreport'"),
    ],
    "spec_check": [
        (FOLDER, cmd("flow/block/spec_check.py", "--run-dir", "{new}/r"), {},
         r"run folder \S+ no such folder"),
        (MISSING, cmd("flow/block/spec_check.py", "--run-dir", SPEC_RUN, "--spec",
                      "{tmp}/none.yaml"), {}, r"spec \S+ not found"),
        (UNWRITABLE, cmd("flow/block/spec_check.py", "--run-dir", SPEC_RUN, "--json",
                         "{file}/s.json"), {}, r"cannot write"),
        (OTHER, cmd("flow/block/spec_check.py", "--run-dir", SPEC_RUN, "--spec", "{file}"), {},
         r"spec \S+/afile: "),
        # a run folder without the flow's files: an error, never a compare that failed
        (MISSING, cmd("flow/block/spec_check.py", "--run-dir", "{tmp}", "--json", "{new}/s.json"),
         {}, r"No such file or directory: \S+"),
    ],
    "timing_spec": [
        (MISSING, cmd("flow/block/timing_spec.py", "--spec", "{tmp}/none.yaml", "--out",
                      "{new}/o"), {}, r"spec \S+ not found"),
        (UNWRITABLE, cmd("flow/block/timing_spec.py", "--out", "{file}/o"), {}, r"cannot write"),
        (OTHER, cmd("flow/block/timing_spec.py", "--spec", "{file}", "--out", "{new}/o"), {},
         r"spec \S+/afile: "),
    ],
    "lvs_context_cdl": [
        (CELL, cmd("flow/lvs_context_cdl.py", "--cell", "nosuchcell", "--out", "{new}/c.cdl"), {},
         r"schematic \S+/nosuchcell.cdl not found"),
        (UNWRITABLE, cmd("flow/lvs_context_cdl.py", "--cell", "yb_inv_1", "--out",
                         "{file}/c.cdl"), {}, r"cannot write"),
    ],
    # the planted-fault scripts: their work folders are fixed under build/planted; a case
    # that cannot be made is an error (exit 2), never a fault caught (exit 0) or missed (1)
    "structure_faults": [
        (CELL, cmd("flow/structure_faults.py", "nbulay-shrunk", "--structure", "nosuchcell"), {},
         r"flat GDS \S+/nosuchcell.gds not found"),
        (OTHER, cmd("flow/structure_faults.py", "nosuchfault", "--structure", "yb_ring_iso"), {},
         r"invalid choice: 'nosuchfault'"),
    ] + kit_cases(cmd("flow/structure_faults.py", "nbulay-shrunk", "--structure", "yb_ring_iso")),
    "planted": [
        (CELL, cmd("flow/planted.py", "drc-spacing", "--cell", "nosuchcell"), {},
         r"flat GDS \S+/ctx_nosuchcell.gds not found"),
        (OTHER, cmd("flow/planted.py", "nosuchfault"), {}, r"invalid choice: 'nosuchfault'"),
    ] + kit_cases(cmd("flow/planted.py", "drc-spacing", "--cell", "yb_inv_1")),
    # issue 43: an abutment-edge plant on an abutment array
    "abutment_edge_plant": [
        (MISSING, ae_cmd(plants="{tmp}/none.csv"), {}, r"plants \S+/none.csv not found"),
        (MISSING, ae_cmd(gds="{tmp}/none.gds"), {}, r"GDS \S+/none.gds not found"),
        (CELL, ae_cmd(top="nosuchcell"), {}, r"no cell nosuchcell in"),
        (CELL, ae_cmd(), {}, r"no cell yb_decap_4 in"),
        (UNWRITABLE, ae_cmd(work="{file}/w"), {}, r"cannot write .*is not a folder"),
        (OTHER, ae_cmd(plants="{net}"), {}, r"columns .*want name,cell,layer"),
        (OTHER, ae_cmd(name="nosuchplant"), {}, r"0 rows named nosuchplant"),
        (OTHER, ae_cmd(plants=NO_FRAME, name="no-frame"), {}, r"cell yb_t has no prBoundary"),
    ] + kit_cases(ae_cmd()),
    # issue 44: near copies of kit cells, which xor_kit.py must name
    "near_copy_plant": [
        (MISSING, nc_cmd(copies="{tmp}/none.csv"), {}, r"copies table \S+/none.csv not found"),
        (UNWRITABLE, nc_cmd(work="{file}/w"), {}, r"cannot write .*is not a folder"),
        (OTHER, nc_cmd(copies="{net}"), {}, r"columns .*want name,kit_cell,changes"),
        (OTHER, nc_cmd(cells="nosuchcopy"), {}, r"no row named nosuchcopy"),
    ] + kit_cases(nc_cmd()),
    "sensor_layout_faults": [
        (CELL, cmd("flow/sensor_layout_faults.py", "latch-cut", "--sensor", "nosuchcell"), {},
         r"invalid choice: 'nosuchcell'"),
        (OTHER, cmd("flow/sensor_layout_faults.py", "nosuchfault", "--sensor", "yb_bbics_n"), {},
         r"invalid choice: 'nosuchfault'"),
    ] + kit_cases(cmd("flow/sensor_layout_faults.py", "latch-cut", "--sensor", "yb_bbics_n")),
    # issue 31: the parasitics of an extraction, and their reach into one cell's delays
    "pex_parasitics": [
        (MISSING, pp_cmd(net="{tmp}/none.spice"), {}, r"netlist \S+/none.spice not found"),
        (MISSING, pp_cmd(gds="{tmp}/none.gds"), {}, r"GDS \S+/none.gds not found"),
        (MISSING, cmd("flow/pex_parasitics.py", "--results", "{tmp}"), {},
         r"extraction result \S+/pex_result.json not found"),
        (CELL, pp_cmd(top="nosuchcell"), {}, r"no cell nosuchcell in"),
        (OTHER, cmd("flow/pex_parasitics.py", "--netlist", "{net}"), {}, r"go together"),
        (OTHER, cmd("flow/pex_parasitics.py"), {}, r"nothing to check"),
    ] + kit_cases(pp_cmd()),
    "pex_delay_check": [
        (MISSING, pd_cmd(spec="{tmp}/none.json"), {}, r"spec \S+/none.json not found"),
        (MISSING, pd_cmd(net="{tmp}/none.spice"), {}, r"netlist \S+/none.spice not found"),
        (MISSING, pd_cmd(ext="{tmp}/none.json"), {}, r"characterisation \S+/none.json not found"),
        (UNWRITABLE, pd_cmd(work="{file}/w"), {}, r"cannot write .*is not a folder"),
        (OTHER, pd_cmd(ext="{net}"), {}, r"is not a characterisation \(JSON\)"),
        (CORNER, pd_cmd(ext="build/char/ss/yb_xor2_1.json"), {}, r"is not a tt characterisation"),
    ] + kit_cases(pd_cmd()),
    "pex_damage_case": [
        (MISSING, dc_cmd(case="{tmp}/none.md"), {}, r"case \S+/none.md not found"),
        (MISSING, dc_cmd(gds="{tmp}/none.gds"), {}, r"GDS \S+/none.gds not found"),
        (UNWRITABLE, dc_cmd(work="{file}/w"), {}, r"cannot write .*is not a folder"),
        (OTHER, dc_cmd(case="{net}"), {}, r"the case names no damage"),
    ] + kit_cases(dc_cmd()),

})
