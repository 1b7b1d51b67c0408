#!/usr/bin/env python3
"""The routed block's timing spec (flow/block/timing_spec.yaml): load and check it, and write from
it the SDC that ORFS reads and each sign-off corner's STA settings (issue 10).

Usage: timing_spec.py [--spec S] --out DIR   writes DIR/<design>.sdc and DIR/sta_<corner>.tcl
"""
import argparse
import sys
from pathlib import Path

import yaml

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import entry  # noqa: E402

HERE = Path(__file__).resolve().parent
SPEC = HERE / "timing_spec.yaml"
CORNERS = ("typ", "slow", "fast")
# carried by the one SDC that ORFS reads, so equal at every corner
SDC_KEYS = ("period_ns", "input_delay_ns", "output_delay_ns", "uncertainty_setup_ns",
            "uncertainty_hold_ns", "max_transition_ns", "max_capacitance_pf", "max_fanout")
DERATE_KEYS = ("derate_early", "derate_late")
RC_KEYS = ("res_scale", "cap_scale")
# OpenSTA's write_sdc prints 4 decimals: a spec value with more could never compare equal
DIGITS = 4


class SpecError(Exception):
    pass


def _number(where, v):
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        raise SpecError("%s: %r is not a number" % (where, v))
    if v <= 0:
        raise SpecError("%s: %r must be positive" % (where, v))
    if abs(v * 10 ** DIGITS - round(v * 10 ** DIGITS)) > 1e-6:
        raise SpecError("%s: %r has more than %d decimals (write_sdc prints %d)"
                        % (where, v, DIGITS, DIGITS))
    return float(v)


def check(spec):
    """Raise SpecError unless the spec is complete and one SDC can carry it."""
    for key in ("design", "clock", "corners"):
        if key not in spec:
            raise SpecError("no %s" % key)
    if not {"name", "port"} <= set(spec["clock"]):
        raise SpecError("clock needs name and port")
    if tuple(sorted(spec["corners"])) != tuple(sorted(CORNERS)):
        raise SpecError("corners must be exactly %s, not %s" % (CORNERS, sorted(spec["corners"])))
    for c in CORNERS:
        e = spec["corners"][c]
        for k in SDC_KEYS + DERATE_KEYS:
            if k not in e:
                raise SpecError("%s: no %s" % (c, k))
            _number("%s.%s" % (c, k), e[k])
        if float(e["max_fanout"]) != int(e["max_fanout"]):
            raise SpecError("%s.max_fanout: %r is not a whole number" % (c, e["max_fanout"]))
        if not e["derate_early"] <= 1.0 <= e["derate_late"]:
            raise SpecError("%s: derate_early %s <= 1 <= derate_late %s does not hold"
                            % (c, e["derate_early"], e["derate_late"]))
        if not isinstance(e.get("liberty"), str):
            raise SpecError("%s: no liberty" % c)
        rc = e.get("rc") or {}
        if not isinstance(rc.get("rules"), str):
            raise SpecError("%s: rc.rules missing" % c)
        for k in RC_KEYS:
            _number("%s.rc.%s" % (c, k), rc.get(k))
    for k in SDC_KEYS:
        vals = {c: spec["corners"][c][k] for c in CORNERS}
        if len(set(vals.values())) != 1:
            raise SpecError("%s differs between corners %s: ORFS reads one SDC for all corners"
                            % (k, vals))
    return spec


def load(path=SPEC):
    with open(path) as f:
        return check(yaml.safe_load(f))


def sdc_values(spec):
    """The values of the SDC ORFS reads: the common ones and the derate envelope (the most
    pessimistic early and late over the corners: OpenSTA keeps one derate for all corners)."""
    v = {k: spec["corners"]["typ"][k] for k in SDC_KEYS}
    v["derate_early"] = min(spec["corners"][c]["derate_early"] for c in CORNERS)
    v["derate_late"] = max(spec["corners"][c]["derate_late"] for c in CORNERS)
    return v


def fmt(v):
    return "%.*f" % (DIGITS, v)


def flow_sdc(spec):
    v = sdc_values(spec)
    clk, port = spec["clock"]["name"], spec["clock"]["port"]
    L = ["# Written by flow/block/timing_spec.py from flow/block/timing_spec.yaml; do not edit.",
         "current_design %s" % spec["design"],
         "create_clock -name %s -period %s [get_ports %s]" % (clk, fmt(v["period_ns"]), port),
         "set_clock_uncertainty -setup %s [get_clocks %s]" % (fmt(v["uncertainty_setup_ns"]), clk),
         "set_clock_uncertainty -hold %s [get_clocks %s]" % (fmt(v["uncertainty_hold_ns"]), clk),
         "set_input_delay %s -clock %s [all_inputs -no_clocks]" % (fmt(v["input_delay_ns"]), clk),
         "set_output_delay %s -clock %s [all_outputs]" % (fmt(v["output_delay_ns"]), clk),
         "set_timing_derate -early %s" % fmt(v["derate_early"]),
         "set_timing_derate -late %s" % fmt(v["derate_late"]),
         "set_max_transition %s [current_design]" % fmt(v["max_transition_ns"]),
         "set_max_capacitance %s [current_design]" % fmt(v["max_capacitance_pf"]),
         "set_max_fanout %d [current_design]" % v["max_fanout"]]
    L += list(spec.get("exceptions", []))
    return "\n".join(L) + "\n"


def corner_tcl(spec, corner):
    """Sourced by sta.tcl after the flow's SDC: the corner's own derates."""
    e = spec["corners"][corner]
    return "\n".join([
        "# %s corner, written by flow/block/timing_spec.py from timing_spec.yaml" % corner,
        "unset_timing_derate",
        "set_timing_derate -early %s" % fmt(e["derate_early"]),
        "set_timing_derate -late %s" % fmt(e["derate_late"])]) + "\n"


def write(spec, out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / ("%s.sdc" % spec["design"])).write_text(flow_sdc(spec))
    for c in CORNERS:
        (out / ("sta_%s.tcl" % c)).write_text(corner_tcl(spec, c))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--spec", default=str(SPEC))
    ap.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    entry.check(files=[("spec", a.spec)], outputs=[a.out])
    try:
        spec = load(a.spec)
    except SpecError as e:
        raise entry.Error("spec %s: %s" % (a.spec, e)) from None
    write(spec, a.out)
    print("timing_spec: %s -> %s" % (a.spec, a.out))
    return 0


if __name__ == "__main__":
    entry.run(main)
