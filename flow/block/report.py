#!/usr/bin/env python3
"""Write reports/block.md from the run directory of flow/block/run.sh (build/block/<design>/).

Reads summary.json (written by run.sh step by step: verdicts, stage times) and the stats/STA
files it names. A stage that did not run or failed is reported as such, never left blank.
Usage: report.py RUN_DIR OUT_MD
"""
import datetime
import json
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from report_parse import MADE_BY_COLUMN, provenance_note  # noqa: E402


def load(p):
    p = Path(p)
    return json.loads(p.read_text()) if p.is_file() else None


def sta_numbers(path):
    """worst setup/hold slack and setup TNS from an sta.tcl log."""
    if not path or not Path(path).is_file():
        return None
    t = Path(path).read_text(errors="replace")
    out = {}
    for key, pat in (("wns_max", r"worst slack max (\S+)"), ("wns_min", r"worst slack min (\S+)"),
                     ("tns_max", r"tns max (\S+)")):
        m = re.search(pat, t)
        out[key] = float(m.group(1)) if m and m.group(1) not in ("INF", "-INF") else None
    out["warnings"] = len(re.findall(r"^(Warning|Error)\b.*$", t, re.M))
    return out


def route_metrics(logdir):
    """wirelength and via count from the ORFS detailed-route metrics."""
    m = load(Path(logdir) / "5_2_route.json") if logdir else None
    if not m:
        return {}
    return {"wirelength_um": m.get("detailedroute__route__wirelength"),
            "vias": m.get("detailedroute__route__vias"),
            "drt_violations": m.get("detailedroute__route__drc_errors")}


def fmt(v, nd=2):
    if v is None:
        return "n/a"
    if isinstance(v, float):
        return "%.*f" % (nd, v)
    return str(v)


def ratio(a, b):
    return "n/a" if a in (None, 0) or b in (None, 0) else "%.2f" % (a / b)


def areas(stats):
    if not stats:
        return {}
    cells = stats["cells"]
    tap = sum(n * a for c, (n, a) in cells.items() if c.endswith("_tap") or "tapcell" in c)
    fill = sum(n * a for c, (n, a) in cells.items() if "fill" in c or "decap" in c)
    logic = stats["logic_area_um2"]
    core = stats["core_um"][0] * stats["core_um"][1]
    die = stats["die_um"][0] * stats["die_um"][1]
    n_logic = sum(n for c, (n, a) in cells.items()
                  if not ("fill" in c or "decap" in c or c.endswith("_tap")))
    return {"logic": logic, "tap": tap, "fill": fill, "core": core, "die": die,
            "n_logic": n_logic, "util": logic / core if core else None}


def clock_tree(stats_file):
    """'9 x yb_buf_2' from block_post.tcl's drivers of the clock nets."""
    drivers = (load(stats_file) or {}).get("clock_drivers")
    if not drivers:
        return "not recorded"
    return ", ".join("%d x %s" % (n, c) for c, n in sorted(drivers.items()))


