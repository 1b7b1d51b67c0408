"""Sign-off of the routed block at one corner of its timing spec (flow/block/run.py step 6).

extract(): OpenRCX with the corner's rule file and scales (rcx.tcl). sta(): OpenSTA with the
corner's Liberty, the SDC ORFS wrote, the corner's own SPEF and its derates (sta.tcl).
problems(): the gates on one STA log: no warning, setup and hold slack >= 0, no design-limit
violation. gate_cases(): every one of these gates moved to its limit (must pass) and just past
it (must fail), by one setting of an extra Tcl, on the routed block itself.
Tools run from the repository root with relative paths, so the records name build/... files.
"""
import os
import re
import subprocess
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
# a slack or limit moved to its limit keeps this much on the passing side (sta.tcl prints 6
# decimals, so the measured value is known to 0.5e-6); the case past the limit is one step of
# write_sdc's 4th decimal beyond it
AT_LIMIT = 1e-6
PAST = 1e-4
LIMIT_KINDS = ("slew", "capacitance", "fanout")
# the SDC command that sets each limit (on the whole design)
LIMIT_CMD = {"slew": "set_max_transition", "capacitance": "set_max_capacitance",
             "fanout": "set_max_fanout"}


def rel(p):
    p = Path(p).resolve()
    try:
        return str(p.relative_to(ROOT))
    except ValueError:
        return str(p)


def extract(odb, corner, rc, rules_dir, out_dir):
    """OpenRCX for one corner -> (log, spef, raw spef), or raises CalledProcessError."""
    out_dir = Path(out_dir)
    files = {k: out_dir / n for k, n in (("log", "rcx_%s.log" % corner),
                                         ("spef", "rc_%s.spef" % corner),
                                         ("raw", "rc_%s_raw.spef" % corner))}
    env = dict(os.environ, RCX_ODB=rel(odb), RCX_CORNER=corner,
               RCX_RULES=str(Path(rules_dir) / rc["rules"]), RCX_RES_SCALE=str(rc["res_scale"]),
               RCX_CAP_SCALE=str(rc["cap_scale"]), RCX_SPEF=rel(files["spef"]),
               RCX_SPEF_RAW=rel(files["raw"]))
    with open(files["log"], "w") as f:
        subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(HERE / "rcx.tcl")],
                       env=env, cwd=ROOT, stdout=f, stderr=subprocess.STDOUT, check=True)
    return files["log"], files["spef"], files["raw"]


def sta(top, lib, netlist, sdc, spef, log, corner_tcl=None, extra_tcl=None, sdc_out=None,
        used_out=None):
    """One sta.tcl run -> exit code; its log is `log`."""
    env = dict(os.environ, STA_TOP=top, STA_LIB=rel(lib), STA_NETLIST=rel(netlist),
               STA_SDC=rel(sdc), STA_SPEF=rel(spef))
    for k, v in (("STA_CORNER_TCL", corner_tcl), ("STA_EXTRA_TCL", extra_tcl),
                 ("STA_SDC_OUT", sdc_out), ("STA_USED_OUT", used_out)):
        env[k] = rel(v) if v else ""
    with open(log, "w") as f:
        return subprocess.call(["sta", "-no_init", "-no_splash", "-exit", str(HERE / "sta.tcl")],
                               env=env, cwd=ROOT, stdout=f, stderr=subprocess.STDOUT)


def numbers(text):
    """Worst slacks, TNS, limit checks and warnings from an sta.tcl log."""
    out = {"warnings": re.findall(r"^(?:Warning|Error)\b.*$", text, re.M)}
    for key, pat in (("wns_max", r"^worst slack max (\S+)"), ("wns_min", r"^worst slack min (\S+)"),
                     ("tns_max", r"^tns max (\S+)")):
        m = re.search(pat, text, re.M)
        out[key] = float(m.group(1)) if m and m.group(1) not in ("INF", "-INF") else None
    for kind in LIMIT_KINDS:
        m = re.search(r"^limit %s violations (\d+) slack (\S+) limit (\S+)" % kind, text, re.M)
        out[kind] = ({"violations": int(m.group(1)), "slack": float(m.group(2)),
                      "limit": float(m.group(3))} if m else None)
    return out


def problems(n):
    """The sign-off gates on one corner's numbers -> list of what fails (empty: passes)."""
    bad = []
    if n["warnings"]:
        bad.append("%d warnings/errors (first: %s)" % (len(n["warnings"]), n["warnings"][0]))
    for key, what in (("wns_max", "setup"), ("wns_min", "hold")):
        if n[key] is None:
            bad.append("no %s slack reported" % what)
        elif n[key] < 0:
            bad.append("%s slack %.6f ns < 0" % (what, n[key]))
    for kind in LIMIT_KINDS:
        if n[kind] is None:
            bad.append("no max %s check reported" % kind)
        elif n[kind]["violations"] or n[kind]["slack"] < 0:
            # the worst slack decides: this OpenSTA's -violators list missed a max-capacitance
            # violator whose slack was -1e-4
            bad.append("max %s violated: worst slack %.4g, %d violators listed" % (
                kind, n[kind]["slack"], n[kind]["violations"]))
    return bad


def case_settings(n, sdc_values):
    """The gate cases for one corner's numbers `n` and the spec's SDC values: (gate, expect,
    how, Tcl). Uncertainty moves the setup/hold slack one for one; a limit set to the worst
    value found puts that pin's slack at zero."""
    cases = []
    for key, side, unc in (("wns_max", "setup", "uncertainty_setup_ns"),
                           ("wns_min", "hold", "uncertainty_hold_ns")):
        u = sdc_values[unc]
        for expect, extra in (("pass", -AT_LIMIT), ("fail", PAST)):
            cases.append(("%s slack" % side, expect,
                          "%s uncertainty + worst %s slack %+g ns" % (side, side, extra),
                          "set_clock_uncertainty -%s %.7f [all_clocks]" % (side, u + n[key] + extra)))
    for kind in LIMIT_KINDS:
        worst = n[kind]["limit"] - n[kind]["slack"]
        if kind == "fanout":
            worst = round(worst)
            values = (("pass", 0, "%d" % worst), ("fail", -1, "%d" % (worst - 1)))
        else:
            values = (("pass", AT_LIMIT, "%.7f" % (worst + AT_LIMIT)),
                      ("fail", -PAST, "%.7f" % (worst - PAST)))
        for expect, extra, v in values:
            cases.append(("max %s" % kind, expect, "%s = worst %s found %+g" % (
                LIMIT_CMD[kind], kind, extra), "%s %s [current_design]" % (LIMIT_CMD[kind], v)))
    return cases


def gate_cases(n, sdc_values, run_sta, work):
    """Run every gate case; run_sta(extra_tcl, log) -> exit code. -> list of result dicts, each
    with ok = (the gate's verdict is the expected one, for the gate's own reason)."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    out = []
    for i, (gate, expect, how, tcl) in enumerate(case_settings(n, sdc_values)):
        tcl_file = work / ("case_%02d.tcl" % i)
        tcl_file.write_text(tcl + "\n")
        log = work / ("case_%02d.log" % i)
        rc = run_sta(tcl_file, log)
        got = numbers(log.read_text(errors="replace"))
        bad = problems(got) if rc == 0 else ["sta exit %d" % rc]
        own = [b for b in bad if gate in b]
        ok = (not bad) if expect == "pass" else (bool(own) and len(own) == len(bad))
        out.append({"gate": gate, "expect": expect, "how": how, "setting": tcl, "problems": bad,
                    "ok": ok})
    return out

