"""What each committed report's numbers are and how closely a regenerated one must agree.

Kinds of number and their tolerance (|committed - regenerated| <= tolerance):
  exact  counts, verdicts, sizes, areas, inputs copied from a committed table (pulse
         amplitudes, periods tried), extraction totals: 0.
  sim    simulated delays, frequencies, voltages, currents and what is computed from them:
         SIM_UNITS (1) unit of the printed resolution (of the coarser of the two prints).
         Measured (2026-12-16, two runs of every sim/structures and sim/sensor_pex check on
         the same netlists, 2 jobs): all 660 numbers of the structure JSONs and all
         177 of the sensor benches were bit-identical (only the CPU seconds differed), and
         both equal the committed reports' digits, as did a `make sensor-layout-heavy` run
         (its CSVs byte-identical to the committed ones). ngspice gives the same numbers for
         the same inputs; the one unit left is the rounding step a sub-resolution difference
         (another machine's maths library) can flip, never a real change.
  slack  the routed block's STA slacks and TNS (ns): SLACK_NS (0.001 ns, one unit of the
         printed 3 decimals; the STA of one routed result is deterministic).
Every number is exact unless a rule below names it. Sections listed in EXCLUDED hold no
result (wall-clock times of the run); they are not compared, on either side.
A committed row the regenerated report lacks passes only if it carries
"made by `make T` on YYYY-MM-DD" with T one of HEAVY_TARGETS (targets CI does not run).
"""
import re
from collections import namedtuple
from decimal import Decimal

SIM_UNITS = 1
SLACK_NS = Decimal("0.001")
HEAVY_TARGETS = ("shiftreg-fmax", "shiftreg-rc", "monitored-heavy", "sensor-layout-heavy",
                 "block BLOCK_KIT=1")

# section (regex on the masked heading); column (regex on the header: table cells) or line
# (regex on the masked line: prose rows); row (regex on the row's key, or None); kind
Rule = namedtuple("Rule", "section column line row kind")
Report = namedtuple("Report", "rules excluded")

REPORTS = {
    "structures": Report([
        Rule(r"^Inverter chains", r".", None, None, "sim"),
        Rule(r"^Ring oscillator", r".", None, None, "sim"),
        Rule(r"^Shift register", r"clk->q|skew|leaf->q", None, None, "sim"),
        # the R+C runs (the fmax list holds tried periods: exact)
        Rule(r"^Shift register", None, r"^- .*CLK->Q", None, "sim"),
        Rule(r"^Monitored block", r"pulse \(µa\)", None, None, "exact"),
        Rule(r"^Monitored block", r".", None, None, "sim"),
    ], []),
    "sensor_layout": Report([
        Rule(r"^Summary", None, r".", None, "sim"),
        Rule(r"^Response", r"response extracted|well step", None, None, "sim"),
        Rule(r"^Reset", r"flag", None, None, "sim"),
        Rule(r"^All # chains switching", r"flag max|well moved|block supply", None, None, "sim"),
        Rule(r"^Sensor supply current", r"awake|sleep", None, None, "sim"),
        Rule(r"^Sensor supply current", None, r"differ by at most", None, "sim"),
        Rule(r"^Overhead", r".", None, r"power", "sim"),
    ], []),
    "block": Report([
        Rule(r"^Our block", r"value", None, r"slack", "slack"),
        Rule(r"^Timing spec", r".", None, r"slew slack", "slack"),
    ], [r"^Run time"]),
}


def kind_of(report, section, column, line_mask, key):
    for r in REPORTS[report].rules:
        if not re.search(r.section, section):
            continue
        if r.row and not re.search(r.row, " ".join(map(str, key))):
            continue
        if column is not None and r.column and re.search(r.column, column):
            return r.kind
        if column is None and r.line and re.search(r.line, line_mask):
            return r.kind
    return "exact"


def excluded(report, section):
    return any(re.search(p, section) for p in REPORTS[report].excluded)


def unit(d):
    """The printed resolution of a Decimal: 3.53 -> 0.01, 1.04e+05 -> 1e3."""
    return Decimal(1).scaleb(d.as_tuple().exponent)


def tolerance(kind, a, b):
    if kind == "exact":
        return Decimal(0)
    if kind == "sim":
        return SIM_UNITS * max(unit(a), unit(b))
    if kind == "slack":
        return SLACK_NS
    raise ValueError("unknown kind %s" % kind)
