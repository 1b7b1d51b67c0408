"""The independent check of the Liberty files (issue 28, char/indep): its own benches, no code
shared with the characteriser.

indep/liberty/<corner>: simulate every cell of the committed Liberty file at that corner
(build/indep/<corner>.json) and compare every entry with it. The rest reads that simulation,
so it runs in run_checks.py's late phase: indep/case/* holds the issue's table of entries;
indep/fault/*: a damaged copy (a factor of 2, a swapped rise/fall, a flipped sense, min for
max, an arc without `when` at its fastest side state, a wrong function) must fail, naming the
entry; gate/indep/*: one entry at each tolerance's limit passes and just past it fails, on that
entry alone. indep/case/c-r2-worst-vector: issue 40's rows, each state of an arc without
`when` under the committed Liberty's value (worst_vector_case.py). indep/case/c-r2-one-entry:
issue 42's single entries halved, each caught on that entry (one_entry_case.py).
"""
import csv
import re
import shlex

PY = "$PYTHON_EXE"
B = "build"
I = "char/indep/"
LIBS = {"tt": "lib/yabis_typ_1p20V_25C.lib", "ss": "lib/yabis_slow_1p08V_125C.lib",
        "ff": "lib/yabis_fast_1p32V_m40C.lib"}
CASE = "tests/fixtures/c-r1-liberty-independent/entries.csv"
WORST_CASE = "tests/fixtures/c-r2-worst-vector/vectors.csv"
ONE_ENTRY_CASE = "tests/fixtures/c-r2-one-entry/damages.csv"
LANDED_SHORT = 0.05  # a landed value this far under its slowest state fails the case
LATE = ("indep/case/", "indep/fault/", "gate/indep/")

