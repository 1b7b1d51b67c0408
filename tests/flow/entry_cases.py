"""The bad-input cases of every entry point, for tests/flow/test_entry_points.py.

A case: (kind, command, environment, pattern). The command runs from the repository root with
its placeholders filled: {py} the kit's Python, {tmp} the case's own folder, {gds} a tiny GDS
(cell yb_t), {net} a tiny netlist (.subckt yb_t), {file} a regular file (a folder under it
cannot be made: an unwritable folder even for root), {nokit} an empty folder (a PDK_ROOT or
FLOW_HOME without the kit), {new} a path that must still not exist afterwards (every output of
a case goes under it or under {file}). The pattern must be found in the one error line.
Wrong kits are named `nokit` only.
"""

NOKIT_PDK = {"PDK": "nokit"}
NOKIT_ROOT = {"PDK_ROOT": "{nokit}"}
NOKIT_FLOW = {"FLOW_HOME": "{nokit}"}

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
    ] + kit_cases(cmd("flow/router_pin_access.py", "--lef", "lib/yabis.lef", "--work", "{new}/w")),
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
    "run_checks": [
        (CELL, cmd("flow/run_checks.py", "--only", "nosuchcheck", "--times", "{new}/t.csv"), {},
         r"no check matches --only nosuchcheck"),
        (UNWRITABLE, cmd("flow/run_checks.py", "--only", "unit/", "--times", "{file}/t.csv"), {},
         r"cannot write"),
        (OTHER, cmd("flow/run_checks.py", "--jobs", "0", "--times", "{new}/t.csv"), {},
         r"--jobs 0: at least 1"),
    ] + kit_cases(cmd("flow/run_checks.py", "--only", "unit/", "--times", "{new}/t.csv")),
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
