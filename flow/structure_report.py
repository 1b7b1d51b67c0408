#!/usr/bin/env python3
"""Write reports/structures.md from what the suite measured: slot fit (slot_check.py CSV),
DRC and LVS results (drc_result.json, lvs_result.json), extracted simulations (the JSON of
char/structure_sim.py). Missing results are reported as missing, never filled in.
"""
import argparse
import csv
import datetime
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from report_parse import provenance_note  # noqa: E402
import entry  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TEMPS = (-40, 27, 125)
CORNERS = (("tt", "tt, 1.20 V"), ("ss", "ss, 1.08 V"))  # the suite's (CI) corners
HEAVY_CORNER = "ff"  # the monitored block at ff: `make monitored-heavy` only


def load(path):
    p = Path(path)
    return json.loads(p.read_text()) if p.is_file() else None


def made_by(target, path):
    """Provenance of a row only a heavy target makes: the target and the day its result
    file was written (the run that made the numbers, not the day the report was)."""
    day = datetime.datetime.fromtimestamp(Path(path).stat().st_mtime, datetime.timezone.utc)
    return provenance_note(target, day.strftime("%Y-%m-%d"))


def monitored_section(sim, sim_path, heavy):
    """The whole monitored block, extracted together (char/monitored_sim.py JSON)."""
    L = ["", "## Monitored block (yb_monitored: the chains + yb_bbics_n + yb_bbics_p), extracted", "",
         "yb_chains_iso (mirrored) between yb_bbics_p below and yb_bbics_n above; VPW (the "
         "isolated p-well) and VNW (NWell, ring and nBuLay) are internal nets, biased from the "
         "pads VBN / VBP through the sensors' ties; SLEEP and RESET are shared, FLAG_N_SIDE and "
         "FLAG_P_SIDE are pins. One Magic extraction of the whole block; the well junctions Magic "
         "does not extract are added from the drawn wells (char/well_junctions.py). VDD 1.2 V at "
         "every corner, the supply the sensors were designed and calibrated at (at the slow "
         "library's own 1.08 V they miss the calibrated fault: next section); calibrated pulses of "
         "reports/sensor/pulse_amplitudes.csv into C0N1 (NMOS side), RESET 80 ns later, then from "
         "the NWell into C0N2 (PMOS side), RESET 80 ns later. Response: fault start to FLAG at VDD/2 (must be within 20 ns). Well step: "
         "the largest move of the well within the window. Switching: 100 input edges in 10 ns, "
         "all chains in phase.", "",
         "| corner | T (°C) | NMOS pulse (µA) | FLAG_N_SIDE | VPW step (mV) | PMOS pulse (µA) | "
         "FLAG_P_SIDE | VNW step (mV) | other flag during a pulse (V) | after RESET (V) | switching: flags max (V), VPW / VNW "
         "moved (mV) | SLEEP: flags max (V) | all | in CI |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]

    def resp(v):
        return "never" if v is None else ("%.2f ns" % v if v < 20 else "late (%.1f ns)" % v)
    corners = [c for c, _ in CORNERS] + ([HEAVY_CORNER] if heavy else [])
    for c in corners:
        for t in TEMPS:
            j = sim("yb_monitored", c, t)
            if not j:
                if c != HEAVY_CORNER:
                    L.append("| %s | %d | missing |" % (c, t) + " |" * 12)
                continue
            ci = ("rerun" if c != HEAVY_CORNER else
                  made_by("monitored-heavy", sim_path("yb_monitored", c, t)))
            L.append("| %s | %d | %.1f | %s | %.1f | %.1f | %s | %.1f | %.3f | %.3f | %.3f, %.1f / %.1f | "
                     "%.3f | %s | %s |" % (
                         c, t, j["ipk_n_ua"], resp(j.get("response_n_ns")), j["vpw_step_mv"],
                         j["ipk_p_ua"], resp(j.get("response_p_ns")), j["vnw_step_mv"],
                         max(j["flag_p_before_p_fault_v"], j["flag_n_during_p_fault_v"]),
                         max(j["flags_after_reset1_v"], j["flags_after_reset_v"]),
                         j["switching_flag_max_v"],
                         j["switching_vpw_mv"], j["switching_vnw_mv"], j["sleep_flag_max_v"],
                         "pass" if j["pass"] else "**FAIL**", ci))
    # the suite's corners in one line, the heavy corner (when it was run) in its own with
    # its provenance, so that CI regenerates the first exactly
    got = [(c, t, j) for c in corners for t in TEMPS for j in [sim("yb_monitored", c, t)] if j]
    L.append("")
    for side, key in (("FLAG_N_SIDE", "response_n_ns"), ("FLAG_P_SIDE", "response_p_ns")):
        for scope in ([c for c, _ in CORNERS], [HEAVY_CORNER]):
            these = [(c, t, j) for c, t, j in got if c in scope]
            if not these:
                continue
            ok = sum(1 for _, _, j in these if j.get(key) is not None and j[key] < 20)
            note = "" if HEAVY_CORNER not in scope else " (%s)" % made_by(
                "monitored-heavy", sim_path("yb_monitored", *these[-1][:2]))
            L.append("- %s set by its calibrated pulse in %d of %d conditions at %s x -40/27/125 C%s."
                     % (side, ok, len(these), ", ".join(scope), note))
    got = [j for _, _, j in got]
    missed = [j for j in got if j.get("response_p_ns") is None or j["response_p_ns"] >= 20]
    if missed:
        w = missed[0]["wells"]["chains"]
        L += ["", "**Finding.** The PMOS-side sensor misses its calibrated pulse here. In the layout "
              "VNW is one net with the ring and the nBuLay (%.1f x %.1f µm to the substrate) and "
              "meets the p-well through their junction (%.0f fF at 1.2 V, %.0f µm² of p-well), as "
              "the calibration load schematics/sensors/yb_bbics_load.spice should model it. The "
              "calibrated pulse moves VNW by %.0f-%.0f mV here, and the flag misses it at %s." % (
                  w["nbulay_w_um"], w["nbulay_l_um"], missed[0]["cj_pwell_ff"],
                  w["pwell_area_um2"], min(j["vnw_step_mv"] for j in got),
                  max(j["vnw_step_mv"] for j in got),
                  ", ".join("%s %g °C" % (j["corner"], j["temp_c"]) for j in missed))]
    return L


def slow_supply_section(path):
    """The issue-29 case on the extracted block (reports/sensor/slow_supply.csv, whose every row
    the suite's sensor/case/* checks rerun and compare)."""
    rows = list(csv.DictReader(open(path)))
    L = ["", "## Monitored block at the slow library's supply (issue 29)", "",
         "The case `tests/fixtures/c-r1-sensor-slow-supply`: the calibrated fault (bastos2012 "
         "eq. (1), 50 ps wide, its peak bisected on this extraction until the victim just reaches "
         "50 % of that VDD) into a chain node, VBP = VDD, RESET high to 5 ns; the flag must rise "
         "above VDD/2 within 20 ns and stay set (`char/monitored_case.py`). Rows 1-8 are the slow "
         "corner at its own supply (1.08 V; row 5 at 1.14 V), rows 9-11 the controls. "
         "`sensor/case/c-r1-sensor-slow-supply/*` reruns every row and compares its verdict and "
         "amplitude with this table (`reports/sensor/slow_supply.csv`, `make sensor-case-table`).", "",
         "| row | side | corner | T (°C) | VDD (V) | victim | pulse (µA) | flag (target: latched) | "
         "first rise (ns) | well step (mV) |", "|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        L.append("| %s | %s | %s | %s | %s | %s | %s | %s | %s | %s |" % (
            r["row"], r["side"], r["corner"], r["temp_c"], r["vdd_v"], r["victim"], r["ipk_ua"],
            r["flag"] if r["flag"] == "latched" else "**missed**", r["response_ns"] or "never",
            r["well_step_mv"]))
    miss = [r for r in rows if r["flag"] != "latched"]
    if miss:
        L += ["", "**Finding.** The sensors as drawn miss the calibrated fault in %d of %d rows "
              "(rows %s): they are calibrated at 1.2 V, and below it at the slow corner the "
              "fault's well step is too small for them (GAPS.md)." % (
                  len(miss), len(rows), ", ".join(r["row"] for r in miss))]
    return L


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--slot", required=True)
    ap.add_argument("--sim-dir", required=True)
    ap.add_argument("--lvs-dir", required=True)
    ap.add_argument("--drc-dir", required=True)
    ap.add_argument("--fmax", help="char/shiftreg_fmax.py JSON (reported when present)")
    ap.add_argument("--rc-dir", help="shift-register runs on the R+C extraction (reported when present)")
    ap.add_argument("--suite-only", action="store_true",
                    help="only the suite's results (CI): no ff monitored rows, no fmax, no R+C")
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    # a missing result folder or file is reported as missing; the slot table lists the rows
    entry.check(files=[("slot CSV", a.slot)], outputs=[a.out])
    if a.suite_only:
        a.fmax = a.rc_dir = None
    slots = list(csv.DictReader(open(a.slot)))
    if not slots:
        raise entry.Error("no structure in the slot CSV %s" % a.slot)
    names = [r["structure"] for r in slots]
    sim_path = lambda s, c, t: Path(a.sim_dir) / ("%s_%s_%d.json" % (s, c, t))
    sim = lambda s, c, t: load(sim_path(s, c, t))
    L = ["# Test structures (issue 5)", "",
         "Generated by `make structure-report` from the suite's own results (DRC, LVS, Magic "
         "extraction, ngspice); copied here by `make update-views`. Pictures: `make "
         "structure-png` (build/png/, not committed). The check `report/structures` "
         "regenerates it from CI's results and compares it number by number "
         "(flow/report_compare.py); rows only a heavy target makes (not run in CI) say which "
         "and when: \"made by `make ...` on <date>\".", "",
         "| structure | size (µm) | slot %s x %s µm | devices | DRC errors | LVS |" % (
             slots[0]["slot_width_um"], slots[0]["slot_height_um"]),
         "|---|---|---|---|---|---|"]
    for r in slots:
        s = r["structure"]
        drc = load(Path(a.drc_dir) / s / "drc_result.json")
        lvs = load(Path(a.lvs_dir) / s / "lvs_result.json")
        dev = "missing"
        if lvs and lvs.get("circuits"):
            top = [c for c in lvs["circuits"] if c["layout"] == s]
            if top:
                dev = " + ".join("%d %s" % (n, k) for k, n in sorted(top[0]["devices_layout"].items()))
        L.append("| %s | %s x %s | %s | %s | %s | %s |" % (
            s, r["width_um"], r["height_um"], "fits" if r["fits"] == "yes" else "**does not fit**",
            dev, drc["errors_total"] if drc else "missing", lvs["status"] if lvs else "missing"))
    L += ["", "Slot: at most one pad pitch wide and one pad height deep (ARCHITECTURE.md). The chip "
          "plan does not fix the pitch yet; 80 µm, the sg13g2_io pad width, is the narrowest "
          "pitch possible and the bound checked.", "",
          "LVS (kit run_lvs.py, deep, flattened with the block's own pin texts only) matches the "
          "hand-written schematics/structures/*.cdl. In the isolated structures every NMOS bulk "
          "is on net VPW and every PMOS bulk on VNW, apart from VSS (the substrate tie ring) and "
          "VDD (flow/iso_bulk_check.py); with the nBuLay shrunk 3 µm a side, DRC reports nmosi.b "
          "and LVS finds VPW merged with VSS (planted fault).", ""]
    L += ["## Inverter chains (10 x 10 yb_inv_1), extracted", "",
          "IN<k> pulsed, OUT<k> loaded with 5 fF; delay IN 50 % to OUT 50 % over ten stages, "
          "range over the ten chains (rise / fall).", "",
          "| structure | corner | " + " | ".join("%d °C" % t for t in TEMPS) + " |",
          "|---|---|" + "---|" * len(TEMPS)]
    for s in names:
        if not s.startswith("yb_chains"):
            continue
        for c, label in CORNERS:
            cells = []
            for t in TEMPS:
                j = sim(s, c, t)
                if not j or not j["result"]:
                    cells.append("missing")
                    continue
                rr = [v["rise_ps"] for v in j["result"].values()]
                ff = [v["fall_ps"] for v in j["result"].values()]
                cells.append("%.0f-%.0f / %.0f-%.0f ps%s" % (min(rr), max(rr), min(ff), max(ff),
                                                           "" if j["pass"] else " FAIL"))
            L.append("| %s | %s | %s |" % (s, label, " | ".join(cells)))
    L += ["", "## Ring oscillator (yb_ring_iso: NAND2 enable + 10 yb_inv_1, 11 stages), extracted",
          "", "Frequency at OUT (yb_buf_1, 5 fF). Bulk bias: VPW is the isolated p-well, VNW the "
          "NWell/nBuLay; forward = towards conduction (VPW +0.3 V, VNW VDD-0.3 V), reverse the "
          "opposite; `_n` = p-well only.", "",
          "| corner | T (°C) | nominal | FBB both | RBB both | FBB p-well | RBB p-well |",
          "|---|---|---|---|---|---|---|"]
    for s in names:
        if not s.startswith("yb_ring"):
            continue
        for c, label in CORNERS:
            for t in TEMPS:
                j = sim(s, c, t)
                row = []
                for b in ("nominal", "fbb", "rbb", "fbb_n", "rbb_n"):
                    v = j["result"].get(b) if j else None
                    if not v:
                        row.append("missing")
                        continue
                    f = v["freq_mhz"]
                    f0 = j["result"].get("nominal", {}).get("freq_mhz")
                    row.append("%.0f MHz" % f if b == "nominal" or not f0 else
                               "%.0f MHz (%+.1f %%)" % (f, 100.0 * (f - f0) / f0))
                L.append("| %s | %d | %s |" % (label, t, " | ".join(row)))
    for s in names:
        if not s.startswith("yb_shiftreg"):
            continue
        j0 = next((sim(s, c, t) for c, _ in CORNERS for t in TEMPS if sim(s, c, t)), None)
        r0 = j0["result"] if j0 else {}
        L += ["", "## Shift register (yb_shiftreg: %s x yb_dfrrq_1, scan chain), extracted" % (
                  r0.get("stages", "missing")), "",
              "The extracted netlist holds %s NMOS and %s PMOS (checked by the simulation); "
              "LVS above counts each yb_buf_4's four parallel output fingers as one device." % tuple(
                  (j0 or {}).get("devices_nmos_pmos", ["missing", "missing"])), "",
              "Clock tree: CLK drives two yb_buf_4, each clocking the eight flip-flops of a row "
              "pair (Metal3 line on the pair's shared rail). Pattern: RESET_B, then the 16-bit "
              "PRBS7 %s and 16 ones shifted in, scan-out Q checked before every clock (0 for the "
              "first 15, the pattern from clock 16 on); a RESET_B pulse with every stage at 1, "
              "then 16 clocks of D = 1 (Q must stay 0 for 15 clocks). CLK period %s ns (%s "
              "clocks), Q loaded with 5 fF. CLK->Q is from the CLK pin (through the buffer); "
              "leaf skew is between the two buffers' outputs, leaf->Q from the later leaf to Q "
              "(the time a launched bit takes against the other leaf's capture edge: the hold "
              "margin before the flip-flop's own hold time). The extraction is capacitance only, as "
              "for every structure here: wire resistance, and so the skew along one clock line, "
              "is not in these numbers." % (
                  r0.get("pattern", "missing"), r0.get("period_ns", "missing"),
                  r0.get("clocks", "missing")), "",
              "Planted faults the suite must catch: one flip-flop's D via removed (that stage "
              "cut from the previous one) fails LVS and this simulation on the extracted "
              "damaged layout (`fault/stage-cut/yb_shiftreg`); a Metal3 box 0.10 µm from a "
              "wire fails DRC M3.b (`fault/metal3-gap/yb_shiftreg`).", "",
              "| corner | T (°C) | result | CLK->Q (ps) | leaf skew (ps) | leaf->Q (ps) |",
              "|---|---|---|---|---|---|"]
        for c, label in CORNERS:
            for t in TEMPS:
                j = sim(s, c, t)
                if not j:
                    L.append("| %s | %d | missing | | | |" % (label, t))
                    continue
                r = j["result"]
                f = lambda k: "%.0f" % r[k] if k in r else "missing"
                L.append("| %s | %d | %s | %s-%s | %s | %s |" % (
                    label, t, "pass" if j["pass"] else "**FAIL**", f("clk_to_q_ps_min"),
                    f("clk_to_q_ps_max"), "%.1f" % r["leaf_skew_ps_max"] if "leaf_skew_ps_max"
                    in r else "missing", f("leaf_to_q_ps_min")))
        rc_path = lambda c, t: Path(a.rc_dir) / ("%s_%s_%d.json" % (s, c, t))
        rc_runs = [(c, t, load(rc_path(c, t))) for c, _ in CORNERS for t in TEMPS] if a.rc_dir else []
        rc_runs = [x for x in rc_runs if x[2]]
        if rc_runs:
            L += ["", "The same test on an R+C extraction (`make shiftreg-rc`, Magic extresist; "
                  "wire resistance included, the leaves then split into many nodes, so no skew):", ""]
            for c, t, j in rc_runs:
                r = j["result"]
                L.append("- %s, %d °C: %s, CLK->Q %s-%s ps (%s)" % (
                    c, t, "pass" if j["pass"] else "**FAIL**",
                    "%.0f" % r["clk_to_q_ps_min"] if "clk_to_q_ps_min" in r else "missing",
                    "%.0f" % r["clk_to_q_ps_max"] if "clk_to_q_ps_max" in r else "missing",
                    made_by("shiftreg-rc", rc_path(c, t))))
        fm = load(a.fmax) if a.fmax else None
        if fm:
            prov = made_by("shiftreg-fmax", a.fmax)
            L += ["", "Shortest CLK period that passes the same test (periods tried %s ns, longest "
                  "first; %s):" % (", ".join("%g" % p for p in fm["periods_tried_ns"]), prov), ""]
            for r in fm["result"]:
                L.append("- %s, %d °C: %s%s (%s)" % (
                    r["corner"], r["temp_c"],
                    "%g ns (%.0f MHz)" % (r["shortest_pass_ns"], 1e3 / r["shortest_pass_ns"])
                    if r["shortest_pass_ns"] else "none passed",
                    "; fails at %g ns" % r["first_fail_ns"] if r["first_fail_ns"] else
                    "; no period tried failed", prov))
    if "yb_monitored" in names:
        L += monitored_section(sim, sim_path, heavy=not a.suite_only)
        L += slow_supply_section(ROOT / "reports" / "sensor" / "slow_supply.csv")
    L += ["", "## Not yet here", ""]
    if "yb_monitored" in names and any(
            j and not j["pass"] for j in (sim("yb_monitored", c, t) for c, _ in CORNERS for t in TEMPS)):
        L.append("- A PMOS-side sensor calibrated on the block's extracted NWell (the finding above): "
                 "its design point (reports/sensor/design_point.json) comes from a load that is not "
                 "the layout.")
    L += [
          "- Magic's capacitances may be overstated (TOOLCHAIN.md): absolute delays and "
          "frequencies are pessimistic; the bias and temperature shifts are the point.", ""]
    Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    Path(a.out).write_text("\n".join(L))
    print("wrote %s" % a.out)
    return 0


if __name__ == "__main__":
    entry.run(main)