# (name, corner, plant.py arguments, the judge's line that must appear)
FAULTS = (
    ("x2/cell_rise/yb_inv_1", "tt", "scale --cell yb_inv_1 --pin Y --related A --entry cell_rise "
     "--factor 2", "FAIL cell_rise yb_inv_1"),
    ("x0.5/rise_transition/yb_nand2_1", "tt", "scale --cell yb_nand2_1 --pin Y --related A "
     "--entry rise_transition --factor 0.5", "FAIL rise_transition yb_nand2_1"),
    ("x2/rise_power/yb_nor2_1", "tt", "scale --cell yb_nor2_1 --pin Y --related A --entry "
     "rise_power --factor 2", "FAIL rise_power yb_nor2_1"),
    ("x0.5/capacitance/every-pin", "tt", "scale --cell '*' --entry capacitance --factor 0.5",
     "FAIL capacitance yb_inv_1 A"),
    ("x2/leakage_power/yb_and2_1", "tt", "scale --cell yb_and2_1 --entry leakage_power "
     "--when 'A&B' --factor 2", "FAIL leakage_power yb_and2_1 when A&B"),
    ("x2/cell_leakage_power/yb_decap_4", "tt", "scale --cell yb_decap_4 --entry "
     "cell_leakage_power --factor 2", "FAIL cell_leakage_power yb_decap_4"),
    ("x2/setup/yb_dfrrq_1", "tt", "scale --cell yb_dfrrq_1 --pin D --related setup_rising "
     "--entry fall_constraint --factor 2", "FAIL setup_rising yb_dfrrq_1 D"),
    ("x2/hold/yb_dffq_1", "ss", "scale --cell yb_dffq_1 --pin D --related hold_rising "
     "--entry rise_constraint --factor 2", "FAIL hold_rising yb_dffq_1 D"),
    ("x2/recovery/yb_dfrrq_1", "ss", "scale --cell yb_dfrrq_1 --pin RESET_B --related "
     "recovery_rising --entry rise_constraint --factor 2", "FAIL recovery_rising yb_dfrrq_1"),
    ("x2/removal/yb_dfrrq_1", "tt", "scale --cell yb_dfrrq_1 --pin RESET_B --related "
     "removal_rising --entry rise_constraint --factor 2", "FAIL removal_rising yb_dfrrq_1"),
    ("x2/max_capacitance/yb_nor3_1", "ss", "scale --cell yb_nor3_1 --pin Y --entry "
     "max_capacitance --factor 2", "FAIL max_capacitance yb_nor3_1 Y"),
    ("x2/cell_fall/yb_buf_1", "ff", "scale --cell yb_buf_1 --pin X --related A --entry "
     "cell_fall --factor 2", "FAIL cell_fall yb_buf_1"),
    ("swap/cell_rise-cell_fall/yb_inv_1", "tt", "swap --cell yb_inv_1 --pin Y --related A "
     "--entry cell_rise,cell_fall", "FAIL cell_rise yb_inv_1"),
    ("swap/clk-q-transitions/yb_dffq_1", "ss", "swap --cell yb_dffq_1 --pin Q --related CLK "
     "--entry rise_transition,fall_transition", "FAIL rise_transition yb_dffq_1"),
    ("flip-sense/yb_nand2_1", "tt", "flip-sense --cell yb_nand2_1 --pin Y --related A",
     "FAIL timing_sense yb_nand2_1 A->Y"),
    ("min-for-max/range/yb_mux2_1", "tt", "range-min-for-max --cell yb_mux2_1 --pin S --entry "
     "rise_capacitance_range", "FAIL rise_capacitance_range yb_mux2_1 S"),
    ("min-for-max/fast-tables-in-slow", "ss", "corner --cells-from %s" % LIBS["ff"],
     "FAIL cell_rise yb_inv_1"),
    # issue 40: an arc without `when` holding its fastest side state, the fastest first in
    # counting order (aoi21 B1, mux2 A1) and last (oai21 B1 falling: A1 = A2 = 1)
    ("fastest-state/yb_aoi21_1-B1", "tt", "fastest-state --cell yb_aoi21_1 --pin Y --related B1 "
     "--sim %s/indep/tt.json" % B, "FAIL cell_rise yb_aoi21_1 B1->Y"),
    ("fastest-state/yb_mux2_1-A1", "ss", "fastest-state --cell yb_mux2_1 --pin X --related A1 "
     "--sim %s/indep/ss.json" % B, "FAIL cell_fall yb_mux2_1 A1->X"),
    ("fastest-state/yb_oai21_1-B1", "tt", "fastest-state --cell yb_oai21_1 --pin Y --related B1 "
     "--sim %s/indep/tt.json" % B, "FAIL cell_fall yb_oai21_1 B1->Y"),
    ("function/yb_and2_1", "tt", "function --cell yb_and2_1 --pin X --to 'A|B'",
     "FAIL function yb_and2_1 X"),
    ("function/next_state/yb_dfrrq_1", "tt", "function --cell yb_dfrrq_1 --pin ff --entry "
     "next_state --to '!D'", "FAIL function yb_dfrrq_1"),
    ("function/clear/yb_dfrrq_1", "ff", "function --cell yb_dfrrq_1 --pin ff --entry clear "
     "--to 'RESET_B'", "FAIL function yb_dfrrq_1"),
)

# (name, corner, limit_case.py arguments): each at its limit and past it, on both sides
LIMITS = (
    ("timing/yb_inv_1", "tt", "--cell yb_inv_1 --entry cell_rise --pin Y --related A --i 3 --j 3"),
    ("power/yb_inv_1", "tt", "--cell yb_inv_1 --entry rise_power --pin Y --related A --i 3 --j 3"),
    ("capacitance/yb_inv_1", "tt", "--cell yb_inv_1 --entry rise_capacitance --pin A"),
    ("leakage/yb_and2_1", "tt", "--cell yb_and2_1 --entry leakage_power --when 'A&B'"),
    ("constraint/yb_dfrrq_1", "tt", "--cell yb_dfrrq_1 --entry fall_constraint --pin D "
     "--related setup_rising"),
)
# one side each: a range end, and max_capacitance (a smaller one is always proven)
ONE_SIDED = (
    ("range-low/yb_inv_1", "tt", "--cell yb_inv_1 --entry rise_capacitance_range --pin A --end low"),
    ("range-high/yb_inv_1", "tt", "--cell yb_inv_1 --entry rise_capacitance_range --pin A "
     "--end high"),
    ("max_capacitance/yb_nor3_1", "ss", "--cell yb_nor3_1 --entry max_capacitance --pin Y"),
)


