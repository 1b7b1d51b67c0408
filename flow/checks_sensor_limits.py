"""Sensor and monitored-block gates at their limit and just past it (issue 10).

Each gate's limit is a named constant of char/sensor/limits.py, read here and by the check.
A case places the measured value (or the planted input) a stated margin inside the limit,
where the gate must pass, and the same margin outside, where it must fail (expect_fail.py:
the FAIL line must name the gate). Cases sharing one measurement run in one check
(tests/sensor/limit_cases.py) that fails unless every case went its expected way.
All at tt 27 C, on one sensor side where the gate's code is the same for both.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "char" / "sensor"))
import limits  # noqa: E402

PY = "$PYTHON_EXE"
T = "tests/sensor/"
EF = "%s %sexpect_fail.py --reason '%%s' " % (PY, T)
LC = "%s %slimit_cases.py " % (PY, T)
SHAPE_MARGIN = 0.04     # fault-shape cases: 4 % of the tolerance inside / outside it
SIZE_MARGIN = 0.1       # CDL twin: 10 % of the 1 nm tolerance (0.1 nm)
MONITORED = ("--netlist build/structures/pex/yb_monitored/yb_monitored.pex.spice "
             "--gds build/gds/yb_monitored.gds")


def pair(name, cmd, reason):
    """The inside case (the check must pass) and the outside one (it must fail on reason)."""
    return [(name % "inside", PY + " " + T + cmd % "inside"), (name % "outside", (EF % reason) + cmd % "outside")]


def fault_shape():
    """Width at half peak, sampled charge and sampled peak, each too low and too high."""
    c = []
    for gate, tol, opt, unit, reason in (
            ("width", limits.FWHM_TOL_S, "--plant-width", 1e12, "pulse width"),
            ("charge", limits.CHARGE_TOL, "--plant-charge-error", 100, "PWL charge"),
            ("peak", limits.PEAK_TOL, "--plant-peak-error", 100, "PWL peak")):
        base = limits.FWHM_S if gate == "width" else 0.0
        u = "ps" if gate == "width" else "%"
        for sign in (-1, 1):
            for f, want in ((1 - SHAPE_MARGIN, True), (1 + SHAPE_MARGIN, False)):
                d = sign * f * tol
                cmd = "check_fault_shape.py %s %.6g" % (opt, base + d)
                name = "gate/sensor/fault-shape/%s/%+.3g%s" % (gate, d * unit, u)
                c.append((name, PY + " " + T + cmd if want else (EF % reason) + cmd))
    return c


def cdl_twin():
    """M3's W in the NMOS sensor's CDL twin moved by 0.9 / 1.1 nm each way (the schematic's is
    1.02 um exactly at the design point; tolerance limits.SIZE_TOL_UM)."""
    c = []
    for sign in (-1, 1):
        for f, want in ((1 - SIZE_MARGIN, True), (1 + SIZE_MARGIN, False)):
            d = sign * f * limits.SIZE_TOL_UM
            tag = "%+.2gnm" % (d * 1e3)
            cmd = ("check_cdl_twin.py --sides n --plant-w M3:%.6f --out-dir build/sensor/limits/cdl_%s"
                   % (d, tag.replace("+", "p").replace("-", "m").replace(".", "_")))
            c.append(("gate/sensor/cdl-twin/M3-W/" + tag,
                      PY + " " + T + cmd if want else (EF % "every device identical") + cmd))
    return c


def checks():
    """(name, shell command) pairs for flow/checks.py."""
    c = fault_shape() + cdl_twin()
    # the window: flag_run re-run with its window 1 % above / below the measured response
    for side in ("n", "p"):
        c += pair("gate/sensor/response-window/%s/%%s" % side,
                  "limit_cases.py window --side %s --case %%s --jobs 1" % side, "flag latched within")
    # the flag level, both sides: above it set (before the reset), below it clear (after it)
    for kind in ("set", "clear"):
        c += pair("gate/sensor/flag-level/%s/%%s" % kind,
                  "limit_cases.py flag-level --side n --case %s-%%s --jobs 1" % kind, "reset clears the flag")
    # the edges (calibration table 3 %, pulse table 3 %): bisected, then four planted tables
    for edge in ("ymin", "ymax"):
        c.append(("gate/sensor/calib-edges/n/" + edge, LC + "calib-edges --side n --edge %s --jobs 1" % edge))
    c.append(("gate/sensor/pulse-edge/n", LC + "pulse-edge --side n --jobs 1"))
    # one run, several limits moved across the measured value
    for mode in ("noise", "sleep", "latch-hold"):
        c.append(("gate/sensor/%s/n" % mode, LC + "%s --side n --jobs 1" % mode))
    for deck in ("awake", "sleep"):
        c.append(("gate/sensor/monitored/" + deck, LC + "monitored --deck %s %s --jobs 1" % (deck, MONITORED)))
    # planted: each multi-case check judged with the nominal limits must fail on its outside cases
    stale = (EF % "fails as expected") + "limit_cases.py "
    for name, args in (("calib-edges/n/ymin", "calib-edges --side n --edge ymin"),
                       ("calib-edges/n/ymax", "calib-edges --side n --edge ymax"),
                       ("pulse-edge/n", "pulse-edge --side n"), ("noise/n", "noise --side n"),
                       ("sleep/n", "sleep --side n"), ("latch-hold/n", "latch-hold --side n"),
                       ("monitored/awake", "monitored --deck awake " + MONITORED),
                       ("monitored/sleep", "monitored --deck sleep " + MONITORED)):
        c.append(("fault/sensor/gate-stale/" + name, stale + args + " --plant-stale --jobs 1"))
    # planted: the block's 10 chains toggle 2 edges fewer each (80 input edges, not 100; the
    # PULSE stimulus makes whole periods); the switching gate counts the simulated edges, so
    # its nominal case must fail
    c.append(("fault/sensor/monitored_edges_short", (EF % "nominal limits, switching_clear")
              + "limit_cases.py monitored --deck awake %s --plant-switch-edges %d --jobs 1"
              % (MONITORED, limits.NOISE_EDGES_MIN // 10 - 2)))
    return c