def spec_section(s):
    """The timing spec's values per corner and the measured slacks against them."""
    spec, so = s.get("spec_corners"), s.get("signoff", {})
    if not spec:
        return []
    cs = ("typ", "slow", "fast")
    L = ["## Timing spec and sign-off per corner\n",
         "From %s (one source: ORFS's SDC and each corner's STA settings are written from "
         "it). Each corner's STA reads its own SPEF: OpenRCX on 6_final.odb with the corner's "
         "rule file, then adjust_rc by its scales.\n" % s.get("spec", "?"),
         "| quantity | " + " | ".join(cs) + " |", "| --- |" + " --- |" * len(cs)]
    rows = (("clock period (ns)", "period_ns"), ("input / output delay (ns)", None),
            ("clock uncertainty setup / hold (ns)", None), ("derate early / late", None),
            ("max transition (ns)", "max_transition_ns"),
            ("max capacitance (pF)", "max_capacitance_pf"), ("max fanout", "max_fanout"))
    for label, key in rows:
        cells = []
        for c in cs:
            e = spec[c]
            if key:
                cells.append("%g" % e[key])
            elif label.startswith("input"):
                cells.append("%g / %g" % (e["input_delay_ns"], e["output_delay_ns"]))
            elif label.startswith("clock unc"):
                cells.append("%g / %g" % (e["uncertainty_setup_ns"], e["uncertainty_hold_ns"]))
            else:
                cells.append("%g / %g" % (e["derate_early"], e["derate_late"]))
        L.append("| %s | %s |" % (label, " | ".join(cells)))
    L.append("| Liberty | %s |" % " | ".join(spec[c]["liberty"] for c in cs))
    L.append("| RC: rule file, R x, C x | %s |" % " | ".join(
        "%s, %g, %g" % (spec[c]["rc"]["rules"], spec[c]["rc"]["res_scale"],
                        spec[c]["rc"]["cap_scale"]) for c in cs))
    def num(c, f):
        n = (so.get(c) or {}).get("numbers")
        return f(n) if n else "n/a"
    L.append("| SPEF total C (pF) / R (ohm) | %s |" % " | ".join(
        "%.4f / %.0f" % (so[c]["rc"]["total_cap_pf"], so[c]["rc"]["total_res_ohm"])
        if so.get(c) else "n/a" for c in cs))
    for kind, unit in (("slew", "ns"), ("capacitance", "pF"), ("fanout", "")):
        L.append("| worst max-%s slack%s (violators listed) | %s |" % (
            kind, " (%s)" % unit if unit else "", " | ".join(num(c, lambda n: "%.4g (%d)" % (
                n[kind]["slack"], n[kind]["violations"]) if n[kind] else "n/a") for c in cs)))
    L.append("")
    gc = s.get("gate_cases")
    if gc:
        L.append("Sign-off gates at their limits on this block (%s corner; setup/hold moved by "
                 "the clock uncertainty, each limit set to the worst value found; the slacks "
                 "are in the table of our block below):\n" % gc["corner"])
        L.append("| gate | case | setting | verdict |\n| --- | --- | --- | --- |")
        for x in gc["cases"]:
            # the problems name measured numbers: only their count is printed (the report is
            # compared number by number with a regenerated one)
            L.append("| %s | %s | %s | %s |" % (
                x["gate"], "at the limit (must pass)" if x["expect"] == "pass"
                else "just past it (must fail)", x["how"],
                ("passes" if not x["problems"] else "fails (%s)" % x["gate"])
                + ("" if x["ok"] else " **WRONG**: %s" % "; ".join(x["problems"]))))
        L.append("")
    return L