def sim(corner):
    return "%s/indep/%s.json" % (B, corner)


def judge(lib, corner, cells=""):
    return "%s %sjudge.py --lib %s --sim %s --corner %s%s" % (
        PY, I, lib, sim(corner), corner, (" --cells " + cells) if cells else "")


def checks(expect_exit):
    c = [("unit/indep/%s" % t, "%s tests/char/indep/test_%s.py" % (PY, t))
         for t in ("liberty_reader", "boolexpr", "plant", "judge", "bench_parts", "independence",
                   "kit_like_for_like", "worst_vector_case", "one_entry_case")]
    for corner, lib in sorted(LIBS.items()):
        c.append(("indep/liberty/%s" % corner,
                  "%s %ssimulate.py --lib %s --corner %s --pex-dir %s/pex --out %s --jobs 1 "
                  "--work %s/indep/work/%s && %s" % (PY, I, lib, corner, B, sim(corner), B,
                                                     corner, judge(lib, corner))))
    c.append(("indep/case/c-r1-liberty-independent", "%s %scase_rows.py --case %s --sim-dir "
              "%s/indep --lib-dir lib" % (PY, I, CASE, B)))
    # the case's own planted fault: the landed tree's value of its first row back in a copy
    landed = "%s/indep/planted/case-landed" % B
    c.append(("indep/fault/case/landed-mux2-transition", "rm -rf %s && mkdir -p %s && cp lib/*.lib %s/ "
              "&& %s %splant.py --lib %s --out %s/%s set --cell yb_mux2_1 --pin X --related S "
              "--when 'A0&!A1' --entry fall_transition --i 6 --j 0 --value 0.035544 && %s" % (
                  landed, landed, landed, PY, I, LIBS["tt"], landed, LIBS["tt"].split("/")[-1],
                  expect_exit(1, "FAIL yb_mux2_1 S->X A0&!A1 fall_transition", "%s %scase_rows.py "
                              "--case %s --sim-dir %s/indep --lib-dir %s" % (PY, I, CASE, B, landed)))))
    c += worst_vector_checks(expect_exit)
    c += one_entry_checks(expect_exit)
    for name, corner, args, text in FAULTS:
        out = "%s/indep/planted/%s.lib" % (B, name.replace("/", "_"))
        cells = "" if "--cells-from" in args else shlex.split(args)[2].replace("*", "")
        plant = "%s %splant.py --lib %s --out %s %s" % (PY, I, LIBS[corner], out, args)
        c.append(("indep/fault/" + name, "%s && %s" % (
            plant, expect_exit(1, text, judge(out, corner, cells)))))
    cases = [(n, co, a, side, at) for n, co, a in LIMITS for side in "+-" for at in ("limit", "past")]
    cases += [(n, co, a, "+", at) for n, co, a in ONE_SIDED for at in ("limit", "past")]
    for name, corner, args, side, at in cases:
        label = "gate/indep/%s/%s%s" % (name, at, side if (name, corner, args) in LIMITS else "")
        c.append((label, "%s %slimit_case.py --lib %s --sim %s --corner %s %s --side %s --at %s "
                  "--work %s/indep/limits/%s" % (PY, I, LIBS[corner], sim(corner), corner, args,
                                                 side, at, B, label.replace("/", "_"))))
    return c


def worst_vector_checks(expect_exit):
    """Issue 40's case: every row holds; its gates at their limits; the landed values of its
    rows put back in a copy of the Liberty files must fail it."""
    run = "%s %sworst_vector_case.py --case %s --sim-dir %s/indep" % (PY, I, WORST_CASE, B)
    c = [("indep/case/c-r2-worst-vector", run + " --lib-dir lib"),
         ("gate/indep/worst-vector/limits", run + " --lib-dir lib --limit-cases")]
    landed = "%s/indep/planted/case-worst-vector" % B
    plants = []
    for row in landed_rows():
        lib = LIBS[row["corner"]]
        plants.append("%s %splant.py --lib %s/%s --out %s/%s set --cell %s --pin %s --related %s "
                      "--entry %s --i %d --j %d --value %s" % (
                          PY, I, landed, lib.split("/")[-1], landed, lib.split("/")[-1],
                          row["cell"], row["to"], row["from"], row["edge"], row["i"], row["j"],
                          row["liberty_ns"]))
    c.append(("indep/fault/case/landed-fastest-state", "rm -rf %s && mkdir -p %s && cp lib/*.lib "
              "%s/ && %s && %s" % (landed, landed, landed, " && ".join(plants),
                                   expect_exit(1, "FAIL yb_aoi21_1@ss B1->Y", run + " --lib-dir " + landed))))
    return c


def one_entry_checks(expect_exit):
    """Issue 42's case: one entry damaged in a copy of each committed file must be caught on
    that entry. Planted: the simulation thinned to the four points the landed tree sampled;
    the case must then miss, and the judge fail every entry the thinned simulation lacks."""
    run = "%s %sone_entry_case.py --case %s --lib-dir lib --work %s/indep/one_entry/" % (
        PY, I, ONE_ENTRY_CASE, B)
    thin = "%s/indep/planted/landed-points" % B
    thinned = " && ".join("%s %sthin_sim.py --sim %s --out %s/%s.json" % (PY, I, sim(c), thin, c)
                          for c in sorted(LIBS))
    return [
        ("indep/case/c-r2-one-entry", run + "case --sim-dir %s/indep" % B),
        ("indep/fault/case/c-r2-one-entry/landed-points", "rm -rf %s && %s && %s" % (
            thin, thinned, expect_exit(1, "MISSED tt damage 1 (cell_rise yb_nand2_1 A->Y",
                                       run + "planted --sim-dir " + thin))),
        ("indep/fault/landed-points/judge-tt", "%s %sthin_sim.py --sim %s --out %s-tt.json && %s" % (
            PY, I, sim("tt"), thin, expect_exit(
                1, "FAIL cell_rise yb_inv_1 A->Y (0.0186 ns, 0.0234 pF): entry (0,1) not simulated",
                "%s %sjudge.py --lib %s --sim %s-tt.json --corner tt" % (PY, I, LIBS["tt"], thin))))]


def landed_rows():
    """The case's distinct (cell, corner, arc, edge, point) whose landed Liberty value lies
    under its slowest state, with that value; the point's indices from the committed Liberty's
    delay template, which every arc's table uses."""
    with open(WORST_CASE) as f:
        rows = list(csv.DictReader(ln for ln in f if ln.strip() and not ln.startswith("#")))
    out, slowest = {}, {}
    for r in rows:
        cell, _, corner = r["cell"].partition("@")
        frm, to = r["arc"].split("->")
        key = (cell, corner or "tt", frm, to, r["edge"], r["input_transition_ns"], r["load_pf"])
        out[key] = r["liberty_ns"]
        slowest[key] = max(slowest.get(key, 0.0), float(r["simulated_ns"]))
    # the controls, whose landed value held, are left out: the mend keeps them as they were
    out = {k: v for k, v in out.items() if float(v) < slowest[k] * (1 - LANDED_SHORT)}
    index = {}
    for corner, lib in LIBS.items():
        with open(lib) as f:
            m = re.search(r'lu_table_template \(TIMING_DELAY_7x7ds1\) \{[^}]*index_1 \("([^"]*)"\);'
                          r'\s*index_2 \("([^"]*)"\);', f.read())
        index[corner] = [[float(x) for x in m.group(k).split(",")] for k in (1, 2)]
    return [dict(cell=k[0], corner=k[1], **{"from": k[2]}, to=k[3], edge=k[4],
                 i=index[k[1]][0].index(float(k[5])), j=index[k[1]][1].index(float(k[6])),
                 liberty_ns=v) for k, v in sorted(out.items())]