def main():
    run, out = Path(sys.argv[1]), Path(sys.argv[2])
    s = load(run / "summary.json") or {}
    design = s.get("design", "?")
    ours = areas(load(run / "ours_stats.json"))
    kit = areas(load(run / "kit_stats.json"))
    r_ours = route_metrics(s.get("ours_logdir"))
    r_kit = route_metrics(s.get("kit_logdir"))
    sta = {c: sta_numbers(run / ("sta_%s.log" % c)) for c in ("typ", "slow", "fast")}
    sta_kit = sta_numbers(run / "sta_kit_typ.log")
    drc = load(run / "drc" / "drc_result.json")
    lvs = load(run / "lvs" / "lvs_result.json")
    st = s.get("stages", {})

    L = []
    L.append("# Routed block on the YABIS library (issue 3)\n")
    L.append("Generated by `flow/block/run.sh` (%s); do not edit by hand. Design `%s` "
             "(tests/cases/block/%s.v with yb_cell_sampler.v and yb_ring_osc.v), ORFS on a "
             "run-time copy of the ihp-sg13g2 platform with the kit's standard cells removed; "
             "library views: %s.\n" % (s.get("date", "?"), design, design, s.get("views", "?")))
    if s.get("design_note"):
        L.append("> %s\n" % s["design_note"])
    L.append("## Verdicts\n")
    L.append("| check | verdict |\n| --- | --- |")
    L.append("| ORFS flow (our library only) | %s |" % s.get("ours_flow", "not run"))
    cp = s.get("cells_present")
    listed = (cp or {}).get("listed", [])
    L.append("| every row cell of cells.mk has an instance in 6_final.def and 6_final.gds | %s |" % (
        "not run" if not cp else "**%d of %d**" % (len(listed), len(listed))
        if listed and not cp.get("missing") else "FAIL: " + cp["verdict"]))
    if drc:
        per = ", ".join("%s: %d" % kv for kv in sorted(drc.get("per_rule", {}).items()))
        L.append("| DRC, kit run_drc.py --no_density on 6_final.gds | %s |" % (
            "**0 errors**" if drc.get("errors_total") == 0 else
            "FAIL: %s errors (%s)" % (drc.get("errors_total"), per or drc.get("error", ""))))
    else:
        L.append("| DRC | not run |")
    if lvs:
        ncell = len([c for c in lvs.get("circuits", []) if c.get("status") == "Match"])
        L.append("| LVS, kit run_lvs.py deep vs write_cdl -include_fillers | %s |" % (
            "**Match** (%d circuits matched, top %s)" % (ncell, design) if lvs.get("status") == "Match"
            else "FAIL: " + "; ".join(lvs.get("problems", [])[:6])))
    else:
        L.append("| LVS | not run |")
    L.append("| planted fault: LVS with two nets of the netlist swapped | %s |"
             % s.get("fault_lvs_swap", "not run"))
    so = s.get("signoff", {})
    for c in ("typ", "slow", "fast"):
        r = so.get(c)
        L.append("| sign-off %s: OpenSTA, %s Liberty, own RC; no warning, slack >= 0, no limit "
                 "violation | %s |" % (c, c, "not run" if r is None else
                                       ("FAIL: " + "; ".join(r["problems"])) if r["problems"]
                                       else "**pass**"))
    gc = s.get("gate_cases")
    if gc:
        n_ok = sum(x["ok"] for x in gc["cases"])
        L.append("| sign-off gates at their limit (pass) and just past it (fail), %s corner | "
                 "%s |" % (gc["corner"], "**%d of %d as expected**" % (n_ok, len(gc["cases"]))
                           if n_ok == len(gc["cases"]) else
                           "FAIL: %d of %d as expected" % (n_ok, len(gc["cases"]))))
    sc = s.get("spec_check")
    L.append("| every value the flow wrote and used equals %s | %s |" % (
        s.get("spec", "the timing spec"), "not run" if not sc else
        "**%d values, 0 mismatches**" % sc["compared"] if not sc["mismatches"] else
        "FAIL: %d of %d values differ" % (sc["mismatches"], sc["compared"])))
    L.append("")
    L += spec_section(s)

    L.append("## Our block\n")
    if ours:
        L.append("| quantity | value |\n| --- | --- |")
        L.append("| logic cells (incl. flow buffers, ties) | %d |" % ours["n_logic"])
        L.append("| logic cell area | %s um^2 |" % fmt(ours["logic"]))
        L.append("| tap/end-cap area (yb_tap) | %s um^2 |" % fmt(ours["tap"]))
        L.append("| filler and decap area | %s um^2 |" % fmt(ours["fill"]))
        L.append("| core area / die area | %s / %s um^2 |" % (fmt(ours["core"]), fmt(ours["die"])))
        L.append("| routed wirelength | %s um (%s vias) |" % (fmt(r_ours.get("wirelength_um")),
                                                          fmt(r_ours.get("vias"))))
        L.append("| clock tree as built (cells driving its nets; CTS_BUF_LIST of "
                 "flow/block/platform_config.mk offers the choice) | %s |"
                 % clock_tree(run / "ours_stats.json"))
        for c in ("typ", "slow", "fast"):
            n = sta[c] or {}
            L.append("| worst setup / hold slack, %s | %s / %s ns (setup TNS %s) |" % (
                c, fmt(n.get("wns_max"), 3), fmt(n.get("wns_min"), 3), fmt(n.get("tns_max"), 3)))
        L.append("")
        L.append("Cells per type (every row cell of cells.mk; 0: not in the block):\n")
        L.append("| cell | count | area each (um^2) |\n| --- | --- | --- |")
        per_type = load(run / "ours_stats.json")["cells"]
        for c in listed:
            per_type.setdefault(c, (0, None))
        for c, (n, a) in sorted(per_type.items()):
            L.append("| %s | %d | %s |" % (c, n, "-" if a is None else "%.4f" % a))
        L.append("")
    else:
        L.append("No routed result (see the flow verdict above).\n")

    L.append("## Against the kit's library (same Verilog, same settings)\n")
    if ours and kit:
        wn_o = (sta["typ"] or {}).get("wns_max")
        wn_k = (sta_kit or {}).get("wns_max")
        # CI routes our block only: these rows carry the heavy target and day that made them
        # (flow/report_compare.py accepts them missing from a CI report only so)
        day = datetime.datetime.fromtimestamp((run / "kit_stats.json").stat().st_mtime,
                                              datetime.timezone.utc).strftime("%Y-%m-%d")
        note = provenance_note("block BLOCK_KIT=1", day)
        rows = [
            ("logic cells", "%d" % ours["n_logic"], "%d" % kit["n_logic"],
             ratio(ours["n_logic"], kit["n_logic"])),
            ("logic cell area (um^2)", fmt(ours["logic"]), fmt(kit["logic"]),
             ratio(ours["logic"], kit["logic"])),
            ("tap/end-cap area (um^2)", fmt(ours["tap"]), fmt(kit["tap"]), "-"),
            ("core area (um^2)", fmt(ours["core"]), fmt(kit["core"]), ratio(ours["core"], kit["core"])),
            ("routed wirelength (um)", fmt(r_ours.get("wirelength_um")), fmt(r_kit.get("wirelength_um")),
             ratio(r_ours.get("wirelength_um"), r_kit.get("wirelength_um"))),
            ("worst setup slack, typ (ns)", fmt(wn_o, 3), fmt(wn_k, 3), "-"),
            ("ORFS flow time (s)", fmt(st.get("orfs_ours")), fmt(st.get("orfs_kit")),
             ratio(st.get("orfs_ours"), st.get("orfs_kit")))]
        L.append("| quantity | YABIS | kit (sg13g2_stdcell) | YABIS / kit | %s |\n"
                 "| --- | --- | --- | --- | --- |" % MADE_BY_COLUMN)
        L += ["| %s | %s | %s | %s | %s |" % (row + (note,)) for row in rows]
        L.append("")
        L.append("The kit's cells carry their own well ties, so its rows need no tap cell; "
                 "ours carry none and rows get yb_tap every 20 um plus end caps. Both runs: "
                 "CORE_UTILIZATION and PLACE_DENSITY of flow/block/block_common.mk, "
                 "the SDC written from %s, repair at its three corners (CORNERS), no antenna "
                 "repair. The kit's clock tree as built (the cells driving its nets): %s, of "
                 "the buffers ORFS infers. The kit "
                 "run's typ STA reads its own 6_final.spef (ORFS's extraction, "
                 "the kit's rule file unscaled). Each run is synthesised, repaired and timed "
                 "with its own library's Liberty, ours from our characterisation and the kit's "
                 "from the kit's own, which differ on one and the same cell (reports/"
                 "kit_comparison.md, second table): the slack row, and the cell counts and areas "
                 "that synthesis chose by those tables, compare the two methods as well as the "
                 "two libraries; %s.\n" % (
                     s.get("spec", "the timing spec"), clock_tree(run / "kit_stats.json"), note))
    else:
        L.append("Kit run: %s.\n" % s.get("kit_flow", "not run"))

    L.append("## Run time\n")
    L.append("| stage | seconds |\n| --- | --- |")
    for k, v in st.items():
        L.append("| %s | %s |" % (k, fmt(v, 1)))
    L.append("| **total (wall)** | %s |" % fmt(s.get("total_s"), 1))
    L.append("\nMachine: %s cores (NUM_CORES=%s).\n" % (s.get("nproc", "?"), s.get("num_cores", "?")))
    if s.get("problems"):
        L.append("## Problems\n")
        for p in s["problems"]:
            L.append("- " + p)
        L.append("")
    out.write_text("\n".join(L) + "\n")
    print("report: %s" % out)


if __name__ == "__main__":
    main()
